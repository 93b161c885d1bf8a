* loop_trim.sp    Loop margins at gain 1 at a trim code

.include loop_body.spice
.include trim_code.spice

* Gain code 0 in the differential and common mode
.csparam cases = 2

.end

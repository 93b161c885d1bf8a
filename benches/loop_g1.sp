* loop_g1.sp    Loop margins at gain 1, differential and common mode

.include loop_body.spice
.include trim_zero.spice

* Gain code 0, whose differential and common-mode margins the drawn cells'
* configurations read. Every gain code runs in the loop bench of pga.toml,
* with both cells extracted.
.csparam cases = 2

.end

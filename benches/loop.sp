* loop.sp    Differential and common-mode loop gain by Tian's method

.include loop_body.spice
.include trim_zero.spice

* Every case: gain codes 0 to 4 in both modes and the wiring case
.csparam cases = 11

.end

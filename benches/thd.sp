* thd.sp    THD of a 2 Vpp differential output at 10 kHz

.include thd_body.spice
.include trim_zero.spice

.end

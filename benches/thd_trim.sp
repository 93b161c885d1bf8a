* thd_trim.sp    THD of a 2 Vpp differential output at 10 kHz at a trim code

.include thd_body.spice
.include trim_code.spice

.end

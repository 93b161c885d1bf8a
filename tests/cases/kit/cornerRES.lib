* Corner sections for the statistical header tests, hand-written
.lib res_typ
.endl res_typ
.lib res_typ_mismatch
.endl res_typ_mismatch

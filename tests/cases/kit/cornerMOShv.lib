* Corner sections for the statistical header tests, hand-written
.lib mos_tt
.endl mos_tt
.lib mos_tt_mismatch
.endl mos_tt_mismatch
.lib mos_ss
.endl mos_ss

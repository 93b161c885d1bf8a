# ==============================================================================
# results.limits.toml    Specification rows of the results table tests
# ==============================================================================

[[spec]]
name   = "thd_g8"
figure = "thd.thd_dbc"
max    = -70
unit   = "dBc"
about  = "THD at gain 8, 10 kHz, 2 Vpp differential output"
at     = {gain = 8}

[[spec]]
name    = "thd_g1"
figure  = "thd.thd_dbc"
max     = -80
unit    = "dBc"
about   = "THD at gain 1, 10 kHz, 2 Vpp differential output"
at      = {gain = 1}
stretch = true

[[spec]]
name      = "gain_error_g16"
figure    = "dc.gain_error_pct"
min       = -1.5
max       = 1.5
unit      = "%"
about     = "Gain error at gain 16, finite loop gain included, 3 sigma"
at        = {gain = 16}
samples   = 30
statistic = "3sigma"

[[spec]]
name      = "offset"
figure    = "dc.offset_mv"
min       = -10
max       = 10
unit      = "mV"
about     = "Input-referred offset, 3 sigma"
at        = {gain = [1, 16]}
samples   = 30
statistic = "3sigma"

# ==============================================================================
# results_config.toml    Configuration of the results table tests
# ==============================================================================

include = ["tests/cases/results.limits.toml"]

[[spec]]
name   = "thd_amplitude"
figure = "thd.fund_vpp"
min    = 1.98
max    = 2.02
unit   = "Vpp"
about  = "Fundamental of the differential output in the THD runs, gains 1 and 8"
at     = {gain = [1, 8]}

[[spec]]
name      = "output_cm_mismatch"
figure    = "dc.vocm_error_mv"
min       = -50
max       = 50
unit      = "mV"
about     = "Output common mode from half supply, 3 sigma"
at        = {gain = [1, 16]}
samples   = 30
statistic = "3sigma"

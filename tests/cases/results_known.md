# Test amplifier

## 2 Results

<!-- begin results table -->

Results of `signoff sim signoff/pga.toml thd dc` on commit c09f178. Each result is the value nearest its limit, and the column Worst at names its corner, sweep point and samples.

| Row | Description | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| thd_g8 | THD at gain 8, 10 kHz, 2 Vpp differential output | at most -70 dBc | -83.491 dBc | slow gain=8 | specification |
| thd_g1 | THD at gain 1, 10 kHz, 2 Vpp differential output (stretch) | at most -80 dBc | -94.692 dBc | slow gain=1 | specification |
| gain_error_g16 | Gain error at gain 16, finite loop gain included, 3 sigma | -1.5 to 1.5 % | -0.50777 % | tt gain=16, 3sigma of 2 samples | specification |
| offset | Input-referred offset, 3 sigma | -10 to 10 mV | -6.5424 mV | tt gain=1, 3sigma of 2 samples | specification |
| thd_amplitude | Fundamental of the differential output in the THD runs, gains 1 and 8 | 1.98 to 2.02 Vpp | 1.9972 Vpp | fast gain=8 | project |
| output_cm_mismatch | Output common mode from half supply, 3 sigma | -50 to 50 mV | 48.154 mV | tt gain=1, 3sigma of 2 samples | project |

<!-- end results table -->

## 3 Use

Text after the results.

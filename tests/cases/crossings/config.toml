# ==============================================================================
# config.toml  Three crossings for the table tests
# ==============================================================================
kind = "models"
kit  = "sky130"

[models]
no_liberty = "an analog filter IP with no timing views, for the table tests"

[[corner]]
name    = "ss_1v62_m40_rchigh"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_1v98_105_rclow"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_1v62_105_rchigh"
process = "ss"
vdd     = 1.62
temp    = 105
res     = "high"
cap     = "high"

[[bench]]
name = "calibrate"
deck = "bench/calibrate.sp"

[[bench]]
name = "thd"
deck = "bench/thd.sp"

[[bench]]
name = "stability"
deck = "bench/stability.sp"

[[bench]]
name = "startup"
deck = "bench/startup.sp"

[[bench]]
name = "tuning"
deck = "bench/tuning.sp"

[[spec]]
name   = "f0_cal"
about  = "f0 after calibration, error from 2.000 MHz"
figure = "calibrate.f0_error_pct"
max    = 3
unit   = "%"

[[spec]]
name   = "cal_time"
about  = "Calibration done after enable"
figure = "calibrate.cal_time_us"
max    = 30
unit   = "us"

[[spec]]
name   = "q_cal"
about  = "Band-pass Q after calibration"
figure = "calibrate.q"
min    = 3.4
max    = 4.6

[[spec]]
name   = "function"
about  = "Calibration ends locked"
figure = "calibrate.locked"
min    = 1

[[spec]]
name   = "thd_bp"
about  = "Band-pass THD, 100 mV peak-to-peak at f0 after calibration"
figure = "thd.thd_pct"
max    = 2
unit   = "%"

[[spec]]
name   = "stability"
about  = "Phase margin of every feedback amplifier"
figure = "stability.pm_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "startup"
about  = "Bias, analog ground and filter nodes settled after enable"
figure = "startup.settle_us"
max    = 3
unit   = "us"

[[spec]]
name   = "tuning_low"
about  = "f0 at code 0 below 2.000 MHz"
figure = "tuning.margin_low_pct"
min    = 3
unit   = "%"

[[spec]]
name   = "tuning_high"
about  = "f0 at code 63 above 2.000 MHz"
figure = "tuning.margin_high_pct"
min    = 3
unit   = "%"

[[spec]]
name   = "tuning_monotonic"
about  = "f0 rises at every code step"
figure = "tuning.monotonic"
min    = 1

# ==============================================================================
# limits.toml  Included rows for the record tests
# ==============================================================================
kind = "models"
kit  = "sky130"

[models]
no_liberty = "an analog filter IP with no timing views, for the record tests"

[[spec]]
name   = "f0_cal"
figure = "calibrate.f0_error_pct"
max    = 3
unit   = "%"

[[spec]]
name   = "q_cal"
figure = "calibrate.q"
min    = 3.4
max    = 4.6

[[spec]]
name    = "f0_mismatch"
figure  = "calibrate.f0_error_pct"
max     = 4
unit    = "%"
samples = 10

[[spec]]
name      = "lp_offset"
figure    = "offset.lp_offset_ua"
max       = 0.5
unit      = "uA"
samples   = 30
statistic = "sigma"

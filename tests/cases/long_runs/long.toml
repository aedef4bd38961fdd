# ==============================================================================
# long.toml  Rows of the long runs for the record tests
# ==============================================================================
kind = "models"
kit  = "sky130"

[models]
no_liberty = "an analog filter IP with no timing views, for the record tests"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "low"
cap     = "low"

[[corner]]
name    = "hot_lowv"
process = "ss"
vdd     = 1.62
temp    = 105
res     = "high"
cap     = "high"

[[corner]]
name    = "cold_rclow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "tt_m40"
process = "tt"
vdd     = 1.80
temp    = -40

[[corner]]
name    = "tt_105"
process = "tt"
vdd     = 1.80
temp    = 105

[[corner]]
name    = "ss_1v62_27_rchigh"
process = "ss"
vdd     = 1.62
temp    = 27
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_1v62_27_rclow"
process = "ss"
vdd     = 1.62
temp    = 27
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_1v62_105_rclow"
process = "ss"
vdd     = 1.62
temp    = 105
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_1v98_m40_rclow"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_1v98_27_rclow"
process = "ff"
vdd     = 1.98
temp    = 27
res     = "low"
cap     = "low"

[[spec]]
name   = "en_drop_restarted"
figure = "en_drop.restarted"
min    = 1

[[spec]]
name   = "en_drop_time"
figure = "en_drop.restart_us"
max    = 30
unit   = "us"

[[spec]]
name   = "en_drop_locked"
figure = "en_drop.locked"
min    = 1

[[spec]]
name    = "en_drop_code"
figure  = "en_drop.code"
stretch = true

[[spec]]
name    = "en_drop_f0"
figure  = "en_drop.f0_error_pct"
stretch = true

[[spec]]
name    = "drift_cal_code"
figure  = "calibrate.code"
stretch = true

[[spec]]
name   = "drift_cal_locked"
figure = "calibrate.locked"
min    = 1

[[spec]]
name    = "drift_code"
figure  = "drift.code_pins"
stretch = true

[[spec]]
name   = "drift_f0_error"
figure = "drift.f0_error_pct"
max    = 3
unit   = "%"

[[spec]]
name   = "drift_q"
figure = "drift.q"
min    = 3.4
max    = 4.6

[[spec]]
name    = "drift_f0"
figure  = "drift.f0_mhz"
unit    = "MHz"
stretch = true

[[spec]]
name   = "kick_ratio"
figure = "kick.ratio"
max    = 0.07

[[spec]]
name    = "kick_mv"
figure  = "kick.kick_mv"
stretch = true

[[spec]]
name    = "kick_delay"
figure  = "kick.kick_ns"
stretch = true

[[spec]]
name    = "kick_signal"
figure  = "kick.signal_mv"
stretch = true

[[spec]]
name    = "kick_fit_error"
figure  = "kick.fit_error_mv"
stretch = true

[[spec]]
name    = "kick_along"
figure  = "kick.along"
stretch = true

[[spec]]
name    = "vag_code"
figure  = "vag_step.code"
stretch = true

[[spec]]
name    = "vag_seen"
figure  = "vag_step.step_mv"
stretch = true

[[spec]]
name   = "vag_locked"
figure = "vag_step.locked"
min    = 1

# ==============================================================================
# signoff.toml  Sign-off rows for the record tests, with an include
# ==============================================================================
include = "tests/cases/long_runs/limits.toml"

[[spec]]
name    = "q_mismatch"
figure  = "calibrate.q"
min     = 3.4
max     = 4.6
samples = 10

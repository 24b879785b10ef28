# ==============================================================================
# config.toml : project rows of the datasheet table test
# ==============================================================================

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "integrator1_gain_ratio"
figure = "integrator1_dc.gain_ratio"
min    = 0.99
max    = 1.01

[[spec]]
name   = "dac1_weight_spread"
figure = "series_resistance.dac1_weight_spread_pct"
max    = 0.05
unit   = "%"

[[spec]]
name   = "window_width_mismatch"
figure = "window_mismatch.width_rms_ps"
max    = 2.0
unit   = "ps"

# ==============================================================================
# limits.toml : locked rows of the datasheet table test
# ==============================================================================

[[spec]]
name    = "density_zero_mismatch"
figure  = "modulator.density_error_pct"
max     = 2.5
unit    = "%FS"
samples = 3

[[spec]]
name   = "comparator_delay"
figure = "array_decision.delay_ns"
max    = 1.2
unit   = "ns"

[[spec]]
name   = "model_peak_sndr"
figure = "model.peak_sndr_db"
min    = 60
unit   = "dB"

[[spec]]
name    = "model_dynamic_range"
figure  = "model.dynamic_range_db"
min     = 70
unit    = "dB"
stretch = true

[[spec]]
name   = "sequencer_failures"
figure = "sequencer_bench.failures"
max    = 0

# ==============================================================================
# flow.mk : sequencer bench and OpenROAD flow
# ==============================================================================

.PHONY: sequencer-bench sequencer-flow

# Self-checking bench
sequencer-bench:
	tests/sequencer/run_bench.sh

# Stock OpenROAD flow, about one CPU-minute
sequencer-flow:
	flow/run_flow.sh

# Sequencer through the stock OpenROAD flow (ihp-sg13g2), routed, with its slack at slow and fast

.PHONY: flow

flow:
	flow/run

# Each block's shortest bench at the crossings of the specification's ranges, run by hand outside CI.
# The figures go into doc/crossings.rst.

CROSSINGS_DIR := build/crossings
CROSSING_BENCHES := gain loops offset
CROSSINGS := slow:temp=70 fast:temp=0 fast:vdd=1.08 tt_passives_bcs: tt_passives_wcs:

.PHONY: crossings

crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; at=$${crossing#*:}; \
		echo "== $$bench at $$corner $$at"; \
		signoff sim mk/crossings.toml $$bench --corner $$corner --samples 0 $${at:+--at $$at} \
			| grep -v '^Not a sign-off'; \
	done; done | tee $(CROSSINGS_DIR)/summary.txt

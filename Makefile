# merframe build, tests and sign-off

PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all unit test signoff channel fullscale clean

all: rtl-sim gates benches/loops.sp layout

include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/crossings.mk
include mk/layout.mk

benches/loops.sp: scripts/loops_deck.py cells/preamp.sp cells/second_stage.sp cells/sample_hold_cds.sp \
		cells/pseudo_resistor.sp
	$(PYTHON) scripts/loops_deck.py --output $@

unit:
	$(PYTHON) -m pytest -q tests

test: all unit rtl-test signoff

# The configurations run side by side, since the models one waits long on its whole-channel benches
signoff: all
	@cat signoff/pending
	@mkdir -p build
	@for config in $(SIGNOFF_RUNS); do name=$$(basename $$config .toml); \
		(signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status) & \
	done; wait
	@status=0; for config in $(SIGNOFF_RUNS); do name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff_$$name.log; \
		[ "$$(cat build/signoff_$$name.status)" = 0 ] || status=1; \
	done; exit $$status

channel: all
	signoff sim signoff/merframe.toml frames --corner tt --samples 0

# No row judges the full-scale tone, so sign-off does not run it; its figures are recorded in the datasheet
fullscale: all
	signoff sim signoff/merframe.toml fullscale --samples 0

clean:
	rm -rf build

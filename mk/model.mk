# Real-number model: the sequencer's bench around it, and its include from block simulations

MODEL_DIR := build/model
MODEL_SOURCES := model/channel_model.sv model/channel_params.svh model/channel_harness.svh

.PHONY: model-bench model-params

# Prints failures = N; a bench that stops early prints nothing, which signoff takes as a failure
model-bench: $(MODEL_DIR)/tb_channel_model.vvp
	@$(VVP) -n $< > $(MODEL_DIR)/tb_channel_model.log; status=$$?; \
		grep '^FAIL' $(MODEL_DIR)/tb_channel_model.log; \
		grep '^failures = ' $(MODEL_DIR)/tb_channel_model.log || status=1; exit $$status

$(MODEL_DIR):
	mkdir -p $@

$(MODEL_DIR)/tb_channel_model.vvp: $(SEQUENCER_RTL) $(MODEL_SOURCES) tests/rtl/tb_channel_model.sv | $(MODEL_DIR)
	$(IVERILOG) -g2012 -I model -o $@ $(SEQUENCER_RTL) model/channel_model.sv tests/rtl/tb_channel_model.sv

# The committed include comes from the model bench's block simulations at the typical corner
model-params:
	signoff sim signoff/merframe.toml model --corner tt --samples 0
	cp build/signoff/merframe.sim.model/spec/model/tt/channel_params.svh model/channel_params.svh

# Datasheet curves. The model and noise benches run here; frames and testmode come from the newest typical
# run under build/signoff or under PLOT_BUILD (for example a sign-off run's build/signoff in another clone).
PLOT_BUILD ?= build/signoff
.PHONY: plots
plots:
	signoff sim signoff/merframe.toml model --corner tt --samples 0
	signoff sim signoff/merframe.toml noise --corner tt --samples 0
	$(PYTHON) scripts/plots.py --build build/signoff --build $(PLOT_BUILD) --output doc/plots

# Long records on the model, outside CI: the production test at four TEST_IN levels on both memory parities,
# and the spectrum of 2048 frame differences with the memories' kT/C. Results go into doc/model_records.rst.
.PHONY: model-records
model-records: $(MODEL_DIR)/tb_model_records.vvp
	$(VVP) -n $< +production +record_file=$(MODEL_DIR)/production.dat > /dev/null
	$(VVP) -n $< +spectrum +record_file=$(MODEL_DIR)/spectrum.dat > /dev/null
	$(PYTHON) -m merframe.model_records $(MODEL_DIR)/production.dat $(MODEL_DIR)/spectrum.dat

$(MODEL_DIR)/tb_model_records.vvp: $(SEQUENCER_RTL) $(MODEL_SOURCES) model/tb_model_records.sv | $(MODEL_DIR)
	$(IVERILOG) -g2012 -I model -o $@ $(SEQUENCER_RTL) model/channel_model.sv model/tb_model_records.sv

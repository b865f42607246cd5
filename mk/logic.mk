# Sequencer: Icarus build for d_cosim, testbench, and gate netlist

PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

LOGIC_DIR := build/logic
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_PORTS := clk strobe test_en rst_n a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old \
	cds_rst test_sel amp_rst servo_hold acquire vdd vss

# Scan, hold and clock-gating cells stay out of the netlist
DONT_USE := -dont_use *sdf* -dont_use *sighold* -dont_use *lgcp* -dont_use *dlygate*

.PHONY: rtl-sim rtl-test gates gates-test logic-reset aggressor

rtl-sim: $(LOGIC_DIR)/sequencer.vvp

rtl-test: $(LOGIC_DIR)/tb_sequencer.vvp
	@$(VVP) -n $< > $(LOGIC_DIR)/tb_sequencer.log; status=$$?; cat $(LOGIC_DIR)/tb_sequencer.log; exit $$status

gates: $(LOGIC_DIR)/sequencer_gates.sp

gates-test: $(LOGIC_DIR)/tb_sequencer_gates.vvp
	@$(VVP) -n $< > $(LOGIC_DIR)/tb_sequencer_gates.log; status=$$?; cat $(LOGIC_DIR)/tb_sequencer_gates.log; exit $$status

$(LOGIC_DIR):
	mkdir -p $@

# d_cosim (simulation="ivlng") loads this file as it is
$(LOGIC_DIR)/sequencer.vvp: $(SEQUENCER_RTL) | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_RTL)

$(LOGIC_DIR)/tb_sequencer.vvp: $(SEQUENCER_RTL) tests/rtl/tb_sequencer.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_RTL) tests/rtl/tb_sequencer.sv

$(LOGIC_DIR)/sequencer_gates.json: $(SEQUENCER_RTL) | $(LOGIC_DIR)
	$(YOSYS) -q -l $(LOGIC_DIR)/yosys.log -p "read_liberty -lib $(STDCELL_LIB); \
		read_slang $(SEQUENCER_RTL); \
		hierarchy -check -top sequencer; \
		synth -top sequencer -flatten; \
		dfflibmap -liberty $(STDCELL_LIB) $(DONT_USE); \
		abc -liberty $(STDCELL_LIB) $(DONT_USE); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; \
		check -assert; \
		stat -liberty $(STDCELL_LIB); \
		write_verilog -noattr $(LOGIC_DIR)/sequencer_gates.v; \
		write_json $@"

$(LOGIC_DIR)/sequencer_gates.sp: $(LOGIC_DIR)/sequencer_gates.json scripts/gates_spice.py
	$(PYTHON) scripts/gates_spice.py $< $(STDCELL_SPICE) --top sequencer --name sequencer_gates \
		--ports "$(SEQUENCER_PORTS)" --output $@

# Gate netlist with the cells' Liberty functions, for the same testbench
$(LOGIC_DIR)/sequencer_gates_flat.v: $(LOGIC_DIR)/sequencer_gates.json
	$(YOSYS) -q -p "read_liberty -ignore_miss_func $(STDCELL_LIB); read_verilog $(LOGIC_DIR)/sequencer_gates.v; \
		hierarchy -top sequencer; flatten; opt_clean; write_verilog -noattr $@.body"
	printf '`timescale 1ns/1ps\n' | cat - $@.body > $@
	rm $@.body

$(LOGIC_DIR)/tb_sequencer_gates.vvp: $(LOGIC_DIR)/sequencer_gates_flat.v tests/rtl/tb_sequencer.sv
	$(IVERILOG) -g2012 -o $@ $^

# Sign-off bench for the reset row: only the count of outputs left unknown after reset
# The testbench's other cases are judged by rtl-test, so a failing one here still gives the figure.
logic-reset: $(LOGIC_DIR)/tb_sequencer.vvp
	@$(VVP) -n $< > $(LOGIC_DIR)/tb_reset.log || true; \
		grep '^unknown_outputs = ' $(LOGIC_DIR)/tb_reset.log

# Supply charge per CLK edge of the gate netlist at transistor level, two 2.5 us windows at tt, each around a
# capture, one in the acquire phase and one after it. About 10 minutes of CPU, so it stays out of CI.
aggressor: $(LOGIC_DIR)/sequencer_gates.sp
	$(PYTHON) scripts/logic_aggressor.py --json $(LOGIC_DIR)/sequencer_gates.json --gates $< \
		--stdcell $(STDCELL_DIR) --pdk $(PDK_ROOT) --folder $(LOGIC_DIR)/aggressor \
		--output benches/include/logic_aggressor.sp

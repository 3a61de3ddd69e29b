# LOGIC: POWER CONTROL AND SEQUENCER, RTL TESTS, GATE NETLISTS, D_COSIM BUILD

PDK_ROOT ?= /opt/pdk

SEQ_BUILD   := build/seq
SEQ_MODULES := khobridge_power_control khobridge_sequencer
SEQ_RTL     := $(SEQ_MODULES:%=rtl/%.sv) rtl/khobridge_logic.sv
SEQ_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_TESTS   := reset timeline step pins bias_late bias_drop rewake pulse switch_edge drop reset_asleep reset_awake \
               chop_timeline chop_moving chop_step chop_short chop_drop chop_bias_drop chop_reset
SEQ_TB      := tb/khobridge_sequencer_tb.sv tb/khobridge_sequencer_ref.sv
SEQ_JSON    := $(SEQ_MODULES:%=$(SEQ_BUILD)/%.json)
SEQ_GATES_V := $(SEQ_MODULES:%=$(SEQ_BUILD)/%_gates.v)
SEQ_GATES   := $(SEQ_MODULES:%=$(SEQ_BUILD)/%_gates.sp)

# The power control stays on vddd through SLEEP, so its size is its leakage.
khobridge_power_control_max_cells := 23

seq_need = command -v $(1) >/dev/null 2>&1 || { echo "$@: $(1) not found ($(2))" >&2; exit 1; }
seq_kit  = test -f $(SEQ_CELLS)/$(1) || { echo "$@: $(SEQ_CELLS)/$(1) missing; set PDK_ROOT to the kit's root" >&2; exit 1; }

.PHONY: seq-test seq-gates seq-gatesim seq-bench seq-cosim seq-clean

seq-test: $(SEQ_BUILD)/khobridge_sequencer_tb.vvp
	@$(call seq_need,vvp,Icarus Verilog 13)
	@$(call seq_need,python3,Python 3)
	python3 tb/run_tests.py $< $(SEQ_TESTS)

seq-gates: $(SEQ_GATES)

seq-gatesim: $(SEQ_BUILD)/khobridge_sequencer_gatesim.vvp
	@$(call seq_need,vvp,Icarus Verilog 13)
	python3 tb/run_tests.py $< $(SEQ_TESTS)

# SIGNOFF BENCH
# The same scenarios on the RTL and on the gate netlists. Failures are printed as figures with exit 0,
# and only a failed build or a scenario that prints no count gives an error.
seq-bench:
	@$(call seq_need,vvp,Icarus Verilog 13)
	@$(call seq_need,python3,Python 3)
	@mkdir -p $(SEQ_BUILD)
	@$(MAKE) --no-print-directory $(SEQ_BUILD)/khobridge_sequencer_tb.vvp $(SEQ_BUILD)/khobridge_sequencer_gatesim.vvp \
	  > $(SEQ_BUILD)/bench_build.log 2>&1 || { cat $(SEQ_BUILD)/bench_build.log >&2; exit 1; }
	@python3 tb/run_tests.py --counts-only --label rtl $(SEQ_BUILD)/khobridge_sequencer_tb.vvp $(SEQ_TESTS)
	@python3 tb/run_tests.py --counts-only --label gates $(SEQ_BUILD)/khobridge_sequencer_gatesim.vvp $(SEQ_TESTS)

seq-cosim: $(SEQ_BUILD)/khobridge_sequencer_cosim.vvp

seq-clean:
	rm -rf $(SEQ_BUILD)

# KIT CELL MODELS
# Only the kit cells that the power control instantiates and their primitives are taken, because the
# whole library makes Icarus print a warning for nearly every cell.
SEQ_KIT_MODULES    := sg13g2_lgcp_1 sg13g2_and2_1 sg13g2_dfrbp_1
SEQ_KIT_PRIMITIVES := ihp_latch ihp_dff_r

$(SEQ_BUILD)/kit_cells.v: mk/seq.mk
	@$(call seq_kit,verilog/sg13g2_stdcell.v)
	@$(call seq_kit,verilog/sg13g2_udp.v)
	@mkdir -p $(@D)
	rm -f $@.tmp
	for cell in $(SEQ_KIT_MODULES); do \
	  awk -v cell="$$cell" '/^`timescale/ { scale = $$0 } $$1 == "module" && $$2 == cell { print scale; keep = 1 } keep { print } keep && /^endmodule/ { exit }' \
	    $(SEQ_CELLS)/verilog/sg13g2_stdcell.v >> $@.tmp; \
	  grep -q "^module $$cell " $@.tmp || { echo "$@: $$cell not found in the kit's Verilog" >&2; rm -f $@.tmp; exit 1; }; \
	done
	for primitive in $(SEQ_KIT_PRIMITIVES); do \
	  awk -v guard="\`ifdef _udp_def_$${primitive}_" '$$0 == guard { keep = 1 } keep { print } keep && /^`endif/ { exit }' \
	    $(SEQ_CELLS)/verilog/sg13g2_udp.v >> $@.tmp; \
	  grep -q "^primitive $$primitive " $@.tmp || { echo "$@: $$primitive not found in the kit's Verilog" >&2; rm -f $@.tmp; exit 1; }; \
	done
	mv $@.tmp $@

# RTL TESTBENCH
$(SEQ_BUILD)/khobridge_sequencer_tb.vvp: $(SEQ_TB) $(SEQ_RTL) $(SEQ_BUILD)/kit_cells.v
	@$(call seq_need,iverilog,Icarus Verilog 13)
	iverilog -g2012 -Wall -s khobridge_sequencer_tb -o $@ $^

# SYNTHESIS AND GATE NETLISTS
# Each module is mapped on its own, because each becomes a macro on its own rail.
$(SEQ_JSON): $(SEQ_BUILD)/%.json: rtl/%.sv flow/synth.tcl
	@$(call seq_need,yosys,Yosys with read_slang)
	@$(call seq_kit,lib/sg13g2_stdcell_typ_1p20V_25C.lib)
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) SYNTH_TOP=$* $(if $($*_max_cells),SYNTH_MAX_CELLS=$($*_max_cells)) \
	  yosys -q -l $(SEQ_BUILD)/$*_synth.log -c flow/synth.tcl

# Yosys writes the Verilog beside the JSON. The recipe makes make look at its time again, so that the
# gate-level testbench is rebuilt after a new synthesis.
$(SEQ_GATES_V): $(SEQ_BUILD)/%_gates.v: $(SEQ_BUILD)/%.json
	@test -f $@ || { echo "$@: not written by the synthesis of $*" >&2; exit 1; }

$(SEQ_GATES): $(SEQ_BUILD)/%_gates.sp: $(SEQ_BUILD)/%.json flow/spice_netlist.py
	@$(call seq_need,python3,Python 3)
	@$(call seq_kit,spice/sg13g2_stdcell.spice)
	python3 flow/spice_netlist.py $< --top $* --kit-spice $(SEQ_CELLS)/spice/sg13g2_stdcell.spice -o $@

# The mapped netlists run the same scenarios on the kit's own cell models, joined by the RTL wrapper.
$(SEQ_BUILD)/khobridge_sequencer_gatesim.vvp: $(SEQ_TB) rtl/khobridge_logic.sv $(SEQ_GATES_V)
	@$(call seq_need,iverilog,Icarus Verilog 13)
	@$(call seq_kit,verilog/sg13g2_stdcell.v)
	iverilog -g2012 -s khobridge_sequencer_tb -o $@ $^ $(SEQ_CELLS)/verilog/sg13g2_udp.v \
	  $(SEQ_CELLS)/verilog/sg13g2_stdcell.v 2> $(SEQ_BUILD)/gatesim.log || { cat $(SEQ_BUILD)/gatesim.log >&2; exit 1; }

# D_COSIM
$(SEQ_BUILD)/khobridge_sequencer_cosim.vvp: tb/khobridge_sequencer_cosim.sv $(SEQ_RTL) $(SEQ_BUILD)/kit_cells.v
	@$(call seq_need,iverilog,Icarus Verilog 13)
	@test -f /usr/local/lib/ngspice/ivlng.vpi || { echo "$@: ngspice's ivlng.vpi is not installed" >&2; exit 1; }
	iverilog -g2012 -Wall -s khobridge_sequencer_cosim -o $@ $^

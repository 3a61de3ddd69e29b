# OPENROAD FLOW OF THE LOGIC MACROS AND THEIR ROUTED NETLISTS

export FLOW_HOME ?= /opt/orfs/flow

FLOW_BUILD   := build/flow
FLOW_MODULES := khobridge_power_control khobridge_sequencer
FLOW_INPUTS  := $(FLOW_MODULES:%=rtl/%.sv) flow/run.py \
                $(wildcard flow/*.tcl flow/*/config.mk flow/*/*.sdc flow/*/*.tcl)
FLOW_DONE    := $(FLOW_BUILD)/flow.done
FLOW_ROUTED  := $(FLOW_MODULES:%=$(SEQ_BUILD)/%_routed.sp)

flow_results = $(FLOW_BUILD)/$(1)/results/ihp-sg13g2/$(1)/base

.PHONY: flow flow-report flow-netlists

flow: $(FLOW_DONE)

flow-netlists: $(FLOW_ROUTED)

# Both macros run at once, each from an empty work folder on one core.
$(FLOW_DONE): $(FLOW_INPUTS)
	@$(call seq_need,openroad,OpenROAD)
	@$(call seq_need,python3,Python 3)
	@test -f $(FLOW_HOME)/Makefile || { echo "$@: no OpenROAD flow in FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@rm -f $@
	python3 flow/run.py run
	touch $@

flow-report: $(FLOW_DONE)
	@python3 flow/run.py report

# ROUTED NETLISTS
# The kit's cells are read as black boxes, so the netlist keeps every cell that the flow placed.
$(SEQ_BUILD)/%_routed.json: $(FLOW_DONE)
	@$(call seq_need,yosys,Yosys)
	@$(call seq_kit,lib/sg13g2_stdcell_typ_1p20V_25C.lib)
	@mkdir -p $(@D)
	yosys -q -l $(SEQ_BUILD)/$*_routed.log -p "read_liberty -lib $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $(call flow_results,$*)/6_final.v; hierarchy -check -top $*; write_json $@"

$(FLOW_ROUTED): $(SEQ_BUILD)/%_routed.sp: $(SEQ_BUILD)/%_routed.json flow/spice_netlist.py
	@$(call seq_kit,spice/sg13g2_stdcell.spice)
	python3 flow/spice_netlist.py $< --top $* --routed --kit-spice $(SEQ_CELLS)/spice/sg13g2_stdcell.spice \
	  --def $(call flow_results,$*)/6_final.def --spef $(call flow_results,$*)/6_final.spef -o $@

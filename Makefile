PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all test pytest passives-check tables layout layout-rules layout-plot crossings clean

LAYOUT_CELLS := khobridge_opamp khobridge_passives khobridge_bias khobridge_sample_hold khobridge_switches \
                khobridge_test_mux khobridge_level_shifters khobridge_logic_switch khobridge_chopper \
                khobridge_ref_buffer
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/layout/%.gds)
CROSSING_BENCHES := bias_start opamp_ol loop loop_diff sh_pedestal switches_ron mux_ron level_shift powerup rail

all: seq-gates seq-cosim flow flow-netlists layout

include mk/seq.mk
include mk/flow.mk
include mk/doc.mk

test: all pytest passives-check seq-test layout-rules

pytest:
	$(PYTHON) -m pytest -q tests

passives-check:
	$(PYTHON) -m khobridge.passives --check

cells/khobridge_passives.sp: khobridge/passives.py
	$(PYTHON) -m khobridge.passives

# DRAWN CORE
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(wildcard layout/*.py) $(LAYOUT_CELLS:%=cells/%.sp)
	$(PYTHON) -m layout.core --out build/layout $(LAYOUT_CELLS:%=--cell %)

layout-rules: $(LAYOUT_GDS)
	$(PYTHON) -m layout.rules $^

layout-plot: $(LAYOUT_GDS)
	$(PYTHON) -m layout.plot $^ -o doc/layout.png

# CROSSINGS
# The block benches at every crossing of the specification's ranges, outside CI; doc/crossings.md
# records the last run.
crossings: $(LAYOUT_GDS) seq-gates
	$(PYTHON) -m khobridge.crossings --check
	for bench in $(CROSSING_BENCHES); do signoff sim sweeps/crossings.toml $$bench || exit 1; done

tables:
	$(PYTHON) -m khobridge.tables --corner tt
	$(PYTHON) -m khobridge.tables --corner slow_cold
	$(PYTHON) -m khobridge.tables --corner fast_hot

clean:
	rm -rf build

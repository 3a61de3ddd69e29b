# DATASHEET: TABLES AND PLOTS FROM ONE RUN

PYTHON ?= python3

# RUN holds the output folders of the three configurations, and RUN_NAME is printed with every figure.
# PLOT_RUNS may list one signoff sim folder a bench instead, such as build/signoff/khobridge.sim.loop,
# and PLOT_RUN_NAME then names those runs.
RUN           ?= build/signoff
RUN_NAME      ?=
RUN_DATE      ?=
PLOT_RUNS     ?= $(RUN)/khobridge
PLOT_RUN_NAME ?= $(RUN_NAME)

.PHONY: datasheet

datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: set RUN_NAME to the name of the run in $(RUN)" >&2; exit 1; }
	$(PYTHON) -m khobridge.plots $(PLOT_RUNS) --run "$(PLOT_RUN_NAME)" --out doc
	$(PYTHON) -m khobridge.datasheet $(RUN) --run "$(RUN_NAME)" $(if $(RUN_DATE),--date $(RUN_DATE))

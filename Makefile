PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all test pytest passives-check tables clean

all: seq-gates seq-cosim

include mk/seq.mk

test: all pytest passives-check seq-test

pytest:
	$(PYTHON) -m pytest -q tests

passives-check:
	$(PYTHON) -m khobridge.passives --check

cells/khobridge_passives.sp: khobridge/passives.py
	$(PYTHON) -m khobridge.passives

tables:
	$(PYTHON) -m khobridge.tables --corner tt
	$(PYTHON) -m khobridge.tables --corner slow_cold
	$(PYTHON) -m khobridge.tables --corner fast_hot

clean:
	rm -rf build

CONFIG := signoff/isslightpump.toml
CORNER ?= tt
PYTHON ?= /usr/bin/python3
BENCHES := pump_pm pump_spm pump_sm charge_stop offset sh_loop startup r2_window r4_brownout cell_pm dr1_novdd d5_ramp r6_light_drop

.PHONY: all test ci $(BENCHES) clean

all: trim layout gates

include mk/trim.mk
include mk/logic.mk
include mk/flow.mk
include mk/gates.mk
include mk/layout.mk
include mk/records.mk
include mk/model.mk
include mk/datasheet.mk

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic

ci:
	bash .ci/run

clean:
	rm -rf build

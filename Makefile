PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all test pytest modulator fit crossings clean

all: rtl modulator

# python packages of the benches, model and tests, installed once per requirements change
PYTHON_DEPS := build/python-deps.stamp
$(PYTHON_DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

include mk/logic.mk

# whole circuit on transistors at the typical corner, the three DC inputs
modulator: rtl $(PYTHON_DEPS)
	$(SIGNOFF) sim signoff/spandel.toml dc --corner tt

test: rtl pytest

pytest: $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q tests

fit: $(PYTHON_DEPS)
	$(PYTHON) model/fit_gains.py model/swing_ss_cold.toml doc/loop_fit.md

clean:
	rm -rf build

# shortest block benches at the crossings of the ranges, outside CI; results go to doc/crossings.md
CROSSINGS := "ss_cold --at temp=85" "ff_hot --at vdd=1.08" "ss_cold --at vdd=1.32" "ff_hot --at temp=-40"
CROSSING_BENCHES := clkgen switches ota_swing int1_ac int2_ac int1_step quantizer

crossings: rtl
	for crossing in $(CROSSINGS); do \
	  $(SIGNOFF) sim signoff/spandel.toml $(CROSSING_BENCHES) --samples 0 --corner $$crossing \
	    --out build/crossings/$$(echo $$crossing | tr -c 'a-z0-9_\n' '_') || exit 1; \
	done

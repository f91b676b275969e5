PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all test pytest modulator fit crossings sweep clean

all: rtl modulator

# python packages of the benches, model and tests, installed once per requirements change
PYTHON_DEPS := build/python-deps.stamp
$(PYTHON_DEPS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(@D)
	touch $@

include mk/logic.mk
include mk/layout.mk
include mk/doc.mk

# whole circuit on transistors at the typical corner, the three DC inputs; make plots reads its
# run folders
MODULATOR_RUN := build/modulator
modulator: rtl layout $(PYTHON_DEPS)
	$(SIGNOFF) sim signoff/spandel.toml dc --corner tt --out $(MODULATOR_RUN)

test: rtl pytest

pytest: $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q tests

fit: $(PYTHON_DEPS)
	$(PYTHON) model/fit_gains.py model/swing_worst.toml doc/loop_fit.md

clean:
	rm -rf build

# SNDR against input level on the full loop model at the worst corner of the sndr row, from one
# run of the model bench's block simulations there, outside CI; doc/sweep.md and its plots are
# written from it
SWEEP_CORNER ?= ff_hot
sweep: rtl layout $(PYTHON_DEPS)
	rm -rf build/sweep
	$(SIGNOFF) sim signoff/spandel.toml model --corner $(SWEEP_CORNER) --samples 0 --out build/sweep
	$(PYTHON) benches/sweep.py build/sweep/spec/model/$(SWEEP_CORNER) doc/plots doc/sweep.md

# shortest block benches at the crossings of the ranges, and the whole circuit at the hot, low
# supply crossing and in the two cases that once stopped the run, outside CI; doc/crossings.md is
# written from their tables. Each case is NAME:ARGUMENTS, with + for spaces. The dc_long cases run
# 420 cycles, so that a slow drift of the summing nodes shows in the last 96 codes.
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := ss_hot_low:--corner+ss_cold+--at+temp=85+--at+vdd=1.08 \
	ff_hot_low:--corner+ff_hot+--at+vdd=1.08 \
	ss_cold_high:--corner+ss_cold+--at+vdd=1.32 \
	ff_cold_high:--corner+ff_hot+--at+temp=-40 \
	ss_rc_fast:--corner+ss_cold_rc_fast \
	ff_rc_slow:--corner+ff_hot_rc_slow
CROSSING_BENCHES := clkgen switches ota_swing int1_ac int2_ac int1_step quantizer
# the thresholds again with 30 samples where 2 samples put thr7 at -0.252 LSB (ff, 85 C, 1.08 V)
# or gave two equal figures, which signoff does not take as a measurement
THRESHOLD_CASES := q30_ff_hot_low:--samples+30+--corner+ff_hot+--at+vdd=1.08 \
	q30_ff_cold_high:--samples+30+--corner+ff_hot+--at+temp=-40 \
	q30_ff_rc_slow:--samples+30+--corner+ff_hot_rc_slow
WHOLE_CASES := dc_ss_hot_low:--corner+ss_cold+--at+temp=85+--at+vdd=1.08 \
	dc_ff_cold_high:--corner+ff_hot+--at+temp=-40+--at+vdd=1.32+--at+dcin=-0.3 \
	dc_tt_slow_clock:--corner+tt+--at+duty=0.45+--at+edge_ns=2+--at+rclk=1000+--at+dcin=0.05 \
	dc_long_ss_hot_low:--corner+ss_cold+--at+temp=85+--at+vdd=1.08+--at+dcin=0.05+--at+cycles=420 \
	dc_long_ss_cold:--corner+ss_cold+--at+dcin=0.05+--at+cycles=420

crossings: rtl layout $(PYTHON_DEPS)
	rm -rf build/crossings build/crossings*.status
	mkdir -p build/crossings
	commit=$$(git rev-parse --short HEAD); \
	for case in $(WHOLE_CASES); do \
	  name=$${case%%:*}; arguments=$$(echo $${case#*:} | tr + ' '); \
	  ( $(SIGNOFF) sim $(CROSSING_CONFIG) dc --samples 0 -j 3 $$arguments \
	      --out build/crossings/$$name > build/crossings-$$name.log 2>&1; \
	    echo "$$name: exit $$? ($$arguments) on $$commit" >> build/crossings-dc.status ) & \
	done; \
	for case in $(THRESHOLD_CASES); do \
	  name=$${case%%:*}; arguments=$$(echo $${case#*:} | tr + ' '); \
	  ( $(SIGNOFF) sim $(CROSSING_CONFIG) quantizer -j 2 $$arguments \
	      --out build/crossings/$$name > build/crossings-$$name.log 2>&1; \
	    echo "$$name: exit $$? ($$arguments) on $$commit" >> build/crossings-q30.status ) & \
	done; \
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; arguments=$$(echo $${crossing#*:} | tr + ' '); \
	  ( $(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --samples 2 -j 1 $$arguments \
	      --out build/crossings/$$name > build/crossings-$$name.log 2>&1; \
	    echo "$$name: exit $$? ($$arguments) on $$commit" >> build/crossings-blocks.status ) & \
	done; \
	wait
	for crossing in $(CROSSINGS); do grep "^$${crossing%%:*}:" build/crossings-blocks.status; done \
	  > build/crossings.status
	cat build/crossings-q30.status >> build/crossings.status
	sort build/crossings-dc.status >> build/crossings.status
	$(PYTHON) benches/crossings_doc.py build/crossings build/crossings.status > doc/crossings.md

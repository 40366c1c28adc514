PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC_TBS := $(wildcard logic/tb/*_tb.sv)
BUILD := build
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: setup test unit pytest logic signoff lock tables ring pump divider crossings phase-noise model-params bias-return phases-budget layout extracted wiring layout-plot clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: unit signoff

unit: pytest logic

pytest:
	$(PYTHON) -m pytest -q tests

logic: $(LOGIC_TBS:logic/tb/%_tb.sv=$(BUILD)/logic/%.log)

$(BUILD)/logic/%.log: logic/tb/%_tb.sv $(wildcard logic/*.sv)
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -o $(BUILD)/logic/$*.vvp -s $*_tb $(wildcard logic/*.sv) $<
	vvp -n $(BUILD)/logic/$*.vvp | tee $@.tmp
	@mv $@.tmp $@

signoff: extracted
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# typical lock run with its lock-transient plot
# signoff sim exits non-zero on a missed row as well as on a failed bench, so the plot step decides:
# it fails only where the loop bench printed no figures, and the verdict is printed again after it
LOCK_RUN := $(BUILD)/signoff/pll.sim.loop
lock: extracted
	@mkdir -p doc/plots $(BUILD)
	-signoff sim signoff/pll.toml loop --corner typical 2>&1 | tee $(BUILD)/lock.log
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN)/spec/loop/typical doc/plots/lock_typical.png
	@tail -n 1 $(BUILD)/lock.log

# phase noise by source at slow, from the jitter decks and the model
phase-noise:
	$(PYTHON) benches/jitter.py slow $(BUILD)/jitter/slow
	mkdir -p doc/plots
	$(PYTHON) benches/plot_phase_noise.py $(BUILD)/jitter/slow/noise.json doc/plots/phase_noise_slow.png

tables:
	$(PYTHON) -m fieldclock.tables

ring pump divider: extracted
	signoff sim signoff/pll.toml $@ --corner $(or $(CORNER),typical)

# model parameters of every corner with all 16 bands measured, for the logic bench
# signoff sim exits non-zero while a row of the bench is unmeasured, so the file itself shows
# whether the measurement ran
model-params: extracted
	@mkdir -p model/corners
	@for corner in typical slow fast; do \
	  rm -f model/corners/$$corner.json; \
	  MODEL_ALL_BANDS=1 MODEL_PARAMS_OUT=$(CURDIR)/model/corners/$$corner.json \
	    signoff sim signoff/pll.toml model --corner $$corner --out $(BUILD)/model-params/$$corner; \
	  test -s model/corners/$$corner.json || exit 1; \
	done

# bias return after en_bias low at fast, which the logic bench's reset cases hold the ring off for
# signoff sim exits non-zero where a row of the bench misses, so the file itself shows whether the
# measurement ran
bias-return:
	@rm -f tests/cases/bias_return_fast.json
	-BIAS_RETURN_OUT=$(CURDIR)/tests/cases/bias_return_fast.json \
	  signoff sim signoff/pll.toml bias --corner fast --out $(BUILD)/bias-return
	test -s tests/cases/bias_return_fast.json

# phases bench at typical with mismatch on one group of devices at a time, seeds 1 to 20
phases-budget:
	$(PYTHON) benches/phases_budget.py --out $(BUILD)/phases_budget

clean:
	rm -rf $(BUILD)

# drawn ring, from the kit's KLayout cells
layout: $(BUILD)/layout/ring.gds

$(BUILD)/layout/ring.gds: layout/ring.py
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/ring.py

# the extracted ring with the schematic's fixed self-heating rise on its HBTs, which extraction
# drops, and whose thermal nodes stopped the whole loop deck's operating point at slow
extracted: $(BUILD)/extracted/ring_thermal.spice

$(BUILD)/extracted/ring_thermal.spice: $(BUILD)/layout/ring.gds layout/thermal.py analog/ring.sp
	signoff extract layout/extract.toml ring
	$(PYTHON) layout/thermal.py analog/ring.sp $(BUILD)/extracted/ring.spice $@

# wiring capacitance of each ring node, from the sign-off's extraction
wiring: $(BUILD)/layout/ring.gds
	signoff extract layout/extract.toml ring
	$(PYTHON) layout/wiring.py $(BUILD)/extracted/ring.spice

layout-plot: $(BUILD)/layout/ring.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< doc/plots/ring_layout.png

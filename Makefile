# LATOS build, benches and tests
PYTHON ?= python3
# KLayout's Python, which holds the kit's PCells and gdstk
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

BUILD := build
RTL_OUT := $(BUILD)/rtl

.PHONY: all python-deps gmid sizing rtl rtl-bench layout layout-plot calibrate startup sweep decide core-sweep test pytest signoff \
        flow tank-model offset-corners offset-forms ringdown osc-loop cal-60ff cal-peak84 crossings cal-crossing figures clean

all: python-deps gmid rtl layout

# The Python packages that the scripts import, installed once into both Pythons: python3 runs the
# benches and tests, $(PYTHON_EXE) the layout script, which needs gdstk beside KLayout's module.
PYTHON_DEPS := $(BUILD)/python-deps.stamp
python-deps: $(PYTHON_DEPS)

$(PYTHON_DEPS): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	$(PYTHON_EXE) -m pip install --no-cache-dir -q "$$(grep '^gdstk' requirements.txt)"
	mkdir -p $(BUILD)
	touch $@

# gm/ID tables from the kit's models
gmid: $(BUILD)/gmid/sg13_lv_nmos_tt.csv

$(BUILD)/gmid/sg13_lv_nmos_tt.csv: sizing/gmid.py | $(PYTHON_DEPS)
	$(PYTHON) sizing/gmid.py --out $(BUILD)/gmid

sizing: gmid
	@for script in sizing/[a-z]*.py; do \
	  case $$script in sizing/gmid.py|sizing/gmid_table.py) continue;; esac; \
	  echo "== $$script"; $(PYTHON) $$script || exit 1; \
	done

# calibration logic for d_cosim, and its self-checking testbench
rtl: $(RTL_OUT)/latos_cal $(RTL_OUT)/tb_latos_cal

$(RTL_OUT)/latos_cal: rtl/latos_cal.sv
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $<

$(RTL_OUT)/tb_latos_cal: rtl/latos_cal.sv rtl/tb_latos_cal.sv rtl/tank_model.svh
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -I rtl -o $@ rtl/latos_cal.sv rtl/tb_latos_cal.sv

rtl-bench: $(RTL_OUT)/tb_latos_cal
	vvp -n $(RTL_OUT)/tb_latos_cal

# The testbench's tank, offset and noise at each corner, from a run of cal_yield at all three
# (make tank-model MODEL_RUN=build/signoff/...). The generated file is committed.
tank-model:
	$(PYTHON) rtl/gen_tank_model.py --run $(MODEL_RUN) --out rtl/tank_model.svh

# latos_cal through the stock OpenROAD flow, with its violation and slack figures
flow:
	$(PYTHON) flow/latos_flow.py

# drawn core: tuned_buffer, cap_bank and env_detector
layout: $(PYTHON_DEPS)
	$(PYTHON_EXE) layout/core.py --out $(BUILD)/gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py --gds $(BUILD)/gds --out doc/plots/core_layout.png

# one bench at one corner while designing
calibrate startup sweep decide: all
	$(SIGNOFF) sim signoff/latos.toml $@ --corner $(CORNER)

core-sweep: all
	$(SIGNOFF) sim signoff/core.toml core_sweep --corner $(CORNER)

# recorded runs too long for CI, or kept as evidence
ringdown:
	mkdir -p runs
	$(SIGNOFF) sim signoff/latos.toml ringdown --corner tt --out build/signoff/ringdown | tee runs/ringdown.txt

osc-loop:
	mkdir -p runs
	$(SIGNOFF) sim signoff/latos.toml osc_poles --corner tt,slow_cold,fast_hot --out build/signoff/osc-loop \
	  | tee runs/osc-loop.txt

# The crossings that the specification's ranges allow, one bench at a time, so that a failing
# bench still leaves the others' records.
CROSSINGS := fast_hot_low,slow_cold_fast_passives,fast_hot_slow_passives
CROSSING_BENCHES ?= startup osc_poles sweep decide
crossings: all
	mkdir -p runs
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 \
	    --out build/signoff/crossings-$$bench | tee runs/crossings-$$bench.txt; \
	  $(MAKE) -s figures RUN=build/signoff/crossings-$$bench >> runs/crossings-$$bench.txt; \
	done

# calibration at the worst crossing, the one with the lowest best-code amplitude in sweep
CROSSING ?= fast_hot_low
cal-crossing: all
	mkdir -p runs
	$(SIGNOFF) sim benches/crossings.toml calibrate --corner $(CROSSING) \
	  --out build/signoff/cal-crossing | tee runs/cal-crossing-$(CROSSING).txt
	$(MAKE) -s figures RUN=build/signoff/cal-crossing >> runs/cal-crossing-$(CROSSING).txt

# the decision's offset, residual and bias over 30 mismatch samples at each corner
OFFSET_CORNERS ?= tt slow_cold fast_hot
offset-corners: layout
	mkdir -p runs
	for corner in $(OFFSET_CORNERS); do \
	  $(SIGNOFF) sim benches/offset.toml offset --corner $$corner -j 3 --out build/signoff/offset-$$corner \
	    | tee runs/offset-$$corner.txt; \
	  $(MAKE) -s figures RUN=build/signoff/offset-$$corner >> runs/offset-$$corner.txt; \
	done

# cal_yield's short offset sample against the long form of offset-corners, same seeds at tt
offset-forms: layout
	mkdir -p runs
	$(SIGNOFF) sim benches/offset.toml offset_forms --corner tt --out build/signoff/offset-forms \
	  | tee runs/offset-forms-tt.txt
	cat build/signoff/offset-forms/spec/offset_forms/*/command.log >> runs/offset-forms-tt.txt

# every figure of a signoff sim run, since its summary lines are cut short
figures:
	@for log in $(RUN)/spec/*/*/post.log $(RUN)/spec/*/*/command.log; do \
	  [ -f $$log ] || continue; echo "== $${log#$(RUN)/spec/}"; grep -E '^[a-z0-9_]+ = ' $$log; \
	done

# 60 fF more on the tank moves the best code from 9 to 7 at tt, so the climb turns back from
# code 9 to code 7, the change with the largest switch-on kick
cal-60ff: all
	mkdir -p runs
	$(SIGNOFF) sim signoff/latos.toml calibrate --corner $(CORNER) --at tank_extra=60f \
	  --out build/signoff/cal-60ff | tee runs/cal-60ff-$(CORNER).txt

# capacitance that puts the tank peak near code 8.4, where a stale first sample would show
PEAK84_EXTRA ?= 30f
cal-peak84: all
	mkdir -p runs
	$(SIGNOFF) sim signoff/latos.toml calibrate --corner $(CORNER) --at tank_extra=$(PEAK84_EXTRA) \
	  --out build/signoff/cal-peak84 | tee runs/cal-peak84-$(CORNER).txt

# tests: the measurement package, then signoff on every configuration
pytest: $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q

# The configurations run side by side, since the drawn core's few runs fit in the cores that
# the whole circuit leaves idle at its tail. Each one's output is shown whole once it ends.
signoff: all
	@status=0; runs=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > $(BUILD)/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== signoff run signoff/$${run#*:}.toml"; cat $(BUILD)/signoff-$${run#*:}.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl model unit logic-test synth flow selftune test signoff timing-shift layout extract plots curves crossed offset-budget clean

all: rtl model

# LOGIC
build/rtl/cal_search.vvp: rtl/cal_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/cal_search_tb.vvp: rtl/cal_search.sv tests/rtl/cal_search_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/cal_search.vvp build/rtl/cal_search_tb.vvp

logic-test: build/rtl/cal_search_tb.vvp
	vvp -n $<

# MODEL
build/model/parlo_env.osdi: model/parlo_env.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/parlo_env.osdi

synth:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/cal_search.sv; synth -top cal_search; select -assert-none t:\$$*latch*; stat"

# The stock OpenROAD flow to a routed layout, then DRC and timing at the slow and fast corners
flow:
	flow/run.sh build/flow

# LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CELLS := bias instage outstage capbank peakdet comparator

layout: $(CELLS:%=build/gds/%.gds) build/gds/parlo_core.gds

build/gds/capbank.gds build/gds/outstage.gds &: layout/core.py layout/draw.py
	klayout -zz -r layout/core.py

build/gds/%.gds: layout/%.py layout/draw.py
	klayout -zz -r $<

build/gds/parlo_core.gds: layout/top.py layout/draw.py $(CELLS:%=build/gds/%.gds)
	klayout -zz -r $<

plots: layout
	klayout -zz -r layout/plot.py

# DATASHEET CURVES
# from the bench outputs of the last whole signoff run; RUN names its commit
curves:
	@test -n "$(RUN)" || { echo "usage: make curves RUN=commit"; exit 1; }
	$(PYTHON) doc/plots.py --run $(RUN)

# EXTRACTION
# The whole-circuit benches simulate the core with the gate fingers of each transistor joined.
extract: $(CELLS:%=build/joined/%.spice)

.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/gds/%.gds
	signoff extract layout/extract.toml $*

build/joined/%.spice: build/extracted/%.spice ip/%.sp layout/join_fingers.py
	$(PYTHON) layout/join_fingers.py $< ip/$*.sp $@

# TOP CELL
# The top cell is drawn by layout/top.py. Its extraction goes through a configuration of its
# own, since layout/extract.toml lists only the blocks.
.PHONY: lef top-extract
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: build/lef/parlo_core.lef

top-extract: build/joined/parlo_core.spice

build/extracted/parlo_core.spice: build/gds/parlo_core.gds layout/extract_top.toml
	signoff extract layout/extract_top.toml parlo_core

build/joined/parlo_core.spice: build/extracted/parlo_core.spice ip/parlo_core.sp layout/join_fingers.py
	$(PYTHON) layout/join_fingers.py $< ip/parlo_core.sp $@

# Magic's log goes to a file beside the abstract, and its tail is shown when it fails.
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(@D)
	LEF_GDS=$< LEF_CELL=$* LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
		</dev/null >$(@:.lef=.log) 2>&1 || { tail -20 $(@:.lef=.log); exit 1; }

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# TESTS
unit: rtl model
	$(PYTHON) -m pytest -q tests

# Every simulation of signoff loads the model through [spice] osdi, so each target
# that runs signoff needs it built.

# MAIN JOB: the whole driver self-tuning at typical
selftune: deps rtl model layout extract
	signoff sim signoff/parlo.toml selftune --corner tt

signoff: rtl model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: deps unit logic-test synth rtl model layout extract top-extract lef signoff

# R4: pick with CCLK and RST moved against SA and SB
timing-shift: rtl model layout extract
	for shift in -200 200; do PICK_SHIFT_PS=$$shift signoff sim signoff/parlo.toml pick --corner tt --out build/timing_shift/$$shift || exit 1; done

# CROSSED CORNERS
# Each block's short bench at the crossings of benches/crossed.toml, outside CI
JOBS ?= 2
CROSSINGS := ss_cold_bcs,ss_hot_bcs,ss_cold_high,ff_hot_low,ff_hot_low_wcs,ff_cold_wcs

crossed: rtl model layout extract
	signoff sim benches/crossed.toml sparam comp supply span stab pick offset --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossed

# DECISION OFFSET BUDGET
# One-sigma terms of every device of the drawn detector and comparator, then 40 seeds, at tt,
# outside CI. A missed row must not stop the summary, which fails on any missing figure.
offset-budget: rtl model layout extract
	-OFFSET_BUDGET_JOBS=$(JOBS) signoff sim benches/offset_budget.toml offset_budget --corner tt --samples 0 --out build/offset_budget/table
	-signoff sim benches/offset_budget.toml offset --corner tt --samples 40 -j $(JOBS) --out build/offset_budget/seeds
	$(PYTHON) benches/offset_summary.py build/offset_budget

clean:
	rm -rf build

# Busro
PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/busro.toml
CORNER ?= tt
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all venv build main test signoff plots sim checks supply-codes temp-curve bench-times branch-mismatch layout layout-plot model params fsm flow wire-loads clean

all: build test

# Python environment for the scripts and tests
venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir numpy scipy pytest matplotlib gdstk
	touch $@

# The drawn blocks are the only built inputs of the sign-off runs
build: venv layout

# Whole oscillator at typical, with a plot of clk and the triangle
main: build
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0 --out build/main
	python3 scripts/plot_osc.py build/main/spec/osc/$(CORNER)/tri.txt build/plots/osc_$(CORNER).png

# One bench at one corner: make sim BENCH=trim CORNER=ss_hot
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)_$(CORNER)

# Tests of the measurement scripts
test: venv
	python3 -m pytest -v tests

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# Datasheet plots from the spec folder of the whole sign-off run
# The temperature plot takes the seven temperatures of make temp-curve where they are there.
plots: venv
	if [ -d $(TEMP_CURVE)/logs ]; then \
	  python3 scripts/plot_datasheet.py build/signoff/busro/spec doc $(TEMP_CURVE)/logs; \
	else \
	  python3 scripts/plot_datasheet.py build/signoff/busro/spec doc; \
	fi

# Design checks outside the rows: copy ratio over supply, rtop step, level shifter
CHECKS := benches/checks/checks.toml
checks: build
	signoff sim $(CHECKS) copy --corner $(CORNER) --out build/checks/copy
	signoff sim $(CHECKS) rstep --corner $(CORNER) --out build/checks/rstep
	signoff sim $(CHECKS) levelup --corner $(CORNER) --out build/checks/levelup

# Supply change at the trim range's ends, codes 0 and 63, at the four corners
# The decks are copies of the supply bench with another code and a run long enough for
# the lowest frequency at code 63.
SUPPLY_CODES := build/supply_codes
supply-codes: build
	mkdir -p $(SUPPLY_CODES)
	sed 's/^.param code=24 tstop=6.2u/.param code=0 tstop=6.2u/' benches/supply.sp > $(SUPPLY_CODES)/supply_0.sp
	sed 's/^.param code=24 tstop=6.2u/.param code=63 tstop=7.8u/' benches/supply.sp > $(SUPPLY_CODES)/supply_63.sp
	grep -q '^.param code=0 tstop=6.2u$$' $(SUPPLY_CODES)/supply_0.sp
	grep -q '^.param code=63 tstop=7.8u$$' $(SUPPLY_CODES)/supply_63.sp
	printf 'include = "signoff/busro.toml"\n[[bench]]\nname = "supply_0"\ndeck = "$(SUPPLY_CODES)/supply_0.sp"\n[[bench]]\nname = "supply_63"\ndeck = "$(SUPPLY_CODES)/supply_63.sp"\n' > $(SUPPLY_CODES)/codes.toml
	$(MAKE) -k -j4 --no-print-directory $(foreach code,0 63,$(foreach corner,$(MODEL_CORNERS),$(SUPPLY_CODES)/run_$(code)_$(corner)))

$(SUPPLY_CODES)/run_%:
	signoff sim $(SUPPLY_CODES)/codes.toml supply_$(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --samples 0 -j 1 --out $@

# Frequency at seven temperatures at the code trimmed at 27 C, at the four corners
# The deck is a copy of the temp bench with four more temperatures after the three of its row.
TEMP_CURVE := build/temp_curve
temp-curve: build
	mkdir -p $(TEMP_CURVE)
	sed -e 's/^let ftemp = vector(3)/let ftemp = vector(7)/' -e 's/^foreach tc -40 105$$/foreach tc -40 105 -20 0 50 80/' benches/temp.sp > $(TEMP_CURVE)/tempcurve.sp
	grep -q '^foreach tc -40 105 -20 0 50 80$$' $(TEMP_CURVE)/tempcurve.sp
	printf 'include = "signoff/busro.toml"\n[[bench]]\nname = "tempcurve"\ndeck = "$(TEMP_CURVE)/tempcurve.sp"\n' > $(TEMP_CURVE)/curve.toml
	$(MAKE) -k -j4 --no-print-directory $(foreach corner,$(MODEL_CORNERS),$(TEMP_CURVE)/run_$(corner))

$(TEMP_CURVE)/run_%:
	signoff sim $(TEMP_CURVE)/curve.toml tempcurve --corner $* --samples 0 -j 1 --out $@
	mkdir -p $(TEMP_CURVE)/logs/$*
	cp $@/spec/tempcurve/$*/run.log $(TEMP_CURVE)/logs/$*/run.log

# CPU time of every sign-off bench at every corner, and of the mismatch runs
# Each run takes one core; make runs TIMES_JOBS of them at once.
TIMES_JOBS ?= 4
TIMED_BENCHES := ramp slowramp osc trim supply temp loop bufloop refstart jitter model levelup
TIMED_RUNS := $(foreach bench,$(TIMED_BENCHES),$(foreach corner,$(MODEL_CORNERS),build/times/$(bench)_$(corner))) \
  build/times/osc_mismatch_tt $(foreach corner,$(MODEL_CORNERS),build/times/levelup_mismatch_$(corner)) \
  build/times/fsm_none build/times/flow_none

bench-times: build
	$(MAKE) -k -j$(TIMES_JOBS) --no-print-directory $(TIMED_RUNS)
	@for run in $(TIMED_RUNS); do printf '%s ' $$(basename $$run); cat $$run.time; done

# Names are BENCH_CORNER, BENCH_mismatch_CORNER (20 samples) or BENCH_none (no corner)
build/times/%: venv
	@mkdir -p build/times
	@name=$*; bench=$${name%%_*}; corner=$${name#*_}; samples=0; \
	case $$corner in mismatch_*) samples=20; corner=$${corner#mismatch_} ;; none) corner=tt ;; esac; \
	echo "bench-times: $$bench at $$corner, $$samples samples"; \
	/usr/bin/time -f '%U %S %e' -o $@.time signoff sim $(CONFIG) $$bench --corner $$corner --samples $$samples -j 1 --out $@ > $@.log 2>&1

# Branch bench of the drawn core over 100 mismatch samples at tt
# The bench aborts instead of falling back to a transient operating point, so every
# sample must solve on its own, and the log check confirms that none fell back.
BRANCH_MISMATCH := build/branch_mismatch
branch-mismatch: build
	signoff sim signoff/busro_core.toml branch --corner tt --samples 100 --out $(BRANCH_MISMATCH)
	@runs=$$(ls -d $(BRANCH_MISMATCH)/spec/branch/tt_sample_* | wc -l); \
	fallback=$$(grep -l -e "Transient op" -e "stepping failed" -e "could not be simulated" $(BRANCH_MISMATCH)/spec/branch/*/run.log | wc -l); \
	echo "branch-mismatch: $$runs samples, $$fallback with a failed or transient operating point"; \
	[ "$$runs" -eq 100 ] && [ "$$fallback" -eq 0 ]

# Estimated wire loads of the schematic blocks, rewritten after a block changes
wire-loads:
	python3 scripts/wire_loads.py --write

# Drawn blocks and their plots, one script a block beside the shared primitives
DRAWN := $(basename $(notdir $(filter-out layout/prims.py,$(wildcard layout/*.py))))
layout: venv
	for block in $(DRAWN); do $(VENV)/bin/python layout/$$block.py build/gds/$$block.gds || exit 1; done

layout-plot: layout
	for block in $(DRAWN); do $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

# Model bench at one corner
model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

# Corner tables of the model for the busro_cal bench, made by the model bench
# The tables are committed, so run this after a change to any block that the model reads.
params: build
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	  cp build/model/$$corner/spec/model/$$corner/params.txt model/params/$$corner.txt; \
	done

# Calibration bench on the real-number model and reset test of busro_cal, in Icarus
# The corner tables model/params/CORNER.txt must be there.
fsm:
	bash tb/run_fsm.sh

# Block benches at the corner crossings that the locked corners leave out
CROSSINGS := benches/checks/crossings.toml
CROSS_CORNERS := ss_cold_typ ff_hot_2v7 ss_hot_bcs ss_cold_bcs ff_cold_wcs ff_hot_2v7_bcs
CROSS_BENCHES := ramp osc latch bufloop comp levelup refstart loop
CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/cross/$(bench)_$(corner)))
cross_bench = $(firstword $(subst _, ,$(1)))
cross_corner = $(patsubst $(call cross_bench,$(1))_%,%,$(1))

.PHONY: crossings $(CROSS_RUNS)

# Run three at a time on one core each, longest bench first
# Other runs go on after a failure (-k), and make still ends in an error if any run failed.
crossings: build
	$(MAKE) -k -j3 --no-print-directory $(CROSS_RUNS)

# Time one bench at one crossing
$(CROSS_RUNS): build/cross/%: venv
	@mkdir -p build/cross
	/usr/bin/time -v -o build/cross/$*.time signoff sim $(CROSSINGS) $(call cross_bench,$*) --corner $(call cross_corner,$*) --samples 0 -j 1 --out $@

# Place and route of the calibration logic, timed at the slow and fast corners
flow:
	bash flow/run.sh

clean:
	rm -rf build

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/pll.sim
CORNERS := tt ss ff
BENCHES := loop model flow ring logic temperature tempset duty supply supply_tone reference regulator vtoi
JOBS ?= $(shell nproc)

# the python packages live in .venv, made from requirements.txt on first use; the benches that
# signoff starts find them through PATH
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)

.PHONY: all layout sim results plots test unit signoff fit crossings headroom stage clean distclean

# the tt table is written whenever the benches ran, with each missed row marked as missed, and make
# then ends with the exit status of signoff sim; the pending list is judged by signoff run (make test)
all: layout | $(VENV)/installed build
	status=0; \
	signoff sim signoff/pll.toml $(BENCHES) --corner tt -j $(JOBS) --out $(SIM) | tee build/sim.log || status=$$?; \
	$(MAKE) --no-print-directory results || exit $$?; \
	exit $$status

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

DRAWN := ring tspc2 prescaler outbuf ring_rail

layout: $(DRAWN:%=build/layout/%.gds)

# the other cells take their device and layer helpers from the ring's script
build/layout/%.gds: layout/%.py layout/ring.py | build $(VENV)/installed
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/$*.py $@

sim: layout | build
	signoff sim signoff/pll.toml $(BENCHES) --corner tt -j $(JOBS) --out $(SIM) | tee build/sim.log

results: | $(VENV)/installed
	$(PYTHON) doc/results.py signoff/pll.limits.toml signoff/pll.toml $(SIM)/spec/values.csv > build/results_tt.md
	cat build/results_tt.md

# from the run folders of the last signoff run; the phase noise is drawn at ss
RUN ?= build/signoff/pll/spec
plots: layout
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/$$cell.gds doc/$${cell}_layout.png; \
	done
	$(PYTHON) doc/plots.py --ring $(RUN)/ring/tt --loop $(RUN)/loop/tt --model $(RUN)/model/tt --noise $(RUN)/model/ss --out doc
	$(PYTHON) doc/jitter.py tt=$(RUN)/model/tt/phase_noise.csv ss=$(RUN)/model/ss/phase_noise.csv ff=$(RUN)/model/ff/phase_noise.csv

test: layout unit signoff

unit: | $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# the PLL's configuration sets the wall time, so it runs beside the drawn cells', which run one
# after another: on two cores, all five side by side would leave each bench about a sixth of a
# core at the start, which stretches a cell bench towards its time-out. Each takes the cores that
# the machine gives this job (nproc follows taskset). Each verdict is read from its log once all
# have ended, so an exit status is no verdict here
CELL_CONFIGS := $(filter-out signoff/pll.toml,$(CONFIGS))
signoff:
	mkdir -p build/test
	signoff run -j $(JOBS) signoff/pll.toml > build/test/pll.log 2>&1 & \
	for config in $(CELL_CONFIGS); do \
	    signoff run -j $(JOBS) $$config > build/test/$$(basename $$config .toml).log 2>&1 || true; \
	done; wait
	status=0; \
	for config in $(CONFIGS); do \
	    log=build/test/$$(basename $$config .toml).log; \
	    cat $$log; \
	    verdict=$$(tail -n 1 $$log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict"; status=1 ;; \
	    esac; \
	done; \
	exit $$status

# the committed parameter sets, from model bench runs at each corner and at both temperature ends.
# ss already runs at 125 C and ff at -40 C, so those runs give ss_hot and ff_cold too. A run misses
# its drift row while a set is stale, so its exit status is no verdict here, and model/fit.py fails
# when a run left no measurements. The stale-set fault's patch holds lines of tt_hot.txt, so after a
# refit it is made again from the new set (its tables replaced by tt.txt's)
FITS := tt:tt: ss:ss: ff:ff: tt:tt_cold:-40 tt:tt_hot:125 ss:ss_cold:-40 ff:ff_hot:125

fit: layout | build
	for run in $(FITS); do \
	    IFS=: read -r corner name temp <<< "$$run"; \
	    signoff sim signoff/pll.toml model --corner $$corner $${temp:+--at temp=$$temp} \
	        --out build/fit/$$name > build/fit_$$name.log 2>&1 & \
	done; wait
	for run in $(FITS); do \
	    IFS=: read -r corner name temp <<< "$$run"; \
	    folder=build/fit/$$name/spec/model/$$corner$${temp:+_temp_$$temp.0}; \
	    $(PYTHON) model/fit.py $$folder/measurements.json model/params/$$name.txt; \
	done
	$(PYTHON) model/fit.py build/fit/ss/spec/model/ss/measurements.json model/params/ss_hot.txt
	$(PYTHON) model/fit.py build/fit/ff/spec/model/ff/measurements.json model/params/ff_cold.txt

# each block's shortest bench at the crossing corners, outside CI
crossings: layout | build
	signoff sim crossings/crossings.toml ring pump pfd divider regulator -j $(JOBS) --out build/signoff/crossings | tee build/crossings.log

# the spare voltage of the v-to-i's and the ring's stacks on a lower rail, outside CI, at ss and
# -40 C and at tt for comparison; the table of each run lies beside its figures
HEADROOM := build/signoff/headroom
headroom: layout | build
	signoff sim crossings/crossings.toml headroom --corner ss_cold --out $(HEADROOM)/ss_cold | tee build/headroom.log
	signoff sim crossings/typical.toml headroom --corner tt --out $(HEADROOM)/tt | tee -a build/headroom.log
	cat $(HEADROOM)/ss_cold/spec/headroom/ss_cold/headroom_table.md $(HEADROOM)/tt/spec/headroom/tt/headroom_table.md

# the ring's stage on the regulated rail against the criteria that it meets on the schematic, then the
# drawn ring, extracted, against the band plan, outside CI; each corner's run table lies beside its figures
STAGE := build/signoff/stage
stage: layout | build
	status=0; \
	signoff sim crossings/stage.toml stage -j $(JOBS) --out $(STAGE)/schematic | tee build/stage.log || status=$$?; \
	signoff sim crossings/stage_drawn.toml stage -j $(JOBS) --out $(STAGE)/drawn | tee -a build/stage.log || status=$$?; \
	cat $(STAGE)/schematic/spec/stage/*/stage_table.md $(STAGE)/drawn/spec/stage/*/stage_table.md; \
	exit $$status

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)

build:
	mkdir -p build

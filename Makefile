SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/pll.sim

.PHONY: all sim results plots test unit signoff clean

all: sim results plots

sim: | build
	signoff sim signoff/pll.toml ring --corner tt | tee build/sim_ring.log
	signoff sim signoff/pll.toml loop --corner tt | tee build/sim_loop.log

results:
	$(PYTHON) doc/results.py signoff/pll.limits.toml $(SIM).ring/spec/values.csv $(SIM).loop/spec/values.csv > build/results_tt.md
	cat build/results_tt.md

plots:
	$(PYTHON) doc/plots.py --ring $(SIM).ring/spec/ring/tt --loop $(SIM).loop/spec/loop/tt --out doc

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build/test
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config | tee build/test/$$name.log || true; \
	    verdict=$$(tail -n 1 build/test/$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config: $$verdict"; exit 1 ;; \
	    esac; \
	done

clean:
	rm -rf build

build:
	mkdir -p build

# Kutani: build, main run and tests.
#   make loop     the main job: the closed transistor loop at typical, then its plots
#   make test     every test: the unit tests, the MASH test and `signoff run` on each configuration in signoff/
#   make datasheet  docs/datasheet.md and the README's table of results from the last signoff run
SHELL      := /bin/bash
PYTHON     ?= python3
IVERILOG   ?= iverilog
BUILD      := build
CONFIGS    := $(wildcard signoff/*.toml)
export TMPDIR := /tmp
PDK_ROOT   ?= /opt/pdk

RTL        := rtl/kutani_mash2.sv

.PHONY: setup all rtl test unit rtl-test logic signoff pending loop plots vco-plot clean dev-rtl datasheet layout flow

all: rtl

# ---- Logic, compiled for ngspice's d_cosim (Icarus) --------------------------------------------
rtl: $(BUILD)/rtl/loop_mash

$(BUILD)/rtl/loop_mash: benches/loop_mash.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ benches/loop_mash.sv $(RTL)

# ---- Tests --------------------------------------------------------------------------------------
test: unit rtl-test signoff
	@$(MAKE) --no-print-directory pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

rtl-test:
	bash tests/rtl/run_mash2.sh
	bash tests/rtl/run_logic_reset.sh

# The logic's cocotb bench around the plant model and its reset test (bench `logic`).
logic:
	$(PYTHON) benches/logic_bench.py

# signoff runs every bench at its corners; only its last line SIGNOFF PASS is signed off. OPEN (every
# failing item on signoff/pending) passes this target; FAIL or ERROR stops it.
signoff: rtl layout
	@mkdir -p $(BUILD)
	@set -o pipefail; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee $(BUILD)/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "== signoff/pending: figures not yet met and parts not yet built"
	@cat signoff/pending

# ---- Layout: the drawn PFD and pump, built from their Magic scripts into build/layout ----------
# every block drawn so far: each layout/NAME.tcl writes build/layout/NAME.gds (pfd, cp)
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(foreach c,$(LAYOUTS),$(BUILD)/layout/$(c).gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# ---- The logic through the kit's OpenROAD flow (bench `flow` runs the same script) --------------
flow:
	bash flow/run $(BUILD)/flow

# ---- Set-up: the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore numpy scipy matplotlib numba cocotb

# ---- Main job: the closed loop at typical and its plots ------------------------------------------
loop: setup rtl
	signoff sim signoff/kutani.toml loop --corner typical
	$(MAKE) plots

plots:
	$(PYTHON) benches/plot_loop.py $(BUILD)/signoff/kutani.sim.loop/spec/loop/typical docs/plots/lock_transient.png

vco-plot:
	signoff sim signoff/kutani.toml vco --corner typical
	$(PYTHON) benches/plot_vco.py $(BUILD)/signoff/kutani.sim.vco/spec/vco/typical/vco_table.csv docs/plots/vco_tuning.png

clean:
	rm -rf $(BUILD)

# ---- Development decks (benches/dev): the loop closed on behavioural blocks -------------------
dev-rtl: $(BUILD)/rtl/dev_div

$(BUILD)/rtl/dev_div: benches/dev/dev_div.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ benches/dev/dev_div.sv $(RTL)

# ---- Datasheet: generated from the last `signoff run` (make test) ------------------------------
datasheet:
	$(PYTHON) benches/datasheet.py $(BUILD)/signoff/kutani docs/datasheet.md "the signoff run of make test ($$(git log -1 --format='%h, %cs'))" README.md

# MAYRO build and verification targets

PDK_ROOT ?= /opt/pdk
CORNER ?= tt
# the measured tt case of this tree; tests/cases/budget_tt.toml holds the jitter budget's DCO
MODEL_CASE ?= tests/cases/measured_tt.toml
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(LEAVES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all netlist loop model model-doc logic flow pytest signoff test plots clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top-level .subckt lines, so they are restored
# here; the leaves are used as subcircuits by the hand SPICE above them.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

loop: netlist
	signoff sim signoff/mayro.toml loop --corner $(CORNER)

model:
	$(PYTHON) -m model $(MODEL_CASE)

# the result tables of the loop model's document, from make model on committed cases
model-doc:
	$(PYTHON) doc/loop_model.py

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  /usr/bin/time -f "signoff run $$config: %e s wall, %U s user and %S s system CPU" \
	    signoff run $$config || exit $$?; \
	done

test: pytest signoff

# The noise plot takes the model case that the model bench writes from its own run.
plots: netlist
	signoff sim signoff/mayro.toml dco --corner tt
	signoff sim signoff/mayro.toml loop --corner tt
	signoff sim signoff/mayro.toml model --corner tt
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/loop_noise.py build/signoff/mayro.sim.model/spec/model/tt/case.toml \
	  "model bench at tt, signoff sim at commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build

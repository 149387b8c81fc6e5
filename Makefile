# ArlBalanced-driver
SHELL := bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := arl_cell arl_bias arl_swbank arl_term
CONFIGS := signoff/arl_core.toml signoff/arlbalanced.toml

.PHONY: all venv netlists test signoff clean

all: venv netlists build/coupler/arl_coupler.spice ctrl model layout

# PYTHON ENVIRONMENT
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# LEAF NETLISTS
netlists: $(LEAVES:%=build/xschem/%.spice)

# Each run gets its own undo store, since xschem runs started together can
# otherwise exit without a netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

include $(wildcard mk/*.mk)

# TESTS AND SIGN-OFF
# signoff exits non-zero on SIGNOFF FAIL and ERROR, and zero on OPEN and PASS.
test: all
	PYTHONPATH=python $(PY) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

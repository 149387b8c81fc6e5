# CORE LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

.PHONY: layout rules snapshot
layout: build/layout/arl_core.gds

# Magic writes the GDS in a folder of its own, so a failed run leaves no
# target behind; EXTBlock is added in a second step.
build/layout/arl_core.gds: $(LAYOUT_SCRIPTS) layout/extblock.py
	rm -rf build/layout/magic && mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/arl_core.tcl > magic.log 2>&1 < /dev/null
	@grep -q '^arl_core drawn' build/layout/magic/magic.log || \
	    { tail -20 build/layout/magic/magic.log; echo "Magic did not finish arl_core"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/magic/arl_core.gds --out $@

rules: build/layout/arl_core.gds
	$(PYTHON_EXE) layout/rules.py $<

snapshot: build/layout/arl_core.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/snapshot.py $< doc/plots/arl_core.png

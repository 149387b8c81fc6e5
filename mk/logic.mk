# CODE REGISTER
CTRL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

.PHONY: ctrl
ctrl: build/ctrl/arl_ctrl.spice

# Constants go to tie cells and every assign alias gets a buffer, so the
# converter sees only cell pins on real nets.
CTRL_YOSYS := read_liberty -lib $(CTRL_LIB); \
    read_slang rtl/arl_ctrl.sv; \
    synth -flatten -top arl_ctrl; \
    dfflibmap -liberty $(CTRL_LIB); \
    abc -liberty $(CTRL_LIB); \
    opt_clean -purge; \
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
    insbuf -buf sg13g2_buf_1 A X; \
    opt_clean -purge; \
    check -assert; \
    tee -o build/ctrl/stat.txt stat -liberty $(CTRL_LIB); \
    write_verilog -noattr -noexpr build/ctrl/arl_ctrl.v

build/ctrl/arl_ctrl.v: rtl/arl_ctrl.sv mk/logic.mk
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p '$(CTRL_YOSYS)'

build/ctrl/arl_ctrl.spice: build/ctrl/arl_ctrl.v python/arl/gates.py $(CTRL_CELLS) | venv
	PYTHONPATH=python $(PY) -m arl.gates --cells $(CTRL_CELLS) $< $@

# LOGIC BENCH AND STOCK FLOW
.PHONY: logic flow
logic:
	bash tests/logic/run.sh

flow:
	bash flow/run.sh

SHELL  := /bin/bash
CFG    := signoff/ldo.toml
VENV   := build/venv
PYTHON := $(VENV)/bin/python
RUNDIR := build/signoff/ldo.sim.regulator/spec/regulator/tt
PDK_ROOT ?= /opt/pdk

.PHONY: all venv cosim probes check-probes unit rules core core-plot typ corners mismatch crossings loopfit datasheet model-mc test clean

all: cosim

# python for the project's scripts and tests, pinned in requirements.txt
venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	@python3 -m venv --help >/dev/null 2>&1 || scripts/apt-need python3-venv
	@python3 -c 'import ensurepip' 2>/dev/null || scripts/apt-need python3-venv
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the logic for ngspice's d_cosim
cosim: build/cal_ctrl.vvp

# the kit's clock gate from its own Verilog; Icarus's apologies for the kit's specify blocks,
# which it ignores, are dropped
KITV := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o build/cal_ctrl.vvp rtl/cal_ctrl.sv \
	  -l $(KITV)/sg13g2_stdcell.v -l $(KITV)/sg13g2_udp.v 2>build/cal_ctrl.iverilog.log; \
	  st=$$?; grep -v 'sorry: ifnone with an edge-sensitive path' build/cal_ctrl.iverilog.log >&2; \
	  exit $$st

# the logic's self-checking bench and reset test, into build/logic
.PHONY: logic
logic:
	bash benches/logic.sh

# lv-stress and lowest-node probes of the whole-run benches, generated and committed
PROBED := regulator supplies
probes: venv
	for b in $(PROBED); do $(PYTHON) scripts/lvprobe.py benches/$$b.sp benches/$${b}_lvsave.inc \
	  benches/$${b}_lvpeak.inc benches/$${b}_nodelow.inc || exit 1; done

check-probes: venv
	mkdir -p build/probes
	for b in $(PROBED); do \
	  $(PYTHON) scripts/lvprobe.py benches/$$b.sp build/probes/$$b.save.inc build/probes/$$b.peak.inc \
	    build/probes/$$b.low.inc || exit 1; \
	  diff -q build/probes/$$b.save.inc benches/$${b}_lvsave.inc || exit 1; \
	  diff -q build/probes/$$b.peak.inc benches/$${b}_lvpeak.inc || exit 1; \
	  diff -q build/probes/$$b.low.inc benches/$${b}_nodelow.inc || exit 1; done

unit: venv
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the project's own measurement of LU.b and wide-metal spacing
rules: venv
	$(PYTHON) -m unittest discover -s tests -p 'test_rules.py' -v

# ea drawn in Magic, EXTBlock added over its rppd, then LU.b and wide-metal spacing measured
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
core: venv
	mkdir -p build/core
	rm -f build/core/ea_magic.gds build/core/ea.gds
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ea.tcl \
	  </dev/null >build/core/magic.log 2>&1
	@if grep -q '^Error' build/core/magic.log || [ ! -f build/core/ea_magic.gds ]; then \
	  grep '^Error' build/core/magic.log; echo "core: Magic did not draw ea" >&2; exit 1; fi
	$(PYTHON) layout/extblock.py build/core/ea_magic.gds build/core/ea_tagged.gds
	$(PYTHON) layout/rules.py build/core/ea_tagged.gds ea
	mv build/core/ea_tagged.gds build/core/ea.gds

# the layout's picture in doc/
core-plot: core
	$(PYTHON) layout/plot.py build/core/ea.gds doc/ea_layout.png

# the plot is drawn even when a row is missed; the target still fails then
typ: cosim venv core
	st=0; signoff sim $(CFG) regulator --corner tt --samples 0 || st=$$?; \
	$(PYTHON) scripts/plot_typ.py $(RUNDIR)/regulator_wave.txt doc/typ.png && exit $$st

corners: cosim core
	signoff sim $(CFG) regulator --corner slow,fast --samples 0
	signoff sim $(CFG) linestep --corner tt,slow,fast

# each block's shortest bench at the crossings of the ranges, and dropout at ss, 85 C
XCFG    := crossings/corners.toml
XCORNERS := ss_hot ff_hot_low tt_cold tt_hot ss_rc_bcs ff_rc_wcs
XBENCHES := bias_blk shift_blk calsw_blk comparator_blk trimdac_blk pgood_blk ea_blk cal_ctrl_blk loop
crossings: cosim core
	mkdir -p build/crossings
	for b in $(XBENCHES); do for c in $(XCORNERS); do \
	  signoff sim $(XCFG) $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1 || exit 1; \
	  grep -h '^[a-z][a-z0-9_]* = ' build/signoff/corners.sim.$$b/spec/$$b/$$c*/run.log \
	    > build/crossings/$$b.$$c.txt || exit 1; \
	  grep -v '^Not a sign-off' build/crossings/$$b.$$c.log; done; done
	signoff sim $(XCFG) dropout --corner ss_hot > build/crossings/dropout.ss_hot.log 2>&1
	grep -h '^[a-z][a-z0-9_]* = ' build/signoff/corners.sim.dropout/spec/dropout/ss_hot/run.log \
	  > build/crossings/dropout.ss_hot.txt
	grep -v '^Not a sign-off' build/crossings/dropout.ss_hot.log

mismatch: cosim core
	signoff sim $(CFG) regulator --corner tt --samples 10

# poles and zeros of the loop gain at tt, by a rational fit
LOOPDIR := build/signoff/ldo.sim.loop/spec/loop
loopfit: venv core
	signoff sim $(CFG) loop --corner tt
	for i in 100u 10m; do echo "== tt, iload $$i"; \
	  $(PYTHON) scripts/loopfit.py $(LOOPDIR)/tt_iload_$$i/loop_gain.txt || exit 1; done

# doc/datasheet.md from the last signoff run (made first where there is none) and the DC curves
datasheet: cosim venv core cells
	test -f build/signoff/ldo/report.json || signoff run $(CFG)
	signoff sim $(CFG) curves --corner tt
	$(PYTHON) scripts/datasheet.py

# the logic's stock OpenROAD flow, timed at slow and fast; the routed block's picture in doc/
.PHONY: flow flow-plot
flow:
	bash flow/run.sh

# the logic's transistor cells for the shutdown bench, as the flow writes them; signoff's rebuilt
# check compares this copy with the committed sim/cal_ctrl_cells.spice before its own flow bench
# runs the flow again
.PHONY: cells
cells: flow
	mkdir -p build/cells
	cp build/flow/cal_ctrl_cells.spice build/cells/cal_ctrl_cells.spice

flow-plot: flow venv
	$(PYTHON) layout/plot.py build/flow/results/ihp-sg13g2/cal_ctrl/base/6_final.gds doc/cal_ctrl_layout.png

# the model's trim and mismatch over 10,000 fixed-seed samples at each corner, from the model
# bench's values there; outside CI
MODELDIR := build/signoff/ldo.sim.model/spec/model
model-mc: venv core
	mkdir -p build/model-mc
	for c in tt slow fast; do \
	  signoff sim $(CFG) model --corner $$c || exit 1; \
	  cp $(MODELDIR)/$$c/model.json build/model-mc/$$c.json || exit 1; done
	$(PYTHON) -m model.mc build/model-mc/tt.json build/model-mc/slow.json build/model-mc/fast.json

test: cosim check-probes unit core cells
	st=0; signoff run $(CFG) || st=1; signoff run signoff/ea.toml || st=1; exit $$st

clean:
	rm -rf build

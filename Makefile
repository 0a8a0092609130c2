# cutwater-ldo: build, run and sign off.
#   make typ     the regulator bench at tt and its plot, doc/typ.png
#   make corners the regulator bench at slow and fast; make mismatch, over 10 samples at tt
#   make loopfit the loop bench at tt and the poles and zeros of its loop gain
#   make test    the project's own tests, then signoff run on signoff/ldo.toml
SHELL  := /bin/bash
CFG    := signoff/ldo.toml
PYTHON ?= python3
RUNDIR := build/signoff/ldo.sim.regulator/spec/regulator/tt

.PHONY: all cosim probes check-probes unit typ corners mismatch loopfit test clean

all: cosim

# ---- the logic in ngspice: Icarus object for d_cosim ----
# rtl/cal_ctrl.sv compiled by Icarus for ngspice's d_cosim (simulation="ivlng"); sim/cal_ctrl.spice
# loads it from $ROOT/build/cal_ctrl.vvp.
cosim: build/cal_ctrl.vvp

build/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Wall -o build/cal_ctrl.vvp rtl/cal_ctrl.sv

# ---- generated lv-stress and lowest-node probes of the regulator bench (committed; scripts/lvprobe.py) ----
probes:
	$(PYTHON) scripts/lvprobe.py benches/regulator.sp benches/regulator_lvsave.inc benches/regulator_lvpeak.inc benches/regulator_nodelow.inc

# the committed probes must be what the generator makes of today's netlists
check-probes:
	mkdir -p build/probes
	$(PYTHON) scripts/lvprobe.py benches/regulator.sp build/probes/save.inc build/probes/peak.inc build/probes/low.inc
	diff -q build/probes/save.inc benches/regulator_lvsave.inc
	diff -q build/probes/peak.inc benches/regulator_lvpeak.inc
	diff -q build/probes/low.inc benches/regulator_nodelow.inc

# ---- the project's own tests (its scripts; never signoff's checks) ----
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# ---- the whole run at typical, and its plot ----
typ: cosim
	signoff sim $(CFG) regulator --corner tt --samples 0
	$(PYTHON) scripts/plot_typ.py $(RUNDIR)/regulator_wave.txt doc/typ.png

# ---- the whole run at the slow and fast corners, and over the typical mismatch run ----
corners: cosim
	signoff sim $(CFG) regulator --corner slow,fast --samples 0

mismatch: cosim
	signoff sim $(CFG) regulator --corner tt --samples 10

# ---- poles and zeros of the loop gain at tt (the review's finding O3), by a rational fit ----
LOOPDIR := build/signoff/ldo.sim.loop/spec/loop
loopfit:
	signoff sim $(CFG) loop --corner tt
	for i in 100u 10m; do echo "== tt, iload $$i"; \
	  $(PYTHON) scripts/loopfit.py $(LOOPDIR)/tt_iload_$$i/loop_gain.txt || exit 1; done

test: cosim check-probes unit
	signoff run $(CFG)

clean:
	rm -rf build

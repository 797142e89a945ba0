# ELBIQ: build, tests and sign-off.
#   make          build the SAR's d_cosim library from source (Verilator, through ngspice's vlnggen)
#   make main     set up, build, calibrate the whole circuit at typical and print its figures
#   make check    set up, build, run the tests, then `signoff run` on every configuration in signoff/
#   make test     the project's own tests only (measurements, the SAR against an ideal comparator)
#   make bench B=cal CORNER=tt   one bench at one corner while designing
#   make signoff  every configuration in signoff/, whole
#   make plots    the datasheet's ring-down plot from a cal run at tt (doc/img/ringdown_tt.png)
SHELL := /bin/bash
PY    := /usr/bin/python3
COSIM := build/cosim/elbiq_sar_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= cal
CORNER ?= tt

.PHONY: all setup main check test test-py test-rtl bench signoff pending plots clean

all: $(COSIM)

$(COSIM): rtl/elbiq_sar.sv bench/cosim/elbiq_sar_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cp bench/cosim/elbiq_sar_cosim.v build/cosim/
	cd build/cosim && ngspice vlnggen elbiq_sar_cosim.v $(CURDIR)/rtl/elbiq_sar.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -s $(COSIM) || { tail -30 build/cosim/vlnggen.log; exit 1; }

setup:
	bash scripts/setup.sh

main: setup all
	signoff sim signoff/elbiq.toml cal --corner tt --samples 0

test: test-py test-rtl

test-py:
	$(PY) -m pytest -q tests

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_elbiq_sar tests/rtl/tb_elbiq_sar.sv rtl/elbiq_sar.sv
	vvp -n build/rtl/tb_elbiq_sar | tee build/rtl/tb_elbiq_sar.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_elbiq_sar.log

bench: all
	signoff sim signoff/elbiq.toml $(B) --corner $(CORNER) --samples 0

signoff: all
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

check: setup all test signoff pending

plots: setup all
	signoff sim signoff/elbiq.toml cal --corner tt --samples 0 --out build/plots
	cd scripts && $(PY) plot_ringdown.py ../build/plots/spec/cal/tt/cal_bp.txt 270e-6 \
	  "cal at tt, schematic (signoff sim cal --corner tt)" ../doc/img/ringdown_tt.png

clean:
	rm -rf build

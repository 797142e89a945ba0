# ELBIQ: build, tests and sign-off.
#   make          build the SAR's d_cosim library from source (Verilator, through ngspice's vlnggen)
#   make main     set up, build, calibrate the whole circuit at typical and print its figures
#   make check    set up, build, run the tests, then `signoff run` on every configuration in signoff/
#   make test     the project's own tests only (measurements, the SAR against an ideal comparator)
#   make bench B=cal CORNER=tt   one bench at one corner while designing
#   make signoff  every configuration in signoff/, whole
#   make plots    the datasheet's ring-down plot from a cal run at tt (doc/img/ringdown_tt.png)
#   make f0-code  f0 and Q of the band-pass against the forced code by .ac at tt, ss_cold and ff_hot, and
#                 the code that centres 20 kHz (design review R2); build/f0_code/f0_code.csv and .png
#   make dac-range  the final code against 4..59 over MOS x cap corner x 0 and 70 C and 20 seeds (design review R9)
#   make decisions  the cal run at each corner: every decision's held residue against cmp (doc/img/decisions.png)
#   make crossings  each block's shortest bench at corners that cross the named ones, three runs at a time
#                 (design review R7); build/crossings/crossings.csv, recorded in doc/crossings.md
#   make clk-inc  write the benches' clock, bench/clk_1mhz.inc, from scripts/clk_inc.py
#   make layout   draw the capacitor array (build/layout/caparray.gds) and the CDBA (build/layout/cdba.gds)
#                 with the kit's PCells
#   make layout-png  the drawn array and CDBA as doc/img/caparray.png and doc/img/cdba.png
SHELL := /bin/bash
PY    := /usr/bin/python3
PDK_ROOT ?= /opt/pdk
GDS   := build/layout/caparray.gds
CDBA_GDS := build/layout/cdba.gds
COSIM := build/cosim/elbiq_sar_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= cal
CORNER ?= tt
# the specification's three named corners, for the sweeps that run at each
CORNERS := tt ss_cold ff_hot

.PHONY: all clk-inc setup main check test test-py test-rtl bench signoff pending plots layout layout-png clean

all: $(COSIM) $(GDS) $(CDBA_GDS)

layout: $(GDS) $(CDBA_GDS)

clk-inc:
	$(PY) scripts/clk_inc.py > bench/clk_1mhz.inc

$(GDS): layout/caparray.py layout/draw.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -rd out=$@ -r layout/caparray.py
	test -s $@

$(CDBA_GDS): layout/cdba.py layout/draw.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t -rd out=$@ -r layout/cdba.py
	test -s $@

layout-png: $(GDS) $(CDBA_GDS)
	$(PY) scripts/plot_caparray.py $(GDS) doc/img/caparray.png
	$(PY) scripts/plot_cdba.py $(CDBA_GDS) doc/img/cdba.png

$(COSIM): rtl/elbiq_sar.sv bench/cosim/elbiq_sar_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cp bench/cosim/elbiq_sar_cosim.v build/cosim/
	cd build/cosim && ngspice vlnggen elbiq_sar_cosim.v $(CURDIR)/rtl/elbiq_sar.sv > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -s $(COSIM) || { tail -30 build/cosim/vlnggen.log; exit 1; }

setup:
	bash scripts/setup.sh

# the cal run in the background; its log's progress lines (one a trial code, from the SAR's d_cosim wrapper)
# are shown as they come, then signoff's figures
main: setup all
	@rm -rf build/main build/main.log; mkdir -p build
	@signoff sim signoff/elbiq.toml cal --corner tt --samples 0 --out build/main > build/main.log 2>&1 & sim=$$!; \
	  echo "make main: calibrating the whole circuit at tt (15 to 20 minutes of one core)"; \
	  tail --pid=$$sim -n +1 -F build/main/spec/cal/tt/run.log 2>/dev/null | grep --line-buffered '^elbiq_sar:'; \
	  wait $$sim; rc=$$?; cat build/main.log; exit $$rc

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
	cd scripts && $(PY) plot_ringdown.py ../build/plots/spec/cal/tt/cal_bp.txt 242e-6 \
	  "cal at tt: schematic, caparray extracted" ../doc/img/ringdown_tt.png

F0_DECK ?= bench/blocks/f0_code.sp
F0_PY   ?= scripts/f0_code.py
F0_DIR  ?= build/f0_code

.PHONY: f0-code $(CORNERS:%=f0-code-%)

f0-code: $(CORNERS:%=f0-code-%)
	$(PY) $(F0_PY) $(F0_DIR) $(CORNERS)
	cp $(F0_DIR)/f0_code.png doc/img/f0_code.png

# one ngspice run a corner (make -j3 f0-code runs them side by side); a failed operating point is printed
# by the script as failed at its code, so the run's exit status does not stop the others
$(CORNERS:%=f0-code-%): f0-code-%:
	@rm -rf $(F0_DIR)/$* && mkdir -p $(F0_DIR)
	@s=$$SECONDS; bash scripts/run_block.sh $(F0_DECK) $(F0_DIR)/$* $* > $(F0_DIR)/$*.out 2>&1 \
	  || echo "f0-code: ngspice at $* exited with $$?, see $(F0_DIR)/$*/f0_code.log"; \
	  echo "f0-code: $* ran in $$((SECONDS - s)) s"

.PHONY: decisions $(CORNERS:%=decisions-%)
decisions: $(CORNERS:%=decisions-%)
	$(PY) scripts/elbiq_measure.py decisions $(foreach c,$(CORNERS),build/decisions/$(c)/spec/cal/$(c)/run.log)
	cd scripts && $(PY) plot_decisions.py ../doc/img/decisions.png $(foreach c,$(CORNERS),$(c) ../build/decisions/$(c)/spec/cal/$(c)/run.log)

# the cal run's own verdict does not stop the table: a run that gave no row still prints its decisions
$(CORNERS:%=decisions-%): decisions-%: all
	-signoff sim signoff/elbiq.toml cal --corner $* --samples 0 --out build/decisions/$*

DR_DECK  ?= bench/blocks/dac_range.sp
DR_PY    ?= scripts/dac_range.py
DR_DIR   ?= build/dac_range
DR_GRID  := $(foreach m,tt ss ff,$(foreach c,typ wcs bcs,$(foreach t,0 70,$(m)_$(c)_$(t))))
DR_NAMED := tt ss_cold ff_hot
DR_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
DR_MC    := $(foreach c,$(DR_NAMED),$(foreach s,$(DR_SEEDS),$(c)_seed$(s)))
DR_RUNS  := $(DR_GRID) $(DR_NAMED) $(DR_MC)

.PHONY: dac-range $(DR_RUNS:%=dac-range-%)

dac-range: $(DR_RUNS:%=dac-range-%)
	$(PY) $(DR_PY) $(DR_DIR) $(DR_RUNS)

# one ngspice run a corner or seed (make -j3 dac-range runs three side by side); a run that gives no figure
# fails the script, not the other runs
$(DR_RUNS:%=dac-range-%): dac-range-%:
	@rm -rf $(DR_DIR)/$* && mkdir -p $(DR_DIR)
	@s=$$SECONDS; c=$*; seed=; case $$c in *_seed*) seed=$${c##*_seed}; c=$${c%_seed*};; esac; \
	  sh scripts/run_block.sh $(DR_DECK) $(DR_DIR)/$* $$c $$seed > $(DR_DIR)/$*.out 2>&1 \
	  || echo "dac-range: ngspice at $* exited with $$?, see $(DR_DIR)/$*/dac_range.log"; \
	  echo "dac-range: $* ran in $$((SECONDS - s)) s"

# the crossings: ss_cold (slow and cold at 0.85 V), ff_bcs_70_0.85 (fast and hot at 0.85 V), ss_bcs_0_0.85 and
# ff_wcs_70_1.0 (the passives against the transistors), beside ff_hot; MOS_CAP_TEMP_VDD as run_block.sh
XS_DIR     ?= build/crossings
XS_BENCHES := f0_code comp_tran tune_step cdba_vi idac_dc nonovl_tran
XS_CORNERS := ss_cold ff_hot ss_bcs_0_0.85 ff_bcs_70_0.85 ff_wcs_70_1.0
XS_RUNS    := $(foreach b,$(XS_BENCHES),$(foreach c,$(XS_CORNERS),$(b)@$(c)))

.PHONY: crossings crossings-runs $(XS_RUNS:%=crossings-%)

# three runs side by side whatever -j says (the cores are shared); the summary fails on a run that gave no figure
crossings:
	$(MAKE) -j3 crossings-runs
	$(PY) scripts/crossings.py $(XS_DIR) $(subst @,/,$(XS_RUNS))

crossings-runs: $(XS_RUNS:%=crossings-%)

# one ngspice run a bench and corner in XS_DIR/BENCH/CORNER, with its exit status and its wall, user and
# system seconds
$(XS_RUNS:%=crossings-%): crossings-%:
	@r=$*; b=$${r%@*}; c=$${r#*@}; d=$(XS_DIR)/$$b/$$c; rm -rf $$d && mkdir -p $$d; TIMEFORMAT='%R %U %S'; \
	  { time sh scripts/run_block.sh bench/blocks/$$b.sp $$d $$c > $$d/run.out 2>&1; } 2> $$d/seconds; rc=$$?; \
	  echo $$rc > $$d/exit_status; \
	  echo "crossings: $$b at $$c exited $$rc, wall user system $$(cat $$d/seconds) s"

clean:
	rm -rf build

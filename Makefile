# naplock: injection-locked ring clock multiplier on ASAP7
PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

KIT_CELLS = build/kit/asap7_cells_R.sp
CORNERS = build/corners/tt.inc
RTL = $(wildcard rtl/*.sv)

FLOW_GDS = build/flow/orfs/results/asap7/naplock/base/6_final.gds

.PHONY: all deps kit rtl flow flow-plot loop plots loop-both loop-sd supply-step model-corners model-crossings lock-corners sd-sweeps lock-smp \
	sampler-offset smp-path smp-budget test unit rtl-test signoff clean

CORNER_NAMES = tt ss_hot ss_cold ff_cold ff_hot

all: loop

# Python packages, then every tool and kit file, before any simulation starts
deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	$(PYTHON) tools/check_env.py

kit: $(KIT_CELLS) $(CORNERS) benches/.spiceinit

# for decks run by hand from benches/
benches/.spiceinit: benches/spice.py
	$(PYTHON) -c "from benches.spice import write_spiceinit; write_spiceinit('benches')"

$(KIT_CELLS): tools/kit_cells.py
	$(PYTHON) tools/kit_cells.py $@

$(CORNERS): tools/corner_header.py signoff/naplock.limits.toml
	$(PYTHON) tools/corner_header.py

rtl: build/rtl/naplock_cosim.vvp

build/rtl/naplock_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s naplock_cosim $(RTL)

# the logic through the stock ORFS flow, routed and timed at slow and fast
flow: deps
	$(PYTHON) -m benches.flow_bench --run build/flow

$(FLOW_GDS):
	$(PYTHON) -m benches.flow_bench --run build/flow

# picture of the routed logic, from the flow's own GDS
flow-plot: $(FLOW_GDS)
	$(KLAYOUT_PYTHON) flow/draw_layout.py $(FLOW_GDS) doc/flow_layout.png

# typical loop on transistors
loop: deps kit rtl
	$(PYTHON) -m benches.loop_bench loop --corner tt --run build/loop_tt

# the committed plots, from their own runs
plots: deps kit rtl
	$(PYTHON) -m benches.loop_bench loop --corner tt --run build/plots_tt --plot doc/lock_transient.png

# the same loop from each of the two lock states
loop-both: deps kit rtl
	$(PYTHON) -m benches.loop_bench loop --corner tt --run build/loop_tt_a
	$(PYTHON) -m benches.loop_bench loop --corner tt --run build/loop_tt_b --state-b

# read after a dropped pulse at two SD codes either side of the model's choice, tt
loop-sd: deps kit rtl
	$(PYTHON) -m benches.loop_bench sd --corner tt --run build/loop_sd_tt

# supply steps of +10 and -10 mV in lock on the ring's lock deck
supply-step: deps kit
	for corner in tt ss_hot; do $(PYTHON) -m benches.supply_step --corner $$corner --run build/supply/$$corner > build/supply_$$corner.log || echo "supply step: $$corner failed"; done

# benches of the sign-off run standalone, one corner after another
model-corners: deps kit rtl
	for corner in $(CORNER_NAMES); do $(PYTHON) -m benches.model_bench model --corner $$corner --run build/model/$$corner > build/model_$$corner.log || echo "model: $$corner failed"; done

# bench model at the passive crossings, rfac and cfac against the process
model-crossings: deps kit rtl
	signoff sim signoff/naplock.toml model --corner ff_cold --at rfac=1.2 --at cfac=1.2 --out build/model_crossing_ff > build/model_crossing_ff.log || echo "model: ff_cold crossing failed"
	signoff sim signoff/naplock.toml model --corner ss_hot --at rfac=0.8 --at cfac=0.8 --out build/model_crossing_ss > build/model_crossing_ss.log || echo "model: ss_hot crossing failed"

lock-corners: deps kit
	for corner in ss_hot ss_cold; do $(PYTHON) -m benches.lock_bench --corner $$corner --run build/lock/$$corner > build/lock_$$corner.log || echo "lock: $$corner failed"; done

# SMP against its target at N = 14, 16 and 18 at every corner, with the taps' levels where the
# sense amplifiers decide; SD's margin needs benches/smp_budget.json for the corner
lock-smp: deps kit
	mkdir -p build/smp
	for corner in $(CORNER_NAMES); do $(PYTHON) -m benches.lock_bench --corner $$corner --divides 14,16,18 --workers 1 --run build/lock/$$corner > build/smp/lock_$$corner.log || echo "lock: $$corner failed"; done

# SD's steps and span at every corner and at the passive crossings
SD_CROSSINGS = ff_cold/rfac=1.2,cfac=1.2 ff_hot/rfac=1.2,cfac=1.2 ss_hot/rfac=0.8,cfac=0.8 ss_cold/rfac=0.8,cfac=0.8
sd-sweeps: deps kit
	mkdir -p build/smp
	for corner in $(CORNER_NAMES); do $(PYTHON) -m benches.refpulse_bench sweep --corner $$corner --run build/refpulse/sweep_$$corner > build/smp/sweep_$$corner.log || echo "sweep: $$corner failed"; done
	for crossing in $(SD_CROSSINGS); do corner=$${crossing%%/*}; at=$${crossing#*/}; \
	  $(PYTHON) -m benches.refpulse_bench sweep --corner $$corner --at $$at --run build/refpulse/sweep_$${corner}_crossing > build/smp/crossing_$$corner.log || echo "sweep: $$crossing failed"; done

# sampler offset over seeds 1 to 8 with the taps at their levels from lock-smp's logs
sampler-offset: deps kit
	mkdir -p build/smp
	for corner in tt ss_hot ss_cold; do $(PYTHON) -m benches.refpulse_bench offset --corner $$corner --seeds 1 8 --lock-log build/smp/lock_$$corner.log --run build/bbpd/offset_$$corner > build/smp/offset_$$corner.log || echo "offset: $$corner failed"; done

# INJ-to-SMP path mismatch over seeds 1 to 8
smp-path: deps kit
	mkdir -p build/smp
	for corner in tt ss_hot ss_cold; do $(PYTHON) -m benches.refpulse_bench path --corner $$corner --seeds 1 8 --run build/refpulse/path_$$corner > build/smp/path_$$corner.log || echo "path: $$corner failed"; done

# the lock bench's SD figures, from the logs of sd-sweeps, sampler-offset and smp-path
smp-budget:
	$(PYTHON) -m benches.smp_budget --write benches/smp_budget.json build/smp/sweep_*.log build/smp/offset_*.log build/smp/path_*.log

unit:
	$(PYTHON) -m unittest discover -t . -s tests -p 'test_*.py'

rtl-test:
	sh tests/rtl/run.sh

signoff: kit rtl
	$(SIGNOFF) run signoff/naplock.toml

test: deps kit rtl unit rtl-test signoff

clean:
	rm -rf build

# naplock: injection-locked ring clock multiplier on ASAP7
PYTHON ?= python3
NGSPICE ?= ngspice
IVERILOG ?= iverilog
SIGNOFF ?= signoff

KIT_CELLS = build/kit/asap7_cells_R.sp
CORNERS = build/corners/tt.inc
RTL = $(wildcard rtl/*.sv)

.PHONY: all deps kit rtl loop loop-both model-corners lock-corners test unit rtl-test signoff clean

CORNER_NAMES = tt ss_hot ss_cold ff_cold ff_hot

all: loop

# Python packages, then every tool and kit file, before any simulation starts
deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	$(PYTHON) tools/check_env.py

kit: $(KIT_CELLS) $(CORNERS)

$(KIT_CELLS): tools/kit_cells.py
	$(PYTHON) tools/kit_cells.py $@

$(CORNERS): tools/corner_header.py signoff/naplock.limits.toml
	$(PYTHON) tools/corner_header.py

rtl: build/rtl/naplock_cosim.vvp

build/rtl/naplock_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s naplock_cosim $(RTL)

# typical loop on transistors, with the lock transient plotted
loop: deps kit rtl
	$(PYTHON) model/naplock_bench.py loop --corner tt --run build/loop_tt --plot doc/lock_transient.png

# the same loop from each of the two lock states
loop-both: deps kit rtl
	$(PYTHON) model/naplock_bench.py loop --corner tt --run build/loop_tt_a
	$(PYTHON) model/naplock_bench.py loop --corner tt --run build/loop_tt_b --state-b

# benches that CI's budget does not hold yet, one corner after another
model-corners: deps kit rtl
	for corner in $(CORNER_NAMES); do $(PYTHON) model/model_bench.py model --corner $$corner --run build/model/$$corner > build/model_$$corner.log || echo "model: $$corner failed"; done

lock-corners: deps kit
	for corner in $(CORNER_NAMES); do $(PYTHON) model/lock_bench.py --corner $$corner --run build/lock/$$corner > build/lock_$$corner.log || echo "lock: $$corner failed"; done

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

rtl-test:
	sh tests/rtl/run.sh

signoff: kit rtl
	$(SIGNOFF) run signoff/naplock.toml

test: deps kit rtl unit rtl-test signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Makefile  Set-up, tests, benches and sweeps of the CLVF clock synthesiser
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt_0p70v_25c
RUNS    := build/bench

.PHONY: setup test logic-test logic-synth model duty loop loop-full spur-core probe forced-vt signoff clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# unit tests, then the logic's tests on Icarus and its synthesis check
test:
	$(PYTHON) -m pytest -q tests/unit
	$(MAKE) logic-test
	$(MAKE) logic-synth

# The logic's cocotb tests on Icarus, fixed seed (tests/logic/run.py)
logic-test:
	$(PYTHON) tests/logic/run.py

# The logic through yosys's generic synthesis; fails on any latch
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv; synth -top clvf_ctrl; \
	  select -assert-none t:\$$_DLATCH* t:\$$_DLATCHSR* t:\$$_SR_* t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr; \
	  tee -o build/logic/synth_stat.txt stat"
	@grep -E "cells$$|DLATCH|DFF" build/logic/synth_stat.txt

# One command bench at one corner, outside signoff
model duty loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) bench/clvf_bench.py $@

# Whole transistor loop from a phase step, far longer than CI allows
loop-full:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) bench/clvf_bench.py loop-full

# The core's own spur runs (pump on and off on clvf_core), recorded beside the
# rows' block-bench spurs; about 16 CPU minutes a corner
spur-core:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) bench/clvf_bench.py spur-core

# Zero-error settling probe (DR-26): every node that sets a packet or SUM's
# level settles within 20 ns of the integrators' release, or the target fails.
# MODE closed (the settling deck, default) or open (the shift deck, VT_MV
# needed); VT_MV skips the closed mode's balance pair; OUT is the run folder.
# About 10 to 20 CPU minutes a corner (tools/settle_probe.py); not in CI.
MODE ?= closed
probe:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) tools/settle_probe.py $(CORNER) --mode $(MODE) \
	  $(if $(VT_MV),--vt-mv $(VT_MV)) $(if $(OUT),--out $(OUT))

# Forced-V_T runs of the settling deck (doc/failures/loop-balance-gap.md): PLLEN = 0,
# the VT pin held at the converter bench's balance V_bal and at V_bal + GAP_MV (0.3 mV
# when GAP_MV is under 0.05 mV), 100 cycles each, side by side; the inner loop's
# own balance from one fit over both. RUN is the loop bench's run folder (its
# figures.pkl), OUT this tool's run folder. About 20-25 CPU minutes a run at ss
# (tools/forced_vt.py); not in CI.
forced-vt:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) tools/forced_vt.py $(CORNER) "--gap-mv=$(GAP_MV)" \
	  --run $(or $(RUN),$(RUNS)/loop/$(CORNER)) $(if $(OUT),--out $(OUT))

signoff:
	signoff run signoff/clvf.toml

clean:
	rm -rf build

# jesspinedll

CONFIG := signoff/jesspinedll.toml
CORNER ?= tt
TEMP ?=
SIM = signoff sim $(CONFIG)
WSCALE ?=
AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(WSCALE),--at wscale=$(WSCALE))
RUNS = build/run
# Runs at once in the make targets, the same rule as the loop benches' own
JOBS ?= $(shell n=$$(nproc); echo $$(( n >= 8 ? 3 : n >= 4 ? 2 : 1 )))

.PHONY: all meas model rtl reset unit test signoff pending lock model-bench window-ends line line-mismatch logic \
	pfd_cp div_sample trim arb rail cosim logic-tables star pi mismatch-short mismatch wires crossings ripple noise ripple-bands flow line-superposition clean

all: meas model

meas:
	$(MAKE) -C meas

model:
	$(MAKE) -C model all logic

# Lint, synthesise and check the logic's sequencing
rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module dll_logic rtl/dll_ctrl.sv rtl/dll_regs.sv rtl/dll_cdc.sv rtl/dll_logic.sv
	verilator --lint-only -Wall --top-module dll_ctrl_cosim rtl/dll_ctrl.sv rtl/dll_ctrl_cosim.sv
	yosys -q -l build/rtl/yosys.log -p "read_verilog -sv rtl/dll_ctrl.sv rtl/dll_regs.sv rtl/dll_cdc.sv rtl/dll_logic.sv; synth -top dll_logic"
	bash tests/rtl/run.sh

reset:
	bash tests/reset/run.sh

cosim:
	bash tests/rtl/cosim.sh

# Unit tests of the measurement tool, the model and the logic
unit: all rtl
	$(MAKE) -C meas test
	$(MAKE) -C model test

# Unit tests, then the sign-off, then the open items
# signoff starts the benches in the order of the rows, which puts the lock benches, the longest
# chain, behind the other eighteen runs. Every run therefore starts at once on any machine, and
# the benches run at three priorities (lock, model, the rest), so that the lock benches take the
# cores first and the rest fill around them. The benches' own simulations at once come from the
# machine's cores, and each bench's minutes hold on two cores with every run started at once.
# The count is fixed, not taken from nproc, on purpose: with three runs a core on two cores the
# lock benches had not started after 90 minutes (run c2 in doc/notes/ci-run-time.md), while
# with every run started the 2-core run ended in 111 minutes with no bench near its minutes
# (run c2b), at about 15% more CPU from the time-slicing.
RUNS_AT_ONCE ?= 24
test: unit
	signoff run -j $(RUNS_AT_ONCE) $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Lock bench, the main job: block tables, the model, then the whole transistor loop
lock: all
	$(SIM) lock --corner $(CORNER) $(AT) --out $(RUNS)/lock_$(CORNER)$(TEMP)

model-bench: all
	$(SIM) model --corner $(CORNER) $(AT) --out $(RUNS)/model_$(CORNER)$(TEMP)

# Reference runs with the lock point near each end of the control window, against the model
LOOP_JOBS ?= 2
window-ends: all
	LOOP_JOBS=$(LOOP_JOBS) $(SIM) window_ends --corner $(CORNER) $(AT) --out $(RUNS)/window_ends_$(CORNER)$(TEMP)

# Model bench with every band measured, then the bands superposed from bands 0, 1, 2, 4 and 8;
# fails where a point misses its measured delay by more than the line table's settle limit. A row
# that the bench misses (loop_bw_min at ss) does not stop the comparison, and the script fails when
# the bench left no tables.
line-superposition: all
	LOOP_JOBS=$(JOBS) $(SIM) model --corner $(CORNER) $(AT) --out $(RUNS)/superposition_$(CORNER)$(TEMP) || \
		echo "line-superposition: the model bench missed a row or failed; its tables are checked next"
	bash bench/line_superposition.sh $(RUNS)/superposition_$(CORNER)$(TEMP)/spec/model/$(CORNER) $(CORNER)

line: all
	$(SIM) line --corner $(CORNER) $(AT) --out $(RUNS)/line_$(CORNER)$(TEMP)

# Fixed-seed line mismatch run at tt and ss
line-mismatch: all
	JOBS=$(JOBS) $(SIM) line_mismatch --corner tt --out $(RUNS)/line_mismatch_tt
	JOBS=$(JOBS) $(SIM) line_mismatch --corner ss --out $(RUNS)/line_mismatch_ss

# Star, interpolator and short mismatch benches at a corner, as CI runs them
star pi: all
	$(SIM) $@ --corner $(CORNER) $(AT) --out $(RUNS)/$@_$(CORNER)$(TEMP)$(if $(WSCALE),_w$(WSCALE))

# Jitter benches at a corner, as CI runs them
ripple noise: all
	$(SIM) $@ --corner $(CORNER) $(AT) --out $(RUNS)/$@_$(CORNER)$(TEMP)

# The logic through the stock OpenROAD flow
flow:
	$(SIM) flow --out $(RUNS)/flow

mismatch-short: all
	$(SIM) mismatch --corner $(CORNER) $(AT) --out $(RUNS)/mismatch_short_$(CORNER)$(TEMP)

# Mismatch bench with 20 seeds at tt, ss and ff, JOBS runs at a time; every corner runs even when
# one fails
mismatch: all
	@status=0; for corner in tt ss ff; do \
		SEEDS=20 JOBS=$(JOBS) $(SIM) mismatch --corner $$corner --out $(RUNS)/mismatch_$$corner || status=1; \
	done; exit $$status

logic: all
	$(SIM) logic --out $(RUNS)/logic

# Measure the block tables at tt again and commit them as the logic bench's tables
logic-tables: all
	$(SIM) tables --corner tt --out $(RUNS)/logic_tables
	bash tests/logic/tables.sh $(RUNS)/logic_tables/spec/tables/tt

pfd_cp div_sample trim arb rail: all
	$(SIM) $@ --corner $(CORNER) $(AT) --out $(RUNS)/$@_$(CORNER)$(TEMP)

# Every analog bench at every corner with doubled wire loads, then doc/wire-loads.md with 1x from
# the signoff run in BASE (default: the last local signoff run), named BASE_NAME in the table
BASE ?= build/signoff/jesspinedll
BASE_NAME ?= $(BASE)
wires: all
	JOBS=$(JOBS) bash bench/wire_loads.sh run
	bash bench/wire_loads.sh write $(BASE) "$(BASE_NAME)"

# Each block's shortest bench once at the crossings of the specification's ranges, at 1x wire
# loads; every run goes on when one fails
CROSSINGS = ss_cold:ss:temp=-40,wscale=1 ff_hot_low:ff:temp=125,vdd=0.665,wscale=1 \
	ss_passives_low:ss:rscale=0.8,cscale=0.8,wscale=1 ff_passives_high:ff:rscale=1.2,cscale=1.2,wscale=1
crossings: all
	@status=0; for bench in pfd_cp div_sample line star; do for point in $(CROSSINGS); do \
		name=$${point%%:*}; rest=$${point#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
		at=$$(echo "$$settings" | tr ',' '\n' | sed 's/^/--at /' | tr '\n' ' '); \
		echo "crossings: $$bench at $$name"; \
		$(SIM) $$bench --corner $$corner $$at -j 1 --out build/cross/$${bench}_$$name || status=1; \
	done; done; exit $$status

# Ripple bench at both temperature ends of each corner (RIPPLE_CORNERS, default tt ss ff), in the
# band that the search picks and in the next slower band, JOBS runs at a time; every case goes on
# when one fails, and the summary lines go to ripple_bands/figures.txt
ripple-bands: all
	@mkdir -p $(RUNS)/ripple_bands; status=0; \
	for corner in $(or $(RIPPLE_CORNERS),tt ss ff); do for temp in -40 125; do echo "$$corner $$temp"; done; done | \
	xargs -P $(JOBS) -L 1 sh -c 'echo "ripple-bands: $$0 at $$1 C"; \
		RIPPLE_BANDS="search next" $(SIM) ripple --corner $$0 --at temp=$$1 -j 1 --out $(RUNS)/ripple_bands/$$0_$$1 \
		> $(RUNS)/ripple_bands/$$0_$$1.out 2>&1 || \
		{ echo "ripple-bands: $$0 at $$1 C failed (see $(RUNS)/ripple_bands/$$0_$$1.out)"; exit 1; }' || status=1; \
	cat $(RUNS)/ripple_bands/*/spec/ripple/*/ripple.log | grep "^summary:" | tee $(RUNS)/ripple_bands/figures.txt; \
	exit $$status

clean:
	rm -rf build

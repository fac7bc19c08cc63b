# blusampler: make targets (architecture section 9). CORNER = tt, ss or ff.
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/blusampler.toml
SIM    := signoff sim $(CONFIG)
RUNS   ?= build/runs

.PHONY: all meas model-bin blocks dzd pumpq pumplead vco loop model model-cases agree buffer logic flow behav-loop h13 centre swaps stepcheck searchstep plots pnplot results wireload2x crossings datasheet-figures datasheet seqplot layoutplot test check clean

all: meas model-bin

meas:
	$(MAKE) -C meas

# Block decks at the corner: the dead-zone windows (R1), the detector, the divider and pump decks, the
# start-up (R10), then the oscillator bench.
blocks: meas
	$(PYTHON) benches/blockdecks.py --corner $(CORNER)
	$(SIM) vco --corner $(CORNER)

vco: meas
	$(SIM) vco --corner $(CORNER)

# The dead-zone windows, both sides, and the flags' shortest passed pulses at the comparison rate (review
# H9, H14): benches/dzd_deadzone.sp through benches/dzd_deadzone.py, about 2 minutes, one ngspice.
dzd:
	$(PYTHON) benches/dzd_deadzone.py --corner $(CORNER) --dir $(RUNS)/dzd-$(CORNER)

# The pump's charge per passed pulse and its idle currents into vctl and the junction (review H11, H12):
# benches/cp_charge.sp through benches/cp_charge.py, pumpq.csv and pumpidle.csv, about 40 s, one ngspice.
pumpq:
	$(PYTHON) benches/cp_charge.py --corner $(CORNER) --dir $(RUNS)/cp_charge-$(CORNER)

# The same tables against the model's passed pulse, the lead beyond the narrow window, through pfd, dzd and
# cp (benches/cp_lead.py, as bench model makes them), windows from the committed tables, about 3 minutes.
pumplead:
	$(PYTHON) benches/cp_lead.py --corner $(CORNER) --tables tests/cases/tables/$(CORNER) --dir $(RUNS)/cp_lead-$(CORNER)

# The main job: the whole transistor loop at the corner (typical by default). signoff sim writes the
# bench's output to its log and shows it when the bench ends (about 25 minutes): benches/follow.py shows
# that log (each stage, the deck's simulated time) while it runs, then signoff's own output follows.
# The exit status is signoff's.
LOOP_OUT ?= build/signoff/blusampler.sim.loop.$(CORNER)
loop: meas model-bin
	rm -rf $(LOOP_OUT) $(LOOP_OUT).txt
	mkdir -p $(dir $(LOOP_OUT))
	$(SIM) loop --corner $(CORNER) --out $(LOOP_OUT) > $(LOOP_OUT).txt 2>&1 & pid=$$!; \
	$(PYTHON) benches/follow.py $(LOOP_OUT)/spec/loop/$(CORNER)/command.log $$pid; \
	wait $$pid; st=$$?; echo "== signoff sim loop --corner $(CORNER) (exit $$st)"; cat $(LOOP_OUT).txt; exit $$st

model-bin:
	$(MAKE) -C model

# The block tables at the corner, then the model: bandwidth, peaking, lock and relock for N = 16..20.
model: meas model-bin
	$(SIM) model --corner $(CORNER)

# The model's review cases (R1 divider-delay sweep, R5, R9, S1, S2, R7/S3 warm-up) on the committed tables.
model-cases: model-bin
	$(MAKE) -C model cases CASE_TABLES=../tests/cases/tables

# The model against the transistor deck after a 10 ps reference step.
agree: meas model-bin
	$(SIM) agree --corner $(CORNER)

# The duty at the spine's input over 64 mismatch seeds, the ring at 4.5 GHz.
buffer:
	$(SIM) buffer --corner $(CORNER)

# The logic: the Verilator bench around the model, the Icarus reset test, line coverage.
logic:
	$(SIM) logic
	$(SIM) flow

# The logic through the OpenROAD flow alone (about 16 minutes): periods, slack, routing violations, power.
flow:
	$(SIM) flow

# Review H13: the pfd with the reference divide-by-2 on r, its reset released while ref is low, at ss, tt and
# ff (benches/pfd_h13.sp; the TSPC div2 beside it as the recorded failing case).
h13:
	$(PYTHON) benches/h13.py

# Review H10: r2's and div_out's delays and the narrow window's centre against T_vco/8 at 4.0 and 5.0 GHz,
# at CORNER (by hand, about 8 minutes of one core).
centre: meas
	$(PYTHON) benches/centre.py --corner $(CORNER) --dir $(RUNS)/centre-$(CORNER)

# One band-search step on transistors at the corner: the divider's count against the model's (S1) and
# vctl against vmid (R6), by hand, outside CI.
searchstep: meas
	$(PYTHON) benches/searchstep.py --corner $(CORNER) --dir $(RUNS)/searchstep-$(CORNER)

# The loop on the behavioural blocks of behav/ (how the loop was first closed).
behav-loop: meas
	$(PYTHON) benches/loop.py --behav --corner $(CORNER) --dir $(RUNS)/behav-loop-$(CORNER)

# The behavioural-to-transistor swap, one step at a time, the loop after each (doc/swaps.md).
swaps: meas
	mkdir -p build
	$(PYTHON) benches/swaps.py $(RUNS)/swaps > build/swaps.md && mv build/swaps.md doc/swaps.md

# R8: the whole deck's edge times at 1, 2 and 4 ps maximum step on a 20 ns slice.
stepcheck: meas
	mkdir -p build
	$(PYTHON) benches/stepcheck.py --corner $(CORNER) --dir $(RUNS)/stepcheck-$(CORNER) > build/stepcheck.md
	mv build/stepcheck.md doc/stepcheck.md

# Every bench again with cwire doubled (0.3 fF, standing in for layout): the short benches and the block
# decks at the corner, loop and agree at typical, each at 1x and 2x; margins before and after in
# doc/wireload2x.md. The four loop and agree runs go side by side (HEAVY at a time), about 40 minutes.
HEAVY ?= 4
wireload2x: meas model-bin
	$(PYTHON) benches/wireload2x.py --corner $(CORNER) --heavy $(HEAVY)

# Each block's shortest bench (vco, the block decks) once at the crossings the ranges allow: ss at 0 C,
# ff at 105 C and 0.665 V, ss with passives -15 %, ff with passives +15 %; doc/crossings.md. Outside CI.
LANES ?= 1
crossings: meas
	$(PYTHON) benches/crossings.py --lanes $(LANES)

# Small PNG plots for doc/ (tuning curves, lock transient, phase noise by source), from runs at typical.
plots: meas
	mkdir -p $(RUNS)
	$(PYTHON) benches/vco.py --corner tt --temp 25 --dir $(RUNS)/vco-plot > $(RUNS)/vco-plot.txt
	$(PYTHON) benches/plot_tuning.py $(RUNS)/vco-plot/vco_curves.csv \
	    $$(awk '/^vctl_lo_v/ {print $$3}' $(RUNS)/vco-plot.txt) $$(awk '/^vctl_hi_v/ {print $$3}' $(RUNS)/vco-plot.txt) doc/tuning_tt.png
	$(PYTHON) benches/loop.py --corner tt --dir $(RUNS)/loop-plot
	$(PYTHON) benches/plot_lock.py $(RUNS)/loop-plot doc/lock_tt.png
	$(MAKE) pnplot

# Phase noise by source at N = 18 from the committed typical tables and their noise tables (by hand).
pnplot: model-bin
	$(PYTHON) benches/plot_pn.py tests/cases/tables/tt 18 doc/phase_noise_tt.png

# The datasheet's figures from one sign-off run folder (the layout of build/signoff/blusampler after
# `signoff run`) into doc/datasheet_figures.csv, and its tuning curves at every corner into
# doc/tuning_corners.png. LABEL says which run it is. A missing file or figure fails; ABSENT="power flow"
# marks those groups not measured, for a run made before their benches printed them (and fails if they did).
# It also reads the pump's currents at vmid from each corner's tables and runs the model's R7/S3 case on them.
datasheet-figures:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo 'usage: make datasheet-figures RUN=<run folder> LABEL="<which run>" [ABSENT="power flow"]'; exit 2; }
	$(MAKE) -C model tests/cases
	$(PYTHON) benches/datasheet_figures.py $(RUN) "$(LABEL)" doc/datasheet_figures.csv $(foreach g,$(ABSENT),--absent $(g))
	$(PYTHON) benches/plot_tuning_corners.py $(RUN) "$(LABEL)" doc/tuning_corners.png

# doc/datasheet.md from the committed figures, netlists, logic and pending list (benches/datasheet.py).
datasheet:
	$(PYTHON) benches/datasheet.py doc/datasheet_figures.csv doc/datasheet.md

# The model's cold lock from reset at tt, N = 18, on the committed tables: band, state, vctl, lock.
seqplot: model-bin
	$(PYTHON) benches/plot_seq.py tests/cases/tables/tt 18 doc/lock_sequence_tt.png

# The routed logic's layout from a GDS (never committed), through $$PYTHON_EXE's klayout module; CELL names
# the cell when the GDS has several top cells, OUT another picture for a trial.
LAYOUT_OUT ?= doc/layout_blu_ctrl.png
layoutplot:
	@test -n "$(GDS)" || { echo 'usage: make layoutplot GDS=<file.gds> [CELL=<cell>] [LAYOUT_OUT=<png>]'; exit 2; }
	@test -n "$(PYTHON_EXE)" || { echo 'make layoutplot: PYTHON_EXE (the Python with klayout) is not set'; exit 2; }
	$(PYTHON_EXE) benches/plot_layout.py $(GDS) $(LAYOUT_OUT) $(if $(CELL),--cell $(CELL))

# The README's results table from the last signoff run (build/signoff/blusampler).
results:
	$(PYTHON) benches/results.py

# Short tests with known answers: the measurement tool, bench buffer's reader, the dead-zone step's reader
# and edges, the pump charge step's reader and tables, the one-pulse step's reader, the model, the window and
# vmid's place in it, the benches' gates (review H1-H3), the wireload2x and crossings readers, the datasheet
# (regenerated and compared with the committed one; missing and garbled figures; netlist counts; the trace;
# the pump's currents at vmid; the warm-up case's reader),
# bench flow's report readers.
test: meas model-bin
	$(MAKE) -C meas test
	$(PYTHON) -m unittest tests/test_buffer.py
	$(PYTHON) -m unittest tests/test_dzd_deadzone.py
	$(PYTHON) -m unittest tests/test_cp_charge.py
	$(PYTHON) -m unittest tests/test_cp_lead.py
	$(PYTHON) -m unittest tests/test_pump_tables.py
	$(PYTHON) -m unittest tests/test_cp_step.py
	$(PYTHON) -m unittest tests/test_det_bands.py
	$(PYTHON) -m unittest tests/test_logic_tables.py
	$(MAKE) -C model test
	$(PYTHON) benches/window_test.py
	$(PYTHON) benches/tests/run_tests.py
	$(PYTHON) benches/tests/h13_test.py
	$(PYTHON) benches/tests/centre_test.py
	$(PYTHON) benches/tests/det_curve_test.py
	$(PYTHON) tests/sweep_test.py
	$(MAKE) -C model tests/cases
	$(PYTHON) tests/datasheet_test.py
	$(PYTHON) -m unittest tests/flow_test.py

# The tests, then the sign-off; only its last line SIGNOFF PASS is signed off.
check: test model-bin
	signoff run $(CONFIG)

clean:
	$(MAKE) -C meas clean
	$(MAKE) -C model clean
	$(MAKE) -C tb clean
	rm -rf build

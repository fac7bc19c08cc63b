# model/ -- the event-driven loop model around the Verilated blu_ctrl: blumodel, trimgen, tests, cases.
# Plain -O2 -std=c++17; never -march=native (gcc 12.2 miscompiles under it on some hosts).
# BUILD and VFLAGS let another bench build its own copy, e.g. with Verilator's --coverage:
#   make -C model lib BUILD=$PWD/tb/build/model VFLAGS=--coverage

CXX      = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
BUILD   ?= build
VFLAGS  ?=
RTL      = ../rtl
VROOT   := $(shell verilator --getenv VERILATOR_ROOT)
VOBJ     = $(BUILD)/vobj
VINC     = -I$(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
CASE_TABLES ?= ../tests/cases/model/synth
TRIM_TABLES ?= ../tests/cases/tables

SRC  = csv.cpp tables.cpp loop.cpp measure.cpp sim.cpp harness.cpp noise.cpp
HDRS = csv.h tables.h loop.h measure.h sim.h harness.h noise.h
OBJ  = $(SRC:%.cpp=$(BUILD)/%.o) $(BUILD)/jitter.o
VLIB = $(VOBJ)/libVblu_ctrl.a $(VOBJ)/libverilated.a
LIB  = $(BUILD)/libblusim.a

.PHONY: all lib test cases pullin trim clean

all: blumodel trimgen

# blu_ctrl through Verilator, compiled by its own makefile at -O2
$(VOBJ)/Vblu_ctrl.h: $(wildcard $(RTL)/*.sv) $(wildcard $(RTL)/*.svh)
	rm -rf $(VOBJ)
	mkdir -p $(VOBJ)
	verilator --cc --top-module blu_ctrl -I$(RTL) --Mdir $(VOBJ) $(VFLAGS) $(wildcard $(RTL)/*.sv)

# one stamp for the two archives, so that a parallel make runs Verilator's makefile once
$(VOBJ)/.built: $(VOBJ)/Vblu_ctrl.h
	$(MAKE) -C $(VOBJ) -f Vblu_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 libVblu_ctrl
	touch $@

$(VLIB): $(VOBJ)/.built

$(BUILD)/%.o: %.cpp $(HDRS) $(VOBJ)/Vblu_ctrl.h
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(VINC) -c $< -o $@

# meas/jitter's integrator, for the model's jitter (noise.cpp)
$(BUILD)/jitter.o: ../meas/jitter.cpp ../meas/jitter.h
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LIB): $(OBJ) $(VLIB)
	rm -f $@
	ar rcs $@ $(OBJ)

lib: $(LIB)

LINK = $(LIB) $(VLIB) -pthread

blumodel: blumodel.cpp $(LIB) $(HDRS)
	$(CXX) $(CXXFLAGS) $(VINC) -o $@ blumodel.cpp $(LINK)

trimgen: trimgen.cpp $(LIB) $(HDRS)
	$(CXX) $(CXXFLAGS) $(VINC) -o $@ trimgen.cpp $(LINK)

tests/run_tests: tests/run_tests.cpp $(LIB) $(HDRS)
	$(CXX) $(CXXFLAGS) $(VINC) -I. -o $@ tests/run_tests.cpp $(LINK)

tests/noise_tests: tests/noise_tests.cpp $(LIB) $(HDRS)
	$(CXX) $(CXXFLAGS) $(VINC) -I. -o $@ tests/noise_tests.cpp $(LINK)

tests/cases: tests/cases.cpp $(LIB) $(HDRS)
	$(CXX) $(CXXFLAGS) $(VINC) -I. -o $@ tests/cases.cpp $(LINK)

# Short tests with known answers; the runners write their scratch tables under build/test-scratch/.
test: tests/run_tests tests/noise_tests blumodel
	./tests/noise_tests
	rm -rf $(BUILD)/step
	python3 tests/mkstep.py $(BUILD)/step
	./tests/run_tests ../tests/cases/model $(BUILD)/step

# Model cases (R1, R5, R9, S1, S2, R7/S3, H17) at each corner of CASE_TABLES (tt/ ss/ ff/); every corner runs,
# and any failed check fails the target.
cases: tests/cases
	@st=0; for c in tt ss ff; do echo "== $$c"; ./tests/cases --tables $(CASE_TABLES)/$$c || st=1; done; exit $$st

# Review H17 alone: the pull-in from 0.6 rad at every N on the committed tables, gate 30 ns.
pullin: tests/cases
	@st=0; for c in tt ss ff; do echo "== $$c"; ./tests/cases --tables $(TRIM_TABLES)/$$c --only h17 || st=1; done; exit $$st

# rtl/blu_trim.svh from the committed corners' tables, every folder of TRIM_TABLES with a blocks.csv (the logic
# is rebuilt with it afterwards).
trim: trimgen
	./trimgen $(TRIM_TABLES) -o ../rtl/blu_trim.svh

clean:
	rm -rf $(BUILD) blumodel trimgen tests/run_tests tests/noise_tests tests/cases

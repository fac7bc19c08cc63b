# Logic benches: the Verilator bench around the model (with line coverage), the Icarus reset test and the
# same reset test in a Verilator coverage build. BUILD is the output folder; tb/logic.py runs them.
# Plain -O2; never -march=native.
BUILD   ?= ../build/logic
B       := $(abspath $(BUILD))
RTL     := $(wildcard ../rtl/*.sv) $(wildcard ../rtl/*.svh)
CXX      = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
VROOT   := $(shell verilator --getenv VERILATOR_ROOT)
MB       = $(B)/model
VINC     = -I../model -isystem $(MB)/vobj -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
VLIBS    = $(MB)/libblusim.a $(MB)/vobj/libVblu_ctrl.a $(MB)/vobj/libverilated.a

.PHONY: all modellib clean

all: $(B)/logic_tb $(B)/reset.vvp $(B)/rv/Vreset_tb

# the model's library with blu_ctrl Verilated for line coverage, built by model/Makefile in our folder;
# -j1: its Verilator archive rule names two targets in one recipe, which races under -j
modellib:
	mkdir -p $(MB)
	$(MAKE) -j1 -C ../model lib BUILD=$(MB) VFLAGS=--coverage-line

$(B)/logic_tb: logic_tb.cpp modellib
	$(CXX) $(CXXFLAGS) $(VINC) -o $@ logic_tb.cpp $(VLIBS) -pthread

$(B)/reset.vvp: reset_tb.sv $(RTL)
	mkdir -p $(B)
	iverilog -g2012 -I../rtl -o $@ reset_tb.sv $(filter %.sv,$(RTL))

# run from the project root, so that coverage names the sources rtl/*.sv
$(B)/rv/Vreset_tb: reset_tb.sv $(RTL)
	mkdir -p $(B)/rv
	cd .. && verilator --binary --timing --coverage-line -Wno-fatal -Irtl --top-module reset_tb \
	    --Mdir $(B)/rv -j 2 -CFLAGS -O2 tb/reset_tb.sv $(patsubst ../%,%,$(filter %.sv,$(RTL)))

clean:
	rm -rf $(B)

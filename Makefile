# ============================================================================
# Makefile    benches, tests and sign-off of the PAM4 receive slice
# ============================================================================

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pthread
BUILD    := build
LIBRARY  := $(wildcard src/*.cpp)
HEADERS  := $(wildcard src/*.hpp)
TESTS    := $(wildcard tests/test_*.cpp)
MODEL    := model/parameters.cpp model/link.cpp model/simulation.cpp
MODEL_H  := $(wildcard model/*.hpp)
BENCH    := model/training.cpp model/logic_bench.cpp model/sources.cpp model/verilated_logic.cpp
RTL      := $(wildcard rtl/*.sv)
VERILATED := $(BUILD)/verilated
VROOT    := $(shell verilator --getenv VERILATOR_ROOT)
VFLAGS   := -isystem $(VERILATED) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
CORNER   ?= tt_27C_1v80

.PHONY: all lane blocks dll logic channel plots tools test signoff clean

all: lane

tools: $(BUILD)/rxbench $(BUILD)/run_tests

# rx_logic through Verilator, linked into the bench program
$(VERILATED)/libVrx_logic.a: $(RTL)
	@mkdir -p $(VERILATED)
	verilator --cc --build -j 2 --no-timing --top-module rx_logic -Mdir $(VERILATED) -CFLAGS "-std=c++17 -O2" $(RTL)

$(BUILD)/rxbench: tools/rxbench.cpp $(LIBRARY) $(HEADERS) $(MODEL) $(BENCH) $(MODEL_H) $(VERILATED)/libVrx_logic.a
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -o $@ tools/rxbench.cpp $(LIBRARY) $(MODEL) $(BENCH) $(VERILATED)/libVrx_logic.a $(VERILATED)/libverilated.a

$(BUILD)/run_tests: tests/run_tests.cpp tests/check.hpp tests/ip_devices.cpp tests/ip_devices.hpp $(TESTS) $(LIBRARY) $(HEADERS) $(MODEL) $(MODEL_H)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ tests/run_tests.cpp tests/ip_devices.cpp $(TESTS) $(LIBRARY) $(MODEL)

# typical lane, one bench at one corner
lane: $(BUILD)/rxbench
	signoff sim signoff/lane.toml lane --corner $(CORNER)

blocks: $(BUILD)/rxbench
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

dll: $(BUILD)/rxbench
	signoff sim signoff/lane.toml dll --corner $(CORNER)

logic: $(BUILD)/rxbench
	signoff sim signoff/lane.toml logic --corner tt_27C_1v80

channel: $(BUILD)/rxbench
	@mkdir -p $(BUILD)/channel
	SPICE_USERINIT_DIR=$(CURDIR)/tools $(BUILD)/rxbench channel $(BUILD)/channel

# PNGs of doc/img from the channel check and one lane run (EYE = its eye.csv)
EYE ?= build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.csv
plots: channel
	gnuplot doc/plots/channel_loss.gp
	gnuplot -e "data='$(EYE)'; out='doc/img/eye_tt.png'; label='Lane at $(CORNER), transistors, schematic: 127 compared symbols'" doc/plots/eye.gp

test: $(BUILD)/run_tests $(BUILD)/rxbench
	$(BUILD)/run_tests

signoff: tools
	signoff validate signoff/lane.toml
	signoff run signoff/lane.toml

clean:
	rm -rf $(BUILD)

# logic: lint, synthesis check, Icarus reset test and testbench
.PHONY: rtl-lint logic-reset logic-test

rtl-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; select -assert-none t:\$$_DLATCH*; tee -o /dev/stdout stat"

logic-reset:
	tests/logic/reset_test.sh

logic-test:
	tests/logic/logic_test.sh

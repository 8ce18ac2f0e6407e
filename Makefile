# ============================================================================
# Makefile    benches, tests and sign-off of the PAM4 receive slice
# ============================================================================

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pthread
BUILD    := build
LIBRARY  := $(wildcard src/*.cpp)
HEADERS  := $(wildcard src/*.hpp)
TESTS    := $(wildcard tests/test_*.cpp)
CORNER   ?= tt_27C_1v80

.PHONY: all lane blocks dll channel plots tools test signoff clean

all: lane

tools: $(BUILD)/rxbench $(BUILD)/run_tests

$(BUILD)/rxbench: tools/rxbench.cpp $(LIBRARY) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ tools/rxbench.cpp $(LIBRARY)

$(BUILD)/run_tests: tests/run_tests.cpp tests/check.hpp tests/ip_devices.cpp tests/ip_devices.hpp $(TESTS) $(LIBRARY) $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ tests/run_tests.cpp tests/ip_devices.cpp $(TESTS) $(LIBRARY)

# typical lane, one bench at one corner
lane: $(BUILD)/rxbench
	signoff sim signoff/lane.toml lane --corner $(CORNER)

blocks: $(BUILD)/rxbench
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

dll: $(BUILD)/rxbench
	signoff sim signoff/lane.toml dll --corner $(CORNER)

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

# logic: lint, synthesis check and Icarus reset test
RTL := $(wildcard rtl/*.sv)

.PHONY: rtl-lint logic-reset

rtl-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; select -assert-none t:\$$_DLATCH*; tee -o /dev/stdout stat"

logic-reset:
	tests/logic/reset_test.sh

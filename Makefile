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

.PHONY: all lane power blocks dll logic channel plots tools test signoff crossed robustness clean layout layout-plot model-params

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

power: $(BUILD)/rxbench
	signoff sim signoff/lane.toml power --corner $(CORNER)

blocks: $(BUILD)/rxbench
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

dll: $(BUILD)/rxbench
	signoff sim signoff/lane.toml dll --corner $(CORNER)

logic: $(BUILD)/rxbench
	signoff sim signoff/lane.toml logic --corner tt_27C_1v80

# The logic bench reads the committed typical parameter file; this writes it
# anew from a blocks run at tt and notes the commit it ran on.
PARAMS_RUN := $(BUILD)/signoff/lane.sim.blocks/spec/blocks/tt_27C_1v80
model-params: $(BUILD)/rxbench
	signoff sim signoff/lane.toml blocks --corner tt_27C_1v80
	{ sed -n '1,/^$$/p' $(PARAMS_RUN)/model_tt.params | sed '$$d'; \
	  echo "# Copied into tests/cases by make model-params on commit $$(git rev-parse --short HEAD)."; \
	  echo; sed '1,/^$$/d' $(PARAMS_RUN)/model_tt.params; } > tests/cases/model_tt.params

channel: $(BUILD)/rxbench
	@mkdir -p $(BUILD)/channel
	SPICE_USERINIT_DIR=$(CURDIR)/tools $(BUILD)/rxbench channel $(BUILD)/channel

# PNGs of doc/img from the channel check, lane runs at the typical and slow
# corners (EYE and EYE_SLOW = their eye.csv) and one blocks run (BLOCKS = its
# folder); gnuplot is installed when missing
EYE      ?= build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.csv
EYE_SLOW ?= build/signoff/lane.sim.lane/spec/lane/ss_125C_1v71/eye.csv
BLOCKS   ?= build/signoff/lane.sim.blocks/spec/blocks/$(CORNER)
plots: channel
	command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	gnuplot doc/plots/channel_loss.gp
	gnuplot -e "data='$(EYE)'; out='doc/img/eye_tt.png'; label='Lane at $(CORNER), transistors, schematic, trained codes'" doc/plots/eye.gp
	gnuplot -e "data='$(EYE_SLOW)'; out='doc/img/eye_ss.png'; label='Lane at ss_125C_1v71, transistors, schematic, trained codes'" doc/plots/eye.gp
	gnuplot -e "folder='$(BLOCKS)'; out='doc/img/training_tt.png'; label='Training on the model at $(CORNER), nominal slicers'" doc/plots/training.gp
	gnuplot -e "folder='$(BLOCKS)'; out='doc/img/bathtub_tt.png'; label='Error-rate estimate of the model at $(CORNER)'" doc/plots/bathtub.gp

test: $(BUILD)/run_tests $(BUILD)/rxbench
	$(BUILD)/run_tests

signoff: tools
	signoff validate signoff/lane.toml
	signoff run signoff/lane.toml

# ----------------------------------------------------------------------------
# Crossed corners (outside CI)
# ----------------------------------------------------------------------------

# Every run holds one ngspice at a time (-j 1, one deck slot); CROSSED_JOBS
# runs go side by side. VCDL and slicer come last because their blocks change
# most often.
CROSSED_CORNERS ?= ss_n40C_1v71 ss_n40C_1v71_rchigh ff_125C_1v71 ss_27C_1v80_rclow ff_27C_1v80_rchigh
CROSSED_BENCHES ?= term ctle clock_gen pfd charge_pump thr_dac slip_detect harmonic_detect dll vcdl slicer
CROSSED_JOBS    ?= 1
CROSSED         := $(BUILD)/crossed

crossed: $(BUILD)/rxbench
	signoff validate sweeps/crossed.toml
	@mkdir -p $(CROSSED)
	@rm -f $(CROSSED)/failed
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSED_JOBS) -L 1 sh tools/crossed_run.sh $(CROSSED)
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do cat $(CROSSED)/$$bench/$$corner.log; done; done \
	  > $(CROSSED)/figures.txt
	@if [ -s $(CROSSED)/failed ]; then echo "crossed: runs that failed:"; cat $(CROSSED)/failed; exit 1; fi

# ----------------------------------------------------------------------------
# Robustness sweep of the DLL (outside CI)
# ----------------------------------------------------------------------------

# One run a line of sweeps/robustness.points, named by its corner and --at
# options; ROBUSTNESS_JOBS runs go side by side, one ngspice each.
ROBUSTNESS_JOBS ?= 4
ROBUSTNESS      := $(BUILD)/robustness

robustness: $(BUILD)/rxbench
	signoff validate sweeps/robustness.toml
	@mkdir -p $(ROBUSTNESS)
	@rm -f $(ROBUSTNESS)/failed
	@grep -v -E '^(#|$$)' sweeps/robustness.points | \
	  awk '{ name = $$2; for (i = 4; i <= NF; i += 2) name = name "_" $$i; gsub(/=/, "", name); gsub(/,/, "_", name); \
	         printf "%s %s", name, $$1; for (i = 2; i <= NF; ++i) printf " %s", $$i; print "" }' | \
	  xargs -P $(ROBUSTNESS_JOBS) -L 1 sh tools/sweep_run.sh $(ROBUSTNESS) sweeps/robustness.toml
	@cat $(ROBUSTNESS)/*/*.log > $(ROBUSTNESS)/figures.txt
	@if [ -s $(ROBUSTNESS)/failed ]; then echo "robustness: runs that failed or missed a row:"; cat $(ROBUSTNESS)/failed; exit 1; fi

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Layout of the delay line
# ----------------------------------------------------------------------------

# LVS reads the schematic without its ideal wire-load capacitors (cw_*),
# which stand for wires that the extracted netlist carries itself.
LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcdl.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	@grep -q '^vcdl: ' $(LAYOUT)/magic.log || { tail -20 $(LAYOUT)/magic.log; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/vcdl.gds doc/img/vcdl_layout.png 1600

# logic: lint, synthesis check, Icarus reset test and testbench
.PHONY: rtl-lint logic-reset logic-test

rtl-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; select -assert-none t:\$$_DLATCH*; tee -o /dev/stdout stat"

logic-reset:
	tests/logic/reset_test.sh

logic-test:
	tests/logic/logic_test.sh

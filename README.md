# PAM4 Receive Slice

Transistor-level receive slice for 2 GBd PAM4 (4 Gb/s) on SKY130, from the pads to a 16-bit word at 250 MHz. One CTLE stage, twelve StrongARM slicers with 6-bit threshold DACs and a quarter-rate demux are clocked by four 50% phases from a DLL duty-cycle and phase corrector, which takes a 500 MHz reference of any duty from 30 to 70%. Every block is a hand-written SPICE subcircuit on the kit's devices. The datasheet is `doc/datasheet.rst`.

```
 rxp/rxn - term - ctle -+- slicer x3 (ck0)   - therm2bin -+
 (pads)                 +- slicer x3 (ck90)  - therm2bin -+- retime, deskew - demux 1:2 - d[15:0], clk250
                        +- slicer x3 (ck180) - therm2bin -+
                        +- slicer x3 (ck270) - therm2bin -+
 refclk - ref_buf -+- vcdl (8 stages) - clock_gen - phase_buf x4 - ck0..ck270
                   |   pfd (tap 0 vs tap 8) - charge_pump - vctrl
                   +- ref_div /4 - wclk
```

## Results

RESULTS_TABLE

## Setting up and running

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, a C++17 compiler, make, and the `signoff` command. `signoff` is the project's sign-off tool. It runs every bench at every corner, holds each figure to the specification's limits and ends with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the bench program and runs the lane at the typical corner (`make lane CORNER=ss_125C_1v71` for another) |
| `make test` | builds and runs the tests of the measurement code, the channel check and the netlist census |
| `make blocks`, `make dll` | one block bench at one corner, while designing |
| `make channel` | loss of the 7 dB and 9 dB bench channels and their pulse check |
| `make signoff` | the whole sign-off run |
| `bash .ci/run` | what CI runs: build, tests, `signoff run` on each configuration, the pending list |

Until the link model and the logic exist, the lane bench chooses the CTLE code, the three threshold codes and the transmitter's launch offset itself, from block measurements at the same corner. The CTLE code and thresholds come from the pulse response of channel, pads, termination and CTLE, superposed over the PRBS7 pattern. The threshold codes come from a bisection of each code's threshold on one slicer with its DAC. The launch offset comes from the clock path delay of a closed-loop DLL run. This launch offset stands in for the ring-oscillator CDR of a later release. The lane run then simulates the whole transistor deck from the settled vctrl and compares every symbol at one latency.

## CI

CI_TIME

## Layout

Nothing is drawn yet. The VCDL layout and its extracted netlist are open items in `signoff/pending`.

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

The table gives the rows of the specification as the sign-off run of `signoff/lane.toml` measured them (the run that CI makes). Every figure comes from the schematic netlists of the blocks: nothing is drawn yet, so no figure comes from an extracted layout. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| PRBS7 symbol errors, 2 GBd through pads and channel | 0 | 0 at tt, ss and ff (127 symbols compared at each) | `lane`, transistors | met at tt (locked typical row); met at ss and ff on the schematic, VCDL not extracted |
| Smallest eye height at the slicer inputs, slow corner | >= 60 mV | 107.5 mV at ss (95.0 at tt, 80.0 at ff) | `lane`, transistors | met |
| Energy at 4 Gb/s, typical corner, clock generation included | <= 10 pJ/bit | 3.66 pJ/bit | `lane`, transistors | met |
| DLL duty error, 30 to 70% input, 250 and 500 MHz | <= 2% | 0.44 to 1.38% where the loop locks; 32.2% worst (tt, 250 MHz, 70%) | `dll` | open: no lock at 250 MHz with 30 or 70% duty, nor at ff 250 MHz |
| DLL phase-spacing error | <= 4 deg | 4.6 deg at tt and 6.3 deg at ss, 500 MHz; 1.96 deg at tt, 250 MHz, 50% | `dll` | open |
| VCDL full-rate band, short end / long end | <= 1.8 ns / >= 2.2 ns | 1.52 ns worst (ss 125 C) / 2.07 ns worst (ff -40 C) | `vcdl` | short end met, long end open |
| VCDL half-rate band, short end / long end | <= 3.6 ns / >= 4.4 ns | 2.00 ns worst (ss 125 C) / 3.90 ns worst (ff -40 C) | `vcdl` | short end met, long end open |
| Slicer threshold error after trim, 30 mismatch samples a corner | <= 12 mV | 6.07 mV worst | `slicer` | met |
| Slicer threshold error before trim (printed) | 12 mV, stretch | up to 60.3 mV (49 of 90 samples over 12 mV) | `slicer` | printed |
| DAC span above / below, 30 mismatch samples a corner | >= 180 mV | 158.4 mV worst above (3 of 90 samples under), 194.7 mV worst below | `slicer` | above open, below met |
| CTLE peaking at 1 GHz across codes, slow corner | <= 2 dB least, >= 6.5 dB most | -0.22 dB least, 10.36 dB most | `ctle`, schematic | met |
| Termination, -40 and 125 C at each corner | 80 to 120 ohm | 83.1 to 114.9 ohm | `term` | met |
| DLL relock from idle, wake to error-free words, model agreement, error rate on 9 dB, logic and flow rows | | not built | | open |


## Setting up and running

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, a C++17 compiler, make, and the `signoff` command. `signoff` is the project's sign-off tool. It runs every bench at every corner, holds each figure to the specification's limits and ends with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the bench program and runs the lane at the typical corner (`make lane CORNER=ss_125C_1v71` for another) |
| `make test` | builds and runs the tests of the measurement code, the channel check and the netlist census |
| `make blocks`, `make dll` | one block bench at one corner, while designing |
| `make channel` | loss of the 7 dB and 9 dB bench channels and their pulse check |
| `make plots` | the PNGs of `doc/img` (gnuplot), from the channel check and the eye of the last `make lane` run |
| `make signoff` | the whole sign-off run |
| `bash .ci/run` | what CI runs: build, tests, `signoff run` on each configuration, the pending list |

Until the link model and the logic exist, the lane bench chooses the CTLE code, the three threshold codes and the transmitter's launch offset itself, from block measurements at the same corner. The CTLE code and thresholds come from the pulse response of channel, pads, termination and CTLE, superposed over the PRBS7 pattern. The threshold codes come from a bisection of each code's threshold on one slicer with its DAC. The launch offset comes from the clock path delay of a closed-loop DLL run. This launch offset stands in for the ring-oscillator CDR of a later release. The lane run then simulates the whole transistor deck from the settled vctrl and compares every symbol at one latency.

## CI

CI (`.ci/run`) builds the bench program and the tests from source, runs `make test`, runs `signoff run` on `signoff/lane.toml` and prints `signoff/pending`. Its verdict is SIGNOFF OPEN: every row that is not met stands in the pending list.

The last whole CI run, on a clean clone with an empty HOME on an 8-core machine, took 2253 s of wall time (37.5 minutes, over the 30-minute aim) and 215 minutes of user CPU time. The lane runs (about 16 to 28 CPU minutes a corner) and the 18 DLL runs (about 5 CPU minutes each) take most of it.

## Layout

Nothing is drawn yet. The VCDL layout and its extracted netlist are open items in `signoff/pending`.

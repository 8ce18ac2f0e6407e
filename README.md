# PAM4 Receive Slice

Transistor-level receive slice for 2 GBd PAM4 (4 Gb/s) on SKY130, from the pads to a 32-bit word at 125 MHz. One CTLE stage, twelve StrongARM slicers with 6-bit threshold DACs and a quarter-rate demux are clocked by four 50% phases from a DLL duty-cycle and phase corrector, which takes a 500 MHz reference of any duty from 30 to 70%. Every analog block is a hand-written SPICE subcircuit on the kit's devices. The SystemVerilog logic (`rtl/`) captures the demux output, makes the last 1:2, checks PRBS7, trains the CTLE code and the twelve thresholds and runs the DLL restart, idle and wake. A C++ link model (`model/`) runs the Verilated logic symbol by symbol on parameters taken from the block benches at each corner, and the lane is simulated in transistors with the codes that the logic finds on the model. The datasheet is `doc/datasheet.rst`.

```
 rxp/rxn - term - ctle -+- slicer x3 (ck0)   - therm2bin -+
 (pads)                 +- slicer x3 (ck90)  - therm2bin -+- retime, deskew - demux 1:2 - d[15:0], clk250 - rx_logic - word[31:0]
                        +- slicer x3 (ck180) - therm2bin -+                                               (capture, 1:2, PRBS7,
                        +- slicer x3 (ck270) - therm2bin -+                                                training, registers)
 refclk - ref_buf -+- vcdl (8 stages) - clock_gen - phase_buf x4 - ck0..ck270
                   |   pfd (tap 0 vs tap 8) - charge_pump - vctrl - slip_detect -+- slip
                   |   taps 0 and 1 - harmonic_detect (lock past 1.43 T) ---------------+
                   +- ref_div /4 - wclk (control domain of rx_logic)
```

## Results

The table gives each row of the specification with its latest figure and the run that made it. Every figure in the table comes from the schematic netlists of the blocks or from the model built on them, the delay line's included, but for the drawn delay line's own rows, which come from its extracted layout. Since commit c2886d7 every bench that holds the delay line simulates its extraction; the CI run of 02:54 on 2026-12-24 (commit 56eaab6) is the first whole run on it, and its figures are not yet carried into this table (see CI and Layout below). The sign-off run is the one CI makes; the CI run of 02:33 on 2026-12-23 (commit 99fe65d, clean clone, 8 cores, nothing beside it) made the figures below, and the CI run of 05:07 (commit 65a55af) gave every one of them again to the printed digit, with the flow and the drawn line's long ends besides. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Figure | Run, source | Status |
|---|---|---|---|---|
| PRBS7 symbol errors, 2 GBd through pads and channel | 0 over 127 symbols | 0 of 127 at tt, ss and ff (366 bits simulated at each) | `lane` in the CI run of 02:33 (commit 99fe65d), transistors, codes from training on the model | met |
| Smallest eye height at the slicer inputs, slow corner | >= 60 mV | 106.0 mV at ss (95.5 mV at tt, 83.8 mV at ff) | `lane`, same run, transistors | met |
| Energy at 4 Gb/s, typical corner | <= 10 pJ/bit | 4.58 pJ/bit at tt (3.76 at ss, 5.88 at ff) | `lane`, same run, transistors | met |
| Model eye heights against the transistor eye heights | within 20% | 7.9% at tt, 7.0% at ss, 9.0% at ff | `lane`, same run, model and transistors | met |
| DLL duty error, 30 to 70% input, 250 and 500 MHz | <= 2% | 0.56% worst (tt, 500 MHz, 70%) over all 18 runs | `dll`, same run, schematic | met |
| DLL phase-spacing error | <= 4 deg | 1.26 deg worst (ff, 500 MHz, 50%; three 250 MHz runs reached their last cycle with the path offset still moving, `signoff/pending`, dll_loop_unsettled) | `dll`, same run, schematic | met |
| DLL relock from idle, slow corner | <= 400 reference cycles | 83 at 500 MHz, 59 at 250 MHz (2.2 pF loop capacitor, 5.0 pF at half rate) | `dll_wake`, same run, schematic | met |
| VCDL full-rate band, short / long end | <= 1.8 / >= 2.2 ns | 1.444 ns (ss 125 C) / 2.746 ns (ff -40 C) | `vcdl`, same run, schematic | met |
| VCDL half-rate band, short / long end | <= 3.6 / >= 4.4 ns | 1.896 ns (ss 125 C) / 5.094 ns (ff -40 C) | `vcdl`, same run, schematic | met |
| Slicer threshold error after trim, 30 samples a corner | <= 12 mV | 4.88 mV worst (tt), for the code nearest each target; the training's null keeps the first code whose decisions read 0 unless the code below lies nearer an even split, so without noise to split the counts it can leave up to one LSB | `slicer`, same run, schematic | met |
| Slicer error before trim (printed) | 12 mV, stretch | 25.7 mV worst (ss) | `slicer`, same run, schematic | printed |
| DAC span above / below, 30 samples a corner | >= 180 mV | 234.6 / 231.8 mV worst (ss) and 254.9 / 243.3 mV at ff on the slicer bench, whose inputs sit at 1.2 V; at ff the span falls short of 180 mV on both sides for some mismatch samples when the slicer's inputs sit at the CTLE's output common mode and its phase buffer carries the lane's load (`signoff/pending`, dac_span_in_situ) | `slicer`, same run, schematic | met on the 1.2 V bench; not met in the lane's conditions at ff |
| CTLE peaking at 1 GHz across codes, slow corner | <= 2 dB least, >= 6.5 dB most | -0.22 dB, 10.36 dB | `ctle`, same run, schematic | met |
| Termination, -40 and 125 C | 80 to 120 ohm | 83.1 to 114.9 ohm | `term`, same run, schematic | met |
| Wake with kept codes to error-free words, both rates | <= 300 word clocks | 20 and 19 at tt, 28 and 22 at ss, 17 and 17 at ff (full and half rate) | `blocks`, same run, model on the block benches of each corner | met |
| Error rate on a 9 dB channel (stretch) | 1e-12 | 10^-144 at tt (0.73 mV of noise, 6.0 ps of spread of ck0 as jitter, 480,224 symbols simulated), 10^-745 at ss and 10^-624 at ff | `blocks`, same run, model estimate (noise and jitter sources still open, `signoff/pending` ber_noise_sources) | printed |
| Logic bench around the model | 0 failures, >= 4 cases, calibration failure flagged | 0 failures in 13 cases, flagged (12 before the stuck-low case, run of 02:33) | `logic`, CI run of 05:07, on the committed typical parameter file (see below), model with the Verilated logic | met |
| Logic reset test in Icarus | 0 unknown outputs | 0 | `logic_reset`, same run | met |
| Drawn VCDL, shortest full-rate delay, -40 and 125 C | <= 1.8 ns | 1.47 ns at ss 125 C (1.40 at -40 C; 1.06 and 1.17 at tt, 0.84 and 0.96 at ff) | `vcdl` of `signoff/vcdl.toml`, signoff run at 09:58 (commit c2886d7), extracted layout | met |
| Drawn VCDL, longest full-rate delay, -40 and 125 C | >= 2.2 ns | 2.47 ns at ff -40 C (2.55 at 125 C; 3.35 and 2.97 at tt, 4.68 and 3.62 at ss) | `vcdl` of `signoff/vcdl.toml`, signoff run at 09:58 (commit c2886d7), extracted layout | met |
| Drawn VCDL, longest half-rate delay, -40 and 125 C | >= 4.4 ns | 4.55 ns at ff -40 C (4.84 at 125 C; 6.01 and 5.40 at tt, 8.61 and 6.24 at ss) | `vcdl` of `signoff/vcdl.toml`, signoff run at 09:58 (commit c2886d7), extracted layout | met |
| OpenROAD flow of the logic, slow / fast corner, 5% derate | 0 violations, slack >= 0 | 0 violations; setup +0.031 / +1.428 ns, hold +0.185 / +0.100 ns | `flow` in the CI run of 05:07 (commit 65a55af) and in `signoff sim` at 04:55, stock flow on sky130hd, input delays from the demux bench | met |

The error-rate estimate at tt fell from 10^-625 in the CI run of 18:51 (commit 54a7032) to 10^-144, because the spread of ck0 over the model's noiseless transient rose from 0.08 to 6.0 ps on the line sized for its drawing; it stays far past the stretch goal of 10^-12.

The project's own rows, with their reasons, are in `signoff/lane.toml`, and the same run gave these figures (schematic): the slip detector's trips (0.1430 to 0.1586 V from each rail) and current (12.0 to 20.5 uA); the DAC's steered-current steps (within 0.0002 LSB of even at every corner); the DLL restart of a running line and after a rate change (at tt locked in 51 and 54 cycles at 1.0009 periods, at ss -40 C in 61 and 63 cycles at 1.0030 and 1.0029 periods; at ff 125 C not locked, 0.9908 and 0.9887 periods, in `signoff/pending`); the two releases nearest the reference edge (at tt in 51 cycles at 1.0000 and 1.0001 periods, at ss -40 C in 62 and 60 cycles; at ff 125 C neither locks within 1%, 0.9902 and 0.9906 periods, in `signoff/pending`, since the loop locks 1.1% short there); the DLL at a 520 MHz reference (0.47% duty error, 0.70 deg); the loop gain a cycle (0.109 to 0.216 at the sign-off corners, 0.136 and 0.194 at ss -40 C, 0.158 and 0.177 at ff 125 C, at most 0.25) and its time constant (4.1 to 8.6 cycles, at most 30); the static path offset (-0.37 to +0.11% of the period against 0.5%, the worst at ss, 500 MHz, 30%); the recovery after one dropped or added reference pulse at ss -40 C (back within 1% of the period in 15 to 25 cycles with the flag low, the largest excursion 0.185 periods long and 0.193 short at 250 MHz); the re-armed line at ss -40 C (it runs to 1.98 periods and the harmonic-lock detector trips after 33.3 ns, 220 mV past its threshold) and at tt (a slip flagged after 41.3 ns, vctrl parked 114 mV inside the window); the harmonic-lock detector's own bench at ss -40 C (every flag case met, margin 46.2 mV, static current 6.4 uA, running current 129.5 uA) and its output held low through the relocks from the preset at 30% and 70% duty at both rates there (46 to 61 cycles); the lane's smallest threshold margin (40.0, 49.4 and 37.9 mV at tt, ss and ff, at least 20 mV); and training on the model (trained, with 6, 7 and 6 codes of margin). The other corners and temperature ends of the DLL's robustness cases are in the document "Robustness Sweeps" (`make robustness` on commit 01e908c, every point met).

## Setting up and running

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT`, a C++17 compiler, make, Verilator, Icarus Verilog, Yosys (with `read_slang`), the OpenROAD flow scripts under `$FLOW_HOME`, Magic and KLayout, and the `signoff` command; `make plots` also needs gnuplot and installs it when missing. `signoff` is the project's sign-off tool. It runs every bench at every corner, holds each figure to the specification's limits and ends with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the bench program and runs the lane at the typical corner (`make lane CORNER=ss_125C_1v71` for another) |
| `make test` | builds and runs the tests of the measurement code, the model, the channel check and the netlist census |
| `make blocks`, `make dll`, `make power` | one bench at one corner, while designing (`power`: the supply power in each mode, datasheet section 10.4) |
| `make rtl-lint`, `make logic-reset`, `make logic-test` | Verilator lint and Yosys synthesis check of `rtl/`, the Icarus reset test, the logic's own testbenches |
| `make channel` | loss of the 7 dB and 9 dB bench channels and their pulse check |
| `make robustness` | the DLL's robustness points that CI does not hold (`sweeps/robustness.toml`, one run a line of `sweeps/robustness.points`; `ROBUSTNESS_JOBS=4` side by side): the harmonic-lock detector at the other corners and temperature ends, the recovery at ff, the detector's relocks at the corners' own temperatures and the other six release phases; results in the document "Robustness Sweeps" |
| `make crossed` | each block's shortest bench at five crossed corners (`sweeps/crossed.toml`, outside CI; `CROSSED_JOBS=8` runs eight side by side); results in the document "Crossed Corners" |
| `make layout`, `make layout-plot` | the delay line's GDS and its LVS schematic in `build/layout` (Magic, `layout/vcdl.tcl`); the PNG of `doc/img/vcdl_layout.png` (KLayout's Python module in `$PYTHON_EXE`) |
| `make plots` | the PNGs of `doc/img` (gnuplot, installed from the distribution's packages when missing), from the channel check, the eyes of lane runs at tt and ss (`EYE`, `EYE_SLOW`) and the training trace and bathtub of a blocks run (`BLOCKS`); the committed plots come from the folders of the CI run of 02:33 |
| `make model-params` | writes `tests/cases/model_tt.params`, the logic bench's parameter file, anew from a blocks run at tt and notes the commit it ran on |
| `flow/bench.sh` | the demux bench at ss 125 C and ff -40 C, then `flow/run.sh`, which takes `rx_logic` through the stock OpenROAD flow on sky130hd with the demux's delays on d[15:0] (work in `build/flow`); prints the routing violations and the worst slacks of each corner |
| `make signoff` | the whole sign-off run |
| `bash .ci/run` | what CI runs: build, tests, `signoff run` on each configuration, the pending list |

The logic bench (`logic`) and its rows judge the committed typical parameter file `tests/cases/model_tt.params`, not one made in the same run. That file was written by `rxbench blocks` at tt (`signoff sim signoff/lane.toml blocks --corner tt_27C_1v80`) and committed in 1395f09; `make model-params` writes it anew and notes the commit in its header.

The bench program runs the independent decks of a bench side by side, one ngspice thread each, at most `RXBENCH_JOBS` at a time (4 when unset). Every ngspice process also takes one of the machine's tokens, a lock on a file of `build/ngspice_slots` shared by all bench programs of the checkout: `RXBENCH_MACHINE_JOBS`, or two more than the cores and no more than fit in the memory less 4 GB at 1.25 GB a process (ten on this 8-core, 24 GB machine), since each process takes about 1 GB and eight benches of four decks once ran the machine out of memory.

## CI

CI (`.ci/run`) installs what it needs, builds the bench program (with the Verilated logic) and the tests from source, builds the delay line's layout, runs `make test`, runs `signoff run` on `signoff/lane.toml` and on `signoff/vcdl.toml` (the drawn delay line: DRC, LVS, extraction, its drawn bench on the extracted netlist, its layout fault), prints the CPU and wall minutes of each bench and the run's totals, and prints `signoff/pending`. Every bench run ends by printing `cpu_minutes`: the bench program its own time and that of the ngspice runs it waited for, and each deck ngspice's own time, read by `tools/cpu_minutes.sh` at the end of its `.control`. `tools/bench_cpu.sh` sums the figure over each bench's run folders, and a run whose log lacks it fails CI. Every ngspice process that the bench program starts also adds a line to `deck_cpu.txt` of its run folder, the deck's name and its CPU seconds from the kernel's account of that child, which shows where a bench's time goes; no bench reads it. The verdict of `signoff/lane.toml` is SIGNOFF OPEN (every row that is not met stands in the pending list) and that of `signoff/vcdl.toml` SIGNOFF PASS.

The whole CI was last run on a clean clone with an empty HOME on this 8-core, 24 GB machine, on commit 56eaab6, started at 02:54 on 2026-12-24 with nothing else running beside it, the first whole run with the extracted delay line in every bench that holds it and with the power bench. It ended SIGNOFF OPEN on `signoff/lane.toml` (only the five hot restart and release rows of the pending list failed) and SIGNOFF PASS on `signoff/vcdl.toml` (exit 0) with the five faults caught, after 61.6 minutes of wall time (3,693 s) and 448 CPU minutes (441.6 user, 6.3 system): within the 450 CPU minutes and 65 minutes of architecture section 8, but over 400 CPU minutes (`signoff/pending`, ci_time). The sign-off of `signoff/lane.toml` took 58.3 minutes and 441 CPU minutes of it, that of `signoff/vcdl.toml` 1.0 minute and 4.8 CPU minutes, and the build and tests 2.2 minutes. The flow bench holds three of the bench program's eight ngspice tokens (`build/ngspice_slots`) while its three OpenROAD threads run. The deck benches, which signoff runs itself, are outside those tokens, so up to ten processes still share the eight cores at times. The `dll` bench sets the wall time: its 23 runs span 55 minutes. At the CPU minutes over the cores, a four-core machine would need about 115 minutes and a two-core machine about 225, past the 120-minute cut (`signoff/pending`, ci_time). The run before it, of 07:23 on 2026-12-23 (commit 422cd73, schematic line, no power bench), took 53.0 minutes and 382 CPU minutes.

The bench table below is the one the run of 02:54 printed, with the CPU minutes of the run of 07:23 in brackets. A bench with several decks runs up to four at a time, so its wall time can lie below its CPU time, and the wall time of a bench spans its first run's start to its last run's end.

| Bench | Runs | CPU minutes (07:23) | Wall minutes | What costs the most |
|---|---|---|---|---|
| `dll` | 23 | 89.7 (83.7) | 54.8 | the closed loop of 30 to 60 cycles with the phase loads and the open-loop line search, about twice as costly in the half band on its 10 ps step; 18 runs at the sign-off corners, the 520 MHz run and the loop-gain runs at ss -40 C and ff 125 C |
| `blocks` | 3 | 91.7 (71.7) | 15.7 | the twelve-slicer mismatch sample, the slicer curve, the DLL runs and line searches at both rates, the re-armed slip deck and the model's training and error-rate runs |
| `lane` | 3 | 58.0 (57.3) | 22.0 | the transistor deck (366 bits), the DLL search and run, the clocked and idle-load front-end decks |
| `dll_restart` | 3 | 36.4 (31.2) | 14.0 | three decks a run, each ending once decided; at ff 125 C the two relocks run their 128 cycles unlocked |
| `slicer` | 90 samples | 30.9 (29.4) | 6.4 | 31 to 38 transients a sample |
| `flow` | 1 | 24.8 (23.6) | 26.6 | the stock flow on three cores, after the demux deck at ss and ff |
| `dll_wake` | 6 | 23.9 (21.6) | 29.3 | one relock deck a run: the relock row at ss at both rates, and the detector's relocks at 30% and 70% duty at ss -40 C |
| `dll_race` | 3 | 23.3 (20.8) | 10.2 | two releases a run, each ending once locked and held; at ff 125 C both run their 128 cycles |
| `power` | 3 | 22.9 (not run) | 7.2 | the whole lane deck in full rate, half rate and idle at each corner |
| `harmonic_detect` | 1 | 13.7 (10.8) | 18.6 | the line's vctrl searches for the case delays and eight 80 ns flag cases, at ss -40 C |
| `vcdl` | 6 | 10.3 (10.6) | 4.0 | the four band-end transients and the line-current search a run |
| `dll_recovery` | 2 | 9.5 (9.0) | 16.5 | two decks a run after the line's delay search, at ss -40 C |
| `vcdl` of `signoff/vcdl.toml` | 6 | 4.6 (5.0) | 1.0 | the short end and both long ends a run on the extracted line |
| `dll_rearm` | 1 | 3.0 (2.5) | 5.4 | the line to 1.5 periods and one deck that ends once the flag has held |
| faults | 11 runs of the lane configuration, 1 of the drawn line | 0.2 (0.2) | under 0.1 each | the termination, DAC and two logic benches on patched copies (the model and logic faults rebuild the bench program), and LVS of the patched layout |
| `term`, `ctle`, `thr_dac`, `slip_detect`, `logic`, `logic_reset` | 6, 1, 3, 3, 1, 1 | 0.2 together | under 0.1 each | |

Five `[[fault]]` entries each plant a slip that a designer could make in a copy of the project, and each must turn a met row into a missed one: a leg segment of the termination left out (row `termination`), the two top cells of the threshold DAC exchanged (row `dac_dnl`), the link model reading the slicer's threshold curve with the two top bits of the DAC code exchanged (row `logic_failures`, the training on the model; the bench program is rebuilt in the copy), the PRBS7 checker's zero-run rule left out of `rtl/` (row `logic_failures`, the stuck-low case, where the checker takes lock again on all-zero words; the Verilated logic is rebuilt in the copy), in `signoff/vcdl.toml`, the stand-in PFD load of tap 2 left out of the delay line's layout (caught by LVS; the layout is rebuilt in the copy). The model fault, run alone here with `signoff sim` of the logic bench on the patched model, gave 45 failed checks, the full-rate training case among them, and the logic fault, run the same way on the patched checker (03:36), gave one failed check, the stuck-low case's loss of lock; in the CI run of 02:54 on 2026-12-24 each of the five was caught.

## Layout

The delay line is drawn in Magic by `layout/vcdl.tcl` at the sizes of `blocks/vcdl.sp` (172.3 x 59.1 um), each stage one compact cell with its tap or dummy buffer beside it. In the signoff run of `signoff/vcdl.toml` at 09:58 (commit c2886d7) it was DRC clean in the kit's KLayout deck and in Magic's full rules, matched in LVS (233 devices after the parallel decoupling devices merge, 11 ports), caught its layout fault, and its drawn bench read 1.47 ns for the shortest full-rate delay at ss 125 C (at most 1.8), 2.47 ns for the full-rate long end and 4.55 ns for the half-rate long end at ff -40 C (at least 2.2 and 4.4), on 749 fF of extracted wiring. Two changes made the drawn line meet its band: the floor devices and their replica narrowed from 1.2 to 1.1 um, against the charge that st shares with the wiring of the starved nodes, and about 1 pF of decoupling on vbf and vbp, against the stages' coupling into them, which had spread the tap spacings at half rate by up to 38 ps. The schematic carries no wire estimates any more, and `signoff/lane.toml` gives the vcdl its layout key, so every bench that holds the line (vcdl, dll, dll_wake, dll_restart, dll_race, dll_recovery, dll_rearm, harmonic_detect, blocks, lane, power) simulates its extraction. The tap routes, drawn outside the line, are estimated in `blocks/dll.sp`. The CI run of 02:54 on 2026-12-24 (commit 56eaab6) is the first whole run on the extracted line; the figures of the Results table above are still those of the runs on the schematic line, and the benches run one at a time on the extraction are listed in the datasheet, section 11, with the attempts in Design Failures, section 7.

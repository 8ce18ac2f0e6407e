=======================================
PAM4 Receive Slice: Crossed Corners
=======================================

1 Runs
======

Each block's shortest bench was run once on the schematic netlists, outside CI, at five corners that cross process, supply, temperature and the spread of the kit's resistors and capacitors within the specified range (1.8 V +-5%, -40 to 125 C). The configuration ``sweeps/crossed.toml`` includes the locked limits and adds these corners, and ``make crossed`` runs every bench at every corner, one ngspice process at a time, into ``build/crossed/``. The corners of the sign-off run are unchanged, and nothing here runs in CI.

The crossed corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_n40C_1v71
     - ss
     - 1.71 V
     - -40 C
     - typical
   * - ss_n40C_1v71_rchigh
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_125C_1v71
     - ff
     - 1.71 V
     - 125 C
     - typical
   * - ss_27C_1v80_rclow
     - ss
     - 1.80 V
     - 27 C
     - low
   * - ff_27C_1v80_rchigh
     - ff
     - 1.80 V
     - 27 C
     - high

The benches of the threshold DAC and the slip detector joined the sweep with those blocks. The term and vcdl benches hold their rows at both temperature ends, so they ran at -40 and 125 C at the two 27 C corners and at the corner's own temperature elsewhere. The slicer ran on nominal devices (``--samples 0``), while the sign-off run holds its rows over 30 mismatch samples. The DLL ran closed loop at 500 MHz and 50% reference duty only. The clock generator, PFD and charge pump have no rows of their own, so they are held to the DLL's budgets: 2% duty error and 4 degrees of spacing error for the four phases, and 10 ps of PFD path offset. Note that clock_gen, pfd, phase_buf and the slicer contain no kit resistor or capacitor, so their figures at ss_n40C_1v71_rchigh repeat those at ss_n40C_1v71.

Every run holds one ngspice thread, and ``CROSSED_JOBS`` runs go side by side (eight in the sweep below). The sweep on commit 0b491e9 took 105 CPU minutes: the VCDL 35, the DLL 34 and the PFD 24.

2 Results
=========

The figures of every block at every crossed corner, from ``make crossed CROSSED_JOBS=8`` on commit 0b491e9 (blocks as last changed in 1ddcf0c), schematic netlists, are given below. The threshold DAC and the slip detector are held to the project's own rows (the DAC's linearity; the detector's thresholds, current and off state), which the crossed configuration does not include, so they were judged here from the printed figures.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Figure
     - Limit
     - Met
   * - term
     - term
     - ss_n40C_1v71
     - 96.1 ohm
     - 80 to 120 ohm
     - met
   * - term
     - term
     - ss_n40C_1v71_rchigh
     - 108.9 ohm
     - 80 to 120 ohm
     - met
   * - term
     - term
     - ff_125C_1v71
     - 101.8 ohm
     - 80 to 120 ohm
     - met
   * - term
     - term
     - ss_27C_1v80_rclow
     - 82.8 ohm at -40 C, 87.3 ohm at 125 C
     - 80 to 120 ohm
     - met
   * - term
     - term
     - ff_27C_1v80_rchigh
     - 109.3 ohm at -40 C, 115.3 ohm at 125 C
     - 80 to 120 ohm
     - met
   * - ctle
     - ctle
     - ss_n40C_1v71
     - least -0.38 dB, most 8.29 dB
     - <= 2 dB, >= 6.5 dB
     - met
   * - ctle
     - ctle
     - ss_n40C_1v71_rchigh
     - least -0.46 dB, most 9.74 dB
     - <= 2 dB, >= 6.5 dB
     - met
   * - ctle
     - ctle
     - ff_125C_1v71
     - least -0.53 dB, most 9.39 dB
     - <= 2 dB, >= 6.5 dB
     - met
   * - ctle
     - ctle
     - ss_27C_1v80_rclow
     - least -0.21 dB, most 7.40 dB
     - <= 2 dB, >= 6.5 dB
     - met
   * - ctle
     - ctle
     - ff_27C_1v80_rchigh
     - least -0.68 dB, most 10.65 dB
     - <= 2 dB, >= 6.5 dB
     - met
   * - clock_gen, phase_buf
     - clock_gen
     - ss_n40C_1v71
     - duty error 0.39%, spacing error 0.001 deg, delay 644 ps, edge 53 ps
     - <= 2%, <= 4 deg
     - met
   * - clock_gen, phase_buf
     - clock_gen
     - ss_n40C_1v71_rchigh
     - as ss_n40C_1v71 (no kit resistor or capacitor)
     - <= 2%, <= 4 deg
     - met
   * - clock_gen, phase_buf
     - clock_gen
     - ff_125C_1v71
     - duty error 0.05%, spacing error 0.000 deg, delay 535 ps, edge 48 ps
     - <= 2%, <= 4 deg
     - met
   * - clock_gen, phase_buf
     - clock_gen
     - ss_27C_1v80_rclow
     - duty error 0.12%, spacing error 0.000 deg, delay 612 ps, edge 50 ps
     - <= 2%, <= 4 deg
     - met
   * - clock_gen, phase_buf
     - clock_gen
     - ff_27C_1v80_rchigh
     - duty error 0.004%, spacing error 0.000 deg, delay 465 ps, edge 41 ps
     - <= 2%, <= 4 deg
     - met
   * - pfd, charge_pump
     - pfd
     - ss_n40C_1v71
     - up minus down +58.0, -0.5, -56.7 ps at +50, 0, -50 ps, mask works, pump offset -2.6 ps
     - signs right, 10 ps in phase and of pump offset
     - met
   * - pfd, charge_pump
     - pfd
     - ss_n40C_1v71_rchigh
     - up minus down +58.0, -0.5, -56.7 ps, mask works, pump offset -3.0 ps
     - signs right, 10 ps in phase and of pump offset
     - met
   * - pfd, charge_pump
     - pfd
     - ff_125C_1v71
     - up minus down +57.2, +0.5, -54.9 ps, mask works, pump offset +13.3 ps
     - signs right, 10 ps in phase and of pump offset
     - not met (pump offset)
   * - pfd, charge_pump
     - pfd
     - ss_27C_1v80_rclow
     - up minus down +57.6, +0.2, -55.6 ps, mask works, pump offset -0.7 ps
     - signs right, 10 ps in phase and of pump offset
     - met
   * - pfd, charge_pump
     - pfd
     - ff_27C_1v80_rchigh
     - up minus down +57.1, +0.2, -55.3 ps, mask works, pump offset +1.3 ps
     - signs right, 10 ps in phase and of pump offset
     - met
   * - charge_pump
     - charge_pump
     - ss_n40C_1v71
     - up 75.0, 77.1, 77.4 uA, down 77.6, 79.0, 78.9 uA, mismatch 3.3%
     - both sources on (80 uA), mismatch printed
     - works
   * - charge_pump
     - charge_pump
     - ss_n40C_1v71_rchigh
     - up 75.0, 77.1, 77.4 uA, down 77.8, 79.1, 79.0 uA, mismatch 3.5%
     - both sources on (80 uA), mismatch printed
     - works
   * - charge_pump
     - charge_pump
     - ff_125C_1v71
     - up 77.3, 80.1, 80.2 uA, down 76.5, 80.0, 80.5 uA, mismatch 1.0%
     - both sources on (80 uA), mismatch printed
     - works
   * - charge_pump
     - charge_pump
     - ss_27C_1v80_rclow
     - up 75.5, 78.3, 78.8 uA, down 76.3, 79.3, 79.6 uA, mismatch 1.2%
     - both sources on (80 uA), mismatch printed
     - works
   * - charge_pump
     - charge_pump
     - ff_27C_1v80_rchigh
     - up 76.4, 79.9, 80.2 uA, down 76.4, 80.2, 80.9 uA, mismatch 0.8%
     - both sources on (80 uA), mismatch printed
     - works
   * - thr_dac
     - thr_dac
     - ss_n40C_1v71
     - largest DNL 0.0004 LSB, smallest step 0.9999 LSB, LSB 1.86 uA, span 116.9 uA
     - DNL <= 0.5 LSB
     - met
   * - thr_dac
     - thr_dac
     - ss_n40C_1v71_rchigh
     - as ss_n40C_1v71
     - DNL <= 0.5 LSB
     - met
   * - thr_dac
     - thr_dac
     - ff_125C_1v71
     - largest DNL 0.0003 LSB, LSB 2.03 uA, span 128.0 uA
     - DNL <= 0.5 LSB
     - met
   * - thr_dac
     - thr_dac
     - ss_27C_1v80_rclow
     - largest DNL 0.0003 LSB, LSB 1.97 uA, span 124.0 uA
     - DNL <= 0.5 LSB
     - met
   * - thr_dac
     - thr_dac
     - ff_27C_1v80_rchigh
     - largest DNL 0.0003 LSB, LSB 2.39 uA, span 150.3 uA
     - DNL <= 0.5 LSB
     - met
   * - slip_detect
     - slip_detect
     - ss_n40C_1v71
     - trips 143.5 mV from each rail, 9.6 uA, flag 0 V with en low
     - 0.10 to 0.20 V, <= 50 uA, flag <= 0.1 V when off
     - met
   * - slip_detect
     - slip_detect
     - ss_n40C_1v71_rchigh
     - trips 143.5 mV from each rail, 9.1 uA
     - 0.10 to 0.20 V, <= 50 uA, flag <= 0.1 V when off
     - met
   * - slip_detect
     - slip_detect
     - ff_125C_1v71
     - trips 143.5 mV from each rail, 14.3 uA, flag 0.2 mV with en low (411 nA)
     - 0.10 to 0.20 V, <= 50 uA, flag <= 0.1 V when off
     - met
   * - slip_detect
     - slip_detect
     - ss_27C_1v80_rclow
     - trips 151.5 and 150.5 mV from the rails, 16.2 uA
     - 0.10 to 0.20 V, <= 50 uA, flag <= 0.1 V when off
     - met
   * - slip_detect
     - slip_detect
     - ff_27C_1v80_rchigh
     - trips 150.5 mV from each rail, 13.3 uA
     - 0.10 to 0.20 V, <= 50 uA, flag <= 0.1 V when off
     - met
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71
     - duty error 0.60%, phase error 0.49 deg, path offset +1.9 ps
     - <= 2%, <= 4 deg
     - met
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71_rchigh
     - duty error 0.65%, phase error 0.53 deg, path offset -1.7 ps
     - <= 2%, <= 4 deg
     - met
   * - DLL
     - dll, 500 MHz, 50%
     - ff_125C_1v71
     - duty error 0.57%, phase error 1.44 deg, path offset -10.0 ps, loop not settled at 60 cycles
     - <= 2%, <= 4 deg
     - met, path offset at its 10 ps budget
   * - DLL
     - dll, 500 MHz, 50%
     - ss_27C_1v80_rclow
     - duty error 0.37%, phase error 0.29 deg, path offset -0.2 ps
     - <= 2%, <= 4 deg
     - met
   * - DLL
     - dll, 500 MHz, 50%
     - ff_27C_1v80_rchigh
     - duty error 0.33%, phase error 0.40 deg, path offset -1.7 ps
     - <= 2%, <= 4 deg
     - met
   * - vcdl
     - vcdl
     - ss_n40C_1v71
     - full rate 1.56 to 4.32 ns, half rate 2.00 to 7.73 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
   * - vcdl
     - vcdl
     - ss_n40C_1v71_rchigh
     - full rate 1.56 to 4.66 ns, half rate 2.00 to 8.38 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
   * - vcdl
     - vcdl
     - ff_125C_1v71
     - full rate 1.13 to 2.98 ns, half rate 1.45 to 5.65 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
   * - vcdl
     - vcdl
     - ss_27C_1v80_rclow
     - at -40 C full rate 1.38 to 3.52 ns, half rate 1.75 to 6.20 ns, at 125 C 1.49 to 3.11 ns and 1.91 to 5.43 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
   * - vcdl
     - vcdl
     - ff_27C_1v80_rchigh
     - at -40 C full rate 0.97 to 3.22 ns, half rate 1.22 to 5.91 ns, at 125 C 1.05 to 3.07 ns and 1.34 to 5.92 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
   * - slicer, thr_dac
     - slicer, nominal
     - ss_n40C_1v71
     - trim error 2.63 mV, span +223.1 and -217.3 mV, clock to q 507 ps
     - <= 12 mV, >= 180 mV each side; clock to q 350 ps in the timing budget
     - trim and span met, clock to q over the budget
   * - slicer, thr_dac
     - slicer, nominal
     - ss_n40C_1v71_rchigh
     - as ss_n40C_1v71 (the slicer holds no kit resistor or capacitor)
     - <= 12 mV, >= 180 mV each side; clock to q 350 ps in the timing budget
     - trim and span met, clock to q over the budget
   * - slicer, thr_dac
     - slicer, nominal
     - ff_125C_1v71
     - trim error 3.38 mV, span +260.7 and -252.0 mV, clock to q 392 ps
     - <= 12 mV, >= 180 mV each side; clock to q 350 ps in the timing budget
     - trim and span met, clock to q over the budget
   * - slicer, thr_dac
     - slicer, nominal
     - ss_27C_1v80_rclow
     - trim error 1.88 mV, span +280.9 and -272.2 mV, clock to q 458 ps
     - <= 12 mV, >= 180 mV each side; clock to q 350 ps in the timing budget
     - trim and span met, clock to q over the budget
   * - slicer, thr_dac
     - slicer, nominal
     - ff_27C_1v80_rchigh
     - span +272.2 and -263.6 mV, trim error 3.87 mV; no clock-to-q edge for q rising, so the run failed
     - <= 12 mV, >= 180 mV each side; clock to q 350 ps in the timing budget
     - failed run (section 3)

The VCDL meets its four band rows at every crossed corner. The DLL now runs at all five; the open-loop search that ended outside its acceptance on the earlier commits (section 4) no longer stops the bench.

2.1 Clock Path on the 1.9 pF Loop Capacitor
-------------------------------------------

The PFD, the charge pump, the DLL and the harmonic-lock detector ran again once the loop capacitor had grown to 1.9 pF with a 1.8 pF share at half rate and the harmonic-lock detector had joined the DLL (``make crossed CROSSED_BENCHES="pfd charge_pump dll harmonic_detect" CROSSED_JOBS=8`` on commit 017de83, blocks as last changed in 8772708, schematic netlists). The PFD and charge pump benches, whose decks hold no loop capacitor, read the figures of the table above to the last digit printed. The detector's bench holds its rows at both temperature ends on the sign-off corners; here it ran at each corner's own temperature, the 27 C corners at 27 C. The DLL ran closed loop at 500 MHz and 50% duty; its loop gain and path offset are held by project rows at the sign-off corners only (at most 0.25 a cycle, and within 0.5% of the period).

.. list-table::
   :header-rows: 1

   * - Corner
     - DLL duty / spacing error
     - Path offset
     - Loop gain, time constant
     - Settled
     - Detector flags (lock, 1.25 T, 1.6 T, 2 T)
     - Detector margin, static current
   * - ss_n40C_1v71
     - 0.63% / 0.54 deg
     - +2.7 ps (+0.14%)
     - 0.121, 7.7 cycles
     - at cycle 54
     - low, low, high, high (1.63 and 2.02 T)
     - 55.4 mV, 6.8 uA
   * - ss_n40C_1v71_rchigh
     - 0.61% / 0.62 deg
     - +2.2 ps (+0.11%)
     - 0.101, 9.4 cycles
     - no, at 60 (path offset moving by 0.52 ps a window)
     - low, low, high, high (1.62 and 2.04 T)
     - 49.0 mV, 6.4 uA
   * - ff_125C_1v71
     - 0.69% / 2.01 deg
     - -12.5 ps (-0.62%)
     - 0.197, 4.6 cycles
     - at cycle 48
     - low, low, high, high (1.63 and 2.04 T)
     - 67.4 mV, 14.9 uA
   * - ss_27C_1v80_rclow
     - 0.38% / 0.63 deg
     - -2.9 ps (-0.15%)
     - 0.185, 4.9 cycles
     - at cycle 38
     - low, low, high, high (1.65 and 2.02 T)
     - 77.0 mV, 12.2 uA
   * - ff_27C_1v80_rchigh
     - 0.33% / 0.47 deg
     - +1.4 ps (+0.07%)
     - 0.210, 4.2 cycles
     - no, at 60 (path offset moving by 2.3 ps a window)
     - low, low, high, high (1.63 and 2.03 T)
     - 64.0 mV, 13.4 uA

The DLL meets its duty and spacing limits and the detector every flag case with at least 49 mV of margin at all five corners. At ff_125C_1v71 the loop now settles (cycle 48) with the path 12.5 ps short of the period, 0.62% against the 0.5% that the project's path-offset row allows at the sign-off corners; the cause is the pump offset of +13.3 ps there (section 3).

2.2 Pump and DLL on the Switched Half-Rate Share
------------------------------------------------

The charge pump and the DLL ran again once the loop capacitor's half-rate share was switched at its bottom plate, by an nfet to vss with the full supply on its gate and a pass gate that ties the plate to vctrl at full rate, and grown to 2.8 pF (4.7 pF in all at half rate; design review, DR-51 and DR-67): ``make crossed CROSSED_BENCHES="charge_pump dll" CROSSED_JOBS=3`` on commit e365ccf, blocks as last changed in a9ea78d, schematic netlists, 00:32 to 00:38, 11.9 CPU minutes (the DLL runs 1.6 to 2.6 each, the pump runs 7 s each). The pump's bench holds vctrl from sources at full rate, so the share does not reach it, and it read every figure of the table of section 2 to the last digit printed: up and down currents 75.0 to 80.5 uA, mismatch 3.3% and 3.5% at the two ss -40 C corners, 1.0%, 1.2% and 0.8% at the others. The DLL ran closed loop at 500 MHz and 50% duty, at full rate, where the share is out of the loop and its plate's 30 fF of wiring and the tie's junctions add to vctrl; the half-rate loop, which the share serves, ran at the sign-off corners at both temperature ends (loop gain 0.134 to 0.182 at 250 MHz, ``signoff sim`` at 00:29; datasheet, section on the loop gain).

.. list-table::
   :header-rows: 1

   * - Corner
     - DLL duty / spacing error
     - Path offset
     - Loop gain, time constant
     - Settled
   * - ss_n40C_1v71
     - 0.62% / 0.69 deg
     - +2.8 ps (+0.14%)
     - 0.119, 7.9 cycles
     - at cycle 52
   * - ss_n40C_1v71_rchigh
     - 0.61% / 0.66 deg
     - +2.4 ps (+0.12%)
     - 0.100, 9.5 cycles
     - at cycle 48
   * - ff_125C_1v71
     - 0.69% / 2.00 deg
     - -12.4 ps (-0.62%)
     - 0.194, 4.6 cycles
     - at cycle 48
   * - ss_27C_1v80_rclow
     - 0.38% / 0.50 deg
     - -2.3 ps (-0.12%)
     - 0.181, 5.0 cycles
     - at cycle 36
   * - ff_27C_1v80_rchigh
     - 0.25% / 0.28 deg
     - +0.4 ps (+0.02%)
     - 0.207, 4.3 cycles
     - at cycle 58

The DLL meets its duty and spacing limits at all five corners, with the loop gain at most 0.207 a cycle and the time constant at most 9.5 cycles. Against section 2.1 the figures moved by at most 0.19 deg and 1.0 ps, and the two runs that had reached their last cycle unsettled (ss_n40C_1v71_rchigh and ff_27C_1v80_rchigh) now settle, at cycles 48 and 58. At ff_125C_1v71 the path still ends 12.4 ps short of the period (-0.62%), from the pump offset there (section 3); the share does not change it. The same pump offset, at the sign-off ff corner run at 125 C and 1.89 V, gives -1.37% at 500 MHz and -0.97% at 250 MHz (``signoff sim`` at 00:29, and -1.55% and -0.97% on the old share behind its pass gate; ``signoff/pending``, dll_ff_hot).

3 Failures
==========

The items below are not met, or met with no margin, at a crossed corner. No limit and no block was changed.

PFD and charge pump offset at ff_125C_1v71
   With reference and feedback in phase and vctrl held at 0.9 V, the pumps deliver a net charge worth +13.3 ps a cycle against the 10 ps path offset budget, while the other crossed corners read -3.0 to +1.3 ps; the PFD and pump are those of the earlier runs and read the same. The pump's own up and down mismatch there is 0.16% at 0.9 V, worth 0.5 ps over the 298 ps reset width. The sign-off slow corner at 125 C reads +2.4 ps on the same bench, so heat alone does not cause it, and with both switches held off the pump leaks only 72 pA. A copy of the bench that splits the charge in time reads -37.1 ps inside the pulse windows and +50.4 ps between them at ff_125C_1v71, against -60.7 and +63.1 ps at the slow corner at 125 C. The cause is therefore dynamic and lies in the pump's switching, most likely charge injection and the switch nodes' charge returning to vctrl after each pulse, whose two parts no longer cancel with ff devices at 125 C. The DLL at this corner ended its 60 cycles with the path 10.0 ps short of the period and still moving (loop not settled) on the 1.5 pF loop capacitor; on 1.9 pF it settles at cycle 48 with the path 12.5 ps short (-0.62%, section 2.1), past the 10 ps budget. Its duty and phase rows are met. Narrower up switches, tried at this corner, move the slow cold corner the other way (Design Failures, section 3, "Pump switches for equal charge").

Slicer clock to q at ff_27C_1v80_rchigh
   The slicer bench reads clock to q with the input stepped at 1.5 ns from 25 mV on the other side of the code-32 threshold to 5 mV past it. At this corner the step to 5 mV past the threshold leaves q low at the next decision, so the rising case finds no edge and the run gives no figures; the falling case reads 290 ps. Copies of the run's deck with 10, 20 and 40 mV past the threshold, run by hand, read 334, 311 and 288 ps. The threshold after a low decision therefore lies 5 to 10 mV above the one that the bisection finds with the same input at both decisions: the slicer keeps a memory of its last decision at this corner larger than the 5 mV that the bench allows. It stands in ``signoff/pending`` (crossed_corners).

Slicer clock to q over the timing budget
   Clock to q reads 392 to 507 ps at the four corners where it was measured, against the 350 ps of the timing budget, as at the sign-off corners (``signoff/pending``, slicer_clock_to_q).

4 Earlier Runs
==============

The sweep ran first on commit 86d0bf3 (blocks of 68404fd), and the VCDL and DLL again on commit 7edaa8b. Their findings, since mended, were:

- DLL phase spacing: 5.15 to 5.60 degrees at three corners on 86d0bf3 (limit 4), from the unequal load of the tap buffers and PFD inputs; with every tap buffer on the same load (7edaa8b) 0.35 to 1.74 degrees.
- DLL bench search: the open-loop vctrl search ended 3.4 and 3.9 ps from the period, outside its 2 ps acceptance, at ss_n40C_1v71_rchigh (86d0bf3) and ff_27C_1v80_rchigh (7edaa8b), so the DLL was not judged there. The search has since been rebuilt (failure notes, section 3).
- Slicer DAC span at slow and cold: +180.9 mV on the nominal slicer at ss_n40C_1v71, 0.9 mV over the row. The DAC was redesigned (current steered from a reference, unit cells) and the bench clocked through phase_buf with the lane's load; the span now reads +223.1 mV there.
- The present slicer was run once before at the crossed corners (commit 6dcb6b4) and gave the same clock-to-q figures and the same failed run at ff_27C_1v80_rchigh as above.

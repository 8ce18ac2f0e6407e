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

The term and vcdl benches hold their rows at both temperature ends, so they ran at -40 and 125 C at the two 27 C corners and at the corner's own temperature elsewhere. The slicer ran on nominal devices (``--samples 0``), while the sign-off run holds its rows over 30 mismatch samples. The DLL ran closed loop at 500 MHz and 50% reference duty only. The clock generator, PFD and charge pump have no rows of their own, so they are held to the DLL's budgets: 2% duty error and 4 degrees of spacing error for the four phases, and 10 ps of PFD path offset. Note that clock_gen, pfd, phase_buf and the slicer contain no kit resistor or capacitor, so their figures at ss_n40C_1v71_rchigh repeat those at ss_n40C_1v71.

The whole sweep took 43 CPU minutes on one ngspice thread, of which the DLL took 24 and the PFD 9. The runs on commit 7edaa8b below took 71 more, because its VCDL bench also searches the lock point.

2 Results
=========

The figures of every block at every crossed corner are given below. Commit 86d0bf3 holds the blocks as last changed in 68404fd. The VCDL and the DLL were also run on commit 7edaa8b, whose VCDL, VCDL bench and ref_buf are newer.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corner
     - Figure
     - Limit
     - Met
     - Commit
   * - term
     - term
     - ss_n40C_1v71
     - 96.1 ohm
     - 80 to 120 ohm
     - met
     - 86d0bf3
   * - term
     - term
     - ss_n40C_1v71_rchigh
     - 108.9 ohm
     - 80 to 120 ohm
     - met
     - 86d0bf3
   * - term
     - term
     - ff_125C_1v71
     - 101.8 ohm
     - 80 to 120 ohm
     - met
     - 86d0bf3
   * - term
     - term
     - ss_27C_1v80_rclow
     - 82.8 ohm at -40 C, 87.3 ohm at 125 C
     - 80 to 120 ohm
     - met
     - 86d0bf3
   * - term
     - term
     - ff_27C_1v80_rchigh
     - 109.3 ohm at -40 C, 115.3 ohm at 125 C
     - 80 to 120 ohm
     - met
     - 86d0bf3
   * - ctle
     - ctle
     - ss_n40C_1v71
     - least -0.38 dB, most 8.29 dB
     - <= 2 dB, >= 6.5 dB
     - met
     - 86d0bf3
   * - ctle
     - ctle
     - ss_n40C_1v71_rchigh
     - least -0.46 dB, most 9.74 dB
     - <= 2 dB, >= 6.5 dB
     - met
     - 86d0bf3
   * - ctle
     - ctle
     - ff_125C_1v71
     - least -0.53 dB, most 9.39 dB
     - <= 2 dB, >= 6.5 dB
     - met
     - 86d0bf3
   * - ctle
     - ctle
     - ss_27C_1v80_rclow
     - least -0.21 dB, most 7.40 dB
     - <= 2 dB, >= 6.5 dB
     - met
     - 86d0bf3
   * - ctle
     - ctle
     - ff_27C_1v80_rchigh
     - least -0.68 dB, most 10.65 dB
     - <= 2 dB, >= 6.5 dB
     - met
     - 86d0bf3
   * - clock_gen, phase_buf
     - clock_gen
     - ss_n40C_1v71
     - duty error 0.39%, spacing error 0.001 deg, delay 644 ps, edge 53 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - clock_gen, phase_buf
     - clock_gen
     - ss_n40C_1v71_rchigh
     - duty error 0.39%, spacing error 0.001 deg, delay 644 ps, edge 53 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - clock_gen, phase_buf
     - clock_gen
     - ff_125C_1v71
     - duty error 0.05%, spacing error 0.000 deg, delay 535 ps, edge 48 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - clock_gen, phase_buf
     - clock_gen
     - ss_27C_1v80_rclow
     - duty error 0.12%, spacing error 0.000 deg, delay 612 ps, edge 50 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - clock_gen, phase_buf
     - clock_gen
     - ff_27C_1v80_rchigh
     - duty error 0.004%, spacing error 0.000 deg, delay 465 ps, edge 41 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - pfd, charge_pump
     - pfd
     - ss_n40C_1v71
     - up minus down +58.0, -0.5, -56.7 ps at +50, 0, -50 ps, mask works, pump offset -2.6 ps
     - signs right, 10 ps in phase and of pump offset
     - met
     - 86d0bf3
   * - pfd, charge_pump
     - pfd
     - ss_n40C_1v71_rchigh
     - up minus down +58.0, -0.5, -56.7 ps, mask works, pump offset -3.0 ps
     - signs right, 10 ps in phase and of pump offset
     - met
     - 86d0bf3
   * - pfd, charge_pump
     - pfd
     - ff_125C_1v71
     - up minus down +57.2, +0.5, -54.9 ps, mask works, pump offset +13.3 ps
     - signs right, 10 ps in phase and of pump offset
     - not met (pump offset)
     - 86d0bf3
   * - pfd, charge_pump
     - pfd
     - ss_27C_1v80_rclow
     - up minus down +57.6, +0.2, -55.6 ps, mask works, pump offset -0.7 ps
     - signs right, 10 ps in phase and of pump offset
     - met
     - 86d0bf3
   * - pfd, charge_pump
     - pfd
     - ff_27C_1v80_rchigh
     - up minus down +57.1, +0.2, -55.3 ps, mask works, pump offset +1.3 ps
     - signs right, 10 ps in phase and of pump offset
     - met
     - 86d0bf3
   * - charge_pump
     - charge_pump
     - ss_n40C_1v71
     - up 75.0, 77.1, 77.4 uA, down 77.6, 79.0, 78.9 uA, mismatch 3.3%
     - both sources on (80 uA), mismatch printed
     - works
     - 86d0bf3
   * - charge_pump
     - charge_pump
     - ss_n40C_1v71_rchigh
     - up 75.0, 77.1, 77.4 uA, down 77.8, 79.1, 79.0 uA, mismatch 3.5%
     - both sources on (80 uA), mismatch printed
     - works
     - 86d0bf3
   * - charge_pump
     - charge_pump
     - ff_125C_1v71
     - up 77.3, 80.1, 80.2 uA, down 76.5, 80.0, 80.5 uA, mismatch 1.0%
     - both sources on (80 uA), mismatch printed
     - works
     - 86d0bf3
   * - charge_pump
     - charge_pump
     - ss_27C_1v80_rclow
     - up 75.5, 78.3, 78.8 uA, down 76.3, 79.3, 79.6 uA, mismatch 1.2%
     - both sources on (80 uA), mismatch printed
     - works
     - 86d0bf3
   * - charge_pump
     - charge_pump
     - ff_27C_1v80_rchigh
     - up 76.4, 79.9, 80.2 uA, down 76.4, 80.2, 80.9 uA, mismatch 0.8%
     - both sources on (80 uA), mismatch printed
     - works
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71
     - duty error 1.67%, phase error 5.60 deg, path offset -14.9 ps
     - <= 2%, <= 4 deg
     - duty met, phase not met
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71_rchigh
     - no figure: the open-loop vctrl search ended 3.4 ps from the period
     - <= 2%, <= 4 deg
     - not measured
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ff_125C_1v71
     - duty error 1.34%, phase error 5.54 deg, path offset -24.6 ps
     - <= 2%, <= 4 deg
     - duty met, phase not met
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ss_27C_1v80_rclow
     - duty error 1.29%, phase error 5.15 deg, path offset -15.4 ps
     - <= 2%, <= 4 deg
     - duty met, phase not met
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ff_27C_1v80_rchigh
     - duty error 1.00%, phase error 3.58 deg, path offset -10.8 ps
     - <= 2%, <= 4 deg
     - met
     - 86d0bf3
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71
     - duty error 0.60%, phase error 0.41 deg, path offset +1.9 ps
     - <= 2%, <= 4 deg
     - met
     - 7edaa8b
   * - DLL
     - dll, 500 MHz, 50%
     - ss_n40C_1v71_rchigh
     - duty error 0.56%, phase error 0.35 deg, path offset +2.8 ps
     - <= 2%, <= 4 deg
     - met
     - 7edaa8b
   * - DLL
     - dll, 500 MHz, 50%
     - ff_125C_1v71
     - duty error 0.52%, phase error 1.74 deg, path offset -11.4 ps
     - <= 2%, <= 4 deg
     - met, path offset over its 10 ps budget
     - 7edaa8b
   * - DLL
     - dll, 500 MHz, 50%
     - ss_27C_1v80_rclow
     - duty error 0.26%, phase error 0.41 deg, path offset -0.9 ps
     - <= 2%, <= 4 deg
     - met
     - 7edaa8b
   * - DLL
     - dll, 500 MHz, 50%
     - ff_27C_1v80_rchigh
     - no figure: the open-loop vctrl search ended 3.9 ps from the period
     - <= 2%, <= 4 deg
     - not measured
     - 7edaa8b
   * - vcdl
     - vcdl
     - ss_n40C_1v71
     - full rate 1.45 to 3.35 ns, half rate 1.89 to 6.31 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 86d0bf3
   * - vcdl
     - vcdl
     - ss_n40C_1v71_rchigh
     - full rate 1.45 to 3.57 ns, half rate 1.89 to 6.74 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 86d0bf3
   * - vcdl
     - vcdl
     - ff_125C_1v71
     - full rate 1.05 to 2.42 ns, half rate 1.37 to 4.83 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 86d0bf3
   * - vcdl
     - vcdl
     - ss_27C_1v80_rclow
     - at -40 C full rate 1.28 to 2.75 ns, half rate 1.64 to 5.12 ns, at 125 C 1.38 to 2.55 ns and 1.80 to 4.67 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 86d0bf3
   * - vcdl
     - vcdl
     - ff_27C_1v80_rchigh
     - at -40 C full rate 0.90 to 2.55 ns, half rate 1.15 to 4.90 ns, at 125 C 0.98 to 2.47 ns and 1.27 to 4.98 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 86d0bf3
   * - vcdl
     - vcdl
     - ss_n40C_1v71
     - full rate 1.55 to 4.32 ns, half rate 2.00 to 7.73 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 7edaa8b
   * - vcdl
     - vcdl
     - ss_n40C_1v71_rchigh
     - full rate 1.56 to 4.66 ns, half rate 2.00 to 8.38 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 7edaa8b
   * - vcdl
     - vcdl
     - ff_125C_1v71
     - full rate 1.12 to 2.97 ns, half rate 1.45 to 5.64 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 7edaa8b
   * - vcdl
     - vcdl
     - ss_27C_1v80_rclow
     - at -40 C full rate 1.38 to 3.52 ns, half rate 1.74 to 6.20 ns, at 125 C 1.49 to 3.11 ns and 1.91 to 5.43 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 7edaa8b
   * - vcdl
     - vcdl
     - ff_27C_1v80_rchigh
     - at -40 C full rate 0.97 to 3.22 ns, half rate 1.21 to 5.91 ns, at 125 C 1.05 to 3.06 ns and 1.34 to 5.91 ns
     - <= 1.8 to >= 2.2 ns, <= 3.6 to >= 4.4 ns
     - met
     - 7edaa8b
   * - slicer, thr_dac
     - slicer, nominal
     - ss_n40C_1v71
     - trim error 0.80 mV, span +180.9 and -187.8 mV, clock to q 321 ps
     - <= 12 mV, >= 180 mV each side, clock to q <= 350 ps
     - met, span by 0.9 mV
     - 86d0bf3
   * - slicer, thr_dac
     - slicer, nominal
     - ss_n40C_1v71_rchigh
     - trim error 0.80 mV, span +180.9 and -187.8 mV, clock to q 321 ps
     - <= 12 mV, >= 180 mV each side, clock to q <= 350 ps
     - met, span by 0.9 mV
     - 86d0bf3
   * - slicer, thr_dac
     - slicer, nominal
     - ff_125C_1v71
     - trim error 3.96 mV, span +270.9 and -279.7 mV, clock to q 252 ps
     - <= 12 mV, >= 180 mV each side, clock to q <= 350 ps
     - met
     - 86d0bf3
   * - slicer, thr_dac
     - slicer, nominal
     - ss_27C_1v80_rclow
     - trim error 3.26 mV, span +217.2 and -224.7 mV, clock to q 319 ps
     - <= 12 mV, >= 180 mV each side, clock to q <= 350 ps
     - met
     - 86d0bf3
   * - slicer, thr_dac
     - slicer, nominal
     - ff_27C_1v80_rchigh
     - trim error 2.21 mV, span +240.3 and -246.6 mV, clock to q 232 ps
     - <= 12 mV, >= 180 mV each side, clock to q <= 350 ps
     - met
     - 86d0bf3

The VCDL meets its four band rows at every crossed corner on both commits. On commit 86d0bf3 the long end reads 2.55 ns at ff, 1.80 V and -40 C with high resistors, against 2.07 ns at the sign-off fast corner (ff, 1.89 V, -40 C, low resistors), so its open long end depends on the resistor corner and the supply, and no crossing here reaches it.

3 Failures
==========

The items below are not met, or met with no margin, at a crossed corner. No limit and no block was changed.

DLL phase spacing
   On commit 86d0bf3 the phase error at 500 MHz and 50% duty is 5.15 to 5.60 degrees at ss_n40C_1v71, ff_125C_1v71 and ss_27C_1v80_rclow (limit 4), and the clock path locks 15 to 25 ps short of the period (budget 10 ps). The cause is the unequal load of the tap buffers and PFD inputs that the sign-off corners show too (4.6 degrees at tt, 6.3 at ss). On commit 7edaa8b, which gives every tap buffer the same load, the phase error is 0.35 to 1.74 degrees and the duty error 0.26 to 0.60% at the four corners where the bench ran.

DLL bench search
   The bench program stopped before its closed-loop run, because the open-loop vctrl search ended at 1996.55 ps, outside its 2 ps acceptance. Its last four steps lie within 4.3 mV of vctrl and read 1993.6 to 2002.7 ps in no order of vctrl, which is the bias drift and simulator scatter of the open item on that search. The DLL was not judged at ss_n40C_1v71_rchigh on commit 86d0bf3, nor at ff_27C_1v80_rchigh on commit 7edaa8b, where the search ended at 1996.13 ps.

PFD and charge pump offset at ff_125C_1v71
   With reference and feedback in phase and vctrl held at 0.9 V, the pumps deliver a net charge worth +13.3 ps a cycle against the 10 ps path offset budget, while the other crossed corners read -3.0 to +1.3 ps. The pump's own up and down mismatch there is 0.16% at 0.9 V, worth 0.5 ps over the 298 ps reset width. The sign-off slow corner at 125 C reads +2.4 ps on the same bench, so heat alone does not cause it, and with both switches held off the pump leaks only 72 pA. A copy of the bench that splits the charge in time reads -37.1 ps inside the pulse windows and +50.4 ps between them at ff_125C_1v71, against -60.7 and +63.1 ps at the slow corner at 125 C. The cause is therefore dynamic and lies in the pump's switching, most likely charge injection and the switch nodes' charge returning to vctrl after each pulse, whose two parts no longer cancel with ff devices at 125 C. On commit 7edaa8b the loop at this corner locks 11.4 ps short of the period, the only crossed corner outside the 10 ps budget.

Slicer DAC span at slow and cold
   The nominal slicer at ss, -40 C and 1.71 V reaches +180.9 mV, 0.9 mV over the 180 mV row, so any mismatch sample whose offset lowers the upper end falls short (the sign-off run already has 3 of 90 samples under at 158.4 mV). The DAC draws the same current there as at ss_27C_1v80_rclow (126 and 125 uA), where the span is +217.2 mV, so the loss comes from the slicer's gain against the DAC current, not from the DAC's current. The mismatch run was not made at the crossed corners. Note that the slicer bench clocks the slicer from a 40 ps pulse source through 100 ohm rather than from phase_buf with the lane's load, and a slower clock edge lowers the span, so the real margin is likely smaller still.

4 Slicer of the Present Design
==============================

The slicer and DAC were redesigned after the runs above (DAC current steered from a reference, unit cells, wider input pair and precharge, bench clocked through phase_buf with the lane's load). Its bench was run again at the crossed corners on the nominal devices (``make crossed CROSSED_BENCHES=slicer`` at commit 6dcb6b4, slicer and DAC of 33c6351 and 8d53c16). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim error
     - Span above / below
     - Clock to q
     - Met
   * - ss_n40C_1v71
     - 3.28 mV
     - 225.3 / 216.6 mV
     - 512 ps
     - trim and span met
   * - ss_n40C_1v71_rchigh
     - 3.28 mV
     - 225.3 / 216.6 mV
     - 512 ps
     - trim and span met
   * - ff_125C_1v71
     - 2.47 mV
     - 261.4 / 252.7 mV
     - 391 ps
     - trim and span met
   * - ss_27C_1v80_rclow
     - 2.47 mV
     - 278.7 / 268.6 mV
     - 393 to 459 ps
     - trim and span met
   * - ff_27C_1v80_rchigh
     - no figure
     - no figure
     - no figure
     - the bench's clock-to-q measure found no edge, so the run gave no figures

The thin span margin of section 3 is gone with the present DAC. The clock-to-q delay now exceeds the 350 ps of the timing budget at the slow corners, which stands in ``signoff/pending`` with the failed run.

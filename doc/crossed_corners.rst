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

2 Results
=========

The figures of every block at every crossed corner are given below. Commit 86d0bf3 holds the blocks as last changed in 68404fd. The VCDL and the DLL were also run on the blocks of commit 7edaa8b, which changes the VCDL, its bench and ref_buf and was not yet merged.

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

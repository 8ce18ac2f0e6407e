===================================
PAM4 Receive Slice on SKY130
===================================

1 Design
========

The slice receives 2 GBd PAM4 (4 Gb/s) from a short package channel and delivers eight symbols (16 bits) at 250 MHz on d[15:0] with the forwarded clock clk250. It runs from one 1.8 V +-5% supply over -40 to 125 C. The last 1:2 to the 32-bit word at 125 MHz belongs to the logic, which is not part of this release.

The data path is a 100 ohm termination, one CTLE stage with a 3-bit switched degeneration capacitor, twelve StrongARM slicers with 6-bit threshold DACs, a thermometer-to-binary decode per phase, a retime chain with deskew, and a 1:2 demux. Each of four clock phases at 500 MHz, 90 degrees apart, clocks one upper, one middle and one lower slicer, so the slice samples at quarter rate. The four phases come from a DLL duty-cycle and phase corrector after the reference design of Song, Shin and Kim (DLL-based 4-phase duty-cycle and phase correction circuit for high frequency clock tree, Sections 2.1 to 2.2.4). Its current-starved VCDL is locked to one reference period, and rising-edge pulse generators on four quarter taps set and reset interpolated NAND and NOR SR latches, whose outputs a latched comparator sharpens. The phases are 50% and 90 degrees apart whatever the duty of the reference (30 to 70%).

::

   rxp/rxn -- term -- ctle --+-- slicer x3 (ck0)   -- therm2bin --+
   (pads)   2x49 ohm  3-bit  +-- slicer x3 (ck90)  -- therm2bin --+-- retime, deskew -- demux 1:2 -- d[15:0], clk250
            vcm       Cs     +-- slicer x3 (ck180) -- therm2bin --+
                             +-- slicer x3 (ck270) -- therm2bin --+
   refclk -- ref_buf --+-- gate -- vcdl (8 stages, taps 0/2/4/6/8) -- clock_gen -- phase_buf x4 -- ck0..ck270
   500 MHz             |              pfd (tap 0 vs tap 8) -- charge_pump -- vctrl
   30-70% duty         +-- ref_div /4 -- wclk (always on)
   iref 20 uA -- bias (vbn, vcm)

2 Blocks
========

Each block is one hand-written SPICE subcircuit under ``blocks/``. The DLL level (``blocks/dll.sp``) and the lane top (``blocks/lane.sp``) include the leaves. The blocks and their ports are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - term
     - rxp rxn vcm vss
     - 2 x 49 ohm res_high_po, centre tap to vcm, 3.7 pF MIM
   * - bias
     - iref en vbn vcm vdd vss
     - 20 uA diode (vbn), vcm = 2/3 vdd from a res_high_po divider
   * - ctle
     - inp inn outp outn c2 c1 c0 en null vbn vdd vss
     - NMOS pair, split tails set by a common-mode replica, Rs, 3-bit MIM Cs, poly loads, null switch
   * - slicer
     - inp inn clk en q qb dp dn vdd vss
     - StrongARM and NAND SR latch
   * - thr_dac
     - t5 t4 t3 t2 t1 t0 clk en dp dn vbn vdd vss
     - 6-bit current DAC into the integration nodes during evaluation
   * - therm2bin
     - t2 t1 t0 b1 b0 vdd vss
     - static decode, b1 = t1, b0 = t0 xor t1 xor t2
   * - demux
     - p0b1 ... p3b0 clk0 clk90 clk180 clk270 rst d15 ... d0 clk250 vdd vss
     - retime chain, deskew, divide-by-2, 1:2 demux, clk250 driver
   * - ref_buf
     - refclk en refa refb vdd vss
     - reference receiver, line gate, branch to the divider
   * - ref_div
     - in wclk vdd vss
     - always-on divide-by-4
   * - vcdl
     - in rate vctrl preset tap0 tap1 tap2 tap3 tap4 vdd vss
     - eight current-starved stages, dummies, five tap buffers, rate band switch, vctrl preset
   * - pfd
     - ref fb en up dn upb dnb vdd vss
     - two flops with AND reset, first-edge mask on the reference flop's reset
   * - charge_pump
     - up upb dn dnb en vctrl vbn vdd vss
     - 80 uA sources, switches, two op-amps, 1.5 pF MIM loop filter
   * - clock_gen
     - tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd vss
     - pulse generators, SDC, NAND and NOR SR latches, interpolators, latched comparators
   * - phase_buf
     - in en out vdd vss
     - NAND gate and inverter taper per phase

3 Lane Ports
============

The lane top ``lane`` has the ports below, in this order. Codes and enables are static CMOS levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - rxp, rxn
     - in
     - pads, AC-coupled outside the die
   * - refclk
     - in
     - reference clock, 500 MHz (full rate) or 250 MHz (half rate), duty 30 to 70%
   * - iref
     - in
     - 20 uA bias current into the pin
   * - en
     - in
     - high to run the CTLE, slicers, DACs and phase buffers; low in idle
   * - dll_en
     - in
     - high releases the line input and the PFD together
   * - rate
     - in
     - 1 selects the full-rate band of the VCDL, 0 the half-rate band
   * - preset
     - in
     - high pulls vctrl to the fast end of the band
   * - null
     - in
     - high shorts the CTLE inputs for offset nulling
   * - c2, c1, c0
     - in
     - CTLE code (c2 most significant)
   * - th<p><s><b>
     - in
     - threshold codes: phase p = 0 to 3, slicer s = u, m or l, bit b = 5 (MSB) to 0
   * - rst
     - in
     - asynchronous reset of the demux divider, high active
   * - d15 ... d0, clk250
     - out
     - output word and forwarded clock (section 4)
   * - wclk
     - out
     - reference divided by four, always running
   * - vctrl
     - inout
     - DLL control voltage, for probing

4 Output Word
=============

d[15:0] carries eight symbols as binary levels, two bits a symbol. Symbol j of the word (j = 0 the oldest) sits in d[2j+1:2j] as {b1, b0}, where b1 = t1 and b0 = t0 xor t1 xor t2 of that symbol's three slicers (t2 the upper). The levels 0 to 3 run from the lowest to the highest input. Within one 2 ns cycle the symbols sampled on ck0, ck90, ck180 and ck270 are consecutive in that order, and the older four symbols of a word are in d[7:0].

The PRBS7 pattern is Gray-mapped (bit pairs 00, 01, 11, 10 from the lowest level to the highest), so the logic must form the low data bit as b1 xor b0 before its checker and its word output. A model that drives the logic must drive the same binary levels.

d[15:0] changes on the falling edge of clk250, so the logic captures it on the rising edge with half a period of margin on either side.

5 Modes
=======

Full rate, half rate and idle are set by the logic. Idle stops the reference at the VCDL input (dll_en low), gates the charge pump, turns off the CTLE tail and the DAC currents and holds the phase clocks low (en low). The CTLE code and the twelve threshold codes are kept. ref_div keeps running, so the logic's control domain keeps its clock.

The DLL is restarted the same way at power-up, at every rate change and on every wake. The line input is held low for longer than one line delay so the line is empty, preset pulls vctrl to the fast end of the selected band, and then dll_en releases the line and the PFD together. The PFD masks the first reference edge on its reference flop's reset, so it pairs reference edge n+1 with delayed edge n and the line locks to one period.

The following rules bind the logic and the system:

- A change of the rate bit is accepted only in idle. The reference must be stable at the new frequency before wake is requested, so the restart always sees the right period.
- Wake ends when a fixed settle count of wclk cycles expires, and the count covers the 400-cycle relock limit. Wake does not wait for error-free words, because the PRBS7 checker cannot judge live traffic.
- The data domain of the logic is held in reset while clk250 may glitch.

6 Bench Channel and Transmitter
===============================

The lane benches drive the slice from a bench transmitter through the project's own channel model. No compliance with a standard is claimed.

The transmitter sends PRBS7 (x^7 + x^6 + 1) bit pairs, most significant bit first, Gray-mapped to four levels. It swings 800 mVppd into a matched 100 ohm load from a 2 x 50 ohm source with 40 ps edges (20 to 80%). The channel (``channel/channel.sp``) is a coupled RLGC ladder of eight sections per line, with skin loss as R||L branches and dielectric loss as shunt R-C branches, behind a lossless line (``rel=10``) that carries the bulk delay of 400 ps, and 100 nF coupling capacitors at the far end. 200 fF of pad and ESD capacitance sits on each line at each end. The two channels are listed below, as measured by ``rxbench channel`` (``make channel``), which also compares each channel's transient pulse response with the inverse FFT of its SDD21 from ``.ac``.

.. list-table::
   :header-rows: 1

   * - Channel
     - SDD21 at 1 GHz, without pads
     - Pulse peak, transient
     - Pulse peak, inverse FFT
     - Largest difference
   * - channel_7db
     - -7.00 dB
     - 713.7 mV
     - 712.3 mV
     - 0.21% of the peak
   * - channel_9db
     - -9.01 dB
     - 628.7 mV
     - 626.9 mV
     - 0.30% of the peak

.. image:: img/channel_loss.png

7 Lane Bench
============

The lane bench (``rxbench lane``, bench ``lane`` of ``signoff/lane.toml``) runs the whole transistor deck of the lane top at one corner. Until the link model and the logic exist, it sets the CTLE code, the threshold codes and the transmitter's launch offset from its own block measurements at that corner:

1. The settled vctrl of the full-rate band is found by open-loop false-position search on the VCDL alone (with its real loads), to 0.5 ps of the period.
2. A closed-loop DLL run from that vctrl gives the delay from the reference edge to ck0 at the phase buffer.
3. The single-symbol response of channel, pads, termination and CTLE (loaded by twelve slicers) is simulated for each CTLE code and superposed over the PRBS7 pattern. The code with the widest smallest eye is kept, with its best sampling instant and the centres of its three eyes.
4. The threshold of one slicer with its DAC is found by bisection at codes 0, 16, 32, 48 and 63, and the three threshold codes are interpolated from them.
5. The launch offset puts the best sampling instant of step 3 on the ck0 edge of step 2. It is printed as ``sampling_offset_ps`` and stands in for the ring-oscillator CDR of a later release.

The lane run then starts the DLL from the settled vctrl with the PFD released half a period after the start. The transmitter sends a known level sequence (3, 0, 3, 0, 0, 3, 3, 0), 16 lead-in symbols, 127 compared symbols and 48 symbols of run-on for the pipeline latency plus one word. The received symbols are read from d[15:0] on each rising edge of clk250. The latency is the one shift at which the known sequence appears, and every compared symbol is checked at that latency. The eye heights are taken from the slicer input at the rising edges of ck0 to ck270 for the compared symbols, and the energy from the supply current over the compared symbols. A short run proves no low error rate, and ngspice's devices are silent in transient, so the bench prints the count of bits simulated with its figures.

8 Results
=========

The figures below come from the sign-off run of ``signoff/lane.toml`` (``signoff run``, as CI runs it) on the schematic netlists: no block is drawn yet, so no figure comes from an extracted layout. Each row names its bench.

The rows of the specification are listed below with their worst figure over the corners and conditions that each row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Bench
   * - prbs_errors_typical, prbs_errors
     - 0 symbols
     - 0 over 127 compared symbols
     - tt, ss and ff
     - lane
   * - eye_height_slow
     - >= 60 mV
     - 107.5 mV
     - ss
     - lane
   * - energy_typical
     - <= 10 pJ/bit
     - 3.66 pJ/bit
     - tt
     - lane
   * - dll_duty_error
     - <= 2%
     - 32.2% (no lock), 1.38% where locked at 500 MHz
     - tt, 250 MHz, 70%
     - dll
   * - dll_phase_error
     - <= 4 degrees
     - lock lost at 250 MHz with 30% or 70% duty and at ff 500 MHz 70%; 6.3 degrees worst where locked
     - ss, 500 MHz, 30% (locked)
     - dll
   * - vcdl_full_rate_short, vcdl_full_rate_long
     - <= 1.8 ns, >= 2.2 ns
     - 1.52 ns, 2.07 ns
     - ss 125 C, ff -40 C
     - vcdl
   * - vcdl_half_rate_short, vcdl_half_rate_long
     - <= 3.6 ns, >= 4.4 ns
     - 2.00 ns, 3.90 ns
     - ss 125 C, ff -40 C
     - vcdl
   * - slicer_trim_error (30 samples a corner)
     - <= 12 mV
     - 6.07 mV
     - tt, sample 6
     - slicer
   * - slicer_error_untrimmed (printed)
     - 12 mV, stretch
     - 60.3 mV (49 of 90 samples over 12 mV)
     - ss, sample 18
     - slicer
   * - dac_span_above, dac_span_below (30 samples a corner)
     - >= 180 mV
     - 158.4 mV (3 of 90 under), 194.7 mV
     - tt, samples 18 and 2
     - slicer
   * - termination
     - 80 to 120 ohm
     - 83.1 ohm (range 83.1 to 114.9)
     - ff -40 C
     - term
   * - ctle_peaking_least, ctle_peaking_most
     - <= 2 dB, >= 6.5 dB
     - -0.22 dB, 10.36 dB
     - ss
     - ctle

The remaining rows (model_eye_agreement, dll_relock_slow, wake_full_rate, wake_half_rate, the logic rows, the flow rows and the stretch row ber_9db) have no bench yet. The idle power is not measured yet.

The lane at the three corners ran 199 symbols (398 bits, about 112 ns) each, with these settings chosen by the bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - CTLE code
     - Threshold codes (lower, middle, upper)
     - vctrl
     - Launch offset
     - Latency
     - Eye heights (lower, middle, upper)
   * - tt_27C_1v80
     - 5
     - 14, 32, 50
     - 0.809 V
     - 294 ps
     - 28 symbols
     - 95.0, 99.1, 96.4 mV
   * - ss_125C_1v71
     - 3
     - 15, 32, 49
     - 0.976 V
     - 426 ps
     - 27 symbols
     - 107.5, 109.9, 109.5 mV
   * - ff_n40C_1v89
     - 7
     - 14, 32, 50
     - 0.654 V
     - 160 ps
     - 28 symbols
     - 85.2, 87.1, 80.0 mV

The eye at the typical corner, folded on the sampling edges of the four phases over the 127 compared symbols, is shown below. The sampling edge sits about 100 ps before the centre of the open eye. The bench places it from a linear estimate of the front end and the clock delay of a separate DLL run, and does not yet account for the slicer's aperture, so the eye heights above are taken off-centre.

.. image:: img/eye_tt.png

9 Open Items
============

Every row that is not met, and every part of the requirements that is not built yet, stands in ``signoff/pending`` with its reason and best figure, and CI prints that list. The main open items are listed below.

- The DLL misses its phase-spacing limit at the typical corner (4.6 degrees against 4 at 500 MHz). The loop locks the tap-0 to tap-8 path 14 ps short of the period, against a 10 ps budget.
- The VCDL's long end misses both bands at the fast corner (2.07 ns against 2.2 ns at full rate, 3.90 ns against 4.4 ns at half rate), so the DLL cannot lock at 250 MHz there.
- Three of the 90 mismatch samples of the slicer leave the DAC's upper span under 180 mV (worst 158 mV), because their offset before trim reaches 60 mV.
- The logic, the link model, the relock bench, the DLL restart cases, the VCDL layout, the OpenROAD flow and the four planted faults are not built. The lane therefore runs with codes and a launch offset chosen by its own bench, and only at full rate.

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

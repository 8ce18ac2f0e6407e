===================================
PAM4 Receive Slice on SKY130
===================================

1 Design
========

The slice receives 2 GBd PAM4 (4 Gb/s) from a short package channel and delivers eight symbols (16 bits) at 250 MHz on d[15:0] with the forwarded clock clk250. It runs from one 1.8 V +-5% supply over -40 to 125 C. The logic (section 6) captures d[15:0], makes the last 1:2 to the 32-bit word at 125 MHz, checks PRBS7, trains the thresholds and the CTLE code, and runs the DLL restart, idle and wake.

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
     - 6-bit current DAC of unit cells, steered into the integration nodes as the clock passes a reference, so its current arrives with the tail current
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
     - 80 uA sources, switches, two op-amps, 2.2 pF MIM loop filter, 2.8 pF more at half rate, switched at its bottom plate
   * - clock_gen
     - tap1 tap2 tap3 tap4 clk0 clk90 clk180 clk270 vdd vss
     - pulse generators, SDC, NAND and NOR SR latches, interpolators, latched comparators
   * - phase_buf
     - in en out vdd vss
     - NAND gate and inverter taper per phase
   * - slip_detect
     - vctrl en slip vdd vss
     - window comparator flagging vctrl within 0.15 V of either rail, off with en low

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
     - threshold codes: phase p = 0 to 3, slicer s = u, m or l, bit b = 5 (MSB) to 0; the logic's ``thresholds[6k+5:6k]``, with k = 3p + s (s = 0 for l, 1 for m, 2 for u), drives th<p><s>5 to th<p><s>0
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
   * - slip
     - out
     - vctrl within 0.15 V of a rail (static level to the logic's control domain)

4 Output Word
=============

d[15:0] carries eight symbols as binary levels, two bits a symbol. Symbol j of the word (j = 0 the oldest) sits in d[2j+1:2j] as {b1, b0}, where b1 = t1 and b0 = t0 xor t1 xor t2 of that symbol's three slicers (t2 the upper). The levels 0 to 3 run from the lowest to the highest input. Within one 2 ns cycle the symbols sampled on ck0, ck90, ck180 and ck270 are consecutive in that order, and the older four symbols of a word are in d[7:0].

The PRBS7 pattern is Gray-mapped (bit pairs 00, 01, 11, 10 from the lowest level to the highest), so the logic must form the low data bit as b1 xor b0 before its checker and its word output. A model that drives the logic must drive the same binary levels.

d[15:0] changes on the falling edge of clk250, so the logic captures it on the rising edge with half a period of margin on either side.

5 Modes
=======

Full rate, half rate and idle are set by the logic. Idle stops the reference at the VCDL input (dll_en low), gates the charge pump, turns off the CTLE tail and the DAC currents and holds the phase clocks low (en low). The CTLE code and the twelve threshold codes are kept. ref_div keeps running, so the logic's control domain keeps its clock. The supply power in each mode is given in section 10.4.

The DLL is restarted the same way at power-up, at every rate change and on every wake. The line input is held low for longer than one line delay so the line is empty, preset pulls vctrl to the fast end of the selected band, and then dll_en releases the line and the PFD together. The PFD masks the first reference edge on its reference flop's reset, so it pairs reference edge n+1 with delayed edge n and the line locks to one period.

The following rules bind the logic and the system:

- A change of the rate bit is accepted only in idle. The reference must be stable at the new frequency before wake is requested, so the restart always sees the right period.
- Wake ends when a fixed settle count of wclk cycles expires, and the count covers the 400-cycle relock limit. Wake does not wait for error-free words, because the PRBS7 checker cannot judge live traffic.
- The data domain of the logic is held in reset while clk250 may glitch.

6 Logic
=======

The logic is the SystemVerilog module ``rx_logic`` (``rtl/``, one module a file) with two clock domains. The control domain runs on wclk (the reference divided by four in the always-on ref_div) and holds the registers, the DLL restart with its settle count, the slip dwell count and the training sequencer. The data domain runs on the forwarded clk250 and holds the capture of d[15:0] on the rising edge, the Gray low bit (b1 xor b0), the last 1:2 to word[31:0] at 125 MHz, the PRBS7 checker and a PRBS7 generator for the bench. The analog controls (ctle_code, the twelve threshold codes on thresholds[71:0], mapped to the pins as in section 3, analog_en, null_en, tx_idle, dll_en, dll_preset, rate) are registered levels that change only on a wclk edge.

The crossings between the domains are listed below. In the flow's constraints every path between wclk and clk250 is held to one period of its receiving clock without clock latency and has no hold check (section 6.3).

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Crossing
   * - slip
     - slip_detect
     - wclk
     - two-flop synchroniser
   * - rst_n
     - pad
     - wclk, clk250
     - asynchronous assert, release through two flops in each domain
   * - data-domain hold
     - wclk
     - clk250
     - asynchronous reset of the data domain during a restart and in idle, released through two clk250 flops
   * - checker lock
     - clk250
     - wclk
     - two-flop synchroniser
   * - error, decision and cycle counts
     - clk250
     - wclk
     - toggle request and acknowledge, count bus held between them

6.1 Registers
-------------

The registers are eight bits wide and read combinationally on reg_rdata for the address on reg_address. A write takes effect on the wclk edge at which reg_write is high. The register map is given below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - rw
     - 0 rate (1 full rate, 0 half rate), 1 idle, 2 train (write 1 starts training, reads 0)
     - 0x01
   * - 1
     - STATUS
     - ro
     - 0 trained, 1 cal_failed, 2 busy (training, or a restart and its settle count), 3 checker in lock, 4 wake_done, 5 rate_refused
     - 0x00
   * - 2
     - CAUSE
     - ro
     - 0 null out of range, 1 margin under three codes, 2 rail taken as an edge, 3 time-out, 7:4 step that timed out
     - 0x00
   * - 3
     - SLIPS
     - ro
     - DLL restarts caused by a slip, saturating at 255
     - 0x00
   * - 4
     - CODE
     - ro
     - 2:0 kept CTLE code
     - 0x04
   * - 5
     - MARGIN
     - ro
     - best margin in DAC codes, narrower side
     - 0x00
   * - 6
     - ERRORS
     - ro, a write clears
     - errored checker cycles since the last clear, saturating at 255
     - 0x00
   * - 7
     - SETTLE
     - rw
     - settle count of a restart in units of 8 wclk
     - 0x10

The rate bit is taken only by a CONTROL write made in idle that keeps idle set. Any other write that would change the rate is ignored and sets rate_refused, which stays set until the next CONTROL write in idle. A write of train in idle does not start training, and setting idle aborts a training without a flag. wake_done is high while the DLL runs and the settle count of its last restart has expired, and it falls at every restart and in idle. An errored checker cycle is a clk250 cycle (eight symbols) with at least one wrong bit, and ERRORS counts only while the checker is in lock.

6.2 Sequences
-------------

The DLL restart runs at power-up, on every wake and after every slip. Its steps are given below in wclk cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - analog_en
     - dll_en
     - dll_preset
     - Data domain
     - Length
   * - Line held empty
     - 1
     - 0
     - 0
     - reset
     - 2
   * - Preset of vctrl
     - 1
     - 0
     - 1
     - reset
     - 2
   * - Release and settle count
     - 1
     - 1
     - 0
     - running
     - 8 x SETTLE (128 at reset, which covers the 400-cycle relock limit)
   * - Running, wake_done high
     - 1
     - 1
     - 0
     - running
     - until idle or a slip
   * - Idle
     - 0
     - 0
     - 0
     - reset
     - until idle is cleared

The synchronised slip flag is counted only while dll_en and analog_en are high. The count clears whenever the flag is low, in idle and at every restart. When the flag has held for 8 consecutive wclk cycles the DLL is restarted, SLIPS is incremented and the settle count starts again. A slip during training makes the sequencer wait for the DLL and repeat the null of the current slicer, the first lock, or the eye search of the current CTLE code. Wake never waits for error-free words.

Training starts on a CONTROL write of train outside idle. Its steps are given below.

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs
     - Ends when
     - Time-out (wclk)
   * - Wait for the DLL
     -
     - wake_done
     - 4096
   * - Null each slicer i = 0 to 11
     - null_en and tx_idle high; the slicers of the phase below i at code 0, those above it at code 63; slicer i walked up from code 0
     - the majority of 64 decisions of slicer i reads 0; of that code and the one below, the one nearer an even split is its null (code 0 already reading 0, or code 63 still reading 1, is out of range)
     - 1024 a code
   * - First lock
     - null_en and tx_idle low; middle at its null, lower at null - 16, upper at null + 16
     - checker in lock, or else the next CTLE code is tried
     - 2048 a code
   * - For each CTLE code 0 to 7, lock
     - nominal thresholds
     - checker in lock, or else the code has no eye (margin 0)
     - 2048
   * - Walk the lower thresholds
     - the four lower thresholds moved together from nominal, up, then down
     - a step with an error, lost lock or a rail code (0 or 63), which is the edge
     - 1024 a step, 2048 a relock
   * - Centre the lower thresholds
     - halfway between the two edges
     - margin = distance to the nearer edge
     -
   * - Walk and centre the upper thresholds
     - as for the lower, with the lower centred
     -
     -
   * - Keep the best code
     - ctle_code and centred thresholds of the code with the widest narrower-side margin (on a tie, the code with more codes between its edges)
     - trained, or cal_failed with CAUSE
     -

Every walk step settles for 16 wclk and then counts 64 words (1024 symbols). A step passes when no error was counted and the checker stayed in lock. Training fails with cal_failed on a null out of range, a best margin under three codes, a rail edge on the kept code, or any time-out.

The PRBS7 checker takes the Gray bits in pairs, most significant first (x^7 + x^6 + 1, levels 00, 01, 11, 10 from the lowest). It seeds itself from the received bits and locks after four clk250 cycles (64 bits) that follow the recurrence with no run of more than six zeros. In lock it compares with its own sequence, and a cycle with a wrong bit, or with a zero bit that extends a run of zeros beyond six, is an errored cycle. It drops lock on 6 errored cycles in a window of 8.

6.3 Implementation Flow
-----------------------

The logic goes through the stock OpenROAD flow on sky130hd (``flow/bench.sh``, bench ``flow``) with two corners and a 5% derate, early and late. The product runs from 1.71 to 1.89 V and -40 to 125 C, and the kit has no Liberty at 125 C, so the slow corner takes ss at 100 C and 1.60 V and the fast corner ff at -40 C and 1.95 V, each past the product's supply range on its side. The constraints are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - wclk
     - 8 ns, uncertainty 0.25 ns setup and 0.05 ns hold
   * - clk250
     - 4 ns, uncertainty 0.15 ns setup and 0.05 ns hold
   * - d[15:0]
     - after the falling edge of clk250: at most the demux's latest edge at ss, at least its earliest at ff
   * - crossings between wclk and clk250
     - one period of the receiving clock without clock latency, no hold check
   * - rst_n, slip
     - one clk250 period without clock latency, no hold check
   * - register bus, outputs
     - 2 ns on wclk for the bus and the analog levels, 1 ns on clk250 for the word and the generator

The bench first runs the demux deck (``benches/demux.sp``) at ss_125C_1v71 and ff_n40C_1v89. The demux is clocked through the lane's phase drivers and buffers with their slicer and DAC loads, and each pin of the logic carries 20 fF. The delay runs from the falling edge of clk250 to each bit of d[15:0], over three words with every bit toggling. The delays are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earliest
     - Latest
   * - ss_125C_1v71
     - 0.421 ns
     - 0.461 ns
   * - ff_n40C_1v89
     - 0.243 ns
     - 0.261 ns

The latest edge lies well within the 1.4 ns that the capture behind its clock tree allows, so clk250 needs no delay at the demux. The flow figures below come from ``signoff sim signoff/lane.toml flow`` at 04:55 on 2026-12-23 (on commit 18ee13f with the checker's error term and the observe select registered, as committed next), which took 10.2 minutes and 20.2 CPU minutes on three cores beside a blocks run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - violations after detailed routing
     - 0
     - 0
   * - worst setup slack
     - +0.031 ns
     - +1.428 ns
   * - worst hold slack
     - +0.185 ns
     - +0.100 ns

Every flow row is met. The worst setup path at the slow corner runs on clk250 from the capture register of d[0] to the checker's clean flag. The checker's error term takes one cycle more than its clean flag (the error flag trails its word by two cycles), and the training's observe select leaves a wclk flop before it crosses to the data domain's ones count. Before those two registers the slow corner missed setup by 37 ps on the error term, and with the error term alone registered by 347 ps on the observe select's crossing (Design Failures, section 6).

7 Link Model
============

The link model (``model/``) is a symbol-by-symbol simulation in C++ around the Verilated ``rx_logic``. The input of slicer s on phase p at symbol n is

::

   y[n] = sum over k of x[n-k] * h_c(t0 + tau_p + k * UI) + v_n[n]

where x is the sent level (+-1, +-1/3), h_c the single-symbol response at CTLE code c, t0 the sampling offset, tau_p the delay of phase p with the slicer's aperture delay included, and v_n a seeded Gaussian noise. The slicer decides y[n] > theta_s(k) at its DAC code k, and inside its decision band a seeded coin decides. The three decisions of a phase are decoded as the transistors do and packed into d[15:0] in the order of section 4, and the logic is clocked at wclk and clk250 in the order of their edges. The model runs both rates, idle, wake and the DLL restart with the relock time of the relock bench, a slip event that raises the slip input after t_slip, and the null shunt.

Every parameter comes from a block run at the same corner, written into a parameter file with the source of each group. The parameters and their benches are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - h_c, at each code and both rates, and on the 9 dB channel
     - one transient a code, rate and channel of transmitter, channel, pads, termination and CTLE with the twelve slicers as an idle load
   * - h_c for the lane's training, full rate, 7 dB channel
     - one transient a code with the twelve slicers and their DACs clocked through four loaded phase buffers, ck0 crossing at the code's eye centre on the idle-load response less t_a
   * - noise sigma at the slicer inputs
     - one ``.noise`` run a code (transmitter, channel, termination and CTLE)
   * - theta(k), nominal, 64 codes
     - slicer curve: one ngspice session, slicer and DAC clocked by phase_buf with the lane's load of one phase, bisected with ``alter`` at codes 0, 8, 15, 16, 24, 31, 32, 40, 47, 48, 56 and 63 (both sides of each carry into 16, 32 and 48) and linear between them, within 2.1 mV of a bisection at every code at tt
   * - theta_s(k), mismatch sample of twelve slicers
     - one session with twelve slicers and DACs on four loaded phase buffers, the kit's mismatch on at a fixed seed, bisected at codes 0, 32 and 63, the nominal curve fitted through each slicer's points
   * - aperture delay t_a and decision band a_s
     - slicer curve session
   * - tau_p and jitter sigma
     - closed-loop DLL run from the settled vctrl at 50% duty, over the last 8 cycles, at each rate
   * - relock cycles at each rate
     - restart from the preset, cycles to a path within 1% of the period held for 16 cycles
   * - t_slip
     - the re-armed case: a line running at 1.5 T (or the band's long end where shorter, ff) at full rate with en low for one cycle, to the trip of the slip flag; the bench also prints the parked vctrl. The case trips at tt only; at ss and ff the loop returns to one period, and the run's length of 62 cycles stands in as a lower bound (``signoff/pending``, model_slip_time)

The lane's codes come from training on the model with the nominal curve, because the lane's slicers are nominal. The mismatch sample serves the runs that only the model makes: wake, the error-rate estimate and the logic bench's cases. The error-rate estimate on the 9 dB channel averages, over the 127 symbol positions of each phase and both sides of the nearest threshold, Q(margin / sigma) with sigma^2 = sigma_n^2 + (slope x sigma_j)^2. The devices of ngspice are silent in transient, so sigma_n comes from the ``.noise`` runs and sigma_j from the spread of the ck0 delay, and the estimate is printed with both and with the count of symbols the model simulated. It proves no error rate; it is an estimate.

8 Bench Channel and Transmitter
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

9 Lane Bench
============

The lane bench (``rxbench lane``, bench ``lane`` of ``signoff/lane.toml``) runs the whole transistor deck of the lane top at one corner, with the codes that the logic finds on the model at that corner:

1. The full-rate front-end responses at each CTLE code on the idle slicer load, the slicer curve with its aperture delay, and a closed-loop DLL run from the settled vctrl (ended once settled, 30 to 60 cycles, phase delays over the last 8) are simulated side by side.
2. Each code's response is simulated again with the twelve slicers and their DACs clocked through four loaded phase buffers, ck0 crossing at that code's eye centre on the idle-load response less the aperture delay. Clocked slicer inputs load the CTLE more than idle ones and move the pulse's peak about 80 ps later at tt, which a model on the idle load misses (Design Failures, section 4).
3. The model is built from them with the nominal slicer curve, and the Verilated logic trains on it (power-up, null of each slicer, eye-margin search over the eight CTLE codes). The training result is held to the project rows ``model_training_trained`` and ``model_training_margin`` (at least three codes). Where training fails, the lane deck is not run.
4. The lane takes the trained CTLE code, the twelve threshold codes and the launch offset, which puts the model's eye centre, aperture delay included, on the decision instant of phase 0. The launch offset stands in for the ring-oscillator CDR of a later release and is printed as ``sampling_offset_ps``.

The lane run then starts the DLL from the settled vctrl with the PFD released half a period after the start and the demux reset released at 1 ns. The transmitter launches its first symbol two reference periods in, since the clock generator passes no edge of the first reference pulse, and sends a known level sequence (3, 0, 3, 0, 0, 3, 3, 0), 16 lead-in symbols, 127 compared symbols and 32 symbols of run-on for the pipeline latency (24 symbols counted from the reset) plus one word. A longer latency leaves fewer than 127 symbols compared, so the ``prbs_count`` rows fail, and a first symbol without a clock edge of its own fails the bench. The received symbols are read from d[15:0] on each rising edge of clk250 after the reset. The latency is the one shift at which the known sequence appears, and every compared symbol is checked at that latency. The eye heights are read from the slicer input at the rising edges of ck0 to ck270 plus the aperture delay, over the compared symbols, and the energy from the supply current over the same symbols. The bench also prints, for each slicer, the distance from its threshold (the slicer curve at its code) to the nearest level sample above and below, the smallest of which is the project row ``threshold_margin`` (at least 20 mV), the position of the decision instant in the lane's own eye (``decision_offset_ui``), and ``model_eye_error_pct``, the largest error of the model's three eye heights against the transistor eye heights. A short run proves no low error rate, and ngspice's devices are silent in transient, so the bench prints the count of bits simulated with its figures.

10 Results
==========

All figures below come from the schematic netlists of the blocks, or from the model built on them at the same corner. The delay line is drawn (section 11), and since commit c2886d7 every bench that holds it simulates its extraction; the tables below are those of the runs on the schematic line, and the figures from the extracted layout are those of section 11 and those that name an extracted line. Each table names the run that made it. Runs made with ``signoff sim`` are single benches at one corner; the sign-off run is the one CI makes.

10.1 DLL Corrector
------------------

The duty and spacing errors of the four phases after lock are listed below, from the CI run of 02:33 on 2026-12-23 (commit 99fe65d, bench ``dll``, schematic, the line sized for its drawing, loop capacitor 2.2 pF with the 2.8 pF half-rate share). Each run starts the closed loop from the open-loop lock (at 30% and 70% duty from a coarser search), ends at the first pause from cycle 30 on (20 at 250 MHz) where the loop has settled (vctrl and the path offset each steady from one 10-cycle window to the next), at 60 (40) cycles at most, and measures the last 10 cycles. Three runs reached their last cycle unsettled, all at 250 MHz and cycle 40: ff at 30% and 50% and ss at 30% (``signoff/pending``, dll_loop_unsettled); their errors are read there. The run at 520 MHz and 50% (tt, rows dll_off_nominal_duty and dll_off_nominal_phase) settled at cycle 32 with 0.47% and 0.70 deg and a path offset of -1.6 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Duty in
     - Duty error
     - Phase error
     - Path offset
   * - tt_27C_1v80
     - 250 MHz
     - 30 / 50 / 70%
     - 0.27 / 0.33 / 0.19%
     - 0.79 / 0.58 / 0.08 deg
     - +1.2 / -0.9 / +0.4 ps
   * - tt_27C_1v80
     - 500 MHz
     - 30 / 50 / 70%
     - 0.56 / 0.41 / 0.56%
     - 1.00 / 0.46 / 0.71 deg
     - +0.1 / +2.3 / +0.3 ps
   * - ss_125C_1v71
     - 250 MHz
     - 30 / 50 / 70%
     - 0.16 / 0.25 / 0.17%
     - 0.49 / 0.32 / 0.40 deg
     - -3.5 / -3.6 / -3.0 ps
   * - ss_125C_1v71
     - 500 MHz
     - 30 / 50 / 70%
     - 0.36 / 0.36 / 0.34%
     - 1.20 / 0.82 / 1.03 deg
     - -7.4 / -4.3 / -6.5 ps
   * - ff_n40C_1v89
     - 250 MHz
     - 30 / 50 / 70%
     - 0.30 / 0.14 / 0.17%
     - 0.98 / 0.36 / 0.58 deg
     - -1.8 / -4.3 / +2.0 ps
   * - ff_n40C_1v89
     - 500 MHz
     - 30 / 50 / 70%
     - 0.23 / 0.34 / 0.36%
     - 0.80 / 1.26 / 0.64 deg
     - +0.4 / -0.6 / +0.8 ps

The path offset stays within 0.37% of the period at the sign-off corners (row dll_path_offset, at most 0.5%). At ff, 125 C, outside those rows, the 50% runs read -1.10% of the period at 500 MHz and -0.66% at 250 MHz (-21.9 and -26.3 ps), with 0.98% and 0.55% of duty error and 3.39 and 1.64 deg of spacing error on the schematic line: the pump's charge at the hand-over near the bottom of vctrl, where the loop sits at that corner (0.72 to 0.76 V), sets the loop about 1% short there (``signoff/pending``, dll_ff_hot and pump_hand_over_charge). On the extracted line, which every bench now simulates, the spacing error at ff, 125 C exceeds 4 deg: 4.58 deg at 500 MHz and 50% duty from the open-loop lock, with -1.49% of path offset and 1.55% of duty error, the loop still moving at its last cycle (bench ``dll`` in the CI run of 02:54 on 2026-12-24, commit 56eaab6, extracted line), and past 4 deg too at 50% after the logic's restart and at 30% from the open-loop lock. The spacing row binds at the sign-off corners, where it holds.

The loop gain a cycle is g = Icp Kd / C. The ``dll`` bench takes the delay slope Kd from its vctrl search (the chord across the lock, widened to at least 20 mV) and the pump's step a second of PFD error, Icp / C, from the DLL's own PFD and pump with their loop capacitor at the locked vctrl and rate, driven 50 ps early and 50 ps late from 500 ohm tap sources; the time constant is that of a first-order loop of that gain. At half rate the rate bit adds a 2.8 pF share to the 2.2 pF loop capacitor, because the half band's slope is two to three times the full band's; the 2.2 pF holds the full-rate gain under 0.25 at ff, -40 C, where the full band's slope is highest. The share's bottom plate is switched by an nfet to vss whose gate swings the full supply, and at full rate a pass gate ties it to vctrl, so the share holds no charge and its plate never falls below vss (design review, DR-51 and DR-67; after a rate change the plate's lowest point was -3.6 mV at ss -40 C, -5.0 mV at tt and -7.2 mV at ff 125 C). The figures below come from the same CI run (bench ``dll``, 50% duty, schematic), which holds them in the rows dll_loop_gain and its cold and hot twins (at most 0.25) and dll_time_constant and its twins (at most 30 cycles).

.. list-table::
   :header-rows: 1

   * - Corner, reference
     - Locked vctrl
     - Kd
     - Icp / C
     - g
     - Time constant
   * - tt_27C_1v80, 500 MHz
     - 0.876 V
     - 4.41 ns/V
     - 41.8 mV/ns
     - 0.184
     - 4.9 cycles
   * - tt_27C_1v80, 250 MHz
     - 0.811 V
     - 11.41 ns/V
     - 18.5 mV/ns
     - 0.211
     - 4.2 cycles
   * - ss_125C_1v71, 500 MHz
     - 0.983 V
     - 3.06 ns/V
     - 35.6 mV/ns
     - 0.109
     - 8.6 cycles
   * - ss_125C_1v71, 250 MHz
     - 0.862 V
     - 8.46 ns/V
     - 16.1 mV/ns
     - 0.136
     - 6.8 cycles
   * - ss_125C_1v71 at -40 C, 500 MHz
     - 1.015 V
     - 3.77 ns/V
     - 35.9 mV/ns
     - 0.136
     - 6.9 cycles
   * - ss_125C_1v71 at -40 C, 250 MHz
     - 0.950 V
     - 12.12 ns/V
     - 16.0 mV/ns
     - 0.194
     - 4.6 cycles
   * - ff_n40C_1v89, 500 MHz
     - 0.803 V
     - 4.96 ns/V
     - 42.0 mV/ns
     - 0.208
     - 4.3 cycles
   * - ff_n40C_1v89, 250 MHz
     - 0.763 V
     - 11.09 ns/V
     - 19.5 mV/ns
     - 0.216
     - 4.1 cycles
   * - ff_n40C_1v89 at 125 C, 500 MHz
     - 0.760 V
     - 3.72 ns/V
     - 42.5 mV/ns
     - 0.158
     - 5.8 cycles
   * - ff_n40C_1v89 at 125 C, 250 MHz
     - 0.723 V
     - 9.41 ns/V
     - 18.8 mV/ns
     - 0.177
     - 5.1 cycles

The VCDL bands, measured with an isolated edge at each end (same CI run, bench ``vcdl``, schematic, the line sized for its drawing with its wire estimates), are listed below with each band's long end in nominal periods and the line's supply current near lock at full rate (2 ns).

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Full rate, shortest / longest
     - Half rate, shortest / longest
     - Long ends in periods, full / half
     - Line current near lock
   * - tt, -40 C
     - 1.037 / 3.595 ns
     - 1.342 / 6.513 ns
     - 1.80 / 1.63
     - 0.67 mA
   * - tt, 125 C
     - 1.144 / 3.300 ns
     - 1.493 / 6.179 ns
     - 1.65 / 1.54
     - 0.76 mA
   * - ss, -40 C
     - 1.365 / 4.808 ns
     - 1.796 / 8.837 ns
     - 2.40 / 2.21
     - 0.64 mA
   * - ss, 125 C
     - 1.444 / 3.944 ns
     - 1.896 / 7.086 ns
     - 1.97 / 1.77
     - 0.69 mA
   * - ff, -40 C
     - 0.822 / 2.745 ns
     - 1.042 / 5.093 ns
     - 1.37 / 1.27
     - 0.72 mA
   * - ff, 125 C
     - 0.937 / 2.855 ns
     - 1.216 / 5.493 ns
     - 1.43 / 1.37
     - 0.91 mA

The restart cases (``dll_wake``, ``dll_restart``, ``dll_race`` and ``dll_rearm`` in the same CI run, schematic, decks without the slicer and DAC clock loads behind the phase buffers) gave the figures below. Each run ends once its case is decided: a relock once the path has held within 1% of the period for 16 cycles with the flag low, the re-armed case once the flag has held 32 cycles or the loop has run locked for 16 cycles after the event. The releases at the other six phases and the relocks at 30% and 70% duty at the corners' own temperatures are in the document "Robustness Sweeps" (every one locked, in 39 to 83 cycles).

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Figure
   * - relock from the preset after idle, 500 / 250 MHz, 50% duty
     - ss_125C_1v71
     - 83 / 59 reference cycles to a path within 1% of the period
   * - relock from the preset at 30% / 70% duty, 500 and 250 MHz
     - ss_125C_1v71 at -40 C
     - 61 / 61 and 46 / 47 cycles; the harmonic-lock detector's output stays low through every one (row harmonic_detect_relock)
   * - restart of a line running at 1.5 T (the band's long end, 1.40 T, at ff 125 C)
     - tt; ss at -40 C; ff at 125 C
     - locked in 51 cycles at 1.0009 T; in 61 cycles at 1.0030 T; not locked within 1%, 0.9908 T after 128 cycles (``signoff/pending``)
   * - rate change from half to full rate in idle
     - tt; ss at -40 C; ff at 125 C
     - locked in 54 cycles at 1.0009 T; in 63 cycles at 1.0029 T; not locked within 1%, 0.9887 T (``signoff/pending``)
   * - release of dll_en at phases 0 and 7 of 8 of a 70% reference, 500 MHz
     - tt; ss at -40 C; ff at 125 C
     - both locked in 51 cycles at 1.0000 and 1.0001 T; in 62 and 60 cycles at 1.0029 and 1.0032 T; neither locked within 1%, 0.9906 and 0.9902 T (``signoff/pending``)
   * - en low for one cycle on a line running at 1.5 T
     - tt_27C_1v80
     - slip; flag after 41.3 ns, vctrl parked 114 mV inside the window
   * - the same, on a line at the band's long end (1.40 T)
     - ff_n40C_1v89 at 125 C
     - slip; flag after 18.7 ns, vctrl parked 80 mV inside the window
   * - the same
     - ss_125C_1v71 at -40 C
     - the loop runs to two periods (1.985 T over the last 8 cycles, vctrl 0.772 V); the harmonic-lock detector raises the flag 33.3 ns after the re-enable and holds it, its filter 220 mV over its threshold (rows dll_rearm_cold_tripped and dll_rearm_cold_margin)

One lost or extra reference edge gives the loop one pump kick of g T, and the PFD pairs its edges again, so the loop either pulls back or, where the kick carries it far enough, runs to a rail and is flagged. The recovery cases (bench ``dll_recovery``, schematic, decks without the slicer and DAC clock loads) run a loop started from the vctrl of a one-period line, drop the reference pulse of cycle 8 or add one 40% of the low phase wide in the middle of that low phase, and end once the path has held within 1% of the period for 8 cycles with the flag low, or once the flag has held 32 cycles. A tripped case is run again with the control domain's restart at the first reference cycle after the dwell. The path is the delay from each tap 0 edge to the tap 4 edge it produced, with the pulses paired by count from the empty line, so a lock at two periods reads 2 T; the line swallows the short phases around an added pulse at some corners, and those tap 0 pulses are found by width. The excursion is the largest distance of that delay from one period after the event. CI holds ss at -40 C; the ff figures come from the robustness sweep (``make robustness`` on commit 01e908c).

.. list-table::
   :header-rows: 1

   * - Corner, rate
     - Case
     - Back within 1% of T
     - Excursion
     - Flag
     - Final delay
     - Run
   * - ss_125C_1v71 at -40 C, 500 MHz
     - dropped / added
     - in 19 / 25 cycles
     - 0.099 / 0.116 T
     - low / low
     - 0.9999 / 0.9978 T
     - CI run of 02:33
   * - ss_125C_1v71 at -40 C, 250 MHz
     - dropped / added
     - in 15 / 20 cycles
     - 0.185 / 0.193 T
     - low / low
     - 1.0027 / 0.9977 T
     - CI run of 02:33
   * - ff_n40C_1v89, 500 MHz
     - dropped / added
     - in 21 / 18 cycles
     - 0.142 / 0.210 T
     - low / low
     - 1.0002 / 0.9991 T
     - robustness sweep
   * - ff_n40C_1v89, 250 MHz
     - dropped / added
     - in 16 / 17 cycles
     - 0.163 / 0.212 T
     - low / low
     - 1.0016 / 0.9966 T
     - robustness sweep

Every case passes. A dropped pulse runs the path long, toward the harmonic-lock detector's 1.43 T, and an added pulse runs it short. In the CI run of 18:51 on 2026-12-22 (commit 54a7032, the earlier line, a 1.8 pF share behind a pass gate in vctrl's path, which was all but off at ss, -40 C) the dropped pulse at ss, 250 MHz had carried the path 0.433 T long, onto that threshold (design review, DR-51 and DR-52), and the added pulse at ff, 250 MHz had run the loop to the fast end of the band (0.723 T), tripped the flag and relocked after the restart; both now pull back without a flag.

The slip detector's trips and current (``slip_detect`` bench in the same CI run, the same figures as the runs of 03:04, 18:51 and 21:05 on 2026-12-22, schematic, vctrl ramped over 20 ms) are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip above vss
     - Trip below vdd
     - Current
   * - tt_27C_1v80
     - 0.1512 V
     - 0.1505 V
     - 14.7 uA
   * - ss_125C_1v71
     - 0.1435 V
     - 0.1430 V
     - 12.0 uA
   * - ff_n40C_1v89
     - 0.1586 V
     - 0.1580 V
     - 20.5 uA

The harmonic-lock detector (block ``harmonic_detect``) flags a line delay over about 1.43 periods: an SR latch set by tap 0 and reset by tap 1 on rising edges is high for D/4 of each period whatever the reference duty, and a two-pole RC filter feeds a comparator at 5/14 of the supply. Its flag is ORed with the window detector's into slip. Its bench (the line and its loads at 500 MHz, and at 250 MHz for the half-rate cases, each case 80 ns from the release and read over its last four periods) holds the flag low with the line at one period and at 1.25 periods at 30% and at 70% duty, and at 1.2 periods on the half band at 250 MHz, and high at 1.6 and 2 periods at 50% duty. The margin is the smallest distance of the filtered duty from the threshold over the eight cases; the static current is read once the detector's ready delay has settled, and the running current over the 500 MHz cases. CI holds the bench at ss, -40 C (CI run of 02:33); the other points come from the robustness sweep (``make robustness`` on commit 01e908c, document "Robustness Sweeps"). Every case is met at every point.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Static / running current
     - No flag at one period, 30 / 70%
     - No flag at 1.25 T, 30 / 70%
     - No flag at half rate, 30 / 70%
     - Flag at 1.6 / 2 T
     - Margin
   * - tt, -40 C
     - 12.7 / 147.0 uA
     - 0.997 / 1.004 T
     - 1.262 / 1.247 T
     - 1.230 / 1.218 T
     - 1.617 / 1.988 T
     - 61.1 mV
   * - tt, 125 C
     - 14.5 / 164.4 uA
     - 0.999 / 1.002 T
     - 1.267 / 1.238 T
     - 1.228 / 1.216 T
     - 1.635 / 2.018 T
     - 73.0 mV
   * - ss, -40 C (CI)
     - 6.4 / 129.5 uA
     - 0.997 / 1.005 T
     - 1.264 / 1.249 T
     - 1.213 / 1.206 T
     - 1.622 / 2.017 T
     - 46.2 mV
   * - ss, 125 C
     - 10.2 / 147.8 uA
     - 0.992 / 0.995 T
     - 1.259 / 1.241 T
     - 1.221 / 1.212 T
     - 1.618 / 2.030 T
     - 55.9 mV
   * - ff, -40 C
     - 18.9 / 156.8 uA
     - 1.007 / 1.010 T
     - 1.270 / 1.243 T
     - 1.227 / 1.215 T
     - 1.614 / 1.952 T
     - 65.2 mV
   * - ff, 125 C
     - 20.3 / 177.5 uA
     - 1.001 / 1.010 T
     - 1.272 / 1.237 T
     - 1.222 / 1.209 T
     - 1.629 / 2.022 T
     - 78.6 mV

The smallest margin is always that of the 1.6-period flag case. The VCDL bench prints each band's long end in nominal periods (table above): 2.40 periods at full rate and 2.21 at half rate at ss, -40 C, where a lock at two periods is reachable and the detector is what flags it.

10.2 Slicer and Threshold DAC
-----------------------------

The worst figures over the 30 mismatch samples at each corner (CI runs of 03:04 and 18:51 on 2026-12-22 and of 02:33 on 2026-12-23, the same as the runs of 21:05 and 23:31 but for the ss trim error, 4.125 mV against 4.12 mV in the run of 23:31, bench ``slicer`` on trtol=3, schematic, slicer clocked through phase_buf with the lane's load of one phase) are listed below. The sigma is that of the threshold at code 32. The aperture delay and decision band are nominal figures of the slicer curve (section 7).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - trim error
     - <= 12 mV
     - 4.88 mV
     - 4.13 mV
     - 4.57 mV
   * - error before trim (stretch)
     - 12 mV
     - 25.0 mV (sigma 11.5)
     - 25.7 mV (sigma 12.2)
     - 23.6 mV (sigma 11.1)
   * - DAC span above
     - >= 180 mV
     - 260.7 mV
     - 234.6 mV
     - 254.9 mV
   * - DAC span below
     - >= 180 mV
     - 249.1 mV
     - 231.8 mV
     - 243.3 mV
   * - clock-to-q, largest
     -
     - 423 ps
     - 520 ps
     - 368 ps
   * - slicer and DAC current
     -
     - 304 to 334 uA
     - 248 to 270 uA
     - 413 to 450 uA

The trim error is that of the code nearest each target. The training's null keeps the first code whose decisions read 0 unless the code below lies nearer an even split, so with no noise to split the counts it can leave up to one LSB.

The DAC span figures are those of this bench, whose inputs sit at 1.2 V at every corner. At ff the span falls short of 180 mV on both sides for some mismatch samples when the slicer's inputs sit at the CTLE's output common mode and its phase buffer carries the lane's load, so the span is not met at ff in the lane's conditions (``signoff/pending``, dac_span_in_situ).

The DAC's steered current, with the clock held high and nominal devices (bench ``thr_dac`` in the CI runs of 17:36 and 23:31, which gave the same figures, schematic), steps evenly to within 0.0002 LSB at every corner (project row ``dac_dnl``, at most 0.5 LSB). The slicer's threshold is less even: on the slicer curve at tt (the blocks bench's curve session, run by hand at that corner, schematic) code 32 reads 6.4 mV against 11.4 mV at code 31, about 1.5 LSB low, a step that comes with the clock edge (``signoff/pending``, dac_dynamic_step).

10.3 Lane, Model and Logic
--------------------------

The lane figures below come from the CI run of 02:33 on 2026-12-23 on a clean clone (commit 99fe65d, bench ``lane``, transistors, codes from training on the nominal model at each corner, with the front-end responses taken on clocked slicers, the line sized for its drawing on the schematic, loop capacitor 2.2 pF). Against the CI run of 18:51 on 2026-12-22 (the earlier line, 1.9 pF) the training at ff chose CTLE code 6 in place of 7, so the ff eyes rose by about 3 mV and the model's eye error there fell from 12.8 to 9.0%, and the transistor deck took 1.0, 0.9 and 1.6 CPU s a bit against 1.3, 1.2 and 2.0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - symbol errors over 127 compared symbols (366 bits simulated)
     - 0
     - 0
     - 0
   * - latency, counted from the reset at 1 ns
     - 24 symbols
     - 23 symbols
     - 20 symbols
   * - trained CTLE code, margin on the model
     - 5, 6 codes
     - 4, 7 codes
     - 6, 6 codes
   * - threshold codes of phase 0 (lower, middle, upper)
     - 16, 30, 44
     - 15, 30, 47
     - 17, 30, 44
   * - launch offset (stands in for the CDR)
     - 249 ps
     - 449 ps
     - 465 ps
   * - eye heights (lower, middle, upper)
     - 95.5, 96.9, 95.6 mV
     - 108.0, 106.0, 108.2 mV
     - 85.6, 85.5, 83.8 mV
   * - model's smallest eye height at the same codes
     - 102.8 mV
     - 113.0 mV
     - 89.8 mV
   * - model_eye_error_pct (limit 20%)
     - 7.9%
     - 7.0%
     - 9.0%
   * - smallest threshold margin (project row, at least 20 mV)
     - 40.0 mV
     - 49.4 mV
     - 37.9 mV
   * - decision instant from the centre of the lane's own eye
     - -0.017 UI
     - +0.089 UI
     - +0.154 UI
   * - aperture delay used
     - 35.5 ps
     - 47.8 ps
     - 8.1 ps
   * - energy
     - 4.58 pJ/bit
     - 3.76 pJ/bit
     - 5.88 pJ/bit
   * - transistor deck, CPU time a simulated bit
     - 1.0 s
     - 0.9 s
     - 1.6 s

The lane carries the data at all three corners, and the model's eyes agree with the lane's within 9.0%. The eyes at tt and at the slow corner (ss, 125 C, the smallest of the row eye_height_slow), folded on the decision instants of the four phases over the 127 compared symbols, are shown below.

.. image:: img/eye_tt.png

.. image:: img/eye_ss.png

The logic bench (``signoff sim signoff/lane.toml logic``, Verilated logic around the model on ``tests/cases/model_tt.params``) ran 13 cases with 0 failures and flagged the case where calibration cannot succeed. The cases are training at full and half rate, a null with unequal offsets on all twelve slicers, training on a noise-free model, idle wake on random data, a long idle with vctrl drifting into the slip window (no restart), a slip at wake, a slip during training, the rate bit written outside idle, a slicer offset beyond the DAC range, a silent far end, a far end that sticks at its lowest level after training (the checker must drop lock and count errors, since all-zero words satisfy the PRBS7 recurrence) and a closed eye. The Icarus reset test reads 0 unknown outputs.

Training on the idle-load model at tt (bench ``blocks`` in the CI run of 02:33 on 2026-12-23, commit 99fe65d) kept CTLE code 4 with 6 codes of margin in 29,726 word clocks. Its trace and the bathtub of the error-rate estimate are shown below; the eye above and both plots come from that run's folders (``make plots`` with ``EYE`` and ``BLOCKS`` set to them). The error-rate estimate reads 10^-144 at the best sampling offset of the 9 dB channel at tt, with 0.73 mV of noise and 6.0 ps of ck0 spread taken as jitter (10^-625 with 0.08 ps in the CI run of 18:51 on the earlier line).

.. image:: img/training_tt.png

.. image:: img/bathtub_tt.png

10.4 Power by Mode
------------------

The power bench (``rxbench power``, bench ``power`` of ``signoff/lane.toml``) runs the whole transistor deck of the lane top in each mode and takes the mean supply power over one whole word clock cycle. Every transistor block and the 20 uA reference current are included, and the logic is not. PRBS7 symbols come through the bench transmitter and the 7 dB channel from the first reference edge on, and the reference comes from its 50 ohm source. The DLL starts from the open-loop vctrl of its band (within 1% of the period) with the PFD released half a reference period in, so no ideal clock is used. Every corner takes CTLE code 5 and threshold codes 16, 30 and 44 (lower, middle and upper slicer of each phase), the codes that training keeps at tt. The DACs draw their whole current at any code and the CTLE code switches capacitors only, so the codes move the power only through the activity of the latches. No training is run, and the sampling instant is not placed at the eye centre.

The modes and their windows are listed below. Idle is entered as the logic enters it, with en and dll_en low together and every code kept. It leaves running the bias with its vcm divider, the reference receiver, ref_div (wclk) and the delay line's floor and replica bias at the held vctrl, while the data keeps arriving at the pads.

.. list-table::
   :header-rows: 1

   * - Mode
     - Reference
     - Deck
     - Window
   * - Full rate, 2 GBd
     - 500 MHz
     - full-rate deck, 32.1 ns
     - 8 to 16 ns, after four reference periods
   * - Idle
     - 500 MHz
     - the same deck, en and dll_en low at 16 ns
     - 24 to 32 ns, after four reference periods in idle
   * - Half rate, 1 GBd
     - 250 MHz
     - half-rate deck, 28.1 ns
     - 12 to 28 ns, after three reference periods

The slicer clocks start about two reference periods in. At full and half rate the power of each reference period then holds within 2% of its settled value (the same decks run to 48 ns at tt, ``signoff sim`` at 08:24 on 2026-12-23, schematic), and the two halves of each window agree within 1.4% at every corner. vctrl moves by at most 2.4 mV across a window. The idle power is still falling when its window ends, its second half lying 10.6 to 13.5% below its first, so the idle figures are upper bounds of the settled idle power.

The figures below come from ``signoff sim signoff/lane.toml power`` at 08:39 (tt), 08:44 (ss) and 08:47 (ff) on 2026-12-23, bench of commit cee662d, on the schematic netlists of every block with the schematic delay line. No figure here comes from an extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - full rate (project row power_full_typical, at most 21 mW at tt)
     - 18.23 mW
     - 15.12 mW
     - 23.60 mW
   * - half rate
     - 14.17 mW
     - 11.11 mW
     - 19.09 mW
   * - idle, upper bound
     - 0.456 mW
     - 0.418 mW
     - 0.523 mW
   * - half rate against full rate (project row power_half_share, at most 100%)
     - 77.7%
     - 73.5%
     - 80.9%
   * - idle against full rate (project row power_idle_share, at most 15%)
     - 2.50%
     - 2.76%
     - 2.22%
   * - open-loop vctrl, full and half band
     - 0.876, 0.811 V
     - 0.984, 0.863 V
     - 0.799, 0.763 V
   * - bench CPU time
     - 5.3 minutes
     - 5.1 minutes
     - 9.1 minutes

The full-rate power agrees within 0.6% with the energy of the lane bench (4.58, 3.76 and 5.88 pJ/bit at 4 Gb/s in the CI run of 02:33, section 10.3). It meets the 21 mW of the energy budget at tt, where the block budgets are given, and exceeds it at ff. Half rate saves only a fifth to a quarter of the full-rate power, because the CTLE tail, the DAC currents and the bias run at either rate. The row limits follow from the block budgets. Idle leaves on blocks that hold 1.7 mA of the 11.45 mA of all block budgets, so idle must stay under 15% of full rate. Half rate clocks every block at half the rate and runs the delay line at 1/2.2 of its full-rate current, so it must never draw more than full rate. The bench costs about 5 CPU minutes at tt and ss and 9 at ff, where the whole-lane deck takes about 7 CPU seconds a simulated nanosecond.

11 Delay Line Layout
====================

The delay line is drawn in Magic by ``layout/vcdl.tcl``, which places the kit's device generators for the netlist of ``blocks/vcdl.sp`` and wires them in the script (``make layout`` writes ``build/layout/vcdl.gds``; ``make layout-plot`` draws the figure below). The block measures 157.7 x 59.1 um (9,318 um2 by sign-off's count) and holds 232 transistors and the 160 um reference resistor. The head cell at the left holds the bias, its decoupling, the preset switch, the rate switches and the input inverters. The input stage, the eight delay stages and the end load follow in one row at equal pitch (8.855 um), so every stage output sees the same wire. Each stage is one compact cell of four rows: the starving PMOS, the switch, inverter and keeper PMOS, their NMOS partners facing them across a gap of 0.95 um, and the starving NMOS. In the gap each gate pair is joined on li1 and each drain pair on met1, and st, m and the stage output each leave their drain strap on one li1 link; the stage output runs to the next cell on met2 at the same height. Each keeper meets its switch on a short met2 jumper inside the signal row, each pair of starving devices turns its starved columns to each other and shares one drop, and the starved lanes keep 1 um from the supply lanes on either side, since wiring on ps and ns shortens the long ends. The tap or dummy buffer of each stage output stands beside the output inverter in the same cell, and the dummy on nin under the head's right end. The stand-in PFD and pulse-generator loads sit in a row below, under the real taps; the pitch is held to half the pulse-generator load and the well spacing. vctrl runs along the starving NMOS on its own track, with the other three NMOS bias tracks between it and the loads, and each tap line crosses the bias tracks over a met3 strip on vss. Every port is labelled on metal in the top cell (in, rate, vctrl and preset on met2 at the left, tap0 to tap4 on met4 at the bottom, vdd and vss on met4 straps at the right).

.. image:: img/vcdl_layout.png

The signoff run of 04:34 on 2026-12-23 (commit c3ef7ea, ``signoff/vcdl.toml``) found no DRC error in the kit's KLayout deck or in Magic's full rules, matched 233 devices and 11 ports in LVS, caught the layout fault (tap 2's stand-in load left out) in LVS, and extracted 707.6 fF of wiring capacitance (capacitance only). The table below gives the wiring of each node of a middle stage against the schematic's ``cw_*`` estimates (``signoff/pending``, vcdl_wire_estimates).

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted (fF)
     - Estimate (fF)
     - Largest part
   * - st
     - 1.35
     - 1.5
     - 0.38 to vdd
   * - m
     - 1.70
     - 1.5
     - 0.71 to vdd
   * - ps
     - 2.58
     - 1
     - 1.94 to vdd
   * - ns
     - 2.82
     - 1
     - 2.21 to vss
   * - stage output
     - 2.67
     - 2
     - 1.15 to vdd

The drawn bench (``benches/vcdl_drawn.sp``) drives the line alone with its real PFD and clock-generator loads. It reads the shortest full-rate delay on the clock, and both long ends as the band bench reads them, with one rising and one falling edge through an empty line at vctrl = 0.45 V. The extracted line holds the 1.8 ns of the row ``vcdl_full_rate_short_drawn`` at every corner and both temperature ends, with 0.34 ns to spare at ss, 125 C, as the table below shows. The first sizes had missed it by 1.5 ns (3.33 ns at ss, 125 C); the stages widened for a compact cell and three attempts on the wiring of the earlier channel cell brought it to 1.91 ns, and the compact stage cell to 1.44 ns (Design Failures, section 7).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, -40 C (ns)
     - Schematic, 125 C (ns)
     - Extracted, -40 C (ns)
     - Extracted, 125 C (ns)
   * - tt, 1.80 V
     - 1.037
     - 1.144
     - 1.049
     - 1.155
   * - ss, 1.71 V
     - 1.365
     - 1.444
     - 1.382
     - 1.458
   * - ff, 1.89 V
     - 0.822
     - 0.937
     - 0.831
     - 0.946

The extracted figures come from the drawn bench in the signoff run of 04:34 (commit c3ef7ea), the schematic figures from the ``vcdl`` bench of the lane configuration in the CI run of 02:33 (commit 99fe65d), which measures the shortest delay with an isolated edge and the tap loads of the lane (the drawn bench on the schematic read 1.26 ns at ss, 125 C, ``signoff sim`` at 00:46).

The long ends on the extraction are given in the next table, from the same run, against the rows ``vcdl_full_rate_long_drawn`` (at least 2.2 ns) and ``vcdl_half_rate_long_drawn`` (at least 4.4 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Full rate, -40 C (ns)
     - Full rate, 125 C (ns)
     - Half rate, -40 C (ns)
     - Half rate, 125 C (ns)
   * - tt, 1.80 V
     - 3.12
     - 2.81
     - 5.41
     - 5.00
   * - ss, 1.71 V
     - 4.31
     - 3.43
     - 7.70
     - 5.82
   * - ff, 1.89 V
     - 2.31
     - 2.40
     - 4.08
     - 4.45

The full-rate long end holds at every point, with 0.11 ns to spare at ff, -40 C. The half-rate long end misses by 0.32 ns at ff, -40 C and holds with 0.05 ns at ff, 125 C; on the schematic it reads 5.09 ns at ff, -40 C. The starved nodes ps and ns carry 2.6 and 2.8 fF against the schematic's 1 fF, and st shares its charge with them when the switch opens (Design Failures, section 7); the two attempts on that wiring raised the half-rate figure at ff, -40 C from 3.30 to 4.08 ns. The lane configuration's ``vcdl`` bench run on the extracted line (``signoff sim`` at 04:29 to 04:33, commit c3ef7ea) gives the same long ends to the picosecond and the half-rate short ends below, so its four band rows are met but for the half-rate long end at ff, -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Half rate short, -40 C (ns)
     - Half rate short, 125 C (ns)
   * - tt, 1.80 V
     - 1.331
     - 1.469
   * - ss, 1.71 V
     - 1.787
     - 1.871
   * - ff, 1.89 V
     - 1.031
     - 1.195

Two changes then made the drawn line meet its band (Design Failures, section 7). The floor devices and their replica were narrowed from 1.2 to 1.1 um, and the bias decoupling on vbf and vbp was raised from about 130 fF to about 1 pF (three 8 by 5 um devices on each), because the stages' coupling into those nodes had spread the tap spacings at half rate. The block now measures 172.3 x 59.1 um (10,179 um2) with 749 fF of extracted wiring, and its drawn bench reads 1.47 ns at ss, 125 C for the short end and 2.47 and 4.55 ns at ff, -40 C for the full-rate and half-rate long ends (signoff run of ``signoff/vcdl.toml`` at 09:58, commit c2886d7, extracted layout). The schematic carries no wire estimates any more, the lane configuration gives the vcdl its layout key, and every bench that holds the line simulates its extraction.

The table below gives the DLL and lane figures before extraction (CI run of 07:23, commit 422cd73, schematic with wire estimates and the 1.2 um floor) and after it (``signoff sim`` of single benches from 10:15 to 11:50, commits c2886d7 and 49fcf83, extracted line). The CI run of 02:54 on 2026-12-24 (commit 56eaab6) is the first whole run on the extracted line; its figures are not yet carried into this table but for the spacing error at ff, 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - DLL duty error, worst of 18 runs
     - 0.56%
     - 0.93% (ss, -40 C, 500 MHz; 0.73% at the sign-off corners)
   * - DLL phase-spacing error, worst
     - 1.26 deg
     - 1.71 deg (ss, 500 MHz)
   * - DLL path offset, worst at the sign-off corners
     - 0.37%
     - -0.45% (ss, 500 MHz, 30% duty)
   * - Loop gain, ss -40 C, half rate
     - 0.194
     - 0.216
   * - Lane symbol errors, tt, ss and ff
     - 0 of 127
     - 0 of 127
   * - Smallest eye height, tt / ss / ff
     - 95.5 / 106.0 / 83.8 mV
     - 95.3 / 106.4 / 81.5 mV
   * - Energy, tt
     - 4.58 pJ/bit
     - 4.64 pJ/bit
   * - Restart of a running line, ff 125 C
     - 0.9908 periods
     - 0.9865 periods (pending)
   * - DLL phase-spacing error, ff 125 C, 500 MHz, outside the rows
     - 3.39 deg
     - 4.58 deg (dll_ff_hot)

The lane figure at ff comes from the run of 09:49 (commit 4c333b4 with the model's circular phase mean, 1 um floor), the others from commit c2886d7. The spacing errors at ff, 125 C are those of section 10.1: on the schematic from ``signoff sim`` at 02:07 (commit c3118cb), extracted from the CI run of 02:54 on 2026-12-24 (commit 56eaab6). The restart and release rows at ff, 125 C stay in ``signoff/pending``: the loop there locks about 1.4% of the period short, the pump's charge at the hand-over near the bottom of vctrl.

12 Crossed Corners
==================

Each block's shortest bench was run once, outside CI, at five corners that cross process, supply, temperature and the resistor and capacitor corners within the specified ranges (``make crossed CROSSED_JOBS=8`` on commit 0b491e9, configuration ``sweeps/crossed.toml``, schematic). The results and the causes of each miss are in the document "PAM4 Receive Slice: Crossed Corners". The termination, CTLE, clock generator, threshold DAC, slip detector and VCDL bands hold their limits at every crossed corner, and the DLL meets its duty and spacing limits at all five. The PFD and pump offset reads +13.3 ps at ff, 125 C and 1.71 V against its 10 ps budget, and the DLL path ends 10.0 ps short there with the loop still moving. The nominal slicer meets its trim and span limits wherever it was measured (span at least 217.3 mV, at ss, -40 C, 1.71 V), with clock to q of 392 to 507 ps; at ff, 27 C with high resistors and capacitors a step to 5 mV past the threshold does not flip its decision after a low one (10 mV does, by hand), so that run gave no figures. These stand in ``signoff/pending``.

13 Open Items
=============

Every row that is not met, and every part of the requirements that is not built yet, stands in ``signoff/pending`` with its reason and best figure, and CI prints that list. The main open items are listed below.

- At ss, -40 C and 1.71 V the full band reaches 2.40 periods, so a lock at two periods is reachable there; the harmonic-lock detector flags it (the re-armed line at ss, -40 C trips it) and holds its flag low through every relock from the preset at 30% and 70% duty. The recovery cases after one dropped or added reference pulse pass at ss and ff at -40 C at both rates; the runt edge and the 125 C end have no case yet.
- At ff, 125 C the loop locks about 1.4% of the period short on the extracted line, the pump's charge at the hand-over near the bottom of vctrl, so the restart of a running line, the restart after a rate change and the two releases nearest the reference edge do not hold within 1% there (0.9858 to 0.9865 periods in the CI run of 02:54 on 2026-12-24, commit 56eaab6, extracted line). The pump's switches are not yet sized for equal charge at that end of vctrl.
- The slicer's offset before trim is near 11.5 mV sigma against the 8 mV designed for, and its clock-to-q delay (520 ps at ss in the CI run of 23:31 on 2026-12-22, schematic) exceeds the 350 ps of the timing budget. Its threshold at code 32 lies about 1.5 LSB below code 31 at tt (section 10.2).
- A whole CI run took 61.6 minutes and 448 CPU minutes on 8 cores (CI run of 02:54 on 2026-12-24, commit 56eaab6, with the extracted line and the power bench), within the 450 CPU minutes and 65 minutes of architecture section 8 but over 400 CPU minutes, and a two-core machine would need about 225 minutes. Every bench simulates what it judges, with no result shared between benches; the CPU minutes by bench are in the README.
- The drawn delay line passes DRC and LVS, its layout fault is caught, its band rows are met on the extraction, and every bench that holds the line simulates its extraction (section 11), in CI too since the run of 02:54 on 2026-12-24 (commit 56eaab6).
- The logic passes the stock flow at both corners with 31 ps of setup slack at the slow corner (section 6.3), and its fault (the checker's zero-run rule left out) is caught.

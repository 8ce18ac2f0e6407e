====================================
PAM4 Receive Slice: Design Failures
====================================

Each failure met while the blocks and benches were brought up is kept here with its cause and its fix. They are grouped by block.

1 Front End
===========

CTLE tails mirrored from vbn
   A fixed tail current through the poly loads put the output common mode at 1.054 V at the slow corner and 1.362 V at the fast corner, outside the slicer's 1.1 to 1.3 V. The tails now mirror a gate set by a replica of one CTLE half and an error amplifier, so the tail current is (vdd - vcm)/RL and the output common mode follows vcm.

Replica mismatch
   One narrow replica device against wide main devices missed the output common mode by up to 18 mV, because the kit's threshold shift depends on each device's width. The main devices are now m=32 copies of the replica cell.

Error amplifier loads too small
   Loads of 2 um held the amplifier output near 0.48 V and left 11 to 21 mV of offset. They were widened to 10 um and the driver to 35 um.

Input pair too narrow
   A 16 um pair needed 0.97 V of Vgs at 1 mA and pushed the tails into triode. The pair is 128 um wide.

Low-frequency gain too high
   The tails' output conductance in parallel with Rs lifted the low-frequency gain to 0.53. Rs was raised to 3.3 kohm and the tails keep l >= 0.25 with headroom.

Peaking at code 0
   About 100 fF of drain junction capacitance a side on single-finger tails gave 2 to 3 dB of peaking at code 0 at the slow corner. Two-finger tails with a shared drain and a narrower tail removed it.

Expansion at the slow corner
   The outer level grew to about 200 mV because the low-side tail left saturation. The wider pair runs at a lower Vgs and fixed it.

Null switch
   An nfet-only switch barely conducts at a 1.2 V common mode, and a 4/8 um transmission gate measured 0.94 kohm. The transmission gate is 20/60 um (about 150 ohm).

Coupling capacitors charged to the first level
   A transient source that started at an outer level charged the 100 nF coupling capacitors to it, and the whole pattern came out offset. Sources now start at the idle level.

2 Clock Generator
=================

Comparator polarity
   The latched comparator was first wired with its true output driven from the complement, which would have inverted clk0. The netlist was corrected before the first run.

Phase buffer edges
   A final nfet of 5 um gave a 74 ps edge at the slow corner. The taper is 1.2/3/8.5 um and gives 57 ps.

Spacing error from mismatch
   At the first sizing (0.71 mA) mismatch gave 1.09 degrees rms and 2.5 degrees worst spacing error, over the 2 degrees allotted to the clock generator. Doubling the widths of the timing path (1.28 mA) brought it to 0.57 degrees rms and 1.35 degrees worst.

3 DLL
=====

The first three findings below explained the open DLL rows of the first lane. Their fixes are in the blocks, and the DLL rows were rerun on them.

Unequal tap loads
   Inside the VCDL only tap 0 to tap 3 carried the stand-in loads, while outside tap 0 drives only the PFD's reference input and tap 4 drives the PFD's feedback input and a pulse generator. The tap 0 buffer was 21 ps faster than the others and the PFD's reference inverter 10 ps faster than its feedback inverter, which gave the 25 ps long ck0-to-ck90 spacing and the path offset of -12 to -21 ps. Fix: dummies of a PFD input on tap 1 to tap 3 and of a pulse generator on tap 0, so all five tap buffers see one load.

Short pulses swallowed at half rate
   At 250 MHz with 30% or 70% duty the slow node inside each starved stage was still moving when a short pulse ended, so each stage shortened the pulse and the line lost feedback edges, and the loop ran vctrl to the rail. Fix: two minimum transistors gated by the stage's inner node tie the starved side's source node to its rail once the stage has switched.

Line gate cut a short pulse
   ref_buf gated refclk with en directly. When en rose while refclk was high, a pulse of 0.2 T entered the line, armed the PFD's first-edge mask and was then partly swallowed. Fix: en passes through a latch that is transparent only while refclk is low, so the line opens and closes between pulses.

Band-switched bias nodes rippled
   vctrlb, vbfb and vbpb were fed through minimum pass gates with no capacitance and rippled 22 to 23 mV near lock at tt 125 C, against 7 mV on vbf and vbp, and the inner tap spacings spread by 4.3 ps. MOS capacitors of about 200 to 250 fF on each node and pass gates of 1.5/3 um brought the ripple to 2.3 to 5.1 mV and the spread to 1.6 ps (``vcdl`` bench).

VCDL bench loads could not see unequal taps
   The band bench loaded every tap with two minimum inverters, so a tap buffer with a lighter real load looked the same as the others. The bench now loads the taps with the real PFD and clock generator, and the block's dummies supply the inputs that those leave out.

Open-loop edges scattered at the slow end of the half band
   On a 20 ps step, single line edges near 4 ns scattered by 4 to 10 ps, so no two successive edges agreed within 1 ps and the search at ff 250 MHz never settled. The open-loop line decks use a 5 ps step, on which the edges agree to 0.1 ps. The closed-loop runs keep 20 ps (see the step check below).

Search accepted a line still filling
   Edges 2 and 3 agreed at 3988 ps while the line was still filling, and it settled at 4003 ps. Agreement is now counted from edge 4.

Chord search overshot at the slow corner
   The straight-line step of the vctrl search overshot to 1979 ps after three decks at ss, and a grid point far from lock (0.7 V at ss, 500 MHz) never settled. The search now interpolates quadratically inside its bracket with bisection as a fallback, and a point that does not settle only narrows the bracket.

Step check of the DLL runs
   The same closed-loop deck at tt, 500 MHz and 50% duty was run with a 20 ps and a 10 ps largest step. The four spacings moved by -0.27, +0.14, -0.25 and +0.31 degrees and the four duties by +0.02, -0.01, +0.06 and +0.03%, inside the 0.5 degree and 0.2% allowed, so the closed-loop runs keep the 20 ps step.

Single lost or extra edges do not slip the loop
   The slip cases ask for a trip after one reference pulse is dropped or added, at ss and ff and both rates. Three stimuli were tried, on copies of the ``dll_slip`` decks of the CI run of 06:30 run by hand (schematic, 70 cycles each). First, a whole pulse dropped or added, the bench's own cases: both taps see the same pulse, the pump takes one kick and the loop relocks (vctrl back to 1.057 V at ss 500 MHz), except for the added pulse at ff 250 MHz, which slips and trips in 42.9 ns. Second, a runt of 270 ps that tap 0 passes and the line swallows, so that the PFD sees a tap 0 edge with no tap 4 twin (added) or loses one tap 4 edge (pulse shrunk to the runt): at ss 500 MHz vctrl kicked to 1.082 and 1.150 V and came back to 1.057 V, at ff 500 MHz to 0.803 and 0.898 V (0.931 V for a 340 ps runt) and back to 0.770 V; at 250 MHz and for 200 ps runts the runt died before tap 0, which made the dropped case a whole dropped pulse again. Third, the 270 ps runt eight cycles after a release from the preset, while the loop still relocks: the fast line carried the runt to tap 4, and the loop locked at one period at ss and ff 500 MHz. None of them held the flag for its dwell: the longest it stayed high after the event was the top-window stretch of the relock from the preset (30 ns at ss).

   The cause lies in the PFD. Its flip-flops hold one state at most, so a second edge on an input that is already set is ignored, and near lock the tap 0 and tap 4 edges arrive together and clear the detector. One lost or extra edge therefore costs one pump pulse of at most one period (80 uA for 2 ns on 1.5 pF, 107 mV at 500 MHz), after which the edges pair as before. The pairing stays wrong only if that kick moves the delay more than half a period from T, which happens where the line's gain is highest (ff, 250 MHz). Making one edge slip the loop everywhere would take a weaker loop (a larger pump or a smaller filter capacitor), so the four rows stay unmet and listed, with these attempts as their records. The recovery that the rows guard is exercised by the one-cycle en dip on a line at 1.5 periods (``dll_restart``), which trips in 22.4 ns with vctrl parked 122 mV inside the window.

Slip detector headroom and bias
   The high comparator first used an n pair under a p mirror, which sat in triode because the p thresholds are near 1 V, so it tripped 0.36 V below vdd. Source followers ahead of the pair fixed it. The first bias put a p diode and an n diode in series with the resistor, leaving 0.08 V across it (0.3 uA); the resistor now feeds an n diode and the p bias is mirrored from it.

Slip flag at enable
   With vctrl mid-range the flag rises for about 18 ns some 24 ns after en rises (ss), because the low side's second stage comes up before its first. The 8-wclk dwell of the logic hides it. Holding the first-stage output high with en low removed it but raised the current with en low to 2 to 7 uA and stalled the ff transient, so it was reverted. It stays as a known behaviour.

Open-loop decks too costly for sign-off
   With every open-loop deck on a 5 ps step and 17 reference periods long, one DLL run spent 20 to 35 minutes in its search under the load of a sign-off run, and the eighteen DLL runs alone outgrew the CI time. The half-band decks now run on a 10 ps step and the full-band decks on 20 ps, each at most nine edges long, and the half-rate relock runs last 60 cycles. A DLL run at ss, 500 MHz and 50% then read 0.35% duty error and 0.82 degrees, and the half-band search at tt settled in five decks.

Slip-case search lost its edges at ss
   The slip cases set vctrl for a line at one period with an open-loop search that drove the line with a 2 ns reference at both rates. At ss and 250 MHz the search starts at the half band's slow end (vctrl 0.45 V), where 1 ns pulses die inside the line, so no edge reached tap 4 and the bench stopped. The reference now runs at the band's own rate.

Restart and release runs too short
   With the line's present bias the restart of a running line took 47 cycles to lock at tt and the rate-change case 49, so the 64-cycle runs left no room for the 16-cycle hold; the eight releases locked within 48. The restart runs last 80 cycles and the release sweep 72.

Re-armed mask does not slip at ss
   The model's slip time comes from a running line whose en falls for one cycle, so the mask re-arms with edges in the line. In the blocks bench that line runs at one period, and it does not slip within 62 cycles at ss or at tt, so the blocks bench stopped at ss before the model ran. It now takes the run's length as the slip time, a lower bound, and prints whether the case tripped. The same dip on a line at 1.5 periods slips and trips in 22.4 ns at tt (dll_restart).

Settle test held to the static path offset
   The closed loop counted as settled once the mean vctrl of the measured cycles lay within 1 mV of the mean over as many cycles before them and the path offset within 0.1% of the period (2 ps). The static offset at ss and 500 MHz is -5 to -7.6 ps, so those runs never settled and always ran their 60 cycles. The offset is now a printed figure of its own and takes no part in the test.

   On the mean test alone the run at ss, 500 MHz and 70% duty then ended at cycle 34 with 1.78 degrees of spacing error and -12.3 ps of path offset, against 1.11 degrees and -7.6 ps after 60 cycles on commit 69818e3. vctrl there peaks near cycle 19 and then falls by 0.1 to 0.2 mV a cycle, so the means of the two windows either side of the peak agreed while vctrl still fell 1.5 mV across the measured window. The test therefore also holds vctrl within 1 mV from the start to the end of the measured window. The same case then settled at cycle 52 with 0.38% duty error, 1.23 degrees and -8.3 ps (``signoff sim`` at ss on commit 89cea47, schematic), within the bench's resolution of the 60-cycle run.

Settle test and a creeping path offset
   The DLL runs end at the first pause where the loop has settled. Judged on vctrl alone (its window means within 1 mV and its change across the measured window within 1 mV), the ss, 500 MHz, 50% run of the CI run of 21:05 (commit af0498b) ended at cycle 34 with 1.88 deg, 0.50% and a path offset of -12.3 ps, while the run of 12:14 had read 0.83 deg, 0.35% and -5.0 ps at cycle 60. vctrl moved less than 1 mV there, but the path offset still crept by about 0.3 ps a cycle. The test now also holds the path offset of the measured cycles within 0.5 ps of that of as many cycles before, which is still a test of drift, never of the static offset. Single runs of the ``dll`` bench (``signoff sim`` on the schematic, commit af0498b with this test) gave the figures below.

   .. list-table::
      :header-rows: 1

      * - Case
        - Cycles
        - Duty error
        - Phase error
        - Path offset, its change over 10 cycles
      * - ss, 500 MHz, 30%
        - 58
        - 0.35%
        - 1.04 deg
        - -7.4 ps, +0.4 ps
      * - ss, 500 MHz, 50%
        - 60, not settled
        - 0.35%
        - 0.83 deg
        - -5.0 ps, +3.7 ps
      * - ss, 500 MHz, 70%
        - 60, not settled
        - 0.37%
        - 1.11 deg
        - -7.6 ps, +1.0 ps
      * - tt, 500 MHz, 50%
        - 42
        - 0.47%
        - 0.61 deg
        - -0.9 ps, +0.1 ps
      * - tt, 520 MHz, 50%
        - 54
        - 0.41%
        - 0.51 deg
        - -2.3 ps, +0.2 ps

   The ss runs read the figures of the run of 12:14 again. At ss and 500 MHz the path offset still moves at cycle 60 (``signoff/pending``, dll_loop_unsettled). In the whole CI runs of 01:19 (commit 0c785ce) and 03:04 (commit cbc149a) the ss, 500 MHz runs read 0.35, 0.35 and 0.37% and 1.04, 0.83 and 1.11 deg, as the single runs did. Two more runs reached their last cycle unsettled there: tt, 500 MHz, 70% (path offset moving by 1.5 ps) and ff, 250 MHz, 30% (vctrl by 2.2 mV across the last window). The training DLL run of the lane and blocks benches now runs longer too, so the spread of ck0 over its last 8 cycles, which the 9 dB estimate takes as jitter, fell from 3.6 to 1.8 ps at tt (section 4, "Regression run against its budget").

Loop gain five times higher at half rate
   With one pump current (80 uA) and one loop capacitor (1.5 pF) the loop gain a cycle, g = Icp Kd / C, was 0.097 at ss, 500 MHz (delay slope 1.75 ns/V) and 0.39 to 0.44 at 250 MHz (7.7 ns/V at ss, 8.4 ns/V at ff -40 C). The line delays the pump's correction by about a cycle, so at half rate vctrl rang: after the release at ss, 250 MHz it swung from -2.4 mV to +4.3 mV about the lock over ten cycles (``dll`` bench, signoff sim at 06:12, schematic). Fix: the rate bit switches a second MIM capacitor onto vctrl at half rate through a 4/8 um transmission gate, which keeps the pump's switch charge at the same share of the period. With 1.8 pF (2.2 times the capacitance in all) g fell to 0.20 at ss, 250 MHz but read 0.2515 at ff -40 C, 250 MHz (signoff sim at 07:18), so the share is 2.2 pF (2.5 times).

Loop gain over its row at full rate, ff -40 C
   With the 1.5 pF loop capacitor at full rate the whole CI run of commit 29c60d1 read g = 0.285 at ff -40 C, 500 MHz against the row's 0.25; the full band's slope there is 4.4 ns/V at vctrl 0.77 V, where the starved stages sit near their threshold, against 1.75 ns/V at ss. Fix: the main capacitor grew to 1.9 pF (30.5 um square) and the half-rate share fell to 1.8 pF, so the half-rate total stays at 3.7 pF. Single runs of the ``dll`` bench (signoff sim, schematic, 50% duty) then read 0.226 at ff -40 C, 500 MHz, 0.225 at ff -40 C, 250 MHz and 0.075 at ss, 500 MHz (time constant 12.8 cycles). The slower full-rate loop needs more cycles to relock from the preset: at ss, 500 MHz the ``dll_wake`` run reached 0.989 periods at its last cycle of 96, so the full-rate relock, restart and release runs now last at most 128 cycles; they still end once locked and held.

Loop gain read from a kick of vctrl
   The DLL bench first read the loop gain from the loop's answer to a charge kick on vctrl, half a cycle after the settled window. The answer was not that of a first-order loop: the line's bias follows vctrl over several cycles, and the pump's trim amplifier moves the up current after a step of vctrl, so at ss, 500 MHz the PFD error grew from -9 to -14 ps over five cycles while vctrl moved by less than 0.5 mV a cycle, and the fitted gain came out at 0.018 against the 0.093 of the pump and slope (signoff sim at 07:02). The bench now takes g as its definition gives it: the pump's vctrl step a second of PFD error, from the DLL's own PFD and pump with their loop capacitor, driven 50 ps early and 50 ps late at the locked vctrl and rate, times the line's delay slope from the vctrl search.

Re-armed line at ss, -40 C held by the other detector
   The row dll_rearm_cold_margin read vctrl's depth inside the 0.15 V rail window, as the tt case does. With the harmonic-lock detector in the DLL the re-armed line at ss, -40 C still runs to two periods (1.97 periods over the last 8 cycles, vctrl parked at 0.776 V, 626 mV outside the window), but the flag now rises 33.2 ns after the re-enable and holds, raised by the harmonic detector. The row now reads the deeper of the two detectors' margins, vctrl inside the window or the harmonic detector's filter over its threshold: 220 mV there (``dll_rearm``, signoff sim at 17:14, schematic). The row's limit of 50 mV is unchanged.

Delay line sized for its drawing, first schematic trials
   The drawn line's stage nodes carry 4 to 10 fF of wire, so the stage is to grow for a compact cell (design review, DR-36). Two trials on the schematic, by the ``vcdl`` bench at each sign-off corner and both temperature ends (``signoff sim`` at 20:15 and 20:20, on a copy of the tree, not committed): with the starved devices and their switches twice as wide and the static inverters 2.5 times, the floor devices kept, the short ends fell (full band 0.95 to 1.07 ns at tt) but the long ends rose past the bench's window at ss (3.86 to 3.88 ns at ff, 1.94 periods, against 2.50 ns), since the floor current no longer holds the larger load. With the floor devices also 1.6 times as wide the full band ran 1.25 to 4.94 ns at ss, 0.95 to 3.71 ns at tt and 0.75 to 2.92 ns at ff, and the half band 1.68 to 9.40, 1.25 to 7.02 and 0.97 to 5.91 ns: every band row met on the schematic, with 0.47 ns of room at the full band's short end (ss, 125 C) for the drawn wiring, and the long end at ss, -40 C at 2.47 periods, so a lock at two periods stays reachable there and the harmonic-lock detector still has to flag it. The bias replica (xmrf) was not scaled with the floor, the DLL, wake and lane figures were not run on these sizes, and the drawn line and its LVS schematic follow the committed sizes, so the product keeps them (``signoff/pending``, vcdl_drawn_sizes).

Loop gain over its row with the line sized for its drawing
   The stage is now sized for a compact drawn cell: the starved devices and their switches twice as wide, the static inverters 2.5 times, the floor devices and the bias replica 1.6 times, and 1 to 2 fF of wire on each stage node. Every band row holds at tt, ss and ff at both temperature ends, the full band's short end at 1.44 ns at ss, 125 C (``vcdl`` bench, signoff sim at 23:49 to 23:57, schematic). The full band's delay slope at lock rose with it, from 4.4 to 4.96 ns/V at ff, -40 C, 500 MHz, and from 1.75 to 3.06 ns/V at ss, 125 C, so the loop gain reads 0.2503 at ff, -40 C against the row's 0.25 (0.236 before) and 0.132 at ss (``dll`` bench, signoff sim at 00:05 and 23:59, schematic). The ff run also ended its 60 cycles unsettled, with the path offset still moving by 4.7 ps between windows. The likely cause is that the floor grew less than the starved devices, so the vctrl-driven share of the stage current near lock is larger. More floor current would lower the slope at lock but also shorten the half band's long end, which reads 5.09 ns at ff, -40 C against the row's 4.4 ns, so the loop capacitor grew from 1.9 to 2.2 pF instead: the loop gain at ff, -40 C, 500 MHz then reads 0.215 with the loop settled at cycle 38, and the relock from the preset at ss, 500 MHz takes 81 cycles (``dll`` and ``dll_wake``, signoff sim at 00:25, schematic).

Harmonic detector's static current read during its start-up
   The ``harmonic_detect`` bench read the detector's static current 20 to 30 ns after en rose, while the node of its ready delay (about 400 kohm into 130 fF, some 50 ns) still passed through the threshold of the minimum inverter behind it; that crowbar current gave 62.7 uA at ff, 125 C against the row's 50 uA. Once the delay has settled the same deck reads 20.3 uA there (a hand run to 600 ns, then signoff sim at 17:31, schematic). The bench now reads the static current from 350 to 400 ns; the start-up current after each enable stays, for about 100 ns.

Pump switches for equal charge
   The path offset of +13.3 ps at ff 125 C 1.71 V (document "Crossed Corners") was put down to switch charge, with 12/0.15 um PMOS against 1.68/0.15 um NMOS switches. The PFD bench with two added in-phase pumps at vctrl 0.45 and 1.41 V gave, as the offset in ps at 0.9 / 0.45 / 1.41 V (signoff sim on the crossed corners, 06:30 to 06:58, schematic):

   .. list-table::
      :header-rows: 1

      * - Switches (PMOS / NMOS, um)
        - ff 125 C 1.71 V
        - ss -40 C 1.71 V
      * - 12 / 1.68
        - +13.4 / +44.4 / 0.0
        - -2.6 / -3.0 / -8.0
      * - 12 / 3
        - +11.5 / +45.7 / -3.1
        - -5.5 / -6.0 / -11.4
      * - 6 / 1.68
        - +3.8 / +33.0 / -3.9
        - -11.0 / -10.8 / -12.8
      * - 6 / 3
        - +1.8 / +34.2 / -6.7
        - -14.0 / -13.8 / -16.0

   Narrower PMOS switches take the offset at 0.9 V at ff 125 C toward zero but move ss -40 C by 8 to 11 ps the other way, and the +33 to +46 ps at 0.45 V hardly moves with the switches, while the static up and down currents there differ by only 0.8 uA (1%, ``charge_pump`` bench at ff 125 C 1.71 V). So most of the offset at the bottom of vctrl is charge at the hand-over, most likely the switches' source nodes moving between vbuf and vctrl where op-amp 1 reaches the bottom of its input range. The switches keep their sizes, and the offset at the crossed corner stays open (``signoff/pending``, crossed_corners and pump_hand_over_charge). At the sign-off corners the DLL's path offset reached -7.6 ps (0.38% of the period, ss, 500 MHz, 70%, CI run of 03:04), inside the new row dll_path_offset.

Half-rate share cut off by its pass gate
   The 1.8 pF half-rate share joined vctrl through a 4/8 um transmission gate, whose resistance at ss, -40 C, 1.71 V is 44 to 49 kohm for vctrl from 0.9 to 1.0 V, where the half-rate loop settles (0.961 V). One cycle's pump charge then sat on the 1.9 pF alone, the loop gain read 0.275 against the row's 0.25 and a dropped pulse at 250 MHz moved the path by 0.433 periods, onto the harmonic-lock detector's 1.43 (design review, DR-51 and DR-52). Fix: the share's top plate sits on vctrl and its bottom plate is switched by a 4/0.15 um nfet to vss, gated by the rate bit's inverse with the full supply. With the 1.8 pF share so switched the ``dll`` bench read g = 0.231 at ss, -40 C, 250 MHz (pump step 21.8 mV/ns, slope 10.59 ns/V; signoff sim at 23:53, schematic), under the row but with little margin, so the share grew to 2.8 pF (two 26.5 um squares, 4.7 pF in all at half rate): 0.182 there, and 0.134 to 0.182 over ss and ff at both temperature ends at 250 MHz (signoff sim at 00:29, schematic). The full-rate gain at ff, -40 C, 500 MHz reads 0.222, with the plate tied to vctrl (0.226 on the old loop capacitor, CI run of 18:51). These runs were on the first line sizes and the 1.9 pF main capacitor; with the line sized for its drawing the main capacitor became 2.2 pF (5.0 pF in all at half rate).

Share's bottom plate held by a pfet alone
   At full rate the share's bottom plate must not float (design review, DR-67). It was first tied to vctrl by a 1/0.15 um pfet gated by the rate bit's inverse. In the full-rate relock after a half-rate lock (``dll_restart``, rate_change case, ss, -40 C) vctrl steps down by about 45 mV at the rate change, as nodes held low at half rate join it (the line's full-rate bias share among them), while the pfet, with vctrl near 0.9 V and its well at vdd, barely conducts; the plate followed vctrl down and read -52 mV before the preset (signoff sim at 00:04, schematic). An nfet beside it, gated by the rate bit, makes the tie a pass gate that is strong from a plate near vss: the plate's lowest point then reads -5.2 mV (signoff sim at 00:15).

4 Benches and Measurements
==========================

Eye estimate ignored the coupling capacitors
   The front-end eye built from the pulse response counted every symbol from the lowest level, as if DC passed the channel. The 100 nF coupling capacitors block DC, so the thresholds came out offset by the pattern's mean (58, 171 and 281 mV instead of about -113, 0 and +113 mV). Each symbol now counts from the pattern's mean level.

Vectors lost across analyses
   Vectors made in ``.control`` after one analysis were lost when the next analysis opened a new plot, so every later measure failed. Values carried across analyses are kept in ``set`` variables.

Lane supply cut by parameter substitution
   The first lane run drew only the 20 uA of iref, and every node inside the lane sat near 0.4 V. The lane top had 106 ports with vdd near the end. ngspice takes only the first 100 ports of a subcircuit as nodes when it substitutes parameters, so it read the later port vdd as the global parameter vdd and left the blocks on a floating net. The supplies now lead the lane's port list.

Print step capped the time step
   The first DLL and lane decks used a 5 ps print step, which ngspice also takes as its largest internal step, and a 48 ns DLL run took over 12 minutes. The decks use 20 ps, the truncation-error control still resolves the edges, and KLU is used as the solver.

False lock with en high at the operating point
   A DLL run at 250 MHz and 70% duty with en high from the operating point left the PFD's mask flop in an arbitrary state, and the loop ran vctrl to the rail and locked near zero delay. The benches now release en half a period after the start, as the restart does, so the mask sees en rise.

Seed of a mismatch run
   ``.option seed=N`` in a deck after a header that already sets the seed gave the same sample for every N. Each mismatch run sets its seed once, in the header.

Lines cut by notes on stderr
   ngspice buffers stdout but not stderr, and both went to one log, so a note such as "Starting dynamic gmin stepping" landed inside a printed value and one curve value of the slicer session was lost ("ode_22 = ..."). Each run's stderr now goes to a file of its own, which the checks of the run still read.

Printed lines repeated in the bench log
   The bench program forked ngspice with unflushed output, so lines printed before a fork appeared twice. Output is flushed before each fork.

Sign-off run past its time limit
   A whole CI run was stopped at its limit of 120 minutes. Single benches at tt, run beside one another, showed where the time went. Every ngspice process spent 15 to 20 s expanding the kit's device subcircuits before it simulated, and a DLL search started up to seven of them. The VCDL bench simulated 260 ns on a 5 ps step (12 CPU minutes, six runs). The nominal slicer curve bisected all 64 codes in 450 transients (12 CPU minutes in every lane and blocks run). One slicer mismatch sample took 2 CPU minutes (90 samples), and the twelve-slicer sample of the blocks bench 19. A DLL run took 12.7 CPU minutes at 500 MHz and 18.5 at 250 MHz. The swapped-MSB fault reran the lane's block runs at three corners.

   The DLL search now runs in one ngspice session that pauses once a period, stops a value at its first two edges within 1 ps, and ends within 2 mV of its best settled value. The closed loop ends once vctrl and the path offset have settled (at most 60 and 40 cycles). The VCDL bench runs its band ends on a 10 ps step (under 3 ps from 5 ps at ss, 125 C) with windows cut to the longest delay plus margin. The slicer curve is bisected at twelve codes and linear between them (within 2.1 mV of all 64 at tt). Each slicer sample runs the spans, the trim and clock-to-q, and the aperture and decision band are nominal figures of the slicer curve. The relock runs last 96 and 44 cycles. The DAC fault is caught by the DAC's own linearity bench. The CPU minutes of each bench are listed in the README.

Sign-off run out of memory
   The CI run of the commit that ran the blocks bench's decks side by side and put the DLL cases first among the project's rows failed after 110 minutes on a row that the printed tail of its output did not name. A whole run of the same commit here, on a clean clone, gave every lane, DLL, VCDL, CTLE, termination and logic figure equal to the run before it and the slicer samples within one bisection bracket, and then the kernel's out-of-memory killer ended ngspice processes once the three blocks runs, the DLL cases and the release sweep ran together: 25 ngspice processes of about 1.07 GB each on a 24 GB machine, with two single-bench DLL runs beside them. Each bench program allowed four processes, and eight benches ran side by side. The bench program now also takes one of the machine's tokens for every ngspice process, a lock on a file of ``build/ngspice_slots`` that the kernel frees when the program ends: two more than the cores, and no more than fit in the memory less 4 GB at 1.25 GB each (ten here).

Same decks simulated by several benches
   At each corner the lane, blocks and DLL benches ran the same open-loop line search (five times at 500 MHz and four at 250 MHz), and the lane and blocks benches the same closed-loop DLL run, idle-load front-end decks and slicer curve. The first bench to reach such a deck now runs it and keeps its outputs in ``build/deck_store`` under a key of all that ngspice reads for it (the bench program's own bytes, the .spiceinit, the model header without the conditions that the deck does not name, the subcircuits the deck reaches, the deck with its included files, and each command of a session); the others wait for it and copy them. Two DLL runs at tt, 500 MHz and 30 and 50% duty, started together, shared the search and printed every figure equal to the CI run of 17:36.

   The store was removed again. A row judged on outputs that another bench simulated is not judged by its own bench, the store's key left out the kit's model files, and it persisted between runs (design review, DR-40). Every bench now simulates each deck it reads, and the cost came back on the CPU budget instead (see "Regression run against its budget").

CI time against its aim
   Three changes have been tried against the time of a whole CI run: decks side by side and searches inside one ngspice session (the note above), the machine's ngspice tokens and the deck store (95 minutes and 706 CPU minutes, run of 23:31), and relock and slip runs that end once their case is decided. The run of 23:31 was bound by CPU: its 706 CPU minutes need 88 minutes on 8 cores at best. A 40 ns copy of the blocks bench's relock deck at ff, -40 C (one thread, run by hand) spent 105 s in the transient, 89 s without the slip detector and 64 s without the twelve slicers and DAC clock pins on the phases, with the same 2,340 accepted points: the cost is the count of devices evaluated at each point, and the phases' load, the DLL's own half, is the load that the lane puts on them. The relock runs now end once the path has held within 1% of the period for the hold of 16 cycles with the flag low, and the slip cases once the flag has held 32 cycles or the loop has run locked for 16 cycles after the event (``signoff sim`` at one corner each: dll_restart at tt 24.8 to 22.3 CPU minutes with every relock and trip figure unchanged, dll_wake at ss, 250 MHz 7.6 to 6.7 with the same 20 relock cycles, dll_slip at ss, 500 MHz 12.0 to 11.0 with the parked vctrl within 1 mV). A 40 ps largest step instead of 20 ps cost more: dll_restart at tt took 27.6 CPU minutes and dll_wake at ss, 250 MHz 7.3, each relocking one cycle later, so the runs keep 20 ps.

Regression run against its budget
   The regression budget (architecture, section 8) is 450 CPU minutes and 65 minutes of wall time on 8 cores for a whole CI run with the drawn line and the flow, aiming at 300. The CI run of 12:14 (commit 166dae7) took 728 CPU minutes and 112 minutes while a deck store shared outputs between benches. The store is gone, the sequence decks run without the phase loads, the DLL runs end once settled with one m=3 load a phase, the lane's window ends one word after its latency, the slicer sample runs 31 to 38 transients, the VCDL bench measures the band ends only and the slip detector ramps its vctrl. The whole CI run of 21:05 (commit af0498b, clean clone, empty HOME, nothing beside it) then took 727 CPU minutes and 101 minutes of wall time. Each bench now simulates what it judges, so the decks the store had shared are paid again (three lane and three blocks training sets, and a line search in each of the 19 DLL runs), and every figure was measured with eight to eleven ngspice processes on the eight cores, where single runs on a quiet machine cost about two thirds as much (a slicer sample took 1.12 CPU minutes on average in that run, against 0.52 to 0.96 estimated from single runs at the three corners). The CPU minutes by bench are listed in the README. The run stays over its budget, in ``signoff/pending`` (ci_time).

   Every row's figure before and after, at each corner, is listed below (schematic, but for the drawn line's row on its extracted layout; the before column is the CI run of 12:14, whose figures equal those of the runs of 06:30 and 23:31, the after column the CI run of 03:04, commit cbc149a, whose figures the datasheet quotes).

   .. list-table::
      :header-rows: 1

      * - Row
        - tt before / after
        - ss before / after
        - ff before / after
      * - prbs_errors, prbs_count
        - 0, 127 / 0, 127
        - 0, 127 / 0, 127
        - 0, 127 / 0, 127
      * - eye_height_slow (smallest eye)
        - 95.9 / 96.0 mV
        - 106.9 / 106.5 mV
        - 83.0 / 82.4 mV
      * - energy_typical
        - 4.41 / 4.42 pJ/bit
        - 3.61 / 3.61
        - 5.69 / 5.70
      * - model_eye_agreement
        - 7.5 / 7.3%
        - 6.2 / 6.6%
        - 8.5 / 9.2%
      * - dll_duty_error, worst of six
        - 0.42 / 0.47%
        - 0.37 / 0.37%
        - 0.22 / 0.25%
      * - dll_phase_error, worst of six
        - 0.55 / 0.61 deg
        - 1.11 / 1.11 deg
        - 0.89 / 0.95 deg
      * - dll_relock_slow, 500 / 250 MHz
        -
        - 76, 20 / 76, 20 cycles
        -
      * - vcdl band rows, full short and long, half short and long
        - 1.236, 3.031, 1.582, 5.605 / the same
        - 1.634, 3.864, 2.115, 6.860 / the same
        - 0.979, 2.502, 1.242, 4.572 / the same
      * - slicer_trim_error, slicer_error_untrimmed
        - 4.88, 25.0 / 4.88, 25.0 mV
        - 4.12, 25.7 / 4.13, 25.7 mV
        - 4.57, 23.6 / 4.57, 23.6 mV
      * - dac_span_above, dac_span_below
        - 260.7, 249.1 / 260.7, 249.1 mV
        - 234.6, 231.8 / 234.6, 231.8 mV
        - 254.9, 243.3 / 254.9, 243.3 mV
      * - termination, ctle_peaking_least and most
        - 83.1 to 114.9 ohm over all corners / the same
        - -0.22, 10.36 dB / the same
        -
      * - wake_full_rate, wake_half_rate
        - 19, 11 / 19, 11 word clocks
        - 26, 12 / 26, 12
        - 17, 11 / 17, 11
      * - ber_9db (exponent, stretch)
        - -402 / -503
        - -625 / -618
        - not recorded / -630
      * - logic rows, logic_reset_unknowns
        - 0 failures in 12 cases, flagged, 0 / the same
        -
        -
      * - dll_release_phases, dll_restart rows
        - 8 in at most 48 cycles; 47 and 49 cycles at 0.9999 and 0.9993 T; tripped, 122 mV / 8 in at most 47; 47 and 50 cycles at 0.9987 and 0.9985 T; tripped, 122.0 mV
        -
        -
      * - dll_slip rows (out of reach)
        -
        - no trip, -502 and -681 mV / the same within 1 mV
        - no trip at 500 MHz, added pulse trips at 250 MHz / the same
      * - slip_detect trips, current
        - 0.1515, 0.1505 V, 14.7 uA / 0.1512, 0.1505 V, 14.7 uA
        - 0.1435, 0.1435 V, 12.0 uA / 0.1435, 0.1430 V, 12.0 uA
        - 0.1585, 0.1585 V, 20.5 uA / 0.1586, 0.1580 V, 20.5 uA
      * - dac_dnl, threshold_margin, model training margin
        - 0.0002 LSB, 40.6 mV, 6 codes / 0.0002, 40.5, 6
        - 0.0002, 50.3, 7 / 0.0002, 49.8, 7
        - 0.0002, 37.7, 6 / 0.0002, 36.7, 6
      * - vcdl_full_rate_short_drawn (extracted)
        - 2.50 / 2.50 ns
        - 3.33 / 3.33 ns
        - 1.97 / 1.97 ns

   Figures moved by more than their bench's resolution where a DLL run now ends at another cycle. The settle test holds vctrl and, since the run of 21:05, the path offset from one window to the next (note "Settle test and a creeping path offset", section 3), so DLL runs end between cycle 20 and 60 where the run of 12:14 ran a fixed length; the worst duty and phase errors moved by up to 0.05% and 0.06 deg, and the ss, 500 MHz figures are those of 12:14 again. The 9 dB estimate takes as its "jitter" the spread of ck0 over the last 8 cycles of the training DLL run, which is settling, not random jitter (``signoff/pending``, ber_noise_sources): 1.8, 0.6 and 3.8 ps at tt, ss and ff in the run of 03:04 against 2.8 ps at tt in that of 12:14, so the exponent moved from -402 to -503 at tt. The lane and its training start from that run's clock, so the lane's eyes moved by up to 0.6 mV and the model's eye error by under 1 point. The restart after a rate change locked one cycle later (50 against 49), on a path delay within a picosecond of the 1% bound (note "Phase loads in the sequence decks"). The lane's latency reads 24 symbols because words are now counted from the reset at 1 ns (note "Lane run longer than its comparison").

Regression run, third attempt
   Two more cuts were tried after the run of 21:05, with the CPU time of every ngspice process now written to ``deck_cpu.txt`` in its run folder (the kernel's account of each child, read when the bench program reaps it). The eight codes of each kind of front-end pulse deck, and four clocked codes at a time, ran in one ngspice session with ``alter`` on the code sources, so that the front end, the channel and the twelve slicers were expanded once. At tt the sessions' waveforms matched the single decks' to 35 uV (code 0 to the last digit), and the idle-load decks took 197 against 256 CPU s and the clocked ones 514 against 564 (each pair run under a different load, so the saving is rough). In the whole CI run of 01:19 (commit 0c785ce) the session on the 9 dB channel at ss ended in a heap fault inside ngspice (``free(): invalid next size``) at its fifth code, as a first trial at tt had at its fourth (that one also destroyed its plots between codes). Only the 9 dB channel's session failed; the cause inside ngspice was not traced. The front-end decks therefore run one ngspice process each again. The VCDL bench's band-end runs stop once their edges have left the line (note "VCDL bench spent half its time on figures no row reads"), which gives the same figures on 13% less simulated time.

   The machine itself makes part of the cost. The same front-end deck, run as 1, 2, 4, 6 and 8 copies side by side on the quiet machine, took 7.2, 7.4, 8.9, 9.1 and 10.7 CPU s a copy on average, so a CI run that keeps eight processes busy pays about half as much again for every deck as a single run. Six at a time cost 15% less CPU a deck but finished 13% fewer decks a minute (6 in 11.2 s against 8 in 13.0 s), which the wall-time limit does not leave room for.

   The whole CI run of 03:04 (commit cbc149a, clean clone, empty HOME, nothing beside it) took 627 CPU minutes and 88 minutes of wall time (5,292 s), against 727 and 101 in the run of 21:05; the DLL bench grew from 158 to 177 CPU minutes, because its runs now end only once the path offset has settled too, and most others fell: the blocks bench from 169 to 137, the VCDL bench from 26 to 14, and the slicer samples, whose deck did not change, from 101 to 58, which shows how far the load on the machine at the time of a run moves these figures. The ngspice time of the bench program's decks, by kind, over the three corners and all runs of that CI run, was:

   .. list-table::
      :header-rows: 1

      * - Decks
        - Runs
        - CPU minutes
      * - DLL closed loops with the phase loads (19 dll runs, the blocks and lane training runs, the blocks half-rate phase run)
        - 28
        - 139.6
      * - open-loop line searches, half band (10 ps step) / full band
        - 12 / 16
        - 53.6 / 42.9
      * - lane transistor decks
        - 3
        - 54.7
      * - release sweep, slip, relock (blocks and dll_wake), re-armed slip, restart decks
        - 8, 8, 8, 4, 2
        - 39.6, 34.3, 44.7, 16.9, 11.1
      * - twelve-slicer mismatch samples
        - 3
        - 30.1
      * - front-end decks: clocked pulses, idle-load pulses, noise
        - 24, 96, 48
        - 27.4, 14.0, 2.2
      * - slicer curves
        - 6
        - 17.0
      * - open-loop line to a delay for the sequence cases
        - 8
        - 13.5

   The deck benches add 57.7 CPU minutes for the 90 slicer samples and 14.2 for the six VCDL runs, and the drawn line's configuration 4.6.

   The floor lies in what the rows ask for. The 18 locked DLL runs and the 520 MHz one each pay their own open-loop line search and a closed loop of 20 to 60 cycles with the real phase loads; the half band's search runs on a 10 ps step over 4 ns periods and costs about twice the full band's (note "Open-loop edges scattered at the slow end of the half band"). Each blocks run pays two relocks from the preset, the re-armed slip case and the twelve-slicer mismatch sample at ``trtol=1`` (about 25 s a 5 ns transient); each lane run pays its transistor deck at 2 to 4 CPU s a bit. Shortening any of these further would move figures: a coarser line search moves the loop's start within its 2 mV resolution and with it every DLL figure of a run that ends unsettled, a looser truncation error moves slicer decisions (the default moved the slicer bench's spans by 6 mV), and the relock runs already end once decided. The loop-gain repair of the clock path (design review, DR-38), which keeps the time constant within 30 cycles at every corner, is what would shorten the DLL runs that now go to 60. After three recorded attempts (this note, "Regression run against its budget" and "CI time against its aim") the run stays over its budget, in ``signoff/pending`` (ci_time).

Regression run on the repaired clock path
   The CI run of commit 29c60d1, with the recovery, re-arm and harmonic-detector benches and the half-rate share of the loop capacitor, took 117 minutes on another machine, close to the 120 at which a run is cut, and failed on the loop-gain row at ff, -40 C. The whole CI run of commit 54a7032 here (18:51, clean clone, empty HOME, nothing beside it) took 55 minutes and 414 CPU minutes, and one of commit 8772708 (17:30) 52 minutes and 350 CPU minutes, with the same figures for every row the two share. The slicer samples, whose deck has not changed since the run of 03:04, took 28 CPU minutes against 58 there, so the machine alone halves or doubles a run. The longest runs of the project's own rows, the recovery cases (a tripped case runs again with the restart) and the harmonic-lock detector's bench, ended the run of 17:30 with the machine half idle for its last 11 minutes, so their rows now come first among the project's own. The run of 18:51 adds the relocks at 30% and 70% duty (14 ``dll_wake`` runs, 55 CPU minutes). It stays over the aim of 300 CPU minutes (``signoff/pending``, ci_time).

Lane cost per bit
   A short copy of the tt lane deck (24 ns, one thread) spent 39 s reading (the combined library expands each of the 3,260 transistors into its own model subcircuit) and 150 s in the transient, 81% of it evaluating devices, with 1,523 accepted and 144 rejected points and 4.7 iterations a point; the step sat at its 20 ps cap a third to two thirds of the time. ff needs 7.3 iterations a point. The demux (1,186 devices, 36% of the time), the twelve DACs (25%) and the DLL (23%) carry the cost. ``bypass`` and a transmitter without breakpoints cut the transient by a third at tt but moved DLL edges by 13 ps and closed the eyes at ff, so the options are unchanged. The whole lane deck costs 1.69 CPU s a bit at tt and 3.96 at ff.

Lane decision instant early at the typical corner
   With the launch offset from the model's eye centre, the tt lane decided 0.22 UI before the centre of its own eye and its eyes read 68.7 to 72.1 mV against the model's 101.6 mV; at ss the instant sat 0.05 UI late and the model still read 28 mV more. The lane's ck0 crosses 1138 ps after the reference source's edge, against 1112 ps from the reference node's crossing in the DLL bench, so the clock was not the cause.

   The front-end decks loaded the CTLE with twelve idle slicers (clock low). Copies of the tt deck at code 5, run by hand, found the cause. With all four phases clocked through ideal 40 ps sources and a constant input, the kickback on the slicer input stayed within 0.9 mV peak to peak. With the slicers and DACs clocked at the lane's phase, the pulse's peak moved from 932 to 1013 ps after the launch and the first post-cursor from -13.6 to -4.4 mV. The clocked response superposed over PRBS7 gave 59 to 63 mV at the lane's decision instant, near the lane's 68.7 to 73 mV, where the idle-load response gave 97 mV. Clock phases from 199 to 439 ps after the launch moved the clocked peak by under 20 ps, except where an edge falls on the peak. The lane's training now runs on clocked responses, with ck0 placed at each code's eye centre on the idle-load response less the aperture delay, so the model's eye centre falls about 100 ps later. The tt lane then launched 100 ps earlier against its clock and read 96.3 to 97.3 mV against the model's 102.9 mV (7.2%), a threshold margin of 40.6 mV and a decision instant 0.027 UI before the centre of its own eye, with 0 errors in 127 symbols (``signoff sim`` of ``lane`` at tt).

Slip detector sweep slow at the fast corner
   At ff, -40 C the DC sweep of vctrl needed dynamic gmin stepping at nearly every one of its 1,891 points, and a run took 5.3 CPU minutes (``signoff sim`` at ff on commit 29cfc38, schematic) against about 0.2 at tt and ss. The bench now ramps vctrl from vss to vdd over 20 ms on a 10 us step. On the trapezoidal rule the ramp's long steps rang from point to point, by 1.4 mV on the flag and 0.6 uA on the supply current at ff, so the bench integrates with Gear. The trips then lie within 0.6 mV of the sweep's, the supply currents equal the sweep's to five digits, and a 40 ms ramp moves no trip by more than 0.16 mV. A run takes about 5 CPU seconds at every corner (``signoff sim`` at each corner on commit 21dc63f, schematic, which gave the trips 0.1512 and 0.1505 V at tt, 0.1435 and 0.1430 V at ss, and 0.1586 and 0.1580 V at ff).

VCDL bench spent half its time on figures no row reads
   After the band ends the VCDL bench searched the full-rate lock in three more transients, the last on a 5 ps step, and printed the inner tap spacings and the ripple of the six bias nodes. These took 48% of its iterations at ss (a copy of the ``signoff sim`` deck run by hand on commit 29cfc38, schematic), and no row or datasheet table reads them, so they were removed. The band ends keep their stimuli, steps and edges and print the same figures at every corner and both temperatures. Shorter band runs were tried at ss, by hand on the same deck. Measuring the short ends at the third and fourth edges instead of the fifth and sixth moves them by at most 0.2 ps, but the falling edge of a long end depends on how long the line has recovered from the rising edge before it, and a pulse 3 to 3.5 ns shorter moved it by +0.3 to +12 ps. Those runs were left as they were. Each band-end run now stops once the edges it reads have left the line (13, 17.4, 24 and 26.4 ns against 16, 20.4, 28 and 28.4), with at least 1.1 ns to spare at the short ends and 2.5 ns at the long ends at the slowest corner; the step limit stays 10 ps, so the figures are those of the longer runs (``signoff sim`` of ``vcdl`` at ss, -40 C and tt, 125 C on commit 0c785ce: every band end equal to the CI run of 21:05 to the last printed digit, 2.0 and 1.9 CPU minutes a run on a quiet machine).

Lane run longer than its comparison
   The lane deck sent its first symbol at 12 ns, released the demux reset at 6 ns and ran 48 symbols past the compared ones (398 bits in 111.9 ns at tt). The reset only holds the divide-by-2 at a known state through the operating point, so it is now released at 1 ns, before the first ck0 edge reaches the divider. The words are read from the reset on, and the run goes on for the latency of the known sequence (24 symbols at tt) plus one word, 32 symbols. A longer latency leaves the comparison short (``symbols_compared`` under 127), which the unit tests check on a synthetic demux output.

   A first run sent its first symbol at 2.45 ns and read no errors, yet the first known symbol had no clock edge. The clock generator passes no edge of the first reference pulse and ck0 starts high, so at tt ck90 first rises at 3.84 ns and ck0 at 5.34 ns, while the first symbol was due on a ck0 edge at 3.34 ns. The phase 0 slicer still held its state from the operating point, which happened to match the known level. The first symbol is now sent two reference periods in (4.45 ns at tt), and the bench fails when the decision instants skip a phase or the first symbol has no decision of its own. The phases are not settled there either: ck0 runs up to 15 ps late between 9 and 21 ns and 11 ps early near 35 ns, and is within 2 ps of its final place from about 40 ns. The old compared window (24 to 88 ns) held part of the same swing.

   The lane at tt (``signoff sim`` of ``lane`` on the schematic, with the change applied to commit 69818e3) then read 0 errors in 127 symbols at a latency of 24 symbols, eyes of 95.8, 97.0 and 96.2 mV, a threshold margin of 40.5 mV, 4.42 pJ/bit and a model eye error of 7.5%, over 366 bits in 95.9 ns. The earlier window, run by hand on the same deck and codes, read eyes of 95.8, 97.0 and 96.2 mV (within 0.07 mV of the new ones) and a latency of 28 symbols. With the machine shared by other runs, the deck took 1,073 CPU s (2.93 s a bit) against 1,262 CPU s (3.17 s a bit) for the earlier window run beside it. The ff and ss corners were not run.

Measuring window past the trace off the nominal reference
   At 520 MHz the end of the DLL bench's measuring window, computed from the period, fell past the last point of the trace, and the run stopped with "window outside the trace" although the loop had locked. The bench also refused every reference but 250 and 500 MHz. Every measuring window now ends at the last point of the trace at the latest, and a trace that stops more than one print step (20 ps) short still fails. The rate bit is set from the reference as the control logic sets it, with full rate above the geometric middle of the two nominal references (353.6 MHz), and the period is taken from the reference as given.

   The first run at 520 MHz and 50% duty then stopped at 1.16154 ns with "Timestep too small", because the release of en (printed to nine digits) and the reference's falling edge (summed by ngspice from the pulse's printed terms) lay 2e-18 s apart. Copies of that deck run by hand to 3 ns ran through with the twelve-slicer load, and with the m=3 load once the release sat on a whole picosecond (1.162 ns). The lock deck now places the release and the end of the run on whole picoseconds, which leaves the decks at 250 and 500 MHz unchanged. At 520 MHz and 50% duty the loop then settled at cycle 40 with 0.39% duty error, 0.43 degrees of spacing error and a path offset of -3.1 ps (``signoff sim`` at tt on commit 705187a, schematic). That run ended at a pause past the window's end, so its window needed no cut.

Phase loads as one instance a phase
   The lock decks loaded each phase buffer with three slicer instances and three sets of DAC clock gates, although the three slicers of a phase see one input. One slicer instance with m=3 and DAC gates with m=3 now stand for them. ngspice carried an instance's m into the devices inside the slicer only for the device types that the deck also calls with m= on a line of its own, because the kit's devices are subcircuits as well. A slicer with m=3 alone drew exactly the supply current of one (26.0 uA idle and 463 uA with the clock high, tt), and with m=3 DAC gates of all three device types beside it three times that (77.9 and 1390 uA). The DAC gates therefore keep m=3 lines of every device type that the slicer uses.

   The two loads were compared at tt, by hand on copies of the bench's decks and with ``signoff sim``. Driven from ideal sources through 200 ohm, the clock crossings of the two loads agreed within 1 fs. In the DLL deck with vctrl held at 0.8704 V, the four phase delays agreed within 0.01 ps, and the deck took 84 s of CPU time against 103 s. The closed-loop run at 500 MHz and 50% duty is listed below with both loads, and with the twelve-slicer load written in another order and vctrl started 4 uV away as a control.

   .. list-table::
      :header-rows: 1

      * - Load
        - ck0
        - ck90
        - ck180
        - ck270
        - Duty error
        - Phase error
        - Cycles
      * - Twelve slicers
        - 1113.5 ps
        - 1614.7 ps
        - 114.17 ps
        - 616.51 ps
        - 0.41%
        - 0.55 deg
        - 36
      * - One slicer with m=3 a phase
        - 1113.8 ps
        - 1614.6 ps
        - 114.05 ps
        - 616.35 ps
        - 0.40%
        - 0.45 deg
        - 36
      * - Twelve slicers, reordered
        - 1114.8 ps
        - 1615.1 ps
        - 114.42 ps
        - 616.76 ps
        - 0.41%
        - 0.44 deg
        - 36

   The new load moved the closed-loop phase delays by up to 0.3 ps and the reordered twelve-slicer load by up to 1.25 ps, so the closed loop cannot tell loads apart at 0.1 ps. The held-vctrl deck can, and the m=3 load is kept on its result. The two ``signoff sim`` rows ran before the settle test took in the change across the measured window (section 3), which ends this case at the same cycle, and the control ran by hand on the same decks.

Training DLL run of a fixed length
   The lane and blocks benches ran their full-rate DLL run for 68 cycles. It now ends as the DLL bench's full-rate run does, at the first settled pause from cycle 30 on and at cycle 60 at most, and is still measured over its last 8 cycles. A copy of that run at tt, run by hand on the library of commit 89cea47, settled at cycle 36. Its ck0 delay read 1114.4 ps against 1112.9 ps at cycle 68, the other phase delays moved by 0.5 to 1.0 ps, the duty error read 0.40% against 0.38% and the spacing error 0.50 against 0.52 degrees. The model reads the phase delays from the table of this run over its last cycles (``cycles_run``), so it follows the shorter run.

Slicer searches of the blocks bench
   The blocks bench took 69.5 CPU minutes at tt (``signoff sim`` of ``blocks`` on commit 69818e3, schematic, two ngspice processes on a loaded machine). Its slicer and front-end decks took 25 of them: the twelve-slicer mismatch sample 854 s (27 transients of about 32 s), the nominal slicer curve 321 s (133 transients) and the 32 front-end decks 340 s. Every bisection began in the whole of its window, although the code's neighbours or the mirror of code 0 already placed the threshold within a few mV, and the aperture and band searches began across 500 ps and 10 mV.

   Each search now begins in a part of its old window that lies on the same grid, so a threshold inside that part gets the bracket of the old search, and widens to the old window on a miss. The codes away from the carries (8, 15, 24, 40, 47, 56 and the code nearest zero) start over 24 mV around the line through their neighbours, code 63 over 50 mV of its end window around minus the code-0 threshold (the DAC's span is 11 mV off symmetric at tt), the aperture over 125 ps around the clock and each band edge over the half of its 10 mV window beyond theta in the direction of the step, where the latch's hold places it (0.8 and 2.2 mV at tt). The sample moves each slicer to the next window on its own. With this change (the same command at tt) the curve took 119 transients (246 s) and printed every threshold, the aperture and the decision band equal to the run before, and the sample took 24 transients (694 s). The sample's slicers share one transient and its time steps, so a slicer whose threshold lies within a few uV of a grid point can flip with the inputs of the others: 24 of its 36 thresholds came out equal, and the others moved by one bracket (0.38 or 0.39 mV), or by 0.55 mV at most where code 32 followed a moved code 63.

   The idle-load front-end decks start in their steady state, so their symbol is now launched at 1 ns instead of 3 ns. The 24 pulse responses at tt stayed within 2 uV. Each deck still spends most of its 10 to 17 s reading the kit's models for the 312 transistors of its twelve idle slicers. One slicer instance with m=12 cut a full-rate deck to 1.3 s, and a single instance without m moved the pulse by 8.0 mV, so ngspice does multiply the load. It moved the pulses by 0.09 mV at CTLE code 0 and up to 0.28 mV at code 7, and the noise by 0.09%, against 0.29 mV between the twelve-instance deck at 10 and 5 ps steps. The shift is the same at both steps, so it is not a step error, and the twelve instances are kept.

Phase loads in the sequence decks
   The relock, release, restart and slip decks carried the twelve slicers and DAC clock pins behind the phase buffers (392 of 1,231 devices), although their figures read only tap 0, tap 4, vctrl and the slip flag. Copies of the ``dll_wake`` decks (schematic, one thread) were run by hand with and without those loads: the full-rate relock from the preset at tt and at ss, 125 C, and the half-rate relock at ss, 125 C with the shorter restart described below. At the benches' 20 ps largest step the runs without the loads differed over the whole relock by up to 11.7 ps on a tap 4 edge and 1.8 mV in vctrl at tt, 2.3 ps and 1.3 mV at ss and full rate, and 6.2 ps and 0.5 mV at ss and half rate. The tt deck with its loads, run once straight and once paused every four cycles as the bench runs it, differed by up to 6.9 ps and 1.0 mV, so these differences come from the time steps that ngspice chose. With reltol 1e-5 and a 5 ps largest step, the full-rate decks with and without the loads differed over the restart and the first seven cycles after the release by at most 0.04 ps (tt) and 0.05 ps (ss) on any tap edge and 0.011 mV in vctrl. The sequence decks now leave the loads out and keep the DLL with its phase buffers, the flag's synchroniser load and the wclk load.

   Without the loads the transient cost 35 to 50% less time a point in the hand runs (44 against 87 ms at tt and 37 against 57 ms at ss, half rate). Single runs on the schematic without the loads (``signoff sim`` at one corner each) gave the relock cycles, trip flags, slip times and parked vctrl of the runs with the loads, and lock periods within 0.12% of theirs: ``dll_wake`` at ss, 500 MHz 76 cycles at 0.9970 T (8.3 CPU minutes) and at ss, 250 MHz 20 cycles at 0.9987 T (5.7), ``dll_slip`` at ss, 500 MHz no trip after the dropped or added pulse with vctrl parked at 1.058 and 1.057 V, 502 and 503 mV away from the window (10.4), and ``dll_restart`` at tt the running line relocked in 47 cycles at 0.9987 T and the no-restart case tripped in 22.4 ns with a margin of 122 mV (21.1, decks one at a time). ``dll_phases`` at tt locked all eight releases in at most 47 cycles at 0.9976 to 0.9991 T (50.6). The rate-change case of that run had the shorter lead-in described below, and it was not run again once its lead-in was restored.

   A relock count can move by one cycle with the time steps alone where a path delay lies within a picosecond of the 1% bound. At tt, full rate, the delay of cycle 47 read 17.0 and 17.9 ps over the period in the two runs with the loads and 20.4 ps in the run without, which gave 47, 47 and 48 cycles. The tight runs also placed tap 4 up to 18.6 ps away from the 20 ps runs in the first cycles after the release, where the line is fastest, so the step and not the loads limits how well these edges are known.

Restart lead-in of the sequence decks
   The restart in the sequence decks holds the line empty for eight cycles and presets vctrl for eight more, as the product's two word clocks each. The line itself needs far less. A line running at 1.5 T is empty about 2 T after en falls, and at ss, 125 C the preset switch brings vctrl within 0.43 mV of its level in 16 ns (3.2 mV in 12 ns). Two shorter restarts were tried and gave other relock figures, so the restart keeps its length. With the line empty for two cycles and the preset unchanged, the relock at ss, 500 MHz took 74 cycles instead of 76, and vctrl ran up to 10 mV lower over the first 24 cycles. The pump wakes with the restart, and its bias (vbng and the replica loop's vbp) was still settling when the preset kicked vctrl four nanoseconds later. With 16 ns for each step at half rate (four cycles each), the relock at ss, 250 MHz took 21 cycles instead of 20, with the delay of cycle 19 at 40.2 to 40.7 ps over the period against the 40 ps bound in runs with and without the loads. Only the running line's lead-in was cut. It is restarted three cycles after en rises instead of six, and it relocked in the same 47 cycles at tt. Waking the rate-change case one cycle after the change to full rate instead of eight gave 48 cycles instead of 49 at tt, with the delay of cycle 48 0.44 ps inside the bound, and was not kept.

Regression run sized for eight cores
   The CI run of 20:34 (commit 8d0673f, 427 CPU minutes) spent about 140 CPU minutes on DLL robustness points where no finding is at its worst: the harmonic-lock detector at six corner and temperature points, the recovery at four, twelve relocks at the duty extremes and eight release phases. With the drawn line and the flow still to come, a four-core machine would pass the 120-minute cut (design review, DR-62). CI now holds each case at its worst corner and rate (ss -40 C, and the two releases nearest the line gate's race with the restart at three corners), and ``make robustness`` runs the other points outside CI (document "Robustness Sweeps").

Flow threads beside the ngspice tokens
   The CI run of 05:07 (commit 65a55af) took 413 CPU minutes against 288 in the run of 02:33 with the same decks and figures. The flow bench, new in it, ran three OpenROAD threads outside the machine's ngspice tokens, so thirteen processes shared eight cores and every bench's CPU time rose by about a third (``dll`` 78 against 62, ``blocks`` 97 against 63 CPU minutes). The flow bench now takes three tokens before the flow starts and holds them to its end.

DLL bench work that no row reads
   Every DLL run searched the open-loop lock on a 50% reference and ran the pump-gain deck, although the 30% and 70% runs take only the closed loop's start from the search and only the 50% runs' rows read the loop gain and time constant (design review, DR-55). The pump-gain deck now runs at 50% duty alone, and the other runs print no pump gain, loop gain or time constant. At full rate the 30% and 70% runs search coarsely, with two edges within 2 ps, a stop within 5 mV of the best settled point and three refinements at most. The half band keeps its search, as do the lane and blocks benches.

   The table below compares single runs of the ``dll`` bench before the change (``signoff sim`` on commit 645af4b, 23:47 to 00:03) and after it (00:37 to 00:53), on the schematic. Each cell gives the figure before and after.

   .. list-table::
      :header-rows: 1

      * - Case
        - Search runs
        - Start vctrl
        - Cycles
        - Duty error
        - Phase error
        - Path offset
        - CPU minutes
      * - tt, 500 MHz, 30%
        - 6 / 5
        - 0.8696 / 0.8680 V
        - 50 / 50
        - 0.347 / 0.337%
        - 0.447 / 0.521 deg
        - +0.75 / +0.72 ps
        - 2.13 / 1.79
      * - ss, 500 MHz, 70%
        - 6 / 5
        - 1.0526 / 1.0492 V
        - 60 / 60
        - 0.302 / 0.299%
        - 0.615 / 0.605 deg
        - -4.97 / -4.98 ps
        - 2.21 / 1.96
      * - tt, 250 MHz, 70%
        - 6 / 6
        - 0.7903 V, the same
        - 36 / 36
        - 0.216%, the same
        - 0.203 deg, the same
        - -0.13 ps, the same
        - 3.26 / 3.25
      * - ss, 250 MHz, 50%
        - 5 / 5
        - 0.8785 V, the same
        - 40 / 40
        - 0.196%, the same
        - 0.259 deg, the same
        - -3.43 ps, the same
        - 3.33 / 3.23
      * - ff -40 C, 250 MHz, 30%
        - 5 / 5
        - 0.7146 V, the same
        - 36 / 36
        - 0.242%, the same
        - 0.963 deg, the same
        - -4.19 ps, the same
        - 4.78 / 5.01

   The loop gain (0.179) and time constant (5.06 cycles) at ss, 250 MHz, 50% are unchanged. The closed loop's figures change when its start moves by a few microvolts, because its time steps move with it. In a trial at ff, 250 MHz, 30% (``signoff sim`` at 00:28), two starts 8.4 uV apart gave 0.242 and 0.268% of duty error, 0.963 and 0.787 degrees and -4.19 and -3.21 ps of path offset at the same cycle. That spread (about 0.03%, 0.2 degrees and 1 ps) is taken as the bench's resolution, and the full-rate runs above moved by less. The loop gain is resolved to about 1.3% at ss, 250 MHz, which is 1 ps of edge agreement at each end of the slope's 20 mV chord.

   Two more changes were tried and undone, because the half-rate loop then passed its settle test at another pause and the path offset moved by more than the resolution (``signoff sim`` at 00:17 and 00:26). A half-band search on a 40 ps step with a 2 ps agreement, twice the full band's, needed about a third of the time points of the 10 ps search. Its edges read the line's delay 14 to 27 ps longer than the 10 ps step at the same vctrl (ss and tt, 250 MHz), and at ss, 250 MHz, 50% it started the loop 0.7 mV higher. The loop then ended at cycle 26 instead of 40 with -5.23 against -3.43 ps of path offset, and the delay slope and loop gain rose by 2.6% (0.1794 to 0.1840). A coarse search on the half band's 10 ps step started the loop at tt, 250 MHz, 70% 2.5 mV higher (0.7928 against 0.7903 V), and it ended at cycle 24 instead of 36 with -2.85 against -0.13 ps. The half-rate path offset scatters by about 3 ps from cycle to cycle, and a loop started near its end can pass the 0.5 ps test while the offset is still recovering from the start.

   Other runs shared the machine, and the CPU minutes moved with its load. The same closed-loop deck at tt, 500 MHz, 30% took 85.6 CPU s before and 116.2 s in a repeat at 00:08 with the search unchanged, so the saving is read from the decks. The pump-gain deck took 5.2 to 7.9 CPU s a run, and the coarse search ran 5 line values instead of 6 with 19 to 30% fewer time points (3,002 against 4,303 at tt and 2,908 against 3,597 at ss). Over the 12 runs at 30% and 70% and the 6 coarse searches among them, this is about 2 CPU minutes of a CI run. The design review expected about 20, most of it from the half band's search, which is kept.

Line searches that ran out at the temperature ends
   Three searches of the resized line failed at the temperature ends in a sign-off run of ``signoff/lane.toml`` on the 2.2 pF loop capacitor (00:52). The open-loop search of the recovery cases at ss -40 C, 250 MHz crept toward 4 ns by 7 mV a step on the bent half band and ended after six steps, so it now takes up to ten. The restart of a running line asked for 3 ns at ff 125 C, where the full band ends at 2.80 ns, so the line now runs at its long end there (1.40 periods), as the re-armed case already did. The DLL bench's search at ff 125 C, 500 MHz found no point whose two edges agreed to 1 ps near the lock, since single edges there scatter by 5 ps on the 20 ps step, and it ended at 1988 ps with the period 2.4 mV away. A bracket of 2.5 mV is now taken and the closed loop pulls in the rest (loop gain 0.158 and time constant 5.8 cycles, ``signoff sim`` at 02:07, schematic). The recovery then passed at ss -40 C, 250 MHz (``signoff sim`` at 02:00).

Loop 1% short at ff 125 C
   At ff 125 C the loop locks about 1.1% of the period short (path offset -1.10% at 500 MHz), so the restart of a running line, the restart after a rate change and both releases nearest the reference edge end at 0.9887 to 0.9908 periods and never hold within 1% for 16 cycles (``signoff sim`` of ``dll_restart`` and ``dll_race`` at 02:00 and 02:14, schematic). The cause is the pump's charge at the hand-over near the bottom of vctrl, where the loop sits at that corner (0.66 to 0.70 V). Those rows stay in ``signoff/pending`` until the pump's switches are sized for equal charge there.

5 Slicer and Threshold DAC
==========================

DAC current arrived after the decision began
   With the steering nodes held near vdd - Vth in reset, the DAC current reached the integration nodes about 35 ps after the tail current, and the lane's loaded phase buffer read a span of only +151 mV. The reset current is now dumped through devices whose gates sit at a reference (vr), so the steering nodes sit near 0.5 V and the current moves over as the clock passes vr.

Steering-node swing set the two sides apart
   Held low, the steering nodes drew charge from dp and dn as they swung, and the dump devices' mismatch made the two swings differ (DAC sigma 31 mV). An equaliser ties the nodes in reset. Driven from a plain inverter it was still on during the steering and halved the span; a low-trip clock inverter turns it off first.

Unequal code switches
   Switch widths scaled by bit made bit 0 worth 14 mV against 8 mV on average and the DAC non-monotonic. Each unit now has one minimum switch. The MSB is still about 1.5 LSB weak, so code 31 sits above code 32 at tt; the lane picks codes from the measured curve, so it is not affected.

Decision memory from slow precharge
   Integration capacitors slowed the 0.42 um precharge devices, so the previous decision carried over (5 mV, with a 6.6 mV systematic offset). The precharge devices are 1 um wide and the memory is 2.3 mV.

Offset before trim above its target
   The mismatch contributors were found with ``mult`` on one group at a time (tt, code 32, 12 samples): DAC 7.9 mV, input pair 6.4 mV, lvt latch nfets 4.7 mV, latch pfets 1.0 mV, SR latch 0.8 mV, precharge 0.7 mV each, all together 10.7 mV. The small latch and precharge devices are not the main terms. Three attempts (a 4/0.35 um input pair with 3/0.3 um latch nfets, the DAC rework, wider precharge) left sigma near 11.5 mV at tt against the 8 mV aimed for. The row is a stretch row and is printed; the trimmed error meets its limit with margin.

Trim windows that ended at the target
   The bench's trim windows ended exactly at the target code's threshold, which dropped the trim figure in 4 of 8 samples. They now reach 2 mV past it.

Aperture and band at a fixed code
   The slicer curve measured the aperture and the decision band at code 32. With the DAC's two top cells exchanged, the threshold at code 32 lay 150 mV from zero and a clock-to-q measure found no edge, so the session failed instead of reporting the curve. Both are now measured at the code whose threshold lies nearest zero.

DAC span read at the wrong common mode
   The slicer bench holds the inputs at 1.2 V at every corner and reads the span with margin. With the inputs at the CTLE's output common mode and the phase buffer carrying the lane's load, the span at ff falls short of 180 mV on both sides for some mismatch samples: the higher common mode moves the code-0 threshold, and the clock's edge at the steering devices moves it further. Not yet fixed; the span rows are read in situ once the threshold curve is (``signoff/pending``, dac_span_in_situ).

6 Logic and Model
=================

Step down went up
   A signed one-bit constant (``1'sd1``) is -1, so a step down of the threshold walk went up. The constant is eight bits wide.

Nulls one code high
   The null judged the counts in the cycle their clear was raised, so each null read counts from the code before and overshot by one code (10.5 mV residual against a 6 mV step). The clear now happens on the edge that ends the settle wait.

Codes after busy fell
   The kept thresholds reached the pins one wclk after busy fell. A last state sets them first.

Training on a code with no eye
   The first lock timed out at whatever CTLE code was left from before. Training now tries each code in turn for the first lock.

Thresholds glitched after reset
   The thresholds went to 0 for one cycle after reset. The registered nominal codes reset to the reset thresholds.

Data domain too slow
   A bit-serial zero-run chain, a population count and wide saturating adders needed 16.5 ns at the slow corner against 4 ns. The checker now counts errored cycles from a shallow window test, with short counts, and the control domain judges registered flags with one adder a cycle.

Slip at wake missed with a short relock
   The logic bench's slip-at-wake case lost its edge at word 60, but with a relock of 20 to 68 cycles error-free words came by word 24, so no edge was lost. The edge is now lost on the first word clock with dll_en high, and the case checks that it was.

Zero-run rule without a case
   Left out of the checker's clean and error terms, the PRBS7 zero-run rule changed no case of the logic bench: a silent far end gives noisy words and fails training, and training on a far end stuck at its lowest level fails on its eye scan before the checker matters. The rule guards the lock after training, since all-zero words satisfy the recurrence and a checker that drops lock on a stuck far end would take it again with its reference seeded at zero, reporting clean words on a dead link. The logic bench now holds that case (train, then a far end stuck low for 1,000 word clocks, lock lost and errors counted), and the fault ``checker_zero_run_dropped`` plants the slip.

Logic short of setup at the flow's slow corner
   The first flow run (``signoff sim`` at 04:19, commit 61cbce4) missed setup at the slow corner by 37 ps on clk250, from the capture register of d[6] through the checker's reference compare and its 16-bit reduction to the error flop. The checker now registers the compare and lock before the error flag, which trails its word by two cycles (the checker's own testbench waits one cycle more). The next run (04:46) then missed by 347 ps on a crossing, from the training's slicer index through its divide by three and the observe mux into the ones count of the data domain. The observe select now leaves a wclk flop, which changes only ahead of a settle wait. The run of 04:55 met every flow row (+31 ps at the slow corner, on the clean flag), and the blocks bench at tt gave the same training, codes and wake figures as before.

Phase delay averaged across the reference edge
   On the extracted line at ff, ck180 rose about 2 ps after a reference edge in some cycles and just before it in others. The model's source took the plain mean of the delays wrapped to the period, about 1.5 ns instead of 0, so training on the model failed at the lock step (cause 56) and the lane deck was not run (signoff run of ``signoff/lane.toml`` at 09:02, commit 4c333b4). The source now takes each phase's mean and the spread of ck0 on the circle, as the DLL bench does.

7 Delay Line Layout
===================

Drawn line too slow for the full-rate band
   The extracted line's shortest full-rate delay reads 3.33 ns at ss, 125 C against 1.8 ns allowed and 1.63 ns on the schematic with its estimated wire loads. The extracted devices equal the schematic's in connections, sizes and junctions, and with every parasitic capacitor removed the extracted netlist gives the schematic's 1.40 ns. The cause is wiring capacitance on the stage nodes: the starving, switching and inverter devices are near minimum size, and the channel routing adds 4 to 10 fF to every stage node (4.4 fF on the starved node against 1 fF estimated, 5.7 fF on the first inverter's output against none, 10.2 fF on each stage output against 2 fF), about doubling each node's load. About 1 fF a node is coupling between nodes that swing in opposite directions (starved node to the first inverter's output, stage input to the starved node), which counts two to three times over on the weakly driven starved node. Copies of the drawn bench at ss, 125 C with the extracted capacitors on the schematic, run by hand, gave 2.15, 1.78 and 1.59 ns with every stage device widened 2, 3 and 4 times (the half-rate long end 8.0 and 6.7 ns at 2 and 3 times), and 1.69 ns at twice the width with the couplings between stage nodes removed. The line therefore needs its stages widened about four times; the band, the bias decoupling and the DLL's current follow from that.

   A first widening, run on the vcdl benches alone, met the row on the extracted layout. Four times the stage widths gave 1.78 ns at ss, 125 C once re-drawn and extracted, since the wider devices brought more wiring (6.8 fF on the starved node, 13.8 fF on each stage output), and a floor scaled with them cut the half-rate long end at ss, 125 C to 4.84 ns. The starved inverters at five times, the static inverters at six, the floor devices and their replica at 3.3 and the bias decoupling about five times gave 1.58 and 1.65 ns at ss (-40 and 125 C), 1.21 and 1.33 ns at tt and 0.95 and 1.11 ns at ff on the extracted layout, with all four band rows held on the schematic at ss and ff (full-rate long end 3.00 ns, half-rate long end 5.38 ns at ff, -40 C). Ordering the stage tracks to keep the starved node apart from the inverter output moved that coupling only from 1.30 to 1.24 fF, because most of it lies at the device connections. The wider line draws 1.62 mA near lock at tt against 0.84 mA, and its decoupling devices are long rather than wide, because devices over 12 um tall broke the latch-up rules (LU.2, LU.3) so far from the tap strips. Single runs of the benches on it (``signoff sim``, schematic with the new wire estimates) gave a DLL at tt, 500 MHz with 0.41% duty and 0.66 degrees of spacing error, one at ss, 250 MHz and 70% with 0.15% and 0.30 degrees, and a lane at tt with no error in 127 symbols, a 96.1 mV eye and 4.86 pJ/bit against 4.41. The relock from the preset at ss, 500 MHz had not locked when the wake bench's 96-cycle run ended: the path started at 1.62 ns and reached 1.96 ns only at cycle 88, because the wider line's delay changes little over the top of the vctrl range, so the loop takes longer to slew down from the preset. The row allows 400 cycles, so the run must grow or the preset sit nearer lock. The line with its first sizes stays in the product until the whole set of DLL, wake and lane benches has run on the wider one at every corner.

Resized line still slow when drawn
   With the stages sized for a compact cell, the script's cells drawn at the new sizes gave 2.18 ns at ss, 125 C (signoff run of ``signoff/vcdl.toml`` at 00:19) against 1.8 ns allowed and 1.26 ns on the schematic with its wire estimates (``signoff sim`` at 00:46). Each stage node carried 5 to 12 fF of wiring against the 1 to 2 fF of the ``cw_*`` estimates. Copies of the extracted deck with groups of capacitors scaled by hand showed where the time goes. On the final layout, removing every coupling between stage nodes gives 1.57 ns, the 0.6 fF between st and m alone is worth 0.10 ns, and halving all wiring on the stage outputs gives 0.14 ns. Four attempts followed, each checked by a signoff run.

   First attempt, gate contacts and source and drain columns. Signal gates were contacted at the far end of each device and dropped on met3 along its whole height, and the generator's met1 columns on source and drain coupled along the whole gate. In the stage and tap cells the gates are now contacted at the channel end on li1 and led sideways to their via stacks, and the drops meet the li1 source and drain columns at the channel end only. st fell from 5.3 to 4.0 fF, m from 6.8 to 4.9 fF and each stage output from 11.7 to 9.5 fF, and the figure to 1.95 ns.

   Second attempt, stage outputs. The met4 line to each tap buffer ran 1.8 um past the stage output track, and the buffer's input track lay beside its mid node, which swings the other way. The line now ends at the track, and the input runs between the supply tracks. Each stage output carries 8.6 fF, and the figure is 1.93 ns.

   Third attempt, st against m. Each gate's li1 strip ran under the drain drop of its own device (st under m at the inverters, a under st at the switches), and the st and m tracks were neighbours. The strips now leave on the supply side and the yb/a track lies between st and m, with the head's nin track moved to match. The coupling between st and m fell from 0.81 to 0.60 fF, and the figure to 1.91 ns (signoff run at 00:44). The row is met at tt and ff and missed at ss (1.83 ns at -40 C, 1.91 ns at 125 C). What remains comes from the cell's structure. Every stage node crosses a channel of seven tracks, the four long starving NMOS set a stage pitch of 17.1 um that the stage input and output cross between them, and each stage output reaches its tap buffer through 13.5 um of met4. A stage drawn as one compact cell is still needed, or stages widened again in the schematic against wire loads taken from this extraction.

   Fourth attempt, one compact cell. The stage is now drawn as its own cell of four rows: starving PMOS, signal PMOS, signal NMOS and starving NMOS. The signal rows face each other across a gap of 0.95 um with each PMOS over its NMOS partner, so st, m and the stage output are a met1 drain strap and one li1 link each, and no signal node crosses a channel. The starving devices and their bias gates sit in the outer rows beyond the supply and starved-node lanes, and the tap or dummy buffer stands beside the output inverter in the same cell, so the stage output reaches it through 1 um of li1. The first drawing, with one supply lane a side shared by both rows, had a pitch of 10.9 um and gave 1.44 ns at ss, 125 C (signoff run at 03:50, commit 66afdf2). Each row now has its own supply lane with the starved node between them, so no drop passes a lane of another net, and the pitch fell to 8.855 um, set by the stand-in loads below. st, m and the stage output carry 1.27, 1.62 and 2.64 fF of wiring, and the extracted line gives 1.44 ns at ss, 125 C and 1.37 ns at -40 C (signoff run at 03:58, commit 9a817f6, extracted layout), with no DRC error in either deck and 233 devices matched. The line is now set by its devices; the rest of its wiring is on the quiet starved nodes ps and ns (3.7 and 3.8 fF, nearly all to their own supplies).

Implant gap between starving devices
   Two starving NMOS placed 0.625 um apart left their n+ implants 0.375 um apart. Magic closes implant gaps under 0.37 um when it writes the GDS, and the kit's KLayout deck asks for 0.38 um, so that gap failed nsdm.1 in KLayout only. The placement of the starving rows now steps over diffusion gaps of 0.615 to 0.635 um.

Stand-in loads closer than the well spacing
   At a stage pitch of 8.75 um the pulse-generator load (16.4 um wide) came within 1.07 um of the PFD load beside it, two stages on, and their wells broke nwell.2a in both decks. The stage pitch is now at least half the widest load plus the 1.27 um well spacing.

Drawn line with short long ends
   With the compact stage cell, the lane configuration's ``vcdl`` bench run on the extracted line (``signoff sim`` at 04:18 and 04:21, commit f8cea3c) gave the schematic's short ends within 5 ps but long ends far below it: 2.01 ns at full rate and 3.30 ns at half rate at ff, -40 C against the band rows' 2.2 and 4.4 ns (2.75 and 5.09 ns on the schematic), and 3.07 and 4.81 ns at ss, 125 C. The drawn bench read the short end alone, so its row passed. DC bias is the same on both netlists. A transient at ff, -40 C, half rate and vctrl = 0.45 V showed st of the third stage falling twice as fast on the extraction (0.20 ns from the input edge to the st crossing against 0.38 ns). Between edges the keepers hold ns at vss and ps at vdd, and the drawing put 3.85 and 3.71 fF of wiring on them, nearly all to their own rails, against the schematic's 1 fF. When the switch opens, st shares its charge with that node and jumps toward the rail before the floor current does its slow work. The drawn bench now also prints both long ends, measured as the band bench measures them, against two rows of ``signoff/vcdl.toml``.

   First attempt, one drop for each starving pair. Each keeper now meets its switch on a 2.6 um met2 jumper inside the signal row instead of its own met1 drop to the starved lane, which on the PMOS side was 5 um long. The two starving PMOS, and the starving NMOS in pairs, turn their starved columns to each other and share one li1 link and one drop, and the supply drops of the starving rows keep clear of the switch's drop. ps fell to 2.61 fF and ns to 3.13 fF. The extracted line gave 2.27 and 3.97 ns at ff, -40 C, 2.36 and 4.33 ns at ff, 125 C, and a short end of 1.46 ns at ss, 125 C (signoff run at 04:23, commit a41f17f, extracted layout).

   Second attempt, starved lanes apart from the supply lanes. The ps and ns lanes lay 0.24 um from a supply lane on each side. They now keep 1 um from them (1.5 um gave no more), and ps and ns carry 2.58 and 2.82 fF. The extracted line gives 2.31 and 4.08 ns at ff, -40 C and 2.40 and 4.45 ns at ff, 125 C, with the short end at 1.46 ns at ss, 125 C (signoff run at 04:27, commit c3ef7ea, extracted layout). Moving the NMOS side's drop to the keeper or reordering the starving NMOS to shorten the ns lane changed ns by under 0.02 fF. Magic's node record of ns splits its wiring about equally among li1 (17 um of edge, mostly the starving and switch source columns), met1 (18.5 um, the drops between the rows and five via pads) and met2 (17.4 um, the lane and the jumper), so no single piece is left to cut. The half-rate long end at ff, -40 C stays 0.32 ns short (``signoff/pending``); holding it needs either the starving rows against the signal rows, which the 5 um output PMOS prevents, or the schematic's ps and ns estimates raised to the drawn figures and the floor resized against them.

   Third attempt, the floor narrowed. Since the drawn starved nodes were at their least, the floor devices of every stage and their replica in the bias were narrowed, which lengthens both long ends in proportion, and the schematic lost its wire estimates. At 1 um the lane configuration's ``vcdl`` bench on the extracted line gave 2.59 and 4.96 ns at ff, -40 C (full and half rate), with the short end at 1.45 ns at ss, 125 C (signoff run of ``signoff/lane.toml`` at 09:02, commit 4c333b4, extracted layout). At ss, -40 C, however, the full band then reached 4.99 ns (2.5 periods), a 50% reference no longer passed the line at vctrl = 0.45 V, and the recovery bench's line search failed there. The floor is now 1.1 um, which gives 2.47 and 4.55 ns at ff, -40 C, the short end at 1.47 ns at ss, 125 C, and a passing recovery at ss, -40 C (``signoff sim`` at 09:54 and 09:56, extracted layout).

Tap spacings spread by the drawn line's bias ripple
   On the extracted line with the narrowed floor, the DLL at tt, 250 MHz and 50% duty read 3.87 degrees of spacing error against 0.36 degrees on the same schematic, and the duty error rose from 0.27 to 1.38% (``signoff sim`` at 08:39 and 08:47, extracted layout and schematic). Hand runs of the open line at its settled vctrl (0.786 V) gave tap-to-tap delays of 996, 1032, 999 and 967 ps, while every stage cell extracts to the same devices and the same wiring within 0.06 fF. With every coupling capacitor of the extraction removed the stages were equal again, and with those to the bias nodes alone removed they were equal within 5 ps. Each drawn stage couples about 0.3 fF into vbf and into vbp. These nodes are held by diode devices through about 130 fF, so they settle over a few ns, and at half rate their ripple repeats with the period, so each stage switches on its own part of it. An ideal 390 fF on each node took the spread to 11 ps and 1 pF to 5 ps. The bias decoupling is now three 8 by 5 um devices on each node (about 1 pF), which gives 997, 1007, 1001 and 993 ps on the extraction (hand run at 09:00).

Spacing at ff, 125 C on the drawn line
   On the schematic line the DLL at ff, 125 C, 500 MHz read 3.39 deg of spacing error; on the extracted line it exceeds 4 deg: 4.58 deg at 50% duty from the open-loop lock (``dll`` in the CI run of 02:54 on 2026-12-24, commit 56eaab6), and past 4 deg too at 50% after the logic's restart and at 30% from the open-loop lock. Its cause is not yet found; the loop sits near the bottom of vctrl there, where the pump's hand-over charge also sets the path short. The spacing row binds at the sign-off corners and holds; the case stays open (``signoff/pending``, dll_ff_hot).

Path offset from the drawn tap lines
   On the extracted line the DLL at ff, 500 MHz and 50% duty settled with the path 0.56% of the period long, against the 0.5% of the row ``dll_path_offset`` (signoff run of ``signoff/lane.toml`` at 09:02, commit 4c333b4). Inside the drawn line tap0 carries 12.7 fF of wiring, the branch to its dummy pulse input included, and tap4 carries 4.9 fF. The DLL still gave tap0 the 5 fF stand-in of that branch beside its route to the PFD, so the PFD's two inputs differed by 12.8 fF. The stand-in is gone now that the branch is drawn, and tap4 carries its two routes, to the PFD and to the clock generator, which leaves 2.8 fF between the inputs. The same run then gives 0.03% (``signoff sim`` at 09:35, extracted layout).

Channel-end gate contacts outside the well
   The generator draws its own n-well around a PMOS, and with the gate contacted at the channel end that well reached 0.475 um below the row, past the cell's well. The notches between neighbouring devices broke the well spacing rule (nwell.2a in both decks, hvi.5 in Magic). The cell's well now starts 0.55 um below the PMOS row.

Ideal wire loads refused by LVS
   LVS refuses ideal elements, so it failed on the schematic's estimated wire capacitors (``cw_*``). The line's schematic now carries no wire estimates, since every bench simulates the extracted line, and the routes from its taps to the PFD and the clock generator are estimated where they are drawn, in the DLL.

Resistor length through GDS
   The snake reference resistor of 16 legs of 10.435 um extracted as 166.15 um from the GDS and 159.95 um from Magic's own cells. The legs are 10.05 um, so the GDS that sign-off extracts gives 160 um.

Old cells painted over
   Magic read the cell files left in the build folder by an earlier run and painted the new cells over them, which gave hundreds of DRC errors. The script deletes the old cells and GDS first.

Supply lines under the head's gates
   Supply lines from the left edge ran under the head's gate jogs and shorted vctrlb and vbfb to vdd. The supply straps are at the right edge.

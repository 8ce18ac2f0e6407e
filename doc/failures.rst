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

The three findings below explain the open DLL rows. Their fixes were tried on the DLL bench at the typical corner (all six combinations of 250 and 500 MHz with 30, 50 and 70% duty then came within 0.5% and 1 degree), but they are not yet in the released blocks, because the lane has not been run on them.

Unequal tap loads
   Inside the VCDL only tap 0 to tap 3 carried the stand-in loads, while outside tap 0 drives only the PFD's reference input and tap 4 drives the PFD's feedback input and a pulse generator. The tap 0 buffer was 21 ps faster than the others and the PFD's reference inverter 10 ps faster than its feedback inverter, which gave the 25 ps long ck0-to-ck90 spacing and the path offset of -12 to -21 ps. Fix: dummies of a PFD input on tap 1 to tap 3 and of a pulse generator on tap 0, so all five tap buffers see one load.

Short pulses swallowed at half rate
   At 250 MHz with 30% or 70% duty the slow node inside each starved stage was still moving when a short pulse ended, so each stage shortened the pulse and the line lost feedback edges, and the loop ran vctrl to the rail. Fix: two minimum transistors gated by the stage's inner node tie the starved side's source node to its rail once the stage has switched.

Line gate cut a short pulse
   ref_buf gated refclk with en directly. When en rose while refclk was high, a pulse of 0.2 T entered the line, armed the PFD's first-edge mask and was then partly swallowed. Fix: en passes through a latch that is transparent only while refclk is low, so the line opens and closes between pulses.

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

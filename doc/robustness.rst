=========================================
PAM4 Receive Slice: Robustness Sweeps
=========================================

1 Runs
======

CI holds each of the DLL's robustness cases at its worst corner and rate: the harmonic-lock detector's bench at ss, -40 C, the recovery after one dropped and one added reference pulse and the detector's relocks at 30% and 70% duty at ss, -40 C at both rates, the re-armed line, and the restart of a running line and the two release phases nearest the line gate's race at tt, ss -40 C and ff 125 C. The other points of those sweeps run outside CI, from the configuration ``sweeps/robustness.toml`` (which includes the locked limits and adds the rows of these points) and the list ``sweeps/robustness.points``, one ``signoff sim`` run a line, by ``make robustness``.

The figures below come from one run of ``make robustness`` with ``ROBUSTNESS_JOBS=4`` and ``RXBENCH_JOBS=1`` (one ngspice thread a point, four points side by side) on commit 01e908c, blocks of commit c4f2ca5, schematic, from 02:01 to 02:32 on 2026-12-23, with up to three single ``signoff sim`` runs beside it on the 8-core machine. Its ten points took 99 CPU minutes (5,872 s user, 54 s system) and 31 minutes of wall time. Every row of every point was met, and no run failed, so nothing of this sweep stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - CPU minutes
   * - ``harmonic_detect``
     - tt at -40 and 125 C, ss at 125 C, ff at -40 and 125 C
     - 45.5
   * - ``dll_recovery``
     - ff at -40 C, 250 and 500 MHz
     - 8.4
   * - ``dll_wake``
     - tt, ss and ff at their own temperatures, 30% and 70% duty, 250 and 500 MHz
     - 33.5
   * - ``dll_phases``
     - tt, releases at phases 1 to 6 of 8 of a 70% duty reference, 500 MHz
     - 11.3

2 Harmonic-Lock Detector
========================

The detector's bench drives the line with its loads at 500 MHz (and at 250 MHz for the half-rate no-flag cases), holds each line delay for 80 ns and reads the flag over the last four periods. The flag must stay low with the line at one period and at about 1.25 periods (1.2 periods at half rate) at 30% and 70% duty, and rise at 1.6 and 2 periods at 50% duty. The margin is the smallest distance of the filtered duty from the threshold over the cases. The ss, -40 C point is CI's (document "PAM4 Receive Slice on SKY130", section 10.1).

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

In every case the smallest margin is that of the 1.6-period flag case (55.9 to 78.6 mV); the no-flag cases lie 84.9 mV or more below the threshold and the two-period case 229 mV or more above it.

3 Recovery at ff
================

The recovery bench starts the loop from the vctrl of a one-period line, drops the reference pulse of cycle 8 or adds one in the middle of its low phase, and ends once the path has held within 1% of the period for 8 cycles with the flag low, or once the flag has held 32 cycles. At ff, -40 C, where the full band's slope and so the loop gain is highest, every case pulled back without a flag.

.. list-table::
   :header-rows: 1

   * - Reference
     - Case
     - Back within 1% of T
     - Excursion
     - Flag
     - Final delay
   * - 500 MHz
     - dropped / added
     - in 21 / 18 cycles
     - 0.142 / 0.210 T
     - low / low
     - 1.0002 / 0.9991 T
   * - 250 MHz
     - dropped / added
     - in 16 / 17 cycles
     - 0.163 / 0.212 T
     - low / low
     - 1.0016 / 0.9966 T

4 Relocks at 30% and 70% Duty
=============================

Each relock starts from the preset after idle and ends once the path has held within 1% of the period for 16 cycles with the flag low. The harmonic-lock detector's output stayed low through every one (row harmonic_detect_relock, 0 cycles high at every point). Each corner runs at its own temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - 500 MHz, 30 / 70%
     - 250 MHz, 30 / 70%
   * - tt, 27 C
     - 52 / 51 cycles, 1.0006 / 0.9994 T
     - 48 / 46 cycles, 1.0002 / 0.9987 T
   * - ss, 125 C
     - 83 / 83 cycles, 0.9969 / 0.9977 T
     - 60 / 59 cycles, 0.9980 / 0.9985 T
   * - ff, -40 C
     - 42 / 39 cycles, 0.9997 / 0.9996 T
     - 41 / 39 cycles, 1.0011 / 1.0007 T

5 Release Phases
================

The restart is released at phases 1 to 6 of 8 of a 70% duty reference at 500 MHz, tt; CI holds phases 0 and 7, where dll_en rises within an eighth of a period of the reference's rising edge. All six locked (row dll_release_phases), in 50 to 52 cycles, at 0.9994 to 1.0006 T.

.. list-table::
   :header-rows: 1

   * - Phase
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - Cycles to lock
     - 52
     - 51
     - 50
     - 50
     - 51
     - 51
   * - Final delay
     - 1.0002 T
     - 0.9994 T
     - 0.9998 T
     - 1.0003 T
     - 0.9997 T
     - 1.0006 T

6 What the Sweep Leaves Out
===========================

The sweep runs the detector, the recovery, the relocks and the release phases on the schematic only. It has no runt reference edge and no recovery case at 125 C (``signoff/pending``, recovery_runt_and_hot), and no restart or release case at ff, 125 C beyond CI's, where the loop locks about 1% of the period short (``signoff/pending``, dll_ff_hot).

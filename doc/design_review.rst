=====================================
PAM4 Receive Slice: Design Review
=====================================

1 Findings on the Plan
======================

The plan was reviewed before design work against the requirements and the locked limits. The table below keeps each finding with its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where the part that carries the fix is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The PFD compared the raw reference with a buffered tap, so eight stages plus one tap buffer were forced to one period (10 to 25 degrees of spacing error at 500 MHz).
     - serious
     - Tap 0 is the line input through a tap buffer identical to the others, with the same load, and the PFD compares tap 0 with tap 4 (after stage 8). The first-edge mask acts on the reference flop's reset.
     - ``dll_duty_error`` and ``dll_phase_error`` at every corner. The ``dll`` bench prints ``path_offset_ps``.
   * - DR-2
     - The retime chain put the symbols of one cycle into four different cycles, so three symbols in four were wrong.
     - serious
     - Deskew flops bring the four symbols of a cycle onto one phase-0 edge, the last stage lands half a cycle from the demux edge, and the order of d[15:0] is stated once (datasheet, section 4).
     - The known level sequence at the start of the lane run, one latency for every compared symbol, and the ``prbs_*`` rows.
   * - DR-3
     - Nothing set the sampling point, which moves about 0.4 UI across corners.
     - serious
     - The lane bench sets the transmitter's launch offset at each corner from its own block measurements (clock path delay from the DLL run, eye centre from the front-end pulse response) and prints ``lane.sampling_offset_ps``. The model takes this over once it exists.
     - ``prbs_errors`` and ``eye_height_slow`` at the slow and fast corners, with the offset printed.
   * - DR-4
     - The first-edge mask alone let a running line lock to two periods.
     - serious
     - One restart at power-up, rate change and wake empties the line, presets vctrl to the fast end and releases the line and the PFD together with the mask. The VCDL carries the preset switch.
     - Pending: ``dll_restart_cases`` (a case enabled on a running line at 1.5 T, a rate-change case) and ``lane:spec:dll_relock_slow``.
   * - DR-5
     - In idle vctrl floated without a time bound, and the logic's only clock came from the line.
     - serious
     - The control domain runs on wclk from the always-on divider (``ref_div``), idle stops the line, and every wake restarts the DLL from the preset.
     - Pending: ``lane:spec:dll_relock_slow`` and the wake rows (logic and model not built).
   * - DR-6
     - The eye-margin search had no pass criterion, and an all-zero stream read as error-free.
     - serious
     - Rule for the logic: checker in lock first, a run of more than six zeros is an error, the walk saturates and a rail counts as an edge, and calibration fails with a flag.
     - Pending: ``logic`` and ``lane:spec:logic_calibration_failure_flagged``.
   * - DR-7
     - The DAC span covered the thresholds but not the search's error edges.
     - serious
     - The CTLE outer level is budgeted at +-170 mV and the DAC is designed for at least +-220 mV at its weakest corner.
     - ``dac_span_above`` and ``dac_span_below``.
   * - DR-8
     - DLL runs of one or two loop time constants read an unsettled loop.
     - serious
     - Each DLL run finds the settled vctrl by open-loop bisection on the VCDL alone, closes the loop from there and measures over the last cycles.
     - The ``dll`` bench prints ``cycles_run``, ``vctrl_settled_v`` and ``vctrl_drift_mv``.
   * - DR-9
     - The CI run did not fit its budget.
     - serious
     - DR-8, faults aimed at short rows, ``alter`` rather than ``alterparam`` with ``reset`` in the slicer search.
     - CPU and wall time of each CI run, recorded in the README.
   * - DR-10
     - The lane run ignored the pipeline latency.
     - minor
     - The run goes on for the latency plus one word (48 symbols of run-on).
     - ``prbs_count_typical`` and ``prbs_count``.
   * - DR-11
     - A literal even-split null search never ends.
     - minor
     - Rule for the logic: the null is the code at which the majority of decisions changes sign.
     - Pending: ``logic``.
   * - DR-12
     - The null could not see the outer slicers through the decode.
     - minor
     - Rule for the logic: the other two slicers of the phase are parked at DAC ends.
     - Pending: ``logic``.
   * - DR-13
     - Re-arming the mask with edges in the line mis-pairs them.
     - minor
     - The line is emptied before release (DR-4).
     - Pending: ``dll_restart_cases``.
   * - DR-14
     - The energy table did not add up and the DAC current was low.
     - minor
     - The DAC is sized from the slicer's gm.
     - ``energy_typical``.
   * - DR-15
     - The termination was off-centre over corners.
     - minor
     - Centred at 98 ohm at 27 C.
     - ``termination`` at both temperature ends.

2 Cases from the Second Review
==============================

A second reading of the plan raised the four cases below. Each one held for the plan as written. The parts that carry three of the fixes (logic, model and flow) are not built yet, so their rules are written into the datasheet and the cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Wake waited for error-free words, but only the PRBS7 checker judges them, so wake on live traffic ended in its time-out.
     - serious
     - Wake ends when the fixed settle count expires, and the count covers the 400-cycle relock limit. The model's bench, not the sequencer, times the first error-free word.
     - Pending: ``case_wake_on_live_data``.
   * - R2-2
     - No launch or capture edge was agreed for d[15:0] and clk250, so a hold failure passed sign-off.
     - serious
     - The demux launches d[15:0] on the falling edge of clk250 for capture on the rising edge (datasheet, section 4). The flow's input delays are to be taken from the demux bench at the slow and fast corners.
     - The lane bench reads d[15:0] on the rising edge of clk250 at every corner. Pending: ``case_demux_flow_delays``.
   * - R2-3
     - The decode gives binary levels, but the PRBS checker expects Gray-coded bits, so the checker never locks.
     - serious
     - d[15:0] carries binary levels (b1 = t1, b0 = t0 xor t1 xor t2). The logic forms the low data bit as b1 xor b0 before the checker and the word output, and the model drives the same binary bits.
     - The lane bench compares the binary levels with the sent levels. Pending: ``case_gray_in_logic``.
   * - R2-4
     - Writing the rate bit before the reference changes could lock the DLL to two periods.
     - serious
     - A rate change is accepted only in idle, and the reference must be stable at the new frequency before wake (datasheet, section 5).
     - Pending: ``case_rate_change_in_idle``.

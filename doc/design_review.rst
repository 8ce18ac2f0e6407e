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
     - Bench ``dll_restart`` at the typical corner (a restart applied to a line running at 1.5 T, and a rate change in idle, each locking at one period) and ``dll_relock_slow`` (bench ``dll_wake``), which starts from the preset.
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
     - The run goes on for the latency plus one word (32 symbols of run-on after a measured latency of 24 symbols counted from the reset at 1 ns).
     - ``prbs_count_typical`` and ``prbs_count``.
   * - DR-11
     - A literal even-split null search never ends.
     - minor
     - The logic's null finds the code at which the majority of 64 decisions changes sign.
     - The ``logic`` bench's training case on a noise-free model.
   * - DR-12
     - The null could not see the outer slicers through the decode.
     - minor
     - The logic parks the other two slicers of the phase at DAC ends during a null.
     - The ``logic`` bench's null case with unequal offsets on all twelve slicers.
   * - DR-13
     - Re-arming the mask with edges in the line mis-pairs them.
     - minor
     - The line is emptied before release (DR-4).
     - Bench ``dll_restart`` and bench ``dll_phases`` (release swept over eight phases of the reference cycle).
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

A second reading of the plan raised the four cases below. Each one held for the plan as written. The logic and the model now carry the fixes of three of them. The flow, which carries the rest of R2-2, is not built yet and stands in ``signoff/pending``.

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
     - The ``logic`` bench's idle wake on random data, and the wake rows ``wake_full_rate`` and ``wake_half_rate`` timed by the model.
   * - R2-2
     - No launch or capture edge was agreed for d[15:0] and clk250, so a hold failure passed sign-off.
     - serious
     - The demux launches d[15:0] on the falling edge of clk250 for capture on the rising edge (datasheet, section 4). The flow's input delays are to be taken from the demux bench at the slow and fast corners.
     - The lane bench reads d[15:0] on the rising edge of clk250 at every corner, and the logic captures it on that edge. Pending: ``case_demux_flow_delays`` (flow not built).
   * - R2-3
     - The decode gives binary levels, but the PRBS checker expects Gray-coded bits, so the checker never locks.
     - serious
     - d[15:0] carries binary levels (b1 = t1, b0 = t0 xor t1 xor t2). The logic forms the low data bit as b1 xor b0 before the checker and the word output, and the model drives the same binary bits.
     - The lane bench compares the binary levels with the sent levels. The ``logic`` bench trains through the model's decode, which drives binary levels, and the checker locks only on the Gray bits that the logic forms.
   * - R2-4
     - Writing the rate bit before the reference changes could lock the DLL to two periods.
     - serious
     - A rate change is accepted only in idle, and the reference must be stable at the new frequency before wake (datasheet, section 5).
     - The ``logic`` bench's case that writes the rate bit outside idle, and the rate-change case of bench ``dll_restart``.

3 Findings on the First Lane
============================

The first lane was reviewed by reading its netlists, its bench code and the waveforms of a whole CI run, with short single-thread runs of one block where reading could not decide. The findings and their covering runs are kept below. Where a covering row is not met, it stands in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - Tap 0 carried about half the load of taps 1 to 4, so its buffer was about 20 ps fast and the spacing read 94 to 96 degrees.
     - serious
     - Every tap buffer drives one copy of a PFD input and one of a pulse-generator input, used or dummy (``vcdl_dumpfd``, ``vcdl_dumpulse``), and the ``vcdl`` bench loads the taps as the DLL does.
     - ``dll_phase_error`` at every corner, with ``path_offset_ps`` printed by bench ``dll``.
   * - DR-17
     - The band-switched bias nodes rippled 19 to 29 mV against 8 to 9 mV on the main nodes and skewed the inner tap spacings.
     - serious
     - MOS capacitors on vctrlb, vbfb and vbpb, and wider pass gates to the main nodes.
     - ``dll_phase_error``. The ripple itself is printed by no bench since the VCDL bench measures only the band ends (pending: ``vcdl_bias_ripple``).
   * - DR-18
     - One lost or extra edge left the PFD paired wrongly for good, and the line gate cut a reference pulse when en rose in a high phase.
     - serious
     - ref_buf latches en while refclk is low; ``slip_detect`` flags vctrl within 0.15 V of a rail and the logic restarts the DLL.
     - Benches ``slip_detect``, ``dll_recovery``, ``dll_rearm`` and ``dll_phases``, and ``dll_duty_error`` at 250 MHz.
   * - DR-19
     - The VCDL bands missed their long ends at ff -40 C (2.07 and 3.90 ns).
     - serious
     - Band bias reworked; the long end is measured with an isolated edge through an empty line.
     - The four ``vcdl_*`` rows at every corner and both temperature ends.
   * - DR-20
     - The open-loop search took the third edge while the delay still rose, and a 20 ps step moved spacings by 2 to 7 ps.
     - serious
     - ``settle_vctrl`` accepts a delay once two successive edges agree within 1 ps, in one ngspice session that ends within 2 mV of its best settled value; the closed loop measures once vctrl and the path offset have settled; the lane's DLL run lasts 68 cycles; the step check is recorded in the failure notes.
     - Bench ``dll`` (``vctrl_drift_mv``, ``cycles_run``) and the step check in the failure notes, section 3.
   * - DR-21
     - The DAC span was measured with an ideal clock; with the lane's loaded phase buffer code 63 reached only +151 mV.
     - serious
     - The slicer bench and the threshold curve clock the slicer through phase_buf with the lane's load of one phase; the DAC current arrives with the tail current and the DAC is rescaled.
     - ``dac_span_above`` and ``dac_span_below`` on 30 mismatch samples at every corner.
   * - DR-22
     - The slicer's offset was about 20 mV sigma, mostly from the small latch and precharge devices.
     - serious
     - Contributors found one device group at a time with ``mult``; input pair, latch and DAC resized.
     - ``slicer_error_untrimmed`` (printed) and ``slicer_trim_error``.
   * - DR-23
     - The lane's thresholds came from a slicer set up unlike the lane's, and no margin was measured.
     - serious
     - The threshold curve uses the lane's clock load; the lane prints each slicer's margin to the nearest level above and below.
     - Project row ``threshold_margin`` (at least 20 mV) at every corner.
   * - DR-24
     - Wake waited for error-free PRBS words on live traffic.
     - serious
     - Wake ends on the settle count (see R2-1).
     - The ``logic`` bench's idle wake on random data; ``wake_full_rate`` and ``wake_half_rate``.
   * - DR-25
     - No launch or capture edge was agreed for d[15:0] (see R2-2).
     - serious
     - Launch on the falling edge of clk250, capture on the rising edge.
     - Pending: ``case_demux_flow_delays`` (flow not built).
   * - DR-26
     - The decode gives binary levels but the checker expects Gray bits (see R2-3).
     - serious
     - The logic forms b1 xor b0; the model drives binary levels.
     - The ``logic`` bench's training cases.
   * - DR-27
     - A rate written before the reference changed could lock the DLL to two periods (see R2-4).
     - serious
     - The rate bit is taken only in idle.
     - The ``logic`` bench's rate case and bench ``dll_restart``.
   * - DR-28
     - The lane would run thresholds trained on the model's mismatched slicers.
     - serious
     - The lane's codes come from training on the model with the nominal threshold curve.
     - The ``prbs_*`` rows and ``threshold_margin``.
   * - DR-29
     - Slip recovery was exercised nowhere.
     - serious
     - DLL slip cases with ``slip_detect`` in the deck; the model's slip event after t_slip; the logic bench's slip cases.
     - Bench ``dll_recovery`` at ss and ff, both rates (project rows ``dll_recovery_*``), the re-armed case (``dll_restart`` at tt, ``dll_rearm`` at ss, -40 C), and the ``logic`` bench's slip at wake and slip during training.
   * - DR-30
     - The slip count would fire in idle and corrupt training.
     - serious
     - The count runs only while the loop runs and clears at every restart and in idle; a restart repeats the search step in progress.
     - The ``logic`` bench's long idle with vctrl drifting into the window, and its slip during training.
   * - DR-31
     - The model sampled at the clock's crossing, not where the slicer decides.
     - serious
     - The slicer curve measures the aperture delay with the loaded phase buffer; the model adds it to each sampling instant and the lane reads its eye at the crossing plus that delay. The responses of the lane's training are taken with the twelve slicers clocked, because idle slicers load the CTLE less and put the model's eye centre about 100 ps early (failure notes, section 4).
     - ``model_eye_agreement`` and ``threshold_margin``.
   * - DR-32
     - A fixed settle count could not absorb one slip during wake.
     - serious
     - A dwell of 8 wclk and a settle count restarted by every restart.
     - The ``logic`` bench's slip at wake, and the wake rows.

4 Findings on the Trained Lane
==============================

The trained lane was reviewed by reading its netlists, benches and layout script, with short single-thread runs of one block at a time, three held-out cases and a trial of the logic flow. The plan was fixed for each finding below. A finding whose fix is not built yet names its entry in ``signoff/pending``, which holds it until the covering run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - On the clocked slicer the threshold step from code 31 to 32 is -5.2 mV at tt and -8.4 mV at ff, and the carries into 16 and 48 are half an LSB low, because the code switches' gates are kicked as the steering nodes swing.
     - serious
     - Stiff code-switch gates (drivers scaled with each cell, local decoupling) or cascoded units; ``dac_dnl`` read from the 63 steps of the clocked slicer at every corner.
     - Pending: ``dac_dynamic_step``.
   * - DR-34
     - The slicer benches hold the input common mode at 1.2 V while the CTLE output sits at 1.143 V (ss) and 1.262 V (ff), which moves the thresholds by about one LSB.
     - serious
     - Curve, samples, span and clock-to-q taken at the CTLE's output common mode of each corner, from the front end's operating point.
     - Pending: ``slicer_common_mode``.
   * - DR-35
     - The offset before trim is 11.5 mV sigma, set by the DAC's steering pair (7.3 mV) and the lvt latch pair (6.9 mV), not by the groups that were enlarged.
     - minor
     - Four times the area for the steering and dump pairs and twice for the latch nfets, with a larger last stage in the phase buffer.
     - Pending: ``slicer_offset_sigma``; printed as ``slicer_error_untrimmed``.
   * - DR-36
     - The extracted delay line takes 833 ps a stage pair at ss 125 C against 408 ps on the schematic, because its stage nodes are routed across a channel.
     - serious
     - Each stage drawn as one compact cell, the static inverters two to three times wider and the starved side twice, the floor kept.
     - The line resized on the schematic (starved side and its switches twice, static inverters 2.5 times, floor 1.6 times) meets every ``vcdl_*`` row at every corner and both temperature ends. Each stage is drawn as one compact cell, DRC and LVS clean, and the drawn rows ``vcdl_full_rate_short_drawn`` and ``vcdl_full_rate_long_drawn`` hold on the extraction in the CI run recorded in the README. Pending: ``vcdl:spec:vcdl_half_rate_long_drawn`` (4.08 ns at ff -40 C, charge sharing with the starving nodes), ``vcdl_wire_estimates`` and ``vcdl_layout``.
   * - DR-37
     - At ss, -40 C, 1.71 V the full band reaches 4.56 ns, so the loop can lock silently at two periods, and the slip rows asked for a slip that a well-damped loop never makes.
     - serious
     - No lock at 0 or 2 T at any corner (band's long end under 1.5 T, or a harmonic-lock detector that raises the flag); recovery rows in place of the slip rows.
     - The harmonic-lock detector (block ``harmonic_detect``, its flag ORed into slip) with its own bench and rows ``harmonic_detect_*`` at ss -40 C in CI and at the other corners and temperature ends in the robustness sweep; project rows ``dll_recovery_*`` (one dropped and one added pulse at ss -40 C in CI and at ff -40 C in the sweep, both rates) and ``dll_rearm_cold_*`` (the re-armed case at ss, -40 C, which the detector trips). Pending: ``harmonic_lock``, and ``recovery_runt_and_hot`` for the runt edge and the 125 C end.
   * - DR-38
     - The loop gain per cycle spreads five times between the rates (g up to 0.45 at half rate), and the settle test asked ss at 500 MHz for a path offset it can never reach.
     - serious
     - Loop scaled with the rate bit so that g stays under 0.25 and the time constant within 30 cycles; settling judged on drift alone.
     - A 2.2 pF loop capacitor with a 2.8 pF share switched in at half rate (DR-51); project rows ``dll_loop_gain`` and ``dll_time_constant`` on the ``dll`` bench, and settling on drift alone, in the CI run recorded in the README.
   * - DR-39
     - The static path offset has two unbudgeted parts: unequal tap wiring in the drawn line (-5.8 ps) and pump switch charge (+13.3 ps at ff 125 C, 1.71 V).
     - serious
     - Equal tap wiring, and pump switches sized for equal charge or half-size dummies.
     - Project row ``dll_path_offset`` on the ``dll`` bench in the CI run recorded in the README. Pending: ``pump_hand_over_charge``, ``crossed_corners`` and ``vcdl_layout`` (switch sizing tried, failure notes section 3).
   * - DR-40
     - One regression run cost 728 CPU minutes, and benches shared results through a deck store.
     - serious
     - No store; sequence decks without the slicer and DAC clock loads that their figures never read, once shown equal; the lane's window cut to its compared symbols and latency; shorter slicer samples; CI prints each bench's CPU minutes.
     - The per-bench CPU table of the CI run recorded in the README, and the comparison in the failure notes.
   * - DR-41
     - At 520 MHz the DLL bench's measuring window ended past the trace, and the bench refused any reference but 250 and 500 MHz.
     - minor
     - Any reference inside each band, and windows clamped to the trace.
     - Project rows ``dll_off_nominal_duty`` and ``dll_off_nominal_phase`` (520 MHz at tt).
   * - DR-42
     - The slicer's clock-to-q budget of 350 ps was not derived from the retime chain, which keeps 946 to 983 ps of setup margin at ss.
     - minor
     - Each retime transfer's setup margin bounded at 400 ps and printed by a bench at every corner; clock-to-q becomes a derived figure.
     - Pending: ``slicer_clock_to_q``.
   * - DR-43
     - The error-rate estimate used 0.73 mV of noise from the front end alone and 2.8 ps of deterministic spread as jitter.
     - minor
     - Slicer input-referred noise from seeded transient noise, and clock-path random jitter from device noise, both printed, with the margin at 1e-12.
     - Pending: ``ber_noise_sources``.
   * - DR-44
     - No bench gives the power of any mode, and idle power was never measured.
     - minor
     - A bench measures the supply current in idle, full rate and half rate at every corner.
     - The rows ``power_full_typical``, ``power_half_share`` and ``power_idle_share`` on the bench ``power`` (``signoff sim`` at 08:39 to 08:52 on 2026-12-23, commit cee662d, schematic; datasheet, section 10.4). Pending: ``power_idle_settle``, since idle is still falling in its window.
   * - DR-45
     - The flow's clock group hid the crossings, and the capture of d[15:0] failed setup with a guessed input delay.
     - serious
     - Input delays on d[15:0] from the demux bench at ss and ff; a maximum delay without hold check on every crossing in place of the clock group.
     - The ``flow_*`` rows on the bench ``flow``, which runs the demux deck at ss and ff for the input delays, in the CI run recorded in the README; the checker's error term and the observe select are registered (Design Failures, section 6).
   * - DR-46
     - The first CPU table could not hold the runs it counted (about 400 CPU minutes at their floors against 300 allowed).
     - minor
     - A table rebuilt from measured cost times row count: 450 CPU minutes (65 minutes on 8 cores) with the drawn line and the flow, aiming at 300.
     - The per-bench CPU table of the CI run recorded in the README; ``ci_time`` in ``signoff/pending`` while the run is over its aim.
   * - DR-47
     - A tap-order harmonic detector would fire on every relock at 30% duty, for 9 to 13 wclk, longer than the 8-wclk dwell.
     - serious
     - A detector that reads a delay over 1.5 T by a duty-independent edge order, loads every tap alike and is checked relocking at 30% and 70% duty.
     - Block ``harmonic_detect``: an SR latch set by tap 0 and reset by tap 1, the same edge stage on every tap; rows ``harmonic_detect_*`` on its own bench, and ``harmonic_detect_relock`` (relocks from the preset at 30% and 70% duty, both rates) at ss -40 C in the CI run recorded in the README, and at tt, ss and ff at their own temperatures in the robustness sweep (document "Robustness Sweeps"). Pending: ``harmonic_lock`` for the runt edge.
   * - DR-48
     - Scaling the pump current down at half rate would double the offset its switch charge causes.
     - minor
     - A switched share of the loop capacitor, or matched switch charge; the path offset held to 0.5% of the period.
     - The switched share of the loop capacitor, and the rows ``dll_loop_gain`` and ``dll_path_offset``, in the CI run recorded in the README.
   * - DR-49
     - Turning the common-mode divider off in idle would leave vcm 0.8 ms from its level after wake, against 2.4 us allowed.
     - minor
     - The divider stays on in idle and its current is counted in idle power.
     - The bench ``power``, whose idle deck keeps the divider on (0.42 to 0.52 mW in idle over the corners; datasheet, section 10.4).
   * - DR-50
     - The model's slip time came from slip cases in which the loop never slips.
     - minor
     - t_slip and the parked vctrl from the re-armed case at each corner, run by the blocks bench.
     - ``blocks`` prints ``slip_time_ns`` and ``slip_parked_vctrl_v`` from the re-armed case (a line at 1.5 T) at each corner; at the sign-off corners the case does not trip, and at ss, -40 C the harmonic-lock detector trips it (pending: ``model_slip_time``).

5 Findings on the Repaired Clock Path and the Trained Lane
===========================================================

The repaired clock path, the benches and their cost, and the trained lane were reviewed by reading the landed netlists, benches and waveforms, with a few single-thread runs of one bench at one corner and a run of the logic's training on a smaller signal. The plan was fixed for each finding below (architecture, sections 3, 5, 8 and 10).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-51
     - The 1.8 pF half-rate share joined vctrl through a transmission gate of 44 to 49 kohm at 0.9 to 1.0 V (ss, -40 C, 1.71 V), where the half-rate loop settles, so the loop gain read 0.275 and a dropped pulse carried the path to 1.433 T.
     - serious
     - The share switched at its bottom plate by an nfet to vss with a full-supply gate, sized for g under 0.25 with margin; loop-gain rows at both temperature ends.
     - Project rows ``dll_loop_gain_cold``, ``dll_loop_gain_hot``, ``dll_time_constant_cold`` and ``dll_time_constant_hot`` (ss -40 C and ff 125 C, both rates) and ``dll_relock_cold`` in the CI run recorded in the README.
   * - DR-52
     - The detector's no-flag rows assumed a good loop never passes 1.25 T, but a passing recovery reached 1.433 T at 250 MHz, and the detector's bench ran at 500 MHz only.
     - serious
     - A no-flag case at 250 MHz at the largest recovery excursion, and the rows' reasons corrected.
     - Project rows ``harmonic_detect_half_short_30``, ``harmonic_detect_half_short_70`` and ``harmonic_detect_half_short_periods`` at ss -40 C in the CI run recorded in the README.
   * - DR-53
     - The logic rows were judged on a parameter file written six circuit changes earlier.
     - serious
     - The logic bench's cases run in the blocks bench at tt on the parameters it has just measured.
     - Pending: ``logic_params_same_run``.
   * - DR-54
     - No circuit fault moved a model row, and the third fault patched the C++ model.
     - minor
     - A circuit fault caught by a model row at one corner, and the logic fault in ``rtl/``.
     - The fault ``checker_zero_run_dropped`` (the checker's zero-run rule left out of ``rtl/``), caught by ``logic_failures`` through the logic bench's stuck-low case. Pending: ``fault_model_row``.
   * - DR-55
     - The DLL bench repeated the 50% run's open-loop search in its 30% and 70% runs, ran the pump-gain deck where no row reads it, and searched the half band on a step finer than its resolution.
     - minor
     - Only the work each run's rows read; the half band's step and agreement scaled to its period.
     - The ``dll`` bench's CPU minutes in the CI table of the README (CI run of 07:23 on 2026-12-23, commit 422cd73).
   * - DR-56
     - The release and restart timing cases ran at tt alone, although a latch race moves with process, supply and temperature.
     - serious
     - The releases nearest the race and the restart of a running line also at ss -40 C and ff 125 C.
     - Project rows ``dll_release_race``, ``dll_release_race_cold``, ``dll_release_race_hot``, ``dll_restart_running_cold`` and ``dll_restart_running_hot`` (bench ``dll_race`` and ``dll_restart``) in the CI run recorded in the README. At ff 125 C the loop locks about 1% of the period short, so the hot release and restart rows do not hold within 1% (pending: ``lane:spec:dll_release_race_hot``, ``lane:spec:dll_restart_running_hot`` and the rows beside it, and ``dll_ff_hot``).
   * - DR-57
     - In the lane's own clocked deck the code-16 slicers decide at -92 to -95 mV where the slicer bench's curve gives -114.9 mV, and they hold their last decision over a band at least 2 mV wide.
     - serious
     - The threshold curve, the DAC span and the threshold margins taken in situ at each corner; training on that curve.
     - Pending: ``threshold_curve_in_situ``.
   * - DR-58
     - The lane launched its symbols from the reference source's start of rise, 25 ps before the crossing from which the model measures its phase delays.
     - minor
     - Launch from the measured reference crossing; each phase's sampling time printed and held within 5 ps of the model's.
     - Pending: ``lane_sampling_instant``.
   * - DR-59
     - ck0 moved from +12.6 to -9.0 ps against its settled place inside the compared window.
     - minor
     - The line's bias nodes started from the bench's own settled DLL run, and the drift over the window printed.
     - Pending: ``lane_settled_window``.
   * - DR-60
     - The clocked front-end responses were clocked for 0.800 ns while the model samples them at 0.900 ns.
     - minor
     - The trained code's clocked response run again at the clocked centre.
     - Pending: ``lane_clocked_centre``.
   * - DR-61
     - Training put the outer thresholds 16 codes from each null whatever the signal's amplitude, so a smaller swing timed out at the lock step on an open eye. The energy figure did not say that it leaves out the logic.
     - serious
     - A level search after the nulls for the first lock, and scaled-signal cases in the logic bench; the logic's power from the flow's report beside the energy figure.
     - Pending: ``training_level_search`` and ``energy_scope``.
   * - DR-62
     - The regression run fitted only a machine of eight cores, about 140 of its 427 CPU minutes going to robustness cases where no finding is at its worst.
     - serious
     - CI keeps every row of the specification and each finding at its worst corner and rate; the rest runs in a sweep outside CI whose results are recorded.
     - The CI's CPU table in the README (CI run of 07:23 on 2026-12-23, commit 422cd73, 382 CPU minutes), and the robustness sweep (``make robustness``, document "Robustness Sweeps").
   * - DR-63
     - The DAC's reach in situ may fall under the 220 mV of the signal budget if the in-situ curve has less gain.
     - serious
     - The span rows judged on the in-situ curve at codes 0 and 63, and the DAC's unit current raised if needed.
     - Pending: ``threshold_curve_in_situ``.
   * - DR-64
     - The CPU table had no room for the in-situ curve.
     - minor
     - One ramp deck a corner in both directions, priced from a measured run.
     - Pending: ``threshold_curve_in_situ``.
   * - DR-65
     - The model still trained on the bench curve, and an in-situ check at the fit's own codes could not fail.
     - minor
     - Training on the in-situ nominal curve, each twin offset by its bench sample, and the curve checked at codes the fit does not use.
     - Pending: ``threshold_curve_in_situ``.
   * - DR-66
     - Moving the sweeps out of CI left the restart at tt alone and the releases nearest the race at no stated corner.
     - serious
     - CI keeps the two releases nearest the race and the restart of a running line at tt, ss -40 C and ff 125 C.
     - The rows named under DR-56.
   * - DR-67
     - At full rate the share's bottom plate floated, was driven to about -0.7 V as vctrl settled after a half-rate preset, and rejoined the loop through the switch's drain.
     - serious
     - The plate held where it can't fall below vss at full rate.
     - Project rows ``dll_restart_rate_change_cold`` and ``dll_restart_rate_change_periods_cold``; the ``dll_restart`` bench prints ``rate_change_share_plate_min_v``.

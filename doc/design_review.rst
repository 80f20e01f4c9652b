Design review of the dubcp plan
===============================

The plan was reviewed before any circuit work by reviewers who had no part in it and saw only the
specification and the plan. They worked concrete cases by hand and with the kit's model and Liberty
numbers, and ran no circuit simulation. A second reading of the plan later added cases S1 to S4, and
a review of what release 0.1 measured on transistors added R13 to R17, and a review of release 1.0
as landed added R18 to R22, and a review of release 1.1 with its CI restructure added R23 to R25.
No requirement was eased.

The table keeps each fault with its failing case, its severity, the fix, and the test or run that
covers it now. Where the covering part is not built or not yet met, the fault stands in
``signoff/pending`` under the key given in the last column. Figures marked CI 506a6c6 come from the
``signoff run`` on ``signoff/dubcp.toml`` and ``signoff/dubcp_pump.toml`` that ``.ci/run`` made in a
clean clone of commit 506a6c6 (release 0.3), with the pump as its extracted layout, and those
marked CI c58fd08 from the same run on commit c58fd08 (release 1.2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth taken as the open-loop crossover, while the row reads the closed loop. The old
       loop (200 uA, 330 MHz/V, 10 kOhm, 18 pF, 1.4 pF) crosses over at 3.07 MHz but is
       4.78 MHz wide closed-loop, over the 3.75 MHz maximum.
     - serious
     - Bandwidth is the closed-loop -3 dB frequency of the jitter transfer, margin is taken at
       crossover. New loop: 6.0 kOhm, 50 pF, 3.9 pF at 200 uA, giving 2.87 MHz, 1.84 MHz
       crossover and 60 degrees.
     - ``tests/test_loopcalc.py`` holds both loops' known answers. The model bench prints the
       closed-loop figure (``bandwidth_min_mhz``, ``bandwidth_max_mhz``) and the margin at
       crossover at every lock point of its cold starts, at every corner: 2.31 to 3.07 MHz and
       at least 57.0 degrees in CI 506a6c6.
   * - R2
     - A PFD of kit flip-flops overlaps UP and DN for 0.38 to 0.77 ns, so 8% up/down mismatch
       gives 40 to 59 ps of static phase error.
     - serious
     - Hand-written transistor PFD with a short reset path, overlap 120 to 200 ps at every
       corner and no shorter than the switches' turn-on.
     - The pump bench prints ``overlap_ps`` beside ``phase_error_ps`` at every corner. In
       CI 54f3e29 the overlap is 108 to 138 ps at tt, 143 to 187 ps at slow and 83 to 110 ps at
       fast, short of 120 ps at tt and fast (``pfd_overlap``). The worst static error is 26.3,
       36.0 and 24.1 ps, unmet at slow (``phase_error``).
   * - R3
     - Charge sharing at the pump's steering node moves up to 600 ps worth of charge at 0.9 V
       when the node sits at mid-window.
     - serious
     - The steering node is held near vctrl by a follower that sets no ratio, and the switches
       sit small beside the sources.
     - Pump bench at 0.3 and 0.9 V at the slow corner. The spur bench (``benches/spur.py``)
       locks the PFD, the extracted pump and the filter at 0.3, 0.6 and 0.9 V and codes 20 and
       31 at the slow corner and prints each point's ripple and sideband. The worst point is
       code 31 at 0.9 V, where the steering node's charge sharing would show first, at
       -86.4 dBc in CI 506a6c6.
   * - R4
     - Gain-trim counts of about 20 differ by up to 2 counts, so the code lands 13% high at fast
       and the bandwidth reaches 3.8 to 4.0 MHz.
     - serious
     - Count both feedback edges, start each gate on a feedback edge, choose the code against 31
       thresholds, budget the terms as a product.
     - ``rtl/dubcp_edge_count.sv`` counts both edges and ``rtl/dubcp_gain_code.sv`` compares the
       difference with 31 thresholds. The logic bench runs ``tb/trim_check.sv`` (counts one apart
       in both directions around every threshold). The model bench trims at every lock point of
       128 cold starts (both references, 8 start phases, 8 targets across a band step) at every
       corner. See R15 for the gate.
   * - R5
     - A binary search that compares with 512 ends a whole step to one side, so lock lands at
       0.24 to 0.27 V or 0.92 to 0.95 V.
     - serious
     - End on the band with the smallest count error, then confirm in the trim that the target
       lies two counts inside the window. See S2, which replaces the plan's "last two bands".
     - Logic bench: targets either side of bands 4, 8 and 12, and the slow-corner table with the
       target 0.95 of a step above a band and 10 MHz below one, each asserting lock between 0.35
       and 0.85 V. The model bench prints the landing range of its cold starts at every corner
       and fails its own check outside 0.35 to 0.85 V. In CI 506a6c6 the locks land at 0.450 to
       0.734 V (tt), 0.451 to 0.740 V (slow) and 0.504 to 0.756 V (fast).
   * - R6
     - The whole transistor loop may take over 30 minutes a corner at 2 ms a step.
     - serious
     - Time the deck, record seconds per step, and use the two-run form at any corner that
       would exceed 30 minutes.
     - The whole deck takes 3.9 s of CPU a simulated nanosecond (7.8 ms a step), so the loop
       bench uses the two-run form at every corner and prints its transistor run's CPU figures.
       The whole transistor run at typical (``make loop-full``, 72 minutes) is recorded in the
       README. The whole of CI took 4881 s in CI 506a6c6, over the 60 minutes that it must stay
       under (``ci_time``).
   * - R7
     - A late or dead feedback clock leaves a wrong band or a hang, with no calibration error.
     - serious
     - Plausibility window on the first count, timeouts in the clk_dig domain, asynchronous
       clear of the fb-domain counters, a zero trim difference as an error.
     - Logic bench: feedback 3 us late (locks), feedback never starting, a frequency that ignores
       vctrl, targets out of reach above and below (each a calibration error within a fixed time).
       The Icarus reset test counts unknown outputs with the feedback running and stopped. The
       longest calibration ends in 5120 clk_dig cycles (65.5 us at 312.5 MHz). In CI 506a6c6 the
       logic bench failed none of its 110 cases and the reset test found no unknown output.
   * - R8
     - At the fast corner a vcobuf follower puts 1.66 V across a collector-emitter, and a bank
       switch drain biased to vdd sees 1.56 V.
     - serious
     - Level shifts between followers and CML stages, at least 0.45 V of degeneration under
       vcc-level nodes, switch drains and the varactor biased near 0.6 V.
     - The osc bench prints ``vce_max_v`` and ``mos_max_v`` at every corner, every band and
       0.3, 0.6 and 0.9 V, at most 1.580 V and 1.271 V (fast, CI 506a6c6). The div bench prints
       the same for the dividers. The loop bench's phase-step run reads every block of the whole
       deck at every corner. There the HBTs hold, but the PFD, the extracted pump and, at fast, refbuf,
       div4 and tspc_div2 put more than 1.32 V across an LV MOS (``pfd_stress``,
       ``pump_stress``).
   * - R9
     - The TRIM register cannot hold two 11-bit counts in 16 bits.
     - minor
     - Each count is stored as its offset from nominal.
     - TRIM holds each count as a signed, saturated 8-bit offset from 2048
       (``rtl/dubcp_regs.sv``), read in the logic bench.
   * - R10
     - C1 still holds about 0.77 V when a 0.1 us preset releases after the 0.9 V trim.
     - minor
     - The preset drives the C1 node too and holds 1 us.
     - The preset cell drives vctrl and the C1 node, and the logic holds the mid tap for at least
       1 us. The model bench prints ``vctrl_release_v`` at every corner, 0.601 V (tt), 0.571 V
       (slow) and 0.630 V (fast) in CI 506a6c6.
   * - R11
     - At vdd 1.14 V only 0.24 V is left above the window, and the preset taps follow vdd.
     - minor
     - Size the up source and switch for 0.24 V at code 31 at slow, and take the step current
       from the preset ladder so that the supply cancels.
     - Pump bench at the slow corner, 0.9 V and code 31, and the spur bench at the same point
       on the extracted pump, which holds lock there with the up source near its edge.
   * - R12
     - Trap at a 2 ps step lowers a 10 GHz tank by about 0.13%.
     - minor
     - One maximum step for the osc bench, the model fit and the loop.
     - The osc and loop benches both run trap with a 2 ps maximum step.
   * - S1
     - The window detector's flag is a pulse of a few hundred picoseconds near the reference
       edge, and clk_dig samples it at the same phase every time, so lock can be reported with
       500 ps of error.
     - serious
     - The window cell holds its flag until the logic has sampled and cleared it, and its
       minimum and maximum window width are stated and measured with the clk_dig sampling flop
       at every corner.
     - The logic samples the flag with a clk_dig flop and clears it after the sample
       (``rtl/dubcp_window_sample.sv``), and the window's width must lie between 50 and 150 ps
       (``doc/notes/logic-calibration.md``). The window bench (``benches/window.py``) runs the
       transistor window cell on the real PFD with its flag sampled by a kit clk_dig flop and
       prints ``window_min_ps``, ``window_max_ps``, ``flag_caught`` and ``stopped_flag`` at every
       corner. Design runs give 66.7 to 141.2 ps over the corners, with the flag caught and
       cleared at each.
   * - S2
     - Keeping the last two counted bands misses the nearest band when it is 4, 8 or 12: a target
       10 MHz below band 8 ends on band 7, 90 MHz away, and the retry overruns 20 us.
     - serious
     - Keep the band and count with the smallest absolute error over all four search steps and
       end on that band.
     - The search keeps the smallest count error of its four steps. Logic bench: targets either
       side of bands 4, 8 and 12 land in the right band between 0.35 and 0.85 V.
   * - S3
     - A loop calibrated at one end of the temperature range keeps its band frozen while the
       oscillator drifts across the range, so vctrl can leave 0.3 to 0.9 V.
     - serious
     - Measure the drift with the band frozen from -40 to 125 C, and size Kvco or compensate
       the varactor bias so that half a step plus the drift stays inside the window.
     - The osc bench at typical process at -40 and 125 C (``signoff sim ... osc --corner tt
       --at temp=-40,125``) gives 64.9 MHz of drift in band 8 at 0.6 V, so a lock survives the
       whole swing only between 0.52 and 0.69 V (``doc/notes/osc-temperature-drift.md``). The
       eight-slice varactor (R13) lowered the drift to 45.4 MHz, so locks from 0.48 to 0.80 V
       survive it. A lock that drifts below 0.4 V or above 0.8 V recalibrates through the vctrl
       comparators, and the logic bench applies the drift slowly at both ends of the landing
       range in both directions. The comparators are models until their cell is drawn
       (``vctrl_monitor``).
   * - S4
     - What follows loss of lock, and what clears lost_lock, is undefined, so a host and the RTL
       can wait on each other forever after a reference change.
     - serious
     - Loss of lock restarts calibration by itself while CTRL.enable is set, and lost_lock is
       cleared only by writing a one to its STATUS bit.
     - Logic bench: a reference change loses lock, recalibrates and locks again, and only a write
       of one to STATUS bit 1 clears lost_lock.
   * - R13
     - The trim holds the window's average gain, but the loop runs on the local gain and the
       pulsed pump current. At slow band 8 reads 0.53 to 1.31 of its average, so a lock lands
       between about 1.5 and 3.9 MHz of bandwidth.
     - serious
     - An eight-slice varactor whose upper slices are fed through followers, so their steps do
       not move with vdd, and recalibration when vctrl leaves 0.4 to 0.8 V. The pump's pulsed
       charge was not mended. The trim constant is centred on the measured loop instead.
     - The osc bench prints ``kvco_local_min`` and ``kvco_local_max``: 0.965 to 1.031 at tt,
       0.972 to 1.064 at slow and 0.964 to 1.049 at fast (CI c58fd08), and the drift bench holds
       the local gain at -40 and 125 C to the same range in every pickable band at every corner
       (0.946 to 1.074), except band 0 at slow and 125 C (1.103, pending as
       ``dubcp:spec:drift_kvco_hot_max``). The crossings of the ranges still miss (0.806 to 1.138,
       ``kvco_crossings``). The bandwidth rows are the judge, met at 2.48 to 3.55 MHz at the
       landing points and 2.36 to 3.73 MHz at the drifted points (CI 412103f), with the pump's
       pulsed charge near lock in the model (R27).
   * - R14
     - A model fitted at three voltages a band misses the local slope by up to 70%, and
       acquisition leaves the window.
     - serious
     - Tuning tables at 0.05 V steps from 0.1 to 1.1 V in the bands the search can pick, pump
       currents from 0.05 to 1.15 V, pulsed charge at the codes the trim picks, and the local
       slope at the running vctrl in the model.
     - The model bench prints each fit's residual and checks the tuning table read up and down.
       The loop bench's phase step compares the model with the transistors (R16).
   * - R15
     - Both-edge counting gains nothing when both gate ends fall on feedback edges.
     - serious
     - Free-running Gray counters of both edges, each sampled at both gate ends in the clk_dig
       domain through its own two-flop synchronizer.
     - Logic bench: ``tb/counter_check.sv`` steps the feedback's phase over 16 values against
       clk_dig and checks every count against the exact edge count.
   * - R16
     - A ten-cycle comparison after a 60 ps step cannot resolve 20% between model and
       transistors.
     - serious
     - A 200 ps reference step for 32 cycles from a start refined to 0.1 MHz, compared every
       cycle.
     - The loop bench prints ``step_error_pct`` at every corner (``tools/stepcompare.py``, with
       known-answer tests): 10.3% (tt), 11.8% (slow) and 7.7% (fast) in CI 506a6c6.
   * - R17
     - The feedback edge at the PFD is not the edge that the phase-error row measures, and the
       logic and the monitor would load the PFD's fb net.
     - serious
     - tspc_div2 drives the PFD alone through an output stage like refbuf's, and the logic and the
       monitor from their own output (ql, exported as fb_logic).
     - The pump bench drives fb through the real tspc_div2 with the logic's loads on ql. Its 12
       samples were rerun at three corners with the divider in place (attempt 5 in
       ``doc/notes/pump-phase-error-attempts.md``), and again on the extracted pump with the
       attempt-7 PFD in CI 506a6c6.
   * - R18
     - Loss of lock is never declared when the oscillator runs fast. The first look after the
       two blanked looks read a synchronizer sample taken while window_clear was still high, so
       with DN leading and growing by 33 ps a reference cycle (the reference stepped from
       322.27 to 312.5 MHz in band 5 at tt) the loss count alternated between 0 and 1. The
       model's window re-set its flag when the clear fell and used one 100 ps window.
     - serious
     - Three looks are blanked after a flagged look, so the next look reads a sample taken one
       clk_dig cycle after the clear fell. The model's window is clear-dominant as the cell is,
       with UP-leading and DN-leading windows measured on the transistor cell by the model
       bench at every corner.
     - The logic bench's cases reference_down_enabled, reference_down_disabled,
       reference_up_enabled and reference_up_disabled, which fail on the release 1.0 RTL and
       pass now (``doc/notes/logic-loss-of-lock.md``). The window_slip bench, run outside CI at
       tt and slow, counts the flagged looks in a row on transistors
       (``doc/notes/window-slip.md``).
   * - R19
     - A temperature swing with the band frozen leaves the control window and forces an 18 us
       recalibration: half a step plus one count plus the drift over 165 K (107 to 131 MHz at
       tt) needs more than the 96 MHz that 0.3 V of window gives.
     - serious
     - Temperature travel reserved in the band plan, the drift check moved to the ends of the
       window, and the vctrl comparators built on transistors.
     - Built. The varactor's lower slices take their gates from a ladder that hangs from a
       weak-inversion diode and is fed from a delta-VBE reference, which leaves room for half a
       step, one count and the drift over 165 K, times 1.1, in every pickable band: the drift
       bench (rows ``drift_budget_margin`` and the local gain at both ends) reads 16.9, 10.8 and
       6.4 MHz to spare at tt, slow and fast (CI c58fd08). The model bench calibrates at -40 C and
       at 125 C and ramps to the other end at 1 K/us with the band frozen, 32 runs a corner
       (rows ``drift_recalibrations``, ``drift_unlocked``, ``drift_bandwidth_low``,
       ``drift_bandwidth_high`` and ``drift_phase_margin``): no run recalibrates or loses lock,
       and the drifted points read 2.40 to 3.66 MHz and at least 57.4 degrees. The drift check
       trips at the preset ladder's 0.25 and 0.75 vdd taps, the comparators are the transistor
       cell vctrl_mon in the top level (rows ``vctrl_mon_threshold`` and ``vctrl_mon_kick``, and
       the cell as a load in the spur bench), and the logic bench's travel cases hold while its
       twice-travel cases recalibrate. Band 0's local gain at slow and 125 C (1.103), R13 at the
       crossings of the ranges and the drift bench's CPU stay in ``signoff/pending``
       (``dubcp:spec:drift_kvco_hot_max``, ``kvco_crossings``, ``drift_cpu``).
   * - R20
     - The Gray counts that cross from fb and fb_monitor into clk_dig had no timing bound,
       because the three clocks were declared asynchronous, so a bit that arrives one fb period
       late decodes 3 counts off and the slack rows cannot see it.
     - serious
     - A datapath maximum delay of one period of the counted clock (2.79 ns and 11.16 ns), with
       clock latency ignored and the hold check dropped, from the clock to the 39 first
       synchronizer stages. The resets from clk_dig are false paths with their reason.
     - The flow bench prints crossing_slack_ns at slow and fast, with its row in
       ``signoff/dubcp.toml``, and fails when a first stage is unbounded or missing.
   * - R21
     - The static divide-by-2 kept in place of the TSPC stage misses the same device limit at
       fast (1.335 V against the TSPC stage's 1.342 V), so it is no reason to drop the stage the
       specification names.
     - moderate
     - Restore the TSPC stage of the third attempt, with its stress figure among the open
       findings.
     - Not built. ``signoff/pending`` key tspc.
   * - R22
     - CI took 6227 s on 8 cores at release 1.0, against a hard limit of 7200 s, and a second
       run of the same commit took 10580 s and failed, because signoff ran eight benches at once
       while each started three ngspice runs.
     - serious
     - Command benches start a further run only while fewer heavy processes than cores run
       on the machine (``tools/cores.py``), signoff runs 6 + 2 jobs with the pump's
       configuration from the loop benches on, the loop bench runs its independent runs side by
       side, and the pump, jitter, spur, window and model benches were shortened only where a
       recorded before and after check held every figure. The third attempt took 6870 s and
       12.5 hours of CPU (``doc/notes/ci-time.md``).
     - The CPU table in the README from the CI run of each release. ``signoff/pending`` key
       ci_time while the run is over 60 minutes or 6 hours of CPU.
   * - R23
     - CI took 7808 s and 13.9 hours of CPU on 8 cores at release 1.1, over its own hard limit
       of 7200 s. The structure doubled work: the 36 pump samples ran in both configurations,
       the swapped-C2 and bank-weight faults reran the model and osc benches at three corners
       after the last row, and the loop benches started 41 to 47 minutes in because signoff
       hands out benches in the order in which the locked rows first name them.
     - serious
     - The locked rows name the longest benches first (loop, model, jitter, flow, osc, pump
       samples, spur, logic), and the 12 samples a corner are judged once, in the whole
       configuration, with the pump's own configuration at nominal. Each fault runs on a bench
       of seconds: the swapped-C2 fault on the filter bench (the model bench's own filter deck,
       parameter writer and loop function at the trim's target gain), the bank-weight fault on
       the bank bench (tank capacitance of all 16 codes by .ac) and the band-search fault on
       logic_search (the logic bench's search cases alone). The loop bench starts from a preset
       band per corner and reads its stress from the step run, the jitter bench from a preset
       band per corner and reference. signoff runs 8 jobs of the whole configuration with the
       pump's beside it on one. A fine pass of the model bench in fewer bands was tried and kept
       out, because it moved the cold-start plan at tt and slow (``doc/notes/model-bench-time.md``).
     - The CI run of commit 10a7bf6 (clean clone, 8 cores) took 1845 s and 3.9 hours of CPU with
       every row, corner, sample and fault of release 1.1, every bench inside its budget, and
       the three faults caught on filter_phase_margin, bank_step_deviation and logic_search in
       0.2 minutes after the rows (README, CPU time; ``doc/notes/ci-time.md``).
       ``signoff/pending`` key ci_time keeps the specification's 30-minute aim.
   * - R24
     - With three blanked looks, one clean look still clears the loss count. At the slow corner
       a feedback that slips every 100 or 116 reference cycles (25 or 29 clk_dig cycles) puts
       one clean look after each slip, the count resets at 6 or 7, and lost_lock is never set
       with CTRL.enable clear.
     - moderate
     - Only two clean looks in a row clear the loss count.
     - The logic bench's slow-corner slip cases with CTRL.enable clear at all four phases of the
       step against clk_dig: slow_slip25clk and slow_slip29clk (fb 1.0000% and 0.8621% fast)
       fail on the release 1.1 RTL at every phase and pass now, losing lock 0.42 to 0.43 us
       after the step. The review's own cases, slow_slip100 and slow_slip116 (fb 1.0101% and
       0.8696% fast, a slip every 99 and 115 reference cycles), walk one reference cycle
       against clk_dig at each slip, so they lost lock 0.41 to 1.52 us after the step on the
       release 1.1 RTL as well and 0.41 to 0.42 us now (model with the RTL on
       ``model/slow.params``, ``doc/notes/logic-loss-of-lock.md``).
   * - R25
     - The temperature-travel budget took 0.3 V of window at every corner, but the window is a
       quarter of vdd either side of half vdd (0.285 V at slow, 0.315 V at fast).
     - moderate
     - ``tools/osc_budget.py`` takes the corner's vdd and reads every band at 0.25, 0.5 and
       0.75 vdd. The attempt-2 tables were rerun at three corners: slow now misses by 1.0 to
       8.4 MHz in bands 1 to 4 and 6, tt holds with 6.2 MHz and fast with 1.6 MHz to spare, so
       the next attempt at the travel aims at slow.
     - Known-answer tests of the script at 1.14 and 1.26 V (``tests/test_osc_budget.py``) and
       the budget tables at three corners in ``doc/notes/osc-temperature-travel.md``. Attempts 3
       to 5 aimed at slow; attempt 5 holds 11.8 MHz at slow, 19.3 at tt and 9.8 at fast in the
       nine osc runs, and the drift bench now works the same rule at every corner in CI (R19).
   * - R26
     - vctrl carries 2.3 to 3.1 pF of pump and oscillator load beside the 3.9 pF plate, so the
       best margin was near 51 degrees.
     - serious
     - C2 plate 2.0 pF, C1 65 pF.
     - The filter bench on the loaded node.
   * - R27
     - The PFD's weak first driver stage doubles the loop gain near lock, by vctrl.
     - serious
     - Wider first driver stages and the NOR on the reset gates; a symmetrical reference
       amplifier so Icp x R tracks over corners; filter R 5.55 kOhm centres the loop.
     - The gain bench and the 10 ps model step.

Checks found sound
------------------

The reviewers also worked these cases and found no fault. Each is still covered by a run, and the
parts of release 1.0 (the frequency monitor, the jitter budget and the logic's flow) are covered by
their own benches, whose figures below come from design runs (``signoff sim``, one bench at a
time).

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Case
     - Worked result
     - Covered by
   * - Frequency monitor threshold of 7 counts over 16384 reference cycles (4096 nominal)
     - 2000 ppm reads at least 7.2 counts and 1000 ppm at most 5.1, with one count of
       quantization either way.
     - The logic bench prints ``monitor_missed`` (deviations beyond 2000 ppm not flagged) and
       ``monitor_false`` (deviations under 1000 ppm flagged). The mondiv bench
       (``benches/mondiv.sp``) runs the monitor's transistor div4 on the feedback at both ends of
       the oscillator's range and prints ``ratio_low`` and ``ratio_high``. Design runs give 0 and 0
       in the logic bench and a ratio of 4 at both ends at every corner.
   * - Random jitter from 10 kHz to 100 MHz
     - 0.21 to 0.23 ps at 125 C, an estimate from device noise against 1.5 ps.
     - The jitter bench (``benches/jitter.py``) takes .noise at the cycle's bias points and the
       oscillator's impulse sensitivity from charge kicks through the fitted loop and prints
       ``rj_ps`` at every corner, an estimate from device noise. Design runs give 0.214 ps (tt),
       0.352 ps (slow, 125 C) and 0.141 ps (fast), with the feedback dividers' edges the largest
       source.
   * - Timing of the fb-domain counters in the slow library
     - They hold up to 357 MHz.
     - The flow bench (``flow/run.sh``) runs the stock OpenROAD flow on the logic and prints
       ``setup_slack_ns`` and ``hold_slack_ns`` (slow and fast with a 5% derate) and
       ``route_violations``. The design run gives 0.333 ns, 0.103 ns and 0, with the fb clock
       timed at 358 MHz.
   * - Reference spur from leakage at 125 C
     - Below -75 dBc.
     - The spur bench at the slow corner (125 C) on the extracted pump, whose leakage at that
       temperature is part of the run, gives -86.4 dBc in CI 506a6c6.
   * - Dividers over the oscillator's whole range during the search
     - They divide correctly from the lowest to the highest band.
     - The div bench (``make div``) checks the division by 32 at 9.4, 10.0 and 10.9 GHz, and the
       model bench's divider deck checks a count of 32 in every feedback cycle at every corner.
   * - Power sum
     - 58 mW against 100 mW.
     - The loop bench's transistor run, 50.5 mW at tt in CI 506a6c6.
   * - Cold start in the worst slow case (release 0.1 review)
     - About 16.8 to 17.7 us, an estimate from a 3 ns release.
     - The model bench's 128 cold starts, at most 18.43 us in CI 506a6c6 against 20 us.
   * - Residual of the slow band-8 search (release 0.1 review)
     - At most about 73 MHz, inside the trim's 77 MHz guard.
     - The logic bench's slow-corner targets and the model bench's landing range (R5).
   * - Filter area
     - About 36,000 um2 of cap_cmim for C1 and C2.
     - No run is needed. The plates in ``circuits/filter.spice`` add up to about 44,600 um2, since
       C1 and C2 were sized for the whole vctrl node (R26).

The same review saw in the waveforms of the whole transistor loop that vctrl leaves the window
(0.19 V) during acquisition, where the pump's sink leaves saturation. R14's fix carries the pump's
currents outside the window into the model.

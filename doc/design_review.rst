Design review of the dubcp plan
===============================

The plan was reviewed before any circuit work by reviewers who had no part in it and saw only the
specification and the plan. They worked concrete cases by hand and with the kit's model and Liberty
numbers, and ran no circuit simulation. A second reading of the plan later added cases S1 to S4.
The table keeps each fault with its failing case, its severity, the fix, and the test or run that
covers it now. Where the covering part is not built yet, the fault stands in ``signoff/pending``
under the key given in the last column.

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
     - ``tests/test_loopcalc.py`` holds both loops' known answers. The model bench that reports
       the closed-loop figure per band is pending (``dubcp:spec:bandwidth_low``).
   * - R2
     - A PFD of kit flip-flops overlaps UP and DN for 0.38 to 0.77 ns, so 8% up/down mismatch
       gives 40 to 59 ps of static phase error.
     - serious
     - Hand-written transistor PFD with a short reset path, overlap 120 to 200 ps at every
       corner and no shorter than the switches' turn-on.
     - The pump bench prints ``overlap_ps`` beside ``phase_error_ps`` at every corner.
   * - R3
     - Charge sharing at the pump's steering node moves up to 600 ps worth of charge at 0.9 V
       when the node sits at mid-window.
     - serious
     - The steering node is held near vctrl by a follower that sets no ratio, and the switches
       sit small beside the sources.
     - Pump bench at 0.3 and 0.9 V at the slow corner. The spur bench at slow and 0.9 V is
       pending (``dubcp:spec:spur``).
   * - R4
     - Gain-trim counts of about 20 differ by up to 2 counts, so the code lands 13% high at fast
       and the bandwidth reaches 3.8 to 4.0 MHz.
     - serious
     - Count both feedback edges, start each gate on a feedback edge, choose the code against 31
       thresholds, budget the terms as a product.
     - Not built (logic and model). Pending as ``trim_counting``.
   * - R5
     - A binary search that compares with 512 ends a whole step to one side, so lock lands at
       0.24 to 0.27 V or 0.92 to 0.95 V.
     - serious
     - End on the band with the smallest count error, then confirm in the trim that the target
       lies two counts inside the window. See S2, which replaces the plan's "last two bands".
     - Not built (logic). Pending as ``band_search``.
   * - R6
     - The whole transistor loop may take over 30 minutes a corner at 2 ms a step.
     - serious
     - Time the deck, record seconds per step, and use the two-run form at any corner that
       would exceed 30 minutes.
     - The whole deck takes 3.9 s of CPU a simulated nanosecond (7.8 ms a step), so the loop
       bench uses the two-run form at every corner and prints its transistor run's CPU figures.
       The whole transistor run at typical (``make loop-full``, 72 minutes) is recorded in the
       README.
   * - R7
     - A late or dead feedback clock leaves a wrong band or a hang, with no calibration error.
     - serious
     - Plausibility window on the first count, timeouts in the clk_dig domain, asynchronous
       clear of the fb-domain counters, a zero trim difference as an error.
     - Not built (logic). Pending as ``dead_feedback``.
   * - R8
     - At the fast corner a vcobuf follower puts 1.66 V across a collector-emitter, and a bank
       switch drain biased to vdd sees 1.56 V.
     - serious
     - Level shifts between followers and CML stages, at least 0.45 V of degeneration under
       vcc-level nodes, switch drains and the varactor biased near 0.6 V.
     - The osc bench prints ``vce_max_v`` and ``mos_max_v`` at every corner, every band and
       0.3, 0.6 and 0.9 V. The div bench prints the same for the dividers.
   * - R9
     - The TRIM register cannot hold two 11-bit counts in 16 bits.
     - minor
     - Each count is stored as its offset from nominal.
     - Not built (registers). Pending as ``registers``.
   * - R10
     - C1 still holds about 0.77 V when a 0.1 us preset releases after the 0.9 V trim.
     - minor
     - The preset drives the C1 node too and holds 1 us.
     - The preset cell drives vctrl and the C1 node. The model's cold start that prints vctrl
       at release is pending (``dubcp:spec:cold_lock``).
   * - R11
     - At vdd 1.14 V only 0.24 V is left above the window, and the preset taps follow vdd.
     - minor
     - Size the up source and switch for 0.24 V at code 31 at slow, and take the step current
       from the preset ladder so that the supply cancels.
     - Pump bench at the slow corner, 0.9 V and code 31.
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
     - Not built. Pending as ``window``.
   * - S2
     - Keeping the last two counted bands misses the nearest band when it is 4, 8 or 12: a target
       10 MHz below band 8 ends on band 7, 90 MHz away, and the retry overruns 20 us.
     - serious
     - Keep the band and count with the smallest absolute error over all four search steps and
       end on that band.
     - Not built. Pending as ``band_search``, with logic-bench targets either side of bands 4, 8
       and 12.
   * - S3
     - A loop calibrated at one end of the temperature range keeps its band frozen while the
       oscillator drifts across the range, so vctrl can leave 0.3 to 0.9 V.
     - serious
     - Measure the drift with the band frozen from -40 to 125 C, and size Kvco or compensate
       the varactor bias so that half a step plus the drift stays inside the window.
     - The osc bench at typical process at -40 and 125 C (``signoff sim ... osc --corner tt
       --at temp=-40,125``) gives 64.9 MHz of drift in band 8 at 0.6 V, so a lock survives the
       whole swing only between 0.52 and 0.69 V (``doc/notes/osc-temperature-drift.md``).
       Still open, pending as ``temperature_drift``.
   * - S4
     - What follows loss of lock, and what clears lost_lock, is undefined, so a host and the RTL
       can wait on each other forever after a reference change.
     - serious
     - Loss of lock restarts calibration by itself while CTRL.enable is set, and lost_lock is
       cleared only by writing a one to its STATUS bit.
     - Not built. Pending as ``loss_of_lock``, with a logic-bench reference change.

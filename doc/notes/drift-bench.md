# Drift bench and the model's drift runs

After a calibration at any temperature the loop must hold lock from -40 to 125 C with the band
frozen. Two benches look at this. The drift bench (`benches/drift.py`) measures the oscillator's
tuning at both ends of the temperature range and works the travel budget of
`tools/osc_budget.py` on it. The model bench takes its own tuning tables at both ends and runs the
logic around the model through a temperature ramp, so the drift comparators and the sequencer's
drift check decide whether the lock holds.

## Drift bench

The bench runs the model bench's tuning deck (`benches/model/tuning.cir`, through
`benches/model.py` `run_tuning` and `tuning_plan`) at the corner's process and supplies, once at
-40 C and once at 125 C. A `.temp` line after signoff's header sets the temperature, since ngspice
keeps the last one. Every run at a set temperature has to prove it in its log. ngspice must state
`Doing analysis at TEMP = T`, and a 1 kOhm resistor of ngspice's own with tc1 = 1m, driven by
1 mA beside the oscillator, must read 1 V + 1 mV/K x (T - 27) within 0.01 K. A diode-connected
npn13G2 at 100 uA in the same decks then shows that the kit's devices followed. Its Vbe must fall
between 0.5 and 2 mV/K from -40 to 125 C, and it reads -0.994, -0.967 and -1.014 mV/K at tt, slow
and fast.

The bands come in three steps:

1. A mid-window pass reads bands 0, 5, 10 and 15 at half vdd at -40 C, and the other bands are
   placed between them linearly in 1/f^2, because the bank adds capacitance in equal steps. At
   125 C every band is placed at its -40 C frequency plus the drift at half vdd of the nearest band
   already measured at both ends, and with no drift before the first band is measured.
2. `model_fit.search_bands` picks the bands at either temperature, over the control window (a
   quarter of vdd either side of half vdd). A band not measured yet is drawn flat about its placed
   frequency over 1.2 times the widest measured span (400 MHz/V before any band is measured).
3. The picked bands are measured at both temperatures, and the pick is repeated on the new curves
   for at most three rounds.

Each measured band walks up and down again through the window's ends and middle (0.25, 0.5 and
0.75 vdd) and 0.4, 0.5, 0.6, 0.7 and 0.8 V, on the fine pass's staircase (0.6 ns settle, 1 ns
window), and keeps the mean of both readings, which cancels the varactor's lag
(modelbench-tuning-lag.md).

The budget is the travel rule of `tools/osc_budget.py` in a two-table form (`travel`). For a
calibration at one end, the step (the larger one to a measured neighbour at half vdd) and the gain
(the chord between the trim taps) come from that end's table, and the drift is that table less the
other one at the same vctrl, the largest over the window's ends, its middle and the table points
inside. The need is (half step + one search count + drift) x 1.1, the window a quarter of vdd
times the gain, and the margin their difference. A calibration can happen at either end, so the
worse of the two is printed. One search count is 10.07 MHz, the worth of a count at 322.27 MHz.
The local gain is the slope of each 0.1 V segment from 0.4 to 0.8 V over the chord between the
trim taps (0.3 and 0.9 V at tt, 0.285 and 0.855 V at slow, 0.315 and 0.945 V at fast).

## Model tables at both ends

The model bench runs the same tuning function at -40 and 125 C, except at the end that is the
corner's own temperature (slow is at 125 C, fast at -40 C), where the fine table already is. It
reads the window's ends and middle, up and down, in the fine bands, and writes each end's table as
the corner's fine table plus the drift read there. The drift is linear in vctrl between the three
points and held beyond them, so every table keeps the fine pass's shape and the acquisition
outside the window still sees a tuning curve. A band without fine points takes the drift of the
nearest fine band. The parameter file carries these tables as `tune_temp T band vctrl frequency`
rows with the corner's temperature as `temp_c`, and files without them read as before.

The model's oscillator interpolates linearly in temperature between the two nearest tables and
holds the outermost ones beyond. At tt the corner's own 27 C table is the middle point. At slow
and fast there are only the two ends. This is fair for the drift check because the frequency is
monotonic in temperature at every vctrl of the window, so vctrl moves one way through the ramp and
its largest excursion is at the end, which is measured. At tt the -40 C table lies 0.1 to 28 MHz
above the 27 C one and that one 31 to 42 MHz above the 125 C one, over 0.3 to 0.9 V in the fine
bands. The drift is far from linear in temperature (near the window's top almost all of it comes
above 27 C), so a straight line between the ends would misplace vctrl in the middle of the ramp,
but not at its ends.

## Drift runs

Each drift run is a cold start (`tb/cold_start_tb.sv`) at one end of the range with that end's
table, then a ramp to the other end with the band frozen, then a 5 us hold. The hold covers the
drift check's 128 clk_dig cycles (1.6 us) and eight looks of the loss count. The ramp takes
165 us, so the die would warm at 1 K/us. That is about a million times faster than a real die, and
the loop of about 3 MHz still follows it, because the frequency moves by well under 1 MHz a
microsecond. The runs start at the cold starts' eight targets across a band step at both
references, from the first start phase, in both directions (32 runs a corner). The targets set the
lowest and highest landing points of the cold starts, and the bench prints the runs' own landing
range. The other seven start phases are not run, so a landing a few mV outside that range from
another phase is not covered.

The vctrl comparators sit in the model as in the cell, at the preset ladder's quarter and
three-quarter vdd taps as the model bench measures them at the corner. The cell's own 10 mV of
hysteresis and 5 to 8 mV of offset put its leaving thresholds a little outside the taps
(vctrl-monitor.md), so the model's comparators trip a little earlier than the cell's. The
sequencer's drift check (`DRIFT_CYCLES`) recalibrates once vctrl has stayed outside for 128 cycles.

The pump's pulsed charge and DC currents, the filter, the preset taps and the window detector are
taken at the corner's temperature only, so the drifted loop runs on the corner's pump and filter.
The bench says so in its output. The bandwidth and margin at a drifted lock point use the local
gain of the other end's table at the drifted vctrl and the pulsed current at the run's code.

| Figure | Meaning |
|---|---|
| drift_runs | runs at both references and in both directions |
| drift_recalibrations | exits from lock into a calibration during the ramp and hold, all runs |
| drift_unlocked | runs that lost lock, were not locked before the ramp, or ended unlocked |
| drift_bandwidth_min_mhz, drift_bandwidth_max_mhz | closed-loop bandwidth at the drifted lock points |
| drift_phase_margin_deg | smallest phase margin at the drifted lock points |
| drift_landing_low_v, drift_landing_high_v | lock points before the ramp |
| drift_vctrl_low_v, drift_vctrl_high_v | lock points after the drift, runs that held their calibration |

## Figures

All from the schematic, one corner at a time with `DUBCP_RUNS=3`, on commits fe75b62 and 14c15d4
(the same bench apart from the wording of one check):

    DUBCP_RUNS=3 signoff sim signoff/dubcp.toml drift --corner C --out build/signoff/drift_C
    DUBCP_RUNS=3 signoff sim signoff/dubcp.toml model --corner C --out build/signoff/model_C

Drift bench:

| Corner | Bands | Largest step (MHz) | Largest drift (MHz) | Margin (MHz) | Band, calibrated at | kvco_local -40 C | kvco_local 125 C | vbe tempco (mV/K) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 to 10 | 112.8 | 70.4 | -48.3 | 4, -40 C | 0.937 to 1.072 | 0.977 to 1.039 | -0.994 |
| slow | 0 to 6 | 125.9 | 73.8 | -66.4 | 1, -40 C | 0.812 to 1.019 | 0.929 to 1.091 | -0.967 |
| fast | 7 to 15 | 94.8 | 89.0 | -55.8 | 7, -40 C | 0.915 to 1.055 | 0.922 to 1.094 | -1.014 |

Every band the search can pick misses at every corner, by 23 to 48 MHz at tt, 42 to 66 MHz at slow
and 14 to 56 MHz at fast. Calibration at -40 C is always the worse end, because the gain at -40 C
is 8 to 14% below the gain at 125 C (294 against 336 MHz/V in band 8 at tt), so the same drift
needs more of the window. The tt margins are worse than the earlier travel table's 27 to 35 MHz
short, which took the gain at 27 C and the step to the faster band only. The local gain holds
0.92 to 1.08 at tt at both ends. At slow and at fast it falls below 0.92 at -40 C (0.812 and 0.915)
and rises above 1.08 at 125 C (1.091 and 1.094).

The first runs of the drift bench (commit ea7de6e) turned each staircase at the window's top and
read that point once. They gave margins of -50.5, -68.9 and -57.8 MHz and kvco_local 0.959 to
1.094 (-40 C) and 0.991 to 1.050 (125 C) at tt, so the lag at the top point had lowered every
chord by 3 to 4%.

Model bench drift runs (tt on commit 14c15d4, slow and fast on commit 9541ea0 with the pulsed
current beyond the pulsed points, see below):

| Corner | Recalibrations | Unlocked | Landing (V) | After the drift (V) | Bandwidth (MHz) | Margin (deg) | Largest table drift (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0.4506 to 0.7440 | 0.3046 to 0.8751 | 2.389 to 3.631 | 59.07 | 28.0 at -40 C, 42.8 at 125 C |
| slow | 6 | 6 | 0.3828 to 0.7422 | 0.2891 to 0.8213 | 2.258 to 3.803 | 57.89 | 84.6 at -40 C |
| fast | 2 | 2 | 0.5046 to 0.7560 | 0.3451 to 0.9356 | 2.381 to 3.204 | 57.29 | 75.0 at 125 C |

Each corner ran 32 drift runs. The table drift is the largest move of a fine band's table from the
corner's own temperature. Every recalibration is a lock that left the window and was caught by the
drift check, as the budget predicts:

- tt: band 7 at 312.5 MHz, calibrated at 125 C at 0.471 V, fell below the 0.3006 V tap on cooling.
- slow: cooling from 125 C, band 3 at 312.5 MHz from 0.414, 0.451 and 0.489 V and band 1 at
  322.27 MHz from 0.452 V left below 0.2858 V. Warming from -40 C, band 5 at 312.5 MHz from
  0.738 V and band 2 at 322.27 MHz from 0.742 V left above 0.8541 V.
- fast: cooling from 125 C, band 8 at 322.27 MHz from 0.507 and 0.542 V left below the low tap.

The bandwidth at the drifted points is inside 2.25 to 3.75 MHz at tt and fast. At slow the widest
point is band 1 at 322.27 MHz, calibrated at -40 C and warmed to 0.572 V at 125 C, where the local
gain is 380.1 MHz/V, and the loop is 3.803 MHz wide. The narrowest, band 4 at 0.324 V and -40 C
(290.7 MHz/V, 158.8 uA), is 2.258 MHz, 8 kHz inside the limit. Every margin is above 55 degrees.
These loops run on the pump and filter of the corner's temperature, so the slow bandwidth at -40 C
and the fast bandwidth at 125 C are estimates on a pump that was not characterised there.

The slow and fast runs still counted the three and one runs that recalibrated and locked again in
their drifted figures. None of them is an extreme or sets the vctrl range (their end points read
0.53 to 0.63 V), and from commit 373e447 on they are left out, so drift_points reads 27 at slow
and 30 at fast instead of 30 and 31, and every other figure stays as listed.

The cold-start figures of the same runs are unchanged by the new tables, because the cold starts
run at the corner's own temperature: cold_lock_us 18.4267, 18.2881 and 18.4397, bandwidth_min_mhz
2.7260, 2.8669 and 2.4445, bandwidth_max_mhz 3.0791, 3.2706 and 2.9010, phase_margin_deg 59.600,
58.976 and 57.556 (tt, slow, fast).

## CPU

| Corner | Drift bench | Model tables at the ends | Drift runs | Codes added for the drift runs | Model bench in all | Drift bench and model tables |
|---|---|---|---|---|---|---|
| tt | 526 s | 222 s (-40 and 125 C) | 44 s | 20 | 1251 s | 748 s |
| slow | 518 s | 91 s (-40 C) | 51 s | 19 to 22 | 979 s | 609 s |
| fast | 669 s | 106 s (125 C) | 37 s | none | 1251 s | 775 s |

The model bench's figures are User plus System time of `/usr/bin/time` around signoff sim, the
others its own `cpu_*_s` lines. The budget for the drift bench and the model's tables together is
8 minutes a corner, and these take 10.2 to 12.9 minutes. Most of it is the drift bench's staircases
(16 to 18 band sweeps of 15 or 17 readings, about 30 ns each at about 1 s of CPU a simulated
nanosecond). The model bench stays inside its 38 minutes (16.3 to 20.9). The cuts judged on
attempt 3 follow.

## CPU on attempt 3

At commit e58abf6 (attempt 3 of the temperature travel) the drift bench took 458, 432 and
558 s of CPU at tt, slow and fast with `DUBCP_RUNS=2`, of which the placing pass was 37 to 45 s.
With the model's tables at the ends (222, 91 and 106 s, from the CPU table above) the pair took
523 to 680 s a corner against its 480 s.

The placing pass now runs at -40 C alone, and the 125 C placement takes the drift of the nearest
band measured at both ends (step 1 above). At every corner the first pick is the same as with
both placing runs, so the bench measures the same bands in the same runs, and every figure it
prints is the same to the last digit as at e58abf6. Only the count of thermometer runs drops from 6
to 5.

    DUBCP_RUNS=2 signoff sim signoff/dubcp.toml drift --corner C --out build/signoff/drift_C

| Corner | Before, placing (s) | Before, in all (s) | After, placing (s) | After, in all (s) | Wall after (s) | Pair after (s) |
|---|---|---|---|---|---|---|
| tt | 40.7 | 458.2 | 21.7 | 420.5 | 224 | 643 |
| slow | 37.4 | 431.9 | 23.2 | 418.6 | 224 | 510 |
| fast | 44.6 | 558.2 | 23.3 | 538.8 | 285 | 645 |

The band sweeps alone took 395 to 516 s in the same runs (the bands0 runs read 399, 395 and
516 s after against 417, 394 and 514 s before, so the load on the machine moves a run by about
5%). The pair stays over its budget at every corner, by 30 s at slow and by about 165 s at tt
and fast.

Four cuts were judged against the tolerances of a before and after comparison (0.3 MHz on the
drift figures, 0.5 MHz on the margin, 0.005 on the local gain) and not taken:

- Local gain from the rising leg alone, with the down leg through the window's three points. The
  rising leg of that schedule is the one the bench walks now, so its readings are those of the
  runs at e58abf6. Taken rising only, the local gain moves by up to 0.036 (slow, -40 C, 1.0335 to
  1.0695), and at fast kvco_local_max_125 crosses 1.08 (1.0742 to 1.0812). The lag is not constant
  along a leg, so it does not cancel in a slope. Half the difference between the two readings of
  a point is 3.2 MHz at 0.3 V, 6.0 MHz at 0.5 V and 4.2 MHz at 0.9 V at tt (mean over the bands
  and both ends).
- A 0.7 ns window. Re-reading the e58abf6 waveforms over the first or the last 0.7 ns of every
  window moved the local gain by up to 0.025 and the margin by up to 0.55 MHz. The bench itself
  with `model.WINDOW` at 0.7 ns, run outside signoff on the tt run's header and netlist, took
  352 s instead of 420 s and moved kvco_local_min_125 from 0.9811 to 0.9966, kvco_local_max_125
  from 1.0196 to 1.0293, step_max_mhz by -0.22 MHz, drift_max_mhz by -0.29 MHz and the margin by
  -0.16 MHz. A 0.6 ns window can hold only five rising edges at 9.8 GHz, fewer than the frequency
  read accepts.
- Local gain over 0.4, 0.6 and 0.8 V alone, four readings fewer a band. On the mean readings of
  the e58abf6 runs the 0.2 V segments move the local gain by up to 0.038 (fast, -40 C, 0.8906 to
  0.929), because they average over twice the span, and at slow and fast they would lift a
  smallest gain from below 0.92 to above it. That reads as a change of the row, not of its cost.
- Fewer bands. Every band measured at the three corners is picked by the search at one end at
  least, so no row can go.

## Failures found

- The first thermometer used `.meas tran` lines in the netlist. With a `.control` block that calls
  `run`, ngspice then ran the transient twice in batch mode, and the first pass failed its measures
  because `.save` had left out the thermometer nodes. The measures now sit in the control block
  after `run`, and the thermometer saves its own nodes, so every tuning deck runs once.
- The staircases first turned at the window's top and so read it once, on the rising leg alone,
  where the varactor lags most. That lowered every chord by 3 to 4% (see the first runs above) and
  made the model's 125 C table at tt read 50.9 MHz of drift where it reads 42.8 MHz now. Each
  staircase now turns 0.1 V above the top and drops that reading.
- The first slow and fast model runs stopped with "0.289 V is outside the pulsed points" (slow)
  and "0.903 V" (fast): a drifted lock point can sit outside the pulsed charge's 0.3 to 0.9 V while
  it is still inside the window. The bandwidth there now takes the pulsed current of the nearest
  pulsed point scaled by the DC currents, which is what the model's pump does.
- The local gain first took every table point inside 0.4 to 0.8 V. At slow and fast the window's
  middle (0.57 or 0.63 V) lies 30 mV from a gain point, and a 30 mV segment turns a 0.5 MHz
  reading error into 5% of gain. The gain now uses the 0.1 V points alone.

## Figures on attempt 5

The oscillator of attempt 5 (osc-temperature-travel.md) was run at commit 720ee83 on the
schematic, one corner at a time, with the same commands (`DUBCP_RUNS=2` for the drift bench,
`DUBCP_RUNS=1` for the model bench).

| Drift bench | tt | slow | fast |
|---|---|---|---|
| largest step (MHz) | 112.26 | 124.83 | 94.43 |
| largest drift (MHz) | 26.48 | 28.22 | 40.58 |
| margin (MHz), band | 17.08, band 10 | 11.59, band 4 | 6.39, band 7 |
| local gain at -40 C | 0.955 to 1.035 | 0.945 to 1.026 | 0.961 to 1.044 |
| local gain at 125 C | 0.993 to 1.038 | 0.954 to 1.103 | 0.971 to 1.077 |
| CPU (s) | 445 | 424 | 558 |

Every margin is set by a calibration at -40 C. The one local gain outside 0.92 to 1.08 is band 0
at slow and 125 C, which the search reaches only through the trim's band step from band 1.

| Model bench | tt | slow | fast |
|---|---|---|---|
| drift_recalibrations, drift_unlocked | 0, 0 | 0, 0 | 0, 0 |
| lock points before the drift (V) | 0.469 to 0.744 | 0.451 to 0.716 | 0.481 to 0.761 |
| lock points after the drift (V) | 0.406 to 0.793 | 0.378 to 0.766 | 0.415 to 0.850 |
| drifted bandwidth (MHz) | 2.642 to 3.195 | 2.555 to 3.664 | 2.402 to 2.988 |
| drifted phase margin (deg) | 59.51 | 58.20 | 57.38 |
| CPU of the tables, the drift runs (s) | 249, 36 | 97, 32 | 127, 33 |

No run recalibrates and every run holds its lock. The widest drifted point is band 1 at slow,
calibrated at -40 C for 322.27 MHz and warmed to 0.631 V at 125 C (473.7 MHz/V, code 14), which
leaves 2.3% to the bandwidth row. The pair of the drift bench and the model's tables takes 521 to
694 s a corner, so it stays over its 480 s.

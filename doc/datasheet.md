# dubcp datasheet

dubcp is a 10 GHz transmit clock for a serial-link transmitter on IHP SG13G2. It is an integer-N
charge-pump PLL with a fixed N of 32. An npn13G2 LC oscillator on a coil outside the drawn cells
runs at 32 times a 312.5 MHz or 322.265625 MHz reference. Four HBT CML divide-by-2 stages and a
CMOS divide-by-2 bring it back to the reference, and a transistor tri-state PFD drives a
bias-controlled charge pump into a second-order rppd and cap_cmim filter. The pump keeps its up and
down currents equal through a replica leg sized like its output switches, with no matching
amplifier, and its 5-bit bias DAC rescales the current so that one filter holds the same bandwidth
and phase margin in all 16 oscillator bands. Logic clocked at a quarter of the reference calibrates
the loop after reset, detects lock and loss of lock, and reports the output frequency and static
phase error through a register port.

The pump, with its replica and bias DAC, is drawn from the kit's PCells (100106 um2, no DRC
errors, LVS match), and every bench that uses it simulates its extraction. Every other block is a
schematic with estimated wire loads. Each figure below says whether it comes from the model, the
schematic or the extracted pump, and which run made it.

## Block diagram

```
ref_in -> refbuf -> ref --+--> pfd --up/dn--+--> pump --vctrl--+--> vco (+coil) --> outbuf --> outp, outn
                          |      ^          |     ^ code[4:0]  |         ^ band[3:0]
                          |      |          |     |  filter, preset      |
                          |      |          +--> window --> window_flag  |
                          |      |                 ^-- window_clear      |
                          |      +-- fb <-- tspc_div2 <- cml2cmos <- cml_div2 x4 <- vcobuf <-+
                          |                    |
                          |                    +-- fb_logic --+--> logic (calibration counters)
                          |                                   +--> div4 --> fb_monitor --> logic (monitor)
                          +--> div4 --> clk_dig --> logic, host port
```

We keep the PFD's fb net for the PFD alone. The logic's counters and the monitor's div4 take the
feedback from tspc_div2's second output stage (fb_logic), so their load does not move the
feedback edge at the PFD.

## Pins

The analog top level is the subcircuit `dubcp` in `circuits/dubcp.spice`.

| Pin | Direction | Domain, supply | Description |
|---|---|---|---|
| ref_in | in | vdd | reference clock, 312.5 or 322.265625 MHz, CMOS levels |
| outp, outn | out | vcc, CML | output clock to the serializer's clock input (60 fF a side, wire included) |
| clk_dig | out | vdd | reference divided by 4 (78.1 or 80.6 MHz), clocks the logic and the host port |
| fb_logic | out | vdd | feedback at the reference rate from tspc_div2's own output stage, for the calibration counters |
| fb_monitor | out | vdd | fb_logic divided by 4 in a transistor div4, for the frequency monitor |
| window_flag | out | vdd, asynchronous | set when the UP and DN widths differ by more than the window, held until window_clear |
| window_clear | in | vdd, clk_dig | clears window_flag |
| vctrl_low, vctrl_high | out | vdd, asynchronous | vctrl below the 0.25 vdd tap or above the 0.75 vdd tap, from the comparators of vctrl_mon, each with about 10 mV of hysteresis |
| band3 to band0 | in | vdd, clk_dig | oscillator bank code, band 0 is the highest frequency |
| code4 to code0 | in | vdd, clk_dig | pump bias DAC code, 10 uA a step by design |
| pump_en | in | vdd, clk_dig | enables the pump |
| preset_en | in | vdd, clk_dig | connects the selected preset tap to vctrl and the C1 node |
| sel1, sel0 | in | vdd, clk_dig | preset tap select, 01 low (vdd/4, 0.3 V), 10 or 00 mid (vdd/2, 0.6 V), 11 high (3 vdd/4, 0.9 V) |
| vcc | supply | | 2.5 V for the oscillator, buffers, CML dividers, cml2cmos and bias |
| vdd | supply | | 1.2 V for the reference path, PFD, pump, filter, preset, CMOS dividers, window detector and vctrl monitor |
| vss | ground | | |

The logic is the module `dubcp_logic` in `rtl/dubcp_logic.sv`, built from the kit's 1.2 V
standard cells on vdd.

| Port | Direction | Domain | Description |
|---|---|---|---|
| clk_dig | in | clk_dig | from the top's clk_dig |
| rst_n | in | asynchronous | active-low reset |
| fb | in | fb | from fb_logic, clocks only the Gray counters of both feedback edges |
| fb_monitor | in | fb_monitor | from the top's fb_monitor, counted by the frequency monitor |
| window_flag | in | asynchronous | from the window detector, through a two-flop synchronizer |
| window_clear | out | clk_dig | one-cycle pulse after the flag has been seen |
| vctrl_low, vctrl_high | in | asynchronous | from the top's vctrl_low and vctrl_high, through a two-flop synchronizer; high while vctrl is below the 0.25 vdd tap or above the 0.75 vdd tap |
| addr[2:0], wdata[15:0], write | in | clk_dig | host register port |
| rdata[15:0] | out | clk_dig | read data, combinational from addr |
| band[3:0], code[4:0] | out | clk_dig | to band3 to band0 and code4 to code0 |
| pump_en, preset_en, preset_sel[1:0] | out | clk_dig | to pump_en, preset_en and sel1, sel0 |

## Operating conditions

| Item | Value |
|---|---|
| vcc | 2.5 V within 5% (2.375 to 2.625 V) |
| vdd | 1.2 V within 5% (1.14 to 1.26 V) |
| Temperature | -40 to 125 C |
| Reference | 312.5 MHz or 322.265625 MHz, characterized from a 50 ohm source with 50 ps edges |
| Output | 10.0 GHz or 10.3125 GHz |
| Control window | 0.3 to 0.9 V on vctrl |

Every figure is taken at the three corners below. They move process, both supplies, the passives
and the bipolars together, and reach both ends of the temperature range.

| Corner | MOS | vdd | vcc | Temperature | rppd, cap_cmim, npn13G2 |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 2.5 V | 27 C | typical |
| slow | ss | 1.14 V | 2.375 V | 125 C | worst case |
| fast | ff | 1.26 V | 2.625 V | -40 C | best case |

## Registers

The host port is synchronous to clk_dig (addr[2:0], wdata[15:0], write, rdata[15:0]).

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | RW | 0 enable, 1 calibrate (write 1 to start a calibration, reads 0), 2 force_band, 3 force_code, 4 monitor_enable | enable 1, others 0 |
| 1 | BAND | RW | 3:0 forced band on write, band in use on read | forced band 8 |
| 2 | CODE | RW | 4:0 forced code on write, code in use on read | forced code 20 |
| 3 | STATUS | RO, bits 1 and 4 W1C | 0 locked, 1 lost_lock (sticky), 2 cal_error, 3 freq_alarm, 4 phase_alarm (sticky), 7:5 state | 0 |
| 4 | FREQ_COUNT | RO | 14:0 last monitor count | 0 |
| 5 | TRIM | RO | 7:0 low-tap count less 2048, 15:8 high-tap count less 2048, each signed and saturated | 0 |

STATUS.state reads 0 idle, 1 preset, 2 search, 3 trim, 4 close, 5 settle, 6 locked and 7 error.
The two sticky bits are cleared only by writing a one to them, and an event in the same cycle as
the write wins. STATUS.phase_alarm is set when the window detector flags while the loop is locked,
which means a static phase error wider than the window.

While CTRL.monitor_enable is set, the monitor counts the rising edges of fb_monitor over
back-to-back gates of 16384 reference cycles (4096 clk_dig cycles), so a loop at exactly 32 times
the reference reads 4096. FREQ_COUNT and STATUS.freq_alarm hold the result of the last finished
gate, and freq_alarm is set when the count differs from 4096 by 7 or more. A deviation of 2000 ppm
moves the count by 8.2 and one of 1000 ppm by 4.1, so with one count of quantization either way
the first is always flagged and the second never is. A stopped feedback reads 0 and is flagged.
For example, a loop that runs 0.25% fast reads about 4106 and sets freq_alarm.

## Calibration and start-up

CTRL.enable resets to one, so the loop calibrates itself after reset with no host access. The
logic holds vctrl and the C1 node at the mid tap, picks the band by counting feedback edges, trims
the pump code from two counts at the ends of the control window, closes the loop and waits until
the window detector stays quiet for 256 reference cycles.

| Step | STATUS.state | What happens | clk_dig cycles | At 312.5 MHz |
|---|---|---|---|---|
| Preset | 1 | band 8, mid tap on vctrl and C1, pump off | 56 | 0.72 us |
| Band search | 2 | four binary steps from band 8, each counting both feedback edges over 512 reference cycles (1024 nominal), ending on the band with the smallest count error | 540 | 6.91 us |
| Gain trim | 3 | counts over 1024 reference cycles at the 0.3 V and 0.9 V taps, code from the difference against 31 thresholds, band stepped and trim repeated if the target is not two counts inside | 625 | 8.00 us |
| Close loop | 4 | final band and code, mid tap held for at least 1 us | 84 | 1.08 us |
| Settle and detect | 5 | preset off, pump on, locked after 65 clean looks at the window flag | 110 to 130 | 1.4 to 1.6 us |
| Locked | 6 | loop closed, loss of lock and vctrl drift watched | | |

The sum is 18.1 to 18.4 us at 312.5 MHz against the 20 us limit. A trim that has to step the band
costs one more trim (8 us) and goes over the limit, which the search's smallest-error choice keeps
rare.

A late, dead or stuck oscillator never hangs the sequence. The first search count must lie
between 768 and 1280, every count and the settling have their own limit in clk_dig cycles, and
the feedback-domain counters clear asynchronously. A trim difference of zero or less, a code
outside 1 to 31 or a target outside the window is a failed try, and the third failed try sets
STATUS.cal_error with the loop open. A calibration ends at the latest 5120 clk_dig cycles
(65.5 us) after it started. The error state holds until the host writes CTRL.calibrate.

While locked, the window flag seen in 8 looks in a row is a loss of lock, and only two clean
looks in a row clear that count. After a flagged look window_clear is pulsed for one clk_dig cycle
and the next three looks are skipped, so every look reads a sample taken after the clear has
fallen, and a loop that runs away in either direction loses lock within about 0.4 us (29 clk_dig
cycles of looks), a feedback that slips against the reference at the slow corner included. vctrl outside the
control window (below the preset ladder's 0.25 vdd tap or above its 0.75 vdd tap, as read by the
vctrl_mon comparators) for 128 clk_dig cycles (1.6 us) counts as drift. Both set
STATUS.lost_lock and start a new calibration while CTRL.enable is set.

After a calibration at any temperature the loop holds lock with its band frozen while the die
moves to the other end of -40 to 125 C, so the drift check is a safety net and not part of normal
operation. The band plan keeps half a band step, one search count and the band's drift over the
range, times 1.1, inside the control window in every band the search can pick, and the model
bench's drift runs (a calibration at one end and a ramp to the other at 1 K/us, at every corner
and both references) see no recalibration, with the bandwidth and phase margin at the drifted
lock points given under Electrical characteristics.

The host can skip the search with CTRL.force_band and the trim with CTRL.force_code, using the
values written to BAND and CODE. The sequence and its limits are worked through in
`doc/notes/logic-calibration.md`.

## Electrical characteristics

Min and max are the extremes over the tt, slow and fast corners, and typ is the tt figure, or its
range where the bench gives one. A row with no corners has its one figure under typ. Every figure with the
run CI 412103f comes from the `signoff run` on `signoff/dubcp.toml` and `signoff/dubcp_pump.toml`
that `.ci/run` made in a clean clone of commit 412103f. A limit marked design is a design target of the block, and the others are the
specification's.

| Parameter | Limit | Min | Typ | Max | Unit | Source, bench | Run |
|---|---|---|---|---|---|---|---|
| Lowest oscillator frequency, all bands, 0.3 to 0.9 V | at most 9.9 | 8.948 | 9.333 | 9.759 | GHz | schematic, osc | CI 412103f |
| Highest oscillator frequency, all bands, 0.3 to 0.9 V | at least 10.4 | 10.594 | 10.988 | 11.406 | GHz | schematic, osc | CI 412103f |
| Smallest overlap of adjacent bands | at least 0.333 | 1.016 | 1.036 | 1.036 | band steps | schematic, osc | CI 412103f |
| Largest deviation of a band step's tank capacitance from the mean step, .ac at 0.6 V | at most 25 (project row) | 8.70 | 9.21 | 10.22 | % | schematic, bank | CI 412103f |
| Band step | 80 to 125 (design) | 72.2 (slow, below 80) | 73.1 to 124.8 (below 80) | 125.3 (slow) | MHz | schematic, osc | CI 412103f |
| Local tuning gain over 0.4 to 0.8 V, of the band average | 0.92 to 1.08 (design) | 0.964 | 0.965 to 1.031 | 1.064 | | schematic, osc | CI 412103f |
| Local tuning gain at -40 and 125 C over 0.4 to 0.8 V, of the chord between the trim's taps, every pickable band | 0.92 to 1.08 (project rows) | 0.946 | 0.950 to 1.038 | 1.103 (slow, band 0 at 125 C, unmet) | | schematic, drift | CI 412103f |
| Temperature travel margin, worst pickable band and calibration end | at least 0 (project row) | 6.4 | 16.9 | 16.9 | MHz | schematic, drift | CI 412103f |
| Static phase error over 0.3 to 0.9 V at codes 13 and 17, untrimmed, worst of 12 mismatch samples | at most 30 (stretch 15) | 16.0 | 18.6 | 26.7 (slow) | ps | extracted pump, pump | CI 412103f |
| UP/DN overlap, 12 mismatch samples | 120 to 200 (design) | 93 (fast, below 120) | 132 to 144 | 197 | ps | extracted pump, pump | CI 412103f |
| Reference spur, worst of codes 13 and 17 at 0.3, 0.6 and 0.9 V, slow corner only | at most -40 (stretch -45) | | | -86.5 | dBc | extracted pump, spur | CI 412103f |
| Closed-loop bandwidth after trim, every lock point | 2.25 to 3.75 | 2.48 | 2.48 to 3.30 | 3.55 | MHz | model, model | CI 412103f |
| Phase margin after trim, smallest | at least 55 | 58.8 | 59.0 | 59.0 | deg | model, model | CI 412103f |
| Drift runs that recalibrate or lose lock, 32 a corner, -40 to 125 C and back with the band frozen | 0 (project rows) | 0 | 0 | 0 | | model with the RTL, model | CI 412103f |
| Closed-loop bandwidth at the drifted lock points | 2.25 to 3.75 (project rows) | 2.36 | 2.55 to 3.16 | 3.73 | MHz | model with the RTL, model | CI 412103f |
| Phase margin at the drifted lock points, smallest | at least 55 (project row) | 58.7 | 59.2 | 59.2 | deg | model with the RTL, model | CI 412103f |
| Closed-loop bandwidth at the trim's target gain, 312.5 and 322.27 MHz | 2.25 to 3.75 (project rows) | 2.36 | 2.59 to 2.69 | 2.98 | MHz | loaded vctrl node in the model's loop, filter | CI 412103f |
| Phase margin at the trim's target gain, worse reference | at least 55 (project row) | 58.16 | 59.50 | 59.50 | deg | loaded vctrl node in the model's loop, filter |
| Loop gain near lock over code x 12 uA x vdd/1.2 V, codes 12 to 17, 0.3 to 0.9 V | 1 (design) | 0.805 | 0.990 to 1.246 | 1.498 | | extracted pump, gain |
| Closed-loop bandwidth after trim at the measured gain near lock, codes 12 to 17 at either end of their rounding | 2.25 to 3.75 (project rows) | 2.27 | 2.49 to 3.45 | 3.73 | MHz | extracted pump in the model's loop, gain |
| Phase margin after trim at the measured gain near lock, smallest | at least 55 (project row) | 58.4 | 58.5 | 58.6 | deg | extracted pump in the model's loop, gain | CI 412103f |
| Random jitter, 10 kHz to 100 MHz, estimate from device noise | at most 1.5 | 0.130 | 0.209 | 0.345 | ps rms | estimate from device noise through the fitted loop, jitter | CI 412103f |
| Cold start to lock, worst of 128 | at most 20 | 18.52 | 18.53 | 18.53 | us | model with the RTL, model | CI 412103f |
| Lock points of the cold starts | 0.35 to 0.85 (design) | 0.461 | 0.479 to 0.739 | 0.761 | V | model with the RTL, model | CI 412103f |
| vctrl when the preset releases | | 0.571 | 0.601 | 0.630 | V | model, model | CI 412103f |
| Reaches and holds lock | 1 | 1 | 1 | 1 | | extracted pump, loop (two-run form) | CI 412103f |
| Lock time after preset release | | 0.59 | 1.08 | 1.08 | us | transistor PFD, extracted pump, filter and preset around a phase-domain oscillator, loop settling run | CI 412103f |
| Model against transistors, 200 ps phase step | at most 20 | 2.6 | 3.1 | 3.6 | % | extracted pump and model, loop |
| Model against transistors, 10 ps phase step, responses of runs with and without the step | at most 20 (project row) | 1.4 | 7.1 | 7.1 | % | extracted pump and model, loop | CI 412103f |
| Power, both supplies, in lock | at most 100 at tt | 41.6 | 52.3 | 65.2 | mW | extracted pump, loop transistor run | CI 412103f |
| vctrl_mon threshold, worst distance from its tap | at most 20 (project row) | 6.73 | 6.73 | 7.36 | mV | schematic, vctrl_mon | CI 412103f |
| vctrl_mon switching charge as a step of vctrl on the 2.0 pF plate of C2 | at most 0.1 (project row) | 0.037 | 0.055 | 0.088 | mV | schematic, vctrl_mon | CI 412103f |
| Monitor, deviations beyond 2000 ppm not flagged | 0 | | 0 | | | model with the RTL, logic (no corners) | CI 412103f |
| Monitor, deviations under 1000 ppm flagged | 0 | | 0 | | | model with the RTL, logic (no corners) | CI 412103f |
| Monitor div4 ratio, fb_logic at 270 MHz | 4 (design) | 4.00 | 4.00 | 4.00 | | schematic, mondiv | CI 412103f |
| Monitor div4 ratio, fb_logic at 370 MHz | 4 (design) | 4.00 | 4.00 | 4.00 | | schematic, mondiv | CI 412103f |
| Window detector width, smaller of UP and DN leading | at least 50 (design) | 60.7 | 88.0 | 129.0 | ps | schematic, window | CI 412103f |
| Window detector width, larger of UP and DN leading | at most 150 (design) | 64.5 | 90.0 | 135.1 | ps | schematic, window | CI 412103f |
| Failed checks of the logic bench | 0 | | 0 | | | model with the RTL, logic (no corners) | CI 412103f |
| Outputs unknown after reset, feedback and fb_monitor running and stopped | 0 | | 0 | | | Icarus, logic (no corners) | CI 412103f |
| Worst setup slack, slow and fast with a 5% derate | at least 0 | | 0.301 | | ns | OpenROAD, flow | CI 412103f |
| Worst hold slack, slow and fast with a 5% derate | at least 0 | | 0.116 | | ns | OpenROAD, flow | CI 412103f |
| Worst slack of the Gray counts into clk_dig, one period of their own clock, slow and fast | at least 0 | | 2.231 | | ns | OpenROAD, flow | CI 412103f |
| Violations after detailed routing | 0 | | 0 | | | OpenROAD, flow | CI 412103f |

The trim and the filter were first designed for a loop gain of code x 12 uA at 1.2 V, scaled with
vdd. Near lock the pump gives 0.81 to 1.50 times that gain (gain bench), so the filter R of 5.55
kOhm is centred on the measured gain, and the model, which takes its pump from the same
measurement, reads the bandwidths and margins above. At the design gain itself the loop has 2.36
to 2.98 MHz and at least 58.16 degrees on the loaded vctrl node (filter rows). The spur's worst
point is code 17 at 0.3 V, at harmonic 1, with -86.45 dBc (CI run of commit 412103f, extracted
pump). The smallest band step is
below the design's 80 MHz, because the step follows the cube of frequency and the steps between the
slowest bands are the smallest. Coverage and overlap are measured directly and met, with every
adjacent pair overlapping by at least 1.016 of its own step. The stretch limit of the spur is met,
and that of the static phase error is missed at every corner. ngspice has no periodic noise
analysis and its devices are silent in transient, so the random jitter is an estimate from .noise
at the cycle's bias points and the oscillator's impulse sensitivity, taken through the fitted
loop. The drifted figures come from the model bench's drift runs, whose pump and filter are
characterised at the corner's own temperature only.

## Device stress

Every npn13G2 must stay at or below 1.6 V collector to emitter and every LV MOS at or below
1.32 V across any two terminals. The osc bench reads every band at 0.3, 0.6 and 0.9 V. The loop
bench reads its figures from its phase-step run, about 130 ns of the whole transistor deck in lock
in one band, with pump_en rising at 10 ns and a 200 ps reference step.

| Devices | Limit | tt | slow | fast | Held | Source, bench |
|---|---|---|---|---|---|---|
| npn13G2 Vce, oscillator and buffers | 1.6 V | 1.475 | 1.368 | 1.575 | yes | schematic, osc |
| LV MOS, oscillator and buffers | 1.32 V | 1.210 | 1.151 | 1.270 | yes | schematic, osc |
| HV MOS, oscillator's tap reference and mirror | 3.3 V (kit) | 1.710 | 1.679 | 1.775 | yes | schematic, loop step run |
| npn13G2 Vce, dividers and bias | 1.6 V | 0.991 | 0.898 | 1.040 | yes | schematic, loop step run |
| LV MOS, preset and cml2cmos | 1.32 V | 1.246 | 1.178 | 1.309 | yes | schematic, loop step run |
| LV MOS, refbuf, div4 and tspc_div2 | 1.32 V | 1.256 | 1.204 | 1.328 | no, at fast | schematic, loop step run |
| LV MOS, PFD | 1.32 V | 1.467 | 1.375 | 1.534 | no | schematic, loop step run |
| LV MOS, pump | 1.32 V | 1.411 | 1.379 | 1.471 | no | extracted pump, loop step run |
| LV MOS, window detector | 1.32 V | 1.275 | 1.201 | 1.337 | no, at fast | schematic, loop step run (window bench 1.267, 1.202, 1.327) |
| LV MOS, monitor div4 | 1.32 V | 1.254 | 1.191 | 1.310 | yes | schematic, loop step run |
| LV MOS, vctrl_mon | 1.32 V | 1.200 | 1.140 | 1.260 | yes | schematic, loop step run |

All figures are from CI 412103f. Four limits are not held. The PFD's floating stack node between
its NOR pull-ups puts up to 1.534 V across an LV MOS (mpr2), and its kick on ref and fb puts
1.328 V on refbuf, div4 and tspc_div2 at fast. In the extracted pump a device of the enable path
sees up to 1.471 V after pump_en rises, where the schematic read 1.25 V, and its cause is not yet
found. The window detector reads 1.337 V at fast in the whole deck after the reference step,
which it flags, where the PFD's own up overshoots vdd, and 1.327 V in its own bench.

## Plots

![oscillator tuning of every band at tt, schematic osc bench](plots/tuning_tt.png)

Tuning curves of all 16 bands at tt and the local gain over each step against the band average.
They come from an osc bench run at tt on the schematic at commit c58fd08, with the varactor of
release 1.2.

![loop bench settling run at tt](plots/lock_tt.png)

The loop bench's settling run at tt (`make sim`) puts the transistor PFD, extracted pump, filter
and preset around a phase-domain oscillator fitted at the corner, in band 7. It locked 1.085 us
after release, as in CI 412103f, in a clean clone of commit 412103f with an empty HOME (15.1
minutes of wall time).

![cold start at tt, 312.5 MHz, model](plots/cold_start_tt.png)

A cold start at tt and 312.5 MHz from the model bench of the release-0.2 CI run, the model fitted
to the schematic pump. It shows the band search from band 8, the trim at both taps and the lock.

![whole transistor loop at tt](plots/lock_full_tt.png)

The whole transistor loop at tt in one run (`make loop-full`, release 0.1 schematic), locked
0.435 us after release at 49.35 mW.

![pump layout](plots/pump_layout.png)

The drawn pump with its replica leg and bias DAC (`make layout`).

![phase noise by source at tt, estimate from device noise](plots/phase_noise_tt.png)

Phase noise at the output by source at tt and the worse reference, from the jitter bench run at tt
in CI 412103f (0.209 ps, schematic with the extracted pump), drawn from that run by
`tools/plot_phase_noise.py` as `make jitter` does. Every curve is an estimate from .noise at the
blocks' bias points and the oscillator's impulse sensitivity, shaped by the loop fitted at the
corner.

## Open items

These entries of `signoff/pending` are not met or not built.

| Key | What is open | Where it stands |
|---|---|---|
| drift_kvco_hot_max | local gain of band 0 at slow and 125 C, drift bench | 1.103 against 1.08, CI 412103f; band 0 is reached only through the trim's band step |
| kvco_crossings | local gain at the crossings of the specification's ranges, osc and drift benches outside CI | 0.806 to 1.138 at worst (ff MOS against wcs passives); band rows and temperature budget hold |
| gain_crossings | gain bench bandwidth after trim at the cold slow crossing (ss, -40 C), outside CI | 2.157 MHz against 2.25; the pump, filter and window benches hold at both supply and temperature crossings |
| drift_cpu | the drift bench with the model's own temperature tables over its CPU budget | 8.3 to 10.8 min a corner against 8, CI 412103f |
| pfd_stress | LV MOS stress in the PFD and on its neighbours | 1.534 V at fast against 1.32 V, CI 412103f, and none of nine tries went below 1.345 V there |
| pump_stress | LV MOS stress in the extracted pump's enable path | 1.471 V at fast against 1.32 V, CI 412103f |
| window_stress | LV MOS stress in the window detector at fast | 1.337 V in the whole deck and 1.327 V in its own bench against 1.32 V, CI 412103f |
| pfd_overlap | UP/DN overlap below 120 ps at fast | 93 to 103 ps at fast, CI 412103f |
| pump_enable_step | vctrl step when the pump is enabled, cause not known | -1.79 to -0.63 mV with mismatch, extracted pump, CI 412103f |
| pump_codes | a cold start at slow trimmed to code 12 in the CI run of commit c58fd08, below the codes 13 and 17 at which the pump and spur benches measure | run once outside CI at codes 12 and 17 on an earlier pump: 30.9 ps at fast |
| tspc | the feedback's last stage is a static transmission-gate divide-by-2 | TSPC versions read 1.349 V or more at fast |
| logic_case_slow_slip116, slip25clk and slip29clk, phases 0 to 3 | logic bench slip cases at slow that lose lock on their approach to the band's bottom before their step | listed misses since model/slow.params follows this design |
| bank_drain_bias | the bank's off bits share one drain-bias divider that sags as bits turn on | steps 9.4 to 11.0 fF about a 10.0 fF mean, 10.2% at fast against 25% |
| ci_time | the whole of CI is inside 60 minutes but over the specification's aim of 30 | 2915 s and 6.3 h of CPU on 8 cores, CI 412103f |

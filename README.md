# dubcp

dubcp is a 10 GHz transmit clock for a serial-link transmitter on IHP SG13G2. It is an integer-N
charge-pump PLL: an HBT LC oscillator at 32 times a 312.5 MHz or 322.265625 MHz reference, four HBT
CML divide-by-2 stages and a TSPC stage in the feedback, a transistor tri-state PFD, and a
bias-controlled charge pump into a second-order rppd and MIM filter. The pump keeps its up and down
currents equal through a replica leg sized like its output switches, with no matching amplifier,
and a 5-bit binary bias sets its current so that one filter serves every oscillator band.

The loop calibrates itself. After reset the logic in `rtl/` picks one of 16 oscillator bands by
counting feedback edges, trims the pump code so that pump current times tuning gain stays constant,
closes the loop and reports lock. Real-number SystemVerilog models of the analog blocks (`model/`),
fitted at every corner to that corner's transistor benches, close the loop around the RTL for cold
starts, bandwidth and phase margin. The pump is drawn from the kit's PCells, and every bench that
uses it simulates its extraction. A frequency monitor counts a transistor divide-by-4 of the
feedback against the reference, a transistor window detector on UP and DN reports static phase
error, random jitter is estimated from device noise through the fitted loop, and the logic goes
through the kit's stock OpenROAD flow. Everything not yet met is listed in `signoff/pending`, and
`doc/datasheet.md` describes the IP for its users.

## Block diagram

```
 ref_in -> refbuf -> ref --+--> pfd --up/dn--> pump --vctrl--+--> vco(+coil) --> outbuf --> serializer
                           |     ^              ^ code[4:0]   |      ^ band[3:0]
                           |     |              |     filter, preset       |
                           |     |       +--> window --> window_flag (cleared by window_clear)
                           |     +-- fb <- tspc_div2 <- cml2cmos <- cml_div2 x4 <- vcobuf <-+
                           |                  +-- fb_logic --+--> logic (calibration counters)
                           |                                 +--> div4 --> fb_monitor --> logic (monitor)
                           +--> div4 --> clk_dig --> logic (rtl/) --> band, code, preset, pump_en
```

| Cell | Supply | Contents |
|---|---|---|
| refbuf | vdd | CMOS inverter chain for the PFD and div4 |
| pfd | vdd | dynamic tri-state PFD with a short NOR reset path |
| pump | vdd | current-steering switches, replica leg, dump-node follower, 5-bit bias DAC from the preset ladder; drawn (`layout/pump.py`) |
| filter | vdd | rppd R = 5.55 kOhm, cap_cmim C1 = 65 pF and a 2.0 pF C2 plate, which the pump, the oscillator and vctrl_mon bring to 4.1 to 5.1 pF on vctrl (tt) |
| preset | vdd | rppd ladder at 0.25, 0.5 and 0.75 vdd, switched onto vctrl and the C1 node |
| vco | vcc | npn13G2 cross-coupled pair, 4-bit cap_cmim bank, eight-slice AC-coupled sg13_lv_nmos varactor |
| coil | none | pi model, Q = 10 at 10 GHz, outside the drawn cells |
| vcobuf, outbuf | vcc | followers and CML stages, outbuf into 60 fF a side |
| cml_div2 | vcc | HBT master-slave divide-by-2, four instances with scaled tails |
| cml2cmos, tspc_div2, div4 | vcc, vdd | CML to CMOS, divide-by-2 with separate outputs for the PFD (fb) and the logic (fb_logic), two divide-by-4 instances (ref/4 logic clock, fb_logic/4 for the monitor) |
| window | vdd | flags an UP or DN pulse that stays alone longer than its window (67 to 141 ps over the corners), holds the flag until window_clear |
| vctrl_mon | vdd | two comparators with hysteresis on vctrl at the preset's 0.25 and 0.75 vdd taps (vctrl_low, vctrl_high), gates only on vctrl |
| bias | vcc | resistor-referenced HBT reference for every tail |

## Using it

The project needs ngspice 45, Icarus Verilog (12 or newer, for the logic and the model), Verilator 5
(for the model bench's cold starts), KLayout
with its Python module, Magic and Netgen (for the pump's layout, DRC, LVS and extraction), the
IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), Yosys (with its built-in slang front end),
OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's flow, default
`/opt/orfs/flow`), Python 3 with numpy, matplotlib and pytest, and
`signoff`, the project's sign-off command. signoff runs every
bench at the typical, slow and fast corners and holds each figure to the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. While rows are still open the last line reads
SIGNOFF OPEN, and the open rows are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the closed loop at typical (loop bench, two-run form, about 20 minutes on 8 cores) and writes `doc/plots/lock_tt.png` |
| `make test` | what CI runs: the pump's layout and extraction, then `signoff run` on `signoff/dubcp.toml` (8 jobs) with `signoff/dubcp_pump.toml` (1 job) and the pytest suite beside it, then the pytest output, the wall time of every bench run and `signoff/pending`; a failed pytest fails it |
| `make layout` | draws the pump into `build/layout/pump.gds` |
| `make extract` | the pump's extraction for simulation, `build/layout/pump_extracted.spice` |
| `make loop-full` | the whole transistor loop at typical in one run (about 80 minutes), writes `doc/records/loop_full_tt.txt` and `doc/plots/lock_full_tt.png` |
| `make osc`, `make pump`, `make div`, `make model`, `make spur`, `make window`, `make mondiv`, `make vctrl_mon` | one bench at typical |
| `make jitter` | the jitter bench at typical and `doc/plots/phase_noise_tt.png` |
| `make logic` | the self-checking logic bench around the model, the monitor's checks and the Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow, timed at slow and fast with a 5% derate |
| `make cold-start` | the model bench at typical and `doc/plots/cold_start_tt.png` from its traced cold start |
| `make params` | `model/nominal.params` and `model/slow.params` (the logic bench's model) from the model bench at tt and slow |

`bash .ci/run` installs what the project uses and runs `make test`.

## Calibration

After reset the logic in `rtl/` (module `dubcp_logic`, clocked by clk_dig, the reference divided
by 4) calibrates the loop by itself, because CTRL.enable resets to one. It holds vctrl and the C1
node at the mid tap of the preset ladder, finds the band by counting feedback edges, trims the pump
code from two counts at the ends of the control window, closes the loop and waits until the window
detector stays quiet for 256 reference cycles. The counters are free-running Gray counters of both
feedback edges (fb_logic, tspc_div2's own output), sampled at both ends of a gate in the clk_dig
domain, so each count is within one edge of the truth.

| Step | STATUS.state | What happens | clk_dig cycles | At 312.5 MHz |
|---|---|---|---|---|
| Preset | 1 | band 8, mid tap on vctrl and C1, pump off | 56 | 0.72 us |
| Band search | 2 | four binary steps from band 8, each counting 512 reference cycles (1024 edges nominal); it ends on the band with the smallest count error of the four | 540 | 6.91 us |
| Gain trim | 3 | counts of 1024 reference cycles at the 0.3 V and 0.9 V taps; the target must lie two counts inside them, otherwise the band steps and the trim runs again; the code is the nearest integer to 660 / (high - low) | 625 | 8.00 us |
| Close loop | 4 | final band and code, the mid tap holds for at least 1 us | 84 | 1.08 us |
| Settle and detect | 5 | preset off, pump on, lock after 65 clean looks at the window flag | 110 to 130 | 1.4 to 1.6 us |
| Locked | 6 | loop closed, loss of lock and drift watched | | |

A late, dead or stuck oscillator never hangs the sequence. The first search count must lie
between 768 and 1280, every gate and the settling have their own limit in clk_dig cycles, the
feedback-domain counters clear asynchronously, and every retry is counted. The third failed try
ends in STATUS.cal_error with the loop open, at the latest 5120 clk_dig cycles (65.5 us) after the
calibration started.

While locked, eight flagged looks of the window flag are a loss of lock, and only two clean looks
in a row clear their count. The logic samples the flag through a two-flop synchronizer, pulses
window_clear for one clk_dig cycle after a flagged look and skips the next three looks, so the next
look reads a sample taken a whole cycle after the clear fell. With two skipped looks that sample was
taken while the clear was still high and read a cleared cell, so a loop whose feedback ran away
(the reference stepped to 312.5 MHz in a band that cannot follow) alternated between flagged and
clean looks and never lost lock. Eight flagged looks in a row take 29 clk_dig cycles. A single
clean look no longer clears the count, because at the slow corner a feedback that slips every 100
or 116 reference cycles (25 or 29 clk_dig cycles) puts one clean look after each slip, and the
count then reset at 6 or 7 after every slip and never reached 8. The logic bench steps the
reference both ways while locked, with CTRL.enable set and clear, and sees loss of lock 0.39 to
0.42 us after the step. At the slow corner it also lets the feedback slip with enable clear, every
99, 100, 115 and 116 reference cycles at four phases of the step against clk_dig, and every case
loses lock 0.41 to 0.43 us after the step (`doc/notes/logic-loss-of-lock.md`). A loss of lock sets the sticky
STATUS.lost_lock, which only a write of one to that bit clears, and starts a new calibration while
CTRL.enable is set. Drift starts a new calibration too. Two comparators watch vctrl against the preset ladder's
taps at 0.25 and 0.75 vdd (0.3 and 0.9 V at 1.2 V), the ends of the control window, and vctrl
outside that range for 128 clk_dig cycles (1.6 us) recalibrates. The model bench sets the model's
comparators at the tap voltages it measures at its corner.

A healthy loop never reaches the drift check over temperature, because the band plan keeps room
for the die to cross -40 to 125 C after a calibration at either end with the band frozen. Half a
band step plus one search count plus the band's drift over that range, times 1.1, fits inside a
quarter of vdd times the band's tuning gain in every band the search can pick. The varactor's lower
slices take their gates from a ladder that hangs from a weak-inversion diode and is fed from a
delta-VBE reference, so their taps fall a little faster than the slices' threshold as the die
warms and cancel most of the drift of the oscillator's own devices
(`doc/notes/osc-temperature-travel.md`). The drift bench (`benches/drift.py`) measures every
pickable band at both ends of the range at each corner's process and supplies and works that
budget, and the model bench calibrates at one end, ramps the die to the other at 1 K/us with the
band frozen, and judges lock, recalibrations, bandwidth and margin at the drifted lock point
(`doc/notes/drift-bench.md`).

The transistor comparators are the cell `vctrl_mon` (`circuits/vctrl_mon.spice`), placed in the
top level on vctrl and the preset ladder's t25 and t75 taps. Each is a differential pair with a
mirror load and a second gain stage, the high one with nmos inputs and the low one with pmos
inputs, and vctrl drives only the gate on the diode side of each mirror. A small bias current
switched between the two sides gives about 10 mV of hysteresis around the tap. In the schematic
runs `signoff sim signoff/dubcp.toml vctrl_mon --corner X` at tt, slow and fast, every threshold
lies within 7.4 mV of its tap (8.2 mV at tt and 125 C), the cell draws 9.3 to 14.3 uA, and the
charge of one switching event moves vctrl by at most 0.088 mV on the 2.0 pF plate of C2 alone (CI run
of commit 412103f). The design, its sizes
and the failures met on the way are in `doc/notes/vctrl-monitor.md`.

While locked, every flagged look also sets the sticky STATUS.phase_alarm. The window bench puts
the window between 67 ps (fast) and 141 ps (slow), so a set phase_alarm means that the feedback
and the reference edges were at least 67 ps apart at the PFD in some cycle after lock, and a
static phase error above 141 ps always sets it. The static phase error of
a healthy loop (at most about 28 ps with mismatch) never does.

The frequency monitor runs while CTRL.monitor_enable is set. It counts fb_monitor, the transistor
divide-by-4 of fb_logic, over 16384 reference cycles (4096 clk_dig cycles), so the nominal count
is 4096, and sets STATUS.freq_alarm when a count is 7 or more from that. 2000 ppm is 8.2 counts
and 1000 ppm is 4.1, so with one count of quantization either side every deviation beyond
2000 ppm is flagged and none under 1000 ppm. The count compares the oscillator with the reference
itself, so it reports the divider ratio, not the reference's own accuracy
(`doc/notes/logic-monitor.md`).

## Registers

The register port is synchronous to clk_dig (addr[2:0], wdata[15:0], write, rdata[15:0]). rst_n
resets the logic at once and is released through a two-flop synchronizer, so writes take effect
from the third rising clk_dig edge after rst_n rises.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | RW | 0 enable (reset 1), 1 calibrate (write 1 to start a calibration, reads 0), 2 force_band, 3 force_code, 4 monitor_enable |
| 1 | BAND | RW | 3:0 forced band on write, band in use on read |
| 2 | CODE | RW | 4:0 forced code on write, code in use on read |
| 3 | STATUS | RO, bits 1 and 4 W1C | 0 locked, 1 lost_lock (sticky), 2 cal_error, 3 freq_alarm (last finished count 7 or more from 4096), 4 phase_alarm (sticky), 7:5 state |
| 4 | FREQ_COUNT | RO | 14:0 last finished monitor count, 4096 nominal, 0 after reset |
| 5 | TRIM | RO | 7:0 low-tap count minus 2048, 15:8 high-tap count minus 2048, each signed and saturated |

STATUS.state reads 0 idle, 1 preset, 2 search, 3 trim, 4 close, 5 settle, 6 locked, 7 error.

![cold start at typical, model](doc/plots/cold_start_tt.png)

## Pump layout

The pump is drawn by one script, `layout/pump.py`, which places every device of
`circuits/pump.spice` as a kit PCell (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, with ntap1 and
ptap1 ties) and draws its own straight wires. It reads each device's nets and sizes from the
schematic, so a size change there flows into the layout, and it stops when a device is missing.
The devices sit in twelve rows. The output source and sink sit beside their replica copies, the
sources as a common centroid over two rows and the sinks interdigitated in parts of five fingers,
each with dummies at its ends. The bias DAC is 35 identical 2 um by 2 um units mirrored about its
LSB, and the switch pairs are mirrored about one channel that carries only vdd, dump, fpl, out and
vbp, so the steering (dump) node's stubs between the switches stay short. Only vss taps the
substrate. The floor plan and the failures met while drawing it are in
`doc/notes/layout-floorplan.md` and `doc/notes/layout-failures.md`.

| Figure | Value |
|---|---|
| pump.area_um2 | 73588 (295.1 um by 249.4 um) |
| pump.wiring_fF | 3375 |
| Wiring on xp, xn, out, dump, vctrl | 166, 60, 16, 373 (XCd aside), 85 fF |
| DRC (kit KLayout deck) | no errors |
| LVS | match |

These are signoff's figures for this layout (`signoff run signoff/dubcp_pump.toml`, Magic's
extraction, capacitance only). Magic keeps every transistor finger as its own device (928 where
the schematic has 54 instances), which made one pump-bench sample five times slower, so
`make extract` merges each group of parallel fingers of equal gate, bulk, length and width into one
device with `ng` set (`tools/merge_fingers.py`) and keeps every capacitor. That netlist is the
pump's `extracted` netlist in both configurations, and signoff's pex check holds it to the
schematic and to Magic's capacitance. The planted crossed-replica fault (a strap that puts the
replica sources' drains on the output leg's node) is a patch to the layout script, and LVS
catches it.

![pump layout](doc/plots/pump_layout.png)

## Results

Every figure below comes from the `signoff run` on `signoff/dubcp.toml` and
`signoff/dubcp_pump.toml` that `.ci/run` made in a clean clone of commit 412103f with an empty
HOME. The commits after it change documents, plots and the pending list, and regenerate the logic
bench's parameter files from this design (`doc/notes/logic-slip-approach.md`). The pump is its
extracted layout (Magic's capacitance-only extraction with its fingers merged) in every bench that
uses it: pump, spur,
window, jitter, gain, filter, model and loop. The other blocks are schematics with estimated wire loads. Model
figures come from the real-number model fitted at that corner to that corner's transistor
benches, with the RTL around it. Random jitter is an estimate from device noise (.noise at the
blocks' bias points and the oscillator's impulse sensitivity) through the loop fitted at the
corner, never a transient jitter.

| Figure | Limit | tt | slow | fast | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency, all bands | at most 9.9 GHz | 9.333 | 8.948 | 9.759 | schematic, osc |
| Highest frequency, all bands | at least 10.4 GHz | 10.988 | 10.594 | 11.406 | schematic, osc |
| Smallest band overlap | at least 0.333 step | 1.036 | 1.031 | 1.016 | schematic, osc |
| Largest deviation of a band step's tank capacitance from the mean step | at most 25% (project row) | 9.21 | 8.70 | 10.22 | schematic, bank |
| Band step | 80 to 125 MHz (plan) | 73.1 to 124.8 (below 80) | 72.2 to 125.3 (below 80, above 125) | 72.8 to 124.9 (below 80) | schematic, osc |
| Local tuning gain over 0.4 to 0.8 V, of the band average | 0.92 to 1.08 (plan) | 0.965 to 1.031 | 0.972 to 1.064 | 0.964 to 1.049 | schematic, osc |
| Local tuning gain at -40 and 125 C, of the chord between the trim's taps, every pickable band | 0.92 to 1.08 (project rows) | 0.950 to 1.038 | 0.946 to 1.103 (unmet, band 0 at 125 C) | 0.962 to 1.074 | schematic, drift |
| Temperature travel margin, worst pickable band and calibration end | at least 0 MHz (project row) | 16.9 | 10.8 | 6.4 | schematic, drift |
| Static phase error, worst of 12 mismatch samples, codes 13 and 17 | at most 30 ps (stretch 15) | 18.6 | 26.7 | 16.0 | extracted pump, pump |
| UP/DN overlap | 120 to 200 ps (plan) | 132 to 144 | 183 to 197 | 93 to 103 (below 120) | extracted pump, pump |
| Reference spur, worst of codes 13 and 17 at 0.3, 0.6 and 0.9 V | at most -40 dBc (stretch -45) | | -86.5 | | extracted pump, spur |
| Closed-loop bandwidth after trim, smallest | at least 2.25 MHz | 2.48 | 2.48 | 2.60 | model, model |
| Closed-loop bandwidth after trim, largest | at most 3.75 MHz | 3.30 | 3.08 | 3.55 | model, model |
| Phase margin after trim, smallest | at least 55 deg | 59.0 | 58.8 | 58.9 | model, model |
| Drift runs that recalibrate or lose lock, of 32 a corner | 0 (project rows) | 0, 0 | 0, 0 | 0, 0 | model with the RTL, model |
| Closed-loop bandwidth at the drifted lock points | 2.25 to 3.75 MHz (project rows) | 2.55 to 3.16 | 2.36 to 3.14 | 2.71 to 3.73 | model with the RTL, model |
| Phase margin at the drifted lock points, smallest | at least 55 deg (project row) | 59.2 | 58.8 | 58.7 | model with the RTL, model |
| Loop gain near lock over code x 12 uA x vdd/1.2 V, codes 12 to 17, 0.3 to 0.9 V | 1 (design) | 0.990 to 1.246 | 0.805 to 1.013 | 1.205 to 1.498 | extracted pump, gain |
| Closed-loop bandwidth after trim at the measured gain near lock, codes 12 to 17 at either end of their rounding, 0.3 to 0.9 V | 2.25 to 3.75 MHz (project rows) | 2.49 to 3.45 | 2.27 to 3.13 | 2.74 to 3.73 | extracted pump in the model's loop, gain |
| Phase margin after trim at the measured gain near lock, smallest | at least 55 deg (project row) | 58.5 | 58.4 | 58.6 | extracted pump in the model's loop, gain |
| Phase margin at the trim's target gain, worse reference | at least 55 deg (project row) | 59.50 | 58.81 | 58.16 | loaded vctrl node in the model's loop, filter |
| Closed-loop bandwidth at the trim's target gain, 312.5 and 322.27 MHz | 2.25 to 3.75 MHz (project rows) | 2.59 to 2.61, 2.67 to 2.69 | 2.89, 2.98 | 2.36 to 2.37, 2.43 to 2.44 | loaded vctrl node in the model's loop, filter |
| Random jitter, 10 kHz to 100 MHz, worse reference | at most 1.5 ps | 0.209 | 0.345 | 0.130 | estimate from device noise through the fitted loop, jitter |
| Cold start to lock, worst of 128 | at most 20 us | 18.53 | 18.52 | 18.53 | model with the RTL, model |
| Model's window, UP and DN leading, fitted on the transistor cell | | 89.1, 89.3 | 132.9, 136.2 | 61.3, 64.4 | schematic window cell, model |
| Lock points of the cold starts | 0.35 to 0.85 V | 0.479 to 0.739 | 0.461 to 0.699 | 0.523 to 0.761 | model with the RTL, model |
| vctrl when the preset releases | | 0.601 V | 0.571 V | 0.630 V | model, model |
| Reaches and holds lock | 1 | 1 | 1 | 1 | extracted pump, loop, two-run form |
| Lock time after preset release (settling run) | | 1.08 us | 0.70 us | 0.59 us | phase-domain oscillator, loop |
| Model against transistors, 200 ps phase step | at most 20% | 3.1 | 3.6 | 2.6 | extracted pump and model, loop |
| Model against transistors, 10 ps phase step, responses of runs with and without the step | at most 20% (project row) | 7.1 | 1.4 | 2.3 | extracted pump and model, loop |
| Power, both supplies, in lock | at most 100 mW at tt | 52.3 | 41.6 | 65.2 | extracted pump, loop, transistor run |
| Largest HBT collector-emitter voltage, oscillator and buffers, every band | at most 1.6 V | 1.475 | 1.368 | 1.575 | schematic, osc |
| Largest LV MOS voltage, oscillator and buffers, every band | at most 1.32 V | 1.210 | 1.151 | 1.270 | schematic, osc |
| Largest HV MOS voltage, oscillator's tap reference and mirror | at most 3.3 V (kit) | 1.710 | 1.679 | 1.775 | schematic, loop, step run |
| Largest LV MOS voltage, PFD | at most 1.32 V | 1.467 (unmet) | 1.375 (unmet) | 1.534 (unmet) | schematic, loop, step run |
| Largest LV MOS voltage, pump | at most 1.32 V | 1.411 (unmet) | 1.379 (unmet) | 1.471 (unmet) | extracted pump, loop, step run |
| Largest LV MOS voltage, refbuf, div4, tspc_div2 | at most 1.32 V | 1.256 | 1.204 | 1.328 (unmet) | schematic, loop, step run |
| Largest LV MOS voltage, window detector, monitor div4, vctrl_mon | at most 1.32 V | 1.275, 1.254, 1.200 | 1.201, 1.191, 1.140 | 1.337 (unmet), 1.310, 1.260 | schematic, loop, step run |
| Largest LV MOS voltage, preset, cml2cmos | at most 1.32 V | 1.246 | 1.178 | 1.309 | schematic, loop, step run |
| Largest HBT collector-emitter voltage, dividers and bias | at most 1.6 V | 0.991 | 0.898 | 1.040 | schematic, loop, step run |
| pump.area_um2, pump.wiring_fF | | 100106 um2, 3655 fF | | | extracted pump, dubcp_pump |
| Failed checks of the logic bench | 0 | 0 | | | model with the RTL, logic (no corners) |
| Outputs unknown after reset, feedback and fb_monitor running and stopped | 0 | 0 | | | Icarus, logic (no corners) |
| Monitor deviations beyond 2000 ppm not flagged, under 1000 ppm flagged | 0, 0 | 0, 0 | | | model with the RTL, logic (no corners) |
| Monitor divider ratio at 270 and 370 MHz fb_logic | 4 | 4, 4 | 4, 4 | 4, 4 | schematic, mondiv |
| Window detector threshold, UP and DN leading | 50 to 150 ps (design) | 88.0, 90.0 | 129.0, 135.1 | 60.7, 64.5 | schematic, window |
| Window flag taken by the clk_dig flop and cleared, stopped feedback flagged | 1 | 1, 1 | 1, 1 | 1, 1 | schematic, window |
| Largest LV MOS voltage, window detector (window bench) | at most 1.32 V | 1.267 | 1.202 | 1.327 (unmet) | schematic, window |
| Worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.301, 0.116 | | | OpenROAD, flow (no corners) |
| Worst slack of the 39 Gray bits into clk_dig against one period of their clock, slow and fast | at least 0 ns | 2.231, 2.565 | | | OpenROAD, flow (no corners) |
| Violations after detailed routing | 0 | 0 | | | OpenROAD, flow (no corners) |

The smallest band step is below the plan's 80 MHz at every corner (72.2 MHz at slow), and the
largest is 125.3 MHz at slow. The step follows the cube of frequency for a fixed capacitance step,
so the steps between the slowest bands are the smallest. Coverage and overlap are not affected,
because the osc bench measures them directly: the lowest and highest frequencies reach below 9.9
and above 10.4 GHz at every corner, and every pair of adjacent bands overlaps by at least 1.016
of its own step.

The trim picks codes 13 to 17 at every corner and temperature, with one cold start at slow on code
12, and the pump and spur benches measure at codes 13 and 17 (`pump_codes` in `signoff/pending`).
The spur's worst point is code 17 at 0.3 V, at harmonic 1, with 63.0 uV of ripple, 471.9 MHz/V of
local gain and -86.45 dBc.

The trim and the filter were first designed for a loop gain of code x 12 uA (at 1.2 V), but near
lock the pump turns a ps of offset into more charge than its DC current suggests. The gain bench
reads 0.81 to 1.50 times that gain over the codes, the window and the corners. Three changes keep
the loop on its design bandwidth. The PFD's first driver stages are wide enough to settle within
the latch pulse, and the NOR drives the reset gates itself, so the pulse stays short and the
pump's static charge offsets stay small in ps. The pump's reference amplifier is symmetrical, so
the pump current times the filter R tracks within 4% over the corners. The filter R (5.55 kOhm)
is centred on the measured gain. The gain bench then reads 2.27 to 3.73 MHz after trim with at
least 58.4 degrees, and the model bench, whose pump takes the same near-lock line, reads 2.48 to
3.55 MHz at the landing points and 2.36 to 3.73 MHz at the drifted ones. The gain bench's rows
close with little room, 0.7% at the low end and 0.6% at the high end. At the trim's target gain
the filter bench reads 2.36 to 2.98 MHz and at least 58.2 degrees on the loaded vctrl node. The
model follows the transistors within 3.6% on the 200 ps step and 7.1% on the 10 ps step. The
attempts are in `doc/notes/pump-near-lock-gain.md`.

The drift runs of the model bench calibrate at one end of -40 to 125 C, ramp the die to the other
at 1 K/us with the band frozen and hold for 5 us, at both references and eight targets across a
band step, in both directions (32 runs a corner). None recalibrates and every one holds its lock.
The widest drifted point is band 9 at fast, calibrated at 125 C for 322.27 MHz and cooled to
0.460 V (356.6 MHz/V, code 16, 291.8 uA near lock), at 3.73 MHz. The pump's pulsed charge and the filter are
characterised at the corner's own temperature only, so the drifted figures run on the corner's
pump and filter, which the bench prints. The drift bench's one miss is band 0 at slow and 125 C,
whose local gain reads 1.103 of its chord, a band that the search reaches only through the trim's
band step from band 1.

The stress figures come from the loop bench's phase-step run: about 130 ns of the whole transistor
deck in lock at the loop bench's band, with pump_en rising at 10 ns and the 200 ps reference step.
Its oscillator and buffer figures hold for that band alone, and the osc bench's rows cover every
band. The pump's figure is a device of its enable path in the first 0.2 ns after pump_en rises,
which read 1.25 V on the schematic, an open finding in `signoff/pending`. The window detector
reads 1.337 V at fast after the reference step, which it flags, and 1.327 V in its own bench. The bank bench reads the tank's capacitance in every code by .ac
at the balanced operating point. Its steps (68.1 to 114.4 MHz at tt) are 7 to 9% smaller than the
running oscillator's, and they spread 9.4 to 11.0 fF about a 10.0 fF mean, because the off bits'
shared drain bias sags as bits turn on (`doc/notes/bank-drain-bias.md`). The cold starts are both
references, eight start phases and eight targets across one band step.

In the same run every planted fault was caught on a bench of seconds: the bank-weight fault broke
bank_step_deviation (619.5 to 633.4% against 25%), the band-search fault broke logic_search (14
of its 18 cases failed), the swapped-C2 fault dropped the filter bench's phase margin to 0.08 to
0.12 degrees, and the crossed-replica fault in the pump's configuration failed LVS. The whole
configuration ended SIGNOFF OPEN with 48 of its 49 rows met, and the one it missed is on the
pending list: the drift bench's local gain of band 0 at slow and 125 C. The pump's configuration,
which holds the same phase-error row at nominal (12.78, 17.64 and 11.08 ps at tt, slow and fast),
ended SIGNOFF PASS.

![settling run of the loop bench at typical](doc/plots/lock_tt.png)

### Jitter

The jitter budget is dominated by the feedback dividers' edges (45% at tt, 56% at slow, CI run of
commit 412103f), then the pump (15% at tt), with the oscillator's own noise about 30% at tt. The
PFD's wider first driver stages brought its share from 18% to 2%. The loop takes the pump's gain
near lock and runs at 2.75 to 2.88 MHz at tt. The phase noise by source at typical
is in `doc/plots/phase_noise_tt.png`, and the method and its assumptions are in
`doc/notes/jitter-budget.md` and `doc/notes/jitter-oscillator.md`.

![phase noise by source at typical, estimate from device noise](doc/plots/phase_noise_tt.png)

### How the loop bench decides lock and compares the model

A whole transistor run takes 3 to 4 s of CPU for each simulated nanosecond, so the loop bench uses
the two-run form at every corner. It runs as the second bench of the model bench script
(`python3 benches/model.py --loop`). It takes a preset band for the corner from a table in
`benches/loop.py` (the band that the osc bench's table gives by the bench's band rule,
`doc/notes/loop-bench-schedule.md`) and sweeps vctrl in nine steps on the whole transistor deck in
that band (three runs side by side), while the model bench's characterisation measures the same
band and code 20 for the model. If the sweep puts the lock point outside 0.32 to 0.88 V or within
50 mV of the preset, the bench sweeps the neighbouring band toward the target, prints
`band_neighbour = 1`, and fails if that band misses too. The settling run puts the
transistor reference buffer, PFD, pump, filter and preset around a phase-domain oscillator and
divider that follow that sweep, starting from the mid tap of the preset (at least 50 mV from the
lock point) with at least 100 ps of phase error. It is locked when the error at the PFD inputs
stays inside 30 ps for the last 64 reference cycles.

The transistor run starts the whole deck in lock. Its vctrl is refined first: the deck runs
free (pump and preset off, vctrl and the C1 node held by `.ic`) for 24 ns, and the tank frequency
after 4 ns is timed. Two runs side by side start at the sweep's lock point and 10 mV below it,
because the sweep reads 5 to 7 mV high. The point interpolated from them follows, and the run
nearest 32 times the reference must be within 0.1 MHz (three rounds at most). A 24 ns run
reads at most 39 kHz below a 36 ns one at any corner (`doc/notes/loop-bench-schedule.md`). The pump is then
enabled at 10 ns, the reference (50 ohm source, 50 ps edges) is placed on the first feedback edge
after release (cycle 0), and from cycle 4 on every reference edge comes 200 ps later. The run goes
on for 32 reference cycles after the step cycle. Every feedback cycle must count 32 oscillator
cycles, and vctrl must fall over the eight cycles from the step, since the feedback now leads.
`locked = 1` needs all of these and the settling run's lock.

The model's `step_tb` then runs from the same band, code, start vctrl, cycle-0 error and step.
`tools/stepcompare.py` compares the two error sequences cycle by cycle. `step_error_pct` is the
largest difference over the step cycle and the 32 after it, as a percentage of the transistors'
largest excursion from their last error before the step. Every figure is printed under the name of
its run (`settle_`, `tr_`, `model_`, `step_`).

The 200 ps step runs mostly on the pump's outer lines, where the charge grows more slowly than near
lock, so a second transistor run beside it takes a 10 ps step, which keeps the PFD on the
near-lock line, and runs 24 cycles after it. Neither side starts at rest to a tenth of that step.
The pump's release kicks vctrl by about a millivolt, and the start lies a few ps off the pump's
zero of net charge, so the transistors' error moves by up to half a ps a cycle before the step,
and the model's by a few tenths. A third transistor run therefore starts the same way without the
step, and the model runs once with the step and once without it. `small_step_error_pct` compares
the two responses (each side's error with the step less its error without it) from the step cycle
on, as a percentage of the transistors' largest response (`stepcompare.compare_responses`, project
row model_agreement_small, at most 20%). The runs of each pair must agree within 0.5 ps before the
step.

### The whole transistor loop in one run

`make loop-full` runs the whole transistor deck (`benches/loop.sp`) at typical for 1.1 us: band 8,
code 20, the preset holding vctrl and the C1 node at the mid tap (0.600 V) until 30 ns, then the
pump enabled. The run starts 1.39 ns of phase error from lock and 98 mV from the lock point. It
locked 0.435 us after release (error inside 30 ps for the last 64 reference cycles and more),
with a final error of -1.8 ps at vctrl = 0.5015 V and 49.35 mW from both supplies. vctrl swings
down to 0.19 V during acquisition, below the control window, before it settles. The run took
4335 s of CPU for 554,161 time points (7.8 ms a step). Its record is
`doc/records/loop_full_tt.txt` and its plot `doc/plots/lock_full_tt.png`, both from the schematic
of release 0.1. It was not run again on this release's varactor, divider outputs and pump bench,
because it takes over an hour.

![whole transistor loop at typical](doc/plots/lock_full_tt.png)

## CPU time

The last whole CI run (`bash .ci/run` in a clean clone of commit 412103f, with an empty HOME, 8
cores, nothing else on the machine) took 2915 s of wall time and 381 minutes (6.3 hours) of CPU,
inside the plan's 60 minutes but over the specification's aim of 30 (`ci_time` in
`signoff/pending`). The rows of `dubcp` took 48.1 minutes from the start of `signoff run` and its
three fault reruns 0.2 minutes after them. The pump's configuration ran beside it for its first
5.9 minutes and ended SIGNOFF PASS. The pump's layout and extraction come first; the pytest suite
(1029 tests) runs beside `signoff run` and took 37.2 minutes of wall time there, where it takes
about 2 minutes alone, because its ngspice and Icarus runs wait for free cores. A second CI run on the
same machine (commit 8a5ae65, which changes documents, the pending list and the logic bench's
parameter files) printed every row's figure unchanged and took 3202 s and 417 minutes. In it the
unchanged gain bench took 17 to 26% more CPU and the loop bench at fast 58.9 minutes, over its
budget of 55, so the machine's speed moves by about a fifth between runs. The CI runs of commit
c28f575 (5954 s) and of commit 545a370 (over CI's limit of 120 minutes) had the design of commit
af96dee on a machine about 1.9 times slower per core (`doc/notes/ci-time.md`).

One ngspice run uses one thread. A command bench (model, loop, jitter, spur, window, logic) keeps
up to three runs of its own going (`DUBCP_RUNS`, unset in CI). A run starts at once while its
bench has no process of its own, and any further run only while fewer heavy processes (ngspice,
vvp, verilated models, OpenROAD, the layout tools) than cores run on the machine
(`tools/cores.py`), so the machine is never loaded past its cores by the benches' own runs.
`signoff run` takes 8 jobs on `signoff/dubcp.toml` and 1 on `signoff/dubcp_pump.toml` beside it.
signoff hands out the benches in the order in which the locked rows first name them (loop, model,
jitter, flow, osc, pump samples, spur, logic, then the project's own rows) and reruns the faults'
benches after every row is done. Every fault runs on a bench of seconds (filter, bank and
logic_search). `make test` prints the table below from signoff's run folders (`tools/ci_times.py`).

Wall and CPU per corner in the CI run of commit 412103f, in minutes, with each bench's CPU budget
from the plan. The CPU is what a command bench prints about its own runs; a deck bench is one
ngspice run on its own core, so its wall time is its CPU time. The start is counted from the start
of `signoff run` on the whole configuration.

| Bench | Runs | tt | slow | fast | Budget a corner | Started at |
|---|---|---|---|---|---|---|
| loop | up to 3 at once | 35.6 (44.6 CPU) | 34.6 (44.1 CPU) | 39.9 (54.2 CPU) | 55 CPU | 0 |
| model | up to 3 at once | 33.8 (25.0 CPU) | 31.0 (18.7 CPU) | 33.1 (27.5 CPU) | 38 CPU | 0 |
| jitter | up to 3 at once | 10.9 (7.5 CPU) | 10.9 (9.4 CPU) | 17.6 (9.9 CPU) | 20 CPU | 0 to 10.9 |
| flow | OpenROAD, 2 threads | 6.0 | | | 30 CPU, no corners | 10.9 |
| osc | deck | 5.2 | 5.3 | 6.4 | 10 | 16.9 to 27.3 |
| pump | deck, 12 samples a corner | 1.1 to 1.5 a sample | 1.2 to 1.6 | 1.3 to 2.3 | 3 a sample | 28.5 to 39.4 |
| spur | up to 3 at once | | 6.3 (6.5 CPU) | | 10 CPU | 39.7 |
| logic | Icarus, up to 3 at once | 4.0 | | | 5, no corners | 39.7 |
| drift | up to 3 at once | 6.0 (6.8 CPU) | 5.7 (6.6 CPU) | 6.8 (8.7 CPU) | 8 CPU with the model's tables (over) | 39.9 to 40.5 |
| bank | deck | 0.1 | 0.1 | 0.1 | 0.5 | 40.6 to 40.7 |
| logic_search | Icarus | 2.0 | | | 1, no corners | 40.8 |
| mondiv, window, vctrl_mon | deck, 3 at once, deck | 0.6, 5.4 (4.7 CPU), 0.2 | 0.6, 5.4 (5.2 CPU), 0.2 | 0.5, 4.0 (3.4 CPU), 0.2 | 8 together | 40.8 to 44.1 |
| gain | up to 3 at once | 3.2 (3.1 CPU) | 2.1 (3.0 CPU) | 2.1 (3.5 CPU) | 8 CPU | 44.3 to 46.0 |
| filter | 1 run | 0.7 (0.1 CPU) | 0.1 (0.1 CPU) | 0.1 (0.1 CPU) | 0.5 | 46.2 to 46.7 |
| pump, pump's configuration | deck, nominal, 1 job | 4.1 | 4.1 | 1.6 | 3 | 0 to 4.1 |
| fault bank_weight (bank) | deck | 0.1 | 0.1 | 0.1 | | 48.1 to 48.2 |
| fault swapped_c2 (filter) | 1 run | 0.1 | 0.1 | 0.1 | | 48.2 to 48.3 |
| fault band_search_flip (logic_search) | Icarus | 0.2 | | | | 48.1 |
| fault crossed_replica (LVS) | KLayout | 0.1 | | | | 5.8 in the pump's configuration |

The loop and model benches are the longest chains and start at once. The loop bench runs its two
10 ps runs, with and without the step, beside the 200 ps one, and at fast it takes 54.2 of its 55
minutes in this run and 58.9 in the second. The drift bench starts after the locked rows' benches, since signoff hands out the
project's own rows after the locked ones, and with the model bench's own tables at -40 and 125 C it
is over its budget (`drift_cpu` in `signoff/pending`). The logic_search bench and the pump's
nominal runs took more wall time than their budgets while other benches filled the cores, because
their runs wait for a free core (`tools/cores.py`). A deck bench's time is its wall time, which
includes such waits. `doc/notes/ci-time.md` keeps the attempts.

| Run | CPU per step | CPU per simulated ns | Minutes |
|---|---|---|---|
| Whole deck, first 20 ns timing run (release 0.1, first pump) | 7.6 ms | 3.9 s | |
| Oscillator, buffers and dividers alone, 20 ns (release 0.1) | 3.1 ms | 1.6 s | |
| `make loop-full`, 1.1 us (release 0.1) | 7.8 ms | 3.9 s | 72 |

## Open items

`signoff/pending` is the one list of what is not met or not built, and CI prints it. The
closed-loop bandwidth and phase margin after trim are met at every corner, at the landing and the
drifted lock points and at the gain bench's measured gain near lock, with little room in the gain
bench (2.265 and 3.729 MHz against 2.25 and 3.75). The static phase error holds at every corner,
18.6, 26.7 and 16.0 ps at tt, slow and fast, worst of 12 mismatch samples on the extracted pump at
codes 13 and 17. The one row of the specification still missed is the drift bench's local gain of
band 0 at slow and 125 C.

These design findings stay open with their figures:
- The PFD's floating stack node puts up to 1.47 V (tt), 1.38 V (slow) and 1.53 V (fast) across an
  LV MOS, and its kick on ref and fb puts 1.33 V on refbuf, div4 and tspc_div2 at fast, against
  1.32 V. The window detector follows at 1.34 V at fast (1.33 V in its own bench). The loop bench prints the stress of every
  block at every corner from its phase-step run, and nine PFD tries are recorded in
  `doc/notes/pfd-stress-attempts.md`.
- The drift bench reads the local gain of band 0 at slow and 125 C at 1.103 of its chord, against
  1.08. The search reaches band 0 only through the trim's band step from band 1.
- At the crossings of the specification's ranges, run once outside CI, the local gain misses
  0.92 to 1.08 where the MOS corner and the passive corner pull apart (0.806 to 1.138 at worst, ff
  MOS against wcs passives), because the tap reference's current is set across rsil and dropped
  across rppd (`doc/notes/crossings-osc-drift-monitor.md`). The band rows, the temperature budget
  and the vctrl_mon rows hold at every crossing.
- At the cold slow crossing of the specification's ranges (ss, -40 C), run once outside CI, the
  gain bench's bandwidth after trim reaches down to 2.157 MHz against 2.25
  (`doc/notes/crossings-pump-gain.md`). The pump, filter and window benches hold at both
  supply and temperature crossings.
- The drift bench and the model's own tables at -40 and 125 C take 8.3 to 10.8 minutes of CPU a
  corner against their 8.
- The UP/DN overlap is below 120 ps at fast (93 to 103 ps).
- On the extracted pump the step of vctrl when the pump is enabled is -1.79 to -0.63 mV with
  mismatch, against +0.2 to +0.4 mV on the schematic, and a device of its enable path sees 1.41 V
  (tt) to 1.47 V (fast) after pump_en rises, for a reason not yet found.
- The bank's off bits share one drain-bias divider, which sags from 0.60 V to 0.08 V as bits turn
  on, so the capacitance steps spread by up to 10% of their mean (`doc/notes/bank-drain-bias.md`).
- The whole of CI takes 49 minutes on 8 cores, inside the plan's 60 but over the specification's
  aim of 30.
- The feedback's last stage is a static divide-by-2, because no TSPC stage held 1.32 V at fast.
- Twelve of the logic bench's sixteen slip cases at slow lose lock on their approach ramp, before
  their step, since the loop's bandwidth came down to its design value, and are listed misses
  (`doc/notes/logic-slip-approach.md`).

The design review of the plan and the cases found since are in `doc/design_review.rst`, and every
design failure met so far is a short note in `doc/notes/`.

## Tuning curves

![tuning curves at typical](doc/plots/tuning_tt.png)

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and the top level `dubcp.spice` |
| `benches/` | the ngspice decks, the model and loop bench script (`model.py`, `loop.py`), the drift bench (`drift.py`) and the logic bench script; `benches/behav/` holds the behavioural stand-ins used only by benches |
| `rtl/` | the calibration logic and register block, synthesisable SystemVerilog |
| `tb/` | the closed-loop harness, the logic bench, the counter and trim checks and the reset test |
| `model/` | real-number SystemVerilog models of the analog blocks, their parameter reader, and the parameter files at tt and slow |
| `tools/` | measurement code, the loop calculator and plot generators, tested in `tests/` |
| `layout/` | the pump's layout script and the configuration that `make extract` hands to `signoff extract` |
| `flow/` | the logic's OpenROAD script, its flow configuration, SDC and post-route timing at slow and fast |
| `signoff/` | the two configurations, the locked limits copies and the pending list |
| `doc/` | datasheet, design review, design notes, records and plots |

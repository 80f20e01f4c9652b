# Oscillator phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the free-running
oscillator's phase noise is an estimate. We build it from three simulated pieces: the impulse
sensitivity function (ISF) from charge kicks in one transient, the device noise currents into the
tank from `.noise` with the tank held at instants of the steady cycle, and the frequency pushing of
the slow bias nodes from small current steps. `benches/jitter_osc.py` runs the decks and
`tools/isf.py` holds the arithmetic. The jitter bench calls

    oscillator(base, band, vctrl, run_deck) -> {"f0_hz", "isf_rms", "isf_dc", "kicks",
                                                 "offsets_hz", "sources", "figures"}

where `sources` maps each noise group to its single-sided S_phi(f) in rad^2/Hz (so L(f) = S_phi/2)
at the 61 offsets from 1 kHz to 1 GHz (10 a decade), and `figures` holds the oscillator's own
figures (the osc_* names below).

Every deck holds the real vco, coil, bias, vcobuf and outbuf, with the first cml_div2 and its wire
on vcobuf and 60 fF a side on outbuf, as in the osc bench. The band bits come through 1 kOhm and
vctrl through 50 ohm from DC sources. The oscillator has its own vcc source, because its supply
current is the tail current (the pair's base currents come from the tank and leave through the
tail).

## Impulse sensitivity

The kick run (`benches/jitter/osc_kicks.cir`) is one transient with trap at 200 steps a cycle. A PWL
current source across the tank (tankn into tankp) places 20 triangular kicks of 2 ps, each carrying
1.5% of qmax, at phases stepping by 1/20 of a cycle. Then 4 more kicks at twice the charge land on
every fifth phase again. The kicks are about 1.1 ns (11 cycles) apart. For each kick we fit
straight lines to the rising zero crossings of v(tankp) - v(tankn) in 0.4 ns before it and in 0.4 ns
that start 0.6 ns after it, and take both lines to the point midway between the two window centres.
The gap between them is the phase shift, positive when the crossings come earlier. The 0.6 ns wait
lets the amplitude settle (it relaxes with about 0.3 ns at tt), so the shift includes the AM-to-PM
conversion of the kick. Taking both fits to the midpoint cancels a steady frequency drift to first
order.

We use Hajimiri and Lee's definition, dphi = Gamma(x) dq / qmax, with x = 0 at the rising zero
crossing of the differential tank voltage. qmax is C_tank times the peak differential swing, with
C_tank = 1 / ((2 pi f0)^2 L) and L the coil's 450 pH. qmax only sets the scale of Gamma, because the
phase noise uses the measured dphi/dq directly. A least-squares Fourier series with 6 harmonics
through the 20 kicks gives Gamma_dc (its mean) and Gamma_rms. At tt the series is close to 1.04
cos(x), so Gamma peaks at the zero crossings as it should for an LC tank, and Gamma_rms is 0.74
against 0.71 for a pure sinusoid.

Two checks are printed. `osc_isf_linearity_pct` is the largest difference between a double kick and
the series at its phase, as a fraction of the peak of Gamma. The bench stops above 10%.
`osc_isf_fit_residual_pct` is the rms residual of the 20 kicks about the series.

## Device noise at the bias points

The pushing run (below) gives the tank voltages at 36 evenly spaced instants of one steady cycle, 10
degrees apart. For each instant the noise deck (`benches/jitter/osc_pins.cir`) holds tankp and tankn
at those voltages through noiseless 0.1 ohm sense resistors, so the short-circuit noise current into
each tank node flows through its sense resistor. Every other node takes its DC solution with the
tank held there. The `.noise` runs use ngspice's default sparse solver:

| Output | Frequencies | Instants | Gives |
|---|---|---|---|
| v(tankp, tankn) | f0 | all 36 | white noise current into the tank |
| v(tankp, tankn) | 1 kHz to 1 GHz, 10 a decade | every third | slow noise current into the tank |
| v(ret), the sense resistor in the common return | 1 kHz to 1 GHz | every third | slow noise of the tail current |

The pair's noise current comes almost all in a narrow window around each zero crossing, where both
transistors conduct (at tt it is 170 times higher at the crossing than 30 degrees away). With 12
instants it read 3.3 dB high at tt, while 36, 72 and 144 instants agree within 0.2 dB there (0.4 dB
at fast between 36 and 72). The slow noise converts only through the small Gamma_dc or through the
pushing, so 12 instants serve it.

The bias cell starts every held operating point from one guess. A small deck first solves the
circuit with the tank held balanced at the cycle's mean level, and its voltages on vb and inside the
bias cell become `.nodeset`s in the noise deck. The nodesets only start Newton's method, so each
instant still converges to its own solution.

A test current source across the tank is the input of the first two, so ngspice's input-referred
figure is exactly the equivalent differential current (the current that a kick would carry). Every
device's contribution is read from the spectra that ngspice lists per device, and the sum of the
devices must match the output spectrum within 2%.

The contributions then convert as follows, with sensitivity(x) = Gamma(x) / qmax taken from the
series at the same instants.

- White noise, every device: S_phi(f) = mean over the cycle of sensitivity^2 times the noise current
  at f0, divided by (2 pi f)^2. This is the cyclostationary form of Gamma_rms^2 i^2 / (qmax^2 (2 pi
  f)^2), and it counts the noise at every harmonic at its value at f0.
- Slow noise into the tank, for the pair, the varactor, the bank and the loads: the excess of each
  device's noise over its own value at 1 GHz converts through the cycle's mean of sensitivity times
  the noise amplitude, squared, so it goes as 1/f^3 for flicker. `.noise` gives magnitudes only, so
  we take each device's low-frequency transfer into the tank as one sign over the cycle. That holds
  for a device that sits on one side of the tank.
- The tail's and the bias's slow noise does not meet that condition, because the tail current is
  steered between the two sides. Their slow noise acts through the tail current instead. Its
  spectrum (the common return, averaged over its instants) times the tail pushing gain squared, over
  f^2, is the S_phi. Every device outside the tank group goes through this path. The tank group
  stays out, because the held tank routes the coil's and the centre-tap feed's noise into the return
  in a way that the running oscillator does not.
- The varactor's slow nodes (the follower outputs vsa and vsb and the five gate taps vg1 to vg5)
  take their noise from one `.noise` run each at the first instant, since they do not follow the
  cycle. Each device adds its gain squared times its noise at that node, over f^2, for every node.

## Frequency pushing

The pushing run (`benches/jitter/osc_push.cir`) is a transient at 50 steps a cycle. After 3 ns of
start-up and a 1 ns reference window, eight current steps are applied one after the other: 10 uA
into vb, then 20 uA into vsa, vsb and vg1 to vg5. Each is followed by 1.5 ns (3 ns on the taps,
which settle through their 2 pF) and a 1 ns window. Each window gives the frequency and the average
of the tail current, vsa, vsb and the five taps over its whole cycles. A step moves its neighbours
too, most of all along the tap ladder, so the eight gains come from solving all eight steps
together. `osc_push_condition` is the condition number of that system with each step's own node
scaled to one. It is about 18 at every corner, because a step on one tap moves the next by 0.6 to
1.0 of its own change. The single tap gains are therefore uncertain to some tens of percent, while
their sum over a ladder-shaped disturbance is well defined. The vb step moves the buffers' and the
divider's tails along with the oscillator's, which is right for the bias noise and slightly off for
the tail transistor's own noise.

## Groups

| Group | Devices |
|---|---|
| osc_pair | xvco.xq1, xvco.xq2 with their substrate resistors, the emitter wire |
| osc_tail | xvco.xqt, xvco.xrt |
| osc_tank | coil resistance, centre-tap feed and its capacitor, the fixed tank capacitor, the tank wires |
| osc_bank | bank capacitors, switches, shunts, drain feeds and their vdd/2 divider |
| osc_varactor | varactor slices, feeds, followers, tap ladder and the rest of the vco |
| osc_bias | the bias cell |
| osc_load | vcobuf, outbuf, the first divider and the load capacitors |

The deck's own source resistors (vctrl and the band lines) and each HBT's 1 GOhm tie on its thermal
node are left out. The filter and the pump hold vctrl in the loop, and their noise belongs to the
loop part of the jitter bench. A noise device that matches no group stops the bench.

## Assumptions

- The tank voltages stand for the whole state at an instant. The AC-coupled varactor and bank nodes
  sit at their DC bias in the noise decks, not at their instantaneous voltages.
- White noise at every harmonic of the ISF is taken at its value at f0, so the tail's noise near 2
  f0 counts at its f0 level.
- A device's slow noise into the tank keeps one sign over the cycle (above).
- Contributions of one device at several slow nodes add in power, so a ladder resistor that moves
  the taps together is counted low and one that moves them apart is counted high.
- The phase noise is the free-running oscillator's. Amplitude noise is not counted, and L = S_phi/2.
- The kicks are deterministic, and every noise level comes from `.noise` at held operating points.

## Results

Schematic, `python3 benches/jitter_osc.py BAND VCTRL` with each corner's SIGNOFF environment and
signoff's header and cell netlist, run folders build/jitter_osc/run_tt, run_slow and run_fast. The
bands were picked to land near 10 GHz at 0.6 V. The jitter bench calls the oscillator at the lock
point of each corner and reference, so its figures will differ a little from these.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, vctrl | 8, 0.6 V | 4, 0.6 V | 12, 0.6 V |
| osc_f0_ghz | 10.017 | 9.996 | 10.106 |
| osc_amplitude_v (peak, differential) | 0.515 | 0.416 | 0.634 |
| osc_qmax_fc | 289 | 235 | 349 |
| osc_tail_ma | 4.19 | 3.51 | 4.93 |
| osc_isf_rms | 0.742 | 0.747 | 0.739 |
| osc_isf_dc | -0.0004 | -0.0010 | 0.0011 |
| osc_isf_linearity_pct | 2.8 | 1.1 | 2.3 |
| osc_isf_fit_residual_pct | 1.0 | 0.7 | 1.6 |
| osc_push_tail_mhz_per_ma | -2.24 | -7.15 | 1.07 |
| osc_push_condition | 18.6 | 18.0 | 18.9 |
| L(100 kHz), dBc/Hz | -87.1 | -84.4 | -89.4 |
| L(1 MHz), dBc/Hz | -107.2 | -104.4 | -109.4 |
| L(10 MHz), dBc/Hz | -127.2 | -124.5 | -129.4 |
| CPU of the three ngspice runs, s | 248 | 338 | 294 |

L(1 MHz) by group, dBc/Hz:

| Group | tt | slow | fast |
|---|---|---|---|
| osc_pair | -110.4 | -108.1 | -112.2 |
| osc_tank | -113.1 | -110.0 | -116.0 |
| osc_tail | -116.1 | -113.8 | -118.2 |
| osc_varactor | -116.9 | -113.4 | -119.9 |
| osc_bank | -122.0 | -119.0 | -125.3 |
| osc_load | -130.1 | -125.1 | -134.4 |
| osc_bias | -137.3 | -134.4 | -137.8 |

Every group falls by 20 dB a decade from 100 kHz to 10 MHz, so the 1/f^3 region lies below 100 kHz.
Only the varactor's slow nodes (flicker of the followers and of the tap ladder's rppd, through the
pushing) and the bias rise faster below 100 kHz. Gamma_dc stays near 0.001 at every corner, so
flicker that enters the tank directly hardly converts.

The tank alone checks the method. For the coil's loss as a parallel 283 ohm at f0, a sinusoidal ISF
and the 0.515 V swing at tt, kT / (R C^2 V^2 (2 pi f)^2) gives -113.6 dBc/Hz at 1 MHz, and the tank
group reads -113.1. The pair adds about 3 dB over the tank. At f0 its noise current is mostly the
thermal noise of the HBT's collector and substrate resistances coupling into the held collector, and
it comes at the zero crossings, where Gamma peaks. The total of about -107 dBc/Hz at 1 MHz lies
inside the -100 to -115 dBc/Hz that a Q = 10 tank at 10 GHz with a 0.5 V swing leads one to expect.
The slow corner is 2.8 dB worse than tt, from its smaller swing (1.9 dB) and its 125 C (1.2 dB).

## Failures met

- A `.noise` run at a single frequency leaves only its spectral plot and no integrated plot, so
  fixed plot numbers wrote the wrong plots after the first such run. Each analysis now clears every
  plot (`destroy all`) first, so its spectra are always noise1.
- With 12 bias points the pair's noise, which comes in a narrow window at each zero crossing, was
  sampled at its peak for a sixth of the cycle and read 3.3 dB high. The white noise is now taken at
  36 instants.
- A `.noise` input source without an AC value aborts that analysis with an error in the middle of a
  log line, which run_deck's check for lines that begin with Error does not see. The held sources
  now carry `ac 1`, and the bench fails on any error in the noise log.
- At the slow corner (125 C) the held operating point at the 322 MHz lock point (band 1, 0.5725 V)
  failed at the instant nearest the peak of the swing (tankp 1.726 V, tankn 2.394 V, 19 mV above
  vcc), where the pair's base-collector junction is forward biased by 0.67 V. From ngspice's default
  start Newton ran away and left NaN from the bias cell's reference HBT and its thermal node on, and
  gmin stepping, source stepping and the transient operating point all failed. Raising itl1 to 500
  or gminsteps and srcsteps to 50 did not help. The neighbouring instants converged only
  after true gmin stepping. The bias cell now starts from its balanced solution (above), and all 36
  instants converge. Their currents into the tank and vb matched the solutions found without the
  nodesets to 3e-10 wherever those converged. Nodesets on every node outside the vco and the coil
  converged as well but doubled the time of each operating point, while those on the bias cell
  alone cost nothing. A held point that still fails stops the bench, because the noise
  log then holds an error.

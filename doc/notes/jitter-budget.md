# Jitter budget

The jitter bench (`benches/jitter.py`, bench `jitter`) estimates the random jitter of the locked
output from 10 kHz to 100 MHz at each corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so every figure is an estimate from device noise: each block's
`.noise` at the bias it has during the cycle, turned into phase or time, and taken through the
loop fitted at the same corner. The bench runs all of it from sources at every corner and shares
no result with another bench. The budget arithmetic is `tools/jitter.py`.

## The loop at the corner

The bench finds the lock point the calibration would find, at both references.

1. The band the search ends on comes from a table per corner and reference (`PRESET_BANDS` in
   `benches/jitter.py`). It is the band whose mid-tap (0.5 vdd) frequency lies nearest 32 times
   the reference, read from the bench's former pass over all 16 bands
   (`doc/notes/jitter-bench-time.md`). A corner or reference missing from the table stops the bench.
2. That band is swept from the low to the high trim tap (0.25 and 0.75 vdd, the preset ladder's
   ratios) in 13 points, up and down again, and each point is the mean of both directions, as
   in the model bench (its tuning deck and functions). If the target lies less than two trim
   counts inside the two taps, the bench steps to the neighbouring band, prints the step and
   sweeps again, as the trim does. The frequency falls as the band rises, so a target above the
   window steps the band down.
3. The code is the one `rtl/dubcp_gain_code.sv` picks from the two tap frequencies
   (`model_fit.trim_code` with the constant K read from the RTL). The lock voltage is where the
   swept curve crosses the target, and Kvco is the slope of the 0.05 vdd segment that holds it.
4. Icp is the pulsed effective current at that code and lock voltage (rounded to 10 mV), from the
   model bench's pulsed-charge deck (`model.run_pulses`: PFD, pump, filter and preset with
   50 ohm, 50 ps reference and feedback edges). The same run gives the UP/DN overlap.
5. R, C1 and C2 come from an AC run of the filter cell at the corner (`model_fit.fit_filter`), so
   they follow the rppd and cap_cmim corners.

With N = 32 the loop is `tools/loopcalc.py`'s:

    G(s) = Kpd Z(s) 2 pi Kvco / (s N),   Kpd = Icp / (2 pi)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    H(s) = G / (1 + G)

## Sources

| Source | Block and bias | What `.noise` gives | Into the loop |
|---|---|---|---|
| pump | pump at the trim code, UP and DN both on (the overlap state), output through a noiseless 100 ohm to the lock voltage, reference tap from the preset | output current noise S_i,on | windowed by the overlap, input-referred by Kpd |
| filter_r | filter cell, vctrl held at 0.6 V through a noiseless 100 GOhm, pump output open | rppd noise on vctrl, S_v, shaped by the filter itself | Kvco / f, then 1 - H |
| reference | refbuf's two stages | edge time density of each stage | sampled at fref, then N H |
| pfd | the UP path (qbu, u1, pass gate u3, upb) and the DN path (qbd, d1, d2, dn) | as above | as above |
| dividers | vcobuf, cml_div2 x4, cml2cmos (gn, an, bn, out), tspc_div2 (ckb, s, sb, qd, q) | as above | as above |
| osc_* | vco, coil and its loads at the lock band and voltage, from `benches/jitter_osc.py` | free-running S_phi by device group, from the ISF and `.noise` | 1 - H |

Every `.noise` uses the default sparse solver, never KLU, and runs from 1 kHz to 100 GHz (the
filter to 10 GHz), with flicker noise in every device model that has it.

### Edge stages

The edge run puts the whole feedback chain, from the oscillator at the lock point through vcobuf,
the four dividers, cml2cmos and tspc_div2, beside refbuf (50 ohm source, 50 ps edges), div4, the
PFD, the pump and the filter, for 12 ns with a 2 ps step. It gives the slope of every stage's
output at its crossing and the value of every input at that moment (median over the crossings
after 5 ns).

For a CMOS stage we hold its inputs at those values and hold its output at mid-supply through a
noiseless 10 ohm resistor. The resistor's voltage noise gives the stage's output current noise
S_i, and its DC current I is the current that makes the edge. The edge is a ramp from the rail
to mid-supply at the measured slope, so it lasts T = (vdd / 2) / slope, and the time error is
the noise charge over that ramp divided by I:

    S_t(f) = S_i(f) (T / I)^2 / (1 + (pi f T)^2)

The Lorentzian stands in for the window's sinc^2, with the same low-frequency value and area. A
CML stage has a DC point at its crossing, because its clock is AC-coupled and its pairs balance,
so there we hold its input pair at its mean level and divide the differential output noise by
the differential slope, S_t = S_v / slope^2. The converter's AC-coupled input node (gn, noise of
its bias rppd) is taken the same way. Each stage's noise is independent of the others, so the
densities add within a group.

The PFD compares one edge of each input a reference period, so every edge source is sampled at
fref. Its broadband noise folds into 0 to fref / 2:

    S_t,sampled(f) = S_t(f) + sum over k >= 1 of S_t(k fref - f) + S_t(k fref + f)

### Pump on-time

The pump's output switches pass current into vctrl only while UP or DN is high, which in lock is
the UP/DN overlap t_ov measured in the pulsed run. Its noise is therefore a stationary noise
times a window of duty d = t_ov fref. The window's mean passes d^2 of the slow (flicker) part,
and its harmonics fold d - d^2 of the density near fref down, so

    S_i,avg(f) = d^2 S_i,on(f) + (d - d^2) S_i,on(fref)

which is d S_i,on for white noise.

## From sources to jitter

Reference-side sources are input phase at the PFD (rad^2/Hz of the reference), the oscillator is
free-running output phase, and the filter resistor is a voltage on vctrl:

    S_phi,out = N^2 |H|^2 (2 pi fref)^2 S_t,sampled           edge stages
    S_phi,out = N^2 |H|^2 S_i,avg / Kpd^2                      pump
    S_phi,out = (Kvco / f)^2 |1 - H|^2 S_v                     filter resistor
    S_phi,out = |1 - H|^2 S_phi,osc                            oscillator

S_phi is one-sided, so the phase variance is its plain integral and L(f) = S_phi / 2:

    rj = sqrt(integral from 10 kHz to 100 MHz of S_phi,out df) / (2 pi f0),   f0 = N fref

The integral is a trapezoid over 2001 log-spaced points. A source's share is its part of the
variance, and its own rj is the same formula on its density alone, so the rj of the sources add
in power to the total. The bench judges the worse of the two references.

## Assumptions

- The pump's noise is that of the overlap state at the lock voltage. The short time in which
  only UP or only DN is on (the static phase error) is not counted.
- The filter resistor's noise is taken with the pump's output open and without the varactor's
  gate capacitance on vctrl.
- Only the edges that make the fb and ref rising edges count. Their slopes are medians over the
  edge run at the 312.5 MHz lock point, and the same slopes serve the 322 MHz reference.
- A CMOS stage's current noise is taken at one bias, its inputs' values at the crossing, for the
  whole ramp.
- The CML stages' DC points are their balanced points, with the clock held at its coupling bias.
- The reference source itself is noiseless (its 50 ohm source resistor is held by the bench's
  source in the edge stages).
- The oscillator part's own assumptions are in its note.

## Printed figures

| Figure | Meaning |
|---|---|
| rj_ps | total at the worse reference |
| rj_NAME_ps, share_NAME_pct | each source at the worse reference |
| rj_fREF_ps, fREF_rj_NAME_ps, fREF_share_NAME_pct | the same at each reference (f312, f322) |
| band_fREF, code_fREF, vctrl_lock_fREF_v, kvco_fREF_mhz_v, icp_fREF_ua, overlap_fREF_ps | the fitted loop |
| bandwidth_fREF_mhz, phase_margin_fREF_deg, peaking_fREF_db | its figures from `tools/loopcalc.py` |
| filter_r_kohm, filter_c1_pf, filter_c2_pf | the filter fit |
| trim_constant | K as read from the RTL |
| f0_osc_fREF_ghz, isf_rms_fREF, isf_dc_fREF, kicks_fREF | the oscillator part's frequency, ISF and number of kicks |
| cpu_blocks_s, cpu_osc_fREF_s, cpu_s | ngspice CPU of the loop and block runs, of each oscillator part, and in all |

Each reference's per-source output density, 1 kHz to 1 GHz, is in `jitter_fREF.dat` in the
bench's folder, and `jitter_worst.txt` names the worse reference. `tools/plot_phase_noise.py`
draws one of them as L(f) by source and total.

## Results

These come from `signoff sim signoff/dubcp.toml jitter --corner C -j 3` on the schematic with the
extracted pump, with the trim constant K = 660 that the tree held at the time. Slow and tt ran in
the default folder with the present bench (slow just before the oscillator groups were put in a
fixed order, which moves no figure), and fast with `--out build/jitter/fast_out` before the
oscillator's held points got their start deck and before the bench ran its parts side by side. Each
figure is an estimate from device noise. The rj of a group is its own integral, and the
oscillator's is the power sum of its seven device groups.

| Corner | rj_ps | 312.5 MHz | 322 MHz | reference | pfd | dividers | pump | filter_r | oscillator |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2135 | 0.2135 | 0.2134 | 0.031 (2.1%) | 0.083 (15.3%) | 0.141 (43.8%) | 0.065 (9.2%) | 0.044 (4.3%) | 0.107 (25.4%) |
| slow | 0.3520 | 0.3518 | 0.3520 | 0.056 (2.5%) | 0.137 (15.2%) | 0.270 (58.8%) | 0.093 (7.0%) | 0.059 (2.8%) | 0.131 (13.8%) |
| fast | 0.1409 | 0.1400 | 0.1409 | 0.019 (1.8%) | 0.052 (13.5%) | 0.078 (30.6%) | 0.053 (14.4%) | 0.037 (7.1%) | 0.080 (32.6%) |

The source columns are in ps, with the share of the variance, at the reference that sets rj_ps
(312.5 MHz at tt, 322 MHz at slow and fast). The tt run with the start deck and the new schedule
printed every figure exactly as the run before them, and so did a second tt run after the
groups were ordered. At slow the 312.5 MHz figures are also the
same as those of the earlier run, which stopped at the 322 MHz lock point (band 1, 0.5725 V) when
a held operating point of the oscillator failed (its note). The slow oscillator at 322 MHz reads
-104.7 dBc/Hz at 1 MHz, with osc_isf_rms 0.745 and a 0.448 V swing.

The fitted loop at the 312.5 MHz lock point:

| Corner | Band | Code | Lock | Kvco | Icp | Overlap | R, C1, C2 | Bandwidth | Margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 17 | 0.582 V | 304 MHz/V | 207 uA | 125 ps | 6.00 kOhm, 50.0 pF, 3.91 pF | 2.74 MHz | 59.7 deg |
| slow | 4 | 17 | 0.649 V | 336 MHz/V | 185 uA | 164 ps | 6.73 kOhm, 55.0 pF, 4.30 pF | 2.99 MHz | 59.5 deg |
| fast | 13 | 18 | 0.541 V | 294 MHz/V | 236 uA | 100 ps | 5.35 kOhm, 45.0 pF, 3.52 pF | 2.75 MHz | 58.7 deg |

Every corner is inside the specification's 1.5 ps, and tt and fast are inside the 0.3 ps design
target. Slow is over it at both references, and the split differs from the target's: the feedback
divider's edges, not the oscillator, are the largest part. Within them the
converter's first inverter (cml2cmos an, 32 uA for a 70 ps ramp from the small AC-coupled swing)
has the largest sampled density at tt, 0.053 fs/rtHz against 0.016 for the next largest stages. In-band the
edge sources are dominated by flicker noise, which the plot shows as the rise below 100 kHz.

The bench keeps at most three ngspice runs going. The two oscillator parts start as soon as the
lock points are known and share those runs with the block decks, and within each part the kick run
and the held points run side by side once the pushing run has given the cycle. With that schedule a
tt run took 355 s of wall time for 778 s of ngspice CPU (352 s for the loop and block runs, 206
and 219 s for the two oscillator parts), against 795 s and 824 s when the parts ran one after the
other. Slow took 372 s for 917 s of CPU (382, 268 and 266 s). The fast figures above are from the
old schedule, 525 s of CPU for the block runs and 274 and 297 s for the oscillator parts.
cpu_blocks_s counts the decks outside the oscillator folders, and wall_blocks_s is the time until
the block runs end, so it now includes the oscillator decks that ran beside them.

![phase noise at tt](../plots/phase_noise_tt.png)

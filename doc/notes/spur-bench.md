# Spur bench

The spur bench puts pfd, pump, filter and preset in lock at codes 20 and 31 with vctrl at 0.3, 0.6 and 0.9 V, takes the ripple on vctrl over whole reference cycles, and turns it into the reference sideband with the oscillator's local gain at the same corner. It is a command bench (`python3 benches/spur.py`), and it includes whatever pump netlist signoff hands it in `$SIGNOFF_NETLIST`. The drawn pump therefore replaces the schematic without any change to the bench. The specification holds the worst sideband to -40 dBc (stretch -45) at the slow corner, which runs at 125 C.

## Lock

The lock deck is `benches/spur/lock.cir`. It drives ref and fb as the pump bench does: ref from a 50 ohm source with 50 ps edges through refbuf, loaded by div4, and fb from the real tspc_div2, clocked at 625 MHz from a 50 ohm source with 50 ps edges, with the flop clock pins, the monitor's div4 and 20 fF of wire on fb_logic. vctrl and the C1 node start at the point by `.ic`, the preset is off and the pump is on.

In lock the net charge per reference cycle is zero. We read it as the change of C1 v(vc1) + C2 v(vctrl) a quarter period before each reference edge, where the pump is idle, with the capacitors scaled to the cap corner. The bench moves the divider clock's delay, which moves fb at the PFD pins by the same amount, and searches on the fb offset. One short run at code 20 and 0.6 V first finds the divider's delay less refbuf's (159 ps at the slow corner), which no point changes, so every point starts with fb on ref. Short runs of 5 cycles then take a Newton step on 14 uA a code and secant steps until one lands within 0.5 ps of pump current, and runs of 10 cycles continue the secant until the charge over the run is also within 0.5 ps, at most 8 runs a point. The search goes to a long run as soon as it has a measured slope, or once the next step is 1.5 ps or less (`spur-bench-time.md`). Leakage at the corner's temperature is part of that balance, because every device on vctrl and the C1 node is in the deck (the pump's switches, output gate and follower inputs, and the preset's gates).

The oscillator's control input is not in the lock deck, because a 10 GHz tank would cost about 1 s of CPU a nanosecond. We measured what it draws at the slow corner. The DC operating point at 125 C gives 0.04 nA at 0.3 V and -0.22 nA at 0.9 V, and a 60 ns hold at 0.3 V in band 2 with the tank running gives 1.5 nA on average (run in build/h_spur/exp, schematic). A leak of 1.5 nA needs a charge of 4.8 aC a cycle from the pump and adds about 0.35 uV of ripple at the reference, which is near -133 dBc.

## Ripple to sideband

The long run's last 8 reference cycles, after 2 cycles of settling, make the Fourier window. The window holds a whole number of reference cycles, and a multiple of four, so div4's period fits it too. A residual net charge leaves a steady ramp on vctrl, so the drift is a straight line through the cycle means, which a periodic ripple leaves untouched. The amplitudes A_n at n = 1 to 10 times fref then give each sideband by narrow-band FM as 20 log10(Kvco A_n / (2 n fref)) dBc.

The lock runs use the 312.5 MHz reference. For the same ripple the lower reference gives the larger sideband, and the charge each edge moves does not depend on the period. The filter settles within 4 cycles here (the harmonics read the same from windows starting at 12.8, 38.4 and 64 ns in an 8-cycle comparison), and a 20 ps maximum step reads the first harmonic within 2% of a 5 ps step.

## Tuning gain

The gain comes from the oscillator, coil, vcobuf and outbuf loads and the first divider as the osc bench runs them (`benches/spur/tuning.cir`). A mid-window pass over all 16 bands at 0.6 V picks the bands within two band steps of 10.0 or 10.3125 GHz. Each of those bands then runs on its own from the operating point through 0.275, 0.325, 0.575, 0.625, 0.875 and 0.925 V, holding each point 3 to 4 ns before a 1 ns window. The bands that the search can pick follow the model bench's rule (`model_fit.search_bands`) on these readings, and a band that is not measured yet but might qualify is measured next, for at most three rounds.

At each control point the bench takes the largest local gain over every band that the search can pick at either reference. This is the static slope over ±25 mV. The varactor's gate taps follow vctrl only slowly, so at the reference rate the gain is lower (see spur-gain-settling.md), and the static slope is the conservative choice.

## Results

These are from `signoff sim signoff/dubcp.toml spur --corner C --out build/h_spur/C`, on the schematic (the pump without its wire loads, as the tree held it during the run).

| Corner | spur_dbc | Worst point | Ripple at fref | Kvco | Lock offset | CPU, wall |
|---|---|---|---|---|---|---|
| slow | -80.43 dBc | code 31, 0.9 V, first harmonic | 148.6 uV | 400.5 MHz/V (band 0) | +10.5 ps | 462 s, 181 s |
| tt | -85.21 dBc | code 31, 0.9 V, first harmonic | 86.6 uV | 395.9 MHz/V (band 3) | -3.7 ps | 575 s, 215 s |
| fast | -89.05 dBc | code 20, 0.9 V, first harmonic | 61.5 uV | 358.7 MHz/V (band 8) | -6.7 ps | 707 s, 239 s |

The row is held at the slow corner only, and the tt and fast runs show that the bench runs there too. The wall times are from a shared machine with a load of 6 to 14. At tt and fast the search can pick eight bands (3 to 10, 8 to 15) against six at the slow corner (0 to 5), so the tuning runs take 329 s of the 575 at tt (252 s of 462 at the slow corner).

Each point's lock offset, sideband, ripple and gain:

| Point (slow) | Lock offset | Ripple at fref | Kvco | Sideband |
|---|---|---|---|---|
| code 20, 0.3 V | -9.3 ps | 37.4 uV | 419.6 MHz/V | -91.99 dBc |
| code 20, 0.6 V | +3.1 ps | 89.7 uV | 400.3 MHz/V | -84.82 dBc |
| code 20, 0.9 V | +2.6 ps | 133.6 uV | 400.5 MHz/V | -81.35 dBc |
| code 31, 0.3 V | -13.8 ps | 37.5 uV | 419.6 MHz/V | -91.97 dBc |
| code 31, 0.6 V | +1.2 ps | 74.4 uV | 400.3 MHz/V | -86.44 dBc |
| code 31, 0.9 V | +10.5 ps | 148.6 uV | 400.5 MHz/V | -80.43 dBc |

The first harmonic is the worst at every point. The ripple is a train of short spikes, so the harmonics up to 10 fref stay between a few and 150 uV while the sideband falls with n. The ripple grows toward 0.9 V, where the pump's up current falls below its down current and where R3 expects the most charge sharing at the steering node. The bench does not separate the two. Within a cycle the filter charge, C1 v(vc1) + C2 v(vctrl), dips by at most 5.2 fC at code 31 and 0.9 V and is back by the end of the pulses. The fundamental of that charge movement is a current of 1.25 uA, which C2 turns into the 149 uV of ripple. At 0.3 V the same current is 0.35 uA. The row has 40 dB of margin, so the pump's layout parasitics would have to multiply that ripple about a hundredfold to matter.

## Printed figures

| Figure | Meaning |
|---|---|
| spur_dbc | worst sideband over the six points and ten harmonics |
| spur_cC_vV_dbc | worst sideband of one point |
| ripple_cC_vV_uv | ripple amplitude at that point's worst harmonic |
| harmonic_cC_vV | that harmonic, in multiples of fref |
| kvco_cC_vV_mhz_v | gain used at that point |
| lock_offset_cC_vV_ps | fb minus ref at the PFD pins in lock |
| lock_residual_cC_vV_ps | net charge left in the Fourier run, over the pump current |
| charge_slope_cC_vV_ua | net charge per cycle over fb offset, from the last two tries at least 2 ps apart |
| lead_ps | divider delay less refbuf's, from the first short run |
| kvco_vV_mhz_v, kvco_vV_band | largest local gain at a control point and its band |

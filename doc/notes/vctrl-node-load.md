# Loop filter sized without the load on vctrl

## What was seen

The filter was designed as R = 6.0 kOhm, C1 = 50 pF and C2 = 3.9 pF, and the filter bench and the
model bench fitted R, C1 and C2 from a deck of the filter and the idle preset alone. In the top
level vctrl carries more than that. The extracted pump hangs its output gate and the gates of its
dump-node follower (the 40/2 um nmos and 80/2 um pmos input pairs) on vctrl, and the oscillator
hangs its tuning input there (slices 1 to 5 through their 2 kOhm feeds, the two 60 um followers
and CXvt). vctrl_mon adds very little.

We drove vctrl as `circuits/dubcp.spice` wires it (extracted pump enabled with UP and DN off, code
15, filter, preset idle on the mid tap, oscillator with coil and bias, vctrl_mon) by .ac and fitted
R, C1 and C2 up to 30 MHz, every 0.1 V from 0.2 to 1.0 V. With the old filter the filter bench
(`signoff sim signoff/dubcp.toml filter --corner C` on commit 07ca3e6, schematic with the
extracted pump) read:

| Corner | Node C2 over 0.3 to 0.9 V | Filter and preset alone | Least margin at the trim's target gain |
|---|---|---|---|
| tt | 6.19 to 6.97 pF | 3.94 pF | 51.22 deg |
| slow | 6.66 to 7.42 pF | 4.34 pF | 49.93 deg |
| fast | 6.06 to 6.48 pF | 3.55 pF | 50.57 deg |

Taken one at a time at tt and 0.6 V, the pump adds 1.36 pF and the oscillator 1.42 pF, flat from
100 kHz to 30 MHz. With C1/C2 near 7 instead of 13, no gain can reach 55 degrees: the best margin
of that filter is about 51.5 degrees.

## Why the benches passed

The model's filter came from the filter and preset alone, so its C2 left out 2.3 to 3.1 pF. The
pulsed-charge deck counted charge as C1 v(vc1) plus the filter's own C2 times v(vctrl), which left
out the charge held on the pump's own output (about 1.4 pF). The loop bench's settling run used a
phase-domain oscillator that drew no current from vctrl. So the model and its comparison with the
transistors both ran on a node lighter than the real one.

## The oscillator's share under oscillation

An .ac sees the oscillator at its balanced operating point. The bank sits across the tank, which
the coil holds at its centre tap, so the band does not move the node in .ac at all. Under
oscillation the varactor's charge is an average over the swing. We checked this once, outside CI,
with the model bench's tuning deck (oscillator, coil, bias and buffers, vctrl through 50 ohm):
steps of 40 mV about each point from 0.3 to 0.9 V in bands 2, 8 and 14, with the charge read from
the current through the 50 ohm. Under oscillation the tuning input reads 0.01 to 0.05 pF (up to
3.4%) more than the .ac, and the three bands lie within 0.03 pF of each other (tt 1.46 pF against
1.42 pF by .ac at 0.6 V, slow 1.52 against 1.48, fast 1.41 against 1.38). Against a node of 4 to
5.5 pF this moves the margin by a few tenths of a degree, so the benches use the .ac.

## Fix

C2 and C1 are now sized for the whole node. The plate of C2 drops to 2.0 pF. That is the least
that keeps the vctrl_mon bench's kick, which it counts on the plate alone, under 0.1 mV (0.0875 mV
at fast). C1 grows to five 13 pF plates (65 pF), so that the zero sits as far below the crossover
as before. R stayed at 6.0 kOhm in that repair (5.55 kOhm since, pump-near-lock-gain.md), so the pump's Icp x R tracking and the bandwidth at the trim's
target gain do not move. The filter's cap_cmim area grows from about 35,900 to about 44,600 um2.

The filter bench now runs on the loaded node at every 0.1 V of the window and both references.
The model takes R and C1 from the same run and C2 from its node_c2 table at vctrl, the settling
run's phase-domain oscillator loads vctrl with the top-level node less the pulse deck's node at the
lock point, and the jitter bench's loop and filter-resistor noise use the loaded node. The pulse
deck counted its charge on its own node (pump, filter and preset) at first and now holds vctrl with
a source, which needs no count at all (`doc/notes/pump-near-lock-gain.md`).

After the fix (commit 5704aec, same command):

| Corner | Node C2 over 0.2 to 1.0 V | Least margin at the trim's target gain | Bandwidth |
|---|---|---|---|
| tt | 4.10 to 5.07 pF | 59.47 deg | 2.79 to 2.89 MHz |
| slow | 4.52 to 5.34 pF | 58.00 deg | 3.10 to 3.21 MHz |
| fast | 3.85 to 4.77 pF | 59.11 deg | 2.52 to 2.61 MHz |

## What this left open

Counting the pulsed charge on the pump's own output raised the model's pump gain near lock to
about 16 uA a code at tt (225 to 250 uA at codes 14 and 15), where the trim constant K = 660
assumes 12 uA, and the bandwidth after trim went over 3.75 MHz. The slope within 10 ps of the zero
of net charge is steeper again, about twice the pump's DC current, which
`doc/notes/pump-near-lock-gain.md` follows up.

## The pump bench's charge count

The pump bench finds the static phase error as the fb offset of zero net charge, with the charge
read a quarter period before each reference edge as C1 v(vc1) plus C2 v(vctrl). With the filter's
plate alone as C2 the count leaves out the pump's output gate, its dump-node follower and the
preset's switches on vctrl (1.0 to 1.5 pF). After each pulse R moves charge from vctrl to C1, and
only part of that is then counted, so the zero moves with whatever vctrl less vc1 the cycles
before left behind. With the 2.0 pF plate the slow corner's worst sample read 36.23 ps where it
had read 30.22 ps on the 3.9 pF plate. Re-read from the same waveforms with the whole node
counted, the same sample reads 28.32 ps (and 27.5 to 27.9 ps with the rest of the node taken as
1.4 pF at every point, 26.2 to 26.6 ps with 1.9 pF), so the count, not the circuit, made most of
the difference.

`tools/pump_post.py` now counts C2 as the plate at the cap corner plus the rest of the node at
the point's vctrl (1.38, 1.48 and 1.04 pF at 0.3, 0.6 and 0.9 V). Those figures are the filter
bench's pulse-deck node less the plate, mean of tt, slow and fast, within 0.22 pF of each corner,
which moves the zero by under 1 ps. The spur bench's search for zero net charge counts the same
way. The worst of 12 mismatch samples at codes 13 and 17 then reads 26.73 ps at tt, 28.32 ps at
slow and 26.25 ps at fast (`signoff sim signoff/dubcp.toml pump --corner C`, commit 5704aec with
the new count, extracted pump).

# Window slip run

The slip run checks that the window detector and the logic's flag sampling declare loss of lock
when the oscillator runs fast (R18). Locked at 322.27 MHz in band 5, the reference steps to
312.5 MHz, band 5 cannot follow, and fb runs 1% fast. DN then comes first and its advance grows by 33 ps
every reference cycle, until fb gains a whole cycle (a slip, about every 97 reference cycles)
and the advance starts again from zero.

## Bench

`benches/window_slip.py` is the bench window_slip in `signoff/dubcp.toml`. No row names it, so
CI does not run it, and its records are kept in doc/records. It runs the window bench's deck
(`benches/window/detector.cir`): ref through refbuf from a 50 ohm source, fb from tspc_div2, the
real PFD, the extracted pump with filter and preset, and clk_dig from div4 of ref. fb's rises at
the PFD pins are placed 33 ps earlier each cycle, starting at zero advance, with the divider's delay
found by the window bench's offset run.

The logic's `dubcp_window_sample` is built from the kit's standard cells on clk_dig, so its
timing comes from transistors and follows whatever the flag does:

| Cells | Function |
|---|---|
| two sg13g2_dfrbp_1 | the two-flop synchronizer on window_flag |
| sg13g2_nor2_1, sg13g2_and2_1 | look (no blanking left) and seen (look and the synchronized flag) |
| sg13g2_dfrbp_1 | window_clear, high for one clk_dig cycle after a flagged look |
| two sg13g2_dfrbp_1, two sg13g2_a21o_1 | the blank count, loaded with 3 (or 2, b0's load tied low by sg13g2_tielo) and counted down |

Because the logic runs closed loop, the run stays valid after a clean look. Before every clk_dig
edge the script reads the five logic nets and checks them against the RTL's rule
(`tools/window_slip.py`). A net between the rails or a look that differs from the RTL stops the
bench. Each look that reads a sample taken after the flag first rose is printed with the DN advances
of the reference cycles in the clk_dig cycle before its sample, the sampled value and the count
of flagged looks in a row (the sequencer's loss count). There must be at least 10 such looks.
The run is 180 reference cycles with three blanked looks and 130 with two.

## Results

From `signoff sim signoff/dubcp.toml window_slip --corner C` with the bench of commit 0926d63,
schematic cells, extracted pump (doc/records/window_slip_tt.txt and window_slip_slow.txt).

| Corner | Blanked looks | Looks | Clean looks | Flagged in a row | Loss of lock |
|---|---|---|---|---|---|
| tt | 3 | 11 | 0 | 11 | 1 |
| tt | 2 | 11 | 2 | 7 | 0 |
| slow | 3 | 11 | 0 | 11 | 1 |
| slow | 2 | 12 | 3 | 6 | 0 |

With three blanked looks every look flags at both corners, and the count passes 8 at the eighth
look, 358 ns after the first. Each sample is taken one clk_dig cycle after window_clear fell, so
it holds any lone pulse longer than the window in the four reference cycles before it. The slip
in the run falls in a blanked cycle at both corners, and the look after it reads advances of 34 to
133 ps (tt) and 167 to 265 ps (slow), which still flag.

With two blanked looks the count never reaches 8. The release 1.0 reading of R18 was that every
look after the blanking reads clean, because its sample is taken at the edge where window_clear
falls. The cell does not behave quite like that. While clear is high, a lone DN pulse still sets
the flag for as long as it runs, and the flag falls about 1 ns after the pulse ends, which is
after the clk_dig edge (0.74 ns after the reference edge at slow). So the sample at the clear's
fall reads flagged for advances from a few hundred ps to about 2.5 ns, and the first six looks at
slow (seven at tt) flag. Once the advance passes about 2.5 ns, fb's rise comes 0.5 ns or less after
a reference edge, that pulse had not set the flag by the clk_dig edge, and the look reads clean.
The count then restarts, and around the slip the looks alternate between flagged and clean, as
R18 describes. At tt the look sampled at the clear's fall with advances of 166 to 265 ps reads clean,
and at slow the look one cycle after the clear reads clean with advances of 34 to 133 ps, inside the
141 ps window there. Why the pulse that starts 0.53 to 0.56 ns after a reference edge does not
set the flag was not traced, because the run does not save up, dn or the cell's own nodes.

## Limits

The run covers one phase of the slip against the looks. At slow the window (141 ps) leaves five
reference cycles after each slip with an advance under the window, so with three blanked looks a
sampled clk_dig cycle can fall entirely inside them (two of the sixteen reference-cycle
positions, by count, not run), and that look reads clean. The slip's position moves by one
reference cycle against the look grid at each slip, so this would restart the count rather than
stop it, and the next eight looks reach loss of lock. Only tt and slow were run, without mismatch.

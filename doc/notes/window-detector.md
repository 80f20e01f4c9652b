# Window detector

The window cell (`circuits/window.spice`) watches the PFD's up and dn and sets window_flag when
either pulse stays alone for longer than its window. In lock both pulses are high together for
80 to 190 ps each cycle (the overlap), and that time is never counted. A static offset of the
feedback makes one pulse start earlier than the other, and the time it is high alone is about
the offset. The flag stays set until window_clear, which the logic raises for one clk_dig cycle
after its two-flop synchronizer has seen the flag (`rtl/dubcp_window_sample.sv`).

| Port | Direction | Meaning |
|---|---|---|
| up, dn | in | the PFD's outputs, 1.5 um (up) and 2 um (dn) of gate and 2 fF of wire each |
| clear | in | window_clear from the logic, 0.45 um of gate |
| flag | out | window_flag, drives a flop D pin and about 20 fF of wire |
| vdd, vss | supply | 1.2 V |

## How it works

Each side has its own chain. For a lone UP, eub follows ua (up inverted) through a pass gate
while dn is low, and a pull-up holds it high while dn is high. So eub is low exactly while up is
high and dn is low. A low eub turns on a PMOS switch that charges the filter node xu through
2 kOhm of rppd into 3 fF of cap_cmim and the set device's gate, and a high eub empties xu at
once. When xu gets past the set NMOS's threshold, that NMOS pulls the latch node qn low, and
flag rises two inverters later. The DN side is the mirror. The latch is held by a long, weak
inverter. Clear pulls qn back up through a 0.3 um PMOS, which loses against a set device that is
still on, so a stopped feedback (UP high for good) flags again as soon as clear ends.

The PFD's DN rises about 26 ps after its UP when ref and fb cross vdd/2 at the same time (tt).
We make the up input inverter half the size of the dn one, so up's edges reach the pass gates
later and the window sits nearly centred on zero offset. The pass-gate PMOS are gated from ur
and dr, one inverter behind ua and dl, because gated from the PFD's own edges they turned off
before the pull-up beside them was on and kicked their output past vdd.

Gating the pass PMOS one inverter late leaves a gap at reset, though. dn falls, dl rises and
turns off the pull-up on eub, and the pass PMOS only turns on about 35 ps later at fast. The
pass NMOS cannot pull eub up, so eub floats high through dl's edge, which couples into it and
lifted it 0.1 V above vdd at fast. A second pull-up on eub is gated from dx, which is dl two
inverters later. It is on from shortly after dn rises until shortly after dn falls, so it holds
eub through the reset edge and is off during every lone UP. edb has the same holder, gated from
ux (ua two inverters later). The remaining nodes overshoot a rail by the charge their own input
edge couples in, and small cap_cmim on ua, dl, dx, ux, q and qn keep that within the LV limit.
The caps on q, dx and ux cost no window, because those nodes are past the set decision or only
hold a node between pulses.

The failed versions and why they failed are in window-attempts.md.

## Sizes

| Devices | Size (um) | Reason |
|---|---|---|
| ua inverter | 0.5 / 1, with 0.5 fF of cap_cmim (0.6 x 0.6) | half the dn inverter, which delays up's edges by about the PFD's skew |
| dl inverter | 1 / 1, with 1 fF of cap_cmim (0.8 x 0.8) | the NMOS drives both pass gates, a pull-up and the dr inverter, the PMOS only the reset edge, kept small so it kicks dl little |
| ur, dr inverters | 0.3 / 0.6, with 6 fF (ur, 2 x 2) and 9.4 fF (dr, 2.5 x 2.5) of cap_cmim | small beside the cap, which holds the node against the pass PMOS channel, and dr also takes ua's fall through that channel |
| pass gates | 0.5 / 0.5 | small, the filter switch is their only load |
| pull-ups on eub, edb | 0.4, with 2 fF (eub, 1.15 x 1.15) and 1.8 fF (edb, 1.1 x 1.1) of cap_cmim | end the lone pulse one inverter after the other input rises, small so the edge that turns them on kicks the node little, the cap takes their kick as they turn off |
| reset-edge holders | 0.6 pull-up, from a 0.15 / 0.3 inverter with 1.5 fF of cap_cmim (1 x 1) | hold the node through the reset edge, the inverter only has to be slow |
| filter switch, empty device | 1 / 1 | small beside the rppd, empty the node in about 20 ps |
| filter | 2 kOhm rppd (0.5 x 3.5), cap_cmim 1.4 x 1.4 (xu) and 1.3 x 1.3 (xd) | sets the part of the window that does not move with the MOS corner, a little smaller on the slower DN side |
| set NMOS | 0.5 | small, so the fast fall of the filter node kicks qn little |
| clear PMOS | 0.3 | a third of one set device, so a set still asserted wins |
| latch caps | 1.5 fF on qn (1 x 1), 2.2 fF on q (1.2 x 1.2) | take the set NMOS kick as xu is emptied, and qn's kick into q |
| keeper | 0.15 x 0.5 long | weak beside set and clear |
| output | 0.3 / 0.6, then 1 / 2 | drives the flop D pin and its wire |

## Window bench

`benches/window.py` drives ref from a 50 ohm source with 50 ps edges through refbuf, and fb
through tspc_div2, whose clock comes from a 50 ohm source with 50 ps edges, as the spur bench's
lock deck does (`benches/window/detector.cir`). The real PFD drives the pump (the extracted
netlist where it is drawn) with its filter and preset, and the window cell as its second load.
fb_logic carries the two flop clock pins, the monitor's div4 and 20 fF of wire, and ref carries
the logic's div4.

The bench first finds the divider's delay less refbuf's from one run, so the commanded offset
holds at the PFD pins. Each search run then holds one fb offset for four reference cycles, with
window_clear held low through 1 kOhm, and reads the flag at the end. Each side searches the grid
that bisecting 0 to 250 ps down to 2.5 ps of commanded step lands on (1.95 ps), starting from a
guess taken from the zero run's overlap, and the figure is the smallest measured offset that
flagged. Because the flag grows with the offset, the search ends on the same two runs as the
bisection did (`window-bench-time.md`). The zero-offset run must stay quiet, and a search whose
top does not flag stops the bench.

The sampled-flag run puts the flag into the kit's sg13g2_dfrbp_1 on clk_dig from the transistor
div4 of ref, and a second flop returns window_clear, so clear is two clk_dig cycles long here
against the logic's one. fb leads ref by 200 ps for 8 cycles, runs at zero offset for 20 cycles
and then stops for 6. `tools/window.py` checks that the flop takes the flag on the first clock
edge after it rises, that clear follows one edge later and drops the flag while it is high, that
flag, sample and clear stay low for the last two clk_dig cycles before fb stops, and that the
stopped feedback flags and is taken again. The same run gives the cell's device stress with the
stress tool's terminal-pair rule.

## Results

From `signoff sim signoff/dubcp.toml window --corner C`, schematic of every cell and the
extracted pump. Offsets are fb minus ref at the PFD pins (positive is UP leading).

| Corner | UP leading | DN leading | Overlap at zero | Flag caught | Stopped fb flags | Clear to flag low | Largest LV MOS voltage |
|---|---|---|---|---|---|---|---|
| tt | 93.9 ps | 95.9 ps | 120.8 ps | 1 | 1 | 401 ps | 1.252 V |
| slow | 138.7 ps | 141.2 ps | 159.4 ps | 1 | 1 | 587 ps | 1.187 V |
| fast | 66.7 ps | 68.4 ps | 97.1 ps | 1 | 1 | 263 ps | 1.318 V |

So window_min_ps is 66.7 ps (fast) and window_max_ps 141.2 ps (slow), inside 50 to 150 ps with
9 ps to spare at slow. The fast corner's device stress is 2 mV inside
the 1.32 V limit. The window grows by about 2 times from fast to slow, because
most of it is gate delay. A bench run took 2.5 to 3 minutes of wall time (270 to 320 s of CPU on
two slots) in the runs recorded in `window-bench-time.md`.

## Load on the PFD

The pump bench and the spur bench's lock deck carry the cell as the PFD's second load, placed
last in the deck so that every other device keeps its mismatch draw. One pump bench run at slow
with 12 samples (`signoff sim signoff/dubcp.toml pump --corner slow -j 3`, extracted pump) reads
a worst static phase error of 36.49 ps (sample 7, two of 12 above 30 ps) and an overlap of 143.1
to 187.1 ps, against 34.9 ps and 141 to 186 ps in the last CI run without the cell. The up input
carries about half the gate of the dn input, which may account for part of the 1.6 ps. tt and
fast were not run with the cell.

The figures above were read with the earlier cell, whose dn input carried 3 um of gate. The dn
input now carries 2 um, and the pump and spur benches were not run again with it.

Not run on the window bench: mismatch samples and the corner crossings. The loop bench with the
cell in the top netlist was not run either.

# Device stress on the whole deck

The osc bench prints the stress of the oscillator and its buffers, but nothing else in CI looks at the PFD, pump, preset, dividers or reference path. `tools/stress.py` closes that gap. It reads the loop bench's phase-step run (`benches/loop/step.cir`): the whole transistor deck started in lock, the pump enabled at 10 ns with the same 100 ps edge through 1 kOhm as the other loop runs, the preset never held, and about 130 ns with the 200 ps reference step (trap, KLU, 2 ps maximum step). The run writes the node voltages to a binary raw file, and the tool reports, for every block instance under `Xdut`, the largest voltage across any two terminals of its LV MOS devices and the largest collector-emitter voltage of its HBTs.

Until the loop bench moved to a preset band, the stress came from a separate 20 ns run of the same deck with the pump enabled at 1 ns (`benches/loop/stress.cir`, now removed). The step run covers the same enable edge, six times as long a stretch in lock and the step's own transient. Its start differs, though (release at 10 ns, not 1 ns, and the reference placed on the feedback edge), so a figure can move either way. `doc/notes/loop-bench-schedule.md` compares the two.

## How it works

The tool flattens the cells netlist, `circuits/dubcp.spice` and the top instance of the fragment the way ngspice does: a subcircuit port takes its parent's net, `0` and `gnd` are ground, and any other net inside instance `xdut.xpfd` is named `xdut.xpfd.<net>`. Instances of `sg13_lv_nmos` and `sg13_lv_pmos` contribute their first four nets (d, g, s, b), and `npn13G2` its first three (c, b, e). The tool then writes one `.save` for every such net, and the step run adds the five waves it reads itself and the two supply currents. The raw file holds about 300 vectors, about 2.4 kB a time point, so about 150 MB for the step run's 65,000 points.

For a MOS device all six terminal pairs are checked and the largest |V(a) - V(b)| over the run is kept. For an HBT it is the largest V(c) - V(e), signed, so a reverse-biased device is not reported as 1.6 V of forward stress. A device net missing from the raw file, a kit cell with no rule here (for example an HV device) or an M or Q primitive stops the run with an error.

| Line | Meaning |
|---|---|
| `stress_<block>_mos_max_v` | largest LV MOS terminal-pair voltage in that block |
| `stress_<block>_vce_max_v` | largest npn13G2 Vce in that block |
| `stress_mos_max_v`, `stress_vce_max_v` | the same over the whole deck |
| `# worst ...` | device, terminal pair and time of each worst, marked when it is above the limit |

Blocks are named by their instance in `circuits/dubcp.spice` without the x (`clkdiv` is div4, `conv` is cml2cmos, `tspc` is tspc_div2). The filter and the coil contain neither kind of device and get a comment line only.

## Results of the first runs

These come from the function run with the loop bench's `run_deck`, the header and cells that `signoff sim ... loop` wrote for each corner, and the bench's controls with the pump released at 1 ns. The band and start voltage were taken from earlier loop bench runs (tt band 9 at 0.857 V, fast band 15 at 0.870 V, slow band 4 at 0.665 V). The oscillator has changed since the fast and slow runs were made, so at fast the tank ran at 9.90 GHz and the loop was still pulling. CPU time was 67 s at tt, 91 s at fast and about 64 s at slow.

| Block | tt MOS | tt Vce | fast MOS | fast Vce | slow MOS | slow Vce |
|---|---|---|---|---|---|---|
| refbuf | 1.266 | | **1.335** | | 1.197 | |
| pfd | **1.483** | | **1.543** | | **1.398** | |
| clkdiv | 1.266 | | **1.335** | | 1.197 | |
| pump | 1.238 | | 1.314 | | 1.199 | |
| preset | 1.200 | | 1.260 | | 1.140 | |
| bias | | 0.812 | | 0.869 | | 0.722 |
| vco | 1.209 | 1.067 | 1.270 | 1.134 | 1.143 | 1.045 |
| vcobuf | | 1.303 | | 1.432 | | 1.153 |
| outbuf | | 1.328 | | 1.454 | | 1.332 |
| fbdiv1 | | 0.991 | | 1.038 | | 0.900 |
| fbdiv2 | | 0.922 | | 0.975 | | 0.840 |
| fbdiv3 | | 0.927 | | 0.987 | | 0.847 |
| fbdiv4 | | 0.901 | | 0.947 | | 0.795 |
| conv | 1.246 | | 1.309 | | 1.178 | |
| tspc | 1.268 | | **1.335** | | 1.198 | |

Figures in bold are above the 1.32 V limit. Every HBT is below 1.6 V, but the run covers one band and one control voltage, so the osc bench's sweep over every band remains the oscillator's figure (1.588 V at fast).

## What the runs show

The PFD's series NOR pull-up node (`xdut.xpfd.nr1`) floats whenever qbu and qbd are both high. Both 6 um PMOS gates rise onto it after each reset, and it is kicked about 0.29 V above vdd and then decays over tens of nanoseconds. With rst0 low, mpr2 then has 1.48 V drain to source at tt, 1.54 V at fast and 1.40 V at slow. The dynamic nodes qbu and qbd also float about 0.09 V above vdd at tt (1.41 V at fast).

At fast, ref and fb are pushed 75 mV above vdd exactly when qbu and qbd are restored after a reset. The kick comes back through the gate-drain capacitance of the PFD's evaluate devices (mn5u, mn5d), so the refbuf and TSPC output NMOS and the div4 input gate see 1.335 V. The pump's enable gate reaches 1.314 V at fast right after the bench's enable edge, which is 6 mV inside the limit.

Several of the divider and bias worst cases fall in the first nanosecond, while the deck leaves its operating point. They are all well inside the limit, so the whole run is counted rather than hiding a start window.

# dubcp

dubcp is a 10 GHz transmit clock for a serial-link transmitter on IHP SG13G2. It is an integer-N
charge-pump PLL: an HBT LC oscillator at 32 times a 312.5 MHz or 322.265625 MHz reference, four HBT
CML divide-by-2 stages and a TSPC stage in the feedback, a transistor tri-state PFD, and a
bias-controlled charge pump into a second-order rppd and MIM filter. The pump keeps its up and down
currents equal through a replica leg sized like its output switches, with no matching amplifier,
and a 5-bit binary bias sets its current so that one filter serves every oscillator band.

Release 0.1 closes the whole loop on transistors at typical. The start-up logic, the calibrations,
the real-number model, the monitor and the layout come in later releases, and everything not yet
built is listed in `signoff/pending`.

## Block diagram

```
 ref_in -> refbuf -> ref --+--> pfd --up/dn--> pump --vctrl--+--> vco(+coil) --> outbuf --> serializer
                           |     ^              ^ code[4:0]   |      ^ band[3:0]
                           |     |              |     filter, preset       |
                           |     +-- fb <- tspc_div2 <- cml2cmos <- cml_div2 x4 <- vcobuf <-+
                           +--> div4 --> clk_dig
```

| Cell | Supply | Contents |
|---|---|---|
| refbuf | vdd | CMOS inverter chain for the PFD and div4 |
| pfd | vdd | dynamic tri-state PFD with a short NOR reset path |
| pump | vdd | current-steering switches, replica leg, dump-node follower, 5-bit bias DAC from the preset ladder |
| filter | vdd | rppd R = 6.0 kOhm, cap_cmim C1 = 50 pF and C2 = 3.9 pF |
| preset | vdd | rppd ladder at 0.25, 0.5 and 0.75 vdd, switched onto vctrl and the C1 node |
| vco | vcc | npn13G2 cross-coupled pair, 4-bit cap_cmim bank, AC-coupled sg13_lv_nmos varactor |
| coil | none | pi model, Q = 10 at 10 GHz, outside the drawn cells |
| vcobuf, outbuf | vcc | followers and CML stages, outbuf into 60 fF a side |
| cml_div2 | vcc | HBT master-slave divide-by-2, four instances with scaled tails |
| cml2cmos, tspc_div2, div4 | vcc, vdd | CML to CMOS, TSPC divide-by-2, ref/4 logic clock |
| bias | vcc | resistor-referenced HBT reference for every tail |

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with
numpy, matplotlib and pytest, and `signoff`, the project's sign-off command. signoff runs every
bench at the typical, slow and fast corners and holds each figure to the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. While rows are still open the last line reads
SIGNOFF OPEN, and the open rows are listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the closed loop at typical (loop bench, two-run form) and writes `doc/plots/lock_tt.png` |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/dubcp.toml`, then prints `signoff/pending` |
| `make loop-full` | the whole transistor loop at typical in one run (about 80 minutes), writes `doc/records/loop_full_tt.txt` and `doc/plots/lock_full_tt.png` |
| `make osc`, `make pump`, `make div` | one block bench at typical |

`bash .ci/run` installs what the project uses and runs `make test`.


# Pump floor plan

The pump of `circuits/pump.spice` is drawn by `layout/pump.py` from the kit's PCells
(sg13_lv_nmos, sg13_lv_pmos, rppd, cmim, ntap1 and ptap1). The script reads the nets and sizes of
every device from the schematic by instance name and places the PCells in rows from their
bounding boxes, so a size change in the schematic flows into the layout. The row order, the splits
into parallel parts and the direction in which each terminal leaves are written by hand in
`ROWS`. The script stops when a device of the schematic is missing from the rows or drawn with the
wrong number of fingers. `make layout` writes `build/layout/pump.gds`, and
`tools/plot_layout.py` draws `doc/plots/pump_layout.png` from it.

![pump layout from make layout, drawn by tools/plot_layout.py](../plots/pump_layout.png)

## Wiring

Inside every transistor PCell the even diffusion strips run down to a Metal1 bus under the device
and the odd strips up to a bus above it. The gate fingers are joined by a poly bar above the
active, contacted beside the device. From each bus (every 8 um along a wide one) and from the gate
contact a Metal3 stub goes straight up or down into the channel next to the row, where every net
has one Metal2 track. A net that is used in more than one channel continues on a vertical Metal3
trunk to the right of the rows. The script orders the tracks of a channel so that no stub from the
row below crosses a stub of another net from the row above, and stops when no such order exists.

Every row has its own substrate or well tie along its bottom edge. Only vss taps the substrate.
The PMOS rows sit in one NWell each, tied to vdd.

| Net | Track (um) | Trunk (um) | Current |
|---|---|---|---|
| vdd, vss | 2.0 | 3.0 | about 1.7 mA at code 31 |
| ftn, ftp | 1.0 | 1.5 | 500 uA follower tails |
| dump, fa, fpl | 0.8 | 1.2 | 250 uA follower halves |
| xp, xn, xpr, xnr, out, vctrl, vbp | 0.6 | 0.9 | up to 310 uA at code 31 |
| all others | 0.32 | 0.6 | bias and logic |

The vctrl tracks get 1 um of extra space on both sides. The trunks of the switch nodes (dump,
xp, xpr, vbp, vbn and vctrl) are the nearest to the rows, and en and enb are the farthest, behind
the 3 um vss trunk. In an earlier version en and enb ran next to the vctrl trunk with 3.5 fF and
3.1 fF to vctrl. They now have 1.5 fF and 0.8 fF, and vctrl has 3.5 fF to xp and 3.9 fF to dump.

## Rows

The rows are right-justified, so the switch rows end next to the trunks.

| Row (bottom up) | Devices | Matching |
|---|---|---|
| 0 | mfl3, mfl4 | A B B A in parts of 40 fingers, dummies at both ends |
| 1 | Rtail, mvi, mcopy, mota1, mota2, mftn, mfn1, mfn2 | mfn1 and mfn2 A B B A with dummies |
| 2 | mnm, mno, mnr | mno and mnr A B B A A B B A in parts of 5 fingers, the two halves of mnm at the ends, dummies outside |
| 3 | mgdn, mgon, snd, sno, snr | snd and sno mirrored, gate contacts outside |
| 4 | mload1, mload2, mfp1, mfp2, mgdp, mgop, spd, spo, spr | spd and spo mirrored, spr stacked over snr, mfp1 and mfp2 A B B A |
| 5 and 6 | mpo, mpr | A B B A A B over B A A B B A in parts of 10 fingers, a common centroid, dummies at both ends |
| 7 and 8 | mfl1, mfl2 | A B B A over B A A B in parts of 40 fingers |
| 9 | mftp | two parts of 50 fingers of the 2 um by 2 um unit, dummies at both ends |
| 10 | mic0p to mic4p, ms0 to ms4, mpen, mpd, mb0 to mb4 | 35 single-finger units of 2 um by 2 um, mirrored about mb0 with mb4 spread along the row, dummies at both ends |
| 11 | mic0n to mic4n, mnen, Rvi | |

The code inverters and code switches share row 10 with the DAC units, so b0 to b4, cb0 to cb4 and
the code inputs stay in the channel between rows 10 and 11. The two MIM plates (XCc and XCd) sit
in the room left of the switch rows. Their plates come out on Metal4 straps that run over the sink
row to the gvi, dump and vss trunks, so no strap passes over the switches.

## Switch core and the dump node

Both switch rows face one channel, which carries only vdd, dump, fpl, out and vbp. The switch
gates leave to the outer channels (dn and dnb down from the NMOS row, up and upb up from the PMOS
row), so the out and dump stubs between the switch pairs are about as long as that channel is high.
The dump trunk is the first one right of the rows, and the xp and xn tracks of the switches end on
the next trunks. Most of the dump node's wiring is on the follower side (mfl2 and mfl4 span whole
rows), where XCd and the follower hold it.

## Extracted figures

From `signoff run signoff/dubcp_pump.toml --only drc,lvs,pex` and `signoff extract` on this
layout (Magic, capacitance only). DRC has no errors and LVS matches.

| Figure | Value |
|---|---|
| pump.area_um2 | 73588 (295.1 by 249.4 um) |
| pump.wiring_fF | 3375 |
| Wiring capacitance of xp, xpr | 166 fF, 154 fF |
| Wiring capacitance of xn, xnr | 60 fF, 50 fF |
| Wiring capacitance of out, dump, vctrl, vbp | 16 fF, 373 fF, 85 fF, 630 fF |
| MOS devices in the extracted netlist | 928 (every finger on its own) |

Of xp's 166 fF, 57 fF is to vbp, mostly the drain strips of mpo beside their own gates, 47 fF is
to vdd and 24 fF is to xpr on the neighbouring track. The dump figure leaves out XCd (1 pF).

Magic keeps every finger as its own device, so its netlist of the pump has 928 MOS devices where
the schematic has 54 instances, and the pump bench at tt with nominal devices took 10.9 minutes on
it against 2.3 minutes on the schematic. `make extract` therefore runs `signoff extract` on
`layout/extract.toml` and then `tools/merge_fingers.py`, which writes every group of fingers that
share gate, bulk, length and finger width between the same two nets as one device with `ng` set
and the junction areas and perimeters summed on the net they sit on. Every capacitor of Magic's
netlist is kept. The merged netlist (60 devices, the extra ones being dummies) is what both
configurations name as the pump's `extracted` netlist, and signoff's pex check holds it to the
schematic and to Magic's capacitance. Twelve samples of the pump bench at tt took 28.8 minutes
of CPU on it, about 2.4 minutes a sample.

The pump bench at tt with nominal devices (`signoff sim signoff/dubcp_pump.toml pump --corner tt
--samples 0`, and the same on `signoff/dubcp.toml` for the schematic) gave:

| Figure | Schematic | Extracted layout |
|---|---|---|
| phase_error_ps | 13.59 | 12.62 |
| overlap_ps | 115.5 | 113.1 |
| overlap_min_ps | 103.8 | 107.0 |
| icp_c20_ua | 191.5 | 193.6 |
| icp_c31_ua | 283.7 | 286.1 |
| enable_change_mv | 0.21 | 1.56 |

The schematic run is of the schematic without its former wire-load block. The change of vctrl
after enable grows from 0.21 mV to 1.56 mV on the extraction. It read 1.44 mV on the earlier
version with en and enb next to the vctrl trunk, so that coupling is not its cause, and the cause
is not known yet. The mismatch samples and the slow and fast corners were not run here.

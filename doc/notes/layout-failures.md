# Pump layout failures

Each of these was seen while bringing `layout/pump.py` to a clean `signoff run
signoff/dubcp_pump.toml --only drc,lvs,pex`. All are mended in the script.

## MIM top plate left open

The first layout failed LVS with the top plate of XCd (dump) on a net of its own, and DRC flagged
TM1.b and MIM.e at the same place. The TopMetal1 tab that brings the top plate out was placed from
the plate outline of a small test cap, where the PCell draws TopMetal1 0.04 um beyond the MIM. For
the 25.8 um plate the PCell draws it 0.3 um inside the MIM instead, so the tab stopped short of the
plate and left a notch. The tab is now placed from the PCell's own TopMetal1 box and overlaps it
by 1 um.

## Short tracks, side-by-side stubs

The same run had M2.d (area) on tracks with a single stub, which were 0.40 by 0.32 um, and M3.b
and V2.a where two stubs of one net met their track less than a pad apart. Tracks are now at least
0.8 um long. Stubs of one net closer than 0.8 um share one Metal3 pad on the track, and only one
Via2 is drawn when they are closer than 0.45 um.

## Track order with no solution

After the code inverters moved out of the switch rows, the channel between the two switch rows
could not be ordered: a gate stub of enb from mgdn crossed an out stub from mgop, and an out stub
from mgdn crossed an enb stub from mgop. The gates of mgdn and mgon now leave downwards into the
channel under the NMOS switch row. Later the gates of sno and snd were sent down and those of spo,
spd, mgop and mgdp up as well, so that the channel between the switch rows carries only vdd, dump,
fpl, out and vbp and the out and dump stubs stay short.

## Capacitor straps too close

The Metal4 straps from the two MIM plates to their trunks run side by side. With the smaller plate
2.0 um lower than the larger one, the gvi strap of XCc and the vss strap of XCd were 0.2 um apart
(M4.b, 0.21 um). The smaller plate now sits 2.4 um lower.

## Script errors that passed as success

`klayout -zz -r` returns 0 and prints nothing when a script raises SystemExit, so a floor plan
whose tracks could not be ordered still looked like a good run, with the old GDS left in place.
The script raises RuntimeError instead, which makes klayout print the error and return 1, so
`make layout` stops.

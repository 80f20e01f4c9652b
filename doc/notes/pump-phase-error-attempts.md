# Pump static phase error, attempts

The limit is 30 ps of static phase error over the control window (0.3 to 0.9 V) at every corner, with 12 mismatch samples and no trim (15 ps as a stretch). Every figure below is the worst point of a sample, read by tools/pump_post.py from the pump bench. The runs were made with

    signoff sim signoff/dubcp.toml pump --corner C --samples 12 -j 3 --out build/signoff/pump_C

for C = tt, slow and fast.

## Attempt 1

This is the first complete version described in pump-design.md. The PFD has TSPC latches with a NOR reset and skewed last driver stages so that each switch pair makes before it breaks. The pump has a 600/3 um source and a 100/4 um sink, 16 um switches, a replica leg of copies and a complementary-input follower (100 uA a half, 5-transistor stages) that holds the dump node at vctrl. With en low the DAC is cut off and vbp and vbn are pulled to the rails.

| Corner | Worst sample | Best sample | Worst point | Overlap | Icp, codes 20 and 31 |
|---|---|---|---|---|---|
| tt | 53.0 ps | 18.7 ps | 0.3 V (fb early) | 100 to 133 ps | 157 to 166 uA, 234 to 248 uA |
| slow | 62.3 ps | 42.9 ps | 0.9 V, code 31 (27 to 57 ps), one sample at 0.3 V | 155 to 241 ps | 131 to 139 uA, 194 to 204 uA |
| fast | 44.7 ps | 13.0 ps | 0.3 V | 74 to 97 ps | 192 to 203 uA, 287 to 304 uA |

The error is most negative at 0.3 V and rises toward 0.9 V. Mismatch moves it by 6 to 14 ps rms, by the same time for both codes, which points at timing in the PFD and its drivers rather than at the current ratio. The follower is 7 to 27 mV off vctrl at the ends of the window. With an ideal copy of vctrl on the dump node (a scratch run only), the nominal error at slow, code 31, 0.9 V fell from 41 ps to 0.4 ps, and at tt, 0.3 V from -36 ps to -19 ps.

In the closed loop, vctrl dropped by about 40 mV in the 20 to 40 ns after en rose, because the 600/3 um source and 100/4 um sink gates had to recover from the rails, and not at the same rate.

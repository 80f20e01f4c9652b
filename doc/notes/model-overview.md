# Real-number model

The model in `model/` stands in for the analog part of dubcp around the logic: oscillator and
feedback divider, PFD, pump, filter, preset, window detector, vctrl comparators and the clk_dig
divider. Each block is a module of its own, and `dubcp_model` wires them to the ports the logic
and the benches use. The parameters come from one text file (`+params=PATH`), written by the model
bench at each corner and read by the package `dubcp_model_params` at time 0. `model/params.py`
reads and writes the same file in Python.

## Blocks

| Module | Contents |
|---|---|
| `model_osc` | phase integrator on the band's tuning table, divide by 32, fb and fb_logic |
| `model_pfd` | tri-state PFD with a reset overlap of `overlap_s` |
| `model_pump` | DC current during a lone pulse, pulsed charge per cycle at its end |
| `model_filter` | R in series with C1, C2 across, preset tap on vctrl and the C1 node |
| `model_window` | flags an UP alone longer than `window_up_s` or a DN alone longer than `window_dn_s`, holds it until `window_clear` |
| `model_compare` | vctrl_low below `vctrl_low_v`, vctrl_high above `vctrl_high_v` |
| `model_div4` | clk_dig, the reference divided by 4 after `div4_delay_s` |

## Equations

The oscillator runs at f = F_band(vctrl) + drift_hz, where F_band is the band's measured table,
linear between points and held flat beyond its ends, so the local gain is the slope of the segment
in use. A band without a table is interpolated from its two nearest measured bands, with a warning.
The feedback phase grows at f/32, and every half cycle of it becomes an fb edge `div_delay_s` after
the exact crossing time. With tuning_frozen high the tuning part is held at its value when it rose.

The filter state x = (vctrl, vc1) obeys dx/dt = A x + b with A and b constant between input
changes, so each step is exact: x(t + h) = x(t) + F(h) (A x(t) + b), where F(h) is the integral of
exp(A s) from 0 to h, found from the two real eigenvalues of A. The preset adds its tap voltage
through its source resistance to both nodes. The state moves at every change of the pump current
or the preset and on a 400 ps tick while the filter is not settled.

The oscillator takes its rate for the coming tick from vctrl forecast at the middle of the tick.
When the step ends, early or not, its phase is taken again from the mean of vctrl over the step as
it ran, so a pump edge that cuts a step short costs no phase.

The pump works on the charge of each reference cycle. For an error dt = t_fb - t_ref (fb late is
positive and pumps up), the net charge is

    Q = ICP_EFF(code, vctrl) * (dt - OFFSET(code, vctrl))

near lock, where ICP_EFF is the slope within 10 ps of the zero of net charge, measured with vctrl
held by a source. Further out the charge grows more slowly, so each side has an outer line
Q = S_UP * dt + Q_UP (fb late) or S_DN * dt + Q_DN (fb early), fitted through +-75 and +-150 ps,
and Q follows the near-lock line out to where it meets the outer line of its side and the outer
line beyond. This holds for |dt| up to one reference period and is continued with the DC current of
the active side beyond it. A parameter file without outer lines keeps the near-lock line throughout.
While one side is on alone its DC current flows (I_UP or -I_DN at the start vctrl), and the rest of
Q flows during the reset overlap. Outside the vctrl span of the pulsed table, ICP_EFF and the outer lines are scaled by
the DC current of the same side against its value at the span's end, so the sink leaving
saturation near the rail slows the loop as in the transistors. Below the first DC point the sink
falls linearly to zero at 0 V, and above the last the source falls to zero at vdd. Codes between
measured codes are linear in code, and codes outside them scale the currents with code.

The window detector follows the transistor cell. Its two windows are the offsets at the PFD where
the cell flags with UP and with DN leading, which the model bench measures at its corner: it
bisects both sides at once over 0 to 200 ps on the real refbuf, PFD, pump and window cell, one
cycle at each offset with window_clear pulsed between cycles, and takes the midpoint of the last
bracket (3.1 ps wide). Clear wins as in the cell. The flag is low while window_clear is high, and
a pulse that ends during the clear is lost. A lone pulse still running past its window when the
clear falls flags at once, because the cell's set device is still on, so a stopped feedback is
flagged again after every clear.

Static phase error in lock is OFFSET, since Q is zero there. A 200 ps reference step on the
synthetic parameters follows the continuous-time loop within 3 ps over 35 cycles.

## Testbenches

`model/step_tb.sv` starts the model in lock (vctrl and vc1 at `+vctrl0`, the first fb edge
`+error0_s` after the first reference edge) and moves the reference later by `+step_s` from
`+step_cycle` on. It writes one line a reference cycle (cycle, ref_edge_s, fb_edge_s, error_s,
vctrl at the reference edge), pairs each reference edge with its nearest fb edge, and prints
`step_settled = 1` when the last error is inside the window of its side (`window_up_s` for a late
fb, `window_dn_s` for an early one). A step run that ends outside the window reports an error.

## Speed

Measured with Icarus 13 and the synthetic parameters on a shared machine: a 20 us cold start of
the model and the logic (`tb/cold_start_tb.sv`) takes 1.1 to 1.5 s of CPU, and a 40-cycle step run
0.1 s after a 0.1 s compile. A tick of 800 ps would save about a quarter of the cold start and
moves the step response by 0.009 ps.

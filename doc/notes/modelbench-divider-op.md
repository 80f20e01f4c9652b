# Model bench: divider deck without an operating point

The model bench's divider deck (oscillator, buffers, the four CML dividers, cml2cmos, tspc_div2
with the PFD on fb, refbuf and div4) stopped at its operating point once the oscillator had moved
to its multi-slice varactor on a new gate-tap ladder. At tt ngspice reported a singular matrix at
an internal node of a ladder resistor and at the base of an outbuf follower, then failed gmin and
source stepping. At slow it also failed with 1 TOhm shunts on every node, with the bias
reference's VBIC model reporting NaN in its temperature limiting, a singular matrix at d3n, and
no first time point (with or without skipping the operating point, with the sparse solver, and
with a larger gmin). The tuning deck, with the same oscillator and one divider, still solved.

The deck now starts with no initial condition on the tank and with `rshunt=1e9`, a 1 GOhm path to
ground at every node, which draws about a nanoampere and moves no figure we read. The tank then
starts on its own asymmetry: at slow the oscillator runs at 9.59 GHz and every feedback cycle
counts 32 oscillator cycles from 5 ns on, and at tt the divider delay moved by 2.7 ps against the
run with the initial condition. The deck still checks both (at least 20 tank cycles, and a count
of 32 in every feedback cycle), so a tank that fails to start stops the bench.

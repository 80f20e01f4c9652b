# Step run start

The first step runs showed two faults in the oscillator's start.

The run hung at 31.7 ps. A wake-up that Icarus rounded to 0.2 fs before the edge emitted the edge,
set the phase to the boundary and then integrated back to the present time, which put the phase
just below the boundary again, so the same edge was emitted without end at one time. The
oscillator now counts half cycles as an integer and never moves its phase backwards, so an edge
is emitted once.

The first reference edge was placed one reference period after the divider delay. With the
oscillator a little faster than 32 times the reference, the placed feedback phase wrapped and an
extra fb edge reached the PFD 3 ns before the first reference edge, so the run started with a long
DN pulse. The first reference edge now comes a quarter period after the divider delay (later by
-error0_s when that is negative), so the placed fb edge is the first rising edge the PFD sees.

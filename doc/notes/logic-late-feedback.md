# Short first count from a late feedback

With only the plausibility window on the first search count, a stand-in feedback that started
4.5 us after reset release gave the counts 0, 0 and then 824. The third count was plausible, so
the search took it as band 8 and went down to band 4 although band 8 was already on target. The
run still locked there because band 8 happened to be the best of the four counts. A target in
band 12 would have left the search in the wrong half and the trim in error.

A feedback that starts inside a gate always gives a short count, so plausibility alone cannot
reject it. The counter now also samples the rising-edge count five cycles before the gate
opens, and the first count is accepted only if fb moved in between. The same run now counts 0,
0, 872 (rejected, the gate now opens slightly later) and 1024 and locks at 22.9 us. We raised
the retries on the first count from four to five so that a start up to 7.6 us late still
locks. `tb/counter_check.sv` has a case with fb starting inside the gate.

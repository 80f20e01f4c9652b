# CI time

CI runs `make test`: the pytest suite, the pump's layout and extraction, then `signoff run` on
`signoff/dubcp.toml` and on `signoff/dubcp_pump.toml` side by side. signoff starts the benches in
the order in which the locked rows first name them (osc, spur, pump, model, jitter, loop, logic,
flow, then our own mondiv and window rows), every corner and sample of one bench before the next,
and reruns a fault's bench at every corner after the rows. We cannot reorder the rows, so the long
loop benches start only after the 36 pump samples and the model and jitter benches have been
handed out.

## Load

At release 1.0 signoff ran eight jobs of the whole configuration and four of the pump's at once,
and the model, loop, jitter, spur and window benches each kept three ngspice runs going. A clean
clone then held a load near 20 on 8 cores, every run went two to three times slower than alone,
and one run of the same commit took 10580 s and failed on bench time-outs.

Now a command bench starts an ngspice, vvp or verilated run only while fewer heavy processes
than cores run on the machine (`tools/cores.py`, counted from `/proc` under a lock file, so two
benches never take the same free core). signoff runs six jobs of the whole configuration and two
of the pump's, so its own deck runs (pump samples, osc, mondiv) never pass 8 either. A bench
waits for a core instead of sharing one, which keeps the load at the core count and the CPU time
of each run near its time alone.

## Where the time went down

| Change | Bench | Effect |
|---|---|---|
| cold starts in Verilator (`model-verilator.md`) | model | 128 cold starts from about 880 s to about 76 s of CPU with the build |
| sweep in three pieces, free runs in rounds of three, 24 ns free runs (`loop-bench-schedule.md`) | loop | critical path from about 35 to about 30 minutes alone |
| enable run, lead run and operating-point runs shortened (`pump-bench-convergence.md`) | pump | about 20% less CPU a sample |
| no overload (above) | all | CPU time near the time alone |

## Attempts

| Attempt | Form | Wall | CPU |
|---|---|---|---|
| 1, release 1.0 | 8 + 4 jobs, three runs a command bench, no limit on the machine | 6227 s (10580 s in a second clean run) | about 10 h (18 h in the second run) |
| 2, release 1.1 (commit d7859a7) | 6 + 2 jobs side by side, machine-wide core limit, Verilator cold starts, loop and pump cuts | 7617 s (a slip run and `make sim` took cores beside it for part of the run) | 13.2 h (`times` in `.ci/run`) |

In attempt 2 the rows took 5874 s and the faults 1645 s. The loop benches started only 51 minutes
in, after the pump samples, the model and the jitter benches, and their serial chains then left
about three cores idle. The spur bench, whose further runs waited behind the deck runs, took 19.5
of its 20 minutes, and the jitter bench 25 of its 30. Two changes followed and are in the tree, but
no whole CI run has been made with them yet: a command bench's first run now starts at once, as a
deck bench's run does, and only its further runs wait for a core, and the pump's configuration
starts when the whole one reaches its loop benches. Neither changes the CPU, which at 13.2 hours
is more than twice the 6 hours of the budget, so the attempt stays open.

# CI time

CI runs `make test`: the pump's layout and extraction, then `signoff run` on
`signoff/dubcp.toml` (8 jobs) with `signoff/dubcp_pump.toml` (1 job) beside it. signoff starts the
benches in the order in which the locked rows first name them (loop, model, jitter, flow, osc, pump
samples, spur, logic, then our own rows), every corner and sample of one bench before the next,
and reruns a fault's bench at every corner after the rows. Until release 1.1 the locked rows named
osc, spur, pump, model and jitter first, so the long loop benches started only after the 36 pump
samples and the model and jitter benches had been handed out. The sections below keep that
history.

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
| enable run, skew run and operating-point runs shortened (`pump-bench-convergence.md`) | pump | about 20% less CPU a sample |
| no overload (above) | all | CPU time near the time alone |
| osc deck for the band in three pieces side by side, one confirming free run (`loop-bench-schedule.md`) | loop | 45.7 to 33.0 minutes of wall at tt in a shared-machine run, the same figures |
| 24 kicks 11 cycles apart, the small noise decks in one ngspice run, 17 runs instead of 42 (`jitter-bench-time.md`) | jitter | 42 to 45% fewer time points in the kick runs, wall 24 to 25 minutes down to 16 to 19 in CI |
| threshold search from a guess on the bisection's grid (`window-bench-time.md`) | window | 7 runs a corner instead of 19, about 5 minutes of CPU instead of 10 to 11 |
| lock search goes long sooner, two settling cycles (`spur-bench-time.md`) | spur | 15.7 to 13.7 minutes of CPU, 19.5 to 4.9 minutes of wall in CI |
| no first reset, no direct operating-point attempt, trtol 10 in the enable run (`pump-bench-convergence.md`) | pump | about 10% less CPU a sample |
| cold starts in batches that pass the core gate once (`model-bench-time.md`) | model | cold-start wall from 448 s to 64 to 253 s a corner; its CPU is unchanged |
| a waiting run starts as soon as its bench has no process of its own (`tools/cores.py`) | all | no bench sits without a run while its next run waits for the machine |

## Attempts

| Attempt | Form | Wall | CPU |
|---|---|---|---|
| 1, release 1.0 | 8 + 4 jobs, three runs a command bench, no limit on the machine | 6227 s (10580 s in a second clean run) | about 10 h (18 h in the second run) |
| 2, release 1.1 (commit d7859a7) | 6 + 2 jobs side by side, machine-wide core limit, Verilator cold starts, loop and pump cuts | 7617 s (a slip run and `make sim` took cores beside it for part of the run) | 13.2 h (`times` in `.ci/run`) |
| 3, release 1.1 (commit db2687e) | as 2, the pump's configuration from the loop benches on, and the bench cuts of the table above | 6870 s, alone on the machine | 12.5 h |
| 4, release 1.1.1 (commit 10a7bf6) | rows longest bench first, 8 + 1 jobs, samples judged once, faults on benches of seconds, loop and jitter benches from preset bands | 1845 s, alone on the machine | 3.9 h |

In attempt 2 the rows took 5874 s and the faults 1645 s. The loop benches started only 51 minutes
in, after the pump samples, the model and the jitter benches, and their serial chains then left
about three cores idle. The spur bench, whose further runs waited behind the deck runs, took 19.5
of its 20 minutes, and the jitter bench 25 of its 30. Two changes followed and are in the tree, but
no whole CI run has been made with them yet: a command bench's first run now starts at once, as a
deck bench's run does, and only its further runs wait for a core, and the pump's configuration
starts when the whole one reaches its loop benches. Neither changes the CPU, which at 13.2 hours
is more than twice the 6 hours of the budget, so the attempt stays open.

## Attempt 3

The third run (commit db2687e, a clean clone with an empty HOME, nothing else on the machine) took
6870 s and 12.5 hours of CPU and ended SIGNOFF OPEN in both configurations, with the static phase
error at slow the one open row in each. The rows of the whole configuration took 5390 s and the
faults 1379 s. Every bench finished inside its `minutes`, but not all inside half of them: the
model bench at fast took 29.0 of its 50 minutes, the jitter benches 16 to 19 of 30 and the osc
fault 10 of 20, while the spur (4.9 of 20), the windows (5 to 8 of 20) and the loops (41 to 49 of
90) are inside half. The README's CPU table is from this run.

The cuts took about 40 minutes of CPU and 12 minutes of wall time off attempt 2. What is left is
spread over benches whose runs each hold a figure to a recorded tolerance:

| Where | CPU in attempt 3 | Why it stays |
|---|---|---|
| pump samples, both configurations | about 195 min | the six points keep trap, reltol 1e-4 and the 20 ps step; looser settings move their errors by 0.25 to 0.75 ps (`pump-bench-convergence.md`) |
| loop benches | 189 min | the 130 ns phase-step run is read over 115 ns of it, and every run on the chain needs the one before |
| model benches and the swapped-C2 fault | 192 min | a shorter fine tuning pass moved the slow corner's lowest landing point by 37 mV (`model-bench-time.md`) |
| jitter benches | 56 min | tuning and edge runs set the lock point |
| osc benches and the bank-weight fault | 58 min | one 363 ns deck at the 2 ps step the frequency rule asks for |

The wall time also carries two waits that no bench can shorten: signoff hands the loop benches out
only when the jitter benches end (38 to 41 minutes in), and it reruns each fault's bench two
corners at a time after the last row, so the faults add about 23 minutes. With 12.5 hours of CPU
on 8 cores the run cannot end under about 94 minutes however it is packed, so the 60-minute and
6-hour budget needs the CPU itself halved, above all in the pump points and the model's fine pass.
Three attempts are now recorded and `ci_time` stays in `signoff/pending` with its figures.

## Release 1.1.1

The locked rows now name the longest benches first, and the 12 mismatch samples a corner are
judged once, in the whole configuration, while the pump's own configuration holds its row at
nominal. We moved every fault to a bench of seconds: the swapped-C2 fault to the filter bench,
the bank-weight fault to the bank bench and the band-search fault to logic_search. The loop bench
takes its band from a table and reads its stress from the phase-step run, so the osc deck in three
pieces and the 20 ns stress run are gone, and its free runs bracket the lock point with two runs
instead of three (`loop-bench-schedule.md`). The jitter bench takes its band from a table in place
of its 16-band pass (`jitter-bench-time.md`). The logic bench starts its drift cases early and runs
further cases only on free cores (`logic-loss-of-lock.md`). A fine pass of the model bench in fewer
bands was tried and kept out, because it moved the cold-start plan at tt and slow
(`model-bench-time.md`). With the loop benches first, signoff runs 8 jobs of the whole
configuration and 1 of the pump's beside it, and `DUBCP_RUNS` stays unset (three runs a command
bench, held to the machine's free cores by `tools/cores.py`).

The CI run of commit 10a7bf6 (a clean clone with an empty HOME, nothing else on the machine) took
1845 s and 232 minutes of CPU, and ended SIGNOFF OPEN for the whole configuration, with the static
phase error at slow its one open row, and SIGNOFF PASS for the pump's. The three loop benches
started at once and ended at 20.6 to 25.5 minutes, the rows at 29.4 with the spur bench, and the
three faults took 0.2 minutes after that. Every bench ran inside its CPU budget (README, CPU time).

| Where | CPU, release 1.1 (c0d21d7) | CPU, commit 10a7bf6 |
|---|---|---|
| loop benches | 219 min | 71 min |
| model benches | 110 min | 43 min |
| jitter benches | 63 min | 20 min |
| pump samples, both configurations | about 200 min | 50 min and 7 min |
| faults | about 130 min | under 1 min |
| whole run | 834 min, 7808 s | 232 min, 1845 s |

Decks that did not change also took less CPU than in the run of c0d21d7 (the osc deck 4.7 to 6.1
minutes against 7.5 to 10.9), which shared the machine with `make sim` for its first minutes, so
part of the drop is the machine or its load. The budgets keep their room for a slower machine.


## Release 1.2

The drift bench (three corners) and the model bench's drift runs and temperature tables came in
with release 1.2. The CI run of commit c58fd08 (clean clone, empty HOME, nothing else on the
machine) took 2432 s and 305 minutes of CPU, and its rows ended at 38.5 minutes with the drift
bench at fast, which signoff hands out after the locked rows' benches.

| Where | CPU, commit 10a7bf6 | CPU, commit c58fd08 |
|---|---|---|
| loop benches | 71 min | 80 min |
| model benches | 43 min | 63 min |
| jitter benches | 20 min | 28 min |
| drift benches | | 28 min |
| whole run | 232 min, 1845 s | 305 min, 2432 s |

The model bench grew by its tables at -40 and 125 C (1.9 to 4.4 minutes a corner) and its drift
runs (about 0.5 minutes). The drift bench with the model's tables is over its 8-minute budget a
corner (`drift_cpu` in `signoff/pending`). It starts last because signoff orders benches by the
locked rows that first name them, and no locked row names it.

## The gain bench and the 10 ps step

The CI run of commit af96dee (clean clone, empty HOME, nothing else on the machine) took 3238 s
and 408 minutes of CPU, and its rows ended at 51.4 minutes. Three additions account for about an
hour of that CPU. The loop bench runs a second whole-deck step run, the 10 ps step with 24 cycles
after it, beside the 200 ps one (9.0 to 10.2 minutes of CPU a corner, against 11.8 to 14.1 for the
200 ps run). The model bench's pulsed charge takes 15 fb offsets a point where it took 5 (7.7 to
9.0 minutes a corner). The gain bench is new (3.9 to 4.7 minutes a corner, against its budget of
8). The rest of the difference from the 2432 s of commit c58fd08 was not separated.

| Where | CPU, commit c58fd08 | CPU, commit af96dee |
|---|---|---|
| loop benches | 80 min | 127 min |
| model benches | 63 min | 89 min |
| jitter benches | 28 min | 35 min |
| whole run | 305 min, 2432 s | 408 min, 3238 s |

## A slower machine

The design and benches of commit af96dee ran CI again as commit c28f575 (clean clone, empty HOME,
one scratch ngspice run beside it for its first 35 minutes). The only change is that the pytest
suite now runs beside `signoff run` instead of before it. It took 5954 s and 760 minutes of CPU,
and its seven open rows read the figures of that run (the other rows were not compared). A CI run of commit 545a370, the same design, did not finish within
CI's hard limit of 120 minutes; its pytest suite took 232 s where this machine takes 152 s alone.

The machine is slower per core, not more loaded: a mismatch sample of the pump bench, a deck that
did not change, takes 183 s of CPU here (two such runs at once, nothing else running) against 84 to
96 s in the run of commit af96dee, and the loop bench's whole deck runs its first 12 ns in 113 to
117 s of analysis.

| Where | CPU, commit af96dee | CPU, commit c28f575 |
|---|---|---|
| loop benches | 127 min | 235 min |
| model benches | 89 min | 167 min |
| jitter benches | 35 min | 65 min |
| drift benches | 29 min | 55 min |
| whole run | 408 min, 3238 s | 760 min, 5954 s |

The ratio is 1.85 to 1.9 on each of these four, so benches that sat inside their CPU budgets on the
faster machine now miss them (the loop bench at 71.5 to 89.6 minutes a corner against 55, the model
bench at 43.8 to 65.6 against 38). The rows ended at 98.0 minutes, close to the 95 minutes that 760
minutes of CPU take on 8 cores, so CI's wall time here is set by its CPU: the 80-minute bar needs
about a fifth less CPU on such a machine and the 60-minute aim about two fifths less (`ci_time` in
`signoff/pending`). No cut has been made yet. The largest shares are the loop benches (31%), the
model benches (22%) and the 36 pump samples (about 14%); their runs are bound by the 2 ps maximum
step (R12), and the cuts tried before moved figures (`model-bench-time.md`,
`pump-bench-convergence.md`).

Running pytest beside the benches takes its 2.5 minutes alone off the start. Beside them it took 73.7
minutes of wall time and ended before the rows; why it waits that long was not looked at.

## The design of commit 412103f

The CI run of commit 412103f (clean clone, empty HOME, nothing else on the machine, an AMD EPYC
machine of 8 cores) took 2915 s and 381 minutes of CPU, and its rows ended at 48.1 minutes. The
loop bench now makes a third whole-deck run, the 10 ps step's run without the step (8.5 to 11.4
minutes of CPU a corner), and the PFD, pump and window of the fourth near-lock attempt
(`pump-near-lock-gain.md`). This machine is about a fifth faster per core than the one of commit
af96dee: the gain bench took 3.1 to 3.5 minutes of CPU a corner against 3.9 to 4.7, and the model
bench, whose runs changed only with the circuits, 71 minutes against 89.

| Where | CPU, commit af96dee | CPU, commit 412103f |
|---|---|---|
| loop benches | 127 min | 143 min |
| model benches | 89 min | 71 min |
| jitter benches | 35 min | 27 min |
| drift benches | 29 min | 22 min |
| whole run | 408 min, 3238 s | 381 min, 2915 s |

At fast the loop bench takes 54.2 of its 55 minutes. A second CI run on the same machine (commit
8a5ae65, documents, the pending list and the logic bench's parameter files) printed every row's
figure unchanged and took 3202 s and 417 minutes of CPU. There the unchanged gain bench took 17 to
26% more CPU a corner and the loop bench at fast 58.9 minutes, over its budget, so the machine's
speed moves by about a fifth from run to run and the loop bench's budget has no room left. On the machine of commit c28f575, about 1.9
times slower per core, the same CPU would take about 90 minutes, over the 80-minute bar.

# Jitter bench run time

The jitter bench finds the lock point of each reference (a 13-point sweep of the band from its
table, both ways), then runs the blocks at that point (the pulsed charge, the edge run of the whole
chain and a .noise deck for the pump and for every stage) and the oscillator at each lock point
(the pushing run, the kick run, the held start and the noise run at the bias points). Every run
is an ngspice run of its own, at most `DUBCP_RUNS` of them at once.

## Where the time went

In the CI run of commit d7859a7 the bench took 24 to 25 minutes of wall time at every corner
against its 30, and 19 to 22 minutes of CPU. At tt `wall_blocks_s` read 1492 s for 413 s of CPU in
the blocks. We repeated that run at tt on the present tree with `DUBCP_RUNS=2` on a machine whose
load stayed between 8 and 10, and recorded every ngspice process of the bench once a second. Its
figures are the same as CI's to the last printed digit.

| Run | Count | CPU each (s) |
|---|---|---|
| kick run, 30 kicks 16 cycles apart | 2 | 268, 288 |
| tuning runs (mid pass and sweeps) | 4 | 70 to 110 |
| edge run | 1 | 102 |
| pushing run | 2 | 43 to 54 |
| pulsed charge | 2 | 8, 10 |
| oscillator noise, start and noise | 4 | 0.6 and 8 to 9 at tt, 3 and 143 to 153 at slow |
| pump noise, filter, 24 stages | 27 | 0.4 to 3 |

The tuning runs, the edge run and the slow noise runs kept their schedules, so their CPU is taken
from the runs after the changes, at tt unless named.

The kick runs are half of the CPU. The wall time has three causes:

- `wall_blocks_s` ends with the last stage, and the stages need the edge run. The bench's slots serve
  runs in the order of arrival, so the edge run waited behind the pushing and kick runs, and the
  figure mostly measures the oscillator.
- Under load every run after a bench's first one waits at the machine's core gate
  (`tools/cores.py`). The bench made 42 runs, 26 of them short .noise decks at its end.
- A run that waits at the gate counts as running in `cores.Runs`, so when the bench's one process
  ends, its waiting runs still wait for a core that another bench may take first. In the repeated
  run the bench had no ngspice process for 323 s of the 1101 s watched, in stretches of 134 s and
  97 s during the stage runs.

## Changes

| Change | Effect at tt |
|---|---|
| 20 kick phases and 4 double kicks (24 kicks), 0.6 ns wait and 0.4 ns windows, so 11 cycles apart | kick run from 102659 and 108745 accepted time points to 59397 and 59652 (-42% and -45%) |
| the 24 stage decks and both pump noise decks sourced one after the other in one ngspice run | 26 runs become 1, 54 s of CPU |
| both pulse points in one run | 2 runs become 1, 23 s of CPU |
| the edge run is queued before the pulse run | the stage batch ended 2 minutes after the lock points, against 13 minutes before |

The kick run keeps trap at 200 steps a cycle and its first kick at 3 ns. The bench now makes 17
runs. `cpu_by_deck.txt` in the run folder lists the CPU of each of them.

The batch run changes into each part's folder, sources its deck and then removes every plot and the
circuit (`destroy all`, `remcirc`). Without that, the second part's `setplot noise1` read the first
part's spectrum, so the f322 pump noise came out equal to the f312 one. With it, every stage's and
both pumps' `.dat` files at tt are byte for byte those of the separate runs. A mark echoed before
each part cuts the log, and a log whose marks are missing or out of order stops the bench
(`tests/test_jitter_batch.py`).

Before changing the kick schedule we re-read the kick runs of the CI run with shorter waits and
windows. With the chosen 0.6 ns wait and 0.4 ns window Gamma_rms moved by less than 0.5% at every
corner:

| Corner, reference | 0.6 ns wait, 0.5 ns window | 0.6 ns wait, 0.4 ns window | 0.5 ns wait, 0.5 ns window |
|---|---|---|---|
| tt, f312 / f322 | -0.14% / -0.17% | -0.17% / -0.20% | -0.22% / -0.26% |
| slow, f312 / f322 | -0.31% / -0.37% | -0.36% / -0.44% | -0.44% / -0.52% |
| fast, f312 / f322 | -0.06% / -0.04% | -0.06% / -0.06% | -0.10% / -0.09% |

Most of the amplitude's relaxation (about 0.3 ns) therefore lies inside the 0.6 ns wait, and the
shift still includes the AM-to-PM conversion. Two parts of the change could not be tried on the
old runs, so only the new runs below test them: the Fourier series now goes through 20 phases
instead of 24, and the window before a kick lies 0.6 to 1.0 ns after the previous kick. Before
this change the schedule was 24 and 6 kicks, 16 cycles apart, with a 1 ns wait and 0.5 ns windows.

## Check

Each corner was run before and after with `DUBCP_RUNS=2 signoff sim signoff/dubcp.toml jitter
--corner CORNER` (schematic, extracted pump). At tt both runs come from this tree. At slow and fast
the runs before are those of the CI run of commit d7859a7, since nothing that the bench reads has
changed since then, as the tt repetition confirms.

We accept a change when `rj_ps` and the estimate at each reference move by less than 2% of the
estimate (about 0.004 ps, 0.3% of the 1.29 ps margin to the 1.5 ps limit), every contribution by
source moves by less than 0.004 ps, Gamma_rms by less than 1%, and every figure of the lock point
and the loop (band, code, vctrl, Kvco, Icp, overlap, bandwidth, margin, peaking) stays as printed.

Every figure of the lock point and the loop (22 at each corner) is the same before and after at
every corner, so merging the pulse points and batching the decks changed nothing. The largest move
of any contribution by source, at either reference, is 0.0001 ps at tt and fast and 0.0005 ps at
slow (osc_pair at f312), and the largest move of a share is 0.07 percentage points. The worse
reference stays the same at every corner (f312 at tt, f322 at slow and fast). The rows below are the
estimate, each reference and the contributions at the worse reference, with `kicks_f322` equal to
`kicks_f312`.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| rj_ps | 0.2135 | 0.2135 | 0.352 | 0.3518 | 0.1409 | 0.1409 |
| rj_f312_ps | 0.2135 | 0.2135 | 0.3518 | 0.3516 | 0.14 | 0.1401 |
| rj_f322_ps | 0.2134 | 0.2133 | 0.352 | 0.3518 | 0.1409 | 0.1409 |
| rj_reference_ps | 0.0308 | 0.0308 | 0.0561 | 0.0561 | 0.0186 | 0.0186 |
| rj_pfd_ps | 0.0834 | 0.0834 | 0.1372 | 0.1372 | 0.0518 | 0.0518 |
| rj_dividers_ps | 0.1413 | 0.1413 | 0.2698 | 0.2698 | 0.0779 | 0.0779 |
| rj_pump_ps | 0.0648 | 0.0648 | 0.0928 | 0.0928 | 0.0535 | 0.0535 |
| rj_filter_r_ps | 0.0441 | 0.0441 | 0.0587 | 0.0587 | 0.0375 | 0.0375 |
| rj_osc_pair_ps | 0.0741 | 0.074 | 0.0865 | 0.0862 | 0.0586 | 0.0586 |
| rj_osc_tail_ps | 0.0384 | 0.0384 | 0.0457 | 0.0456 | 0.0293 | 0.0293 |
| rj_osc_tank_ps | 0.0541 | 0.0541 | 0.0679 | 0.0676 | 0.0369 | 0.0369 |
| rj_osc_bank_ps | 0.0194 | 0.0194 | 0.0195 | 0.0194 | 0.0127 | 0.0127 |
| rj_osc_varactor_ps | 0.0349 | 0.0349 | 0.0478 | 0.0477 | 0.0251 | 0.025 |
| rj_osc_bias_ps | 0.0032 | 0.0032 | 0.0065 | 0.0065 | 0.0032 | 0.0032 |
| rj_osc_load_ps | 0.0076 | 0.0076 | 0.013 | 0.013 | 0.0046 | 0.0046 |
| isf_rms_f312 | 0.7417 | 0.7413 | 0.7465 | 0.7447 | 0.7358 | 0.736 |
| isf_rms_f322 | 0.7423 | 0.7414 | 0.7449 | 0.7423 | 0.7401 | 0.7398 |
| isf_dc_f312 | 0.0004 | 0.0007 | -0.0005 | 0.0001 | 0.0018 | 0.0013 |
| isf_dc_f322 | -0.0005 | -0.0001 | -0.0017 | -0.0013 | -0.0011 | -0.0005 |
| kicks_f312 | 30 | 24 | 30 | 24 | 30 | 24 |
| cpu_osc_f312_s | 323 | 231 | 423 | 378 | 340 | 259 |
| cpu_osc_f322_s | 350 | 254 | 484 | 348 | 402 | 245 |
| cpu_blocks_s | 500 | 529 | 406 | 537 | 523 | 592 |
| wall_blocks_s | 1293 | 436 | 1483 | 551 | 1438 | 588 |
| cpu_s | 1173 | 1014 | 1313 | 1263 | 1265 | 1096 |
| wall_s | 1295 | 710 | 1499 | 1102 | 1441 | 760 |

The kick runs accepted 102654 to 108748 time points before and 59392 to 59655 after at every
corner. The CPU figures come from runs on a shared machine at a load of 8 to 10 and scatter with
it: the blocks, whose work hardly changed, read 406 to 523 s before and 529 to 592 s after. At the
CPU a step of the runs before, the kick runs would save about 240 s a corner, so the bench would
take about 20% less CPU than before. The wall time fell from 22 to 25 minutes to 12 to 18 minutes,
with two runs at most.

## Not done

The CPU did not fall by a third. What is left sits in runs whose schedules we kept:

- The tuning runs (mid pass and sweeps, 350 to 370 s a corner) and the edge run (100 to 120 s)
  keep the model bench's tuning plan and the edge run's 5 ns of settling, because a change there
  moves the lock point and every loop figure.
- At slow each oscillator noise run takes 143 to 153 s against 7 to 9 s at tt and fast, because
  the operating point of every held instant fails dynamic gmin stepping and only converges with
  true gmin stepping (about 250 notes a run). Raising `itl1` to 1000 left the stepping in place
  (the slow f312 deck, stopped after 22 of its analyses), so it was not kept.
- The stall at the core gate is in `cores.Runs`, which the other command benches share. A run that
  waits at the gate should start as soon as its bench has no process of its own running.

## Band table

The mid pass ran every band at the mid tap in two tuning runs, only to pick the band whose mid-tap
frequency lies nearest the target. The bench now reads that band from `PRESET_BANDS` in
`benches/jitter.py` and sweeps it as before. A target less than two trim counts inside the sweep's
window still steps the band to its neighbour, and the bench prints the step. A corner or reference
missing from the table stops the bench (`tests/test_jitter_bands.py`).

The table holds the bands that the mid pass picked in the runs before below (`band_f312` and
`band_f322` at commit b127fe1). Each of those runs swept exactly one band per reference, so no
reference stepped. The pass's mid-tap frequencies show how clear each pick was (GHz, the nearest
band first):

| Corner | 312.5 MHz, target 10.0000 | 322.27 MHz, target 10.3125 |
|---|---|---|
| tt | band 8 at 10.0053, band 9 at 9.9194 | band 5 at 10.2939, band 4 at 10.3923 |
| slow | band 4 at 9.9749, band 3 at 10.0873 | band 1 at 10.3119, band 0 at 10.4365 |
| fast | band 13 at 10.0257, band 14 at 9.9435 | band 10 at 10.2729, band 9 at 10.3639 |

The closest call is fast at 322 MHz, where band 10 lies 39.6 MHz below the target and band 9 lies
51.4 MHz above it, so a shift of about 6 MHz in the tuning would change the pass's pick. The step
catches a table band whose window misses the target, but not one that still holds it while a
neighbour lies nearer. The table must therefore be read again whenever the tank, the varactor or
the bank changes, from the mid pass of commit b127fe1 (it prints `# mid-tap frequency by band`) or
from the bands of the model bench's cold starts.

### Check

Before is commit b127fe1 in a separate worktree and after is the bench with the table, both run as
`DUBCP_RUNS=1 signoff sim signoff/dubcp.toml jitter --corner CORNER` (schematic, extracted pump),
one corner at a time, on a machine shared with other benches at a load of 5 to 7. We accept the
change when `rj_ps` and rj at each reference move by less than 0.5%, and every contribution, share,
lock and loop figure stays as printed.

Every one of the 105 figures that the bench prints, apart from its CPU and wall times, is the same
before and after at every corner to the last digit, and both spectra files (`jitter_f312.dat` and
`jitter_f322.dat`) are byte for byte the same. The contributions below are those at the worse
reference (312.5 MHz at tt, 322 MHz at slow and fast). The contributions and shares at the other
reference are unchanged as well. Every figure is an estimate from device noise.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| rj_ps | 0.2135 | 0.2135 | 0.3518 | 0.3518 | 0.1409 | 0.1409 |
| rj_f312_ps | 0.2135 | 0.2135 | 0.3516 | 0.3516 | 0.1401 | 0.1401 |
| rj_f322_ps | 0.2133 | 0.2133 | 0.3518 | 0.3518 | 0.1409 | 0.1409 |
| rj_reference_ps | 0.0308 | 0.0308 | 0.0561 | 0.0561 | 0.0186 | 0.0186 |
| rj_pfd_ps | 0.0834 | 0.0834 | 0.1372 | 0.1372 | 0.0518 | 0.0518 |
| rj_dividers_ps | 0.1413 | 0.1413 | 0.2698 | 0.2698 | 0.0779 | 0.0779 |
| rj_pump_ps | 0.0648 | 0.0648 | 0.0928 | 0.0928 | 0.0535 | 0.0535 |
| rj_filter_r_ps | 0.0441 | 0.0441 | 0.0587 | 0.0587 | 0.0375 | 0.0375 |
| rj_osc_pair_ps | 0.0740 | 0.0740 | 0.0862 | 0.0862 | 0.0586 | 0.0586 |
| rj_osc_tail_ps | 0.0384 | 0.0384 | 0.0456 | 0.0456 | 0.0293 | 0.0293 |
| rj_osc_tank_ps | 0.0541 | 0.0541 | 0.0676 | 0.0676 | 0.0369 | 0.0369 |
| rj_osc_bank_ps | 0.0194 | 0.0194 | 0.0194 | 0.0194 | 0.0127 | 0.0127 |
| rj_osc_varactor_ps | 0.0349 | 0.0349 | 0.0477 | 0.0477 | 0.0250 | 0.0250 |
| rj_osc_bias_ps | 0.0032 | 0.0032 | 0.0065 | 0.0065 | 0.0032 | 0.0032 |
| rj_osc_load_ps | 0.0076 | 0.0076 | 0.0130 | 0.0130 | 0.0046 | 0.0046 |
| band_f312 | 8 | 8 | 4 | 4 | 13 | 13 |
| code_f312 | 17 | 17 | 17 | 17 | 18 | 18 |
| vctrl_lock_f312_v | 0.5820 | 0.5820 | 0.6486 | 0.6486 | 0.5405 | 0.5405 |
| band_f322 | 5 | 5 | 1 | 1 | 10 | 10 |
| code_f322 | 16 | 16 | 16 | 16 | 17 | 17 |
| vctrl_lock_f322_v | 0.6546 | 0.6546 | 0.5725 | 0.5725 | 0.7552 | 0.7552 |
| cpu_osc_f312_s | 109 | 119 | 184 | 173 | 118 | 109 |
| cpu_osc_f322_s | 121 | 112 | 171 | 170 | 122 | 110 |
| cpu_blocks_s | 219 | 173 | 257 | 153 | 317 | 186 |
| wall_blocks_s | 272 | 235 | 314 | 198 | 380 | 241 |
| cpu_s | 449 | 404 | 613 | 495 | 557 | 405 |
| wall_s | 455 | 410 | 617 | 499 | 561 | 408 |

A first run before at tt and slow, whose run folders were overwritten, printed the same summary
(rj_ps 0.2135 and 0.3518) with 405 and 550 s of user time. The after columns come from commit
418d7ee. Commit 2ba7198 only moves the table lookup ahead of the first run, and its runs printed the
same 105 figures and spectra again: tt and fast with `DUBCP_RUNS=1` (335 and 402 s of CPU, 338 and
405 s of wall time) and slow with `DUBCP_RUNS=2` (482 s of CPU in 262 s of wall time).

### Time

The mid pass took 66, 81 and 119 s of ngspice CPU at tt, slow and fast, 15%, 13% and 21% of the
bench. The bench took 404, 495 and 405 s of CPU after, against 449, 613 and 557 s before. The
remaining decks scatter by up to 25% between runs at this load (the 322 MHz sweep at tt read 38.7 s
before and 48.2 s after), so the totals move by more than the mid pass alone.

CI's runs were slower: in the CI run of commit c0d21d7 the bench took 18.3, 22.4 and 22.2 minutes
of CPU, 2.2 to 2.5 times the runs before here. Taking the mid pass's share off CI's figures gives
about 15.6, 19.4 and 17.5 minutes, inside the 20-minute budget at every corner, with slow the
closest. This is an estimate from shares measured here, not a CI run.

### Further cut at slow

Slow keeps the least margin, and its two oscillator noise runs (66 to 76 s each against 4 to 5 s
at tt and fast) are the one large item that the other corners do not have. At 125 C every one of
the deck's 67 operating points starts gmin stepping (its log notes 30 failed dynamic and 63 true
gmin steppings). We ran the slow 312.5 MHz noise deck of the run before again on its own
(`ngspice -b`, scratch folder) with two options:

| Option | CPU | Result |
|---|---|---|
| none, as in the bench | 76 s | every analysis converges |
| `noopiter` (no direct Newton solution first) | 66 s | every output and input noise spectrum within 4e-9 relative, every device's within 1e-6 of the output |
| `gminsteps=10` (SPICE3 gmin stepping) | stopped at 332 s after 19 of 67 analyses | the stepping failed and source stepping took over |

`noopiter` would save about 20 s at slow, 4% of the corner, which is less than the scatter of one
run's CPU. It was not run at tt and fast, where most held points may converge without stepping and
the option could cost time. Because slow is estimated inside its budget, neither option was kept.

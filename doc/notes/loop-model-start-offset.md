# Model against transistors on the phase step

The phase-step comparison starts the model at the vctrl where the whole transistor deck runs within
0.1 MHz of 10 GHz. At typical that is 0.5008 V in band 8. The model's tuning table, taken from the
model bench's oscillator deck, puts band 8 at 9995.6 MHz there, 4.4 MHz below the whole deck.
Before the step the model's feedback therefore falls behind by 1.43 ps a cycle, while the
transistors stay within 0.2 ps of their start. After the step the loop has to absorb that frequency
error as well, so the model's error returns toward zero faster than the transistors'.

As a check we ran the model once more from 0.5150 V, where its own table gives 10 GHz, with
everything else unchanged. The difference at typical then fell from 16.6% to 7.1%, so more than
half of it is the tuning table's offset from the whole deck. The figure that the bench prints keeps
the common start vctrl, because that is the model's real error at the point where the transistors
lock. The model bench's oscillator deck carries the first divider alone on the shared bias and
holds each 0.05 V point for about 2 ns, while the whole deck holds vctrl still with all four
dividers and cml2cmos on the bias. Which of these differences makes the 4.4 MHz was not isolated.

The rest of the difference has the same sign at every corner. For two to four cycles after the step
the transistors' error hardly moves (at typical -200.5, -200.1, -199.2 and -197.4 ps), while the
model corrects from the first cycle on. A lag like this would come from the part of the varactor's
tuning that settles over tens of nanoseconds (`doc/notes/modelbench-tuning-lag.md`), which the
model's static tuning table leaves out. This is an inference from the waveforms and was not
isolated by its own run.

| Corner | Band | Start vctrl | Drift before the step, transistors / model | Largest difference | step_error_pct |
|---|---|---|---|---|---|
| tt | 8 | 0.5008 V | -0.05 / +1.43 ps a cycle | 33.3 ps at cycle 20 | 16.6 |
| slow | 4 | 0.6648 V | -0.29 / +0.62 ps a cycle | 30.7 ps at cycle 21 | 15.3 |
| fast | 15 | 0.8700 V | -0.03 / +0.35 ps a cycle | 27.3 ps at cycle 20 | 13.6 |

The transistor runs are the loop bench's (schematic, with the oscillator and tspc_div2 of release
0.1). At typical the model used the parameter file of the model bench's characterisation unchanged.
At slow and fast that characterisation stopped on its own checks (an UP current of the wrong sign at
1.15 V, above the 1.14 V supply, and a divider count of 31), and the figures come from a copy with
those two checks relaxed, so they are indicative only.

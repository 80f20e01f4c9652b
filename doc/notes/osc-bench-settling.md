# Osc bench settling

The first osc bench stepped vctrl in 50 ps through 1 kOhm and measured from 1 ns later. The middle point of each band read close to the point before it, so the band steps alternated between 60 and 150 MHz and the overlap came out negative. The control node (1 kOhm against the varactor channels) and the varactor gate bias (which control steps kick through the varactors) each took over a nanosecond to settle.

The bench now drives vctrl through 50 ohm with 1.5 ns ramps, as a loop filter would move it, holds every point 5 ns and measures the last 1.4 ns. Every band is visited in the same order (0.3, 0.6, then 0.9 V), so what is left unsettled is alike in every band and cancels in the steps. The post script prints `settle_drift_mhz`, the change between the two halves of each window. It was 4 to 7 MHz with the gate-fed varactor and is 1.6 to 1.7 MHz with the source-drain-fed slices, whose nodes settle in 0.25 to 0.35 ns.

Bands 0, 15 and 8 (the first, the slowest and the last of the Gray sequence) also stop every 0.05 V from 0.4 to 0.8 V for the local gain, which puts 72 points in the run (363 ns). Their 0.4 V point comes after a 0.1 V rise and the rest after 0.05 V rises, so their 0.6 and 0.9 V points come from a smaller step than those of the other bands. That matters only where the drift above is not small against a step.

With the eight-slice varactor, `settle_drift_mhz` reads 2.4 to 3.5 MHz. Its first bench run read 7.8 MHz, because the vctrl follower under the upper slices turned off after the 0.6 V drop and its 7 kOhm sink took about 10 ns to pull its node down. The followers now sink through 2 kOhm and the gate-tap ladder carries 600 uA, so both settle in about 1 ns. The largest drift now follows the 0.6 V drops. After a 0.05 V step it is 0.15 MHz on average and at most 0.41 MHz at tt (0.26 and 1.22 MHz at fast, from the same runs' waveforms), against 15 to 21 MHz a step, so a local gain ratio can be off by about 0.02 and rarely more.

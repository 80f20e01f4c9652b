# Osc bench settling

The first osc bench stepped vctrl in 50 ps through 1 kOhm and measured from 1 ns later. The middle point of each band read close to the point before it, so the band steps alternated between 60 and 150 MHz and the overlap came out negative. The control node (1 kOhm against the varactor channels) and the varactor gate bias (which control steps kick through the varactors) each took over a nanosecond to settle.

The bench now drives vctrl through 50 ohm with 1.5 ns ramps, as a loop filter would move it, holds every point 5 ns and measures the last 1.4 ns. Every band is visited in the same order (0.3, 0.6, then 0.9 V), so what is left unsettled is alike in every band and cancels in the steps. The post script prints `settle_drift_mhz`, the change between the two halves of each window. It was 4 to 7 MHz with the gate-fed varactor and is 1.6 to 1.7 MHz with the source-drain-fed slices, whose nodes settle in 0.25 to 0.35 ns.

Band 8 is the last band of the Gray sequence and also stops at 0.45 and 0.75 V on its way up, so every one of its points is reached by a 0.15 V rise. Its 0.6 and 0.9 V points therefore come from a smaller step than those of the other bands, which matters only where the drift above is not small against a step.

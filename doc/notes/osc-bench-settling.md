# Osc bench settling

The first osc bench stepped vctrl in 50 ps through 1 kOhm and measured from 1 ns later. The middle point of each band read close to the point before it, so the band steps alternated between 60 and 150 MHz and the overlap came out negative. The control node (1 kOhm against the varactor channels) and the varactor gate bias (which control steps kick through the varactors) each took over a nanosecond to settle.

The bench now drives vctrl through 50 ohm with 1.5 ns ramps, as a loop filter would move it, holds every point 5 ns and measures the last 1.4 ns. Every band is visited in the same order (0.3, 0.6, then 0.9 V), so what is left unsettled is alike in every band and cancels in the steps. The post script prints `settle_drift_mhz`, the change between the two halves of each window, which stays at 4 to 7 MHz against steps of 72 MHz or more.

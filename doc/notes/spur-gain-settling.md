# Spur bench: local gain read from short holds

The spur bench needs the oscillator's local gain at 0.3, 0.6 and 0.9 V, and two first tries at reading it cheaply were wrong. Both were at the slow corner on the schematic, in build/h_spur/exp and build/h_spur/dev_slow.

## Alternating steps read only the fast part

We first stepped vctrl between 0.575 and 0.625 V in band 2 every 1.8 ns (0.2 ns ramp, 0.6 ns settle, 1 ns window). The slopes between neighbouring windows came out at 260 to 279 MHz/V, and 332 MHz/V for the first pair. Holding each point for 25 ns gives 364.6 MHz/V. The source-drain nodes of the varactor follow vctrl in about 0.3 ns, but the gate taps, kicked through the channels, recover over tens of nanoseconds, so a fast alternation sees only part of the tuning. At the reference rate that is also what the loop sees, so the true sideband is lower than one computed with the static gain. We keep the static gain because it is the conservative one.

The bench now approaches each pair from below with a 1.5 ns ramp and a 4 ns hold, steps 50 mV up with a 3 ns hold, and reads 1 ns windows. In band 2 at 0.6 V this gives 372.9 MHz/V against 364.6 from the 25 ns holds (2.3% high). The lower point of a pair still carries some of the large step's lag, which reads the slope high, while the upper point lags a little behind its small step, which reads it low.

## A band switch drifts for longer than a pair

The next version ran two or three bands in one transient with a 3.5 ns settle after each band switch, alternating rising and falling sweeps. Band 3 read 435.4 MHz/V at 0.9 V while its neighbours read 376 and 371 MHz/V. Inside the first window after the switch from band 0, the frequency was still falling by about 1.2 MHz every 0.5 ns, and the mid-window pass showed the same after a switch from band 0 to band 2 (10.218 to 10.208 GHz over 4.5 ns, still moving). A drift of 2 MHz between the two readings of a pair is 40 MHz/V of error.

Each band now runs in its own transient from the operating point, where the oscillator settles to within 0.3 MHz in 3 ns. Band 3 then reads 367.2 MHz/V at 0.9 V, and the gains fall smoothly from band 0 to band 5 at every control point. The mid-window pass still switches bands every 4.5 ns, since it only places the bands, and a drift of 10 MHz against a band step of about 110 MHz moves no choice.

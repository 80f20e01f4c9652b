# Placing targets in the logic bench

The logic bench moves the target against the band table with the model's `drift_hz`, so every
band case runs at the nominal reference of 312.5 MHz. The bench reads the `tune` rows and the
mid tap (`preset_tap 2`) of the parameter file it runs on, and takes each band's frequency at
the mid tap, where the search counts. A target is then placed at a fraction of the gap to the
next band up or down. For example, `band8_inside_high` puts the target 0.3 of the way from
band 8 towards band 7, and `band8_outside_high` 0.7 of the way, so the right band is 8 in the
first case and 7 in the second. The right band is always the one nearest the target at the
mid tap, and the bench asserts it.

The fractions stay 0.2 of a gap away from the midpoint between two bands. One search count
(both feedback edges over 512 reference cycles) is about 9.8 MHz at 10 GHz, so a gap of 72 to
125 MHz puts the midpoint 1.5 to 2.5 counts away from every target, and the count's own
uncertainty of one cannot change the right band.

Bands 4, 8 and 12 are the ones where a binary search that remembers only its last two bands
goes wrong (S2). A target just inside band 8 on its high side makes the search leave band 8 at
its first step and never come back, so only a search that keeps the best count of all four
steps ends on band 8. The same cases catch a search whose comparison is flipped, because it
walks away from bands 4 and 12 from the first step on.

The drift cases place the lock 0.4 of a gap either side of band 8, near the ends of the
range where a lock can land, and then ramp the drift by 65 MHz over 30 us.

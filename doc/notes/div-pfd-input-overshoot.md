# fb and ref overshoot at the PFD's inputs

The div bench used to load fb and ref with stand-in inverters. It now loads both with the PFD itself, and at the fast corner the largest voltage is then 1.341 V, across refbuf's output stage (ref to its inner node), with 1.335 V inside tspc_div2, both over the 1.32 V device limit. The release 0.1 divider cell, with its 1/2 um driver and 10 fF of wire on q, reads 1.394 V (fb to ground) in the same bench, so the limit was already broken on chip and the stand-in loads hid it.

The overshoot comes from the PFD. In each latch the node between the precharge pair (n1u, n1d) floats while its input is high, and the rising reset kicks it up through the gate of the device below it (mp2u, mp2d). In a scratch run at the fast corner (tspc_div2, refbuf, div4 and the PFD, with ref and fb a little apart in frequency, so every phase occurs) n1d and n1u reach 1.526 V. In a run where ref and fb keep one fixed phase they still reach 1.33 V every cycle. That edge and the restore of qbu and qbd couple back through the 3 um and 4.5 um input gates, so fb reached 1.335 V and ref, through refbuf, 1.334 V in that run.

A 4/8 um q driver with a 1/2 um predriver held fb at 1.304 V in the same run. It was not taken, because ref stays at 1.334 V and fb would get a faster edge than ref, which is what R17 set out to remove. The fix belongs in the PFD, so that n1u and n1d no longer float high when the reset rises. That would clear both inputs and the PFD's own 1.526 V at once. It has not been tried here, and note that any charge a keeper leaves on n1d must not recharge ad while fb is still high, or DN fires a second time.

# TSPC stages broke the 1.32 V device limit

The first tspc_div2 and div4 were the usual nine-transistor TSPC flip-flops with the output fed back to the data input. They divided correctly at every corner, but their floating nodes were pumped past the rails by the clock edges. At the fast corner (1.26 V, -40 C) the node between the two stacked PMOS devices of the first stage rose to 1.43 V and the precharged nodes fell to -0.3 V, so single devices saw up to 1.56 V between two terminals, and for most of a half period, not just during an edge.

We replaced both cells with static master-slave flip-flops built from transmission gates and keepers, so every node is driven at all times. The cell names and ports stayed. The remaining overshoot is ordinary Miller feedthrough on driven nodes, which depends on fan-out: a fan-out-of-one chain overshot by 100 to 120 mV at the fast corner, a fan-out-of-four chain by about 40 mV. The flip-flops therefore use minimum-size transmission gates, a clock-phase inverter of 0.15/0.3 um, storage inverters of 1/2 um and 2 fF of wire on the lightly loaded nodes, and the converter and reference buffer drivers were cut down to a fan-out near four. The div bench then reads 1.31 V at the fast corner (at fbb against ground) and 1.26 V at typical.

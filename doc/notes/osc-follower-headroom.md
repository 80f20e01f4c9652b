# Buffer follower headroom

The first vcobuf and outbuf followers had their collectors on vcc. With the tank near vcc - 0.3 V and swinging 0.25 V, each follower saw 1.54 V collector-emitter at tt, which scales to about 1.65 V at the fast corner, over the 1.6 V limit. A collector resistor (1 kOhm in vcobuf, 600 ohm in outbuf) now takes 0.3 V off, and the osc bench shows at most 1.57 V on any HBT at fast.

The bench's start-up kick did the same thing once more. An .ic of 2.25 V and 2.15 V on the tank was 0.1 V under the fast corner's tank bias and put 1.70 V across a follower in the first cycle, so the .ic now follows vcc.

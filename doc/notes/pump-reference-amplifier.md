# Pump reference amplifier

The amplifier that forces vdd - vref across XRvi first settled with its node s 66 mV above vref, so the step current was 22% low. Its 2 um PMOS loads needed 0.7 V of gate drive, which left the input pair with 40 mV across drain and source, and both input devices sat in triode. We widened the loads to 24 um and made mvi narrow and long (1.2 um by 3 um) so that its gate, which is the amplifier output, sits at the same level as the diode side. The offset is now below 1 mV at typical and about 8 mV at the slow corner.

# Pump enable transient

When the loop was closed, vctrl dropped by about 40 mV in the 20 to 40 ns after en rose at the end of the preset, before the loop could act. With en low the pump used to pull vbp to vdd and vbn to vss, so on enable the gates of the 600/3 um source and the 100/4 um sink had to charge back through the replica and the DAC master. That took tens of ns and the two did not come back at the same rate, so the output carried a large unequal current for a while. In a scratch deck with en rising at 30 ns, vctrl moved by 63 mV at tt.

The bias, the replica and both sources now run whatever en is. The switch outputs meet at a node (out), and a transmission gate joins out to vctrl while en is high and a smaller one joins it to the dump node while en is low, so with en low both currents go to the dump node and vctrl is left alone. The NMOS and PMOS halves of the output gate are both 16 um, because with a 32 um PMOS the net gate feedthrough into vctrl was about 2 mV on C2. The pump bench now has an enable run (code 20, 0.6 V, ref and fb aligned, en rising at 30 ns) and prints the change of vctrl over the next 30 ns as `enable_step_mv`.

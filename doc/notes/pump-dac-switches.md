# Pump DAC switches

With NMOS code switches, code 31 gave 266 uA instead of 310 uA. The switches pass the branch currents into dsum, which sits near 0.5 V, so their gate drive was only about 0.15 V above threshold once the body effect is counted, and the 80 uA branch dropped 0.5 V and pushed its PMOS source out of saturation. The code switches and the enable switch are now PMOS with their gates pulled to vss, and a local inverter on each code bit. Code 20 and code 31 now read 200 uA and 303 uA at typical in a DC check with vctrl held at 0.6 V.

* thermometers beside the oscillator, tied to nothing of it
* ngspice's own resistor with tc1 = 1m reads 1 V at 27 C, and the kit's npn13G2 diode follows its own tempco
Itherm 0 therm dc 1m
Rtherm therm 0 1k tc1=1m
Ivbe 0 vbe dc 100u
XQvbe vbe vbe 0 0 npn13G2 Nx=1
.save v(therm) v(vbe)

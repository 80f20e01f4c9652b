* stress known-answer top level
Xdut in vdd 0 chip
Vsup vdd 0 1.2
Vin in 0 pwl(0 0.1 2.5n 0.1 3n 1.0)

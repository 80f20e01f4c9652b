* differential tank coil, pi model
.subckt coil tankp tankn ct vss
* 450 pH differential, 1.41 ohm a half gives Q = 10 at 10 GHz
Lp tankp np 225p
Rp np ct 1.414
Ln tankn nn 225p
Rn nn ct 1.414
* oxide capacitance to substrate, ends and centre tap
Csp tankp vss 25f
Csn tankn vss 25f
Csc ct vss 10f
.ends coil

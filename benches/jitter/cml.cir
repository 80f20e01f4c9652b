* one CML stage and the stage it drives, for its own noise; the bench adds both instances

Vcc vcc 0 dc {vcc} ac 0
Vdd vdd 0 dc {vdd}
Xbias vb vcc 0 bias

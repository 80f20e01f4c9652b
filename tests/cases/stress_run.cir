stress known-answer run
.include stress_kit.spice
.include stress_design.spice
.include stress_top.cir
.tran 10p 7n 0 10p
.control
set filetype=binary
run
write stress.raw
set filetype=ascii
write stress_ascii.raw
.endc
.end

RC step for the raw reader
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.options numdgt=10
.control
set filetype=binary
tran 10p 5n 0 10p
write rc_step.raw v(out)
.endc
.end

* RC step, a small real raw file for the reader tests
V1 IN 0 pulse(0 1.8 1u 2n 2n 5u 10u)
R1 IN OUT 10k
C1 OUT 0 100p
.control
set num_threads=1
set filetype=binary
tran 50n 20u
write rc.raw v(in) v(out)
.endc
.end

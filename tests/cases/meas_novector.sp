* written by hand: a measure of a node that does not exist (log: meas_novector.log)
v1 in 0 PWL(0 0 1u 0.5)
r1 in out 1k
c1 out 0 1n
.tran 10n 2u
.meas tran vout find v(out) at=1u
.meas tran vbad find v(nonode) at=1u
.control
set num_threads=1
.endc
.end

* written by hand: an .ic on a node that does not exist, which ngspice only warns about (log: ic_nonode.log)
v1 in 0 0.5
r1 in out 1k
c1 out 0 1n
.ic v(xdut.q)=0.45
.tran 10n 1u
.meas tran vout find v(out) at=0.5u
.control
set num_threads=1
.endc
.end

* written by hand: a transient that cannot converge, a B-source current step with tight tolerances (log: timestep.log)
v1 in 0 PWL(0 0 1n 1)
r1 in a 1k
c1 a 0 1p
b1 a 0 i = v(a)>0.5 ? 1e3 : 0
.option itl4=2 reltol=1e-9 abstol=1e-20 vntol=1e-15 gmin=0
.tran 1p 5n
.meas tran va find v(a) at=4n
.control
set num_threads=1
.endc
.end

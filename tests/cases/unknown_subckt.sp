* written by hand: a call of a subcircuit that does not exist (log: unknown_subckt.log)
v1 in 0 0.5
r1 in out 1k
x1 in out nokit_cell
.tran 10n 1u
.meas tran vout find v(out) at=0.5u
.control
set num_threads=1
.endc
.end

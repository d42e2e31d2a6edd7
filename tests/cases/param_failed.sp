* written by hand: a param measure over a measure that found nothing (log: param_failed.log)
v1 in 0 PWL(0 0 1u 0.5)
r1 in out 1k
c1 out 0 1n
.tran 10n 2u
.meas tran t1 when v(in)=0.9
.meas tran t2 param='t1*2'
.control
set num_threads=1
.endc
.end

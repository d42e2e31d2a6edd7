* written by hand: a control-block echo of a measure that found nothing (log: echo_failed.log)
v1 in 0 PWL(0 0 1u 0.5)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 2u
meas tran t1 when v(in)=0.9
meas tran v1 find v(out) at=1u
echo "t1_echo = $&t1"
echo "v1_echo = $&v1"
.endc
.end

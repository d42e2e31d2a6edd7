* written by hand: ideal RC deck whose log (meas_ok.log) tests the parse of figures and of a failed measure
v1 in 0 PWL(0 0 1u 0.5 2u 0.5)
r1 in out 1k
c1 out 0 1n
.tran 10n 3u
.meas tran vout find v(out) at=2u
.meas tran tr trig v(in) val=0.1 rise=1 targ v(out) val=0.2 rise=1
.meas tran iavg avg i(v1) from=0 to=3u
.meas tran vmax max v(out) from=0 to=3u
.meas tran tcross when v(in)=v(out) rise=1 td=0.1u
.meas tran tlate trig v(in) val=0.1 rise=1 targ v(out) val=0.6 rise=1
.control
set num_threads=1
.endc
.end

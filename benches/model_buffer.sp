* model_buffer: the read buffer of one column, extracted, as the real-number model sees it (bench
* model): the column and its state as in benches/model_column.sp (word 5 stores 0 against 15 ones,
* WL5 and every WLN at vdd, precharge and write driver off, dout on 20 fF), with the column's BL net
* driven by vbl, a ramp from vdd to 0 over bl_fall: the rate at which the read current discharges the
* BL capacitance, from benches/model_column.sp (una/ sets bl_fall = vdd c_bl / i_read for the point).
* Printed: t_buf_ns, the read buffer's delay from BL at its trip point v_trip to dout at vdd/2
* (v_trip from benches/model_column.sp, set by una/ as .param v_trip).
.param bl_fall=100n
.param v_trip=0.3
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
vpre pre_b 0 {vdd}
vwph wph 0 0
vwphb wph_b 0 {vdd}
vgen gen_en 0 0
vdin din 0 0
vhdb hd_bias 0 0
vhdg hd_gate 0 0
vwl5 wl5 0 {vdd}
vwloff wloff 0 0
vwln wln 0 {vdd}
xcol wloff wloff wloff wloff wloff wl5 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wln wln wln wln wln wln wln wln wln wln wln wln wln wln wln wln
+ pre_b wph wph_b gen_en din dout hd_bias hd_gate vdd 0 una_column
cdout dout 0 20f
vbl xcol.bl 0 pwl(0 {vdd} 0.5u {vdd} {0.5u + bl_fall} 0 {1.5u + bl_fall} 0)
* Start state for the first sweep point (BL = 0): word 5 stores 0, the others 1.
.nodeset v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)={vdd} v(xcol.qb2)=0
.nodeset v(xcol.q3)={vdd} v(xcol.qb3)=0 v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb5)={vdd}
.nodeset v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)={vdd} v(xcol.qb7)=0 v(xcol.q8)={vdd} v(xcol.qb8)=0
.nodeset v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)={vdd} v(xcol.qb11)=0
.nodeset v(xcol.q12)={vdd} v(xcol.qb12)=0 v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0
.nodeset v(xcol.q15)={vdd} v(xcol.qb15)=0
.tran 2n {1.5u + bl_fall}
.meas tran t_trip when v(xcol.bl)={v_trip} fall=1
.meas tran t_dout when v(dout)={vdd/2} fall=1
.meas tran t_buf_ns param={(t_dout - t_trip) * 1e9}

* model_predec: una_predec as the real-number model sees it (bench model): the predecoder's clk-to-WL
* delay in a read and in a write, and the word-line levels of the write phase.
* Loads: row 5, the row that switches, carries 16 real una_bitcell (one a column); pre_b carries the
* 16 columns' una_colpre, and wph, wph_b and gen_en the 16 columns' una_wdrv, each column's BL on its
* cell, precharge and write driver, with 30 fF more for the 15 other cells' TG junctions and the wire
* (the extracted column's BL is about 35 fF). Each of these lines also carries, a column, what the
* drawn column's wiring adds to the schematic's load (c_*_x: the extracted column's capacitance on
* the line less the leaf schematics', both measured by benches/model_column.sp at the point; the WL
* of the extracted column is about twice the schematic cell's). The 15 rows that stay off carry 16
* extracted columns' WL and WLN capacitance each (c_wl_row, c_wln_row, also from model_column.sp);
* in these cycles they do not move, so their load sets only what the boost rails see. The tiling's
* wire estimates (spice/una_sram.spice) are added as there. The generator is not simulated: hd_bias
* at 90 mV, hd_gate on vss. una/ sets every c_* parameter at the point; the defaults here are placeholders.
* Stimulus as the access bench's: 200 kHz (clk low 2.5 us = precharge, high 2.5 us = access), 50 ns
* edges, each pin from its source through 100 kohm; wr_en and din change 1.25 us after clk falls.
* c1 (clk high 2.5..5 us): read row 5 (a3..a0 = 0101). c2 (7.5..10 us): write 1 to every column of
* row 5 over stored zeros.
* The cell's read current follows its WL exponentially in subthreshold, so a WL at 50% opens little,
* and at the fast corners the read is over before the WL has reached vdd. t_read_charge_ns is the time
* from clk 50% at which column 0's cell (its BL held at vdd by vblh) has drawn q_read_target, the
* charge that the read must take from BL: c_bl (vdd - v_trip), scaled by i_net(vdd) / i_read for the
* fight that grows as BL falls (all from benches/model_column.sp, set by una/). The charge is
* integrated from 2.5 us on qcell (1 fF, so v(qcell) is the charge in fC); before that, BL is held and
* precharged, and only the write driver's and the cells' leakage flows. una/ takes the WL's effective
* opening as T_WL = t_read_charge - c_bl (vdd - v_trip) / i_read: the delay of the read's charge
* against a WL stepped to vdd at that time. (A current read from a voltage source at one instant
* carries the trapezoidal rule's ringing, 25% at tt 70 C 0.45 V; the integral does not.)
* Printed: t_read_charge_ns, t_wl_read_ns and t_wl_write_ns (clk 50% to WL5 50%, rising), t_wl_rise_read_ns (WL5 10% to
* 90% of vdd in the read), wl_write_v and wln_write_v (WL5's highest and WLN5's lowest level in the
* write: the boost), t_flip_ns (WL5 50% to column 1's written cell's Q and QB crossing in the write: the
* cell on its column's write driver and assist rails, hd_bias at 90 mV).
.param q_read_target=5f
.param c_wl_x=3.1f
.param c_wln_x=3.6f
.param c_pre_x=2.8f
.param c_wph_x=5.9f
.param c_wphb_x=2.9f
.param c_gen_x=7.4f
.param c_wl_row=86f
.param c_wln_row=89f
vvdd vdd 0 {vdd}
vhdb hd_bias 0 0.09
vhdg hd_gate 0 0
vclk clks 0 pwl(0 0 2.5u 0 2.55u {vdd} 5u {vdd} 5.05u 0 7.5u 0 7.55u {vdd} 10u {vdd} 10.05u 0)
rclk clks clk 100k
vwr wrs 0 pwl(0 0 6.25u 0 6.3u {vdd})
rwr wrs wr_en 100k
va1 a1s 0 0
ra1 a1s a1 100k
va3 a3s 0 0
ra3 a3s a3 100k
va0 a0s 0 {vdd}
ra0 a0s a0 100k
va2 a2s 0 {vdd}
ra2 a2s a2 100k
vdin dins 0 pwl(0 0 6.25u 0 6.3u {vdd})
xdut clk wr_en a0 a1 a2 a3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en gen_en_b vdd 0 una_predec
* The read cell's charge: v(qcell) = the charge in fC drawn through vblh from 2.5 us on.
bq 0 qcell i={time > 2.5u ? -i(vblh) : 0}
cq qcell 0 1f
* Row 5 and the 16 columns' periphery.
rdin0 dins din0 100k
xcell0 bl0 wl5 wln5 q0 qb0 vg0 vdd 0 una_bitcell
xpre0 bl0 pre_b dout0 vdd 0 una_colpre
xwdrv0 din0 wph wph_b gen_en bl0 vg0 hd_bias hd_gate vdd 0 una_wdrv
* Column 0's BL is held at vdd by vblh (a bench source), so that the read current of its cell is
* measured as the WL opens (t_wl_eff below); in the write it drives BL to vdd as din = 1 does.
vblh bl0 0 {vdd}
cdout0 dout0 0 20f
cwlx0 wl5 0 {c_wl_x}
cwlnx0 wln5 0 {c_wln_x}
cprex0 pre_b 0 {c_pre_x}
cwphx0 wph 0 {c_wph_x}
cwphbx0 wph_b 0 {c_wphb_x}
cgenx0 gen_en 0 {c_gen_x}
rdin1 dins din1 100k
xcell1 bl1 wl5 wln5 q1 qb1 vg1 vdd 0 una_bitcell
xpre1 bl1 pre_b dout1 vdd 0 una_colpre
xwdrv1 din1 wph wph_b gen_en bl1 vg1 hd_bias hd_gate vdd 0 una_wdrv
cbl1 bl1 0 30f
cdout1 dout1 0 20f
cwlx1 wl5 0 {c_wl_x}
cwlnx1 wln5 0 {c_wln_x}
cprex1 pre_b 0 {c_pre_x}
cwphx1 wph 0 {c_wph_x}
cwphbx1 wph_b 0 {c_wphb_x}
cgenx1 gen_en 0 {c_gen_x}
rdin2 dins din2 100k
xcell2 bl2 wl5 wln5 q2 qb2 vg2 vdd 0 una_bitcell
xpre2 bl2 pre_b dout2 vdd 0 una_colpre
xwdrv2 din2 wph wph_b gen_en bl2 vg2 hd_bias hd_gate vdd 0 una_wdrv
cbl2 bl2 0 30f
cdout2 dout2 0 20f
cwlx2 wl5 0 {c_wl_x}
cwlnx2 wln5 0 {c_wln_x}
cprex2 pre_b 0 {c_pre_x}
cwphx2 wph 0 {c_wph_x}
cwphbx2 wph_b 0 {c_wphb_x}
cgenx2 gen_en 0 {c_gen_x}
rdin3 dins din3 100k
xcell3 bl3 wl5 wln5 q3 qb3 vg3 vdd 0 una_bitcell
xpre3 bl3 pre_b dout3 vdd 0 una_colpre
xwdrv3 din3 wph wph_b gen_en bl3 vg3 hd_bias hd_gate vdd 0 una_wdrv
cbl3 bl3 0 30f
cdout3 dout3 0 20f
cwlx3 wl5 0 {c_wl_x}
cwlnx3 wln5 0 {c_wln_x}
cprex3 pre_b 0 {c_pre_x}
cwphx3 wph 0 {c_wph_x}
cwphbx3 wph_b 0 {c_wphb_x}
cgenx3 gen_en 0 {c_gen_x}
rdin4 dins din4 100k
xcell4 bl4 wl5 wln5 q4 qb4 vg4 vdd 0 una_bitcell
xpre4 bl4 pre_b dout4 vdd 0 una_colpre
xwdrv4 din4 wph wph_b gen_en bl4 vg4 hd_bias hd_gate vdd 0 una_wdrv
cbl4 bl4 0 30f
cdout4 dout4 0 20f
cwlx4 wl5 0 {c_wl_x}
cwlnx4 wln5 0 {c_wln_x}
cprex4 pre_b 0 {c_pre_x}
cwphx4 wph 0 {c_wph_x}
cwphbx4 wph_b 0 {c_wphb_x}
cgenx4 gen_en 0 {c_gen_x}
rdin5 dins din5 100k
xcell5 bl5 wl5 wln5 q5 qb5 vg5 vdd 0 una_bitcell
xpre5 bl5 pre_b dout5 vdd 0 una_colpre
xwdrv5 din5 wph wph_b gen_en bl5 vg5 hd_bias hd_gate vdd 0 una_wdrv
cbl5 bl5 0 30f
cdout5 dout5 0 20f
cwlx5 wl5 0 {c_wl_x}
cwlnx5 wln5 0 {c_wln_x}
cprex5 pre_b 0 {c_pre_x}
cwphx5 wph 0 {c_wph_x}
cwphbx5 wph_b 0 {c_wphb_x}
cgenx5 gen_en 0 {c_gen_x}
rdin6 dins din6 100k
xcell6 bl6 wl5 wln5 q6 qb6 vg6 vdd 0 una_bitcell
xpre6 bl6 pre_b dout6 vdd 0 una_colpre
xwdrv6 din6 wph wph_b gen_en bl6 vg6 hd_bias hd_gate vdd 0 una_wdrv
cbl6 bl6 0 30f
cdout6 dout6 0 20f
cwlx6 wl5 0 {c_wl_x}
cwlnx6 wln5 0 {c_wln_x}
cprex6 pre_b 0 {c_pre_x}
cwphx6 wph 0 {c_wph_x}
cwphbx6 wph_b 0 {c_wphb_x}
cgenx6 gen_en 0 {c_gen_x}
rdin7 dins din7 100k
xcell7 bl7 wl5 wln5 q7 qb7 vg7 vdd 0 una_bitcell
xpre7 bl7 pre_b dout7 vdd 0 una_colpre
xwdrv7 din7 wph wph_b gen_en bl7 vg7 hd_bias hd_gate vdd 0 una_wdrv
cbl7 bl7 0 30f
cdout7 dout7 0 20f
cwlx7 wl5 0 {c_wl_x}
cwlnx7 wln5 0 {c_wln_x}
cprex7 pre_b 0 {c_pre_x}
cwphx7 wph 0 {c_wph_x}
cwphbx7 wph_b 0 {c_wphb_x}
cgenx7 gen_en 0 {c_gen_x}
rdin8 dins din8 100k
xcell8 bl8 wl5 wln5 q8 qb8 vg8 vdd 0 una_bitcell
xpre8 bl8 pre_b dout8 vdd 0 una_colpre
xwdrv8 din8 wph wph_b gen_en bl8 vg8 hd_bias hd_gate vdd 0 una_wdrv
cbl8 bl8 0 30f
cdout8 dout8 0 20f
cwlx8 wl5 0 {c_wl_x}
cwlnx8 wln5 0 {c_wln_x}
cprex8 pre_b 0 {c_pre_x}
cwphx8 wph 0 {c_wph_x}
cwphbx8 wph_b 0 {c_wphb_x}
cgenx8 gen_en 0 {c_gen_x}
rdin9 dins din9 100k
xcell9 bl9 wl5 wln5 q9 qb9 vg9 vdd 0 una_bitcell
xpre9 bl9 pre_b dout9 vdd 0 una_colpre
xwdrv9 din9 wph wph_b gen_en bl9 vg9 hd_bias hd_gate vdd 0 una_wdrv
cbl9 bl9 0 30f
cdout9 dout9 0 20f
cwlx9 wl5 0 {c_wl_x}
cwlnx9 wln5 0 {c_wln_x}
cprex9 pre_b 0 {c_pre_x}
cwphx9 wph 0 {c_wph_x}
cwphbx9 wph_b 0 {c_wphb_x}
cgenx9 gen_en 0 {c_gen_x}
rdin10 dins din10 100k
xcell10 bl10 wl5 wln5 q10 qb10 vg10 vdd 0 una_bitcell
xpre10 bl10 pre_b dout10 vdd 0 una_colpre
xwdrv10 din10 wph wph_b gen_en bl10 vg10 hd_bias hd_gate vdd 0 una_wdrv
cbl10 bl10 0 30f
cdout10 dout10 0 20f
cwlx10 wl5 0 {c_wl_x}
cwlnx10 wln5 0 {c_wln_x}
cprex10 pre_b 0 {c_pre_x}
cwphx10 wph 0 {c_wph_x}
cwphbx10 wph_b 0 {c_wphb_x}
cgenx10 gen_en 0 {c_gen_x}
rdin11 dins din11 100k
xcell11 bl11 wl5 wln5 q11 qb11 vg11 vdd 0 una_bitcell
xpre11 bl11 pre_b dout11 vdd 0 una_colpre
xwdrv11 din11 wph wph_b gen_en bl11 vg11 hd_bias hd_gate vdd 0 una_wdrv
cbl11 bl11 0 30f
cdout11 dout11 0 20f
cwlx11 wl5 0 {c_wl_x}
cwlnx11 wln5 0 {c_wln_x}
cprex11 pre_b 0 {c_pre_x}
cwphx11 wph 0 {c_wph_x}
cwphbx11 wph_b 0 {c_wphb_x}
cgenx11 gen_en 0 {c_gen_x}
rdin12 dins din12 100k
xcell12 bl12 wl5 wln5 q12 qb12 vg12 vdd 0 una_bitcell
xpre12 bl12 pre_b dout12 vdd 0 una_colpre
xwdrv12 din12 wph wph_b gen_en bl12 vg12 hd_bias hd_gate vdd 0 una_wdrv
cbl12 bl12 0 30f
cdout12 dout12 0 20f
cwlx12 wl5 0 {c_wl_x}
cwlnx12 wln5 0 {c_wln_x}
cprex12 pre_b 0 {c_pre_x}
cwphx12 wph 0 {c_wph_x}
cwphbx12 wph_b 0 {c_wphb_x}
cgenx12 gen_en 0 {c_gen_x}
rdin13 dins din13 100k
xcell13 bl13 wl5 wln5 q13 qb13 vg13 vdd 0 una_bitcell
xpre13 bl13 pre_b dout13 vdd 0 una_colpre
xwdrv13 din13 wph wph_b gen_en bl13 vg13 hd_bias hd_gate vdd 0 una_wdrv
cbl13 bl13 0 30f
cdout13 dout13 0 20f
cwlx13 wl5 0 {c_wl_x}
cwlnx13 wln5 0 {c_wln_x}
cprex13 pre_b 0 {c_pre_x}
cwphx13 wph 0 {c_wph_x}
cwphbx13 wph_b 0 {c_wphb_x}
cgenx13 gen_en 0 {c_gen_x}
rdin14 dins din14 100k
xcell14 bl14 wl5 wln5 q14 qb14 vg14 vdd 0 una_bitcell
xpre14 bl14 pre_b dout14 vdd 0 una_colpre
xwdrv14 din14 wph wph_b gen_en bl14 vg14 hd_bias hd_gate vdd 0 una_wdrv
cbl14 bl14 0 30f
cdout14 dout14 0 20f
cwlx14 wl5 0 {c_wl_x}
cwlnx14 wln5 0 {c_wln_x}
cprex14 pre_b 0 {c_pre_x}
cwphx14 wph 0 {c_wph_x}
cwphbx14 wph_b 0 {c_wphb_x}
cgenx14 gen_en 0 {c_gen_x}
rdin15 dins din15 100k
xcell15 bl15 wl5 wln5 q15 qb15 vg15 vdd 0 una_bitcell
xpre15 bl15 pre_b dout15 vdd 0 una_colpre
xwdrv15 din15 wph wph_b gen_en bl15 vg15 hd_bias hd_gate vdd 0 una_wdrv
cbl15 bl15 0 30f
cdout15 dout15 0 20f
cwlx15 wl5 0 {c_wl_x}
cwlnx15 wln5 0 {c_wln_x}
cprex15 pre_b 0 {c_pre_x}
cwphx15 wph 0 {c_wph_x}
cwphbx15 wph_b 0 {c_wphb_x}
cgenx15 gen_en 0 {c_gen_x}
* Row 5's tiling wires; the other rows' 16 extracted columns and tiling wires.
cwl5 wl5 0 8f
cwln5 wln5 0 8f
cwl0 wl0 0 {c_wl_row + 8f}
cwln0 wln0 0 {c_wln_row + 8f}
cwl1 wl1 0 {c_wl_row + 8f}
cwln1 wln1 0 {c_wln_row + 8f}
cwl2 wl2 0 {c_wl_row + 8f}
cwln2 wln2 0 {c_wln_row + 8f}
cwl3 wl3 0 {c_wl_row + 8f}
cwln3 wln3 0 {c_wln_row + 8f}
cwl4 wl4 0 {c_wl_row + 8f}
cwln4 wln4 0 {c_wln_row + 8f}
cwl6 wl6 0 {c_wl_row + 8f}
cwln6 wln6 0 {c_wln_row + 8f}
cwl7 wl7 0 {c_wl_row + 8f}
cwln7 wln7 0 {c_wln_row + 8f}
cwl8 wl8 0 {c_wl_row + 8f}
cwln8 wln8 0 {c_wln_row + 8f}
cwl9 wl9 0 {c_wl_row + 8f}
cwln9 wln9 0 {c_wln_row + 8f}
cwl10 wl10 0 {c_wl_row + 8f}
cwln10 wln10 0 {c_wln_row + 8f}
cwl11 wl11 0 {c_wl_row + 8f}
cwln11 wln11 0 {c_wln_row + 8f}
cwl12 wl12 0 {c_wl_row + 8f}
cwln12 wln12 0 {c_wln_row + 8f}
cwl13 wl13 0 {c_wl_row + 8f}
cwln13 wln13 0 {c_wln_row + 8f}
cwl14 wl14 0 {c_wl_row + 8f}
cwln14 wln14 0 {c_wln_row + 8f}
cwl15 wl15 0 {c_wl_row + 8f}
cwln15 wln15 0 {c_wln_row + 8f}
* Control lines across the array, and the generator's enable input.
cpre pre_b 0 10f
cwph wph 0 10f
cwphb wph_b 0 10f
cgen gen_en 0 20f
cgenb gen_en_b 0 20f
* Start state: row 5 stores zeros.
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)=0 v(qb1)={vdd}
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)=0 v(qb3)={vdd}
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)=0 v(qb5)={vdd}
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)=0 v(qb7)={vdd}
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)=0 v(qb9)={vdd}
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)=0 v(qb11)={vdd}
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)=0 v(qb13)={vdd}
.ic v(q14)=0 v(qb14)={vdd}
.ic v(q15)=0 v(qb15)={vdd}
.tran 10n 11u
.meas tran t_wl_read trig v(clk) val={vdd/2} rise=1 targ v(wl5) val={vdd/2} rise=1
.meas tran t_wl_write trig v(clk) val={vdd/2} rise=2 targ v(wl5) val={vdd/2} rise=2
.meas tran t_wl10 when v(wl5)={0.1*vdd} rise=1
.meas tran t_wl90 when v(wl5)={0.9*vdd} rise=1
.meas tran wl_write_v max v(wl5) from=7.5u to=10u
.meas tran wln_write_v min v(wln5) from=7.5u to=10u
.meas tran t_wl_read_ns param={t_wl_read * 1e9}
.meas tran t_wl_write_ns param={t_wl_write * 1e9}
.meas tran t_wl_rise_read_ns param={(t_wl90 - t_wl10) * 1e9}
.meas tran t_clk1 when v(clk)={vdd/2} rise=1
.meas tran t_q when v(qcell)={q_read_target / 1f} rise=1
.meas tran t_read_charge_ns param={(t_q - t_clk1) * 1e9}
.meas tran t_wlw50 when v(wl5)={vdd/2} rise=2
.meas tran t_cross when v(q1)=v(qb1) rise=1 td=7.5u
.meas tran t_flip_ns param={(t_cross - t_wlw50) * 1e9}

* predec: una_predec on the whole array - clk-to-WL delay, write-phase overdrive of WL and WLN,
* unselected rows, sequencing and standby current.
* Plain deck: signoff supplies the models, .temp, .param vdd and the leaf cells; una_column (16
* una_bitcell, una_colpre, una_wdrv) is the tiling of the array, included here. Every WL, WLN, pre_b,
* wph and wph_b carries what the array puts on it: 16 columns of real cells, precharge and write
* drivers (gen_en also switches every column's assist rails), plus wire estimates (8 fF a WL or WLN,
* 10 fF on pre_b, wph and wph_b); gen_en and gen_en_b each drive 20 fF more, the generator's enable
* input and wire. The generator is not simulated: hd_bias is held at 90 mV. una_predec has its own
* supply (vddp), so the standby figure is the block's.
* Stimulus: 200 kHz (clk low = precharge 2.5 us, high = access 2.5 us), 50 ns edges through
* 100 kohm; wr_en, a0..a3 and din change 1.25 us after clk falls. Cycles (clk rises at 2.5, 7.5,
* 12.5, 17.5 us): c1 read row 5, c2 write row 10 with din all ones (the most load on wph_b: every
* column hangs its BL pull-up gate on it) over zeros, c3 write row 5 with din all zeros (the least)
* over ones, c4 read row 10; every address bit flips at each change. Then the clock stops low with
* wr_en low: standby, taken over the late window 35..40 us.
* Every edge is looked for in its own phase of its own cycle (per-cycle windows): an edge that is not
* found fails its measure; the figures that use it are then printed as 'failed', an ERROR line names
* the cycle, and the deck exits 1.
* The whole deck is written here (nothing in it is generated); signoff runs it as it is:
* signoff sim signoff/una_sram.toml predec --corner ss.
.include ../spice/una_column.spice

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
* The generator's outputs: hd_bias held at 90 mV, its reference gate hd_gate on vss (the columns' rail
* chargers off; the tap alone takes virgnd to hd_bias).
vhdb hd_bias 0 0.09
vhdg hd_gate 0 0
* clk: low 0..2.5 us, four cycles, low from 20 us on.
vclk clks 0 pwl(0 0 2.5u 0 2.55u {vdd} 5u {vdd} 5.05u 0 7.5u 0 7.55u {vdd} 10u {vdd} 10.05u 0
+ 12.5u 0 12.55u {vdd} 15u {vdd} 15.05u 0 17.5u 0 17.55u {vdd} 20u {vdd} 20.05u 0)
rclk clks clk 100k
* wr_en: 0 in c1, 1 in c2 and c3, 0 in c4.
vwr wrs 0 pwl(0 0 6.25u 0 6.3u {vdd} 16.25u {vdd} 16.3u 0)
rwr wrs wr_en 100k
* Address: row 5 (a3..a0 = 0101), row 10 (1010), row 5, row 10.
va0 a0s 0 pwl(0 {vdd} 6.25u {vdd} 6.3u 0 11.25u 0 11.3u {vdd} 16.25u {vdd} 16.3u 0)
va1 a1s 0 pwl(0 0 6.25u 0 6.3u {vdd} 11.25u {vdd} 11.3u 0 16.25u 0 16.3u {vdd})
va2 a2s 0 pwl(0 {vdd} 6.25u {vdd} 6.3u 0 11.25u 0 11.3u {vdd} 16.25u {vdd} 16.3u 0)
va3 a3s 0 pwl(0 0 6.25u 0 6.3u {vdd} 11.25u {vdd} 11.3u 0 16.25u 0 16.3u {vdd})
ra0 a0s a0 100k
ra1 a1s a1 100k
ra2 a2s a2 100k
ra3 a3s a3 100k
* din of every column: 0 in c1, all ones in c2, all zeros in c3 and after.
vdin dins 0 pwl(0 0 6.25u 0 6.3u {vdd} 11.25u {vdd} 11.3u 0)
rdin0 dins din0 100k
rdin1 dins din1 100k
rdin2 dins din2 100k
rdin3 dins din3 100k
rdin4 dins din4 100k
rdin5 dins din5 100k
rdin6 dins din6 100k
rdin7 dins din7 100k
rdin8 dins din8 100k
rdin9 dins din9 100k
rdin10 dins din10 100k
rdin11 dins din11 100k
rdin12 dins din12 100k
rdin13 dins din13 100k
rdin14 dins din14 100k
rdin15 dins din15 100k
xdut clk wr_en a0 a1 a2 a3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en gen_en_b vddp vss una_predec
* The array: 16 columns.
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din0 dout0 hd_bias hd_gate vdd vss una_column
cdout0 dout0 vss 20f
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din1 dout1 hd_bias hd_gate vdd vss una_column
cdout1 dout1 vss 20f
xc2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din2 dout2 hd_bias hd_gate vdd vss una_column
cdout2 dout2 vss 20f
xc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din3 dout3 hd_bias hd_gate vdd vss una_column
cdout3 dout3 vss 20f
xc4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din4 dout4 hd_bias hd_gate vdd vss una_column
cdout4 dout4 vss 20f
xc5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din5 dout5 hd_bias hd_gate vdd vss una_column
cdout5 dout5 vss 20f
xc6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din6 dout6 hd_bias hd_gate vdd vss una_column
cdout6 dout6 vss 20f
xc7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din7 dout7 hd_bias hd_gate vdd vss una_column
cdout7 dout7 vss 20f
xc8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din8 dout8 hd_bias hd_gate vdd vss una_column
cdout8 dout8 vss 20f
xc9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din9 dout9 hd_bias hd_gate vdd vss una_column
cdout9 dout9 vss 20f
xc10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din10 dout10 hd_bias hd_gate vdd vss una_column
cdout10 dout10 vss 20f
xc11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din11 dout11 hd_bias hd_gate vdd vss una_column
cdout11 dout11 vss 20f
xc12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din12 dout12 hd_bias hd_gate vdd vss una_column
cdout12 dout12 vss 20f
xc13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din13 dout13 hd_bias hd_gate vdd vss una_column
cdout13 dout13 vss 20f
xc14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din14 dout14 hd_bias hd_gate vdd vss una_column
cdout14 dout14 vss 20f
xc15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en din15 dout15 hd_bias hd_gate vdd vss una_column
cdout15 dout15 vss 20f
* Wire estimates.
cwl0 wl0 vss 8f
cwln0 wln0 vss 8f
cwl1 wl1 vss 8f
cwln1 wln1 vss 8f
cwl2 wl2 vss 8f
cwln2 wln2 vss 8f
cwl3 wl3 vss 8f
cwln3 wln3 vss 8f
cwl4 wl4 vss 8f
cwln4 wln4 vss 8f
cwl5 wl5 vss 8f
cwln5 wln5 vss 8f
cwl6 wl6 vss 8f
cwln6 wln6 vss 8f
cwl7 wl7 vss 8f
cwln7 wln7 vss 8f
cwl8 wl8 vss 8f
cwln8 wln8 vss 8f
cwl9 wl9 vss 8f
cwln9 wln9 vss 8f
cwl10 wl10 vss 8f
cwln10 wln10 vss 8f
cwl11 wl11 vss 8f
cwln11 wln11 vss 8f
cwl12 wl12 vss 8f
cwln12 wln12 vss 8f
cwl13 wl13 vss 8f
cwln13 wln13 vss 8f
cwl14 wl14 vss 8f
cwln14 wln14 vss 8f
cwl15 wl15 vss 8f
cwln15 wln15 vss 8f
cpre pre_b vss 10f
cwph wph vss 10f
cwphb wph_b vss 10f
* The generator's enable input.
cgen gen_en vss 20f
cgenb gen_en_b vss 20f
* Start state [R8]: row 10 stores zeros (c2 writes ones over them), row 5 stores ones (read in c1,
* overwritten with zeros in c3), the other rows a checkerboard.
.ic v(xc0.q0)=0 v(xc0.qb0)={vdd}
.ic v(xc1.q0)={vdd} v(xc1.qb0)=0
.ic v(xc2.q0)=0 v(xc2.qb0)={vdd}
.ic v(xc3.q0)={vdd} v(xc3.qb0)=0
.ic v(xc4.q0)=0 v(xc4.qb0)={vdd}
.ic v(xc5.q0)={vdd} v(xc5.qb0)=0
.ic v(xc6.q0)=0 v(xc6.qb0)={vdd}
.ic v(xc7.q0)={vdd} v(xc7.qb0)=0
.ic v(xc8.q0)=0 v(xc8.qb0)={vdd}
.ic v(xc9.q0)={vdd} v(xc9.qb0)=0
.ic v(xc10.q0)=0 v(xc10.qb0)={vdd}
.ic v(xc11.q0)={vdd} v(xc11.qb0)=0
.ic v(xc12.q0)=0 v(xc12.qb0)={vdd}
.ic v(xc13.q0)={vdd} v(xc13.qb0)=0
.ic v(xc14.q0)=0 v(xc14.qb0)={vdd}
.ic v(xc15.q0)={vdd} v(xc15.qb0)=0
.ic v(xc0.q1)={vdd} v(xc0.qb1)=0
.ic v(xc1.q1)=0 v(xc1.qb1)={vdd}
.ic v(xc2.q1)={vdd} v(xc2.qb1)=0
.ic v(xc3.q1)=0 v(xc3.qb1)={vdd}
.ic v(xc4.q1)={vdd} v(xc4.qb1)=0
.ic v(xc5.q1)=0 v(xc5.qb1)={vdd}
.ic v(xc6.q1)={vdd} v(xc6.qb1)=0
.ic v(xc7.q1)=0 v(xc7.qb1)={vdd}
.ic v(xc8.q1)={vdd} v(xc8.qb1)=0
.ic v(xc9.q1)=0 v(xc9.qb1)={vdd}
.ic v(xc10.q1)={vdd} v(xc10.qb1)=0
.ic v(xc11.q1)=0 v(xc11.qb1)={vdd}
.ic v(xc12.q1)={vdd} v(xc12.qb1)=0
.ic v(xc13.q1)=0 v(xc13.qb1)={vdd}
.ic v(xc14.q1)={vdd} v(xc14.qb1)=0
.ic v(xc15.q1)=0 v(xc15.qb1)={vdd}
.ic v(xc0.q2)=0 v(xc0.qb2)={vdd}
.ic v(xc1.q2)={vdd} v(xc1.qb2)=0
.ic v(xc2.q2)=0 v(xc2.qb2)={vdd}
.ic v(xc3.q2)={vdd} v(xc3.qb2)=0
.ic v(xc4.q2)=0 v(xc4.qb2)={vdd}
.ic v(xc5.q2)={vdd} v(xc5.qb2)=0
.ic v(xc6.q2)=0 v(xc6.qb2)={vdd}
.ic v(xc7.q2)={vdd} v(xc7.qb2)=0
.ic v(xc8.q2)=0 v(xc8.qb2)={vdd}
.ic v(xc9.q2)={vdd} v(xc9.qb2)=0
.ic v(xc10.q2)=0 v(xc10.qb2)={vdd}
.ic v(xc11.q2)={vdd} v(xc11.qb2)=0
.ic v(xc12.q2)=0 v(xc12.qb2)={vdd}
.ic v(xc13.q2)={vdd} v(xc13.qb2)=0
.ic v(xc14.q2)=0 v(xc14.qb2)={vdd}
.ic v(xc15.q2)={vdd} v(xc15.qb2)=0
.ic v(xc0.q3)={vdd} v(xc0.qb3)=0
.ic v(xc1.q3)=0 v(xc1.qb3)={vdd}
.ic v(xc2.q3)={vdd} v(xc2.qb3)=0
.ic v(xc3.q3)=0 v(xc3.qb3)={vdd}
.ic v(xc4.q3)={vdd} v(xc4.qb3)=0
.ic v(xc5.q3)=0 v(xc5.qb3)={vdd}
.ic v(xc6.q3)={vdd} v(xc6.qb3)=0
.ic v(xc7.q3)=0 v(xc7.qb3)={vdd}
.ic v(xc8.q3)={vdd} v(xc8.qb3)=0
.ic v(xc9.q3)=0 v(xc9.qb3)={vdd}
.ic v(xc10.q3)={vdd} v(xc10.qb3)=0
.ic v(xc11.q3)=0 v(xc11.qb3)={vdd}
.ic v(xc12.q3)={vdd} v(xc12.qb3)=0
.ic v(xc13.q3)=0 v(xc13.qb3)={vdd}
.ic v(xc14.q3)={vdd} v(xc14.qb3)=0
.ic v(xc15.q3)=0 v(xc15.qb3)={vdd}
.ic v(xc0.q4)=0 v(xc0.qb4)={vdd}
.ic v(xc1.q4)={vdd} v(xc1.qb4)=0
.ic v(xc2.q4)=0 v(xc2.qb4)={vdd}
.ic v(xc3.q4)={vdd} v(xc3.qb4)=0
.ic v(xc4.q4)=0 v(xc4.qb4)={vdd}
.ic v(xc5.q4)={vdd} v(xc5.qb4)=0
.ic v(xc6.q4)=0 v(xc6.qb4)={vdd}
.ic v(xc7.q4)={vdd} v(xc7.qb4)=0
.ic v(xc8.q4)=0 v(xc8.qb4)={vdd}
.ic v(xc9.q4)={vdd} v(xc9.qb4)=0
.ic v(xc10.q4)=0 v(xc10.qb4)={vdd}
.ic v(xc11.q4)={vdd} v(xc11.qb4)=0
.ic v(xc12.q4)=0 v(xc12.qb4)={vdd}
.ic v(xc13.q4)={vdd} v(xc13.qb4)=0
.ic v(xc14.q4)=0 v(xc14.qb4)={vdd}
.ic v(xc15.q4)={vdd} v(xc15.qb4)=0
.ic v(xc0.q5)={vdd} v(xc0.qb5)=0
.ic v(xc1.q5)={vdd} v(xc1.qb5)=0
.ic v(xc2.q5)={vdd} v(xc2.qb5)=0
.ic v(xc3.q5)={vdd} v(xc3.qb5)=0
.ic v(xc4.q5)={vdd} v(xc4.qb5)=0
.ic v(xc5.q5)={vdd} v(xc5.qb5)=0
.ic v(xc6.q5)={vdd} v(xc6.qb5)=0
.ic v(xc7.q5)={vdd} v(xc7.qb5)=0
.ic v(xc8.q5)={vdd} v(xc8.qb5)=0
.ic v(xc9.q5)={vdd} v(xc9.qb5)=0
.ic v(xc10.q5)={vdd} v(xc10.qb5)=0
.ic v(xc11.q5)={vdd} v(xc11.qb5)=0
.ic v(xc12.q5)={vdd} v(xc12.qb5)=0
.ic v(xc13.q5)={vdd} v(xc13.qb5)=0
.ic v(xc14.q5)={vdd} v(xc14.qb5)=0
.ic v(xc15.q5)={vdd} v(xc15.qb5)=0
.ic v(xc0.q6)=0 v(xc0.qb6)={vdd}
.ic v(xc1.q6)={vdd} v(xc1.qb6)=0
.ic v(xc2.q6)=0 v(xc2.qb6)={vdd}
.ic v(xc3.q6)={vdd} v(xc3.qb6)=0
.ic v(xc4.q6)=0 v(xc4.qb6)={vdd}
.ic v(xc5.q6)={vdd} v(xc5.qb6)=0
.ic v(xc6.q6)=0 v(xc6.qb6)={vdd}
.ic v(xc7.q6)={vdd} v(xc7.qb6)=0
.ic v(xc8.q6)=0 v(xc8.qb6)={vdd}
.ic v(xc9.q6)={vdd} v(xc9.qb6)=0
.ic v(xc10.q6)=0 v(xc10.qb6)={vdd}
.ic v(xc11.q6)={vdd} v(xc11.qb6)=0
.ic v(xc12.q6)=0 v(xc12.qb6)={vdd}
.ic v(xc13.q6)={vdd} v(xc13.qb6)=0
.ic v(xc14.q6)=0 v(xc14.qb6)={vdd}
.ic v(xc15.q6)={vdd} v(xc15.qb6)=0
.ic v(xc0.q7)={vdd} v(xc0.qb7)=0
.ic v(xc1.q7)=0 v(xc1.qb7)={vdd}
.ic v(xc2.q7)={vdd} v(xc2.qb7)=0
.ic v(xc3.q7)=0 v(xc3.qb7)={vdd}
.ic v(xc4.q7)={vdd} v(xc4.qb7)=0
.ic v(xc5.q7)=0 v(xc5.qb7)={vdd}
.ic v(xc6.q7)={vdd} v(xc6.qb7)=0
.ic v(xc7.q7)=0 v(xc7.qb7)={vdd}
.ic v(xc8.q7)={vdd} v(xc8.qb7)=0
.ic v(xc9.q7)=0 v(xc9.qb7)={vdd}
.ic v(xc10.q7)={vdd} v(xc10.qb7)=0
.ic v(xc11.q7)=0 v(xc11.qb7)={vdd}
.ic v(xc12.q7)={vdd} v(xc12.qb7)=0
.ic v(xc13.q7)=0 v(xc13.qb7)={vdd}
.ic v(xc14.q7)={vdd} v(xc14.qb7)=0
.ic v(xc15.q7)=0 v(xc15.qb7)={vdd}
.ic v(xc0.q8)=0 v(xc0.qb8)={vdd}
.ic v(xc1.q8)={vdd} v(xc1.qb8)=0
.ic v(xc2.q8)=0 v(xc2.qb8)={vdd}
.ic v(xc3.q8)={vdd} v(xc3.qb8)=0
.ic v(xc4.q8)=0 v(xc4.qb8)={vdd}
.ic v(xc5.q8)={vdd} v(xc5.qb8)=0
.ic v(xc6.q8)=0 v(xc6.qb8)={vdd}
.ic v(xc7.q8)={vdd} v(xc7.qb8)=0
.ic v(xc8.q8)=0 v(xc8.qb8)={vdd}
.ic v(xc9.q8)={vdd} v(xc9.qb8)=0
.ic v(xc10.q8)=0 v(xc10.qb8)={vdd}
.ic v(xc11.q8)={vdd} v(xc11.qb8)=0
.ic v(xc12.q8)=0 v(xc12.qb8)={vdd}
.ic v(xc13.q8)={vdd} v(xc13.qb8)=0
.ic v(xc14.q8)=0 v(xc14.qb8)={vdd}
.ic v(xc15.q8)={vdd} v(xc15.qb8)=0
.ic v(xc0.q9)={vdd} v(xc0.qb9)=0
.ic v(xc1.q9)=0 v(xc1.qb9)={vdd}
.ic v(xc2.q9)={vdd} v(xc2.qb9)=0
.ic v(xc3.q9)=0 v(xc3.qb9)={vdd}
.ic v(xc4.q9)={vdd} v(xc4.qb9)=0
.ic v(xc5.q9)=0 v(xc5.qb9)={vdd}
.ic v(xc6.q9)={vdd} v(xc6.qb9)=0
.ic v(xc7.q9)=0 v(xc7.qb9)={vdd}
.ic v(xc8.q9)={vdd} v(xc8.qb9)=0
.ic v(xc9.q9)=0 v(xc9.qb9)={vdd}
.ic v(xc10.q9)={vdd} v(xc10.qb9)=0
.ic v(xc11.q9)=0 v(xc11.qb9)={vdd}
.ic v(xc12.q9)={vdd} v(xc12.qb9)=0
.ic v(xc13.q9)=0 v(xc13.qb9)={vdd}
.ic v(xc14.q9)={vdd} v(xc14.qb9)=0
.ic v(xc15.q9)=0 v(xc15.qb9)={vdd}
.ic v(xc0.q10)=0 v(xc0.qb10)={vdd}
.ic v(xc1.q10)=0 v(xc1.qb10)={vdd}
.ic v(xc2.q10)=0 v(xc2.qb10)={vdd}
.ic v(xc3.q10)=0 v(xc3.qb10)={vdd}
.ic v(xc4.q10)=0 v(xc4.qb10)={vdd}
.ic v(xc5.q10)=0 v(xc5.qb10)={vdd}
.ic v(xc6.q10)=0 v(xc6.qb10)={vdd}
.ic v(xc7.q10)=0 v(xc7.qb10)={vdd}
.ic v(xc8.q10)=0 v(xc8.qb10)={vdd}
.ic v(xc9.q10)=0 v(xc9.qb10)={vdd}
.ic v(xc10.q10)=0 v(xc10.qb10)={vdd}
.ic v(xc11.q10)=0 v(xc11.qb10)={vdd}
.ic v(xc12.q10)=0 v(xc12.qb10)={vdd}
.ic v(xc13.q10)=0 v(xc13.qb10)={vdd}
.ic v(xc14.q10)=0 v(xc14.qb10)={vdd}
.ic v(xc15.q10)=0 v(xc15.qb10)={vdd}
.ic v(xc0.q11)={vdd} v(xc0.qb11)=0
.ic v(xc1.q11)=0 v(xc1.qb11)={vdd}
.ic v(xc2.q11)={vdd} v(xc2.qb11)=0
.ic v(xc3.q11)=0 v(xc3.qb11)={vdd}
.ic v(xc4.q11)={vdd} v(xc4.qb11)=0
.ic v(xc5.q11)=0 v(xc5.qb11)={vdd}
.ic v(xc6.q11)={vdd} v(xc6.qb11)=0
.ic v(xc7.q11)=0 v(xc7.qb11)={vdd}
.ic v(xc8.q11)={vdd} v(xc8.qb11)=0
.ic v(xc9.q11)=0 v(xc9.qb11)={vdd}
.ic v(xc10.q11)={vdd} v(xc10.qb11)=0
.ic v(xc11.q11)=0 v(xc11.qb11)={vdd}
.ic v(xc12.q11)={vdd} v(xc12.qb11)=0
.ic v(xc13.q11)=0 v(xc13.qb11)={vdd}
.ic v(xc14.q11)={vdd} v(xc14.qb11)=0
.ic v(xc15.q11)=0 v(xc15.qb11)={vdd}
.ic v(xc0.q12)=0 v(xc0.qb12)={vdd}
.ic v(xc1.q12)={vdd} v(xc1.qb12)=0
.ic v(xc2.q12)=0 v(xc2.qb12)={vdd}
.ic v(xc3.q12)={vdd} v(xc3.qb12)=0
.ic v(xc4.q12)=0 v(xc4.qb12)={vdd}
.ic v(xc5.q12)={vdd} v(xc5.qb12)=0
.ic v(xc6.q12)=0 v(xc6.qb12)={vdd}
.ic v(xc7.q12)={vdd} v(xc7.qb12)=0
.ic v(xc8.q12)=0 v(xc8.qb12)={vdd}
.ic v(xc9.q12)={vdd} v(xc9.qb12)=0
.ic v(xc10.q12)=0 v(xc10.qb12)={vdd}
.ic v(xc11.q12)={vdd} v(xc11.qb12)=0
.ic v(xc12.q12)=0 v(xc12.qb12)={vdd}
.ic v(xc13.q12)={vdd} v(xc13.qb12)=0
.ic v(xc14.q12)=0 v(xc14.qb12)={vdd}
.ic v(xc15.q12)={vdd} v(xc15.qb12)=0
.ic v(xc0.q13)={vdd} v(xc0.qb13)=0
.ic v(xc1.q13)=0 v(xc1.qb13)={vdd}
.ic v(xc2.q13)={vdd} v(xc2.qb13)=0
.ic v(xc3.q13)=0 v(xc3.qb13)={vdd}
.ic v(xc4.q13)={vdd} v(xc4.qb13)=0
.ic v(xc5.q13)=0 v(xc5.qb13)={vdd}
.ic v(xc6.q13)={vdd} v(xc6.qb13)=0
.ic v(xc7.q13)=0 v(xc7.qb13)={vdd}
.ic v(xc8.q13)={vdd} v(xc8.qb13)=0
.ic v(xc9.q13)=0 v(xc9.qb13)={vdd}
.ic v(xc10.q13)={vdd} v(xc10.qb13)=0
.ic v(xc11.q13)=0 v(xc11.qb13)={vdd}
.ic v(xc12.q13)={vdd} v(xc12.qb13)=0
.ic v(xc13.q13)=0 v(xc13.qb13)={vdd}
.ic v(xc14.q13)={vdd} v(xc14.qb13)=0
.ic v(xc15.q13)=0 v(xc15.qb13)={vdd}
.ic v(xc0.q14)=0 v(xc0.qb14)={vdd}
.ic v(xc1.q14)={vdd} v(xc1.qb14)=0
.ic v(xc2.q14)=0 v(xc2.qb14)={vdd}
.ic v(xc3.q14)={vdd} v(xc3.qb14)=0
.ic v(xc4.q14)=0 v(xc4.qb14)={vdd}
.ic v(xc5.q14)={vdd} v(xc5.qb14)=0
.ic v(xc6.q14)=0 v(xc6.qb14)={vdd}
.ic v(xc7.q14)={vdd} v(xc7.qb14)=0
.ic v(xc8.q14)=0 v(xc8.qb14)={vdd}
.ic v(xc9.q14)={vdd} v(xc9.qb14)=0
.ic v(xc10.q14)=0 v(xc10.qb14)={vdd}
.ic v(xc11.q14)={vdd} v(xc11.qb14)=0
.ic v(xc12.q14)=0 v(xc12.qb14)={vdd}
.ic v(xc13.q14)={vdd} v(xc13.qb14)=0
.ic v(xc14.q14)=0 v(xc14.qb14)={vdd}
.ic v(xc15.q14)={vdd} v(xc15.qb14)=0
.ic v(xc0.q15)={vdd} v(xc0.qb15)=0
.ic v(xc1.q15)=0 v(xc1.qb15)={vdd}
.ic v(xc2.q15)={vdd} v(xc2.qb15)=0
.ic v(xc3.q15)=0 v(xc3.qb15)={vdd}
.ic v(xc4.q15)={vdd} v(xc4.qb15)=0
.ic v(xc5.q15)=0 v(xc5.qb15)={vdd}
.ic v(xc6.q15)={vdd} v(xc6.qb15)=0
.ic v(xc7.q15)=0 v(xc7.qb15)={vdd}
.ic v(xc8.q15)={vdd} v(xc8.qb15)=0
.ic v(xc9.q15)=0 v(xc9.qb15)={vdd}
.ic v(xc10.q15)={vdd} v(xc10.qb15)=0
.ic v(xc11.q15)=0 v(xc11.qb15)={vdd}
.ic v(xc12.q15)={vdd} v(xc12.qb15)=0
.ic v(xc13.q15)=0 v(xc13.qb15)={vdd}
.ic v(xc14.q15)={vdd} v(xc14.qb15)=0
.ic v(xc15.q15)=0 v(xc15.qb15)={vdd}
.save v(clk) v(wr_en) v(pre_b) v(wph) v(wph_b) v(gen_en) v(gen_en_b) v(vddp) i(vddp) i(vclk)
+ v(xc0.bl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8)
+ v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wln0) v(wln1) v(wln2)
+ v(wln3) v(wln4) v(wln5) v(wln6) v(wln7) v(wln8) v(wln9) v(wln10) v(wln11) v(wln12)
+ v(wln13) v(wln14) v(wln15) v(xc0.q0) v(xc0.qb0) v(xc1.q0) v(xc1.qb0) v(xc2.q0) v(xc2.qb0) v(xc3.q0)
+ v(xc3.qb0) v(xc4.q0) v(xc4.qb0) v(xc5.q0) v(xc5.qb0) v(xc6.q0) v(xc6.qb0) v(xc7.q0) v(xc7.qb0) v(xc8.q0)
+ v(xc8.qb0) v(xc9.q0) v(xc9.qb0) v(xc10.q0) v(xc10.qb0) v(xc11.q0) v(xc11.qb0) v(xc12.q0) v(xc12.qb0) v(xc13.q0)
+ v(xc13.qb0) v(xc14.q0) v(xc14.qb0) v(xc15.q0) v(xc15.qb0) v(xc0.q1) v(xc0.qb1) v(xc1.q1) v(xc1.qb1) v(xc2.q1)
+ v(xc2.qb1) v(xc3.q1) v(xc3.qb1) v(xc4.q1) v(xc4.qb1) v(xc5.q1) v(xc5.qb1) v(xc6.q1) v(xc6.qb1) v(xc7.q1)
+ v(xc7.qb1) v(xc8.q1) v(xc8.qb1) v(xc9.q1) v(xc9.qb1) v(xc10.q1) v(xc10.qb1) v(xc11.q1) v(xc11.qb1) v(xc12.q1)
+ v(xc12.qb1) v(xc13.q1) v(xc13.qb1) v(xc14.q1) v(xc14.qb1) v(xc15.q1) v(xc15.qb1) v(xc0.q2) v(xc0.qb2) v(xc1.q2)
+ v(xc1.qb2) v(xc2.q2) v(xc2.qb2) v(xc3.q2) v(xc3.qb2) v(xc4.q2) v(xc4.qb2) v(xc5.q2) v(xc5.qb2) v(xc6.q2)
+ v(xc6.qb2) v(xc7.q2) v(xc7.qb2) v(xc8.q2) v(xc8.qb2) v(xc9.q2) v(xc9.qb2) v(xc10.q2) v(xc10.qb2) v(xc11.q2)
+ v(xc11.qb2) v(xc12.q2) v(xc12.qb2) v(xc13.q2) v(xc13.qb2) v(xc14.q2) v(xc14.qb2) v(xc15.q2) v(xc15.qb2) v(xc0.q3)
+ v(xc0.qb3) v(xc1.q3) v(xc1.qb3) v(xc2.q3) v(xc2.qb3) v(xc3.q3) v(xc3.qb3) v(xc4.q3) v(xc4.qb3) v(xc5.q3)
+ v(xc5.qb3) v(xc6.q3) v(xc6.qb3) v(xc7.q3) v(xc7.qb3) v(xc8.q3) v(xc8.qb3) v(xc9.q3) v(xc9.qb3) v(xc10.q3)
+ v(xc10.qb3) v(xc11.q3) v(xc11.qb3) v(xc12.q3) v(xc12.qb3) v(xc13.q3) v(xc13.qb3) v(xc14.q3) v(xc14.qb3) v(xc15.q3)
+ v(xc15.qb3) v(xc0.q4) v(xc0.qb4) v(xc1.q4) v(xc1.qb4) v(xc2.q4) v(xc2.qb4) v(xc3.q4) v(xc3.qb4) v(xc4.q4)
+ v(xc4.qb4) v(xc5.q4) v(xc5.qb4) v(xc6.q4) v(xc6.qb4) v(xc7.q4) v(xc7.qb4) v(xc8.q4) v(xc8.qb4) v(xc9.q4)
+ v(xc9.qb4) v(xc10.q4) v(xc10.qb4) v(xc11.q4) v(xc11.qb4) v(xc12.q4) v(xc12.qb4) v(xc13.q4) v(xc13.qb4) v(xc14.q4)
+ v(xc14.qb4) v(xc15.q4) v(xc15.qb4) v(xc0.q5) v(xc0.qb5) v(xc1.q5) v(xc1.qb5) v(xc2.q5) v(xc2.qb5) v(xc3.q5)
+ v(xc3.qb5) v(xc4.q5) v(xc4.qb5) v(xc5.q5) v(xc5.qb5) v(xc6.q5) v(xc6.qb5) v(xc7.q5) v(xc7.qb5) v(xc8.q5)
+ v(xc8.qb5) v(xc9.q5) v(xc9.qb5) v(xc10.q5) v(xc10.qb5) v(xc11.q5) v(xc11.qb5) v(xc12.q5) v(xc12.qb5) v(xc13.q5)
+ v(xc13.qb5) v(xc14.q5) v(xc14.qb5) v(xc15.q5) v(xc15.qb5) v(xc0.q6) v(xc0.qb6) v(xc1.q6) v(xc1.qb6) v(xc2.q6)
+ v(xc2.qb6) v(xc3.q6) v(xc3.qb6) v(xc4.q6) v(xc4.qb6) v(xc5.q6) v(xc5.qb6) v(xc6.q6) v(xc6.qb6) v(xc7.q6)
+ v(xc7.qb6) v(xc8.q6) v(xc8.qb6) v(xc9.q6) v(xc9.qb6) v(xc10.q6) v(xc10.qb6) v(xc11.q6) v(xc11.qb6) v(xc12.q6)
+ v(xc12.qb6) v(xc13.q6) v(xc13.qb6) v(xc14.q6) v(xc14.qb6) v(xc15.q6) v(xc15.qb6) v(xc0.q7) v(xc0.qb7) v(xc1.q7)
+ v(xc1.qb7) v(xc2.q7) v(xc2.qb7) v(xc3.q7) v(xc3.qb7) v(xc4.q7) v(xc4.qb7) v(xc5.q7) v(xc5.qb7) v(xc6.q7)
+ v(xc6.qb7) v(xc7.q7) v(xc7.qb7) v(xc8.q7) v(xc8.qb7) v(xc9.q7) v(xc9.qb7) v(xc10.q7) v(xc10.qb7) v(xc11.q7)
+ v(xc11.qb7) v(xc12.q7) v(xc12.qb7) v(xc13.q7) v(xc13.qb7) v(xc14.q7) v(xc14.qb7) v(xc15.q7) v(xc15.qb7) v(xc0.q8)
+ v(xc0.qb8) v(xc1.q8) v(xc1.qb8) v(xc2.q8) v(xc2.qb8) v(xc3.q8) v(xc3.qb8) v(xc4.q8) v(xc4.qb8) v(xc5.q8)
+ v(xc5.qb8) v(xc6.q8) v(xc6.qb8) v(xc7.q8) v(xc7.qb8) v(xc8.q8) v(xc8.qb8) v(xc9.q8) v(xc9.qb8) v(xc10.q8)
+ v(xc10.qb8) v(xc11.q8) v(xc11.qb8) v(xc12.q8) v(xc12.qb8) v(xc13.q8) v(xc13.qb8) v(xc14.q8) v(xc14.qb8) v(xc15.q8)
+ v(xc15.qb8) v(xc0.q9) v(xc0.qb9) v(xc1.q9) v(xc1.qb9) v(xc2.q9) v(xc2.qb9) v(xc3.q9) v(xc3.qb9) v(xc4.q9)
+ v(xc4.qb9) v(xc5.q9) v(xc5.qb9) v(xc6.q9) v(xc6.qb9) v(xc7.q9) v(xc7.qb9) v(xc8.q9) v(xc8.qb9) v(xc9.q9)
+ v(xc9.qb9) v(xc10.q9) v(xc10.qb9) v(xc11.q9) v(xc11.qb9) v(xc12.q9) v(xc12.qb9) v(xc13.q9) v(xc13.qb9) v(xc14.q9)
+ v(xc14.qb9) v(xc15.q9) v(xc15.qb9) v(xc0.q10) v(xc0.qb10) v(xc1.q10) v(xc1.qb10) v(xc2.q10) v(xc2.qb10) v(xc3.q10)
+ v(xc3.qb10) v(xc4.q10) v(xc4.qb10) v(xc5.q10) v(xc5.qb10) v(xc6.q10) v(xc6.qb10) v(xc7.q10) v(xc7.qb10) v(xc8.q10)
+ v(xc8.qb10) v(xc9.q10) v(xc9.qb10) v(xc10.q10) v(xc10.qb10) v(xc11.q10) v(xc11.qb10) v(xc12.q10) v(xc12.qb10) v(xc13.q10)
+ v(xc13.qb10) v(xc14.q10) v(xc14.qb10) v(xc15.q10) v(xc15.qb10) v(xc0.q11) v(xc0.qb11) v(xc1.q11) v(xc1.qb11) v(xc2.q11)
+ v(xc2.qb11) v(xc3.q11) v(xc3.qb11) v(xc4.q11) v(xc4.qb11) v(xc5.q11) v(xc5.qb11) v(xc6.q11) v(xc6.qb11) v(xc7.q11)
+ v(xc7.qb11) v(xc8.q11) v(xc8.qb11) v(xc9.q11) v(xc9.qb11) v(xc10.q11) v(xc10.qb11) v(xc11.q11) v(xc11.qb11) v(xc12.q11)
+ v(xc12.qb11) v(xc13.q11) v(xc13.qb11) v(xc14.q11) v(xc14.qb11) v(xc15.q11) v(xc15.qb11) v(xc0.q12) v(xc0.qb12) v(xc1.q12)
+ v(xc1.qb12) v(xc2.q12) v(xc2.qb12) v(xc3.q12) v(xc3.qb12) v(xc4.q12) v(xc4.qb12) v(xc5.q12) v(xc5.qb12) v(xc6.q12)
+ v(xc6.qb12) v(xc7.q12) v(xc7.qb12) v(xc8.q12) v(xc8.qb12) v(xc9.q12) v(xc9.qb12) v(xc10.q12) v(xc10.qb12) v(xc11.q12)
+ v(xc11.qb12) v(xc12.q12) v(xc12.qb12) v(xc13.q12) v(xc13.qb12) v(xc14.q12) v(xc14.qb12) v(xc15.q12) v(xc15.qb12) v(xc0.q13)
+ v(xc0.qb13) v(xc1.q13) v(xc1.qb13) v(xc2.q13) v(xc2.qb13) v(xc3.q13) v(xc3.qb13) v(xc4.q13) v(xc4.qb13) v(xc5.q13)
+ v(xc5.qb13) v(xc6.q13) v(xc6.qb13) v(xc7.q13) v(xc7.qb13) v(xc8.q13) v(xc8.qb13) v(xc9.q13) v(xc9.qb13) v(xc10.q13)
+ v(xc10.qb13) v(xc11.q13) v(xc11.qb13) v(xc12.q13) v(xc12.qb13) v(xc13.q13) v(xc13.qb13) v(xc14.q13) v(xc14.qb13) v(xc15.q13)
+ v(xc15.qb13) v(xc0.q14) v(xc0.qb14) v(xc1.q14) v(xc1.qb14) v(xc2.q14) v(xc2.qb14) v(xc3.q14) v(xc3.qb14) v(xc4.q14)
+ v(xc4.qb14) v(xc5.q14) v(xc5.qb14) v(xc6.q14) v(xc6.qb14) v(xc7.q14) v(xc7.qb14) v(xc8.q14) v(xc8.qb14) v(xc9.q14)
+ v(xc9.qb14) v(xc10.q14) v(xc10.qb14) v(xc11.q14) v(xc11.qb14) v(xc12.q14) v(xc12.qb14) v(xc13.q14) v(xc13.qb14) v(xc14.q14)
+ v(xc14.qb14) v(xc15.q14) v(xc15.qb14) v(xc0.q15) v(xc0.qb15) v(xc1.q15) v(xc1.qb15) v(xc2.q15) v(xc2.qb15) v(xc3.q15)
+ v(xc3.qb15) v(xc4.q15) v(xc4.qb15) v(xc5.q15) v(xc5.qb15) v(xc6.q15) v(xc6.qb15) v(xc7.q15) v(xc7.qb15) v(xc8.q15)
+ v(xc8.qb15) v(xc9.q15) v(xc9.qb15) v(xc10.q15) v(xc10.qb15) v(xc11.q15) v(xc11.qb15) v(xc12.q15) v(xc12.qb15) v(xc13.q15)
+ v(xc13.qb15) v(xc14.q15) v(xc14.qb15) v(xc15.q15) v(xc15.qb15)
.control
set num_threads=1
* The analysis is run here only (a .tran line as well would simulate twice). Maximum step 20 ns
* [R9]; the PWL corners are breakpoints.
tran 10n 40u 0 20n
let bad = 0
let vsup = -1
meas tran vsup find v(vddp) at=1u
if vsup < 0
  echo ERROR: supply not measured
  let bad = 1
end
let vh = vsup / 2
let mv = 1000

* Start state [R8]: every cell with |Q - QB| >= 0.9 vdd at 10 ns.
* Node names xc<k>.q<r>: the dot is held in a variable (a dot after $k would join the name).
set sq = ".q"
set sqb = ".qb"
set sq5 = ".q5"
set sq10 = ".q10"
let unset = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q0 = -9
    let qb0 = -9
    meas tran q0 find v(xc$k$sq$r) at=10n
    meas tran qb0 find v(xc$k$sqb$r) at=10n
    let unset = unset + (abs(q0 - qb0) lt 0.9 * vsup)
  end
end
if unset > 0
  echo ERROR: $&unset cells not in their start state
  let bad = 1
end

* Per-cycle windows: cycle k (0..3) has its access phase from t0 = 2.5 + 5 k us (clk source rises)
* to t1 = t0 + 2.5 us (clk source falls), and its precharge phase from t1 to t2 = t0 + 5 us. Each
* edge is looked for in its own phase only; -1 marks one not found.
let rows = vector(4)
let rows[0] = 5
let rows[1] = 10
let rows[2] = 5
let rows[3] = 10
let iswr = vector(4)
let iswr[0] = 0
let iswr[1] = 1
let iswr[2] = 1
let iswr[3] = 0
let tcr = unitvec(4) * -1
let tcf = unitvec(4) * -1
let twr = unitvec(4) * -1
let twf = unitvec(4) * -1
let tpr = unitvec(4) * -1
let tpf = unitvec(4) * -1
let thr = unitvec(4) * -1
let thf = unitvec(4) * -1
let tbf = unitvec(4) * -1
let tbr = unitvec(4) * -1
let tnf = unitvec(4) * -1
let tnr = unitvec(4) * -1
* Levels in the writes (V), sampled at 0.7 us (the start of the overdrive) and 1.5 us into the
* access phase, and over the whole phase; in the reads the addressed WL's highest and WLN's lowest.
let wla = unitvec(4) * 9
let wlb = unitvec(4) * 9
let wlna = unitvec(4) * -9
let wlnb = unitvec(4) * -9
let wpba = unitvec(4) * -9
let wpbb = unitvec(4) * -9
let wlpk = unitvec(4) * -9
let wlnpk = unitvec(4) * 9
let rdwl = unitvec(4) * -9
let rdwln = unitvec(4) * 9
foreach k 0 1 2 3
  let rr = rows[$k]
  set r = "$&rr"
  let t0 = 2.5u + $k * 5u
  let t1 = t0 + 2.5u
  let t2 = t0 + 5u
  let m = -1
  meas tran m when v(clk)=vh rise=1 from=$&t0 to=$&t1
  let tcr[$k] = m
  let m = -1
  meas tran m when v(clk)=vh fall=1 from=$&t1 to=$&t2
  let tcf[$k] = m
  let m = -1
  meas tran m when v(wl$r)=vh rise=1 from=$&t0 to=$&t1
  let twr[$k] = m
  let m = -1
  meas tran m when v(wl$r)=vh fall=1 from=$&t1 to=$&t2
  let twf[$k] = m
  let m = -1
  meas tran m when v(pre_b)=vh rise=1 from=$&t0 to=$&t1
  let tpr[$k] = m
  let m = -1
  meas tran m when v(pre_b)=vh fall=1 from=$&t1 to=$&t2
  let tpf[$k] = m
  if iswr[$k] > 0.5
    let m = -1
    meas tran m when v(wph)=vh rise=1 from=$&t0 to=$&t1
    let thr[$k] = m
    let m = -1
    meas tran m when v(wph)=vh fall=1 from=$&t1 to=$&t2
    let thf[$k] = m
    let m = -1
    meas tran m when v(wph_b)=vh fall=1 from=$&t0 to=$&t1
    let tbf[$k] = m
    let m = -1
    meas tran m when v(wph_b)=vh rise=1 from=$&t1 to=$&t2
    let tbr[$k] = m
    let m = -1
    meas tran m when v(wln$r)=vh fall=1 from=$&t0 to=$&t1
    let tnf[$k] = m
    * WLN returns in the precharge phase, or earlier at the hot corners, where the overdrive decays
    * within the phase (the write is done in under 0.1 us there): the rising crossing after its fall.
    let m = -1
    let tf = tnf[$k]
    if tf > 0
      meas tran m when v(wln$r)=vh rise=1 from=$&tf to=$&t2
    end
    let tnr[$k] = m
    let ta = t0 + 0.7u
    let tb = t0 + 1.5u
    let m = 9
    meas tran m find v(wl$r) at=$&ta
    let wla[$k] = m
    let m = 9
    meas tran m find v(wl$r) at=$&tb
    let wlb[$k] = m
    let m = -9
    meas tran m find v(wln$r) at=$&ta
    let wlna[$k] = m
    let m = -9
    meas tran m find v(wln$r) at=$&tb
    let wlnb[$k] = m
    let m = -9
    meas tran m find v(wph_b) at=$&ta
    let wpba[$k] = m
    let m = -9
    meas tran m find v(wph_b) at=$&tb
    let wpbb[$k] = m
    let m = -9
    meas tran m max v(wl$r) from=$&t0 to=$&t1
    let wlpk[$k] = m
    let m = 9
    meas tran m min v(wln$r) from=$&t0 to=$&t1
    let wlnpk[$k] = m
  else
    let m = -9
    meas tran m max v(wl$r) from=$&t0 to=$&t1
    let rdwl[$k] = m
    let m = 9
    meas tran m min v(wln$r) from=$&t0 to=$&t1
    let rdwln[$k] = m
  end
end
* BL of column 0 at din in the write of zeros (c3) before its WL opens.
let tblf = -1
meas tran tblf when v(xc0.bl)=vh fall=1 from=12.5u to=15u

* Every edge the figures use must have been found in its window.
let miss = (tcr lt 0) + (tcf lt 0) + (twr lt 0) + (twf lt 0) + (tpr lt 0) + (tpf lt 0)
let missw = ((thr lt 0) + (thf lt 0) + (tbf lt 0) + (tbr lt 0) + (tnf lt 0) + (tnr lt 0)) * iswr
let nmiss = 4 * mean(miss) + 4 * mean(missw) + (tblf lt 0)
if nmiss > 0
  echo ERROR: $&nmiss edges not found in their cycle
  echo ERROR: missing edges per cycle, c1 to c4: $&miss, in the writes: $&missw, BL: $&tblf
  let bad = 1
end
let lvmiss = (wla[1] gt 8) + (wla[2] gt 8) + (wlb[1] gt 8) + (wlb[2] gt 8)
let lvmiss = lvmiss + (wlna[1] lt -8) + (wlna[2] lt -8) + (wlnb[1] lt -8) + (wlnb[2] lt -8)
let lvmiss = lvmiss + (wpba[1] lt -8) + (wpba[2] lt -8) + (wpbb[1] lt -8) + (wpbb[2] lt -8)
let lvmiss = lvmiss + (rdwl[0] lt -8) + (rdwl[3] lt -8) + (rdwln[0] gt 8) + (rdwln[3] gt 8)
if lvmiss > 0
  echo ERROR: a level was not measured
  let bad = 1
end

* Figures over the cycles they apply to. Two-cycle figures go through e (ngspice reads a comma in
* an expression as a complex number): e = (c1, c4) for the reads, (c2, c3) for the writes.
let us = 1e6
let e = vector(2)
let d = twr - tcr
let e[0] = d[0]
let e[1] = d[3]
let clk_to_wl_read_us = us * vecmax(e)
let e[0] = d[1]
let e[1] = d[2]
let clk_to_wl_write_us = us * vecmax(e)
let d = twf - tcf
let clk_to_wl_fall_us = us * vecmax(d)
* pre_b rise to WL rise: the longest (BL floats over it) and the shortest (must be > 0).
let d = twr - tpr
let pre_to_wl_us = us * vecmax(d)
let pre_to_wl_min_us = us * vecmin(d)
* WL fall to pre_b fall (> 0).
let d = tpf - twf
let wl_fall_to_pre_us = us * vecmin(d)
* Writes: pre_b before wph; wph rise and wph_b fall before WL rise; wph fall and wph_b rise and WLN
* rise before pre_b fall.
let d = thr - tpr
let e[0] = d[1]
let e[1] = d[2]
let pre_to_wph_us = us * vecmin(e)
let d = twr - thr
let e[0] = d[1]
let e[1] = d[2]
let wph_to_wl_us = us * vecmin(e)
let d = twr - tbf
let e[0] = d[1]
let e[1] = d[2]
let wphb_to_wl_us = us * vecmin(e)
let bl_to_wl_us = us * (twr[2] - tblf)
let d = tpf - thf
let e[0] = d[1]
let e[1] = d[2]
let wph_fall_to_pre_us = us * vecmin(e)
let d = tpf - tbr
let e[0] = d[1]
let e[1] = d[2]
let wphb_rise_to_pre_us = us * vecmin(e)
let d = tnf - twr
let e[0] = d[1]
let e[1] = d[2]
let wln_fall_delay_us = us * vecmax(e)
let d = tpf - tnr
let e[0] = d[1]
let e[1] = d[2]
let wln_rise_to_pre_us = us * vecmin(e)
* Overdrive in the writes (mV, the smaller of the two writes): WL above vdd, WLN and wph_b below vss.
let d = wla - vsup
let e[0] = d[1]
let e[1] = d[2]
let wl_boost_start_mv = mv * vecmin(e)
let d = wlb - vsup
let e[0] = d[1]
let e[1] = d[2]
let wl_boost_1u5_mv = mv * vecmin(e)
let e[0] = -wlna[1]
let e[1] = -wlna[2]
let wln_boost_start_mv = mv * vecmin(e)
let e[0] = -wlnb[1]
let e[1] = -wlnb[2]
let wln_boost_1u5_mv = mv * vecmin(e)
let e[0] = -wpba[1]
let e[1] = -wpba[2]
let wph_b_low_start_mv = mv * vecmin(e)
let e[0] = -wpbb[1]
let e[1] = -wpbb[2]
let wph_b_low_mv = mv * vecmin(e)
* Peaks over the write phase (the largest of the two writes).
let d = wlpk - vsup
let e[0] = d[1]
let e[1] = d[2]
let wl_peak_mv = mv * vecmax(e)
let e[0] = -wlnpk[1]
let e[1] = -wlnpk[2]
let wln_peak_mv = mv * vecmax(e)
* Reads: the addressed WL no higher than vdd, its WLN no lower (mV).
let d = rdwl - vsup
let e[0] = d[0]
let e[1] = d[3]
let read_wl_over_mv = mv * vecmax(e)
let d = vsup - rdwln
let e[0] = d[0]
let e[1] = d[3]
let read_wln_droop_mv = mv * vecmax(e)

* Unselected rows at all times: windows run from one input change to the next: c1 1.25..6.25 us
* (row 5), c2 ..11.25 (row 10), c3 ..16.25 (row 5), c4 ..21.25 (row 10), standby 21.25..40 us
* (no row). The highest WL and the lowest WLN of the rows that the window does not address.
let uwl = -1
let uwln = 9
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sel5 = ($r eq 5)
  let sel10 = ($r eq 10)
  let m1 = 9
  let m2 = 9
  let m3 = 9
  let m4 = 9
  let m5 = 9
  meas tran m1 max v(wl$r) from=1.25u to=6.25u
  meas tran m2 max v(wl$r) from=6.25u to=11.25u
  meas tran m3 max v(wl$r) from=11.25u to=16.25u
  meas tran m4 max v(wl$r) from=16.25u to=21.25u
  meas tran m5 max v(wl$r) from=21.25u to=40u
  let u = m5
  let m = m1 - 99 * sel5
  let u = u * (u gt m) + m * (m ge u)
  let m = m2 - 99 * sel10
  let u = u * (u gt m) + m * (m ge u)
  let m = m3 - 99 * sel5
  let u = u * (u gt m) + m * (m ge u)
  let m = m4 - 99 * sel10
  let u = u * (u gt m) + m * (m ge u)
  let uwl = uwl * (uwl gt u) + u * (u ge uwl)
  let n1 = -9
  let n2 = -9
  let n3 = -9
  let n4 = -9
  let n5 = -9
  meas tran n1 min v(wln$r) from=1.25u to=6.25u
  meas tran n2 min v(wln$r) from=6.25u to=11.25u
  meas tran n3 min v(wln$r) from=11.25u to=16.25u
  meas tran n4 min v(wln$r) from=16.25u to=21.25u
  meas tran n5 min v(wln$r) from=21.25u to=40u
  let u = n5
  let m = n1 + 99 * sel5
  let u = u * (u lt m) + m * (m le u)
  let m = n2 + 99 * sel10
  let u = u * (u lt m) + m * (m le u)
  let m = n3 + 99 * sel5
  let u = u * (u lt m) + m * (m le u)
  let m = n4 + 99 * sel10
  let u = u * (u lt m) + m * (m le u)
  let uwln = uwln * (uwln lt u) + u * (u le uwln)
end
if uwl gt 8
  echo ERROR: an unselected WL was not measured
  let bad = 1
end
if uwln lt -8
  echo ERROR: an unselected WLN was not measured
  let bad = 1
end
let unsel_wl_max_mv = mv * uwl
let unsel_wln_min_mv = mv * uwln
let unsel_wln_droop_mv = mv * (vsup - uwln)

* Data: row 10 holds ones after c2, row 5 zeros after c3 (the writes); every other cell keeps its
* start state to the end (40 us).
let werr = 0
let lost = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = -9
  meas tran q find v(xc$k$sq10) at=12.4u
  let werr = werr + (q lt vh)
  let q = 9
  meas tran q find v(xc$k$sq5) at=17.4u
  let werr = werr + (q gt vh)
  foreach r 0 1 2 3 4 6 7 8 9 11 12 13 14 15
    let q = -9
    meas tran q find v(xc$k$sq$r) at=40u
    let ex = ($r + $k) - 2 * floor(($r + $k) / 2)
    let lost = lost + ((q gt vh) ne ex)
  end
end
let write_errors = werr
let lost_cells = lost

* Input capacitance of the clk pin: the charge drawn from the clk source over its first rising edge
* (into the pin through 100 kohm), over vdd. The limit is 10 fF.
let qclk = 1
meas tran qclk integ i(vclk) from=2.45u to=3.0u
if qclk = 1
  echo ERROR: clk charge not measured
  let bad = 1
end
let cin_clk_ff = -1e15 * qclk / vsup

* Standby: clock stopped low, wr_en low since 16.3 us; late window; the block's own supply.
let istb = 1
meas tran istb avg i(vddp) from=35u to=40u
if istb = 1
  echo ERROR: standby current not measured
  let bad = 1
end
let idd_standby_ua = -1e6 * istb

* A timing or level figure is printed only when every edge and level was found; else 'failed'.
if bad > 0
  echo clk_to_wl_read_us = failed
  echo clk_to_wl_write_us = failed
else
  echo "clk_to_wl_read_us = $&clk_to_wl_read_us"
  echo "clk_to_wl_write_us = $&clk_to_wl_write_us"
  echo "clk_to_wl_fall_us = $&clk_to_wl_fall_us"
  echo "wl_boost_start_mv = $&wl_boost_start_mv"
  echo "wl_boost_1u5_mv = $&wl_boost_1u5_mv"
  echo "wln_boost_start_mv = $&wln_boost_start_mv"
  echo "wln_boost_1u5_mv = $&wln_boost_1u5_mv"
  echo "wph_b_low_start_mv = $&wph_b_low_start_mv"
  echo "wph_b_low_mv = $&wph_b_low_mv"
  echo "wl_peak_mv = $&wl_peak_mv"
  echo "wln_peak_mv = $&wln_peak_mv"
  echo "read_wl_over_mv = $&read_wl_over_mv"
  echo "read_wln_droop_mv = $&read_wln_droop_mv"
  echo "pre_to_wl_us = $&pre_to_wl_us"
  echo "pre_to_wl_min_us = $&pre_to_wl_min_us"
  echo "pre_to_wph_us = $&pre_to_wph_us"
  echo "wph_to_wl_us = $&wph_to_wl_us"
  echo "wphb_to_wl_us = $&wphb_to_wl_us"
  echo "bl_to_wl_us = $&bl_to_wl_us"
  echo "wl_fall_to_pre_us = $&wl_fall_to_pre_us"
  echo "wph_fall_to_pre_us = $&wph_fall_to_pre_us"
  echo "wphb_rise_to_pre_us = $&wphb_rise_to_pre_us"
  echo "wln_fall_delay_us = $&wln_fall_delay_us"
  echo "wln_rise_to_pre_us = $&wln_rise_to_pre_us"
end
echo "unsel_wl_max_mv = $&unsel_wl_max_mv"
echo "unsel_wln_min_mv = $&unsel_wln_min_mv"
echo "unsel_wln_droop_mv = $&unsel_wln_droop_mv"
echo "write_errors = $&write_errors"
echo "lost_cells = $&lost_cells"
echo "idd_standby_ua = $&idd_standby_ua"
echo "cin_clk_ff = $&cin_clk_ff"
if bad > 0
  echo ERROR: a measure found nothing
  quit 1
end
quit 0
.endc
.end

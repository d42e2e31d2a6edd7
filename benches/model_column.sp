* model_column: the read path of one column, extracted, as the real-number model sees it (bench model).
* The column holds the access bench's hardest read of 0: word 5 stores 0, the other 15 words 1, so
* the 15 off TGs leak into BL against the selected cell. WL5 at vdd and every WLN at vdd (a read goes
* through the TG's NMOS alone [R2]; una_predec keeps WL = WLN = vdd in reads), precharge and write
* driver off (pre_b high, wph low, gen_en low: virgnd on vss through the footer). dout carries 20 fF.
* vbl is a bench source on the column's BL net (xcol.bl of the extracted layout) that holds BL where
* the sweep puts it, so that what the column sinks from BL is measured, not assumed:
*   1. dc: BL swept 0..0.6 V in 5 mV steps. i_net(V) = -i(vbl) is the net current the column draws
*      from BL: the selected cell's read current less the leakage of the 15 off TGs, the keeper, the
*      precharge PMOS and the write driver. v_trip is the BL level at which dout crosses vdd/2: the
*      trip point of the skewed read inverter and driver. The table goes to model_column_dc.dat.
*   2. ac, 1 MHz, BL held at 0.8 vdd (inside the read's swing): the BL capacitance from the
*      imaginary part of the source's current, c_bl = Im(i) / (2 pi f): the extracted wiring, the 32
*      TG junctions, keeper, precharge, write driver and read inverter gate.
*   3. ac, 1 MHz, every control at its read level: the capacitance that one extracted column puts
*      on WL5, WLN5, pre_b, wph, wph_b and gen_en (c_<line>_col_ff), and that the schematic slice
*      puts on the same lines (c_<line>_sch_ff). The difference is the column's wiring, which
*      benches/model_predec.sp adds to its schematic loads (una/ passes it as .param).
* Printed: vdd_v, v_trip_v, c_bl_ff, i_net_vdd_na (BL at vdd), i_net_trip_na (BL at v_trip), the
* twelve control-line capacitances. una/
* (python3 -m una model) integrates the table for the effective read current of the swing.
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
vwln5 wln5 0 {vdd}
xcol wloff wloff wloff wloff wloff wl5 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ wln wln wln wln wln wln5 wln wln wln wln wln wln wln wln wln wln
+ pre_b wph wph_b gen_en din dout hd_bias hd_gate vdd 0 una_column
cdout dout 0 20f
vbl xcol.bl 0 dc 0 ac 0
* A slice of the column's leaf schematics for reference (one una_bitcell storing 0, una_colpre,
* una_wdrv), each control on its own source at the column's levels: the loads that
* benches/model_predec.sp puts on the predecoder are these schematics, and the extracted column
* adds its wiring to each line (step 3 below).
vblr blr 0 {vdd}
vwl5r wl5r 0 {vdd}
vwlnr wlnr 0 {vdd}
vprer prer 0 {vdd}
vwphr wphr 0 0
vwphbr wphbr 0 {vdd}
vgenr genr 0 0
vdinr dinr 0 0
xrc blr wl5r wlnr qr qbr vgr vdd 0 una_bitcell
xrp blr prer doutr vdd 0 una_colpre
xrw dinr wphr wphbr genr blr vgr hd_bias hd_gate vdd 0 una_wdrv
cdoutr doutr 0 20f
.nodeset v(qr)=0 v(qbr)={vdd}
* Start state for the first sweep point (BL = 0): word 5 stores 0, the others 1.
.nodeset v(xcol.q0)={vdd} v(xcol.qb0)=0 v(xcol.q1)={vdd} v(xcol.qb1)=0 v(xcol.q2)={vdd} v(xcol.qb2)=0
.nodeset v(xcol.q3)={vdd} v(xcol.qb3)=0 v(xcol.q4)={vdd} v(xcol.qb4)=0 v(xcol.q5)=0 v(xcol.qb5)={vdd}
.nodeset v(xcol.q6)={vdd} v(xcol.qb6)=0 v(xcol.q7)={vdd} v(xcol.qb7)=0 v(xcol.q8)={vdd} v(xcol.qb8)=0
.nodeset v(xcol.q9)={vdd} v(xcol.qb9)=0 v(xcol.q10)={vdd} v(xcol.qb10)=0 v(xcol.q11)={vdd} v(xcol.qb11)=0
.nodeset v(xcol.q12)={vdd} v(xcol.qb12)=0 v(xcol.q13)={vdd} v(xcol.qb13)=0 v(xcol.q14)={vdd} v(xcol.qb14)=0
.nodeset v(xcol.q15)={vdd} v(xcol.qb15)=0
.control
op
let vdd_v = v(vref)
print vdd_v
set vddv = "$&vdd_v"
dc vbl 0 0.6 0.005
let half = $vddv / 2
meas dc v_trip_v when v(dout)=$&half cross=1
set vtrip = "$&v_trip_v"
let i_net = -i(vbl)
meas dc i_net_vdd find i_net at=$vddv
meas dc i_net_trip find i_net at=$vtrip
let i_net_vdd_na = i_net_vdd * 1e9
let i_net_trip_na = i_net_trip * 1e9
print i_net_vdd_na i_net_trip_na
* Every point of the sweep: BL, the net current, dout and the two storage nodes of the selected
* cell (which must keep their 0 over the sweep).
wrdata model_column_dc.dat i_net v(dout) v(xcol.q5) v(xcol.qb5)
let vac = 0.8 * $vddv
alter vbl dc = $&vac
alter vbl ac = 1
ac lin 1 1meg 1meg
let c_bl_ff = -imag(i(vbl)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_bl_ff
alter vbl ac = 0
alter vbl dc = $vddv
alter vwl5 ac = 1
ac lin 1 1meg 1meg
let c_wl_col_ff = -imag(i(vwl5)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wl_col_ff
alter vwl5 ac = 0
alter vwl5r ac = 1
ac lin 1 1meg 1meg
let c_wl_sch_ff = -imag(i(vwl5r)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wl_sch_ff
alter vwl5r ac = 0
alter vwln5 ac = 1
ac lin 1 1meg 1meg
let c_wln_col_ff = -imag(i(vwln5)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wln_col_ff
alter vwln5 ac = 0
alter vwlnr ac = 1
ac lin 1 1meg 1meg
let c_wln_sch_ff = -imag(i(vwlnr)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wln_sch_ff
alter vwlnr ac = 0
alter vpre ac = 1
ac lin 1 1meg 1meg
let c_pre_col_ff = -imag(i(vpre)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_pre_col_ff
alter vpre ac = 0
alter vprer ac = 1
ac lin 1 1meg 1meg
let c_pre_sch_ff = -imag(i(vprer)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_pre_sch_ff
alter vprer ac = 0
alter vwph ac = 1
ac lin 1 1meg 1meg
let c_wph_col_ff = -imag(i(vwph)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wph_col_ff
alter vwph ac = 0
alter vwphr ac = 1
ac lin 1 1meg 1meg
let c_wph_sch_ff = -imag(i(vwphr)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wph_sch_ff
alter vwphr ac = 0
alter vwphb ac = 1
ac lin 1 1meg 1meg
let c_wphb_col_ff = -imag(i(vwphb)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wphb_col_ff
alter vwphb ac = 0
alter vwphbr ac = 1
ac lin 1 1meg 1meg
let c_wphb_sch_ff = -imag(i(vwphbr)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_wphb_sch_ff
alter vwphbr ac = 0
alter vgen ac = 1
ac lin 1 1meg 1meg
let c_gen_col_ff = -imag(i(vgen)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_gen_col_ff
alter vgen ac = 0
alter vgenr ac = 1
ac lin 1 1meg 1meg
let c_gen_sch_ff = -imag(i(vgenr)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_gen_sch_ff
alter vgenr ac = 0
.endc

* una-sram write-phase deck (run by python3 -m una butterfly, before benches/butterfly.sp): the levels
* that the written row and its columns see in a write, from the real blocks. una_predec writes 0x5555
* into row 5 through 16 una_wdrv, each on a bitline with that row's una_bitcell (starting opposite to
* its data) and 30 fF for the other 15 cells' junctions and the wire; una_hdbias (trim code 4: the
* butterfly's cells are judged on the untrimmed level) gives hd_bias. WL5, WLN5 and hd_bias are read
* 1 us into the write phase: wl_w, wln_w, hdb_w (V), and printed as wl_boost_mv, wln_boost_mv,
* hd_bias_mv. q1_w and q0_w are a written 1 and a written 0 at the same time (a check of the run).
* The whole deck is written here (nothing in it is generated); una/ sends it unchanged
* (una/bench_butterfly.py).
.param trim_code=4
vvdd vdd 0 {vdd}
* ---- the write phase: row 5 written with 0x5555 (a3..a0 = 0101), wr_en set up 1.25 us before clk
* rises at 2.5 us; inputs through 100 kohm, 50 ns edges.
vclk clks 0 pwl(0 0 2.475u 0 2.525u {vdd} 4.975u {vdd} 5.025u 0)
rclk clks clk 100k
vwr wrs 0 pwl(0 0 1.225u 0 1.275u {vdd})
rwr wrs wr_en 100k
va0 a0 0 {vdd}
va1 a1 0 0
va2 a2 0 {vdd}
va3 a3 0 0
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*floor(trim_code/4)}
xpre clk wr_en a0 a1 a2 a3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15 pre_b wph wph_b gen_en gen_en_b vdd 0 una_predec
xgen gen_en trim0 trim1 trim2 hd_bias hd_gate vdd 0 una_hdbias
chdb hd_bias 0 10f
* the other rows' word lines: wire only (unselected, they are not boosted)
cwl0 wl0 0 8f
cwl1 wl1 0 8f
cwl2 wl2 0 8f
cwl3 wl3 0 8f
cwl4 wl4 0 8f
cwl6 wl6 0 8f
cwl7 wl7 0 8f
cwl8 wl8 0 8f
cwl9 wl9 0 8f
cwl10 wl10 0 8f
cwl11 wl11 0 8f
cwl12 wl12 0 8f
cwl13 wl13 0 8f
cwl14 wl14 0 8f
cwl15 wl15 0 8f
cwln0 wln0 0 8f
cwln1 wln1 0 8f
cwln2 wln2 0 8f
cwln3 wln3 0 8f
cwln4 wln4 0 8f
cwln6 wln6 0 8f
cwln7 wln7 0 8f
cwln8 wln8 0 8f
cwln9 wln9 0 8f
cwln10 wln10 0 8f
cwln11 wln11 0 8f
cwln12 wln12 0 8f
cwln13 wln13 0 8f
cwln14 wln14 0 8f
cwln15 wln15 0 8f
cwl5 wl5 0 8f
cwln5 wln5 0 8f
cpre pre_b 0 10f
cwph wph 0 10f
cwphb wph_b 0 10f
* 16 columns: write driver, row 5's cell (starting opposite to its data), 30 fF of bitline for the
* other 15 cells' junctions and the wire; even columns write 1, odd columns write 0.
vd1 d1 0 {vdd}
vd0 d0 0 0
xw_0 d1 wph wph_b gen_en bl_0 vg_0 hd_bias hd_gate vdd 0 una_wdrv
xc_0 bl_0 wl5 wln5 q_0 qb_0 vg_0 vdd 0 una_bitcell
cbl_0 bl_0 0 30f
xw_1 d0 wph wph_b gen_en bl_1 vg_1 hd_bias hd_gate vdd 0 una_wdrv
xc_1 bl_1 wl5 wln5 q_1 qb_1 vg_1 vdd 0 una_bitcell
cbl_1 bl_1 0 30f
xw_2 d1 wph wph_b gen_en bl_2 vg_2 hd_bias hd_gate vdd 0 una_wdrv
xc_2 bl_2 wl5 wln5 q_2 qb_2 vg_2 vdd 0 una_bitcell
cbl_2 bl_2 0 30f
xw_3 d0 wph wph_b gen_en bl_3 vg_3 hd_bias hd_gate vdd 0 una_wdrv
xc_3 bl_3 wl5 wln5 q_3 qb_3 vg_3 vdd 0 una_bitcell
cbl_3 bl_3 0 30f
xw_4 d1 wph wph_b gen_en bl_4 vg_4 hd_bias hd_gate vdd 0 una_wdrv
xc_4 bl_4 wl5 wln5 q_4 qb_4 vg_4 vdd 0 una_bitcell
cbl_4 bl_4 0 30f
xw_5 d0 wph wph_b gen_en bl_5 vg_5 hd_bias hd_gate vdd 0 una_wdrv
xc_5 bl_5 wl5 wln5 q_5 qb_5 vg_5 vdd 0 una_bitcell
cbl_5 bl_5 0 30f
xw_6 d1 wph wph_b gen_en bl_6 vg_6 hd_bias hd_gate vdd 0 una_wdrv
xc_6 bl_6 wl5 wln5 q_6 qb_6 vg_6 vdd 0 una_bitcell
cbl_6 bl_6 0 30f
xw_7 d0 wph wph_b gen_en bl_7 vg_7 hd_bias hd_gate vdd 0 una_wdrv
xc_7 bl_7 wl5 wln5 q_7 qb_7 vg_7 vdd 0 una_bitcell
cbl_7 bl_7 0 30f
xw_8 d1 wph wph_b gen_en bl_8 vg_8 hd_bias hd_gate vdd 0 una_wdrv
xc_8 bl_8 wl5 wln5 q_8 qb_8 vg_8 vdd 0 una_bitcell
cbl_8 bl_8 0 30f
xw_9 d0 wph wph_b gen_en bl_9 vg_9 hd_bias hd_gate vdd 0 una_wdrv
xc_9 bl_9 wl5 wln5 q_9 qb_9 vg_9 vdd 0 una_bitcell
cbl_9 bl_9 0 30f
xw_10 d1 wph wph_b gen_en bl_10 vg_10 hd_bias hd_gate vdd 0 una_wdrv
xc_10 bl_10 wl5 wln5 q_10 qb_10 vg_10 vdd 0 una_bitcell
cbl_10 bl_10 0 30f
xw_11 d0 wph wph_b gen_en bl_11 vg_11 hd_bias hd_gate vdd 0 una_wdrv
xc_11 bl_11 wl5 wln5 q_11 qb_11 vg_11 vdd 0 una_bitcell
cbl_11 bl_11 0 30f
xw_12 d1 wph wph_b gen_en bl_12 vg_12 hd_bias hd_gate vdd 0 una_wdrv
xc_12 bl_12 wl5 wln5 q_12 qb_12 vg_12 vdd 0 una_bitcell
cbl_12 bl_12 0 30f
xw_13 d0 wph wph_b gen_en bl_13 vg_13 hd_bias hd_gate vdd 0 una_wdrv
xc_13 bl_13 wl5 wln5 q_13 qb_13 vg_13 vdd 0 una_bitcell
cbl_13 bl_13 0 30f
xw_14 d1 wph wph_b gen_en bl_14 vg_14 hd_bias hd_gate vdd 0 una_wdrv
xc_14 bl_14 wl5 wln5 q_14 qb_14 vg_14 vdd 0 una_bitcell
cbl_14 bl_14 0 30f
xw_15 d0 wph wph_b gen_en bl_15 vg_15 hd_bias hd_gate vdd 0 una_wdrv
xc_15 bl_15 wl5 wln5 q_15 qb_15 vg_15 vdd 0 una_bitcell
cbl_15 bl_15 0 30f
* Start state of the written row's cells (opposite to their data), held in the operating point only:
* each hold is a B-source that ties its node to the level through 1 S at time = 0 and carries no
* current once time > 0 (in place of .ic, which ngspice forces by a search over all nodes on every
* load of the operating point; doc/numerics.md). The direct operating-point iteration is skipped:
* it fails here and gmin stepping finds the point.
.option noopiter
bhold_q_0 q_0 0 i = time > 0 ? 0 : 1*(v(q_0) - 0)
bhold_qb_0 qb_0 0 i = time > 0 ? 0 : 1*(v(qb_0) - {vdd})
bhold_q_2 q_2 0 i = time > 0 ? 0 : 1*(v(q_2) - 0)
bhold_qb_2 qb_2 0 i = time > 0 ? 0 : 1*(v(qb_2) - {vdd})
bhold_q_4 q_4 0 i = time > 0 ? 0 : 1*(v(q_4) - 0)
bhold_qb_4 qb_4 0 i = time > 0 ? 0 : 1*(v(qb_4) - {vdd})
bhold_q_6 q_6 0 i = time > 0 ? 0 : 1*(v(q_6) - 0)
bhold_qb_6 qb_6 0 i = time > 0 ? 0 : 1*(v(qb_6) - {vdd})
bhold_q_8 q_8 0 i = time > 0 ? 0 : 1*(v(q_8) - 0)
bhold_qb_8 qb_8 0 i = time > 0 ? 0 : 1*(v(qb_8) - {vdd})
bhold_q_10 q_10 0 i = time > 0 ? 0 : 1*(v(q_10) - 0)
bhold_qb_10 qb_10 0 i = time > 0 ? 0 : 1*(v(qb_10) - {vdd})
bhold_q_12 q_12 0 i = time > 0 ? 0 : 1*(v(q_12) - 0)
bhold_qb_12 qb_12 0 i = time > 0 ? 0 : 1*(v(qb_12) - {vdd})
bhold_q_14 q_14 0 i = time > 0 ? 0 : 1*(v(q_14) - 0)
bhold_qb_14 qb_14 0 i = time > 0 ? 0 : 1*(v(qb_14) - {vdd})
bhold_q_1 q_1 0 i = time > 0 ? 0 : 1*(v(q_1) - {vdd})
bhold_qb_1 qb_1 0 i = time > 0 ? 0 : 1*(v(qb_1) - 0)
bhold_q_3 q_3 0 i = time > 0 ? 0 : 1*(v(q_3) - {vdd})
bhold_qb_3 qb_3 0 i = time > 0 ? 0 : 1*(v(qb_3) - 0)
bhold_q_5 q_5 0 i = time > 0 ? 0 : 1*(v(q_5) - {vdd})
bhold_qb_5 qb_5 0 i = time > 0 ? 0 : 1*(v(qb_5) - 0)
bhold_q_7 q_7 0 i = time > 0 ? 0 : 1*(v(q_7) - {vdd})
bhold_qb_7 qb_7 0 i = time > 0 ? 0 : 1*(v(qb_7) - 0)
bhold_q_9 q_9 0 i = time > 0 ? 0 : 1*(v(q_9) - {vdd})
bhold_qb_9 qb_9 0 i = time > 0 ? 0 : 1*(v(qb_9) - 0)
bhold_q_11 q_11 0 i = time > 0 ? 0 : 1*(v(q_11) - {vdd})
bhold_qb_11 qb_11 0 i = time > 0 ? 0 : 1*(v(qb_11) - 0)
bhold_q_13 q_13 0 i = time > 0 ? 0 : 1*(v(q_13) - {vdd})
bhold_qb_13 qb_13 0 i = time > 0 ? 0 : 1*(v(qb_13) - 0)
bhold_q_15 q_15 0 i = time > 0 ? 0 : 1*(v(q_15) - {vdd})
bhold_qb_15 qb_15 0 i = time > 0 ? 0 : 1*(v(qb_15) - 0)
.csparam vddc={vdd}
.control
save v(wl5) v(wln5) v(hd_bias) v(q_0) v(qb_0) v(q_1) v(qb_1) v(q_2) v(qb_2) v(q_3) v(qb_3) v(q_4) v(qb_4) v(q_5) v(qb_5) v(q_6) v(qb_6) v(q_7) v(qb_7) v(q_8) v(qb_8) v(q_9) v(qb_9) v(q_10) v(qb_10) v(q_11) v(qb_11) v(q_12) v(qb_12) v(q_13) v(qb_13) v(q_14) v(qb_14) v(q_15) v(qb_15)
tran 10n 3.6u 0 20n
* start check of the held cells at 10 ns (python3 -m una butterfly: |Q - QB| >= 0.9 vdd, in the
* state opposite to the data)
meas tran q_s0 find v(q_0) at=10n
meas tran qb_s0 find v(qb_0) at=10n
meas tran q_s1 find v(q_1) at=10n
meas tran qb_s1 find v(qb_1) at=10n
meas tran q_s2 find v(q_2) at=10n
meas tran qb_s2 find v(qb_2) at=10n
meas tran q_s3 find v(q_3) at=10n
meas tran qb_s3 find v(qb_3) at=10n
meas tran q_s4 find v(q_4) at=10n
meas tran qb_s4 find v(qb_4) at=10n
meas tran q_s5 find v(q_5) at=10n
meas tran qb_s5 find v(qb_5) at=10n
meas tran q_s6 find v(q_6) at=10n
meas tran qb_s6 find v(qb_6) at=10n
meas tran q_s7 find v(q_7) at=10n
meas tran qb_s7 find v(qb_7) at=10n
meas tran q_s8 find v(q_8) at=10n
meas tran qb_s8 find v(qb_8) at=10n
meas tran q_s9 find v(q_9) at=10n
meas tran qb_s9 find v(qb_9) at=10n
meas tran q_s10 find v(q_10) at=10n
meas tran qb_s10 find v(qb_10) at=10n
meas tran q_s11 find v(q_11) at=10n
meas tran qb_s11 find v(qb_11) at=10n
meas tran q_s12 find v(q_12) at=10n
meas tran qb_s12 find v(qb_12) at=10n
meas tran q_s13 find v(q_13) at=10n
meas tran qb_s13 find v(qb_13) at=10n
meas tran q_s14 find v(q_14) at=10n
meas tran qb_s14 find v(qb_14) at=10n
meas tran q_s15 find v(q_15) at=10n
meas tran qb_s15 find v(qb_15) at=10n
meas tran wl_w find v(wl5) at=3.5u
meas tran wln_w find v(wln5) at=3.5u
meas tran hdb_w find v(hd_bias) at=3.5u
meas tran q1_w find v(q_0) at=3.5u
meas tran q0_w find v(q_1) at=3.5u
let wl_boost_mv = (wl_w - vddc) * 1000
let wln_boost_mv = -wln_w * 1000
let hd_bias_mv = hdb_w * 1000
echo "wl_boost_mv = $&wl_boost_mv"
echo "wln_boost_mv = $&wln_boost_mv"
echo "hd_bias_mv = $&hd_bias_mv"
.endc

* una-sram reduced trim deck: the generator, 16 column rails and one whole column, for the trim search
* [R7]. una/ runs it at 27 C and 0.5 V for the point's process and sample (the header's .temp and
* vdd retargeted, its mismatch seed kept) and sweeps the 8 codes in one run (alterparam keeps the
* sample). Each code: a write of 1 into cell 0 (stored 0, its 15 neighbours 0) with every one of the
* 16 columns writing 1, so that all 16 virGND rails meet hd_bias, from a cold generator; virGND of
* the whole column is taken 100 ns before the write phase ends (after the flip): virgnd_c<code>.
* The phase controls are ideal ramps with una_predec's order: gen_en 1.25 us before the clock,
* precharge off, write phase (BL at din), then WL and WLN, overdriven by 0.3 V as una_predec's
* bootstrap does (wph_b, the write driver's gate rail, too).
* The whole deck is written here (nothing in it is generated; levels from {vdd}); una/ sends it
* unchanged (una/bench_common.py, search_trim) before every bench that writes.
.param trim_code=4
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*floor(trim_code/4)}
vgen gen_en 0 pwl(0 0 0.975u 0 1.025u {vdd})
vpre pre_b 0 pwl(0 0 2.275u 0 2.325u {vdd})
vwph wph 0 pwl(0 0 2.325u 0 2.375u {vdd} 4.725u {vdd} 4.775u 0)
vwphb wph_b 0 pwl(0 {vdd} 2.325u {vdd} 2.375u 0 2.475u 0 2.485u -0.3 4.725u -0.3 4.775u {vdd})
vwl0 wl0 0 pwl(0 0 2.425u 0 2.475u {vdd} 2.485u {vdd+0.3} 4.725u {vdd+0.3} 4.775u 0)
vwln0 wln0 0 pwl(0 {vdd} 2.425u {vdd} 2.475u 0 2.485u -0.3 4.725u -0.3 4.775u {vdd})
voff woff 0 0
vonb wonb 0 {vdd}
vdin din 0 {vdd}
xgen gen_en trim0 trim1 trim2 hd_bias hd_gate vdd 0 una_hdbias
* the hd_bias line across the array, as in una_sram
chdb hd_bias 0 10f
* the whole column (bit 0)
xcol wl0 woff woff woff woff woff woff woff woff woff woff woff woff woff woff woff wln0 wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb wonb pre_b wph wph_b gen_en din dout hd_bias hd_gate vdd 0 una_column
cdout dout 0 20f
* the other 15 columns' rails: each una_wdrv with its BL and rail wire loads and 16 cells' junctions
xw1 din wph wph_b gen_en bl1 vg1 hd_bias hd_gate vdd 0 una_wdrv
cbl1 bl1 0 30f
cvg1 vg1 0 10f
xw2 din wph wph_b gen_en bl2 vg2 hd_bias hd_gate vdd 0 una_wdrv
cbl2 bl2 0 30f
cvg2 vg2 0 10f
xw3 din wph wph_b gen_en bl3 vg3 hd_bias hd_gate vdd 0 una_wdrv
cbl3 bl3 0 30f
cvg3 vg3 0 10f
xw4 din wph wph_b gen_en bl4 vg4 hd_bias hd_gate vdd 0 una_wdrv
cbl4 bl4 0 30f
cvg4 vg4 0 10f
xw5 din wph wph_b gen_en bl5 vg5 hd_bias hd_gate vdd 0 una_wdrv
cbl5 bl5 0 30f
cvg5 vg5 0 10f
xw6 din wph wph_b gen_en bl6 vg6 hd_bias hd_gate vdd 0 una_wdrv
cbl6 bl6 0 30f
cvg6 vg6 0 10f
xw7 din wph wph_b gen_en bl7 vg7 hd_bias hd_gate vdd 0 una_wdrv
cbl7 bl7 0 30f
cvg7 vg7 0 10f
xw8 din wph wph_b gen_en bl8 vg8 hd_bias hd_gate vdd 0 una_wdrv
cbl8 bl8 0 30f
cvg8 vg8 0 10f
xw9 din wph wph_b gen_en bl9 vg9 hd_bias hd_gate vdd 0 una_wdrv
cbl9 bl9 0 30f
cvg9 vg9 0 10f
xw10 din wph wph_b gen_en bl10 vg10 hd_bias hd_gate vdd 0 una_wdrv
cbl10 bl10 0 30f
cvg10 vg10 0 10f
xw11 din wph wph_b gen_en bl11 vg11 hd_bias hd_gate vdd 0 una_wdrv
cbl11 bl11 0 30f
cvg11 vg11 0 10f
xw12 din wph wph_b gen_en bl12 vg12 hd_bias hd_gate vdd 0 una_wdrv
cbl12 bl12 0 30f
cvg12 vg12 0 10f
xw13 din wph wph_b gen_en bl13 vg13 hd_bias hd_gate vdd 0 una_wdrv
cbl13 bl13 0 30f
cvg13 vg13 0 10f
xw14 din wph wph_b gen_en bl14 vg14 hd_bias hd_gate vdd 0 una_wdrv
cbl14 bl14 0 30f
cvg14 vg14 0 10f
xw15 din wph wph_b gen_en bl15 vg15 hd_bias hd_gate vdd 0 una_wdrv
cbl15 bl15 0 30f
cvg15 vg15 0 10f
* start state: every cell of the column stores 0
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd}
.ic v(xcol.q1)=0 v(xcol.qb1)={vdd}
.ic v(xcol.q2)=0 v(xcol.qb2)={vdd}
.ic v(xcol.q3)=0 v(xcol.qb3)={vdd}
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd}
.ic v(xcol.q5)=0 v(xcol.qb5)={vdd}
.ic v(xcol.q6)=0 v(xcol.qb6)={vdd}
.ic v(xcol.q7)=0 v(xcol.qb7)={vdd}
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd}
.ic v(xcol.q9)=0 v(xcol.qb9)={vdd}
.ic v(xcol.q10)=0 v(xcol.qb10)={vdd}
.ic v(xcol.q11)=0 v(xcol.qb11)={vdd}
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd}
.ic v(xcol.q13)=0 v(xcol.qb13)={vdd}
.ic v(xcol.q14)=0 v(xcol.qb14)={vdd}
.ic v(xcol.q15)=0 v(xcol.qb15)={vdd}
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code=$code
  reset
  tran 10n 5u 0 50n
  meas tran q0_w0 find v(xcol.q0) at=10n
  meas tran qb0_w0 find v(xcol.qb0) at=10n
  echo "q0_w0_c$code = $&q0_w0"
  echo "qb0_w0_c$code = $&qb0_w0"
  meas tran q0_w1 find v(xcol.q1) at=10n
  meas tran qb0_w1 find v(xcol.qb1) at=10n
  echo "q0_w1_c$code = $&q0_w1"
  echo "qb0_w1_c$code = $&qb0_w1"
  meas tran q0_w2 find v(xcol.q2) at=10n
  meas tran qb0_w2 find v(xcol.qb2) at=10n
  echo "q0_w2_c$code = $&q0_w2"
  echo "qb0_w2_c$code = $&qb0_w2"
  meas tran q0_w3 find v(xcol.q3) at=10n
  meas tran qb0_w3 find v(xcol.qb3) at=10n
  echo "q0_w3_c$code = $&q0_w3"
  echo "qb0_w3_c$code = $&qb0_w3"
  meas tran q0_w4 find v(xcol.q4) at=10n
  meas tran qb0_w4 find v(xcol.qb4) at=10n
  echo "q0_w4_c$code = $&q0_w4"
  echo "qb0_w4_c$code = $&qb0_w4"
  meas tran q0_w5 find v(xcol.q5) at=10n
  meas tran qb0_w5 find v(xcol.qb5) at=10n
  echo "q0_w5_c$code = $&q0_w5"
  echo "qb0_w5_c$code = $&qb0_w5"
  meas tran q0_w6 find v(xcol.q6) at=10n
  meas tran qb0_w6 find v(xcol.qb6) at=10n
  echo "q0_w6_c$code = $&q0_w6"
  echo "qb0_w6_c$code = $&qb0_w6"
  meas tran q0_w7 find v(xcol.q7) at=10n
  meas tran qb0_w7 find v(xcol.qb7) at=10n
  echo "q0_w7_c$code = $&q0_w7"
  echo "qb0_w7_c$code = $&qb0_w7"
  meas tran q0_w8 find v(xcol.q8) at=10n
  meas tran qb0_w8 find v(xcol.qb8) at=10n
  echo "q0_w8_c$code = $&q0_w8"
  echo "qb0_w8_c$code = $&qb0_w8"
  meas tran q0_w9 find v(xcol.q9) at=10n
  meas tran qb0_w9 find v(xcol.qb9) at=10n
  echo "q0_w9_c$code = $&q0_w9"
  echo "qb0_w9_c$code = $&qb0_w9"
  meas tran q0_w10 find v(xcol.q10) at=10n
  meas tran qb0_w10 find v(xcol.qb10) at=10n
  echo "q0_w10_c$code = $&q0_w10"
  echo "qb0_w10_c$code = $&qb0_w10"
  meas tran q0_w11 find v(xcol.q11) at=10n
  meas tran qb0_w11 find v(xcol.qb11) at=10n
  echo "q0_w11_c$code = $&q0_w11"
  echo "qb0_w11_c$code = $&qb0_w11"
  meas tran q0_w12 find v(xcol.q12) at=10n
  meas tran qb0_w12 find v(xcol.qb12) at=10n
  echo "q0_w12_c$code = $&q0_w12"
  echo "qb0_w12_c$code = $&qb0_w12"
  meas tran q0_w13 find v(xcol.q13) at=10n
  meas tran qb0_w13 find v(xcol.qb13) at=10n
  echo "q0_w13_c$code = $&q0_w13"
  echo "qb0_w13_c$code = $&qb0_w13"
  meas tran q0_w14 find v(xcol.q14) at=10n
  meas tran qb0_w14 find v(xcol.qb14) at=10n
  echo "q0_w14_c$code = $&q0_w14"
  echo "qb0_w14_c$code = $&qb0_w14"
  meas tran q0_w15 find v(xcol.q15) at=10n
  meas tran qb0_w15 find v(xcol.qb15) at=10n
  echo "q0_w15_c$code = $&q0_w15"
  echo "qb0_w15_c$code = $&qb0_w15"
  meas tran vg find v(xcol.virgnd) at=4.65u
  meas tran qend find v(xcol.q0) at=4.65u
  echo "virgnd_c$code = $&vg"
  echo "qend_c$code = $&qend"
end
.endc

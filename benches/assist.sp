* una-sram assist bench (stretch row assist_speedup, tt, schematic): the assisted write against the
* same cell with its rails held. Two columns share una_predec and din0: xa takes its assist levels
* from una_hdbias (the held trim code), xh has hd_bias and hd_gate on vss, so its tap keeps virGND on
* vss and its rail charger is off: the same cell, rails held (the pull-ups sit on vdd in both).
* Figures (python3 -m una assist): write_speedup (write of 1, held / assisted: only a column writing 1
* is assisted), the assisted and held write times of both directions, trim_code.
*
* In this deck: the circuit, the stimulus, the start state, the measures and the analysis. Generated,
* levels as {vdd} expressions, by `make decks` (python3 -m una decks benches; una/bench_assist.py):
* assist_stim.inc, assist_ic.inc, assist_meas.inc. The rest is written here.
* Run by python3 -m una assist [R7]: it searches the trim code on the reduced deck
* (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, sets trim_code below
* to it, runs this deck at the point and judges the measures.
.param trim_code=4
vvdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*floor(trim_code/4)}
xpre clk wr_en a0 a1 a2 a3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15 pre_b wph wph_b gen_en gen_en_b vdd 0 una_predec
xgen gen_en trim0 trim1 trim2 hd_bias hd_gate vdd 0 una_hdbias
* wire loads as in una_sram
chdb hd_bias 0 10f
xa wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15 pre_b wph wph_b gen_en din0 dout_a hd_bias hd_gate vdd 0 una_column
xh wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15 pre_b wph wph_b gen_en din0 dout_h 0 0 vdd 0 una_column
cdouta dout_a 0 20f
cdouth dout_h 0 20f
cwl0 wl0 0 8f
cwln0 wln0 0 8f
cwl1 wl1 0 8f
cwln1 wln1 0 8f
cwl2 wl2 0 8f
cwln2 wln2 0 8f
cwl3 wl3 0 8f
cwln3 wln3 0 8f
cwl4 wl4 0 8f
cwln4 wln4 0 8f
cwl5 wl5 0 8f
cwln5 wln5 0 8f
cwl6 wl6 0 8f
cwln6 wln6 0 8f
cwl7 wl7 0 8f
cwln7 wln7 0 8f
cwl8 wl8 0 8f
cwln8 wln8 0 8f
cwl9 wl9 0 8f
cwln9 wln9 0 8f
cwl10 wl10 0 8f
cwln10 wln10 0 8f
cwl11 wl11 0 8f
cwln11 wln11 0 8f
cwl12 wl12 0 8f
cwln12 wln12 0 8f
cwl13 wl13 0 8f
cwln13 wln13 0 8f
cwl14 wl14 0 8f
cwln14 wln14 0 8f
cwl15 wl15 0 8f
cwln15 wln15 0 8f

* ---- stimulus: 4 cycles of 5 us, clk low 2.5 us then high 2.5 us. Cycles 0, 1 idle (clock stopped
* low, the generator off); cycle 2 writes 0 into word 5, cycle 3 writes 1 into word 6 (din0; a0..a3
* address). Inputs through 100 kohm with 50 ns edges, changing 1.25 us after clk falls; levels 0
* and {vdd}.
.include assist_stim.inc

* ---- start state: Q and QB of every cell of both columns by .ic: word 5 stores 1, the others 0.
.include assist_ic.inc

* ---- measures
* Start check (assist_meas.inc): q0_xa_wW, qb0_xa_wW, q0_xh_wW, qb0_xh_wW = v(Q), v(QB) of every cell
* at 10 ns; the run is void unless each holds |Q - QB| >= 0.9 vdd in its stated polarity [R8].
.include assist_meas.inc
* The writes: clk through {0.5*vdd} (tclk), the written cell's Q crossing QB (tflip), and its Q 100 ns
* before clk falls (qend: whether a held cell that never crossed flipped at all). Each search starts
* 0.5 us before its clock rise. A write time is tflip - tclk; write_speedup = held / assisted, writing 1.
* cycle 2: word 5 written 0
.meas tran tclk_c2 when v(clk)={0.5*vdd} rise=1 td=12u
.meas tran tflip_xa_c2 when v(xa.q5)=v(xa.qb5) fall=1 td=12u
.meas tran qend_xa_c2 find v(xa.q5) at=14.9u
.meas tran tflip_xh_c2 when v(xh.q5)=v(xh.qb5) fall=1 td=12u
.meas tran qend_xh_c2 find v(xh.q5) at=14.9u
* cycle 3: word 6 written 1
.meas tran tclk_c3 when v(clk)={0.5*vdd} rise=1 td=17u
.meas tran tflip_xa_c3 when v(xa.q6)=v(xa.qb6) rise=1 td=17u
.meas tran qend_xa_c3 find v(xa.q6) at=19.9u
.meas tran tflip_xh_c3 when v(xh.q6)=v(xh.qb6) rise=1 td=17u
.meas tran qend_xh_c3 find v(xh.q6) at=19.9u

* ---- analysis: 100 ns maximum step [R9] (doc/numerics.md, study 2).
.tran 10n 20.2u 0 100n

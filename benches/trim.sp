* una-sram trim bench: virGND in writes with the held code (virgnd_mv, after the flip, the written
* column farthest from 90 mV; virgnd_peak_mv), at the untrimmed code 4 (virgnd_untrimmed_mv), and the
* settling of hd_bias for the first write after a stopped clock (settle_us from wr_en's 50% rise,
* settle_margin_us to the WL's 50% rise) [R3, R5]. Writes: a lone 1 over zeros, 0xFFFF over an all-0
* array (every virGND rail on hd_bias: doc/design_review.rst, case 1), a lone 0 over ones and 0x0000
* over ones [R1]. A virGND figure is printed only where every write of its run flipped, a settling
* figure only where hd_bias ends the write inside 70..110 mV.
*
* In this deck: the macro and its loads (macro.inc), the stimulus, the start state, the measures and
* the analysis. Generated, levels as {vdd} expressions, by `make decks` (python3 -m una decks
* benches): trim_stim.inc, trim_ic.inc and trim_meas.inc (una/bench_trim.py), macro_start_meas.inc
* and macro_save.inc (una/bench_common.py). The rest is written here.
* Run by python3 -m una trim [R7]: it searches the trim code on the reduced deck
* (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, runs this deck at
* the point twice, with trim_code below set to that code and set to 4, and judges the measures.
.param trim_code=4
.include macro.inc

* ---- stimulus: 8 cycles of 5 us, clk low 2.5 us (precharge) then high 2.5 us (access). Cycles 0..3
* idle (clock stopped low, wr_en low: the generator is off); cycle 4 writes 0x0001 into word 0, cycles
* 5, 6, 7 write 0xFFFF, 0xFFFE and 0x0000 into word 1. Every input through 100 kohm with 50 ns edges,
* changing 1.25 us after clk falls; levels 0 and {vdd}.
.include trim_stim.inc

* ---- start state: Q and QB of every cell by .ic, every cell storing 0.
.include trim_ic.inc

* ---- measures. Cycle K's clk rises at K*5u + 2.5u and falls at (K+1)*5u; each search starts 0.5 us
* before the rise (td = K*5u + 2u).
* Start check (macro_start_meas.inc): q0_wW_bB, qb0_wW_bB = v(Q), v(QB) of every cell at 10 ns; the
* run is void unless each holds |Q - QB| >= 0.9 vdd in its stated polarity [R8].
.include macro_start_meas.inc
* Per cycle (trim_meas.inc):
*   every write K, as in benches/pattern.sp: tclk_cK (clk through {0.5*vdd}) and tflip_cK_bB (Q
*     crosses QB) of every flipping bit; a write that did not flip voids the virGND figures;
*   every column B writing 1 in write K:
*     vgnd_cK_bB   find v(xdut.xcolB.virgnd) at=(K+1)*5u-100n          (after the flip)
*                  virgnd_mv is the one farthest from 90 mV, virgnd_min_mv and virgnd_max_mv the spread
*     vgpk_cK_bB   max v(xdut.xcolB.virgnd) from=K*5u+2.5u to=(K+1)*5u-100n      virgnd_peak_mv, the largest
*   the first write (cycle 4), every 25 ns from wr_en's 50% rise (21.25 us) to 24.9 us:
*     hdb_sI       find v(xdut.hd_bias) at=21.25u+I*25n
*                  settle_us: from 21.25 us to the first sample after which hd_bias stays within
*                  10 mV of its last sample (hd_bias_final_mv)
.include trim_meas.inc
* The word line's 50% rise in the first write: settle_margin_us = twl_c4 - the settling time.
.meas tran twl_c4 when v(xdut.wl0)={0.5*vdd} rise=1 td=22u
* The average supply current over the 8 cycles (read by the checker; no figure of this bench).
.meas tran ivdd_avg avg i(vvdd) from=0 to=40u

* ---- analysis: 100 ns maximum step [R9] (doc/numerics.md, study 2). Only what the measures read is
* kept: the macro's (macro_save.inc), hd_bias, word line 0 and every column's virGND.
.include macro_save.inc
.save v(xdut.hd_bias) v(xdut.wl0) v(xdut.xcol0.virgnd) v(xdut.xcol1.virgnd) v(xdut.xcol2.virgnd)
.save v(xdut.xcol3.virgnd) v(xdut.xcol4.virgnd) v(xdut.xcol5.virgnd) v(xdut.xcol6.virgnd)
.save v(xdut.xcol7.virgnd) v(xdut.xcol8.virgnd) v(xdut.xcol9.virgnd) v(xdut.xcol10.virgnd)
.save v(xdut.xcol11.virgnd) v(xdut.xcol12.virgnd) v(xdut.xcol13.virgnd) v(xdut.xcol14.virgnd)
.save v(xdut.xcol15.virgnd)
.tran 10n 40.2u 0 100n

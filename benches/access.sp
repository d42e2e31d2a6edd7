* una-sram access bench: one word, few cycles, both write directions, the worst bit: read_access_us
* (clk 50% to dout 50%, reads of 0) and write_time_us (clk 50% to the written cell's Q and QB crossing).
* The first write comes from a cold generator after a stopped clock [R3]; the words written are a lone
* 1 over zeros, all ones over zeros, a lone 0 over ones [R1]; the reads include a 1 against 15 stored
* zeros in its column and 0s against 15 stored ones (doc/design_review.rst, case 3).
* Figures (python3 -m una access): read_access_us, write_time_us, write_time_cold_us, bit_errors,
* trim_code; a read or a write that did not happen voids them.
*
* In this deck: the macro and its loads (macro.inc), the stimulus, the start state, the measures and
* the analysis. Generated, levels as {vdd} expressions, by `make decks` (python3 -m una decks
* benches): access_stim.inc, access_ic.inc and access_meas.inc (una/bench_access.py),
* macro_start_meas.inc and macro_save.inc (una/bench_common.py). The rest is written here.
* Run by python3 -m una access [R7]: it searches the trim code on the reduced deck
* (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, sets trim_code below
* to it, runs this deck at the point and judges the measures (una.pattern.check).
.param trim_code=4
.include macro.inc

* ---- stimulus: 12 cycles of 5 us, clk low 2.5 us (precharge) then high 2.5 us (access). Cycles 0..3
* idle (clock stopped low, wr_en low: the generator is off); then word 5 is written and read back with
* 0x0001 (cycles 4, 5), 0xFFFF (6, 7), 0xFFFE (8, 9) and 0x0000 (10, 11). Every input through
* 100 kohm with 50 ns edges, changing 1.25 us after clk falls; levels 0 and {vdd}.
.include access_stim.inc

* ---- start state: Q and QB of every cell by .ic. Column 0 stores 0 in every word; columns 1..15
* store 1 in every word but word 5, which stores 0: the first write is a lone 1 over zeros, and its
* read is a 1 against 15 stored zeros (bit 0) and 0s against 15 stored ones (bits 1..15).
.include access_ic.inc

* ---- measures. Cycle K's clk rises at K*5u + 2.5u and falls at (K+1)*5u; each search starts 0.5 us
* before the rise (td = K*5u + 2u), so that it belongs to its cycle.
* Start check (macro_start_meas.inc): q0_wW_bB, qb0_wW_bB = v(Q), v(QB) of every cell at 10 ns; the
* run is void unless each holds |Q - QB| >= 0.9 vdd in its stated polarity [R8].
.include macro_start_meas.inc
* The cold write (cycle 4, 0x0001 over 0x0000: bit 0 alone flips):
* write_time_cold_us = tflip_c4_b0 - tclk_c4.
.meas tran tclk_c4 when v(clk)={0.5*vdd} rise=1 td=22u
.meas tran tflip_c4_b0 when v(xdut.xcol0.q5)=v(xdut.xcol0.qb5) rise=1 td=22u
* Per bit (access_meas.inc), as in benches/pattern.sp:
*   reads (cycles 5, 7, 9, 11), every bit B:
*     d_cK_bB      find v(doutB) at=(K+1)*5u-100n                  a bit error on the wrong side of vdd/2
*     ta_cK_bB     trig v(clk) val={0.5*vdd} rise=1 td=K*5u+2u targ v(doutB) val={0.5*vdd} fall=1 td=K*5u+2u
*                  reads of 0 only; read_access_us is the largest
*   the other writes (cycles 6, 8, 10), every flipping bit B:
*     tclk_cK      when v(clk)={0.5*vdd} rise=1 td=K*5u+2u
*     tflip_cK_bB  when v(xdut.xcolB.q5)=v(xdut.xcolB.qb5) rise=1 (writing 1; fall=1 writing 0) td=K*5u+2u
*                  write_time_us is the largest tflip - tclk over all four writes
.include access_meas.inc
* The average supply current over the 12 cycles (read by the checker; no figure of this bench).
.meas tran ivdd_avg avg i(vvdd) from=0 to=60u

* ---- analysis: 100 ns maximum step [R9] (doc/numerics.md, study 2). Only what the measures read is kept.
.include macro_save.inc
.tran 10n 60.2u 0 100n

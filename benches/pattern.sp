* una-sram pattern bench: the specification's checkerboard and its inverse on every word, with a
* second read pass [R8], 80 cycles at 200 kHz on the whole macro, from the inverse of the first write.
* Figures (python3 -m una pattern): bit_errors, read_access_us, write_time_us, avg_power_uw, trim_code.
*
* In this deck: the macro and its loads (macro.inc), the stimulus, the start state, the measures and
* the analysis. Generated, levels as {vdd} expressions so that one file serves every point, by
* `make decks` (python3 -m una decks benches): pattern_stim.inc, pattern_ic.inc and pattern_meas.inc
* (una/bench_pattern.py), macro_start_meas.inc and macro_save.inc (una/bench_common.py, shared by
* the whole-macro benches). The rest is written here.
* Run by python3 -m una pattern [R7]: it searches the trim code on the reduced deck
* (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, sets trim_code below
* to it, runs this deck at the point (signoff's header gives the models, .temp and .param vdd) and
* judges the measures (una.pattern.check).
.param trim_code=4
.include macro.inc

* ---- stimulus: 80 cycles of 5 us, clk low 2.5 us (precharge) then high 2.5 us (access). Cycles 0..15
* write the checkerboard (word w, bit b = (w + b) mod 2) to words 0..15, 16..31 read it, 32..47 write
* its inverse, 48..79 read it twice (a destructive read shows in the second pass). Every input through
* 100 kohm with 50 ns edges, changing 1.25 us after clk falls; levels 0 and {vdd}.
.include pattern_stim.inc

* ---- start state: Q and QB of every cell by .ic, the inverse checkerboard, so that every write
* flips every bit of its word.
.include pattern_ic.inc

* ---- measures. Cycle K's clk rises at K*5u + 2.5u and falls at (K+1)*5u; each search starts 0.5 us
* before the rise (td = K*5u + 2u), so that it belongs to its cycle.
* Start check (macro_start_meas.inc): q0_wW_bB, qb0_wW_bB = v(Q), v(QB) of every cell at 10 ns; the
* run is void unless each holds |Q - QB| >= 0.9 vdd in its stated polarity [R8].
.include macro_start_meas.inc
* Per cycle (pattern_meas.inc):
*   read cycle K, every bit B:
*     d_cK_bB      find v(doutB) at=(K+1)*5u-100n
*                  a bit error where it lies on the wrong side of vdd/2
*     ta_cK_bB     trig v(clk) val={0.5*vdd} rise=1 td=K*5u+2u targ v(doutB) val={0.5*vdd} fall=1 td=K*5u+2u
*                  reads of 0 only; read_access_us is the largest
*   write cycle K (that flips bits), every flipping bit B of word W:
*     tclk_cK      when v(clk)={0.5*vdd} rise=1 td=K*5u+2u
*     tflip_cK_bB  when v(xdut.xcolB.qW)=v(xdut.xcolB.qbW) rise=1 (writing 1; fall=1 writing 0) td=K*5u+2u
*                  write_time_us is the largest tflip - tclk
*   A sample or an access that found nothing, or an access outside its cycle, is a bit error; a cell
*   that did not cross before clk fell is a write failure. The differences are taken in una/: a param
*   measure does not survive a failed operand.
.include pattern_meas.inc
* The average supply current over the 80 cycles: avg_power_uw = vdd * |ivdd_avg|.
.meas tran ivdd_avg avg i(vvdd) from=0 to=400u

* ---- analysis: 100 ns maximum step [R9] (doc/numerics.md, study 2), the PWL corners are breakpoints;
* the stop holds the last clock edge and the average window. Only what the measures read is kept.
.include macro_save.inc
.tran 10n 400.2u 0 100n

* una-sram march bench [R8]: the address-unique and solid-data march, 96 cycles at 200 kHz on the whole
* macro from the pattern's start state: every word written with its own data (the address in every
* nibble), read in rising order; every word 0x0000, read in falling order; every word 0xFFFF, read in
* rising order. A decoder that aliases two rows, or a column that cannot hold solid data, shows as a
* bit error. Figures (python3 -m una march): bit_errors, write_failures, read_access_us,
* write_time_us, avg_power_uw, trim_code.
*
* In this deck: the macro and its loads (macro.inc), the stimulus, the start state, the measures and
* the analysis. Generated, levels as {vdd} expressions, by `make decks` (python3 -m una decks
* benches): march_stim.inc and march_meas.inc (una/bench_march.py), pattern_ic.inc (the pattern's,
* una/bench_pattern.py), macro_start_meas.inc and macro_save.inc (una/bench_common.py). The rest is
* written here.
* Run by python3 -m una march [R7]: it searches the trim code on the reduced deck
* (benches/trim_search.sp) at 27 C and 0.5 V for the point's process and sample, sets trim_code below
* to it, runs this deck at the point and judges the measures (una.pattern.check).
.param trim_code=4
.include macro.inc

* ---- stimulus: 96 cycles of 5 us, clk low 2.5 us (precharge) then high 2.5 us (access): cycles
* 0..15 write word w with w*0x1111, 16..31 read them; 32..47 write 0x0000 into words 15..0, 48..63
* read them; 64..79 write 0xFFFF into words 0..15, 80..95 read them. Every input through 100 kohm
* with 50 ns edges, changing 1.25 us after clk falls; levels 0 and {vdd}.
.include march_stim.inc

* ---- start state: Q and QB of every cell by .ic, the pattern's inverse checkerboard.
.include pattern_ic.inc

* ---- measures, as the pattern bench's (benches/pattern.sp says each). Cycle K's clk rises at
* K*5u + 2.5u; each search starts at td = K*5u + 2u.
* Start check (macro_start_meas.inc): q0_wW_bB, qb0_wW_bB = v(Q), v(QB) of every cell at 10 ns [R8].
.include macro_start_meas.inc
* Per cycle (march_meas.inc): reads d_cK_bB (dout 100 ns before clk falls) and ta_cK_bB (clk to dout
* through {0.5*vdd}, reads of 0); writes tclk_cK (clk through {0.5*vdd}) and tflip_cK_bB (Q crosses
* QB) for every bit that the write flips.
.include march_meas.inc
* The average supply current over the 96 cycles: avg_power_uw = vdd * |ivdd_avg|.
.meas tran ivdd_avg avg i(vvdd) from=0 to=480u

* ---- analysis: 100 ns maximum step [R9] (doc/numerics.md, study 2). Only what the measures read is kept.
.include macro_save.inc
.tran 10n 480.2u 0 100n

# una-sram review table

The findings R1..R9 of the design review of the plan (round 1), each with the test or run that covers
it in this project and its status: covered (the test exists and runs in CI), partly (what is missing),
not yet (why). The later cases (1..9, R10..R14) are in doc/design_review.rst.

| finding | what covers it here | status |
|---|---|---|
| R1 columns writing 0 load hd_bias | una_wdrv: the assist follows din per column (virgnd to hd_bias only in a cycle that writes a 1 in that column; no virVDD assist, doc/design_review.rst case 4). The access bench writes a lone 1 over zeros, all ones over zeros, a lone 0 over ones and all zeros (una/bench_access.py `access_case`); the trim bench writes a lone 1 over zeros, 0xFFFF over an all-0 array, a lone 0 over ones and 0x0000 over ones (una/bench_trim.py `trim_case`) and prints virgnd_mv, its spread and peak from every written column | covered; virgnd_write misses at some points (signoff/pending) |
| R2 read through the TG's NMOS alone | una_predec keeps WLN at vdd in reads and pulls it below vss only in the write phase; the butterfly bench's read curves have WL = vdd, WLN = vdd (benches/butterfly.sp); the pattern and column benches run at sf and fs at 0 C in the corner rows | covered |
| R3 generator settled before the WL opens | una_predec: gen_en is buffered wr_en, not clocked; una_hdbias keeps its level in standby (always-on keeper slice, 6.3 pF reservoir); the trim bench prints settle_us (from wr_en) and settle_margin_us (to WL 50%) for the first write after a stopped clock, only where hd_bias ends inside 70..110 mV (case 5) | covered by generator_startup (locked) and the project row settle_before_wl; both pending where they miss |
| R4 hd_vdd generated, droop bounded | superseded: with the TG overdriven in the write phase a virVDD droop breaks the write of 0 at the cold corners and helps nothing (doc/design_review.rst, case 4); the pull-ups sit on vdd and no hd_vdd is made. The butterfly still prints droop_hold_snm_mv, the hold SNM of the unselected cells of a column writing 1 (virgnd at hd_bias) and of one writing 0 | covered (by the change of architecture) |
| R5 held code stays in window at the hot end | trim search at 27 C 0.5 V for the point's process aims at 87.5 mV (una/trim.py); trim legs switched at their gates; the trim bench at all 20 conditions (row virgnd_write); trim_step_max_mv and trim_monotonic printed by every writing run; the bias follows the NMOS at Vgs = vdd, but the level is a ratio of like devices (spice/una_hdbias.spice) | partly: virgnd_write misses where the 16 columns' writes lift hd_bias (fs 70 C) and at the cold slow corners (signoff/pending) |
| R6 read SNM over 40 seeds | row read_snm: samples = 40 at five corners, 0.45 V, 0 and 70 C; `signoff sim ... butterfly` prints mean and sigma | covered (README.md, run [A]) |
| R7 benches run after trim | pattern, access, trim and assist are command benches (python3 -m una NAME): the trim search on benches/trim_search.sp at 27 C 0.5 V for the point's process and seed, then the plain deck with the code held; every one prints trim_code; pytest covers the pick and the level parsing on recorded runs (tests/test_trim.py) | covered |
| R8 worst states and patterns | every bench sets every cell's Q by .ic and checks \|Q - QB\| >= 0.9 vdd at the start (una.pattern.check_start; the butterfly and standby post scripts); standby is the worst of all-0, all-1 and checkerboard (benches/standby.sp) and checks every cell again at the end; the pattern reads every word twice after the inverse write (tests/test_pattern.py); a monostable butterfly prints 0 or less (tests/test_snm.py); the address-unique and solid-data march is the project row march; planted faults: a BL-to-shield short (caught by LVS) and the leakage keeper's gate on vss (caught by the column bench at tt), tests/faults/ | covered |
| R9 CI time | explicit maximum step 100 ns with the PWL corners as breakpoints and rshunt = 1e12 (doc/numerics.md); .save lists of what the measures read; `.option bypass=1 klu`; per-bench `minutes` guards; the column's sign-off beside the macro's | partly: a pattern run takes 12 min 39 s on a loaded core (doc/runtimes.md, signoff/pending runtime_r9) |

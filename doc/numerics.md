# Convergence of the whole-macro transient (R14)

Every whole-macro bench (pattern, march, access, trim, assist, column, standby) runs ngspice's
transient with an explicit maximum step of 100 ns and trapezoidal integration, `.option reltol=1e-3
bypass=1 klu rshunt=1e12` (signoff/una_sram.toml, signoff/una_column.toml, una.pattern.MAX_STEP);
study 2 below chose them. This page records the runs that chose those
settings: the same pattern bench at one point with a finer step or with gear integration, which must
give the same figures. The runs are made by `tools/numerics_study.sh CORNER VDD TEMP STEP:METHOD:BYPASS...`,
each in a copy of a commit under build/numerics/ (not part of CI); the times are ngspice's own
"Total analysis time" for the pattern deck, with three runs at once on the 8-core machine.

## Study 1: the first cut's circuits (commit d68b4fa), 2026-12-23

The two points that failed most in the first cut's sign-off run.

| point | step, method, bypass | bit_errors | write_failures | column_case_errors | avg_power_uw | pattern deck time |
|---|---|---|---|---|---|---|
| ff 70 C 0.45 V | 50 ns, trap, 1 | 328 | 240 | 0 | 0.892 | 299 s |
| ff 70 C 0.45 V | 10 ns, trap, 1 | 328 | 240 | 0 | 0.892 | 733 s |
| ff 70 C 0.45 V | 50 ns, gear, 1 | 328 | 240 | 0 | 0.891 | 310 s |
| fs 70 C 0.45 V | 50 ns, trap, 1 | 416 | 496 | 32 | 2.155 | 371 s |
| fs 70 C 0.45 V | 10 ns, trap, 1 | no figure: the run passed the bench's 15-minute guard | | | | > 900 s |
| fs 70 C 0.45 V | 50 ns, gear, 1 | 416 | 496 | 32 | 2.155 | 338 s |

At both points the 50 ns trapezoidal run gave the same bit errors, write failures and column-case
errors as gear integration, and at ff 70 C as the 10 ns run. The first cut's failures there are those
of the circuit, not of the integration. The swap of two cells in precharge that a corner study had
seen at ff 70 C with a 50 ns step did not appear at 0.45 V. Study 2 repeats this on the circuits of
the next revision (the guard of the copy raised to 60 minutes).

## Study 2: the third cut's circuits on the extracted column (commit eaf2919), 2026-12-23

The pattern bench at ff 70 C 0.45 V (trim search, the 80-cycle pattern deck and, in this commit,
the two column-case decks that the pattern then still ran), four variants at once with four to six
other ngspice runs on the machine. `rshunt=1e12` puts 1 Tohm from every node to ground: 0.45 pA at
0.45 V, three orders under the smallest current that holds a node here (the cells' pull-up off
current at 0 C); it lets the operating point with 512 .ic nodes converge without dynamic gmin
stepping (66 s to 21 s on the same deck alone, an 0.2 us cut of it).

| step, method, options | bit_errors | write_failures | read_access_us | write_time_us | avg_power_uw | pattern deck time | wall time of the point |
|---|---|---|---|---|---|---|---|
| 10 ns, trap, bypass=1 | 0 | 0 | 0.14324 | 0.24841 | 0.89292 | 2334 s | 2661 s |
| 50 ns, trap, bypass=1 | 0 | 0 | 0.14288 | 0.24353 | 0.89416 | 969 s | 1241 s |
| 100 ns, trap, bypass=1 | 0 | 0 | 0.14288 | 0.24337 | 0.89351 | 788 s | 1079 s |
| 100 ns, trap, bypass=1, rshunt=1e12 | 0 | 0 | 0.14287 | 0.24333 | 0.89486 | 652 s | 854 s |

The 100 ns runs agree with the 50 ns run within 0.1% (read access), 0.1% (write time) and 0.1%
(power), and with the 10 ns run within 0.3%, 2.0% and 0.2%; rshunt moves no figure by more than
0.1%. Chosen: 100 ns with rshunt = 1e12, 31% less time a point than the 50 ns setting. This is
above the 20..50 ns that the architecture's cost budget (R9) names; the study is the reason.
(A 40 us cut of the same deck with `acct`: 1,167 time points, 5,181 Newton iterations, 86% of the
time in the device evaluation; vntol = 1e-5 or abstol = 1e-10 changed the iterations by under 6%.)

The same check at fs 70 C 0.45 V, on commit ded1845 (this generator, the third cut's predecoder, the
pattern without its column cases), two variants at once with five other runs on the machine:

| step, method, options | trim code | bit_errors | write_failures | read_access_us | write_time_us | avg_power_uw | pattern deck time | wall time |
|---|---|---|---|---|---|---|---|---|
| 50 ns, trap, bypass=1 | 1 (88.66 mV) | 0 | 0 | 0.33922 | 0.56438 | 2.0711 | 584 s | 607 s |
| 100 ns, trap, bypass=1, rshunt=1e12 | 2 (86.24 mV) | 0 | 0 | 0.34334 | 0.57132 | 2.0733 | 578 s | 598 s |

The trim search (its own deck, 50 ns step in both) landed one code apart: its levels moved by about
1 mV with the other operating-point path, and 88.66 and 86.24 mV lie on either side of the 87.5 mV
aim. With that, read access and write time differ by 1.2%, power by 0.1%, and the bit errors agree.
Here the 100 ns setting saved nothing (584 s and 578 s): at fs 70 C the step is set by the circuit's
activity, not by the maximum step. No 10 ns run was made at this point.

## The operating point with 256 held cells (2026-12-23)

Every whole-macro deck starts its transient from an operating point with every cell set by `.ic`.
On the column deck (benches/column.sp at tt 0.5 V 27 C, commit of this change but for the `.ic`
lines) that operating point took 60 s of a 104 s run: with both Q and QB of 256 cells held, Newton's
direct iteration fails and dynamic gmin stepping runs hundreds of full solves. Without any `.ic` it
converges in 4 s (to arbitrary cell states: 130 cells wrong at the start), so the held nodes, not the
circuit, are what the solver fights. Tried on the same 0.2 us cut: `rshunt` 1e10 or 1e11 (still gmin
stepping), `gminsteps` = 4 or 10 (51 and 63 s), `gminsteps=0` (source stepping, slower), `itl1=400`
(slower), `.nodeset` instead of `.ic` (27 s, but 131 cells lost their state in the stepping). Tried:
hold Q alone and leave QB to the cell's own inverter. On that deck the run took 52 s instead of
104 s, with all 546 measures within 0.1 uV and the same bit errors (0). But in the column's sign-off
run at the 20 points it printed 256 start errors at ss 70 C 0.45 V: there the operating point left
every QB at about 0.25 V (Q at 0), and the start check at 10 ns caught it; the same deck with both
nodes held gives 0 start errors and 0 bit errors. Kept: both Q and QB held, and the operating point's
cost accepted. (Study 3 below removes that cost: the cost was ngspice's handling of `.ic`, not the
circuit.)

## Study 3: the start state held by B-sources in place of .ic (2026-12-24)

Every whole-macro deck but the assist deck, and the butterfly's write-phase deck, now hold their
cells in the operating point by `bhold_... n 0 i = time > 0 ? 0 : 1*(v(n) - x)` and skip the direct
operating-point iteration (`.option noopiter`); the reason is the cost of `.ic` in ngspice
(doc/runtimes.md, fourth round). The operating point is the same: on the 8-cycle cut at tt 0.5 V
27 C the two operating points agree within 3.5 nV on all 8,895 saved nodes (the largest, hd_gate at
0.239 V). The first transient steps then differ by up to 84 uV on a few cells' QB at 10 ns (0.500185
against 0.500270 V, both above vdd, both far inside the start check), and the figures, against the
runs with `.ic` (run [A]'s own logs where named):

| deck, point | figure | .ic | holds |
|---|---|---|---|
| pattern, tt 0.5 V 27 C | bit errors, write failures | 0, 0 | 0, 0 |
| | read access | 0.20954 us | 0.20954 us (all 384 accesses within 0.6 ps) |
| | write time | 1.8227 us | 1.8188 us (-0.21%) |
| | average power | 0.244824 uW | 0.244845 uW (+0.009%) |
| pattern, ss 0 C 0.45 V (run [A]) | bit errors, write failures | 768, 512 | 768, 512: the same cells, the same kinds |
| pattern, sf 0 C 0.45 V (run [A]) | bit errors, write failures | 384, 512 | 384, 512: the same cells |
| pattern, fs 70 C 0.45 V, trim code 3 (run [A]) | bit errors, write failures; power | 376, 512; 2.31132 uW | 376, 512, the same cells; 2.31136 uW |
| column, fs 70 C 0.45 V, seeds 1 and 2 (run [A]) | bit errors | 30, 31 | 30, 31; seed 1: all 1,092 measures within 3.6 uV |
| column in signoff/una_column.toml, its tt and ss points (9 of run [A]) | bit errors; start errors | 16 at ss 0 C 0.45 V, 0 at the others; 0 | the same at every point; 0 (ss 70 C 0.45 V among them, where holding Q alone had failed); all 1,092 measures of each point within 1.8 uV |
| trim, tt 0 C 0.45 V (run [A]) | virgnd_mv, virgnd_untrimmed_mv, hd_bias_final_mv | 103.327, 72.9008, 78.678 | 103.363, 72.8906, 78.665 (0.04% at most) |
| | settle_us, settle_margin_us | 0.85, 0.9597 | 0.85, 0.9597 |
| access, ss 0 C 0.45 V (run [A]) | bit errors, write failures | 62, 32 | 62, 32: the same cells |
| march, tt 0.5 V 27 C (run [A]) | bit errors; read access; write time; power | 0; 0.214616 us; 0.625 us; 0.263181 uW | 0; 0.21462 us; 0.625 us; 0.26321 uW |
| standby, ff 70 C 0.55 V | idd_ua | no figure (30-minute guard) | 1.66394 uA; the three macros alone: 1.66394, 1.59501, 1.62965 uA |
| butterfly, tt 0 C 0.45 V, samples 1 and 2 (run [A]) | wl_boost_mv, wln_boost_mv | 207.701, -259.266; 191.464, -313.002 | 207.701, -259.266; 191.465, -313.002 |
| | hd_bias_mv; write1_margin_mv | 83.9772, 82.815; -215.625, -230.302 | 83.9811, 82.821; -215.621, -230.295 |
| | hold, read, droop SNM | 188.328, 122.851, 146.471; 188.721, 129.548, 149.454 | 188.328, 122.851, 146.469; 188.721, 129.548, 149.451 |

Bit errors and write failures are the same, cell for cell; times and levels are within 0.21%. The
largest change, the tt write time, is step noise: the same 8-cycle cut with a 20 ns maximum step
gives 1.8363 us with `.ic` and 1.8366 us with the holds (100 ns: 1.8227 and 1.8188 us), its read
access 0.206851 and 0.20685 us. The 100 ns figures lie within 0.8% (write time) and 1.3% (read
access) of the 20 ns ones, as study 2 found at ff 70 C. One single write of the 512 moved by 2.0% at
100 ns (cycle 13, bit 0: 0.6122 against 0.6245 us); the pattern's figure is the largest write.

The trim search deck (32 held nodes, eight codes at 27 C and 0.5 V) keeps its `.ic`: with the holds
and noopiter it gave the same code at all five processes (tt, ss, ff, sf: 0; fs: 3) and its levels
within 0.06 mV, but no time gained beyond the spread of its runs (16.0 s against 14.1 s, the means of
three runs each).

Options tried on the 8-cycle cut and not taken (doc/runtimes.md): trtol=14 (read access +6.4%),
chgtol=1e-13 (read access +11%), abstol=1e-11 and method=gear (more iterations), itl4=40 (no
change: no step is rejected for want of iterations), gminfactor=100 (start state moved 1.8 uV for
12% of the operating point), gminsteps=4 (the operating point falls through to ngspice's transient
operating point, which ignores .ic and left the cells flipped), uic (the macro around the cells
starts at 0 V: the cut's worst write 0.82 us instead of 1.82 us).

## The assist bench's held write is not resolved at 100 ns (2026-12-24)

The assist deck (two columns, 20.2 us) was run with `.ic` and with the holds, at four maximum steps
(tt 0.5 V 27 C, trim code 0, `signoff sim signoff/una_sram.toml assist --corner tt`'s deck):

| max step | start | write 0, assisted = held | write 1, assisted | write 1, held | write_speedup |
|---|---|---|---|---|---|
| 100 ns | .ic | 0.1921 us | 0.4989 us | 0.7900 us | 1.5835 |
| 100 ns | holds | 0.1921 us | 0.4948 us | 0.7500 us | 1.5158 |
| 20 ns | .ic and holds alike | 0.1889 us | 0.5011 us | 0.8797 us | 1.7555 |
| 10 ns | .ic and holds alike | 0.1917 us | 0.5066 us | 0.8914 us | 1.7596 |
| 5 ns | .ic and holds alike | 0.1925 us | 0.5076 us | 0.8939 us | 1.7610 |

At 100 ns the slow held write of 1 (a fight near the cell's trip point, where steps of 100 ns cross it
in a few points) lies 12% (`.ic`) and 16% (holds) under its converged value, and a start that differs by microvolts moves it
by 5%; from 20 ns down the two starts agree to every printed digit and the speedup converges to
1.76 (20 ns within 0.3% of 5 ns). The assist bench therefore keeps `.ic` (its figure, 1.58x in run
[A], stays as it was); its figure at the 100 ns step is 10% low. A 20 ns step costs the deck nothing
that matters (10.5 s against 10.9 s at 100 ns) and gives 1.76x, still under the stretch goal of 2x;
that change of the figure is the assist bench's own to make.

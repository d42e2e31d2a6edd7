# Run times (R9)

R9 asks for each pattern run in at most 5 minutes on one core, timed on the first cut.

| run | what | time on one core | met |
|---|---|---|---|
| `signoff sim signoff/una_sram.toml pattern --corner tt --at vdd=0.5 --at temp=27` (2026-12-23, commit 7db337c with `.option bypass=1 klu`) | trim search (reduced deck, 8 codes) and the 80-cycle pattern deck of the whole macro, 400 us | 7 min 46 s in all: 9 s for the search, 456 s for the pattern deck (ngspice's own count) | no |

The machine had 8 cores and ran four to six other ngspice processes at the same time, so the figure
is that of a loaded core. Where the time goes (a 40 us cut of the same deck, `rusage everything`,
same options): 1,166 time points, of which about 800 are set by the 50 ns maximum step and run at
2.9 Newton iterations each; the other 366, around the clock and input edges, take about 13 each.
KLU halved the matrix factor and solve time (29.5 s to 6.6 s on that cut); `bypass=1` cut the
iterations of a column-only deck by 39% with the same write and read times to 0.2 ns; trtol 20 or 50
and gear integration gave no gain. Open: the edge iterations of una_predec (its own deck needs 8 per
edge point where a quiet circuit needs 3).

| `signoff run signoff/una_sram.toml` (2026-12-23 06:23..07:15, clean clone of commit 280ba04, eight runs at once) | 22 pattern points (trim search, the pattern deck, two column-case decks each), 20 trim points, 400 butterfly samples, access, standby, assist | 51 min 23 s of wall time, 354 min of CPU; the pattern decks took 267..529 s each by ngspice's count (482 s at tt 0.5 V 27 C) | - |

Since that run the butterfly deck gained two BL sweeps (write margin) and switches the generator off
before its sweeps (one sample took 80 s with it on, 29 s off, about 15 s with 2 mV steps), pattern_tt
shares its point with average_power (one pattern run fewer), and the standby bench may take 20 min.

## Third round (the drawn column extracted, the predecoder's and generator's fourth cuts), 2026-12-23

Single points with `-j 1`, four to six other ngspice runs on the machine; 100 ns maximum step,
`rshunt=1e12` (doc/numerics.md):

| run | time |
|---|---|
| `signoff sim signoff/una_sram.toml pattern --corner tt --at vdd=0.5 --at temp=27` | 12 min 39 s (trim search and the 80-cycle deck; the two column-case decks the pattern ran before are gone) |
| `signoff sim signoff/una_sram.toml trim --corner tt --at vdd=0.5 --at temp=27` | 4 min 8 s (search, the held-code deck, the code-4 deck) |
| the column deck (benches/column.sp, three cycles) at tt 0.5 V 27 C | 104 s, 60 s of it the operating point with 512 held nodes |
| `signoff sim signoff/una_sram.toml butterfly ... --samples 2` | about 10 s a sample (6 s the write-phase transient of the real blocks, 2..3 s the sweeps) |

The whole sign-off (CI) is in README.md with the run that measured it.

The whole CI of these circuits ([A] in README.md: `.ci/run` on a clean clone of commit 9146564 with
an empty HOME, 2026-12-24 00:33..02:04, 8 cores, with a niced `make column` on the machine for its
first 40 minutes): 91 min 23 s (5483 s). The column's sign-off took 870 s of spec beside the macro's;
the macro's spec check 5477 s: signoff runs the benches one after another (pattern, butterfly,
trim, column, hdbias, access, assist, standby, march), so each bench's last long runs leave cores
idle, and the standby bench ran into its 30-minute guard. Over the 60 minutes asked
(signoff/pending, ci_runtime: met in run [C], missed again in run [D], both below).

## The model bench (run [M], 2026-12-24 05:34..05:58, five runs at once beside two others)

`signoff sim signoff/una_sram.toml model --corner tt,ss,ff,sf,fs -j 5`: each point runs the trim
search, the access deck of the whole macro (12 cycles, 60 us) and four block decks (model_column,
model_predec, model_buffer, hdbias) and the model in Icarus. A point took 150..346 s of wall time,
of which the access deck 134..291 s (ngspice's own count); the block decks about 40 s together and
Icarus under a second. In the sign-off run the bench runs at the 20 points of model_read_access and
the typical point of model_typical, and the planted fault reruns that one point: about 22 runs of
about 4 minutes, 90 CPU-minutes more than run [A].
## Fourth round: where the time goes, and the operating point's holds (2026-12-24)

Measured on the circuits of commit 3bcdf09 (those of run [A]), with signoff's start-up file
(`set num_threads=1`, `ngbehavior=hsa`: SPICE_USERINIT_DIR=build/signoff/una_sram/spice), ngspice's
own counts from `.option acct`, on the 8-core machine with four to seven other ngspice runs on it.
Same-time pairs (two variants started together) are used where a time is compared: a run's
transient time moves by up to 8% between runs of the same work on this loaded machine, so the work
is also given as Newton iterations and time points, which do not move. The profiling deck is a cut of
the pattern deck, written by `tools/pattern_cut.py` from a point folder of a sign-off run:

    cd build/signoff/una_sram/spec/pattern/tt_temp_27_vdd_0.5
    python3 $ROOT/tools/pattern_cut.py cut8.sp --header header.spice --netlist cells.spice \
        --cycles 8 --code 0 --option acct          # writes of words 0..3, then their reads, 40.2 us
    SPICE_USERINIT_DIR=$ROOT/build/signoff/una_sram/spice ngspice -b cut8.sp > cut8.log

### The 8-cycle cut at tt 0.5 V 27 C, as the benches ran it (`.ic` on the 512 storage nodes)

| part | time | work |
|---|---|---|
| netlist front end (subcircuit and parameter expansion, parsing; 288,738 lines with the model files) | 8 s | |
| operating point | 82.7 s | 270 Newton iterations: the direct iteration fails after its 100, dynamic gmin stepping then converges; 0.31 s an iteration |
| transient, 40.2 us | 91.0 s | 866 accepted and 131 rejected time points, 5,463 iterations (5.5 a point); load 68.2 s, factor 11.0 s, solve 1.9 s, truncation 2.1 s |
| whole run | 180 s wall | |

The transient's iteration costs 17 ms; the operating point's costs 0.31 s, 20 times more, and not
for its devices: the same operating point without any `.ic` takes 428 iterations at 21 ms (but lands
the cells anywhere). ngspice forces an `.ic` node in the operating point by clearing the node's matrix
row on every load (cktload.c, ZeroNoncurRow), and finds each entry of that row by a search over
every node of the circuit: 512 held nodes times 14,155 equations on each of the 270 loads. With
Sparse 1.3 instead of KLU the same operating point took 3.15 s an iteration (488 s). The operating
point was thus 46% of this cut, 9% of the 80-cycle deck (86 s of 916 s), 60% of the column deck
(59 s of 76 s of analysis at fs 70 C 0.45 V), 42% of the trim deck (57 s of 135 s at tt 0 C 0.45 V),
and it kept the standby deck (three macros, 1,536 held nodes on 42,259 equations) from leaving its
operating point within the bench's 30 minutes in run [A] (its log ends at "Starting dynamic gmin
stepping").

Operating point alone (the same cut with a 20 ns transient), variants:

| variant | iterations | time | a iteration | start state |
|---|---|---|---|---|
| `.ic`, as before | 270 | 91.4 s | 339 ms | held |
| `.ic`, `.option noopiter` (straight to gmin stepping) | 169 | 39.8 s | 236 ms | held; all 677 figures of the cut bit-identical to `.ic` alone |
| `.ic`, noopiter, gminfactor=100 | 134 | 35.1 s | 262 ms | held; moved by 1.8 uV: not taken for 12% |
| `.ic`, noopiter, gminsteps=4 | 1,561 | 152.8 s | 98 ms | lost: spice3 gmin stepping and source stepping fail, and ngspice's last fallback, the transient operating point, ignores `.ic`: \|Q - QB\| = -0.5 V, caught by the start check |
| `.ic`, noopiter, Sparse 1.3 | 155 | 488 s | 3,150 ms | held |
| no `.ic` at all | 428 | 9.0 s | 21 ms | arbitrary |
| holds (below) | 263 | 5.1 s | 19 ms | held |
| holds, noopiter | 162 | 2.3 s | 14 ms | held |
| `uic` (no operating point) | - | 0.2 s | - | held at 10 ns, but the rest of the macro starts from 0 V: the cut's worst write took 0.82 us instead of 1.82 us, not the same run |

**The change: the start state is held by B-sources in the operating point only.** In place of
`.ic v(n)=x`, each held node gets `bhold_... n 0 i = time > 0 ? 0 : 1*(v(n) - x)`
(una.pattern.hold_line): 1 S to the level at time = 0, where ngspice evaluates the operating point,
and no current and no derivative once time > 0. It is a plain element, so the matrix is not searched;
it holds a node to within a few nV of its level (the leakage it holds against; the operating points
with `.ic` and with the holds agree within 3.5 nV on all 8,895 saved nodes of the cut), and it is
released at the first time point, as `.ic` is. The start check at 10 ns (|Q - QB| >= 0.9 vdd) stays
in every bench, and the write-phase deck gained one (a hold on a misspelt node makes a new node and
holds nothing, where a misspelt `.ic` was an error: the start checks catch it). `.option noopiter`
goes with the holds in the whole-macro decks: the direct iteration fails there after its 100
iterations in every case seen. The figures: doc/numerics.md, study 3.

### The transient: what sets its time points and iterations

On the cut, 255 of the 866 accepted steps are at the 100 ns maximum step; the others follow the
circuit's response to the edges: steps of 7..13 ns for 200 ns after each clock rise, 15..30 ns for
400 ns after the input edges (the predecoder's decode through the 100 kohm sources), 2..20 ns after
each clock fall. The rejections are truncation-error ones: with `itl4=40` the run is bit-identical
(5,463 iterations, 131 rejections), so no step fails for want of Newton iterations. Options tried on
the cut (holds and noopiter in all; figures against the same run without the option):

| option | points (accepted + rejected) | iterations | transient | figures |
|---|---|---|---|---|
| none | 864 + 131 | 5,426 | 77.5 s | read access 0.20955 us, write time 1.8188 us |
| trtol=14 | 759 + 48 | 5,537 | 81.8 s | read access 0.2229 us (+6.4%) |
| chgtol=1e-13 | 690 + 30 | 6,171 | 81.9 s | read access 0.2316 us (+11%), write time -3.1% |
| abstol=1e-11 | 872 + 134 | 5,788 | 88.0 s | within 0.9% |
| method=gear | 1,091 + 253 | 6,258 | 109.4 s | read access -1.0%, write time +1.0% |

Where the iterations come from: three more 8-cycle decks of the same macro (holds, tt 0.5 V 27 C),
each differing from the next in one kind of edge:

| 8 cycles of | points (accepted + rejected) | iterations | a point | transient |
|---|---|---|---|---|
| idle (clock stopped, inputs held) | 413 + 0 | 1,223 | 2.96 | 13.9 s |
| reads of word 0 (clock edges only) | 714 + 86 | 3,478 | 4.35 | 39.2 s |
| reads of words 0 and 1 in turn (clock and address edges) | 791 + 90 | 3,953 | 4.49 | 45.3 s |
| the cut: four writes, then four reads with the address changing | 864 + 131 | 5,426 | 5.45 | 77.5 s |

A quiet microsecond costs 30 iterations; a clock cycle adds about 280 (precharge release, the word
line and the read path: una_predec's clock path, una_colpre and the bitlines), an address change about
60 (the predecoder's decode), and a write about 370 more than a read (una_predec's bootstrap of WL and
WLN, una_wdrv driving the bitlines and the virGND rails, una_hdbias's loop starting up): the write
phase is the costliest part of a cycle, the clock edges next. The cut's 131 rejected steps fall
there too (none in the idle deck).

Larger steps need more Newton iterations each, so none of them saves time, and the first two move
the read access by more than 1%. The transient's time is its device loads (74% of it on the 80-cycle
deck: 613 s of 822 s), factorisation (110 s), solve (20 s) and truncation (43 s); writing the 530
saved vectors and the 2,209 measures take the remaining 4%: the saved-vector count and `.option
interp` cannot win more than that. The pattern deck's transient is set by the circuit and the
tolerances the numerics study chose (doc/numerics.md); what it costs stays.

### The other benches

- **Standby** (benches/standby.sp, three macros, 60 us, ff 70 C 0.55 V). With the holds it runs in
  122 s under signoff (`signoff sim signoff/una_sram.toml standby --corner ff -j 1`: idd_ua =
  1.66394, met against 3 uA; all 1,536 cells in their state at 10 ns and at 60 us). Besides its
  operating point, its netlist front end grows faster than the circuit: 60 s for the three macros
  against 6..7 s for one. One macro a deck, each with its own 512 holds, gives the same currents:
  1.66394, 1.59501 and 1.62965 uA (all-0, all-1, checkerboard) against 1.66394, 1.59502 and
  1.62966 uA in the three-macro deck; in a same-time run the three one-macro decks took 30.5, 27.7
  and 28.4 s (86.5 s) against 129.4 s for the three-macro deck (analysis 66.6 s against 69.6 s: the
  difference is the front end). The current has settled within the first microsecond: its average
  over any 10 us window from 1 us to 60 us lies within 0.002% of the 40..60 us figure in each macro
  (all-0: 1.66393..1.66397 uA). Its point-to-point value alternates by 5% (1.703 and 1.625 uA at
  40.0 and 40.1 us), trapezoidal ringing of the supply current, which the average removes. Neither
  the split nor a shorter window is made here: the split turns the plain deck into a command bench
  (43 s a CI run), and the 60 us window is also the bench's retention check (every cell read again
  at 60 us).
- **Column** (benches/column.sp, 40 seeds at fs 70 C 0.45 V; 20 points in signoff/una_column.toml).
  Its operating point was 59 of 76 s of analysis; with the holds 1.8 s (a seed: 84.7 s of wall
  time before, 27.4 s after; `signoff sim ... column --corner fs --at vdd=0.45 --at temp=70
  --samples 2`: 54 s for two seeds, 30 and 31 bits as in run [A]). In signoff/una_column.toml the
  column's tt and ss points take 18..34 s each (`signoff sim signoff/una_column.toml column --corner tt
  -j 1`), against 153..465 s of analysis in run [A], where they ran beside the macro's eight runs.
- **Trim** (search, held-code deck, code-4 deck). No run is repeated within a point: the code-4 deck
  is already skipped where the held code is 4, and the two decks differ in their code from the start.
  The search deck is the same at the four points of a process (it runs at 27 C and 0.5 V), but
  benches share no results. The two macro decks each lose their operating point (tt 0 C 0.45 V,
  held-code deck: 145 s before, 73.5 s after); the whole bench at that point, `signoff sim ...
  trim --corner tt --at vdd=0.45 --at temp=0 -j 1`, took 134 s (run [A]: 261 s with seven other
  runs). The search deck (32 held nodes, eight codes) was left with `.ic`: the holds gave it 2 s of
  16 s, within the spread of its runs.
- **Butterfly** (400 samples). Per sample, the write-phase deck took 7.2 s (three runs: 8.5, 7.3,
  5.9 s) and the butterfly deck 1.2 s; the write-phase deck's time was its netlist front end (3.2 s:
  the mismatch models), its operating point (2.4 s of device loads for 32 held nodes) and a 3.6 us
  transient (2.7 s). With the holds the write-phase deck takes 4.0 s (4.2, 4.1, 3.7 s). The
  write-phase transient at every sample is the measurement itself (its levels carry that sample's
  mismatch of una_predec, una_hdbias and una_wdrv) and stays.
- **Access** (ss 0 C 0.45 V) and **march** (tt): see the table.
- **Assist** (two columns, 8 s) keeps its `.ic`: its held write of 1 is not resolved at the 100 ns
  step, and any change of its start moves it by 5% (doc/numerics.md, the assist bench).

### Before and after, per bench (single points with -j 1 unless stated)

| bench, point | before | after | figures |
|---|---|---|---|
| pattern deck, tt 0.5 V 27 C (same-time pair) | 916 s (operating point 86 s) | 894 s (operating point 2.3 s; 56,769 transient iterations against 56,850) | bit errors 0 and 0; read access 0.20954 and 0.20954 us; write time 1.8227 and 1.8188 us; power 0.244824 and 0.244845 uW |
| pattern deck, ss 0 C 0.45 V / sf 0 C 0.45 V / fs 70 C 0.45 V | run [A], whole points with eight and more runs at once: 953 s / 525 s / 616 s | 403 s / 489 s / 535 s for the deck | 768 / 384 / 376 bit errors and 512 write failures at each, the same cells and kinds as run [A] |
| column deck, fs 70 C 0.45 V, seed 1 (same-time pair) | 84.7 s | 27.4 s | 30 bits and 30 (14 read, 16 written cells); all 1,092 measures within 3.6 uV |
| trim, held-code deck, tt 0 C 0.45 V | 145 s | 73.5 s | virgnd 103.327 and 103.363 mV, settle 0.85 and 0.85 us, margin 0.9597 and 0.9597 us |
| standby, ff 70 C 0.55 V | no figure in 30 minutes (run [A]) | 122 s | idd 1.66394 uA |
| access, ss 0 C 0.45 V | 128 s (run [A]) | 58 s | 62 bit errors, 32 write failures, the same cells as run [A] |
| butterfly write phase, a sample | 7.2 s | 4.0 s | wl_boost 207.701 and 207.701 mV, wln_boost -259.266 and -259.266 mV, hd_bias 83.977 and 83.981 mV |
| march, tt 0.5 V 27 C (`signoff sim ... march --corner tt -j 1`) | 932 s for its deck (run [A]) | 804 s for its deck, 13 min 38 s for the bench | bit errors 0 and 0; read access 0.214616 and 0.21462 us; write time 0.625 and 0.625 us; power 0.263181 and 0.26321 uW |

### The CPU time this saves in CI

The saving is the operating point of every deck that holds the cells, about the same at every point
(its cost is set by the held nodes and the equations, not by the corner):

| bench | decks in CI | saved a deck | saved in all |
|---|---|---|---|
| pattern (20 points, tt 27 C, tt 0.40 V) | 22 | 84 s | 1,850 s |
| trim (20 points, held-code and code-4 decks; no point's code was 4 in run [A]) | 40 | 57 s | 2,300 s |
| column (40 seeds; 20 points, column_typical and its fault in signoff/una_column.toml) | 62 | 57 s | 3,500 s |
| butterfly write phase (400 samples) | 400 | 3.2 s | 1,300 s |
| standby (the bench reached its 30-minute guard) | 1 | 1,680 s | 1,680 s |
| access, march | 2 | 70 s, 128 s | 200 s |
| in all | | | 10,800 s, 22 minutes of the 8 cores |

A model bench of 20 access runs and their fault rerun costs about 40 x 60 s less with the holds than
it would with `.ic`. What the holds leave: the pattern decks (about 800 s each at tt, 400..540 s at
the failing corners, 16,000..18,000 s for the row), trim 20 x 170 s, the column 62 x 30 s, the
butterfly 400 x 5.5 s, the march 820 s, standby 122 s, hdbias 300 s and the model bench (40 x about
90 s): about 29,000 s, 60 minutes on 8 cores if every core were busy all the time. In run [A] they
were not: signoff ran the march's one long deck last and alone (01:48..02:04), and the first 15
minutes ran the column's sign-off and a niced `make column` beside the macro's eight runs (the first
pattern points took 953..1,468 s then, against 403 s for ss 0 C 0.45 V alone). The order in which
signoff takes the rows and the two sign-offs sharing the 8 cores (sixteen runs at once at the start)
set the rest of the wall time; the decks' own time is as above.


### The holds on the refactored decks ([V] of README.md, 2026-12-24 06:36..06:50, -j 1, seven runs at once)

The same holds, written by the generators of the one-module-a-bench code into benches/*_ic.inc,
benches/column.sp and benches/standby.sp, rerun by `signoff sim signoff/una_sram.toml BENCH --corner
... -j 1 --out build/signoff/v_BENCH`: access at tt 0 C 0.45 V 0.86559 us read, 2.297 us write (the
model bench before them, [M]: 0.86568, 2.2964); pattern at tt 0.5 V 27 C 0 bit errors, 0.20954 us,
1.8226 us, 0.24489 uW ([A]: 0, 0.210, 1.823, 0.24482); trim at tt virGND 103.41, 82.91, 118.50 and
109.72 mV at 0 C 0.45, 0 C 0.55, 70 C 0.45 and 70 C 0.55 V ([A]: 103.33, 81.92, 118.49, 109.80, the
0 C 0.55 V point 1.2% higher); the column at fs 0 C 0.45 V 0 bit errors in 30 s; the butterfly at tt
0 C 0.45 V, two samples, read SNM 122.9 and 137.1 mV; the model at tt 0.5 V 27 C 2.79% (as [M]);
standby at ff 70 C 0.55 V 1.664 uA in about 2 minutes.

## The CI run [B] (README.md): 60 min 34 s

`.ci/run` on a clean clone of commit 7da89c0 with an empty HOME, 2026-12-24 06:51:10..07:51:44,
8 cores, nothing else on the machine: exit 0 after 3634 s. When each bench's runs went (first and
last file of its run folders): pattern 06:51..07:44 (the 20 corner points by about 07:15; the
typical point and 0.40 V, which rows further down the locked list ask for, 07:29..07:44), access
07:14..07:15, butterfly 07:14..07:24, trim 07:24..07:31, standby 07:28..07:30 (it finished, in about
2 minutes), model 07:29..07:40, assist 07:34, hdbias 07:35..07:36, column 07:36..07:39, march
07:38..07:50, then the fault check (84 s: the model at tt 0.5 V 27 C with the planted fault). The
march's one run (about 12 minutes) started last and ran alone for its last six minutes; the march is
now the first of the project's rows, which is to start it at about 07:35. Not measured yet.

## The CI run [C] (README.md): 51 min 52 s

`.ci/run` on a clean clone of commit e47be9b (the march first of the project's rows) with an empty
HOME, 2026-12-24 07:53..08:45, 8 cores, nothing else on the machine: exit 0 after 3112 s, under the
60 minutes asked. The macro's spec check took 3016 s (3542 s in [B]) and the fault check 89 s.

## The CI run [D] (README.md): 76 min 53 s

`.ci/run` on a clean clone of commit 3b13145 with an empty HOME, 2026-12-24 20:56:46..22:13:39, 8
cores, nothing else of the project's on the machine: exit 0 after 4613 s, both configurations
SIGNOFF OPEN, the planted faults caught (una_sram 1 of 1, una_column 2 of 2). Its circuits and
benches are those of [C]: 3b13145 changes netlist comments and documents only. The macro's spec
check took 4457 s (3016 s in [C]) and the fault check, the same model runs as in [C], 145 s (89 s in
[C]); the column's spec check 248 s. When each bench's runs went (first and last file of its run
folders): pattern 20:56..22:05 (the 20 corner points by 21:41, each 9..22 minutes; the typical point
21:45..21:59, 0.40 V 21:52..22:05), access 21:27..21:28, butterfly 21:27..21:40, trim 21:39..21:48,
standby 21:45..21:49, model 21:45..22:00, assist 21:52, hdbias 21:53..21:54, column 21:54..21:58,
march 21:54..22:11, then the fault check. The march's one run started at 21:54 with the project's
rows and ran alone for its last six minutes. The fault check, the same fixed work in both runs, run
after the spec check, took 1.6 times as long as in [C]; the cause of the spread between [C] and [D]
is not found. The 60 minutes are not held (signoff/pending,
ci_runtime).

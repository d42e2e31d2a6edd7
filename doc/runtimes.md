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
(signoff/pending, ci_runtime).

## The model bench (run [M], 2026-12-24 05:34..05:58, five runs at once beside two others)

`signoff sim signoff/una_sram.toml model --corner tt,ss,ff,sf,fs -j 5`: each point runs the trim
search, the access deck of the whole macro (12 cycles, 60 us) and four block decks (model_column,
model_predec, model_buffer, hdbias) and the model in Icarus. A point took 150..346 s of wall time,
of which the access deck 134..291 s (ngspice's own count); the block decks about 40 s together and
Icarus under a second. In the sign-off run the bench runs at the 20 points of model_read_access and
the typical point of model_typical, and the planted fault reruns that one point: about 22 runs of
about 4 minutes, 90 CPU-minutes more than run [A].

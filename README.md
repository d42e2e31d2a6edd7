# una-sram

una-sram is a 256-bit (16 words x 16 bits) subthreshold SRAM macro in SKY130 (sky130A), the
always-on data memory of a low-power sensor-node microcontroller. It carries the Zhai et al. (2008)
cell to this process: a cross-coupled pair whose pull-downs sit on a per-column virtual ground, one
transmission gate (TG) to a single bitline that swings rail to rail (no sense amplifier), a
write assist that raises the virtual ground of a column writing 1 to a trimmed, generated level
(hd_bias), and, new here, a write phase in which the addressed row's TG is overdriven (WL above vdd,
WLN below vss, by bootstrap capacitors in the predecoder). Its aim is error-free write and read-back
at 0.45 V and 200 kHz, over 0.45..0.55 V and 0..70 C at five process corners. The column is drawn
in Magic and every macro bench simulates it extracted; the predecoder and the generator are
schematics. It works at the typical corner and at most corner points; the slow-NMOS cold corners and
fs 70 C still miss through the predecoder (signoff/pending, doc/design-notes.md).

The datasheet, doc/datasheet.md, holds the design, its timing, the changes from the published cell
with their measured reasons, the comparison with a standard 6T cell, every row at every point, the
real-number model and the curves.

## Block diagram

```
 clk wr_en a0..a3                 din0..din15                             dout0..dout15
      |                                |                                       ^
      v                                v                                       |
 +--------------+ wl0..15 (boosted) +------------------------------------------------------+
 | una_predec   |------------------>| 16 x una_column (bit b = xcol<b>), drawn in Magic      |
 | input bufs,  | wln0..15 (boosted)|   16 x una_bitcell: 6T, pull-downs on virgnd, TG to BL |
 | 2+2 decode,  |------------------>|   una_colpre: precharge, leakage keeper, high-trip     |
 | WL/WLN drv,  | pre_b wph wph_b   |               read inverter, dout driver               |
 | bootstrap of |------------------>|   una_wdrv:   BL driver (pull-up gate on wph_b), virgnd|
 | WL and WLN   | gen_en            |               to hd_bias in a cycle writing 1, rail    |
 +--------------+------------------>|               charger on hd_gate                       |
       | gen_en                     +------------------------------------------------------+
       v                                         ^ hd_bias, hd_gate
 +---------------------------------------------+ |
 | una_hdbias: hd_bias ~90 mV PTAT (trim0..2), |-+
 | keeper always on, output while gen_en is 1  |<---- trim0 trim1 trim2
 +---------------------------------------------+
```

Pins (subcircuit `una_sram`, spice/una_sram.spice): clk wr_en a0..a3 din0..din15 trim0..trim2
dout0..dout15 vdd vss. clk low precharges; clk high reads (wr_en 0) or writes (wr_en 1). Inputs
and trim pins do not move while clk is high (there are no latches): setup 1 us before clk rises,
hold 1 us after it falls. dout is valid from the access time after clk rises until clk falls, and
returns to 1 in precharge, except at the slow-NMOS cold corner (fs 0 C 0.45 V), where after a write
of 0 it can stay low until the next access (BL is not restored in that precharge; doc/design-notes.md).

## Results

Runs: **[A]** `.ci/run` (pytest, then `signoff run signoff/una_column.toml` beside `signoff run
signoff/una_sram.toml`) on a clean clone of commit 9146564 with an empty HOME, 2026-12-24 00:33 ..
02:04 (the circuits of this commit; every point of every row; the macro built of the **extracted**
column, C only; una_predec, una_hdbias and, in the butterfly, una_bitcell as **schematics**);
**[P]** the predecoder's block bench (benches/predec.sp, schematic array) on the same una_predec,
`signoff sim signoff/una_sram.toml predec` at the points named (doc/design-notes.md);
**[X]** the crossing runs of doc/crossings.md; **[M]** the model bench at the 20 points of
model_read_access, `signoff sim signoff/una_sram.toml model --corner tt,ss,ff,sf,fs` (2026-12-24,
on the circuits of [A]; doc/datasheet.md, section 6); **[V]** single benches rerun with the start
state held by B-sources in the operating point in place of .ic (2026-12-24 06:36, `signoff sim
signoff/una_sram.toml BENCH ... -j 1`: access, standby, trim, butterfly, column, pattern and model at
tt, standby at ff 70 C 0.55 V; doc/runtimes.md, fourth round); **[B]** `.ci/run` on a clean clone of
commit 7da89c0 (the circuits of [A], the benches of [V], the model of [M]) with an empty HOME,
2026-12-24 06:51..07:52: exit 0 after 3634 s (60 min 34 s), both configurations SIGNOFF OPEN, the
planted faults caught (the model's by model_typical); its figures agree with [A], [M] and [V]
except where said; **[C]** the same on commit e47be9b (the march first of the project's rows),
2026-12-24 07:53..08:45: exit 0 after 3112 s (51 min 52 s), both SIGNOFF OPEN, faults caught; **[D]**
the same on commit 3b13145 (the circuits and benches of [C]; netlist comments and documents),
2026-12-24 20:56..22:13: exit 0 after 4613 s (76 min 53 s), both SIGNOFF OPEN, faults caught. Only SIGNOFF PASS is signed off: [A] ends in SIGNOFF
OPEN for both configurations (exit 0), every miss in signoff/pending. In signoff/una_column.toml
signoff fails the column's rows while una_predec and una_hdbias have no layout; the table gives
each row's own figure on that netlist.

| figure (row) | limit | tt 0.5 V 27 C | at its other points | status |
|---|---|---|---|---|
| bit errors, checkerboard and inverse, 200 kHz (pattern_bit_errors) | 0 | 0 [A] (pattern_typical) | 0 at 15 of the 20 points; 768 at ss 0 C 0.45 V, 32 at ss 0 C 0.55 V, 384 at sf 0 C 0.45 V, 384 at sf 0 C 0.55 V, 376 at fs 70 C 0.45 V: writes whose WL comes late or not at all (una_predec) [A] | pending |
| bit errors at the typical point (pattern_typical) | 0 | 0 [A] | | met on the schematic blocks |
| read access, clk to dout, reads of 0 (read_access) | <= 2 us at ss 0 C 0.45 V | 0.210 us [A] | no figure at ss 0 C 0.45 V: 64 reads or writes of the access bench did not happen [A]; in the pattern 0.869 us at tt 0 C 0.45 V, 1.470 us at fs 0 C 0.45 V [A] | pending |
| write time, clk to the Q/QB crossing (write_time) | <= 1 us at ss 0 C 0.45 V | not measured with the generator settled: the pattern's largest write, 1.823 us [A], is set by the first writes after the bench's start state, while the generator's bias is still rising (its 8-cycle cut started at 0 V, without the operating point, gives 0.82 us; doc/numerics.md); the march at this point 0.625 us [A] | no figure at ss 0 C 0.45 V [A]; in the pattern, from the same start, 1.545 us at ss 70 C 0.45 V, 0.706 us at tt 70 C 0.45 V, 2.06 us at fs 0 C 0.45 V [A] | pending |
| read SNM, minimum of 40 seeds (read_snm) | >= 40 mV at 0.45 V | - (tt 0.45 V: 111.4 mV at 0 C, 119.3 mV at 70 C) [A] | minimum 59.9 mV at sf 0 C; 99.5 mV at fs 70 C [A] | met on the schematic |
| static write margin, 40 seeds, mean - 3 sigma (write_margin, project row) | > 0 at 0.45 V | - (tt 0.45 V: -570 mV at 0 C, 40 seeds from -265 to 179 mV; 122.9 mV at 70 C) [A] | met at ff 0 C (119.5), ff 70 C (53.9), ss 70 C (141.1), sf 70 C (123.8); below zero at ss 0 C, sf 0 C, fs 0 C, fs 70 C, where the cells do not flip on the write phase's levels [A] | pending |
| virGND in a write, held code (virgnd_write) | 70..110 mV | - | inside at 5 of the 20 points (tt 0 C: 103.3 mV at 0.45 V, 81.9 at 0.55 V; tt 70 C 0.55 V 109.8; ff 0 C 77.9 and 85.4); fails at fs 0 C 0.45 V in the pattern's writes (8 columns writing 1, the held code 3), though the trim bench's figure (a lone 1 and 0xFFFF into an all-0 array, then a lone 0 over ones) is 73.5 mV there (the pattern bench prints no virGND figure); up to 138.4 mV (ff 70 C 0.45 V) where 16 columns write 1 at the hot corners, 68.5 mV at fs 0 C 0.55 V; no figure at ss 0 C 0.45 V, sf 0 C (both supplies) and fs 70 C 0.45 V, where writes failed or the WL never opened [A] | pending |
| generator settled, from wr_en (generator_startup) | <= 3.5 us | - | 0.1..3.375 us at the 14 points where printed (tt 0.10..0.85 us); no figure at 6: hd_bias ends the write outside 70..110 mV (ff 70 C 0.55 V, fs 0 C, fs 70 C 0.55 V, sf 0 C 0.55 V) or the WL never opened (sf 0 C 0.45 V) [A] | pending |
| loop phase margin, 16 rails loaded (generator_stability) | >= 45 deg | - | 51.1..67.4 deg at all 20 points (tt 55.4..66.7) [A] | met on the schematic |
| hd_bias settled before the WL (settle_before_wl, project row) | margin >= 0 | | +0.109 us at ss 0 C 0.45 V, +0.960 us at tt 0 C 0.45 V [A] | met on the schematic |
| unselected cells of writing columns, 40 seeds (unselected_hold, project row) | 0 bits | | fs 70 C 0.45 V: 29..32 bits in every seed: the 16 written cells do not flip (no boost there) and their reads fail; no unselected cell was lost in any seed [A] | pending |
| the drawn column alone (una_column: column_bit_errors; column_typical at tt) | 0 bits | 0 [A] | 0 at 16 of 20 points; 16 at ss 0 C 0.45 V, 24 at sf 0 C 0.45 V, 16 at sf 0 C 0.55 V, 32 at fs 70 C 0.45 V [A] | pending |
| address-unique and solid march (march, project row) | 0 bits | 0 (read 0.215 us, write 0.625 us) [A] | | met on the schematic blocks |
| standby current, clock stopped (standby_current) | <= 3 uA at ff 70 C 0.55 V | | 1.664 uA at ff 70 C 0.55 V [V] (in [A] the bench did not finish in 30 minutes: the operating point of three macros with 1,536 .ic nodes; the start state is now held by B-sources at time 0, doc/design-notes.md) | met on the schematic blocks [V] |
| average power over the pattern (average_power) | <= 1 uW | 0.245 uW [A] | | met on the schematic |
| pattern at 0.40 V (pattern_0v40, stretch) | 0 | 0 bits at tt 0.40 V [A] | | met (stretch) |
| assisted against held write (assist_speedup, stretch) | >= 2x | 1.58x [A] | | missed (stretch) |
| virGND at the untrimmed code (virgnd_untrimmed, reported) | none | | 66.7..127.9 mV over the 20 points [A] | reported |
| model read access against the transistors (model_read_access; model_typical at tt 0.5 V 27 C, project row) | <= 20 % | 2.8% (0.208 us model, 0.214 us transistors) [M] | 0.1..11.3% at the 15 points where the transistors gave a figure (tt 0 C 0.45 V: 0.834 against 0.866 us) [M]; 0.1..8.2% at the same points in [B], where the access bench's start state was held by B-sources (at ff 70 C 0.55 V its read access rose from 0.0498 to 0.0556 us, as the pattern's 0.0563 us; 11.3% to 0.2%); no figure at ss 0 C 0.45 V, sf 0 C (both supplies), fs 0 C 0.45 V and fs 70 C 0.45 V, where the access bench had reads or writes that did not happen [M] | pending (model_typical met) |

The butterfly's write-phase levels (WL above vdd / WLN below vss, 3.5 us into the write, mean of 40
seeds [A]): tt 0 C 197 / 273 mV, tt 70 C 289 / 254, ff 0 C 302 / 279, ff 70 C 81 / 191, ss 70 C
323 / 274, sf 70 C 217 / 67, fs 0 C 286 / -422 (WLN not pulled below vss), and no boost at ss 0 C,
sf 0 C and fs 70 C (the WL is not open at that instant). The predecoder's own figures at nine points
are in doc/design-notes.md ([P]).

The whole [A] took 91 min 23 s of wall time on 8 cores; [B] 60 min 34 s; [C], the current
benches and row order, 51 min 52 s; [D], the same circuits and benches, 76 min 53 s: the 60 minutes
asked are not held (signoff/pending, ci_runtime; doc/runtimes.md).

![Butterfly curves, tt 0 C 0.45 V, 40 seeds (`make butterfly` of 2026-12-24 02:23 on the circuits of run [A]; its plot step run by hand, as the sim step exits 1 on the write-margin miss)](doc/butterfly.png)

![The drawn column (layout/una_column.tcl)](doc/column_layout.png)

## Commands

- `make sim` runs the main job: the whole macro (its column drawn and extracted) writes a
  checkerboard and its inverse to every word, reads them back twice, and prints bit errors, access
  times and average power (tt by default; `make sim CORNER=ss VDD=0.45 TEMP=0` for another point).
- `make test` passes the tests: pytest (tests/), then `signoff run signoff/una_column.toml` and
  `signoff run signoff/una_sram.toml` side by side, then the project's mean - 4 sigma check.

Also: `make column` (the column drawn by layout/una_column.tcl, signoff's DRC, LVS and extraction,
doc/column_layout.png, then the pattern on the extracted column), `make butterfly` (hold and read
curves over 40 mismatch seeds, doc/butterfly.png), `make trim` (the code of each process at 27 C and
0.5 V, held over supply and temperature), `make compare-6t` (the cell against a standard 6T cell of
the same device sizes at three points, doc/compare_6t.md and doc/compare_6t.png), `tools/crossings.sh` (the crossing runs of doc/crossings.md),
`tools/numerics_study.sh` (doc/numerics.md), `make model` (the real-number model's own benches, then
the model bench at a point: block simulations give the model's parameters, Icarus runs the model,
the transistors' access bench runs beside it), `make model-march` and `make model-random` (March C-
and 100,000 random cycles on the model, with `MODEL_RUN=` a model bench point's folder for its
parameters; model/README.md records them), `make compare-6t` (the cell against a standard 6T cell of
the same sizes, doc/compare_6t.md), `python3 -m una plot-datasheet` and `python3 -m una
datasheet-tables` (the datasheet's plots and tables from a run's folders).

## Tools it needs

- **signoff**, the project's sign-off tool (on the machine's PATH; `signoff help`). `make sim` and
  the benches run through it, and `make test` ends with `signoff run`. Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending, which CI prints.
- Icarus Verilog 13 (iverilog, vvp: the real-number model), ngspice 45, Magic (with the kit's magicrc: the column is drawn from layout/una_column.tcl before
  every sign-off run), the sky130A kit under `$PDK_ROOT`, Python 3 with numpy (una/), pytest; the
  column's picture uses the klayout module of `$PYTHON_EXE`. `.ci/run` installs the Python packages
  and make, and checks that ngspice, Icarus Verilog, signoff, Magic and the kit are there.

## Repository

spice/ (one block a file), layout/ (the column's Magic script, its make rules and picture), benches/
(plain ngspice decks with their stimulus, start state and measures; the whole-macro decks include
generated files, benches/*.inc, and benches/column.sp and benches/standby.sp are generated whole, all
by `make decks`, each saying so in its first line), una/ (the Python measurement and trim code: deck
runs, trim search, SNM, the writer of the generated bench files and the checker, one module a command
bench), model/ (the real-number SystemVerilog model, its benches and Makefile), tests/ (pytest;
tests/cases; tests/faults, the planted faults), signoff/ (the locked limits' copies, the configurations, pending), tools/ (the
numerics study and the crossing runs), doc/ (design notes, review tables, numerics, crossings, run
times, plots), Makefile.

# una-sram datasheet

256-bit (16 words x 16 bits) subthreshold SRAM macro in SKY130 (sky130A), for the always-on data
memory of a sensor-node microcontroller: 0.45..0.55 V, 0..70 C, one access per 200 kHz clock.

Runs cited (each figure names one):
- **[A]** `.ci/run` on a clean clone of commit 9146564 with an empty HOME, 2026-12-24 00:33..02:04:
  every row of signoff/una_sram.toml and signoff/una_column.toml at every point. The circuits of
  this datasheet are those of [A] (later commits change benches, the model and documents, no
  circuit).
- **[M]** the model bench at the 20 points of model_read_access, `signoff sim signoff/una_sram.toml
  model --corner tt,ss,ff,sf,fs -j 5 --out build/signoff/model_all`, 2026-12-24 05:34..05:58, and at
  the typical point of model_typical, `signoff sim signoff/una_sram.toml model --corner tt --at
  vdd=0.5 --at temp=27 --out build/signoff/model_tt27` (section 6).
- **[K]** the comparison with a standard 6T cell, `make compare-6t` (three `signoff sim ...
  compare6t` points), 2026-12-24 04:51 (section 4).
- **[V]** single benches rerun with the start state held by B-sources in the operating point in
  place of .ic (2026-12-24 06:36, `signoff sim signoff/una_sram.toml BENCH ... -j 1`): the standby
  current (its bench did not finish in [A]) and checks that the other figures did not move
  (doc/runtimes.md, fourth round).
- **[F]** the planted model fault by hand: tests/faults/wl_wire_estimate_unit.patch applied to a
  copy, then the model bench at tt 0.5 V 27 C (section 6).

What was simulated is said beside each figure: **transistors** (the macro with its column drawn in
Magic and extracted, C only, and una_predec and una_hdbias as schematics), the **schematic** cell
(butterfly), or the **model** (section 6). Only `signoff run` ending in SIGNOFF PASS signs the macro
off; [A] ended in SIGNOFF OPEN, every miss listed in signoff/pending.

## 1. The design

### 1.1 Block diagram

```
 clk wr_en a0..a3                 din0..din15                             dout0..dout15
      |                                |                                       ^
      v                                v                                       |
 +--------------+ wl0..15 (boosted) +------------------------------------------------------+
 | una_predec   |------------------>| 16 x una_column (bit b = xcol<b>), drawn in Magic      |
 | input bufs,  | wln0..15 (boosted)|   16 x una_bitcell: 6T, pull-downs on virgnd, TG to BL |
 | 2+2 decode,  |------------------>|   una_colpre: precharge, leakage keeper, high-trip     |
 | WL/WLN drv,  | pre_b wph wph_b   |               read inverter, dout driver               |
 | bootstrap of |------------------>|   una_wdrv:   BL driver, virgnd to hd_bias in a column |
 | WL and WLN   | gen_en            |               writing 1, rail charger on hd_gate       |
 +--------------+------------------>+------------------------------------------------------+
       | gen_en                                  ^ hd_bias, hd_gate
       v                                         |
 +---------------------------------------------+ |
 | una_hdbias: hd_bias ~90 mV PTAT (trim0..2), |-+
 | keeper always on, output while gen_en is 1  |<---- trim0 trim1 trim2
 +---------------------------------------------+
```

One block a file under spice/: una_bitcell, una_colpre, una_wdrv (the column's leaves), una_column
(the tiling that layout/una_column.tcl draws), una_predec, una_hdbias, una_sram (the macro).

### 1.2 Pins

The pins of subcircuit `una_sram`, in order:

| pin | direction | meaning |
|---|---|---|
| clk | in | low: precharge; high: access |
| wr_en | in | 1: write the addressed word in this cycle |
| a0..a3 | in | word address |
| din0..din15 | in | write data |
| trim0..trim2 | in | hd_bias trim code, static pins (no register); code 4 is the untrimmed level |
| dout0..dout15 | out | read data, each driving 20 fF |
| vdd, vss | supply | 0.45..0.55 V; n-wells on vdd, substrate on vss |

clk, wr_en and each of a0..a3 drive one input inverter of una_predec (the clock pin 7..8.6 fF, the
first stage of its three-stage clock buffer, design notes, fourth cut of the predecoder; the others'
capacitance is not measured). Each of trim0..trim2 drives its bit's inverter and the NMOS half of
its gate switch in una_hdbias.
Each din pin drives three gate pairs of its column's una_wdrv: the input buffer (PMOS 0.84/0.5,
NMOS 0.42/0.5), the gu inverter (0.42/0.5 each) and the din input of nand1 (PMOS 0.42/0.7, NMOS
0.84/0.5). The din pins' capacitance is not measured, and the architecture's allotment of one
buffer of at most 10 fF a pin is not claimed for them (signoff/pending, din_pin_load).

### 1.3 Timing

The timing that the benches apply and measure is in this table; all edges are 50% points, the
inputs come through 100 kohm with 50 ns edges, and the clock is 200 kHz (2.5 us low, 2.5 us high).

| parameter | value | note |
|---|---|---|
| setup of wr_en, a0..a3, din before clk rises | >= 1 us | the benches give 1.25 us; the generator runs from buffered wr_en, so it starts with the setup [R3] |
| hold after clk falls | >= 1 us | inputs do not move while clk is high: there are no latches |
| read access, clk rising to dout falling on a read of 0 | <= 2 us at ss 0 C 0.45 V (read_access) | 0.866 us at tt 0 C 0.45 V in the access bench [M]; in the pattern [A] 0.210 us at tt 0.5 V 27 C, 1.470 us at fs 0 C 0.45 V; no figure at ss 0 C 0.45 V (section 5) |
| write time, clk rising to the written cell's Q/QB crossing | <= 1 us at ss 0 C 0.45 V (write_time) | 2.296 us at tt 0 C 0.45 V in the access bench [M]; missed (section 5). The write times of the pattern and access benches are taken from the benches' start state, an operating point in which the generator's bias is not at its level, and may include the first writes after it, while that bias still rises: at tt 0.5 V 27 C the pattern's largest write, 1.823 us [A], is set by those first writes and is not the write time in use, which no bench measures with the generator settled (the pattern's 8-cycle cut started at 0 V, without the operating point, gives 0.82 us, doc/numerics.md; the march at that point 0.625 us [A]) |
| dout valid | from the access time until clk falls | dout returns to 1 in precharge (BL precharged high), except at the slow-NMOS cold corner (fs 0 C 0.45 V), where after a write of 0 it can stay low until the next access: BL is not restored in that precharge (doc/design-notes.md) |

### 1.4 Operation

- **Precharge (clk low):** every WL low, every WLN high, BL precharged to vdd by una_colpre, write
  drivers off, each column's virgnd on vss through its footer.
- **Read (clk high, wr_en 0):** una_predec turns the precharge off, then raises the addressed row's
  WL to vdd; WLN stays at vdd, so the read goes through the TG's NMOS alone [R2]. A 0 discharges BL
  to the high-trip read inverter; a 1 leaves BL high, held by the leakage keeper against the 15 off
  TGs. dout = Q of the read cell.
- **Write (clk high, wr_en 1):** the write drivers take BL to din; una_predec's write phase opens the
  row's full TG and overdrives it: WL is bootstrapped above vdd and WLN below vss (about 0.3 V each
  way at 0.45 V: 0.766 V and -0.279 V at tt 0 C 0.45 V, the model bench's predecoder run [M]). In each
  column writing 1, virgnd moves from vss to hd_bias (about 90 mV), which weakens the pull-down that
  the TG must beat; a column writing 0 keeps its rails.
- **Standby:** precharge with the clock stopped; the generator is off (gen_en follows wr_en) but
  its always-on keeper slice holds hd_bias on its 6.3 pF reservoir. The standby current is bound at
  3 uA at ff 70 C 0.55 V (standby_current): 1.664 uA there, the worst of all-0, all-1 and
  checkerboard data [V] (section 5).
- **Power-up:** the 6.3 pF reservoir behind hd_bias is charged by the keeper slice's nA currents,
  so hd_bias does not reach its level within microseconds of the supply. A write made soon after
  power-up runs with virGND outside 70..110 mV: the virgnd_write row holds only once hd_bias has
  settled. The wait from power-up to the first write is not measured (no bench ramps the supply;
  the benches start from an operating point, not from power-up; signoff/pending, power_up_wait).

## 2. Trim

`make trim` runs the trim deck (benches/trim_search.sp: the generator, the 16 columns' virGND rails
and one whole column) at 27 C and 0.5 V for the point's process over the eight codes, and picks the
code whose virGND is nearest 87.5 mV: virGND of the whole column 100 ns before the end of a write of
1 in which all 16 columns write 1, from a cold generator (gen_en low until 1.25 us before the
clock). It then holds that code over supply and temperature [R5]. This is not the settled, unloaded
hd_bias, which the search does not measure. The held codes of [A] (transistors), with that virGND
at 27 C 0.5 V and the largest step between codes, are:

| process | held code | virGND at 27 C 0.5 V, 100 ns before the end of a write with all 16 columns writing 1, cold generator | largest step |
|---|---|---|---|
| tt | 0 | 88.1 mV | 3.44 mV |
| ss | 0 | 88.1 mV | 3.56 mV |
| ff | 0 | 87.0 mV | 3.19 mV |
| sf | 0 | 85.5 mV | 2.67 mV |
| fs | 3 | 87.5 mV | 3.95 mV |

At four of the five processes the search picks code 0, an end of the range, whose virGND there lies
within 2 mV of the 87.5 mV aim (85.5..88.1 mV). virGND in a write with the untrimmed code 4 spans
66.7..127.9 mV over the 20 points (virgnd_untrimmed [A]). virGND with the held code against
temperature is plotted in section 7.3.

## 3. Changes from the published cell, and why

una-sram keeps the Zhai et al. (2008) cell's topology (cross-coupled pair on per-column virtual
rails, one TG to a single bitline that swings rail to rail, no sense amplifier, a din-following
write assist) and changes six things for this kit at 0.45..0.55 V. Each change is listed with the
figure that decided it; the design notes (doc/design-notes.md) hold every failure behind them.

| change | published cell | una-sram | measured reason |
|---|---|---|---|
| read path | read through the full TG | read through the TG's NMOS alone: WLN stays at vdd in reads [R2] | the read of 0 through the TG's PMOS is the same fight as an unassisted write of 1, and the PMOS/NMOS current ratio moves 30..170x between sf and fs at 0 C 0.45 V, more than the about 33x that 82 mV of virGND buys (the design review, R2); the kit's P/N ratio moves about 3,500x between sf 0 C and fs 0 C (device sweeps, design notes). With the NMOS-only read the lowest read SNM over 40 seeds is 59.9 mV at sf 0 C 0.45 V [A] |
| TG PMOS | sized with the NMOS for the write | 0.42/2.0, small and long | 15 off TG PMOS leak into BL: 15 x 0.6 nA at fs 70 C 0.45 V with 0.42/2.0, against 193 nA with the first cut's 0.84/0.7, which lost every cell storing 0 there [R10]; 0.84/0.5 leaked 14 nA a cell at ff 70 C, 4 uA for an all-0 array against the 3 uA standby limit |
| write overdrive | WL and WLN at the rails | in the write phase the addressed row's WL is bootstrapped above vdd and WLN below vss (0.766 V and -0.279 V at tt 0 C 0.45 V [M]) | without it, the write of 1 at sf 0 C stalls with Q at 0.094 V (ideal BL), and the corner study of the overdrive counted 8 of 40 writes failing over the 20 points with no overdrive against 6 with 200 mV both ways (the word-line overdrive study, section 1); the write of 1 flips at sf 0 C only from about 0.3 V of overdrive, where the boosted NMOS carries it |
| write assist | virGND raised and virVDD lowered | din-following virGND assist only: a column writing 1 takes virgnd to hd_bias; a column writing 0 keeps its rails [R1] | columns writing 0 must not load hd_bias (the design review, R1); a virVDD droop of 75 mV made the write of 0 fail at ss 0 C and sf 0 C once the TG is overdriven, 50 mV at sf 0 C, while no droop wrote both (0.27 and 1.08 us): QB must rise through a pull-up sourced by the drooped rail, and Q falls through the overdriven TG in 20 ns, so the droop helps nothing (doc/design_review.rst, case 4) |
| generated hd_vdd | virVDD level | none: the pull-ups sit on vdd, so no hd_vdd is generated; hd_bias alone is generated, trimmed, from replicas of the cell's pull-down | the virVDD droop was removed (row above); hd_bias is a ratio of like lvt devices in weak inversion, Vt ln(1 + S1/S2), free of Vth and vdd to first order, with a 3-bit trim (section 2) |
| devices | sub-200 mV operation (the reproduction report runs it at 180 mV) | nfet_01v8_lvt and pfet_01v8_lvt throughout the slow path, 0.45..0.55 V | standard-Vt PMOS gives nA at best at 0.45 V; the lvt PMOS at L = 0.35 um is a leaky bin (99 nA off at ff 70 C 0.55 V against 7.2 nA at L = 0.5), so no lvt PMOS at L = 0.35 holds a node off; the lvt NMOS is weakest at L = 0.15 um (0.76 nA at ss 0 C against 20 nA at L = 0.5) (device sweeps, design notes). The macro was not run below 0.40 V: 0.45 V is the specification's lowest supply, and 0.40 V its stretch row (pattern_0v40: 0 bit errors at tt [A]) |

## 4. The cell against a standard 6T cell of the same sizes

The cell was compared with the textbook differential 6T cell built from the very same transistors
(PD 2.0/0.5, PU 1.26/2.0, access NMOS 0.6/1.0 on BL and BLB), at 0.45 V, on the schematic cell with
no mismatch, as the reproduction report of the Zhai et al. (2008) cell does in its section 4: hold
and read SNM from butterflies with the cross-coupling broken, and the write time from WL 50% to the
Q/QB crossing. The runs are [K] (`make compare-6t`, 2026-12-24 04:51 UTC); doc/compare_6t.md gives
the conditions and the plot. The figures at the three points are these:

| figure | tt 0.45 V 27 C | sf 0.45 V 0 C | fs 0.45 V 70 C |
|---|---|---|---|
| hold SNM, 6T / una | 188.3 / 188.3 mV | 133.8 / 133.7 mV | 115.3 / 113.8 mV |
| read SNM, 6T (both BLs at vdd) / una (TG NMOS alone) | 123.5 / 123.5 mV | 68.3 / 68.6 mV | 111.9 / 110.8 mV |
| write, 6T, WL at vdd, no assist | 125.8 ns | 66.5 ns | does not write |
| write of 1, una, overdrive and virgnd assist | 99.7 ns | 529.1 ns | 71.8 ns |
| write of 1, una, no overdrive, no assist | does not write | does not write | 293.0 ns |
| write, 6T with the una cell's WL overdrive (context) | 15.0 ns | 12.7 ns | 17.5 ns |

Where this process does not show the published advantage, plainly:
- **Hold SNM** is near-identical, as the report found.
- **Read SNM does not collapse for the 6T at 0.45 V**, and the una cell has no advantage there: its
  read goes through the TG's NMOS alone, so its disturbed lobe is electrically the 6T's (within
  1.2 mV at every point). The 6T's cell ratio (6.7 in W/L) is enough at 0.45 V. The single-ended
  read keeps the other lobe at its hold size, which matters only under mismatch (not measured in
  this comparison).
- **The assisted write is not generally faster than the plain 6T write**: 1.26x faster at tt,
  7.95x slower at sf 0 C; only at fs 70 C, where the plain 6T does not write at all, is the una cell
  ahead. Its write speed comes from the word-line overdrive, which would make the 6T faster still
  (12.7..17.5 ns).

What the una cell keeps: one bitline a column instead of two, a rail-to-rail single-ended read with
no sense amplifier, and a write of 1 that completes at fs 70 C without overdrive where the 6T of
the same sizes does not.

## 5. Every row at every point

The tables below hold every row of the specification and the project's own rows at every point
where it is bound, with its limit and its margin (positive where met). They were written by
`python3 -m una datasheet-tables` from the runs' folders: [A] for every row but the model's, [M]
for model_read_access and model_typical, and [V] for standby_current (a value so marked); each
table's first line says what was simulated. "no figure" is a point
where the bench printed an error instead of a value: the reason is its first words; every such point
and every miss is an open item in signoff/pending.

The virgnd_write table gives the trim bench's figures and signoff's verdicts on them: virGND of
the written column farthest from 90 mV, 100 ns before the write phase ends, over a lone 1 and
0xFFFF written into an all-0 array and a lone 0 written over ones. At fs 0 C 0.45 V, where that is
73.5 mV (met), the row fails in the pattern's writes (8 columns writing 1, the held code 3), so the
row is inside its window at 5 of the 20 points, not 6, and stays pending; the pattern bench prints
no virGND figure.

<!-- tables: generated by python3 -m una datasheet-tables (do not edit by hand) -->

**pattern_bit_errors** (Pattern test: bit errors writing a checkerboard and its inverse to every word and reading back, 200 kHz, held trim code, column extracted); limit <= 0 bits; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | bit_errors (bits) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 0 | +0 | met |
| tt 0.45 V 70 C | 0 | +0 | met |
| tt 0.55 V 0 C | 0 | +0 | met |
| tt 0.55 V 70 C | 0 | +0 | met |
| ss 0.45 V 0 C | 768 | -768 | missed |
| ss 0.45 V 70 C | 0 | +0 | met |
| ss 0.55 V 0 C | 32 | -32 | missed |
| ss 0.55 V 70 C | 0 | +0 | met |
| ff 0.45 V 0 C | 0 | +0 | met |
| ff 0.45 V 70 C | 0 | +0 | met |
| ff 0.55 V 0 C | 0 | +0 | met |
| ff 0.55 V 70 C | 0 | +0 | met |
| sf 0.45 V 0 C | 384 | -384 | missed |
| sf 0.45 V 70 C | 0 | +0 | met |
| sf 0.55 V 0 C | 384 | -384 | missed |
| sf 0.55 V 70 C | 0 | +0 | met |
| fs 0.45 V 0 C | 0 | +0 | met |
| fs 0.45 V 70 C | 376 | -376 | missed |
| fs 0.55 V 0 C | 0 | +0 | met |
| fs 0.55 V 70 C | 0 | +0 | met |

**read_access** (Read access, clock edge to data out, column extracted); limit <= 2 us; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | read_access_us (us) | margin | verdict |
|---|---|---|---|
| ss 0.45 V 0 C | no figure: access bench at ss: 64 reads or writes did not happen: cycle 5 word 5 bit 1: no... | - | not met |

**write_time** (Assisted write time, clock edge to the written cell's storage nodes crossing, column extracted); limit <= 1 us; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | write_time_us (us) | margin | verdict |
|---|---|---|---|
| ss 0.45 V 0 C | no figure: access bench at ss: 64 reads or writes did not happen: cycle 5 word 5 bit 1: no... | - | not met |

**read_snm** (Read SNM, cross-coupling broken, minimum over 40 mismatch seeds, schematic); limit >= 40 mV; schematic cell (una_bitcell) on the write phase's real rails; run A.

| point | read_snm_mv (mV) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 111.4 (lowest of 40) | +71.42 | met |
| tt 0.45 V 70 C | 119.3 (lowest of 40) | +79.33 | met |
| ss 0.45 V 0 C | 95.47 (lowest of 40) | +55.47 | met |
| ss 0.45 V 70 C | 108.6 (lowest of 40) | +68.61 | met |
| ff 0.45 V 0 C | 123.1 (lowest of 40) | +83.14 | met |
| ff 0.45 V 70 C | 122.9 (lowest of 40) | +82.88 | met |
| sf 0.45 V 0 C | 59.93 (lowest of 40) | +19.93 | met |
| sf 0.45 V 70 C | 72.61 (lowest of 40) | +32.61 | met |
| fs 0.45 V 0 C | 113.5 (lowest of 40) | +73.47 | met |
| fs 0.45 V 70 C | 99.47 (lowest of 40) | +59.47 | met |

**virgnd_write** (virGND during a write, with the code picked at 27 C and 0.5 V held over supply and temperature); limit 70..110 mV; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | virgnd_mv (mV) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 103.3 | +6.673 | met |
| tt 0.45 V 70 C | 118.5 | -8.493 | missed |
| tt 0.55 V 0 C | 81.92 | +11.92 | met |
| tt 0.55 V 70 C | 109.8 | +0.205 | met |
| ss 0.45 V 0 C | no figure: trim printed no virgnd_mv | - | not met |
| ss 0.45 V 70 C | 114.4 | -4.352 | missed |
| ss 0.55 V 0 C | 124.5 | -14.47 | missed |
| ss 0.55 V 70 C | 112.7 | -2.724 | missed |
| ff 0.45 V 0 C | 77.91 | +7.914 | met |
| ff 0.45 V 70 C | 138.4 | -28.44 | missed |
| ff 0.55 V 0 C | 85.38 | +15.38 | met |
| ff 0.55 V 70 C | 110.6 | -0.641 | missed |
| sf 0.45 V 0 C | no figure: measure twl_c4 found nothing... | - | not met |
| sf 0.45 V 70 C | 131.5 | -21.46 | missed |
| sf 0.55 V 0 C | no figure: trim printed no virgnd_mv | - | not met |
| sf 0.55 V 70 C | 112.1 | -2.067 | missed |
| fs 0.45 V 0 C | 73.49 | +3.487 | met |
| fs 0.45 V 70 C | no figure: trim printed no virgnd_mv | - | not met |
| fs 0.55 V 0 C | 68.48 | -1.524 | missed |
| fs 0.55 V 70 C | 124.8 | -14.8 | missed |

**standby_current** (Standby supply current, clock stopped low, wr_en low); limit <= 3 uA; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | idd_ua (uA) | margin | verdict |
|---|---|---|---|
| ff 0.55 V 70 C | 1.664 ([V]) | +1.336 | met |

**average_power** (Average power over the pattern at 200 kHz); limit <= 1 uW; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | avg_power_uw (uW) | margin | verdict |
|---|---|---|---|
| tt 0.5 V 27 C | 0.2448 | +0.7552 | met |

**virgnd_untrimmed** (virGND during a write at the untrimmed code; its spread over corners is reported); limit reported mV (stretch: printed, gating nothing); transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | virgnd_untrimmed_mv (mV) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 72.9 | - | reported |
| tt 0.45 V 70 C | 109.5 | - | reported |
| tt 0.55 V 0 C | 69.19 | - | reported |
| tt 0.55 V 70 C | 99.87 | - | reported |
| ss 0.45 V 0 C | no figure: trim printed no virgnd_untrimmed_mv | - | not met |
| ss 0.45 V 70 C | 106.3 | - | reported |
| ss 0.55 V 0 C | no figure: trim printed no virgnd_untrimmed_mv | - | not met |
| ss 0.55 V 70 C | 102.2 | - | reported |
| ff 0.45 V 0 C | 67.62 | - | reported |
| ff 0.45 V 70 C | 127.9 | - | reported |
| ff 0.55 V 0 C | 73.6 | - | reported |
| ff 0.55 V 70 C | 100.3 | - | reported |
| sf 0.45 V 0 C | no figure: measure twl_c4 found nothing... | - | not met |
| sf 0.45 V 70 C | 126.1 | - | reported |
| sf 0.55 V 0 C | no figure: trim printed no virgnd_untrimmed_mv | - | not met |
| sf 0.55 V 70 C | 103 | - | reported |
| fs 0.45 V 0 C | 72.38 | - | reported |
| fs 0.45 V 70 C | no figure: trim printed no virgnd_untrimmed_mv | - | not met |
| fs 0.55 V 0 C | 66.73 | - | reported |
| fs 0.55 V 70 C | 122.2 | - | reported |

**assist_speedup** (Assisted write against the same cell with its rails held, schematic); limit >= 2 x (stretch: printed, gating nothing); transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | write_speedup (x) | margin | verdict |
|---|---|---|---|
| tt 0.5 V 27 C | 1.583 | -0.4165 | missed |

**pattern_0v40** (Error-free pattern at 0.40 V, tt); limit <= 0 bits (stretch: printed, gating nothing); transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | bit_errors (bits) | margin | verdict |
|---|---|---|---|
| tt 0.4 V 27 C | 0 | +0 | met |

**pattern_typical** (Main function at the typical corner alone: the whole macro in transistors writes and reads back the pattern without error); limit <= 0 bits; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | bit_errors (bits) | margin | verdict |
|---|---|---|---|
| tt 0.5 V 27 C | 0 | +0 | met |

**generator_startup** (Start-up of the hd_bias generator, off before: wr_en 50% rise to hd_bias and hd_vdd within 10 mV of their final levels, printed only where the final hd_bias lies in 70..110 mV; 3.5 us is the 1 us setup plus the 2.5 us write phase, so the levels settle within the write); limit <= 3.5 us; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | settle_us (us) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 0.85 | +2.65 | met |
| tt 0.45 V 70 C | 0.3 | +3.2 | met |
| tt 0.55 V 0 C | 0.175 | +3.325 | met |
| tt 0.55 V 70 C | 0.1 | +3.4 | met |
| ss 0.45 V 0 C | 3.375 | +0.125 | met |
| ss 0.45 V 70 C | 0.525 | +2.975 | met |
| ss 0.55 V 0 C | 0.55 | +2.95 | met |
| ss 0.55 V 70 C | 0.15 | +3.35 | met |
| ff 0.45 V 0 C | 0.325 | +3.175 | met |
| ff 0.45 V 70 C | 0.2 | +3.3 | met |
| ff 0.55 V 0 C | 0.1 | +3.4 | met |
| ff 0.55 V 70 C | no figure: trim printed no settle_us | - | not met |
| sf 0.45 V 0 C | no figure: measure twl_c4 found nothing... | - | not met |
| sf 0.45 V 70 C | 0.6 | +2.9 | met |
| sf 0.55 V 0 C | no figure: trim printed no settle_us | - | not met |
| sf 0.55 V 70 C | 2.375 | +1.125 | met |
| fs 0.45 V 0 C | no figure: trim printed no settle_us | - | not met |
| fs 0.45 V 70 C | 0.525 | +2.975 | met |
| fs 0.55 V 0 C | no figure: trim printed no settle_us | - | not met |
| fs 0.55 V 70 C | no figure: trim printed no settle_us | - | not met |

**generator_stability** (Stability of every feedback loop that sets the generator's outputs (hd_bias and hd_vdd, the lowest phase margin), loaded by the 16 columns' rails); limit >= 45 deg; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | phase_margin_deg (deg) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | 56.77 | +11.77 | met |
| tt 0.45 V 70 C | 66.69 | +21.69 | met |
| tt 0.55 V 0 C | 55.37 | +10.37 | met |
| tt 0.55 V 70 C | 55.84 | +10.84 | met |
| ss 0.45 V 0 C | 67.4 | +22.4 | met |
| ss 0.45 V 70 C | 62.47 | +17.47 | met |
| ss 0.55 V 0 C | 58.38 | +13.38 | met |
| ss 0.55 V 70 C | 61.04 | +16.04 | met |
| ff 0.45 V 0 C | 62.99 | +17.99 | met |
| ff 0.45 V 70 C | 57.16 | +12.16 | met |
| ff 0.55 V 0 C | 51.06 | +6.063 | met |
| ff 0.55 V 70 C | 52.05 | +7.053 | met |
| sf 0.45 V 0 C | 59.81 | +14.81 | met |
| sf 0.45 V 70 C | 53.86 | +8.86 | met |
| sf 0.55 V 0 C | 52.52 | +7.52 | met |
| sf 0.55 V 70 C | 54.32 | +9.318 | met |
| fs 0.45 V 0 C | 65.66 | +20.66 | met |
| fs 0.45 V 70 C | 64.39 | +19.39 | met |
| fs 0.55 V 0 C | 54.8 | +9.802 | met |
| fs 0.55 V 70 C | 64.37 | +19.37 | met |

**write_margin** (Static write margin of the written cell in both directions (the lower of write 1 and write 0), on the write phase's rails and the boosted word-line levels that una_predec gives the written row, 40 mismatch seeds, mean - 3 sigma above zero (doc/design_review.rst, case 2 asks mean - 4 sigma: see signoff/pending)); limit >= 0 mV; schematic cell (una_bitcell) on the write phase's real rails; run A.

| point | write_margin_mv (mV) | margin | verdict |
|---|---|---|---|
| tt 0.45 V 0 C | -570.4 (mean - 3 sigma of 40 samples) | -570.4 | missed |
| tt 0.45 V 70 C | 122.9 (mean - 3 sigma of 40 samples) | +122.9 | met |
| ss 0.45 V 0 C | -450 (mean - 3 sigma of 40 samples) | -450 | missed |
| ss 0.45 V 70 C | 141.1 (mean - 3 sigma of 40 samples) | +141.1 | met |
| ff 0.45 V 0 C | 119.5 (mean - 3 sigma of 40 samples) | +119.5 | met |
| ff 0.45 V 70 C | 53.93 (mean - 3 sigma of 40 samples) | +53.93 | met |
| sf 0.45 V 0 C | -450.1 (mean - 3 sigma of 40 samples) | -450.1 | missed |
| sf 0.45 V 70 C | 123.8 (mean - 3 sigma of 40 samples) | +123.8 | met |
| fs 0.45 V 0 C | -214.9 (mean - 3 sigma of 40 samples) | -214.9 | missed |
| fs 0.45 V 70 C | -449.5 (mean - 3 sigma of 40 samples) | -449.5 | missed |

**settle_before_wl** (The architecture's budget (R3): hd_bias within 10 mV of its level before the WL reaches 50%, in the first write after a stopped clock; printed only where that level lies in 70..110 mV); limit >= 0 us; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | settle_margin_us (us) | margin | verdict |
|---|---|---|---|
| ss 0.45 V 0 C | 0.1086 | +0.1086 | met |
| tt 0.45 V 0 C | 0.9597 | +0.9597 | met |

**unselected_hold** (Retention of the unselected cells of writing columns under mismatch (R10): the column bench (8 columns write a 1 over 15 stored zeros with virgnd raised, 8 write a 0 over 15 ones, then read back) over 40 seeds at the corner where the cells hold least, fs 70 C 0.45 V); limit <= 0 bits; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | bit_errors (bits) | margin | verdict |
|---|---|---|---|
| fs 0.45 V 70 C | 32 (highest of 40) | -32 | missed |

**march** (The address-unique and solid-data march (R8): 96 cycles on the whole macro, each word its own data, then solid 0 and solid 1); limit <= 0 bits; transistors: the column extracted, una_predec and una_hdbias as schematics; run A.

| point | bit_errors (bits) | margin | verdict |
|---|---|---|---|
| tt 0.5 V 27 C | 0 | +0 | met |

<!-- end of tables -->

## 6. The real-number model

model/ holds a real-number SystemVerilog model of the macro (Icarus Verilog 13; one module a file:
una_sram_model, una_model_array, una_model_read, una_model_write, una_model_check), with the pins of
una_sram and the timing of its equations:

    t_read  = T_WL + C_BL (vdd - V_TRIP) / I_READ + T_BUF
    t_write = T_WLW + T_FLIP

- T_WL, the WL's effective opening in a read: the time from clk 50% at which the read cell, its BL
  held at vdd, has drawn the charge that the read must take from BL, less the time C_BL (vdd -
  V_TRIP) / I_READ that a WL stepped to vdd would have taken for it (in subthreshold the cell's
  current follows its WL exponentially, so the WL's 50% point opens little: T_WL is 7..117 ns
  later than it in run [M]);
- C_BL, I_READ, V_TRIP: the BL capacitance, the column's net read current over the swing (the
  cell's less the 15 off TGs', the keeper's, the precharge's and the write driver's, as the harmonic
  mean from vdd to the trip point), and the BL level at which dout crosses vdd/2;
- T_BUF: the read buffer's delay from BL at V_TRIP to dout at vdd/2 on a BL ramp at the read's rate;
- T_WLW, T_FLIP: the write's WL delay and the written cell's flip on its assist rail.

Each parameter comes from a block simulation that the model bench (`python3 -m una model`, bench
`model`) runs at the same point in CI: benches/model_column.sp and benches/model_buffer.sp on the
extracted column, benches/model_predec.sp on una_predec loaded by a real row, the 16 columns'
periphery and what the drawn column's wiring adds to each control line, and benches/hdbias.sp for
the generator's settling (which the model reports; the transistors' row generator_startup holds it).
No figure is typed in from a past run. The model bench then runs the model's self-checking
testbench (it writes and reads a pattern and fails on any bit error or any unknown output after
reset) and the transistors' access bench, and prints read_access_error_pct. `make model` runs the
model's own benches and then the model bench at one point; model/README.md gives the parameters
and the commands.

Attempts recorded in building it (model_read_access, model against the access bench):
1. T_WL as the WL's 50% point: the model 20..22% short at tt 0 C 0.45 V and tt 0.5 V 27 C (0.680
   against 0.866 us): the cell's current is small until the WL is near vdd.
2. T_WL as the effective opening, its charge over the read with the current read at one instant at
   the end: 11% short at tt 0 C 0.45 V, but the figure doubled at tt 70 C 0.45 V (553 ns): a voltage
   source's current read at one time point carries the trapezoidal rule's ringing (131 against
   105 nA; with gear the current is steady and the charge the same). Fix: the full current as the
   charge over a late window.
3. The model at 2..20% under the transistors at the points measured, 19.7% at ss 0 C 0.55 V: the
   block bench's read (BL on 30 fF, schematic cells) agreed with the model (371 against 365 ns) and
   the macro was slower (454 ns), with its WL rising half as fast (WL 50% to 90% in 87 against
   44 ns). The extracted column puts 5.4 fF on WL5 against the schematic cell's 2.3 fF (its wiring),
   so the predecoder's block bench loaded the WL with half of the macro's load. Fix: model_column.sp
   measures each control line's capacitance on the extracted column and on the leaf schematics, and
   model_predec.sp adds the difference a column (466 against 454 ns at ss 0 C 0.55 V); the model
   was then within 17% everywhere, 17.0% over the transistors at ff 70 C 0.55 V.
4. At the fast corners the read is over before the WL has reached vdd (at ff 70 C 0.55 V the BL
   falls to the trip in 6 ns), and an opening taken from the charge over the whole phase counted the
   WL's slow last millivolts. Fix: T_WL from the time at which the read cell, its BL held at vdd, has
   drawn the charge that the read must take from BL (C_BL (vdd - V_TRIP), scaled by the net current's
   fall over the swing), less the C_BL (vdd - V_TRIP) / I_READ that the equation adds back. This is
   the model of run [M]: within 11.3% at the 15 points where the transistors gave a figure.

The planted model fault (tests/faults/wl_wire_estimate_unit.patch, [[fault]] in
signoff/una_sram.toml, aimed at model_typical): the tiling's word-line wire estimates entered as
0.8 pF instead of 8 fF. Applied by hand to a copy and run at tt 0.5 V 27 C [F], the transistors'
read access went from 0.214 to 0.502 us while the model stayed where it was (its predecoder bench
keeps its own copy of the tiling's estimates): 0.216 us with the model of attempt 3 below, with
which [F] ran (57%), and 0.208 us with the model of run [M] (59%), against the limit of 20%: so
model_typical fails, as the fault check in `make test` is to show.
The read-path resizes that the model does follow were tried too: the read inverter's PMOS drawn
ten times wide (8.4/0.5) moved the model with the transistors (C_BL 34.5 to 46.0 fF, V_TRIP 0.337
to 0.373 V; error 7.4%, model of attempt 3), so such a slip is no fault for this row.

The model against the transistors at the 20 points of model_read_access, run [M]:

<!-- model table: generated by python3 -m una datasheet-tables --rows model_read_access,model_typical (do not edit by hand) -->

**model_read_access** (Real-number SystemVerilog model: read access against the transistors, absolute error); limit <= 20 %; real-number model against the transistors (column extracted); run M.

| point | read_access_error_pct (%) | margin | verdict | model_read_access_us | transistor_read_access_us |
|---|---|---|---|---|---|
| tt 0.45 V 0 C | 3.708 | +16.29 | met | 0.8336 | 0.8657 |
| tt 0.45 V 70 C | 2.003 | +18 | met | 0.2212 | 0.2257 |
| tt 0.55 V 0 C | 3.991 | +16.01 | met | 0.1609 | 0.1676 |
| tt 0.55 V 70 C | 2.162 | +17.84 | met | 0.0783 | 0.07664 |
| ss 0.45 V 0 C | no figure: access bench at ss: 64 reads or writes did not happen, so the transistors give n... | - | not met | - | - |
| ss 0.45 V 70 C | 4.602 | +15.4 | met | 0.459 | 0.4811 |
| ss 0.55 V 0 C | 8.228 | +11.77 | met | 0.4168 | 0.4541 |
| ss 0.55 V 70 C | 2.469 | +17.53 | met | 0.129 | 0.1323 |
| ff 0.45 V 0 C | 4.198 | +15.8 | met | 0.3359 | 0.3506 |
| ff 0.45 V 70 C | 0.1366 | +19.86 | met | 0.1254 | 0.1253 |
| ff 0.55 V 0 C | 1.646 | +18.35 | met | 0.08654 | 0.08799 |
| ff 0.55 V 70 C | 11.3 | +8.695 | met | 0.05544 | 0.04981 |
| sf 0.45 V 0 C | no figure: access bench at sf: 32 reads or writes did not happen, so the transistors give n... | - | not met | - | - |
| sf 0.45 V 70 C | 3.375 | +16.62 | met | 0.3725 | 0.3855 |
| sf 0.55 V 0 C | no figure: access bench at sf: 32 reads or writes did not happen, so the transistors give n... | - | not met | - | - |
| sf 0.55 V 70 C | 3.147 | +16.85 | met | 0.1158 | 0.1196 |
| fs 0.45 V 0 C | no figure: access bench at fs: 32 reads or writes did not happen, so the transistors give n... | - | not met | - | - |
| fs 0.45 V 70 C | no figure: access bench at fs: 32 reads or writes did not happen, so the transistors give n... | - | not met | - | - |
| fs 0.55 V 0 C | 0.8244 | +19.18 | met | 0.1628 | 0.1614 |
| fs 0.55 V 70 C | 0.8182 | +19.18 | met | 0.08307 | 0.08376 |

**model_typical** (Real-number SystemVerilog model: read access against the transistors at the typical point alone, absolute error); limit <= 20 %; real-number model against the transistors (column extracted); run M.

| point | read_access_error_pct (%) | margin | verdict | model_read_access_us | transistor_read_access_us |
|---|---|---|---|---|---|
| tt 0.5 V 27 C | 2.793 | +17.21 | met | 0.2077 | 0.2136 |

<!-- end of model table -->

Records too long for CI run on the model with the parameters that the model bench measured at a
point (`make model-march`, `make model-random`, with PARAMS from a model run; model/README.md):
the March C- over every word with address-unique data (160 cycles) and 100,000 random cycles (seed
20261224) gave 0 bit errors and no unknown output with the parameters of tt 0 C 0.45 V and of
ss 70 C 0.45 V from run [M] (2026-12-24 05:50 UTC; model/README.md, recorded runs).

## 7. Curves

Each plot names the run it was drawn from; `python3 -m una plot-datasheet` draws sections 7.2..7.5
from a run's bench folders, `make butterfly` draws 7.1 and `make column` 7.6.

### 7.1 Butterfly curves over 40 seeds

![Hold and read butterfly curves of una_bitcell, tt 0 C 0.45 V, 40 mismatch seeds (`make butterfly`
of 2026-12-24 02:23 on the circuits of run [A]; its plot step run by hand, as the sim step exits 1
on the write-margin miss)](butterfly.png)

### 7.2 Read access and write time against supply and temperature

![Read access (clk to dout, reads of 0) and write time (clk to the written cell's Q/QB crossing) of
the pattern at each corner against supply and temperature, transistors, run [A]; x: no figure,
the pattern had failed writes or reads there](access_write.png)

### 7.3 virGND with the held code against temperature

![virGND in a write with the held trim code at each corner and supply against temperature,
transistors, run [A] (the trim bench's figure: a lone 1 and 0xFFFF into an all-0 array, a lone 0 over ones;
at fs 0 C 0.45 V the pattern's writes fail the window, section 5); the band is the specification's 70..110 mV](virgnd.png)

### 7.4 Pass/fail map of the pattern

![Bit errors of the pattern at the 20 points, transistors, run [A]](pattern_map.png)

### 7.5 The model against the transistors

![Read access of the real-number model against the transistors' access bench at the points where
both gave one, run [M]; the band is the row's 20%](model_access.png)

### 7.6 The column's layout

![The drawn column (layout/una_column.tcl): 16 cells, precharge, keeper, read buffer and write
driver, its BL shielded (`make column`)](column_layout.png)

## 8. Open items

The datasheet's figures are not signed off: `signoff run` ends in SIGNOFF OPEN, and
signoff/pending lists every row not met and every part not built, with its best figure. In short:
the predecoder (una_predec, fourth cut; five cuts recorded in doc/design-notes.md) leaves the WL
late or missing at ss 0 C and sf 0 C and gives no boost at fs 70 C 0.45 V, which fails the pattern
there, leaves read_access and write_time without a figure at ss 0 C 0.45 V, and the model with no
transistor figure to be held to at those points; at fs 0 C 0.45 V the access bench's read after the cold
write starts with BL not restored; the write time misses 1 us; virGND leaves its window at the hot
corners and, in the pattern's writes, at fs 0 C 0.45 V; una_predec and una_hdbias are not drawn.

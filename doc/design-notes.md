# una-sram design notes

Each design failure met so far, with its cause and its fix (or why it is still open). Newest last
within each block. Figures name the run that made them; scratch runs were plain ngspice 45 decks
with `.lib .../combined/sky130.lib.spice <corner>` at the stated point.

## The kit's devices at 0.45..0.55 V (device sweeps, W = 0.42 um)

- **pfet_01v8_lvt at L = 0.35 um is a leaky low-Vt bin.** Off current at 0.55 V: 99 nA at ff 70 C and
  231 nA at fs 70 C, against 7.2 / 23 nA at L = 0.5 and 1.9 / 6.8 nA at L = 0.7. At fs 0 C its off
  current (30 nA) exceeds an lvt NMOS's on current (11 nA), so static gates built with it fail. Fix:
  no lvt PMOS at L = 0.35 um anywhere; L >= 0.5 where speed counts, 0.7 where it is off in standby.
- **nfet_01v8_lvt is weakest at L = 0.15 um** (halo implant: 0.76 nA at ss 0 C against 20 nA at
  L = 0.5). Fix: NMOS at L = 0.5 um where drive counts.
- **The P/N strength ratio moves by about 3,500x between sf 0 C and fs 0 C** (L = 0.7: PMOS 1.5 nA
  against NMOS 138 nA at sf 0 C; 535 nA against 14 nA at fs 0 C). Every trip point, write fight and
  gate delay that pits a PMOS against an NMOS moves with it; this is the root of most corner misses
  below. The second round below closes them.

## Bitcell (spice/una_bitcell.spice)

- **First sizing (PD 0.84/0.5, PU 0.42/1.0, AN 0.42/0.7, AP 0.84/0.7): read SNM 52 mV at sf 0 C 0.45 V**
  (no mismatch; 128 mV at tt). Cause: at sf the weak PMOS puts the QB inverter's trip point low, and
  the read lifts Q through AN. Fix (first cut): PD 1.26/0.5 and AN 0.42/1.0 (PD/AN about 3 in W/L),
  PU L = 0.7: 62 mV at sf 0 C, 137 mV at tt (scratch butterfly sweeps). Still short of the 40 mV
  minimum over 40 seeds at sf: open, pending.
- **AP 0.84/0.5 wrote fast but leaked**: 14 nA a cell at ff 70 C, 4 uA for an all-0 array against
  the 3 uA standby limit. Fix: AP 0.84/0.7 (3.8 nA).
- **Write of 1 at sf 0 C 0.45 V does not complete** (scratch write test, ideal 90 mV virGND): the TG
  PMOS (1.5 nA at L = 0.7) cannot beat PD even with the assist, and AN alone only lifts Q to about
  virGND + Vt ln(AN/PD). Write of 0 at sf 0 C takes 3.2 us: QB rises through the drooped PU of a
  PMOS-starved corner. Open: both need a cell whose write does not rest on the PMOS at sf.

## Bitline periphery (una_colpre, una_wdrv)

- **BL leakage at fs 70 C.** 15 off TG PMOS (AP) leak about 10 nA each into or out of BL, more than
  one cell's read current there (about 30..50 nA through AN and PD). Reads at fs 70 C are at risk
  with any keeper. A bench case for it: doc/design_review.rst, case 3; fixed in the second round below.

## Predecoder (spice/una_predec.spice)

- **A NAND3-per-row decoder with inverter WL drivers (an 8-gate chain) gave 1.95 us clk to WL at
  ss 0 C 0.45 V, and no WL at sf.** Cause: a loaded lvt gate costs 150..600 ns at ss 0 C 0.45 V with
  slow ramps, and the WLN NAND2s put about 80 fF on wph. Fix: WLN is an inverter of WL returning to
  wph_b, wph a single NOR, and the WL drivers take their PMOS supply from the clocked phase rail
  (the row NAND3 becomes static NAND2 decode plus a clocked supply): 0.086 us at tt, 0.74 us (read)
  and 1.10 us (write) at ss 0 C 0.45 V, against a 0.5 us budget. Open.
- **pre_b as the supply of ck, wph and the WL rail was slower still** (a PMOS sourced below vdd, its
  n-well on vdd, loses drive exponentially). Fix: every PMOS that drives a large rising node sources
  from vdd; only the WL driver sits on the clocked rail.
- **A wider wph stack (12/12 um) loaded the clock node** and made ss slower. Reverted to 8/8.
- **At sf 0 C the WL opened after clk had fallen; at fs 0 C the WL opened 82 ns before wph_b fell**
  (first cut). Fix (second pass): the write gating moved onto the phase gate through wphd = NOT
  wph_b, so the WL waits for wph_b at every corner (fs: 0.138 us after it); sf writes open the WL
  1.81 us after clk, inside the cycle.
- **A two-PMOS series phase gate on phi let phi sag to 0.38 V** while it fed the WL; the row PMOS
  takes its drive from phi, so the sag cost about 8x of row drive at ss (a 1.33 us write). Fix: one
  stiff phi driver (a stack of two 2.5/0.35 on phg).
- **The wph NOR's static PMOS was fed from wr**, whose 0.42/0.7 pull-up gives 1.5 nA at sf: wph opened
  1.9 us after clk there. Fix: a strong copy `wrw` of the write enable (PMOS 0.6/0.35, on in standby).
- **The faster WL exposed slow address buffers at sf**: 9 wrong-row WL pulses. Fix: 0.84/0.5 address
  buffers and true literals.
- **wph rose 44 ns before pre_b at fs 0 C** (one L = 0.35 PMOS against a stack of two answer ckb's slow
  fall differently). Fix: wph's ckb pull-up is a stack too.
- **pre_b fell 9 ns before the WL in a read at sf** (busy's NAND3 pull-up 0.42/1.0 took 1.7 us). Fix:
  0.6/0.5 on its wlrep_b input and a low-trip wlrep_b inverter.
- **A single L = 0.35 lvt PMOS that is off during access fails at fs 0 C** (30 nA off against 11 nA of
  NMOS drive). Rule kept: L = 0.35 PMOS only where on in standby, or stacked; a 0.42 um stack of them
  leaked 29 nA, twice what the per-um figure predicts.
- Open (second pass, block bench): clk to WL at ss 0 C 0.45 V is 0.57 us on a read and 1.06 us on a
  write against 0.5 us; the standby budget (0.284 of 0.3 uA used at ff 70 C) caps the pull-up drive
  of every node that rises at clk rise. pre_b to WL is 0.84 us at ss, 1.65 us at sf (BL floats on
  its keeper that long); pre_b before wph rests on a ratio of like devices (2.8 ns at tt).

## hd_bias generator (spice/una_hdbias.spice)

- **No resistor-free constant-IC loop works at this supply.** lvt NMOS reaches IC = 1 only at Vgs
  0.54..0.62 V, above vdd; an Oguey-type loop ran 8 nA at ss 0 C and 1 uA at ff 70 C. The first cut
  biases from lvt NMOS unit sinks gated by the enable (about 4x from tt to ff 70 C): review R5's
  self-biased bias is still open.
- **Unit sinks of 0.42 x 2 um drew about 100 nA and starved the PMOS mirror** (hd_bias went to
  2.9 V). Fix: three-stack 0.42 x 4 um units; the trim moved from the lower leg to the copy's units
  (higher code adds units and raises the level).
- **Output sink gate slewed at 0.1 V/us** with I_b = I_ref = 20 nA; a 1 uA load drove hd_bias to
  270 mV..1.5 V. Fix: I_b = 4 I_ref, d held at vdd while off.
- **hd_vdd source at L = 0.35 um held hd_vdd within 28 mV of vdd at ff 70 C.** Fix: L = 0.5.
- **Trim step 4.2 mV with 8 base units.** Fix: 12 base units, 2.9 mV at tt.
- **In the whole macro the generator never started** (access bench at tt 0 C 0.45 V: hd_bias 0 V,
  hd_vdd at vdd, every write of 0 failed). Cause: its enable load is about 1.3 pF (kick capacitors
  and some forty long unit-sink gates), and the predecoder's gen_en driver was sized for 20 fF: the
  block bench had driven gen_en from an ideal source. Fix: local two-stage enable buffers inside
  una_hdbias; the access bench then wrote and read with 0 errors.
- **Trim not monotonic at ff and fs 70 C, hd_bias 8 mV at fs 70 C 0.45 V** (block bench). Cause: a trim
  bit at 0 leaves its transmission gate's PMOS off between g and a gate held at vss; at L = 0.35 um
  (the leaky bin) it drew about 0.1 uA out of g, far above the nA reference. Fix (second pass):
  that PMOS at L = 1.0 um; ff and fs 70 C monotonic, steps 3.0..4.4 mV, fs 70 C 0.45 V at 87 mV.
- **Replicas copied the first cell sizing** (PD 0.84/0.5, PU 0.42/1.0). Fix (second pass): 1.26/0.5 and
  0.42/0.7, lower leg 0.42 x 3.2 um to re-centre: code 4 at 91.4 mV, code 2 at 87.3 mV (tt 27 C 0.5 V).
- **The cold 0.45 V corners are starved** (block bench, second pass): the unit-sink bias follows an lvt
  NMOS at Vgs = vdd, about 10x per 0.1 V, so at 0 C 0.45 V the gate node g (about 0.4 pF) charges from
  a few nA; the kick overshoots and the loop rings. In 20 us the levels are right (87 mV tt, 97 mV
  ss at 0 C 0.45 V), so settling, not the level, misses (3.5..4 us against 1.2 us). Open: a bias that
  does not follow vdd, or a small standing current while off.
- **sf 0 C 0.45 V does not start** (hd_bias 3 mV): the 1.3 pF enable load leaves en at 0.19 V after
  4 us through the buffer's 12/0.7 lvt PMOS (43 nA at sf 0 C); an L = 0.5 buffer would leak 0.66 uA at
  fs 70 C. Removing the kick capacitors did not start it and broke tt 0 C. Open: a small enable load.
- **hd_vdd droop out of 50..100 mV** at ss and sf 0 C 0.45 V under a 1 uA load (its source cannot
  supply it there; at sf the lvt PMOS's on current at 0 C is below its off current at fs 70 C), under
  50 mV at sf 70 C and above 100 mV at ff and fs 0 C. Open.
- **Slope 0.42 mV/K against 0.30 in theory, and about 11 mV per 0.1 V of supply**: ff and tt at 70 C
  0.55 V end 1..3 mV above 110 mV with the held code. Open.

## Benches and tools

- **.ic on a wrong node is only a warning in ngspice** (`IC on non-existent node ..., ignored`), so a
  cell can start unset. Fix: una/spice.py treats that line as an error; every bench also checks
  |Q - QB| at the start [R8].
- **ngspice's .ic is slow in the operating point of a large circuit**: it forces each held node by
  clearing that node's matrix row on every load, with a search over all nodes for each entry, so the
  512 held nodes of the macro cost 0.3 s an iteration (86 s of the pattern deck's operating point,
  and the three-macro standby deck never left its operating point in 30 minutes). Fix: the cells are
  held by B-sources that act at time = 0 only (una.pattern.hold_line; doc/numerics.md, study 3), with
  `.option noopiter`. A hold on a misspelt node makes a new node and holds nothing (no warning, unlike
  .ic), and a start check that measures the same misspelt name reads that new node: the names come
  from one probe (una.pattern.default_probe), which tests/test_pattern.py holds to the column's
  storage ports; every bench that holds cells also checks them at 10 ns, the write-phase deck too.
- **ngspice 45's last operating-point fallback ignores .ic**: where gmin and source stepping fail it
  runs a transient operating point, which left every held cell flipped (seen with gminsteps=4). The
  start checks catch it.
- **The assist figure is 10% low at the 100 ns step** (1.58x against 1.76x from 20 ns down): its
  held write of 1 is a slow fight that 100 ns steps do not resolve (doc/numerics.md). Open.
- **ngspice exits 0 after failed measures, `no such vector` and `Undefined parameter`.** Fix: runs are
  judged by their log (una/spice.py), never by the exit code.
- **`.meas` does not take v(a,b)** (no such vector). Fix: `when v(q)=v(qb)`.
- **An avg window that ends after the run is clipped without a word.** Fix: the run lasts to
  una.pattern.stop_time().
- **A deck with .tran and `run` in its control block simulates twice** (twice the R9 cost). Fix: the
  analysis only once.
- **ngspice control-language expressions**: a comma makes a complex number, so `max(a, b)` in a
  `let` is not a two-value maximum; `<` and `>` in a `let` redirect output (use `lt`, `gt`); there is
  no `sum()`. The benches keep such arithmetic in `.meas ... param=` (numparam, where `max(a, b)` is
  right) or in una/.
- **Whole-macro transients are slow**: 16 columns with ideal controls took 5.3 min for 320 us at a
  40 ns maximum step (9,900 time points, 55 s of subcircuit expansion). `.option bypass=1` cut the
  Newton iterations from 7,686 to 4,722 on a 60 us run with the same write and read times to 0.2 ns
  (column test at tt); it is set for every run in signoff/una_sram.toml.
- **The first static write margin was the old state's lobe, negated, from the butterfly code**: for a
  write that succeeds the curves part without approaching, and the code returns 0 there, so 40 seeds
  gave "0" at fs (signoff refused the row: nothing showed that mismatch acts) and "-0.0" minima
  elsewhere. Fix: a BL sweep of a whole cell in the write phase on the write-phase rails (BL from 0
  up writing 1, from vdd down writing 0); the margin is how far BL may stay from its rail and still
  flip the cell (benches/butterfly.sp, una.bench_butterfly.write_margin).
- **Reads of 0 that never came in their cycle printed an access time of 2.4 us** (the window that the
  checker puts in for a missing access) in the pattern bench at ff 70 C 0.45 V, fs 70 C and sf 0 C, and
  a target search that ran into a later cycle printed 13.3 us. Fix: una.pattern counts such reads as
  access failures (and late accesses as bit errors), and no access time is printed where any read of 0
  had none.
- **The standby bench timed out in the whole signoff run** (8 minutes: three macros, 60 us, eight runs
  at once) although it took 7 minutes alone. Fix: minutes = 20; the other command benches 15, the
  pattern 25.
- **pattern_tt without `at` ran the tt point a second time** (signoff names it `tt`, average_power's
  `tt temp=27 vdd=0.5`): 8 more minutes of CI. Fix: the same `at` as average_power.

## Corners and mismatch, second round: cell and column (one-column bench with ideal boosted word lines)

Scratch runs of one column (16 cells, colpre, wdrv) with ideal phase controls and WL/WLN overdriven by
B (0.33 V at 0.45 V, 0.40 V at 0.55 V), rails from ideal sources, at the 20 points; writes of 1 over
15 stored zeros and of 0 over 15 ones, reads of 0 against 15 ones and of 1 against 15 zeros; plain
ngspice 45 decks with the kit's continuous models.

- **The kit's lvt devices at 0.45 V (W = 1 um):** NMOS off current is pA at every corner (16 pA at
  sf 70 C), while the lvt PMOS leaks 50 nA at fs 70 C 0.45 V (L = 0.5 um) and gives only 27 nA on at
  sf 0 C. On(sf 0 C) / off(fs 70 C) of one PMOS is about 0.5..1.3 whatever its W, rising slowly with
  L (Vth roll-off). Consequence, kept as a rule: every node that must be both strong at sf 0 C and
  quiet at fs 70 C is driven by an NMOS, or by a PMOS whose gate is overdriven; NMOS can be wide at no
  leakage cost. The standard-Vt PMOS gives nA at best at 0.45 V and is no use on any path.
- **With the first cut's cell (PD 1.26/0.5, PU 0.42/0.7) a cell storing 0 on a raised virgnd loses
  its data at fs 70 C 0.45 V** even on ideal rails: Q rises 54 mV above a virgnd of 0.1 V and the cell
  flips at 0.12 V, because the off pull-up's leakage (6.5 nA) exceeds the on pull-down's current at
  Vgs = 0.35 V with its body effect (4 nA). Fix: PD 2.0/0.5 and PU 1.26/2.0 (2.5 nA off): the cell
  now holds a virgnd up to 0.14 V with Q 40 mV above it.
- **Write of 1 at sf 0 C: the TG PMOS barely helps** (strong NMOS, weak PMOS): with ideal BL the
  written Q stalls at 0.094 V without overdrive, 0.23 V at B = 0.2 V, and flips only from B = 0.3 V,
  where AN, boosted, carries the write (AP 0.42/1.0 .. 0.42/4.0 change the time from 0.3 to 1.6 us).
  Chosen: AP 0.42/2.0 (its leakage into BL is what reads and retention at fs 70 C need small) and
  B >= 0.33 V (0.63 us at sf 0 C 0.45 V on the column).
- **The virVDD droop (50..100 mV) breaks the write of 0 at cold corners once the TG is overdriven:**
  with D = 75 mV the write of 0 fails at ss 0 C and sf 0 C (PD 2.0/PU 1.0), with D = 50 mV at sf 0 C,
  and D = 0 writes both (0.27 and 1.08 us). QB must rise through a pull-up whose source is the drooped
  rail; Q itself falls through the overdriven TG in 20 ns at every corner, so the droop helps nothing.
  Fix: no virVDD droop; the pull-ups sit on vdd, the column keeps only the din-following virgnd assist
  (doc/design_review.rst, case 4). The project row virvdd_droop and the hd_vdd tap are gone.
- **Landed write driver (PMOS stack 2.0/0.5 x2 unboosted, NMOS 1.68/0.5 x2) against the overdriven
  cell:** BL sags to 0.27 V writing 1 at sf 0 C, and BL rises to 0.38 V writing 0 at fs 0 C with a
  4 um NMOS (0.23 V with 8 um). Fix: pull-up 0.42/1.0 whose gate follows wph_b below vss (una_predec's
  bootstrap) only in a column writing 1; pull-down 12/0.5 (NMOS: no leakage cost).
- **hd_bias tap 1.0/0.5: virgnd rose to 0.24 V at fs 70 C 0.45 V** and all 15 unselected cells storing
  0 flipped: the tap's Vgs is only vdd - hd_bias (0.35 V) at the slow-NMOS corner, and it must pass the
  15 cells' leakage (about 40..60 nA). 8 um: 0.144 V; 30 um: 0.108 V. Chosen: 16 um, with its enable
  inverter's PMOS raised to 2.0/0.5, because at ss 0 C the 0.84/0.5 one took 0.8 us to turn the wide
  tap on and virgnd floated up on the written cell's current in the meantime (0.10 V against 0.08 V).
- **Read of 0 at ss 0 C 1.64 us after WL, and 1.73 us at fs 0 C:** the switched keeper 0.42/20 put a
  70 fF gate on blb (the read inverter switches only when BL is near 0.1 V, where its PMOS carries nA),
  and at fs 0 C its 7 nA fought the 10 nA read. Fix: a leakage keeper (PMOS 4.0/1.0 with its gate on
  vdd, off, whose leakage follows the APs' it replaces), a smaller read inverter and dout driver gate,
  AN 0.6/1.0: 1.08 us at ss 0 C, 0.55 us at fs 0 C, 0.13 us at fs 70 C, reads of 1 passing at all 20.
- **A balanced read inverter (PMOS 0.42/1.0, NMOS 0.84/0.5) to lower the trip at fs 70 C** (read-1
  margin) made the read of 0 fail at sf 0 C (blb rose too slowly through the weak PMOS) and take 2.1 us
  at ss 0 C. Reverted to the skewed inverter; the trip at fs 70 C 0.45 V stays 0.41 V, and the read of
  1 there keeps BL at 0.425 V (13 mV of margin at the nominal point).

## Column layout (layout/una_column.tcl)

- **The first drawing gave BL 43.6 fF** (extracted, C only), 25% over the 35 fF that the read and
  precharge times of the schematic column had assumed: each cell had its own BL drain contact and
  the shields ran 1 um from BL. Fix: cells drawn in mirrored pairs sharing the BL drain (8 drain
  contacts on BL instead of 16), even finger counts on the periphery devices on BL so that BL takes
  the inner diffusion, shields 2 um from BL (0.4 fF; 1.2 fF more at 1 um): 35.2 fF.
- **Nets and sizes are read from spice/**, so a resize of the cell or the periphery redraws the column
  with no edit of the script, and a slip in the schematic (the planted keeper fault) is drawn too and
  passes LVS: the benches, not LVS, must catch such a slip.

## hd_bias generator, third and fourth cuts (spice/una_hdbias.spice)

- **Third cut: the level sagged while 16 rails joined hd_bias, and settled in 2..7 us** (block bench
  on a real column load; generator_startup asks 3.5 us). Cause: the 16 virgnd rails (about 130 fF
  each) share their charge with the 1.6 pF reservoir, and the follower, made to sink, sources only a
  few nA at the cold corners. Attempts: (1) a wider ON-sink footer (1 -> 8 um: the footer had dropped
  86 mV under 16 columns' leakage at tt 70 C); (2) the rails moved with gen_en, 1.25 us before the
  clock, not with the write phase, so their charge is drawn while the generator starts; (3) a
  per-column rail charger, an NMOS from vdd whose gate copies the reference's gate g, switched on in
  a cycle that writes 1. The settling stayed above 3.5 us at most of the 20 points.
- **Fourth cut: writing 0xFFFF over an all-0 array lifted virgnd to 137 mV** (trim bench, tt 27 C
  0.5 V, code 7; the row asks 70..110 mV). Cause: when 15 columns start writing 1, the chargers'
  drains go from 0 to vdd and their sources to hd_bias; through their 16 x 8 um overlap capacitance
  about 20 fC land on their common gate, which was the reference gate g, discharged only through
  M1's 1/gm at Iu/2 (about 10 us), so g, r and hd_bias stayed about 40 mV high for the whole write.
  Fix: hd_gate is its own diode of cell pull-down replicas on r (4 x 1.26/0.5, one always-on Iu/2
  leg, 0.5 pF), at M1's density; the kick now drains into the reservoir. The same write: 94.9 mV.
- **Loaded hd_bias 117..120 mV at fs and ff 70 C 0.45 V** (block bench): the loop lost regulation
  under 16 columns' leakage (dg at 0.422 V against a 0.45 V supply, 19 mV across the ON-sink
  footer). Fix: ON sink 12 x 2.52/0.5 (was 1.26) and its footer 16/0.5: dg 0.399 V, 98.9 mV (fs)
  and 94.2 mV (ff), phase margin 57.7 and 52.9 degrees. At tt 27 C 0.5 V the search then picks code
  0 and the 0xFFFF write ends at 110.9 mV, 0.9 mV over the window (109.4 mV at code 1 before).
- **Open at the cold corners: hd_bias 56 mV at tt 0 C 0.45 V and 61 mV at ss 0 C 0.45 V** (trim
  bench). Causes found: at gen_en the pin switch joins the hd_bias line, clamped to vss in standby,
  to r, which drops about 17 mV and recovers a few mV a microsecond; a write that deselects 15
  columns (0x0000 after 0xFFFF) pulls hd_gate down about 37 mV, recovering through one Iu/2 leg in
  about 11 us; and each column writing 1 puts about 45 fC into its rail when the WL opens (the
  cell's pull-down fighting the write), lifting hd_bias 50..55 mV for 1..1.5 us.

## Predecoder, third and fourth cuts: the write overdrive (spice/una_predec.spice)

Block bench benches/predec.sp on the whole array (16 schematic columns of real cells), every edge
looked for in its own phase.

- **Third cut: bootstrap on two rails** (vpp under the WL rail phi, vnn under WLN and wph_b, each a
  26 x 26 um MIM capacitor kicked by the write phase); the decode pull-ups of the rows sourced on vpp
  so that an unselected row's WL driver stays at Vsg = 0 in the boost. At tt 0.5 V 27 C: clk to WL
  0.092 us (read) and 0.160 us (write), WL 308 mV above vdd, WLN 272 mV below vss. Failed at ss 0 C
  0.45 V (7 edges missing) and sf 0 C (20 edges); at ff 70 C 0.55 V the boost decayed from 48 mV to
  -66 mV in 1.5 us; at fs 0 C the WL fell 1.43 us after clk; in the whole macro at fs 70 C 0.45 V an
  unselected WL rose to 258 mV and an unselected WLN fell to 167 mV. Causes: two headers in series
  with the vpp restore cost the WL driver 40..60 mV of drive; the clock pin's single inverter could
  not pull about 100 fF of ckb down at ss 0 C (25 nA/um of NMOS there); kn fired while the vnn
  restore was still on, so the negative kick was shorted; off lvt PMOS at fs 70 C leak 50 nA/um at
  L = 0.5 um (230 at 0.35), as much as an NMOS conducts there (93 nA/um).
- **Fourth cut** (the committed one): a three-stage clock buffer (pin load 7..8.6 fF), one WL-rail
  header whose gate is NOT(ck AND (wrw OR wphd)), every PMOS on vpp, phi or rsb in an n-well on vpp
  (an off 2 um driver at Vsg = 0.33 V against a vdd well leaked 117 nA at ff 70 C; 26 nA with its
  well on vpp; the layout needs that well apart), both kicks started by g after the restores are off,
  WL driver 4.0/0.5 and row pull-down 4.0/0.5, the nodes that must hold against PMOS leakage at fs
  70 C widened (wph NOR 16/24 um pull-up, 24/16 um pull-down). Every edge found and no write error
  at tt 0.5 V 27 C (0.072 / 0.141 us, WL +317 mV, WLN -277 mV), ff 0.55 V 70 C, ss and sf 0.45 V
  70 C, fs 0.45 V 0 C (0.271 / 0.551 us) and tt 0.45 V 0 C (0.251 / 0.543 us).
  Attempts on the way: resizing alone (ss 9 edges missing, sf 20; at fs 70 C an L = 0.35 wph pull-up
  leaked 1.8 uA and wph never returned low); one header with an AOI gate not gated by the clock (a
  late wph opened the rail in precharge at ss, unselected WL 359 mV); the gate as OAI (ss read
  0.93 us, wph 0.5 us to rise at ss, over 1.5 us at sf); wider WLN pull-downs (WLN still 1.8 us
  behind WL at tt 0 C: not set by those devices).
- **Open in the fourth cut.** ss 0 C 0.45 V and sf 0 C 0.45 V: edges missing (10 and 14); the WL
  rises from phi 35 mV below vdd and reaches 50% 0.93 us (ss) and 2.5 us (sf) after clk, and wph
  rises at 0.3 V/us at sf. fs 70 C 0.45 V: the 15 unselected WL drivers leak about 3 uA from phi at
  Vsg = 0, vpp sags to 0.41 V in a write, g never falls: no boost and no write. ff 70 C 0.55 V: WL
  +159 mV at the write's start, -8 mV 1.5 us later. fs 0 C: an unselected WL at 157 mV. The block's
  standby is 0.31 uA at ff 70 C 0.55 V (its budget 0.3 uA). A shared boosted rail over 15
  unselected lvt PMOS does not hold a boost at 70 C: the next cut needs group-decoded WL rails (four
  rails selected by the predecoded pb lines, the unselected groups' rails at vss) and a gate rail
  boosted above the WL rail so that unselected drivers sit at negative Vsg.
- **Fifth-cut attempts (none kept; the fourth cut stands).** (1) Group-decoded WL rails: four
  headers on vpp, each gated by NAND(phen, pb<k>) from vpp. At fs 70 C still 4 edges missing and 32
  write errors: vpp kicked only to 0.494 V and fell to 0.38 V within 0.2 us, because the unselected
  groups' headers sit at Vsg = 0 with Vsd = vpp, so the leak only moves from 60 um of drivers (about
  3 uA) to three headers and three drivers (about 1 uA), which still drains the 1.86 pF boost node at
  0.5 V/us; at ss 0 C the circuit started with vpp at 0.355 V and the rails half up (14 edges
  missing); standby at fs 70 C 1.06 uA. (2) The boost at fs 70 C in fact never fired: t, powered
  from phi, sits 40 mV under vdd, so its PMOS pull-up of g stays slightly on and g, pulled down by
  6 um from a vnn 50..90 mV up, hangs at 0.22..0.42 V. t as a NOR from vdd, the g pull-downs 12 um,
  the unselected rows' xr PMOS at L = 1.0 (they put 300 nA into wph_b), kn's pull-down 20 um and the
  vpp restore 16 um made fs 70 C pass (every edge, no write error), but slowed the write at fs 0 C
  from 0.551 to 0.633 us (0.758 us with t from phi again) and lifted unselected WLs at ss 0 C and tt
  0 C. (3) Found on the way: at sf 0 C an lvt PMOS passes only a fraction of its current at a Vds of
  tens of mV (17 nA through a 10 um header at Vsd = 27 mV, against 27 nA/um at full Vds), so every
  series pull-up (the WL rail header under the driver, wph's two-device pull-up) loses about 2.5x of
  drive: wph rises at 0.22 V/us at sf 0 C, phi stays 27..35 mV under vpp. At ss 0 C a read WL reaches
  50% 0.97 us after clk: about 0.3 us in the clock chain, 0.15 us for phi, 0.35 us for the WL. The
  next cut: wph from a single PMOS after an NMOS-stack gate, no header in series with the WL driver.

## Benches and run time, third round

- **The butterfly's write sweeps started between the states** (Q 0.24 V, QB 0.35 V at tt 0 C 0.45 V,
  so the write of 0 had no figure and, as the command then stopped, the read SNM had none either).
  Cause: where WLN is not below vss at the write phase's sampled instant, the written cell at the
  sweep's first point is bistable and the DC operating point was left to chance; the earlier write of
  1 figure there (213..225 mV) had come from such a start. Fix: .nodeset of the old state for the
  first point (nodesets do not hold later points: at ff 70 C the write of 1 still flips at the same
  115 mV), and a write sweep that cannot start gives no margin while the SNM figures stand. With a
  proper start the write of 1 does not flip at tt 0 C 0.45 V: the fourth-cut predecoder's WLN is not
  below vss 3.5 us into the write there.
- **The column's sign-off ran 15 minutes in CI** (20 whole-macro runs, no KLU or bypass in its
  configuration) and the macro's had grown past 60 minutes with the column bench's 40 seeds. Fixes:
  the transient options in signoff/una_column.toml too; a 100 ns maximum step and rshunt (doc/numerics.md,
  study 2); the column cases out of the pattern bench (the column
  bench writes and reads them at 20 points); the column bench in three cycles; the untrimmed trim run
  skipped where the held code is the untrimmed one; the column's sign-off beside the macro's.
- **.ic on Q alone halved the column deck's time but started wrong at ss 70 C 0.45 V**: the
  operating point with both nodes of 256 cells held takes 60 of a 104 s run (dynamic gmin stepping);
  with Q alone the run took 52 s with the same figures at tt, but at ss 70 C 0.45 V every QB sat at
  0.25 V at 10 ns and the start check printed 256 errors. Reverted: both nodes held (doc/numerics.md).
- **The standby bench did not finish in 30 minutes** (three whole macros for 60 us at ff 70 C
  0.55 V) in the CI run, nor in 20 minutes alone; the first cut's finished within 20. Open
  (signoff/pending, standby_current): its figure is missing, not met.

## Real-number model and its bench (model/, una/model.py, benches/model_*.sp)

- **T_WL taken at the WL's 50% point left the model 20..22% short** (model bench at tt 0 C 0.45 V:
  0.680 against 0.866 us; tt 0.5 V 27 C: 0.169 against 0.210 us). Cause: in subthreshold the read
  cell's current follows its WL exponentially, so at 50% of vdd it carries a few per cent of its
  full current; at tt 0 C 0.45 V the BL left 98% of vdd only 70 ns after WL 50%. Fix: T_WL is the
  WL's effective opening, the time at which a WL stepped to vdd would have drawn the charge that the
  read cell drew (benches/model_predec.sp, its BL held at vdd).
- **The effective opening doubled at tt 70 C 0.45 V (553 ns)**: the full current was read from a
  voltage source at one time point, and the trapezoidal rule's ringing put 131 nA there against a
  steady 105 nA (with gear the current is flat and the charge the same). Fix: the full current as
  the charge over 4.5..4.9 us.
- **The model 2..20% under the transistors (19.7% at ss 0 C 0.55 V)**: the predecoder's block bench
  loaded the WL with schematic cells, and its own read agreed with the model (371 against 365 ns),
  while the macro's WL rose half as fast (WL 50% to 90%: 87 against 44 ns at ss 0 C 0.55 V). The
  extracted column puts 5.4 fF on WL5 against the schematic cell's 2.3 fF: its wiring. Fix:
  benches/model_column.sp measures, at the point, what one extracted column and the leaf schematics
  put on WL, WLN, pre_b, wph, wph_b and gen_en, and benches/model_predec.sp adds the difference a
  column and loads the unselected rows with 16 extracted columns each (466 against 454 ns there).
- **The access bench at fs 0 C 0.45 V reads its first word wrong (model bench, run [M])**: the model
  bench's access run found 32 reads of 0 "late" in the read after the cold write (cycle 5). A rerun
  with the nodes saved showed why: when clk rose for that read, column 1's BL stood at 0.177 V, not
  at vdd, so dout was already low and never fell in the cycle; BL rose to 0.38 V before pre_b had
  turned the precharge off (235 ns after clk) and the read then brought BL down by 1.5 us. The
  precharge after the cold write of 0x0001 (bits 1..15 writing 0 over 0, BL driven to 0) did not
  restore BL in its 2.5 us. Open (una_predec's write phase or the write driver's turn-off at the
  slow-NMOS cold corner; the pattern at the same point passed, 0 bit errors in run [A]); the model
  has no transistor figure to be held to there.

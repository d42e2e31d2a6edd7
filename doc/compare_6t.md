# una_bitcell against a standard 6T cell of the same device sizes

A section for the datasheet. It compares the macro's cell with the textbook differential 6T cell
built from the very same transistors, at 0.45 V, on the cell alone. It gates nothing: the bench
compare6t has no row in signoff/una_sram.toml.

## What was compared

| device | una_bitcell (spice/una_bitcell.spice) | reference 6T (benches/compare_6t.sp, cmp_ref6t) |
|---|---|---|
| pull-down PD, x2 | nfet_01v8_lvt 2.0/0.5, on virgnd | nfet_01v8_lvt 2.0/0.5, on vss |
| pull-up PU, x2 | pfet_01v8_lvt 1.26/2.0 | pfet_01v8_lvt 1.26/2.0 |
| access NMOS | AN 0.6/1.0, Q to BL (gate WL) | 0.6/1.0, Q to BL and QB to BLB (gate WL) |
| access PMOS | AP 0.42/2.0, Q to BL (gate WLN) | none |

Junctions as in the cell (ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um)); no mismatch; schematic
netlists. The 6T is a comparison reference written in the deck, not a block of the macro.

Conditions (all at vdd = 0.45 V; the overdrive and assist levels are held fixed at what the blocks
give at 0.45 V, so that the cells alone are compared):

- hold butterfly: WL = 0 (una: WLN = vdd), bitlines at vdd, virgnd on vss.
- read butterfly: 6T with BL and BLB precharged at vdd and WL at vdd (the classic read disturb, on
  both storage nodes); una with BL at vdd and WL = WLN = vdd, so the read goes through AN alone, as
  in the macro's read.
- SNM: the cross-coupling is broken as in the butterfly bench (the two half-cells driven from one
  swept input, 2 mV steps); the figure is the side of the largest square in the smaller lobe
  (una.snm). The read butterflies' lobe with Q = 1 is printed as well (read_lobe_q1_*).
- writes (transient, ideal sources with 50 ns edges, 2.5 us window = the access phase of the
  200 kHz cycle; write time from WL at 50% of its swing to Q crossing QB; a write that does not cross
  in the window prints failed and is reported as "does not write"; every cell is set by .ic, checked
  at the start, and checked at 5.2 us to hold what its crossing says):
  - 6T: Q = 1 written to 0, BL falls to 0 (BLB stays at vdd) 100 ns before WL rises to vdd; no
    assist.
  - una, assisted: the write of 1 (the cell's hard direction: Q pulled up through the TG against
    PD), BL at vdd, virgnd at 90 mV (hd_bias), WL at vdd + 0.33 V and WLN at -0.31 V.
  - una, no assist: the same write with virgnd on vss, WL at vdd, WLN at vss.
  - context figures: the 6T with the una cell's WL overdrive (WL at vdd + 0.33 V); the una write of 1
    with the overdrive alone (virgnd on vss); the una write of 0 with the overdrive (virgnd on vss).

## Results

`make compare-6t`, 2026-12-24 04:51 UTC, on spice/una_bitcell.spice as of commit 6b750f0; it runs

    signoff sim signoff/una_sram.toml compare6t --corner tt --at vdd=0.45 --at temp=27 --out build/signoff/compare6t_tt
    signoff sim signoff/una_sram.toml compare6t --corner sf --at vdd=0.45 --at temp=0 --out build/signoff/compare6t_sf
    signoff sim signoff/una_sram.toml compare6t --corner fs --at vdd=0.45 --at temp=70 --out build/signoff/compare6t_fs
    python3 -m una plot-compare-6t --out doc/compare_6t.png build/signoff/compare6t_tt/spec/compare6t/tt_temp_27.0_vdd_0.45 --title "..."

In this kit's lvt models sf is the strong-NMOS, weak-PMOS corner (nfet_01v8_lvt vth0 -27 mV,
pfet_01v8_lvt |vth0| +149 mV) and fs the reverse (+27 mV, -155 mV).

| figure | tt 27 C | sf 0 C | fs 70 C |
|---|---|---|---|
| hold SNM, 6T (hold_snm_6t_mv) | 188.3 mV | 133.8 mV | 115.3 mV |
| hold SNM, una (hold_snm_una_mv) | 188.3 mV | 133.7 mV | 113.8 mV |
| read SNM, 6T, both BLs at vdd (read_snm_6t_mv) | 123.5 mV | 68.3 mV | 111.9 mV |
| read SNM, una, AN alone (read_snm_una_mv) | 123.5 mV | 68.6 mV | 110.8 mV |
| read, lobe with Q = 1, 6T (read_lobe_q1_6t_mv) | 123.5 mV | 68.3 mV | 111.9 mV |
| read, lobe with Q = 1, una (read_lobe_q1_una_mv) | 188.3 mV | 134.0 mV | 115.3 mV |
| write, 6T, WL at vdd, no assist (write_time_6t_ns) | 125.8 ns | 66.5 ns | does not write |
| write of 1, una, assisted (write_time_una_ns) | 99.7 ns | 529.1 ns | 71.8 ns |
| write of 1, una, no overdrive, no assist (write_time_una_noassist_ns) | does not write | does not write | 293.0 ns |
| context: write, 6T, WL at vdd + 0.33 V (write_time_6t_boost_ns) | 15.0 ns | 12.7 ns | 17.5 ns |
| context: write of 1, una, overdrive only (write_time_una_boostonly_ns) | 194.4 ns | 1042.3 ns | 58.1 ns |
| context: write of 0, una, overdrive (write_time_una_write0_ns) | 30.5 ns | 531.0 ns | 22.1 ns |

"Does not write": the cell's Q never crossed QB in the 2.5 us window (the measure failed; at 5.2 us
the cell still held its old data). The runs' decks, rerun with their waveforms written, show why:
the 6T at fs 70 C keeps Q at 0.435 V through the window with BL at 0 and WL at vdd (its access NMOS,
slow here, cannot pull Q down against the fast PU); the una write of 0 at sf 0 C crosses at 531 ns
with both nodes near 0 V (coupling from the write's edges takes QB to -79 mV), and QB then rises only
through the weak PU (0.446 V at 5.2 us). The una figures agree with the butterfly bench at tt 27 C 0.45 V (hold 188.26 mV, read 123.48 mV,
`signoff sim signoff/una_sram.toml butterfly --corner tt --samples 0 --at vdd=0.45 --at temp=27`).

![Hold and read butterflies of una_bitcell (blue) and the standard 6T cell of the same sizes (red,
wide), tt 0.45 V 27 C, no mismatch; `make compare-6t` of 2026-12-24 04:51 UTC, run
build/signoff/compare6t_tt. In hold the curves coincide; in read the 6T loses both lobes to the
disturb, the una cell only the lobe with Q = 0.](compare_6t.png)

## Where this process does not show the published advantage

The reproduction report of the Zhai et al. (2008) cell (sections 4.1 and 4.2) found, at 0.2 V, hold
SNM near-identical for the two cells and the 6T's read SNM collapsing while the subthreshold cell kept
its margin, and, at 180 mV, the assisted write about 8x faster than the 6T's (about 2 ns against
16 ns). At 0.45 V in this kit, with these sizes:

- **Hold SNM: near-identical, as published** (188.3 against 188.3 mV at tt; the una cell 1.5 mV lower
  at fs 70 C, in its lobe with Q = 0, which the off TG's leakage from the precharged BL lifts).
- **Read SNM: no collapse, and no advantage.** The 6T keeps 123.5 mV at tt (66% of its hold SNM),
  68.3 mV at sf 0 C and 111.9 mV at fs 70 C. Its cell ratio, PD 2.0/0.5 against access 0.6/1.0
  (6.7 in W/L), is what a 6T designer would choose for read stability, and at 0.45 V it is enough.
  The una cell's read SNM is the same to within 1.2 mV at every point, because the macro reads
  through the TG's NMOS alone (WLN high): the disturbed lobe, Q = 0 lifted through AN from the
  precharged BL, is electrically the 6T's. What the single-ended read does buy is the other lobe:
  it keeps its hold size (188.3 mV at tt, 134.0 at sf 0 C), where the 6T's shrinks to the disturbed
  value. In a nominal cell that does not raise the SNM; under mismatch the 6T's margin is the lower
  of two disturbed lobes and the una cell's of one, which this nominal comparison does not measure.
- **Write: the assisted write is not generally faster than the plain 6T write.** At tt the una
  cell's assisted write of 1 is 1.26x faster (99.7 against 125.8 ns); at sf 0 C it is 7.95x slower
  (529.1 against 66.5 ns); only at fs 70 C, where the plain 6T does not write at all, is the una cell
  ahead (71.8 ns). Without its overdrive and assist the una cell does not write a 1 at tt or at sf 0 C.
  Its speed comes from the word-line overdrive, not from the cell: the 6T given the same WL overdrive
  writes in 12.7..17.5 ns, 4.1x (fs 70 C) to 41.6x (sf 0 C) faster than the una cell's assisted
  write of 1. The 90 mV virgnd assist halves the una write of 1 at tt (194.4 to 99.7 ns) and at
  sf 0 C (1042.3 to 529.1 ns), and slows it at fs 70 C (58.1 to 71.8 ns). The comparison favours the
  6T's write because the 6T always writes by pulling its 1 node down through an NMOS from a bitline
  at 0, while the una cell must write a 1 by pulling Q up through a single-ended TG against a wide PD.

What the una cell does have over this 6T at 0.45 V: one bitline a column instead of two, and a write
of 1 that completes at fs 70 C without word-line overdrive (293.0 ns, with the TG's PMOS strong at
this corner), where the 6T of the same sizes does not write. Its read, through AN alone onto a
bitline that swings rail to rail, is the read a 6T would give through one of its access devices.

Limits of the comparison: nominal devices only (no mismatch), schematic cell, three points at 0.45 V,
the write-phase levels held fixed instead of the predecoder's and the generator's at each point, and
ideal bitline drivers. The figures are a comparison for the datasheet, not a margin of the macro.

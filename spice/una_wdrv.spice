* una_wdrv: one column's write driver and virtual-ground switches.
* In the write phase (wph = 1, wph_b low) BL is driven to din. The assist follows din [R1]: while
* gen_en (buffered wr_en, set up 1.25 us before the clock rises) is high, a column writing 1 has its
* virgnd on hd_bias (about 90 mV) instead of vss; a column writing 0 keeps virgnd on vss. The rails move
* with gen_en, not with the write phase, so the charge they take from the generator is drawn while it
* starts and made up before the word line opens (the clocked switch took it at the WL's opening).
* The pull-ups of the cells stay on vdd (no virVDD droop; doc/design-notes.md).
* wph_b is una_predec's write phase, low in writes: it falls to vss and is then pulled below vss by
* the predecoder's bootstrap (about -0.33 V at 0.45 V); the BL pull-up's gate follows it.
* Outside the write phase the driver is off (both devices at Vgs = 0) and virgnd sits on vss.
* Ports: din wph wph_b gen_en bl virgnd hd_bias hd_gate vdd vss.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29 um).
.subckt una_wdrv din wph wph_b gen_en bl virgnd hd_bias hd_gate vdd vss
* Input buffer of the din pin, near minimum (PMOS 2x the NMOS, L = 0.5) to keep the pin's load small.
* The pin also drives the gu inverter and nand1's din input below, three gate pairs in all (buffer
* 0.84/0.5 and 0.42/0.5, gu 0.42/0.5 each, nand1 0.42/0.7 and 0.84/0.5): more than one buffer, and not
* measured against the architecture's 10 fF a pin (signoff/pending).
xbip din_b din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin din_b din vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gu, the BL pull-up's gate: an inverter of din whose NMOS source is wph_b. din = 1: gu = wph_b (vdd
* outside the write phase, below vss in it); din = 0: gu = vdd. Small: every column writing 1 hangs
* this node on the bootstrapped wph_b. With gu at -0.33 V and din = 0, the NMOS (gate 0, source
* -0.33 V) conducts about 0.5 nA at sf 0 C against the 11 nA PMOS that holds gu at vdd.
xgun gu din wph_b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgup gu din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BL pull-up 0.42/1.0, gate gu: with its gate below vss it holds BL within 10 mV of vdd against the
* overdriven cell at sf 0 C 0.45 V (the first cut's unboosted 2.0/0.5 stack let BL sag to 95 mV
* there [R12]); small and long so that, off in a read, it adds under 3 nA of leakage to BL at fs 70 C.
xdp bl gu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BL pull-down 12/0.5, gate en0 (= wph and not din): at fs 0 C (slow NMOS, fast PMOS) it holds BL near
* vss against the written cell's pull-up through the overdriven TG (4 um let BL rise to 0.38 V and the
* write of 0 fail; 8 um to 0.23 V). NMOS off current is pA, so its width costs no bitline leakage.
xdn bl en0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.0 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* nand1 = not(gen_en and din): low while this column has a write of 1 in its cycle.
xn1pa nand1 gen_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1pb nand1 din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1na nand1 gen_en n1m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1nb n1m din vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en1 = gen_en and din, one inverter after nand1: the footer opens before the tap closes. PMOS 2.0/0.5
* raises the 16 um tap's gate (about 70 fF) in 0.2 us at ss 0 C, so virgnd does not float long; it is
* off in standby (36 nA at ff 70 C 0.55 V).
xe1p en1 nand1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1n en1 nand1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand0 = not(wph and not din): low while this column writes a 0; en0 = its inverse drives the
* BL pull-down.
xn0pa nand0 wph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0pb nand0 din_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0na nand0 wph n0m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0nb n0m din_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0p en0 nand0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0n en0 nand0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Footer 6/0.5: virgnd to vss except in a cycle that writes a 1. Wide: in a read at fs 70 C the 16 cells' pull-up
* leakage (about 40 nA) flows through it, and the first cut's 2.0/0.5 lifted virgnd 28 mV there, in
* series with the read path [R11]; the drop at the worst read current stays under 5 mV.
xfoot virgnd nand1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hd_bias tap 16/0.5: virgnd to hd_bias in a cycle that writes a 1. Its Vgs is only vdd - hd_bias, so at fs 70 C
* 0.45 V (slow NMOS) it must be wide to pass the 15 unselected cells' leakage (about 40 nA) with a small
* drop: 1.0 um let virgnd rise to 0.24 V and every cell storing 0 flip, 8 um to 0.14 V.
xtapg virgnd en1 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Rail charger: when the tap closes, virgnd (about 130 fF of rail: 32 pull-down sources, the footer,
* the tap, the wire) starts at vss, and 16 such rails would pull the generator's 1.6 pF reservoir down
* by 45 mV, which its follower, made to sink, makes up at a few mV a microsecond at the cold corners.
* So each rail charges itself: an NMOS from vdd whose gate is the generator's reference gate hd_gate,
* at the density of the reference's own replicas, so that at virgnd = hd_bias it carries about twice
* the reference current (a small standing load the generator sinks), and about 13 to 18 times that
* with virgnd at vss. Its drain switch (PMOS, gate nand1) is open except in a cycle that writes a 1.
xchs chd nand1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg chd hd_gate virgnd vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* una_predec: address decoder, word-line (WL) and write-word-line (WLN) drivers, and phase control of
* una-sram (16 rows). Hand-written. FIRST CUT: works at tt; at ss 0 C 0.45 V clk-to-WL is about 1.1 us
* (budget 0.5 us) and at sf 0 C 0.45 V the WL opens too late (see the bench and the design notes).
*
* clk low = precharge (pre_b low, every WL low, every WLN high, wph low); clk high = access.
* At clk rise (ckb falls):
*   pre_b = NAND(ckb, idle) rises (precharge off);
*   wph = NOR(ckb, wrb) rises in a write, wph_b = NOT wph falls (write drivers on);
*   ck = NOT ckb rises; phg = NOT(ck & (wph | wrb)) falls, in a write only once wph is up;
*   phi = NOT phg rises: phi is the PMOS source of every WL driver, so the addressed row's WL
*   (static decode rsb low) follows phi; its WLN (an inverter of WL with NMOS source on wph_b) falls
*   with WL in a write and stays high in a read.
* Order: WL after wph by cause (phg waits for wph); pre_b before wph and WL by PMOS-to-PMOS ratio (one
* PMOS of 4.0 on 30 fF against a stack of two on about 60 fF, and against three gates for WL).
* At clk fall (ckb rises): wph and the WL phase pull-downs switch at once, ck and phg, then phi follow;
* pre_b returns only when a replica row (the same driver, always addressed, loads no lighter than a
* real row) has closed its WL and WLN and wph_b is high again: idle = AND(wlrep_b, wph_b, wlnrep).
* gen_en / gen_en_b: buffered wr_en, not clocked, so the hd_bias generator runs through the precharge
* before a write [R3].
*
* The architecture's per-row NAND3 with the clock phase is here AND(pA, pB, phase) with the phase on the
* driver: a static predecode NAND2 (rsb) per row and a WL driver whose PMOS source is the clocked phi,
* with a phase pull-down on ckb beside the row pull-down. It saves the NAND3 stage and 17 NAND3 gate
* loads on the phase line (a loaded gate costs 100..250 ns at ss 0 C 0.45 V), and with phi low in
* standby no WL driver PMOS has a supply to leak from.
*
* Devices: all lvt (no standard-Vt device is used). nfet L = 0.5 (strongest length). pfet L = 0.5 where
* a PMOS must be fast; never 0.35 um (the low-Vt bin: 99 nA off at ff 70 C, and at fs 0 C its off
* current exceeds the NMOS on current, so static gates fail). A PMOS off in standby (its node low with
* the clock stopped and wr_en low) leaks 6.9 nA per 0.42 um at L = 0.5 at ff 70 C; those are few and
* counted (standby budget 0.3 uA): pre_b 4.0, phi 5.0, ck 1.0 um at L = 0.5 (about 165 nA), gen_en
* 1.5/0.6, the addressed row's decode NAND2, and the low predecode lines and literals at L = 0.6..0.7.
* The wph stack (8.0 + 8.0) is off twice in standby. A PMOS in a NAND that only holds a node (no speed
* needed) is 0.42/1.0: its fs 0 C off current (0.08 nA) is far under the NMOS stack it stands against.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29) um. NMOS bulk vss, PMOS n-well vdd.

* ---------------------------------------------------------------------------------------------
* Primitives. Sizes are parameters; each instance gives its reason.
.subckt una_predec_inv a y vdd vss wn=0.84 lnm=0.5 wp=0.84 lp=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={lnm} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Inverter whose PMOS source is a clocked supply (src); its n-well stays on vdd.
.subckt una_predec_invs a y src vdd vss wn=0.84 wp=0.84 lp=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a src vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Inverter whose NMOS source is a clocked ground (src).
.subckt una_predec_invn a y src vdd vss wn=0.84 wp=0.84 lp=0.5
xn y a src vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* NAND2, y = NOT(a & b); a is the input next to the output.
.subckt una_predec_nand2 a b y vdd vss wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xna y a m vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpa} l={lpa} ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpb} l={lpb} ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends

* NAND3, y = NOT(a & b & c); a next to the output. pa is the fast PMOS, b and c PMOS are holders.
.subckt una_predec_nand3 a b c y vdd vss wn=0.84 wpa=0.42 lpa=0.5 whl=0.42 lhl=1.0
xna y a m1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpa} l={lpa} ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={whl} l={lhl} ad={whl*0.29} as={whl*0.29} pd={2*(whl+0.29)} ps={2*(whl+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_lvt w={whl} l={lhl} ad={whl*0.29} as={whl*0.29} pd={2*(whl+0.29)} ps={2*(whl+0.29)}
.ends

* ---------------------------------------------------------------------------------------------
* One row's drivers: clocked WL driver and WLN driver. rsb (static decode) low = row addressed.
.subckt una_predec_row rsb phi phd wphb wl wln vdd vss
* WL driver PMOS: source on phi, so WL follows phi in the addressed row. 2.0/0.5 for 15 fF WL plus the
* WLN driver gate; L = 0.5 keeps its fs 0 C off current (1.3 nA per 0.42 um) about four times under
* the row pull-down in the 15 unaddressed rows.
xpw wl rsb phi vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Row pull-down: holds an unaddressed WL at vss (0.84 against the 2.0 um PMOS off current at fs).
xnr wl rsb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Phase pull-down (gate ckb): closes and holds the addressed WL in precharge. Small (17 of them load
* ckb); the PMOS back into phi closes WL first, this finishes it.
xnp wl phd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* WLN driver: an inverter of WL whose NMOS source is wph_b, so WLN falls only where WL is high and the
* write phase is on (wph_b low), and opens with WL. In a read wph_b stays at vdd and WLN stays high.
* NMOS 1.5 for 20 fF in about 0.1 us at ss; PMOS 0.84/0.5 (on in standby) closes WLN as WL falls.
xwln wl wln wphb vdd vss una_predec_invn wn=1.5 wp=0.84 lp=0.5
.ends

* ---------------------------------------------------------------------------------------------
.subckt una_predec clk wr_en a0 a1 a2 a3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en gen_en_b vdd vss

* ---- Input buffers: one inverter a pin, under 10 fF of gate.
* clk: NMOS 3.0 pulls ckb down fast at clk rise (ckb drives the pre_b and wph PMOS and the 17 WL phase
* pull-downs, about 40 fF); PMOS 0.84 (on in standby). Measured input charge: 7..8.3 fF (limit 10 fF).
xbclk clk ckb vdd vss una_predec_inv wn=3.0 wp=0.84 lp=0.5
* wr_en and the address: stable over 1 us before clk rises, so small and slow; PMOS 0.42/0.7 (off in
* standby in half of them: 1.9 nA each at ff 70 C).
xbwr wr_en wrb vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
xba0 a0 a0b vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
xba1 a1 a1b vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
xba2 a2 a2b vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
xba3 a3 a3b vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
* True literals: each drives two predecode NAND2 inputs; PMOS 0.84/0.7 (about 0.2 us at sf 0 C).
xta0 a0b a0t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.7
xta1 a1b a1t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.7
xta2 a2b a2t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.7
xta3 a3b a3t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.7

* ---- Write enable: wr (internal), gen_en_b and gen_en (20 fF each).
xtwr wrb wr vdd vss una_predec_inv wn=0.42 wp=0.42 lp=0.7
* gen_en_b: high in standby, so its PMOS does not leak: 1.5/0.5 for 20 fF at sf.
xgenb wr gen_en_b vdd vss una_predec_inv wn=0.84 wp=1.5 lp=0.5
* gen_en: low in standby; PMOS 1.5/0.6 (11 nA at ff 70 C) gives 20 fF in about 0.15 us at ss and
* 0.5 us at sf 0 C, inside the 1 us setup of wr_en.
xgen gen_en_b gen_en vdd vss una_predec_inv wn=0.84 wp=1.5 lp=0.6

* ---- 2+2-bit predecode: pA<k> from a1a0, pB<k> from a3a2, active high.
* NAND2 PMOS 0.42/0.7 (0.25 nA off at fs 0 C against the 0.84 NMOS stack); one NAND of each group is
* low in standby (two PMOS off, 1.9 nA each).
xpa0 a0b a1b pa0b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpa1 a0t a1b pa1b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpa2 a0b a1t pa2b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpa3 a0t a1t pa3b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpb0 a2b a3b pb0b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpb1 a2t a3b pb1b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpb2 a2b a3t pb2b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
xpb3 a2t a3t pb3b vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.7 wpb=0.42 lpb=0.7
* Line drivers: each line drives four row NAND2 inputs (about 5 fF). NMOS 0.84 (the falling line
* must clear the old row first); PMOS 0.84/0.6: three lines a group are low in standby (3.2 nA each).
xia0 pa0b pa0 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xia1 pa1b pa1 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xia2 pa2b pa2 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xia3 pa3b pa3 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xib0 pb0b pb0 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xib1 pb1b pb1 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xib2 pb2b pb2 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6
xib3 pb3b pb3 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.6

* ---- Clock and phase control.
* At ss 0 C 0.45 V a loaded lvt gate costs 100..250 ns. Rising edges of the access phase:
*   stage 2 from ckb: pre_b (one PMOS), wph (stack of two: wrb static, ckb), ck;
*   stage 3: phg falls (after ck, and in a write after wph); stage 4: phi rises, the WL follows.
* Order: WL after wph by cause; pre_b before wph and WL by PMOS-to-PMOS ratio (same device and L, so
* it does not move with the P/N corner); at clk fall ckb closes wph and the WL phase pull-downs at once
* and pre_b is held high until the replica row has closed its WL and WLN and wph_b is high (idle).
* pre_b = NAND(ckb, idle), 30 fF. ckb PMOS 4.0/0.5: off in standby (66 nA at ff 70 C). idle PMOS
* 0.42/1.0 only holds pre_b high after clk falls. NMOS 1.5: the 2-stack returns pre_b in about 0.2 us
* at ss and stands 5x over the ckb PMOS off current at fs 0 C (12 nA).
xpre ckb idle pre_b vdd vss una_predec_nand2 wn=1.5 wpa=4.0 lpa=0.5 wpb=0.42 lpb=1.0
* busy = NAND(wlrep_b, wph_b, wlnrep): high while the replica WL is open, its WLN is low or wph is high.
* Holder PMOS 0.42/1.0 (off in standby, 0.76 nA each).
xbusy wlrep_b wph_b wlnrep busy vdd vss una_predec_nand3 wn=0.84 wpa=0.42 lpa=1.0 whl=0.42 lhl=1.0
* idle: on in standby (PMOS 0.84/0.5 does not leak).
xidle busy idle vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.5
* wph = NOR(wrb, ckb): 50 fF. PMOS 8.0/0.5 each (two in series, static wrb on top; 8.0 so that wph
* is up in about 0.45 us at ss); in standby both are off, a stack (a few nA). NMOS 1.5 on ckb closes wph at clk fall; NMOS 0.84 on wrb holds it in a read.
xwp1 wp1 wrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp2 wph ckb wp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwn1 wph ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn2 wph wrb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wph_b: 50 fF and the 17 WLN driver NMOS sources (the open WLN, 20 fF, discharges through it); NMOS
* 3.0; PMOS 1.5/0.5 (on in standby).
xwphb wph wph_b vdd vss una_predec_inv wn=3.0 wp=1.5 lp=0.5
* ck = NOT ckb: the clock for the phase gate. PMOS 1.0/0.5 (off in standby: 16 nA); NMOS 0.84.
xck ckb ck vdd vss una_predec_inv wn=0.84 wp=1.0 lp=0.5
* phg = NOT(ck & (wph | wrb)), an OAI: the WL phase, active low. In a write it falls only after wph
* has risen. NMOS 2.0 (2 in series; the phi driver only). PMOS: ck 1.0/0.5 (on in standby) ends the
* phase at clk fall; the wph-wrb series pair 0.42/1.0 are holders.
xnoa1 phg ck n1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoa2 n1 wph vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoa3 n1 wrb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoa1 phg ck vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoa2 phg wph p3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoa3 p3 wrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* phi, the supply of the 17 WL driver PMOS (their sources, about 10 fF) and of the open WL (15 fF plus
* its WLN driver gate): one PMOS from vdd, 5.0/0.5, so phi comes near vdd and the row PMOS has its full
* gate drive (off in standby: 82 nA). NMOS 1.5 pulls phi, and through the driver PMOS the open WL,
* low at clk fall.
xphi phg phi vdd vss una_predec_inv wn=1.5 wp=5.0 lp=0.5

* ---- Rows. Row r = 4 * (a3 a2) + (a1 a0).
* Row decode NAND2 (static): 0.84 NMOS; PMOS 0.42/0.5 so that the old row's rsb rises within about
* 0.3 us at sf 0 C (4.4 nA) before the next phase; only the addressed row's two PMOS are off in standby
* (14 nA at ff 70 C).
xd0 pa0 pb0 rsb0 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd1 pa1 pb0 rsb1 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd2 pa2 pb0 rsb2 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd3 pa3 pb0 rsb3 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd4 pa0 pb1 rsb4 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd5 pa1 pb1 rsb5 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd6 pa2 pb1 rsb6 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd7 pa3 pb1 rsb7 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd8 pa0 pb2 rsb8 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd9 pa1 pb2 rsb9 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd10 pa2 pb2 rsb10 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd11 pa3 pb2 rsb11 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd12 pa0 pb3 rsb12 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd13 pa1 pb3 rsb13 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd14 pa2 pb3 rsb14 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xd15 pa3 pb3 rsb15 vdd vss una_predec_nand2 wn=0.84 wpa=0.42 lpa=0.5 wpb=0.42 lpb=0.5
xr0 rsb0 phi ckb wph_b wl0 wln0 vdd vss una_predec_row
xr1 rsb1 phi ckb wph_b wl1 wln1 vdd vss una_predec_row
xr2 rsb2 phi ckb wph_b wl2 wln2 vdd vss una_predec_row
xr3 rsb3 phi ckb wph_b wl3 wln3 vdd vss una_predec_row
xr4 rsb4 phi ckb wph_b wl4 wln4 vdd vss una_predec_row
xr5 rsb5 phi ckb wph_b wl5 wln5 vdd vss una_predec_row
xr6 rsb6 phi ckb wph_b wl6 wln6 vdd vss una_predec_row
xr7 rsb7 phi ckb wph_b wl7 wln7 vdd vss una_predec_row
xr8 rsb8 phi ckb wph_b wl8 wln8 vdd vss una_predec_row
xr9 rsb9 phi ckb wph_b wl9 wln9 vdd vss una_predec_row
xr10 rsb10 phi ckb wph_b wl10 wln10 vdd vss una_predec_row
xr11 rsb11 phi ckb wph_b wl11 wln11 vdd vss una_predec_row
xr12 rsb12 phi ckb wph_b wl12 wln12 vdd vss una_predec_row
xr13 rsb13 phi ckb wph_b wl13 wln13 vdd vss una_predec_row
xr14 rsb14 phi ckb wph_b wl14 wln14 vdd vss una_predec_row
xr15 rsb15 phi ckb wph_b wl15 wln15 vdd vss una_predec_row

* ---- Replica row: always addressed, so its WL and WLN open and close in every cycle like the
* addressed real row; pre_b waits for them.
xrrep vss phi ckb wph_b wlrep wlnrep vdd vss una_predec_row
* Replica WL load: the 16 cell NMOS gates (W = 16 x 0.42, L = 0.7, about 18 fF over 0..0.45 V) and
* 2.0 x 1.0 um more for wire: no lighter than a real WL, so the replica closes last.
xcwl vss wlrep vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.7 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcwlw vss wlrep vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Replica WLN load: about 24 fF (a real WLN is about 20 fF), MOS capacitor 6.0 x 1.0.
xcwln vss wlnrep vss vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=1.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wlrep_b: on in standby; small.
xwlrb wlrep wlrep_b vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.5
.ends

* una_predec: address decoder, word-line (WL) and write-word-line (WLN) drivers, and phase control of
* una-sram (16 rows). Hand-written. SECOND CUT: works at all five corners (block bench); clk-to-WL at
* ss 0 C 0.45 V is 0.57 us on a read and 1.06 us on a write (budget 0.5 us): open.
*
* clk low = precharge (pre_b low, every WL low, every WLN high, wph low); clk high = access.
* At clk rise (ckb falls):
*   pre_b = NAND(ckb, idle) rises (precharge off);
*   wph = NOR(ckb, wrw) rises in a write, then wph_b = NOT wph falls (write drivers on), then
*   wphd = NOT wph_b rises: it copies wph_b's fall, so the WL phase can wait on wph_b [design note];
*   ck = NOT ckb rises; phg = NOT(ck & (wphd | wrb)) falls: in a read after ck, in a write only once
*   wph_b has fallen;
*   phi = NOT phg rises: phi is the PMOS source of every WL driver, so the addressed row's WL
*   (static decode rsb low) follows phi; its WLN (an inverter of WL with NMOS source on wph_b) falls
*   with WL in a write and stays high in a read.
* Order: WL after wph and wph_b by cause (phg waits for wphd, which waits for wph_b, which waits for
* wph); pre_b before wph by ratio of like devices (both pull-ups are lvt L = 0.35 stacks gated by ckb,
* pre_b a stack of two on 30 fF, wph a stack of three on about 70 fF); pre_b before WL by ratio and by
* the three stages (ck, phg, phi) the WL waits for.
* At clk fall (ckb rises): wph and the WL phase pull-downs switch at once, ck and phg, then phi follow;
* pre_b returns only when a replica row (the same driver, always addressed, loads no lighter than a
* real row) has closed its WL and WLN and wph_b is high again: idle = AND(wlrep_b, wph_b, wlnrep).
* gen_en / gen_en_b: buffered wr_en, not clocked, so the hd_bias generator runs through the precharge
* before a write [R3].
*
* The architecture's per-row NAND3 with the clock phase is here AND(pA, pB, phase) with the phase on the
* driver: a static predecode NAND2 (rsb) per row and a WL driver whose PMOS source is the clocked phi,
* with a phase pull-down on ckb beside the row pull-down. Kept in the second cut (accepted by the lead):
* it saves the NAND3 stage and 17 NAND3 gate loads on the phase line (a loaded gate costs 100..250 ns
* at ss 0 C 0.45 V), and with phi low in standby no WL driver PMOS has a supply to leak from; one
* shared phi driver leaks instead of 16 row drivers. The rail must stay stiff: the row PMOS's gate
* drive is phi itself, so a phi that sags by 70 mV under the WL current loses 8x of row drive at ss
* (seen in a trial with a two-PMOS series phase gate on phi: 0.4 us from phi to WL). phi therefore
* has one driver, a stack of two lvt L = 0.35 PMOS on phg, and the write gating sits in phg.
*
* Devices: all lvt (no standard-Vt device is used). nfet L = 0.5 (strongest length). pfet:
* - L = 0.35 (the leaky low-Vt bin, 99 nA off per 0.42 um at ff 70 C, 30 nA at fs 0 C) only where the
*   PMOS is on in standby (clk buffer, wph_b, wrw) and its NMOS is at least 3x its off current at
*   fs 0 C, or as a stack of two or three gated by the same node (off-current 31 nA per um at ff 70 C,
*   on-current 100 nA per um at ss 0 C, against 16.5 and 40 for one L = 0.5 device): pre_b, wph, wphd
*   and phi rise through such stacks.
* - L = 0.5 where a PMOS must be fast and may be off in standby, L = 0.6..0.7 in the static decode,
*   L = 1.0 for holders.
* A PMOS that is off in standby (its node low with the clock stopped and wr_en low) counts against the
* 0.3 uA standby budget (ff 70 C 0.55 V; measured 0.28 uA): phi stack 58 nA, pre_b stack 48, the four
* address buffer/literal pairs 4 x 15, the six low predecode lines 6 x 4, ck 15, wph stack 18, the
* addressed row's decode NAND2 14, busy 10, wphd 10, gen_en 8, wr 7.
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
* clk: NMOS 2.4 pulls ckb down at clk rise (ckb drives the pre_b, wph and ck PMOS and the 17 WL phase
* pull-downs, about 40 fF); cut from 3.0 so the pin stays under 10 fF at every corner (measured input
* charge 5.3..7.4 fF; 10.2 fF at ff 70 C 0.55 V with 3.0/0.84). PMOS 0.42/0.35: on in standby (ckb
* high), so the low-Vt bin costs no standby current; it raises ckb at clk fall 5x faster than 0.84/0.5
* at sf 0 C (the closing edge), and its fs 0 C off current (30 nA) is under half the 2.4 NMOS.
xbclk clk ckb vdd vss una_predec_inv wn=2.4 wp=0.42 lp=0.35
* wr_en: wrb is high in standby (PMOS on, no leakage): PMOS 0.42/0.5 raises wrb (3 um NAND gate of phg
* and the wr inverter, about 6 fF) within 0.6 us at sf 0 C; NMOS 0.84.
xbwr wr_en wrb vdd vss una_predec_inv wn=0.84 wp=0.42 lp=0.5
* Address: stable 1 us before clk rises. PMOS 0.84/0.5 in the buffer and the true literal: with
* 0.42/0.7 the buffer output took 2.4 us to rise at sf 0 C and wrong rows opened [design note]. For
* each bit one of the two PMOS is off in standby (15 nA at ff 70 C).
xba0 a0 a0b vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xba1 a1 a1b vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xba2 a2 a2b vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xba3 a3 a3b vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
* True literals: each drives two predecode NAND2 inputs.
xta0 a0b a0t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xta1 a1b a1t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xta2 a2b a2t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5
xta3 a3b a3t vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.5

* ---- Write enable: wr, wrw (internal), gen_en_b and gen_en (20 fF each).
* wr: low in standby, PMOS 0.84/0.6 (7 nA at ff 70 C); drives wrw and gen_en_b (about 8 fF).
xtwr wrb wr vdd vss una_predec_inv wn=0.42 wp=0.84 lp=0.6
* wrw = NOT wr: the static input of the wph NOR (a 16 um PMOS gate, about 30 fF). High in standby, so
* PMOS 0.6/0.35 (on) raises it fast at sf; NMOS 3.0 stands 2x over that PMOS's fs 0 C off current.
* (wr itself is too slow at sf for this load: wph opened 1.9 us after clk.)
xwrw wr wrw vdd vss una_predec_inv wn=3.0 wp=0.6 lp=0.35
* gen_en_b: high in standby, so its PMOS does not leak: 1.5/0.5 for 20 fF at sf.
xgenb wr gen_en_b vdd vss una_predec_inv wn=0.84 wp=1.5 lp=0.5
* gen_en: low in standby; PMOS 1.5/0.6 (8 nA at ff 70 C) gives 20 fF in about 0.15 us at ss and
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
* must clear the old row first); PMOS 0.84/0.7: three lines a group are low in standby (4 nA each at
* ff 70 C; L = 0.6 cost 7 nA each and put the block over 0.3 uA).
xia0 pa0b pa0 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xia1 pa1b pa1 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xia2 pa2b pa2 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xia3 pa3b pa3 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xib0 pb0b pb0 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xib1 pb1b pb1 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xib2 pb2b pb2 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7
xib3 pb3b pb3 vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.7

* ---- Clock and phase control.
* At ss 0 C 0.45 V a loaded lvt gate costs 100..250 ns. Edges of the access phase, from ckb:
*   stage 1: pre_b, wph (write), ck; stage 2: wph_b; stage 3: wphd; then phg, phi, WL.
* pre_b = NAND(ckb, idle), 30 fF. Pull-up: a stack of two 2.0/0.35 PMOS on ckb (off in standby, 48 nA
* at ff 70 C; about 2x the drive of one 4.0/0.5 for less ckb load). A stack, like wph's, so that
* pre_b and wph answer the slow ckb fall at fs alike (one L = 0.35 PMOS on ckb in wph made wph rise
* 44 ns before pre_b at fs 0 C). idle PMOS 0.42/1.0 only holds pre_b high after clk falls. NMOS 1.5
* stack returns pre_b in about 0.2 us at ss and holds it low against the stack's fs 0 C off current.
xpre1 pre1 ckb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre2 pre_b ckb pre1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre3 pre_b idle vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre4 pre_b ckb pre4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre5 pre4 idle vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* busy = NAND(wlrep_b, wph_b, wlnrep): high while the replica WL is open, its WLN is low or wph is high.
* wlrep_b falls in every cycle, so its PMOS raises busy: 0.6/0.5 (with 0.42/1.0 busy took 1.7 us at
* sf 0 C and pre_b fell before the WL in a read); the wph_b and wlnrep PMOS are holders, 0.42/1.0.
xbusy wlrep_b wph_b wlnrep busy vdd vss una_predec_nand3 wn=0.84 wpa=0.6 lpa=0.5 whl=0.42 lhl=1.0
* idle: on in standby (PMOS 0.84/0.5 does not leak).
xidle busy idle vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.5
* wph = NOR(wrw, ckb): 50 fF plus the wph_b inverter. Pull-up: static wrw PMOS 16/0.5 on top (a wide
* series resistor: its gate is static, and L = 0.5 keeps its fs 0 C off current, 50 nA, under the 5.0
* NMOS that holds wph low in a read while ckb is low), then two 4.0/0.35 PMOS on ckb (all three off
* in standby: 18 nA). NMOS 1.5 on ckb closes wph at clk fall; NMOS 5.0 on wrw holds it in a read.
xwp1 wp1 wrw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwp2 wp2 ckb wp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwp3 wph ckb wp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn1 wph ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn2 wph wrw vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wph_b: 50 fF, the 17 WLN driver NMOS sources (the open WLN, 20 fF, discharges through it), wphd and
* busy. NMOS 9.0 (NMOS cost no standby current). PMOS 0.42/0.35: on in standby; raises wph_b at clk
* fall 10x faster than 0.42/0.5 at sf; its fs 0 C off current (30 nA) is a quarter of the NMOS.
xwphb wph wph_b vdd vss una_predec_inv wn=9.0 wp=0.42 lp=0.35
* wphd = NOT wph_b: rises only once wph_b has fallen, so the WL phase waits on the write driver's PMOS
* gate at every corner (at fs 0 C the first cut opened the WL 82 ns before wph_b fell). Light load
* (the 3.0 phg NMOS). PMOS 0.6/0.5 (off in standby, 10 nA); a stack of two 0.42/0.35 was 75 ns faster
* at ss but leaked 29 nA (narrow devices leak more per um) and put the block over 0.3 uA. NMOS 0.42.
xwphd wph_b wphd vdd vss una_predec_inv wn=0.42 wp=0.6 lp=0.5
* ck = NOT ckb: the clock for the phase gate. PMOS 0.84/0.5 (off in standby: 15 nA); NMOS 0.84.
xck ckb ck vdd vss una_predec_inv wn=0.84 wp=0.84 lp=0.5
* phg = NOT(ck & (wphd | wrb)), an OAI: the WL phase, active low. NMOS 3.0 (2 in series) for the phi
* stack's gates (about 6 fF). PMOS: ck 1.0/0.5 (on in standby) ends the phase at clk fall; the
* wphd-wrb series pair 0.42/1.0 are holders.
xnoa1 phg ck n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnoa2 n1 wphd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnoa3 n1 wrb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpoa1 phg ck vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoa2 phg wphd p3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoa3 p3 wrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* phi, the supply of the 17 WL driver PMOS (their sources, about 10 fF) and of the open WL and the
* replica WL: a stack of two 2.5/0.35 PMOS on phg from vdd, stiff enough that phi stays near vdd
* while it feeds two WLs (off in standby: 58 nA, the largest share of the budget). NMOS 1.5 pulls
* phi, and through the driver PMOS the open WL, low at clk fall.
xphp1 php phg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xphp2 phi phg php vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xphn phi phg vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
* 6.0 x 1.0 um more for wire and margin (a MOS load shrinks as WL falls below Vt): no lighter than a
* real WL, so the replica closes last.
xcwl vss wlrep vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.7 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcwlw vss wlrep vss vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=1.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Replica WLN load: about 24 fF (a real WLN is about 20 fF), MOS capacitor 6.0 x 1.0.
xcwln vss wlnrep vss vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=1.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
* wlrep_b: on in standby. NMOS 2.0 against PMOS 0.42/0.5 puts its trip low, so wlrep_b rises only
* once the replica WL is well below vdd/2 (margin for pre_b's return at every corner).
xwlrb wlrep wlrep_b vdd vss una_predec_inv wn=2.0 wp=0.42 lp=0.5
.ends

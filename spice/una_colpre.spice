* una_colpre: bitline precharge, leakage keeper, high-trip skewed read inverter and dout driver of one
* column. dout = Q of the selected cell (BL high reads 1), valid from the access time after clk rises
* until clk falls; dout returns to 1 in precharge, except at fs 0 C 0.45 V, where after a write of 0
* BL is not restored in the precharge and dout can stay low until the next access (doc/design-notes.md).
* Ports: bl pre_b dout vdd vss. pre_b low = precharge on.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29 um).
.subckt una_colpre bl pre_b dout vdd vss
* Precharge 1.0/1.0: restores BL (about 35 fF) within the 2.5 us precharge phase at sf 0 C (4.6 nA:
* BL reaches the sf read trip, 0.2 V, in 1.5 us and vdd before the phase ends). L = 1.0 um: off in an
* access, its leakage at fs 70 C stays a few nA against the 30..40 nA read current (the first cut's
* 1.5/0.6 leaked 6.9 nA at the trip point and, with the write driver, outweighed the read [R11]).
xpre bl pre_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Leakage keeper 4.0/1.0, gate on vdd (always off): it feeds BL with the off current of a PMOS, which
* follows the off current of the 15 unselected cells' APs that it replaces in a read of 1 (same device
* type, same temperature): about 3x their leakage at fs 70 C, where BL then droops 25 mV against a
* read trip 45 mV below vdd; at 0 C both are pA, so the keeper costs the read of 0 nothing where the
* NMOS read current is weakest (fs 0 C). A keeper switched by blb (0.42/3 .. 0.42/20 on) fought the
* read of 0 at fs 0 C and loaded blb with its gate [R11].
xleak bl vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Read inverter, skewed to a high trip (0.27 V at ss 0 C, 0.41 V at fs 70 C) so that a read of 0 is
* seen early: PMOS 0.84/0.5 (small gate on BL: BL capacitance), NMOS 0.42/1.0 weak, only restores
* blb in precharge. PMOS at L = 0.5: off in standby (BL high), 16 of them.
xinp blb bl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn blb bl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dout driver: 20 fF outside the macro. NMOS 2.0/0.5 pulls dout down in a read of 0 within 0.1 us at
* ss 0 C; PMOS 0.42/0.5 only restores dout in precharge (small gate load on blb).
xdrp dout blb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrn dout blb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

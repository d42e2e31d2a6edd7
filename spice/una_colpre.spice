* una_colpre: bitline precharge, weak BL keeper, high-trip skewed read inverter and dout driver of
* one column. dout = Q of the selected cell (BL high reads 1), valid from the access time after clk
* rises until clk falls; dout returns to 1 in precharge.
* Ports: bl pre_b dout vdd vss. pre_b low = precharge on.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29 um).
.subckt una_colpre bl pre_b dout vdd vss
* Precharge: restores about 30 fF of BL within the 2.5 us precharge phase at sf 0 C (the weakest PMOS,
* about 11 nA here). L = 0.6 um: out of pfet_01v8_lvt's leaky L = 0.35 um bin, whose off current
* would fight every read of 0.
xpre bl pre_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Keeper: holds BL high against the off TGs of the unselected cells in a read of 1; released by
* blb once BL falls through the trip point. Long and narrow so that one cell's read current (about
* 40 nA at tt, 12 nA at ss 0 C) overpowers it (15 nA at tt, 0.7 nA at ss 0 C).
xkeep bl blb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* High-trip skewed inverter: strong PMOS, weak long NMOS, so that blb rises after a small fall of BL
* (access time is defined on reads of 0). PMOS L = 0.7 um: it is off in standby (BL high), 16 of them.
xinp blb bl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.7 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xinn blb bl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dout driver: drives 20 fF outside the macro; balanced at tt.
xdrp dout blb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdrn dout blb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* una_bitcell: the 6T subthreshold cell of una-sram (after the Zhai et al. (2008) cell).
* Q is the node on the transmission gate; QB is the other storage node. Both inverters sit on the
* column's virtual rails (virvdd, virgnd); n-wells on vdd, p-substrate on vss.
* Read goes through the TG's NMOS alone (WLN stays high in a read) [R2]; WL and WLN both open in a write.
* All devices lvt, L >= 0.35 um, W >= 0.42 um, no m (each device draws its own mismatch).
* Junctions: ad = as = W * 0.29 um (one contacted diffusion end), pd = ps = 2 * (W + 0.29 um).
*
* The cell is written as two half-cells so that the butterfly bench can break the cross-coupling
* with the very same devices; una_bitcell joins them.

* Half-cell driving Q (input QB) with the access TG on Q.
.subckt una_bitcell_q qb q bl wl wln virvdd virgnd vdd vss
* PD: pull-down of Q. W/L three times AN's: sets the read ratio (both NMOS, so it holds at every
* corner); L = 0.5 um is where nfet_01v8_lvt is strongest (shorter L is weaker: halo implant).
xpd q qb virgnd vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PU: pull-up of Q, hold only. pfet_01v8_lvt at L = 0.35 um sits in a low-Vt bin (99 nA off at ff 70 C):
* L = 0.7 um leaves it (1.9 nA) and puts the trip point near vdd/2 against PD at tt.
xpu q qb virvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AN: the TG's NMOS, the only read device. Narrow and long (W/L a third of PD's) so that PD holds Q
* low in a read: read SNM 137 mV at tt 0.5 V, 62 mV at sf 0 C 0.45 V (first cut, no mismatch).
xan bl wl q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AP: the TG's PMOS, on in writes only; it writes the 1 against PD (virgnd raised by the assist):
* 48 ns at tt 0.5 V. L = 0.7 um keeps its off current (15 of them load BL; all-0 standby) at 3.8 nA
* (ff 70 C); L = 0.5 um wrote faster but leaked 14 nA a cell, over the standby budget.
xap bl wln q vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Half-cell driving QB (input Q).
.subckt una_bitcell_qb q qb virvdd virgnd vdd vss
* Same devices as the Q side, so that the hold butterfly is symmetric.
xpd qb q virgnd vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpu qb q virvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt una_bitcell bl wl wln virvdd virgnd vdd vss
xq qb q bl wl wln virvdd virgnd vdd vss una_bitcell_q
xqb q qb virvdd virgnd vdd vss una_bitcell_qb
.ends

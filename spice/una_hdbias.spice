* una_hdbias: the write-assist levels of una-sram (second cut: cell resized, trim gate leak fixed).
*
* hd_bias (about 90 mV, trimmed) and hd_vdd (vdd - about 75 mV, untrimmed), made while gen_en = 1.
*
* Principle. A diode-connected self-cascode of replicas of the cell pull-down (M1, saturated,
* source x) over a long lower leg (ML, gate on the same node g) sets the gate g. A copy of the
* replica (M1C, its units switched by trim) shares g and has its source on hd_bias. In weak
* inversion, with the bulk on vss, the lower leg fixes the pinch-off voltage of g from I_ref, and
* M1C fixes its source from I_b:
*     hd_bias = Vt * ln( (S_M1C / S_ML) * (I_ref / I_b) )
* a ratio of like devices and of two mirrored currents: free of Vth, n and vdd, PTAT (about
* 0.3 mV/K). M1 only cascodes ML (ML sees Vds = x, as the lower device of a self-cascode).
* The output is a flipped voltage follower: M1C carries the fixed I_b, so any load current into
* hd_bias (cell leakage, flip current) is sunk by MSS, whose gate d is driven by M1C's drain:
* the level does not depend on the load to first order. hd_vdd is the PMOS twin below vdd
* (P1/PL/P1C/PMS), untrimmed.
*
* Trim (static pins, code = 4*trim2 + 2*trim1 + trim0, code 4 = untrimmed): M1C is a base of 12
* units plus 1, 2 and 4 units whose gates are switched to g (bit 1) or to vss (bit 0), no switch
* in series with any replica. A higher code adds units to M1C: S_M1C = 12 + code units, so a
* HIGHER CODE RAISES hd_bias, by Vt*ln((13+c)/(12+c)): 2.1 mV (27 C) .. 2.4 mV (70 C) in theory
* at the largest step (code 0 -> 1); 2.5 mV simulated at tt 27 C 0.5 V, 3.0 mV at ff 70 C 0.55 V.
* Identical units. The trim acts on the copy, not on the lower leg: the copy's units are cell-sized
* (1.26 x 0.5) and exactly binary, where lower-leg trim legs of 1/12 of a leg 3.2 um long would need
* legs 10..38 um long on g. Code 4 gives 91 mV at tt 27 C 0.5 V, code 2 gives 87 mV (nearest 87.5).
* The trim gates' PMOS pass halves are L = 1.0 um: at L = 0.35 um (leaky bin) an off pass device
* leaked about 0.1 uA from g at fs/ff 70 C, starved the reference and made the trim non-monotonic.
*
* Bias. All currents come from lvt NMOS unit sinks with their gate on gen_en (stacks of three
* 0.42 x 4 um): I_ref and I_b for hd_bias through one PMOS mirror (PB), I_refp and I_bp for hd_vdd
* directly. They scale with the NMOS at Vgs = vdd (about 20 nA a unit at tt 27 C 0.5 V, 4x at ff
* 70 C 0.55 V, 1/9 at ss 0 C 0.45 V), not with a PMOS source; the ratios that set the levels do
* not depend on that scale. NOTE (open): this is not yet the self-biased constant-IC current
* of review R5; at this supply no lvt device reaches moderate inversion, so a resistor-free
* constant-IC loop runs starved at 0.45 V. See the design notes.
*
* Start-up [R3]. While off: g at vss, d at vdd (MSS on, so hd_bias sits at vss, Vds = 0, no
* leakage), dp at vss (PMS on, hd_vdd at vdd), gp and pb at vdd. At gen_en rising, mim
* capacitors kick g up and gp down toward their levels and hd_bias up / hd_vdd down by about the
* level, so the weak bias currents need only correct the last tens of mV.
*
* Off: every current path has an off lvt NMOS or an off PMOS in it; the output devices sit at
* Vds = 0. No standard-Vt cut-off device is used.
*
* Replicas: pull-down 1.26 x 0.5 um (nfet_01v8_lvt), pull-up 0.42 x 0.7 um (pfet_01v8_lvt), copied
* from spice/una_bitcell.spice; if the cell changes, change every M1*/P1* line (sizes are
* written out, one device a line, no m, so that each draws its own mismatch) and rescale the lower
* legs ML and PL by the change of W/L (they set the level with the copies' aspect).
* Open (second cut): the bias currents follow the lvt NMOS at Vgs = vdd, about 10x per 0.1 V of
* vdd, so at 0.45 V and 0 C the loop is starved: levels are right after about 20 us but settle in
* 3.5..4 us; at sf 0 C 0.45 V the lvt PMOS mirror and the enable buffer's PMOS (about 1.3 pF of
* enable load: kick capacitors and unit-sink gates) are too weak and the generator does not start
* within 5 us. See the report of this pass.
* Junctions: ad = as = W*0.29 um, pd = ps = 2*(W + 0.29) um.

.subckt una_hdbias gen_en gen_en_b trim0 trim1 trim2 hd_bias hd_vdd vdd vss

* ---- Local enable buffers. The generator's enable load is about 1.3 pF (the kick capacitors and
* some forty long unit-sink gates), far beyond the predecoder's gen_en driver (sized for 20 fF):
* each pin drives one small inverter, which drives a large one. en follows gen_en, enb follows
* gen_en_b. In standby en is low: its PMOS (12/0.7) is off and leaks about 54 nA at ff 70 C 0.55 V
* (L = 0.7 um, out of the leaky L = 0.35 um bin); enb is high, its NMOS off.
xbe1n enb1 gen_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbe1p enb1 gen_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbe2n en enb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbe2p en enb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.7 ad=3.48 as=3.48 pd=24.58 ps=24.58
* en1 is low in standby: its PMOS 1.68/0.7 leaks about 8 nA at ff 70 C.
xbb1n en1 gen_en_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbb1p en1 gen_en_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.7 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbb2n enb en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb2p enb en1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- bias for the hd_bias side: one unit sink (about 20 nA at tt 27 C 0.5 V) into the PMOS diode PB.
* Three 0.42 x 4 um in series: the weakest unit drawable in a short length; gate on gen_en (off when off).
xmb0 pb en mb_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1 mb_1 en mb_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2 mb_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS mirror, L = 1.0 um (out of the leaky L = 0.35 um bin; matching for the ratio I_ref/I_b).
xppd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ diode
* I_ref = 2 units into g: two devices, so the g node charges in about 0.3 us at tt.
xppn0 g pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppn1 g pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* I_b = 8 units into d: the slew of the sink gate d (six 10 um sinks) sets how fast a load step is taken.
xppf0 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf1 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf2 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf3 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf4 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf5 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf6 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppf7 d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppoff pb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: pb to vdd, all mirror outputs off

* ---- hd_bias reference: replica self-cascode.
* M1: six cell pull-down replicas (1.26 x 0.5), diode on g, source x. Only cascodes ML (x ~ Vt ln(1+S1/S2) ~ 0.1 V, above 3 Vt).
xm1_0 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1_1 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1_2 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1_3 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1_4 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1_5 g g x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ML: lower leg, 0.42 x 3.2 um (S = 0.13): with 16 units of M1C (code 4, S = 2.52 each) and I_ref/I_b = 1/4 gives
* 91 mV at tt 27 C 0.5 V (4.13 um, the first cut's aspect ratio scaled to the new cell, gave 97 mV).
xml x g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- hd_bias output: flipped voltage follower. M1C: 12 base units (replicas 1.26 x 0.5, gate g, source hd_bias).
xm1c_0 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_1 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_2 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_3 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_4 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_5 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_6 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_7 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_8 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_9 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_10 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1c_11 d g hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* Trim units: bit k switches 2^k more replicas. Their gate gk is tied to g through a transmission gate
* (NMOS for low g at ss, PMOS for high g) or pulled to vss; tb is the bit's complement. The TG PMOS is
* L = 1.0 um: an off one sits between g and a grounded gk, and at L = 0.35 um leaked ~0.1 uA at 70 C.
* Inverter PMOS at L = 1.0 um: its off leakage (trim = 1) counts in the standby of the macro.
xptb0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xntb0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgn0 gk0 trim0 g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, NMOS half: only a gate to charge, minimum size
xtgp0 gk0 tb0 g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, PMOS half: L = 1.0, off it leaks g into gk (~nA at 70 C, not ~0.1 uA as at 0.35)
xpdk0 gk0 tb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit 0: units off, gate at vss
xm1t0_0 d gk0 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xptb1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xntb1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgn1 gk1 trim1 g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, NMOS half: only a gate to charge, minimum size
xtgp1 gk1 tb1 g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, PMOS half: L = 1.0, off it leaks g into gk (~nA at 70 C, not ~0.1 uA as at 0.35)
xpdk1 gk1 tb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit 0: units off, gate at vss
xm1t1_0 d gk1 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1t1_1 d gk1 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xptb2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xntb2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgn2 gk2 trim2 g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, NMOS half: only a gate to charge, minimum size
xtgp2 gk2 tb2 g vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ TG, PMOS half: L = 1.0, off it leaks g into gk (~nA at 70 C, not ~0.1 uA as at 0.35)
xpdk2 gk2 tb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bit 0: units off, gate at vss
xm1t2_0 d gk2 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1t2_1 d gk2 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1t2_2 d gk2 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm1t2_3 d gk2 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* MSS: the sink, six 10 x 0.35 um: takes 1.5 uA of cell leakage at ff 70 C 0.55 V with d ~ 0.33 V.
xmss0 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss1 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss2 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss3 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss4 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss5 hd_bias d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcg g enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: g to vss (replicas off)
xpcd d en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: d to vdd, MSS holds hd_bias at vss with Vds = 0
* Reservoir: 30 x 30 um mim, 1.6 pF at the low cap corner (>= 10x the 16 rails of ~10 fF) [R3].
xcres hd_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Kicks at gen_en rising: hd_bias by ~ vdd*0.45/(0.45+1.8+load) ~ 0.1 V; g by about 0.4 V (g ~ 0.13 pF).
xckh en hd_bias sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xckg en g sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---- hd_vdd: the PMOS twin. Bias: unit sinks with gate on gen_en straight onto gp and dp.
* I_refp: one six-stack unit (about 10 nA at tt): the PMOS leg carries it in weak inversion.
xmup0 gp en mup_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup1 mup_1 en mup_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup2 mup_2 en mup_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup3 mup_3 en mup_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup4 mup_4 en mup_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup5 mup_5 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I_bp: eight three-stack units (about 160 nA at tt): the slew of the source gate dp.
xmq0_0 dp en mq0_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq0_1 mq0_1 en mq0_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq0_2 mq0_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq1_0 dp en mq1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq1_1 mq1_1 en mq1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq1_2 mq1_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2_0 dp en mq2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2_1 mq2_1 en mq2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq2_2 mq2_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq3_0 dp en mq3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq3_1 mq3_1 en mq3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq3_2 mq3_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq4_0 dp en mq4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq4_1 mq4_1 en mq4_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq4_2 mq4_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq5_0 dp en mq5_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq5_1 mq5_1 en mq5_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq5_2 mq5_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq6_0 dp en mq6_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq6_1 mq6_1 en mq6_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq6_2 mq6_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq7_0 dp en mq7_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq7_1 mq7_1 en mq7_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmq7_2 mq7_2 en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P1: four cell pull-up replicas (0.42 x 0.7), diode on gp, source xp; PL: lower leg 0.42 x 5.6 um, the first
* cut's 8 um scaled by the cell's W/L change (n-well on vdd).
xp1_0 gp gp xp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1_1 gp gp xp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1_2 gp gp xp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1_3 gp gp xp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl xp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P1C: eight pull-up replicas, source on hd_vdd: vdd - hd_vdd = Vt ln((S_P1C/S_PL)(I_refp/I_bp)).
xp1c_0 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_1 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_2 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_3 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_4 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_5 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_6 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1c_7 dp gp hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMS: the source, eight 10 x 0.5 um: 1.5 uA at sf 0 C needs Vsg ~0.4 V; L = 0.5 um, not 0.35, whose
* subthreshold leakage at ff 70 C would by itself hold hd_vdd within 30 mV of vdd.
xpms0 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms1 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms2 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms3 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms4 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms5 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms6 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpms7 hd_vdd dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcg gp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: gp to vdd
xncd dp enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: dp to vss, PMS holds hd_vdd at vdd with Vds = 0
xcresp hd_vdd vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ reservoir, to vdd: the droop follows vdd
xckv enb hd_vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ kick down by ~ 80 mV at gen_en rising
xckgp enb gp sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ kick gp down toward its level
.ends una_hdbias

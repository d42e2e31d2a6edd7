* una_wdrv: one column's write driver and virtual-rail switches.
* In the write phase (wph = 1) BL is driven to din, and the assist follows din [R1]:
*   din = 1: virgnd leaves vss for hd_bias (about 90 mV), virvdd stays on vdd;
*   din = 0: virvdd leaves vdd for hd_vdd (about vdd - 75 mV), virgnd stays on vss.
* The switches follow wph*din through one gate (wph is clk*wr_en from una_predec), break before make
* as the write starts. Outside the write phase the driver is off and both rails sit on vss and vdd.
* Ports: din wph wph_b bl virgnd virvdd hd_bias hd_vdd vdd vss.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29 um).
.subckt una_wdrv din wph wph_b bl virgnd virvdd hd_bias hd_vdd vdd vss
* Input buffer of the din pin (about 2 fF of gate: under the 10 fF pin budget).
xbip din_b din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin din_b din vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Tri-state driver, BL = not din_b = din while wph. Wide, so BL (about 30 fF) is at din well before
* the WL opens and stays there against the written cell. Stacked, so that it leaks little into BL
* when off in a read.
xdp1 dp1 din_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 bl wph_b dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 bl wph dn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn1 dn1 din_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand1 = not(wph and din): low while this column writes a 1.
xn1pa nand1 wph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1pb nand1 din vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1na nand1 wph n1m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1nb n1m din vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en1 = wph and din, one inverter after nand1: the footer opens before the tap closes.
xe1p en1 nand1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1n en1 nand1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand0 = not(wph and not din): low while this column writes a 0.
xn0pa nand0 wph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0pb nand0 din_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0na nand0 wph n0m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0nb n0m din_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en0 = wph and not din (header gate: high = header off); en0_b one inverter later (tap gate):
* the header opens before the hd_vdd tap closes.
xe0p en0 nand0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0n en0 nand0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0bp en0_b en0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0bn en0_b en0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Footer: virgnd to vss except while writing 1. Wide: the drop at the worst read current stays
* under 5 mV (footer W/L 4 against the read path's ~0.3).
xfoot virgnd nand1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hd_bias tap: virgnd to hd_bias while writing 1 (Vgs about vdd - 90 mV: well on).
xtapg virgnd en1 hd_bias vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Header: virvdd to vdd except while writing 0. L = 0.7 um: when it is off its leakage into the
* drooped virvdd (which hd_vdd must absorb) stays near 8 nA a column at ff 70 C.
xhead virvdd en0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hd_vdd tap: virvdd to hd_vdd while writing 0.
xtapv virvdd en0_b hd_vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

compare_6t: una_bitcell against a standard 6T cell of the same device sizes (hold, read, write)
* A comparison for the datasheet; no row gates on it. The reference cell cmp_ref6t below is the
* textbook differential 6T cell, written here for the comparison only: it is no block of the macro.
* It has the inverters and the access NMOS of una_bitcell, device for device (PD 2.0/0.5, PU 1.26/2.0,
* access 0.6/1.0, all lvt), with one access device on each of BL and BLB and no TG PMOS.
* una_bitcell is signoff's copy of spice/una_bitcell.spice (its half-cells for the butterflies).
*
* Butterflies (cross-coupling broken as in benches/butterfly.sp): the two half-cells of a cell are
* driven from one swept input IN; curve A is Q against IN standing for QB (the half-cell with the
* access device the cell reads through), curve B is QB against IN standing for Q. Post script
* python3 -m una compare-6t finds the largest square in the smaller lobe (una.snm) and prints
* hold_snm_6t_mv, hold_snm_una_mv, read_snm_6t_mv, read_snm_una_mv (0 or less: a monostable pair),
* and read_lobe_q1_6t_mv, read_lobe_q1_una_mv, the read butterflies' lobe with Q = 1.
*   hold 6T:  WL = 0, BL = BLB = vdd (precharged).
*   hold una: WL = 0, WLN = vdd, BL = vdd, virgnd on vss.
*   read 6T:  WL = vdd, BL = BLB = vdd: each node's access device ties it to a precharged bitline, so
*             the node at 0 is pulled up whichever it is (read disturb on both lobes).
*   read una: WL = vdd, WLN = vdd, BL = vdd: the TG's NMOS alone, as in the macro's read.
* Writes (transient, 50 ns edges from ideal sources; every cell set by .ic and checked at 10 ns):
*   6T:        starts Q = 1; BL falls to 0 (BLB stays at vdd) at 100 ns, WL rises to vdd at 200 ns.
*   6T, overdriven (context): the same write with WL boosted to vdd + 0.33 V, as una_predec drives
*              the una cell's WL in a write (which part of the una cell's speed the overdrive gives).
*   una:       write of 1, starts Q = 0; BL at vdd; virgnd rises to 90 mV (hd_bias) at 100 ns;
*              WL rises to vdd + 0.33 V and WLN falls to -0.31 V at 200 ns (una_predec's levels at
*              0.45 V).
*   una, no assist: the same write of 1 with virgnd on vss, WL to vdd and WLN to vss.
*   una, overdrive only: the same write of 1 with virgnd on vss and the boosted WL and WLN (which of
*              the two assists does the work).
*   una, write of 0 (context: the 6T's write is always a pull-down through an NMOS; this is the
*              una cell's write in that direction): starts Q = 1; BL falls to 0 at 100 ns; virgnd
*              on vss; WL and WLN at the boosted levels.
*   Write time: from WL at 50% of its own swing to Q crossing QB (for a latch of two like inverters
*   Q = QB is where the state is decided: closed after it, the cell regenerates the new data), in a
*   2.5 us window (the access phase of the 200 kHz cycle); a write that does not cross in the window
*   fails its measure and prints failed: it does not write. After the window WL closes and BL and
*   virgnd return to vdd and vss; the post script checks at 5.2 us, when the next cycle's access
*   phase could read the cell, that each cell holds what its crossing says (|Q - QB| >= 0.9 vdd).
* The levels below are held the same at every point: the boost and the assist level the blocks give
* at 0.45 V (una_predec's write phase at tt 27 C 0.45 V: WL 318 mV above vdd, WLN 305 mV below vss;
* hd_bias 90 +/- 20 mV by specification), not the blocks themselves, so the cells alone are compared.
.param boost=0.33 wlnboost=0.31 hdb=0.09

vvdd vdd 0 {vdd}

* ---- the reference 6T cell (comparison only) --------------------------------------------------
* Half of the 6T cell: one inverter (output out, input in) and its access NMOS from out to bl.
* Junctions as in una_bitcell: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29 um).
.subckt cmp_ref6t_half in out bl wl vdd vss
* PD 2.0/0.5, as una_bitcell's PD
xpd out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PU 1.26/2.0, as una_bitcell's PU
xpu out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.0 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* access NMOS 0.6/1.0, as una_bitcell's AN (cell ratio PD/access = 4/0.6 = 6.7 in W/L)
xac bl wl out vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.0 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends

* The whole 6T cell: Q on BL, QB on BLB, one WL.
.subckt cmp_ref6t bl blb wl q qb vdd vss
xq qb q bl wl vdd vss cmp_ref6t_half
xqb q qb blb wl vdd vss cmp_ref6t_half
.ends

* ---- butterflies: one swept input for all eight half-cells --------------------------------------
vin in 0 0
vwlh wlh 0 0
vwlr wlr 0 {vdd}
* 6T, hold and read (BL = BLB = vdd)
x6ha in q6ha vdd wlh vdd 0 cmp_ref6t_half
x6hb in q6hb vdd wlh vdd 0 cmp_ref6t_half
x6ra in q6ra vdd wlr vdd 0 cmp_ref6t_half
x6rb in q6rb vdd wlr vdd 0 cmp_ref6t_half
* una, hold (WL = 0, WLN = vdd) and read (WL = WLN = vdd); BL = vdd, virgnd on vss
* (ports: una_bitcell_q qb q bl wl wln virgnd vdd vss; una_bitcell_qb q qb virgnd vdd vss)
xuha in quha vdd wlh vdd 0 vdd 0 una_bitcell_q
xuhb in quhb 0 vdd 0 una_bitcell_qb
xura in qura vdd wlr vdd 0 vdd 0 una_bitcell_q
xurb in qurb 0 vdd 0 una_bitcell_qb

* ---- writes ---------------------------------------------------------------------------------------
* 6T: BL 0 at 100 ns, WL to vdd at 200 ns, closed at 2.7 us, BL back to vdd at 2.8 us
vbl6 bl6 0 pwl(0 {vdd} 100n {vdd} 150n 0 2.8u 0 2.85u {vdd})
vwl6 wl6 0 pwl(0 0 200n 0 250n {vdd} 2.7u {vdd} 2.75u 0)
x6w bl6 vdd wl6 q6w qb6w vdd 0 cmp_ref6t
* 6T overdriven (context): the same BL, WL boosted as the una cell's
x6b bl6 vdd wlb q6b qb6b vdd 0 cmp_ref6t
* una write of 1, assisted: virgnd 90 mV from 100 ns to 2.8 us; boosted WL and WLN
vgw1 vgw1 0 pwl(0 0 100n 0 150n {hdb} 2.8u {hdb} 2.85u 0)
vwlb wlb 0 pwl(0 0 200n 0 250n {vdd+boost} 2.7u {vdd+boost} 2.75u 0)
vwlnb wlnb 0 pwl(0 {vdd} 200n {vdd} 250n {-wlnboost} 2.7u {-wlnboost} 2.75u {vdd})
* (ports: una_bitcell bl wl wln q qb virgnd vdd vss)
xuw1 vdd wlb wlnb quw1 qbuw1 vgw1 vdd 0 una_bitcell
* una write of 1, no assist: virgnd on vss, WL to vdd, WLN to vss
vwlp wlp 0 pwl(0 0 200n 0 250n {vdd} 2.7u {vdd} 2.75u 0)
vwlnp wlnp 0 pwl(0 {vdd} 200n {vdd} 250n 0 2.7u 0 2.75u {vdd})
xuwn vdd wlp wlnp quwn qbuwn 0 vdd 0 una_bitcell
* una write of 1, overdrive only: virgnd on vss, boosted WL and WLN
xuwb vdd wlb wlnb quwb qbuwb 0 vdd 0 una_bitcell
* una write of 0 (context): BL 0 at 100 ns, boosted WL and WLN, virgnd on vss
vblu0 blu0 0 pwl(0 {vdd} 100n {vdd} 150n 0 2.8u 0 2.85u {vdd})
xuw0 blu0 wlb wlnb quw0 qbuw0 0 vdd 0 una_bitcell

.ic v(q6w)={vdd} v(qb6w)=0 v(q6b)={vdd} v(qb6b)=0 v(quw1)=0 v(qbuw1)={vdd} v(quwn)=0 v(qbuwn)={vdd}
.ic v(quw0)={vdd} v(qbuw0)=0 v(quwb)=0 v(qbuwb)={vdd}

.csparam vddc={vdd}
.csparam boostc={boost}
.control
save v(q6ha) v(q6hb) v(q6ra) v(q6rb) v(quha) v(quhb) v(qura) v(qurb)
save v(wl6) v(wlb) v(wlp) v(q6w) v(qb6w) v(quw1) v(qbuw1) v(quwn) v(qbuwn) v(quw0) v(qbuw0) v(quwb) v(qbuwb) v(q6b) v(qb6b)
* Writes. Maximum step 5 ns; the PWL corners are breakpoints.
tran 1n 5.25u 0 5n
let wl6h = vddc / 2
let wlbh = (vddc + boostc) / 2
* start states [R8] and end states
meas tran s6_q find v(q6w) at=10n
meas tran s6_qb find v(qb6w) at=10n
meas tran s1_q find v(quw1) at=10n
meas tran s1_qb find v(qbuw1) at=10n
meas tran sn_q find v(quwn) at=10n
meas tran sn_qb find v(qbuwn) at=10n
meas tran s0_q find v(quw0) at=10n
meas tran s0_qb find v(qbuw0) at=10n
meas tran s6b_q find v(q6b) at=10n
meas tran s6b_qb find v(qb6b) at=10n
meas tran sb_q find v(quwb) at=10n
meas tran sb_qb find v(qbuwb) at=10n
meas tran e6_q find v(q6w) at=5.2u
meas tran e6_qb find v(qb6w) at=5.2u
meas tran e1_q find v(quw1) at=5.2u
meas tran e1_qb find v(qbuw1) at=5.2u
meas tran en_q find v(quwn) at=5.2u
meas tran en_qb find v(qbuwn) at=5.2u
meas tran e0_q find v(quw0) at=5.2u
meas tran e0_qb find v(qbuw0) at=5.2u
meas tran e6b_q find v(q6b) at=5.2u
meas tran e6b_qb find v(qb6b) at=5.2u
meas tran eb_q find v(quwb) at=5.2u
meas tran eb_qb find v(qbuwb) at=5.2u
* WL at 50% of its own swing (all four rise over 200..250 ns), then the crossing within the window.
* A crossing not found leaves its preset -1: the figure is then printed as failed (the cell does not
* write); these measures are the bench's may_fail.
meas tran w6 when v(wl6)=$&wl6h rise=1
meas tran wb when v(wlb)=$&wlbh rise=1
meas tran wp when v(wlp)=$&wl6h rise=1
let x6 = -1
let x1 = -1
let xn = -1
let x0 = -1
let x6b = -1
let xb = -1
meas tran x6 when v(q6w)=v(qb6w) cross=1 from=200n to=2.7u
meas tran x1 when v(quw1)=v(qbuw1) cross=1 from=200n to=2.7u
meas tran xn when v(quwn)=v(qbuwn) cross=1 from=200n to=2.7u
meas tran x0 when v(quw0)=v(qbuw0) cross=1 from=200n to=2.7u
meas tran x6b when v(q6b)=v(qb6b) cross=1 from=200n to=2.7u
meas tran xb when v(quwb)=v(qbuwb) cross=1 from=200n to=2.7u
if x6 > 0
  let write_time_6t_ns = (x6 - w6) * 1e9
  echo "write_time_6t_ns = $&write_time_6t_ns"
else
  echo "write_time_6t_ns = failed"
end
if x6b > 0
  let write_time_6t_boost_ns = (x6b - wb) * 1e9
  echo "write_time_6t_boost_ns = $&write_time_6t_boost_ns"
else
  echo "write_time_6t_boost_ns = failed"
end
if x1 > 0
  let write_time_una_ns = (x1 - wb) * 1e9
  echo "write_time_una_ns = $&write_time_una_ns"
else
  echo "write_time_una_ns = failed"
end
if xn > 0
  let write_time_una_noassist_ns = (xn - wp) * 1e9
  echo "write_time_una_noassist_ns = $&write_time_una_noassist_ns"
else
  echo "write_time_una_noassist_ns = failed"
end
if xb > 0
  let write_time_una_boostonly_ns = (xb - wb) * 1e9
  echo "write_time_una_boostonly_ns = $&write_time_una_boostonly_ns"
else
  echo "write_time_una_boostonly_ns = failed"
end
if x0 > 0
  let write_time_una_write0_ns = (x0 - wb) * 1e9
  echo "write_time_una_write0_ns = $&write_time_una_write0_ns"
else
  echo "write_time_una_write0_ns = failed"
end
* Butterflies, 2 mV steps.
dc vin 0 $&vddc 2m
wrdata hold_6t.dat v(q6ha) v(q6hb)
wrdata read_6t.dat v(q6ra) v(q6rb)
wrdata hold_una.dat v(quha) v(quhb)
wrdata read_una.dat v(qura) v(qurb)
.endc

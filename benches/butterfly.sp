* una-sram butterfly bench: hold, read and write-phase curves of una_bitcell, cross-coupling broken,
* and the static write margin on the write phase's own rails and word-line levels.
* The two half-cells of una_bitcell (the very devices of the cell, each with its own mismatch draw)
* are driven from one swept input: curve A is Q against QB (the half-cell with the TG), curve B is QB
* against Q. The command python3 -m una butterfly finds the largest square in each lobe; a
* monostable cell prints 0 or less [R8].
* hold:  WL = 0, WLN = vdd, BL = vdd (precharged), virgnd on vss.
* read:  WL = vdd, WLN = vdd: the read goes through the TG's NMOS alone [R2].
* droop: the unselected cells of a writing column [R4]: virgnd = hd_bias with BL = vdd (column
*        writing 1), and virgnd on vss with BL = 0 (column writing 0); droop_hold_snm_mv is the lower.
* write: static write margin: a whole una_bitcell in the write phase, WL and WLN at the levels that
*        una_predec's bootstrap gives the written row, virgnd at hd_bias (writing 1) or vss (writing
*        0), its BL swept: writing 1, BL from 0 up, the cell starting at Q = 0; writing 0, BL from vdd
*        down, starting at Q = 1. The cell flips where Q crosses QB: write1_margin_mv = vdd - that BL,
*        write0_margin_mv = that BL (how far BL could fall short of its rail and still write); a cell
*        that does not flip over the sweep prints minus the |Q - QB| left at the end.
* The write phase's levels (.param hd_write, wl_write, wln_write; the defaults are placeholders) are
*        set by python3 -m una butterfly from benches/writephase.sp, a transient of the real blocks run
*        just before this deck at the same point and sample.
* Sweeps in 2 mV steps; una.snm is exact for the piecewise-linear curves between the points.
* A whole una_bitcell (xhold) is set by .ic and checked at the start and after 200 ns (|Q - QB| >= 0.9 vdd) [R8].
* The whole deck is written here (nothing in it is generated); una/ (una/bench_butterfly.py) sets the
* one .param line of the write-phase levels and nothing else.
.param hd_write=0.09 wl_write=0.45 wln_write=0
vvdd vdd 0 {vdd}

* ---- butterfly half-cells (ports: una_bitcell_q qb q bl wl wln virgnd vdd vss; una_bitcell_qb q qb virgnd vdd vss)
vin in 0 0
vbl bl 0 {vdd}
vwl wl 0 0
vwln wln 0 {vdd}
xa in qa bl wl wln 0 vdd 0 una_bitcell_q
xb in qb 0 vdd 0 una_bitcell_qb
* unselected cell of a column writing 1: BL at vdd, virgnd at hd_bias
vhdb hdb 0 {hd_write}
xa1 in qa1 vdd 0 vdd hdb vdd 0 una_bitcell_q
xb1 in qb1 hdb vdd 0 una_bitcell_qb
* unselected cell of a column writing 0: BL at vss, virgnd on vss
xa0 in qa0 0 0 vdd 0 vdd 0 una_bitcell_q
xb0 in qb0 0 vdd 0 una_bitcell_qb
* ---- written cells in the write phase (ports: una_bitcell bl wl wln q qb virgnd vdd vss)
vwlw wlw 0 {wl_write}
vwlnw wlnw 0 {wln_write}
vblw1 blw1 0 0
xw1 blw1 wlw wlnw qw1 qbw1 hdb vdd 0 una_bitcell
vblw0 blw0 0 {vdd}
xw0 blw0 wlw wlnw qw0 qbw0 0 vdd 0 una_bitcell
* The written cells' old states, for the first point of their sweeps (the DC operating point): writing
* 1, Q = 0; writing 0, Q = 1. Where WLN is not below vss the cell at that point is bistable and,
* unstated, the solver can land between the states (Q 0.24 V, QB 0.35 V at tt 0 C 0.45 V).
.nodeset v(qw1)=0 v(qbw1)={vdd} v(qw0)={vdd} v(qbw0)=0
* ---- start check: a whole cell in hold
xhold vdd 0 vdd qh qbh 0 vdd 0 una_bitcell
.ic v(qh)=0 v(qbh)={vdd}

.csparam vddc={vdd}
.control
save v(qh) v(qbh) v(qa) v(qb) v(qa0) v(qb0) v(qa1) v(qb1) v(qw1) v(qbw1) v(qw0) v(qbw0)
tran 1n 200n
meas tran q_start find v(qh) at=10n
meas tran qb_start find v(qbh) at=10n
meas tran q_end find v(qh) at=200n
meas tran qb_end find v(qbh) at=200n
dc vin 0 $&vddc 2m
wrdata hold.dat v(qa) v(qb)
wrdata droop0.dat v(qa0) v(qb0)
wrdata droop1.dat v(qa1) v(qb1)
dc vblw1 0 $&vddc 2m
wrdata write1.dat v(qw1) v(qbw1)
let vstart = vddc
dc vblw0 $&vstart 0 -2m
wrdata write0.dat v(qw0) v(qbw0)
alter vwl dc = $&vddc
dc vin 0 $&vddc 2m
wrdata read.dat v(qa) v(qb)
.endc

* una-sram butterfly bench: hold, read and write-phase hold curves of una_bitcell, cross-coupling broken.
* The two half-cells of una_bitcell (the very devices of the cell, each with its own mismatch draw)
* are driven from one swept input: curve A is Q against QB (the half-cell with the TG), curve B is QB
* against Q. The post script (python3 -m una snm) finds the largest square in each lobe; a monostable
* cell prints 0 or less [R8].
* hold:  WL = 0, WLN = vdd, BL = vdd (precharged), rails on vdd and vss.
* read:  WL = vdd, WLN = vdd: the read goes through the TG's NMOS alone [R2].
* droop: the unselected cells of a writing column [R4]: on virvdd = hd_vdd with BL = 0 (column writing
*        0), and on virgnd = hd_bias with BL = vdd (column writing 1); the levels come from una_hdbias
*        itself at the untrimmed code 4 (this plain deck cannot know the held code), unloaded.
* Sweeps in 2 mV steps; una.snm is exact for the piecewise-linear curves between the points.
* write: static write margin (issue 4, case 2): a whole una_bitcell in the write phase (WL = vdd,
*        WLN = 0) on the write-phase rails at the generator's unloaded levels, its BL swept. Writing 1 (virgnd =
*        hd_bias): BL from 0 up, the cell starting at Q = 0; writing 0 (virvdd = hd_vdd): BL from vdd
*        down, starting at Q = 1. The cell flips where Q crosses QB: write1_margin_mv = vdd - that BL,
*        write0_margin_mv = that BL (how far the bitline could fall short of its rail and still
*        write); a cell that does not flip over the whole sweep prints minus the |Q - QB| left at the
*        end. write_margin_mv is the lower of the two.
* A whole una_bitcell (xhold) is set by .ic and checked at the start (|Q - QB| >= 0.9 vdd) [R8].
vvdd vdd 0 {vdd}
vin in 0 0
vbl bl 0 {vdd}
vwl wl 0 0
vwln wln 0 {vdd}
xa in qa bl wl wln vdd 0 vdd 0 una_bitcell_q
xb in qb vdd 0 vdd 0 una_bitcell_qb
* The write-phase rails from the generator, enabled, code 4 (trim2 = 1). Its levels are taken at the
* operating point and copied to the sources vhdb and vhdv that feed the cells' rails; the generator is
* then switched off, so that the DC sweeps do not solve it again at every point.
vgen gen_en 0 {vdd}
vgenb gen_en_b 0 0
xgen gen_en gen_en_b 0 0 vdd hd_bias hd_vdd vdd 0 una_hdbias
vhdb hdb 0 0.09
vhdv hdv 0 {vdd-0.075}
vbl0 bl0 0 0
xa0 in qa0 bl0 0 vdd hdv 0 vdd 0 una_bitcell_q
xb0 in qb0 hdv 0 vdd 0 una_bitcell_qb
xa1 in qa1 vdd 0 vdd vdd hdb vdd 0 una_bitcell_q
xb1 in qb1 vdd hdb vdd 0 una_bitcell_qb
* The written cell in the write phase, BL swept: writing 1 (xw1) and writing 0 (xw0).
vblw1 blw1 0 0
xw1 blw1 vdd 0 vdd hdb vdd 0 una_bitcell
vblw0 blw0 0 {vdd}
xw0 blw0 vdd 0 hdv 0 vdd 0 una_bitcell
* The start check on a whole cell in hold.
xhold vdd 0 vdd vdd 0 vdd 0 una_bitcell
.ic v(xhold.q)=0 v(xhold.qb)={vdd}
.csparam vddc={vdd}
.control
tran 1n 200n
meas tran q_start find v(xhold.q) at=10n
meas tran qb_start find v(xhold.qb) at=10n
meas tran q_end find v(xhold.q) at=200n
meas tran qb_end find v(xhold.qb) at=200n
op
let hdb_v = v(hd_bias)
let hdv_v = v(hd_vdd)
let hd_bias_mv = hdb_v * 1000
let hd_vdd_droop_mv = (vddc - hdv_v) * 1000
print hd_bias_mv hd_vdd_droop_mv
alter vhdb dc = $&hdb_v
alter vhdv dc = $&hdv_v
alter vgen dc = 0
alter vgenb dc = $&vddc
dc vin 0 $&vddc 2m
wrdata hold.dat v(qa) v(qb)
wrdata droop0.dat v(qa0) v(qb0)
wrdata droop1.dat v(qa1) v(qb1)
dc vblw1 0 $&vddc 2m
wrdata write1.dat v(xw1.q) v(xw1.qb)
let vstart = vddc
dc vblw0 $&vstart 0 -2m
wrdata write0.dat v(xw0.q) v(xw0.qb)
alter vwl dc=$&vddc
dc vin 0 $&vddc 2m
wrdata read.dat v(qa) v(qb)
.endc

* una-sram butterfly bench: hold, read and write-phase hold curves of una_bitcell, cross-coupling broken.
* The two half-cells of una_bitcell (the very devices of the cell, each with its own mismatch draw)
* are driven from one swept input: curve A is Q against QB (the half-cell with the TG), curve B is QB
* against Q. The post script (python3 -m una snm) finds the largest square in each lobe; a monostable
* cell prints 0 or less [R8].
* hold:  WL = 0, WLN = vdd, BL = vdd (precharged), rails on vdd and vss.
* read:  WL = vdd, WLN = vdd: the read goes through the TG's NMOS alone [R2].
* droop: the unselected cells of a writing column [R4]: on virvdd = hd_vdd with BL = 0 (column writing
*        0), and on virgnd = hd_bias with BL = vdd (column writing 1); the levels come from una_hdbias
*        itself at the untrimmed code 4 (this plain deck cannot know the held code).
* write: static write margin (issue 4, case 2): the write-phase butterfly of the written cell, TG open
*        (WL = vdd, WLN = 0), on the real write-phase rails: writing 1, BL = vdd with virgnd = hd_bias;
*        writing 0, BL = 0 with virvdd = hd_vdd. A write that holds statically leaves one lobe only;
*        write_margin_mv is how far the old state's lobe is from existing (minus that lobe), the lower
*        of the two directions: positive when both writes succeed statically.
* A whole una_bitcell (xhold) is set by .ic and checked at the start (|Q - QB| >= 0.9 vdd) [R8].
vvdd vdd 0 {vdd}
vin in 0 0
vbl bl 0 {vdd}
vwl wl 0 0
vwln wln 0 {vdd}
xa in qa bl wl wln vdd 0 vdd 0 una_bitcell_q
xb in qb vdd 0 vdd 0 una_bitcell_qb
* The write-phase rails from the generator, enabled, code 4 (trim2 = 1).
xgen vdd 0 0 0 vdd hd_bias hd_vdd vdd 0 una_hdbias
vbl0 bl0 0 0
xa0 in qa0 bl0 0 vdd hd_vdd 0 vdd 0 una_bitcell_q
xb0 in qb0 hd_vdd 0 vdd 0 una_bitcell_qb
xa1 in qa1 vdd 0 vdd vdd hd_bias vdd 0 una_bitcell_q
xb1 in qb1 vdd hd_bias vdd 0 una_bitcell_qb
* The written cell in the write phase: writing 1 (xw1a/xw1b) and writing 0 (xw0a/xw0b).
xw1a in qw1 vdd vdd 0 vdd hd_bias vdd 0 una_bitcell_q
xw1b in qw1b vdd hd_bias vdd 0 una_bitcell_qb
xw0a in qw0 bl0 vdd 0 hd_vdd 0 vdd 0 una_bitcell_q
xw0b in qw0b hd_vdd 0 vdd 0 una_bitcell_qb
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
let hd_bias_mv = v(hd_bias) * 1000
let hd_vdd_droop_mv = (vddc - v(hd_vdd)) * 1000
print hd_bias_mv hd_vdd_droop_mv
dc vin 0 $&vddc 1m
wrdata hold.dat v(qa) v(qb)
wrdata droop0.dat v(qa0) v(qb0)
wrdata droop1.dat v(qa1) v(qb1)
wrdata write1.dat v(qw1) v(qw1b)
wrdata write0.dat v(qw0) v(qw0b)
alter vwl dc=$&vddc
dc vin 0 $&vddc 1m
wrdata read.dat v(qa) v(qb)
.endc

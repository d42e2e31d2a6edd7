hdbias bench: una_hdbias level, trim, loop phase margin, start-up from a long off state, supply current
* Plain deck: signoff supplies the models, the temperature, the vdd parameter and the cells
* (una_hdbias and its part una_hdbias_core; una_column, the drawn column, extracted).
* The whole deck is written here (nothing in it is generated); signoff runs it as it is:
* signoff sim signoff/una_sram.toml hdbias --corner tt.
*
* Stimulus. gen_en from a 50 ns ramp at 1 us through 100 kohm (50% at about 1.03 us); the t = 0 operating
* point is the off state held for a long time. The column's tap follows gen_en (an ideal copy, the
* bench's), its write phase opens 1.25 us later (wph, wph_b, ideal ramps), as in the macro, where
* gen_en follows wr_en 1.25 us before the clock.
* Load: one una_column whose 16 cells store 0 with BL precharged at vdd (the worst leakage into virgnd at
* fs 70 C) writing 1 (din high), so its hd_bias tap joins hd_bias in the write phase; the other 15
* columns are stood in for by a current-controlled source (the bench's) that draws 15 times that
* column's current from hd_bias, in either direction (the cells sink into virgnd at fs 70 C and draw from
* it at ff 70 C).
*
* Loop gain. The block is una_hdbias_core with its loop node joined by una_hdbias; here two copies of the
* core, enable held high and trim at the deck's code, run with the loop opened at a 0 V source between d
* (M1C drains) and dg (MSS gates). Copy a carries the 16-column load (its column held in the write phase),
* copy b none. Middlebrook's double injection (general feedback theorem): run 1 injects 1 V AC in the
* series source (Tv = -(v(after)+1)/v(after)), run 2 injects 1 A AC into the node after the source
* (Ti = -i(source)/(i(source)+1)); T = (Tv*Ti - 1)/(Tv + Ti + 2), loading on both sides included.
* Phase margin = 180 + phase of T where |T| first falls through 1; a loop whose gain stays below 1 has no
* crossing and is reported as 180.
*
* Figures: hd_bias_mv (code 4, copy a: the level the columns' taps meet), hd_bias_unloaded_mv (copy b),
* hd_bias_code0_mv .. hd_bias_code7_mv (copy a), trim_step_max_mv (largest |step|), trim_monotonic (1 when
* every step has the same sign), phase_margin_deg (the lower of the two copies), settle_us (gen_en 50% to
* the last time hd_bias is more than 10 mV from its value at the end of the run, 10 us; 8.97 means not
* settled), idd_off_ua (off operating point), idd_on_ua (average 9.5..10 us).

.param code=4
.param tb0={code-2*floor(code/2)} tb1={floor(code/2)-2*floor(code/4)} tb2={floor(code/4)}

vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vddl vddl 0 {vdd}
vge ge 0 pwl(0 0 1u 0 1.05u {vdd})
rge ge gen_en 100k
vt0 trim0 0 {tb0*vdd}
vt1 trim1 0 {tb1*vdd}
vt2 trim2 0 {tb2*vdd}
vlo lo 0 0
vhi hi 0 {vdd}
xdut gen_en trim0 trim1 trim2 hd_bias hdg vddg 0 una_hdbias
* the load: one column writing 1 over 16 stored zeros, and 15 more as a current copy
vwph wph 0 pwl(0 0 2.25u 0 2.3u {vdd})
vgec ge_col 0 pwl(0 0 1u 0 1.05u {vdd})
vwphb wph_b 0 pwl(0 {vdd} 2.25u {vdd} 2.3u 0)
vsl hd_bias hdl 0
xcl lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo wph wph_b ge_col hi doutl hdl hdg vdd 0 una_column
fl hd_bias 0 vsl 15
* copy a: loop open at d/dg, its column held in the write phase; copy b: loop open, no load
xca hi trim0 trim1 trim2 hba hga vddl 0 da day una_hdbias_core
vsa hba hda 0
xcla lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo hi lo hi hi doutla hda hga vdd 0 una_column
fa hba 0 vsa 15
vda da day dc 0 ac 0
ida 0 day dc 0 ac 0
xcb hi trim0 trim1 trim2 hbb hgb vddl 0 db dby una_hdbias_core
vdb db dby dc 0 ac 0
idb 0 dby dc 0 ac 0
.ic v(xcl.q0)=0 v(xcl.qb0)={vdd} v(xcl.q1)=0 v(xcl.qb1)={vdd} v(xcl.q2)=0 v(xcl.qb2)={vdd} v(xcl.q3)=0 v(xcl.qb3)={vdd}
.ic v(xcl.q4)=0 v(xcl.qb4)={vdd} v(xcl.q5)=0 v(xcl.qb5)={vdd} v(xcl.q6)=0 v(xcl.qb6)={vdd} v(xcl.q7)=0 v(xcl.qb7)={vdd}
.ic v(xcl.q8)=0 v(xcl.qb8)={vdd} v(xcl.q9)=0 v(xcl.qb9)={vdd} v(xcl.q10)=0 v(xcl.qb10)={vdd} v(xcl.q11)=0 v(xcl.qb11)={vdd}
.ic v(xcl.q12)=0 v(xcl.qb12)={vdd} v(xcl.q13)=0 v(xcl.qb13)={vdd} v(xcl.q14)=0 v(xcl.qb14)={vdd} v(xcl.q15)=0 v(xcl.qb15)={vdd}
.nodeset v(xcla.q0)=0 v(xcla.qb0)={vdd} v(xcla.q1)=0 v(xcla.qb1)={vdd} v(xcla.q2)=0 v(xcla.qb2)={vdd} v(xcla.q3)=0 v(xcla.qb3)={vdd}
.nodeset v(xcla.q4)=0 v(xcla.qb4)={vdd} v(xcla.q5)=0 v(xcla.qb5)={vdd} v(xcla.q6)=0 v(xcla.qb6)={vdd} v(xcla.q7)=0 v(xcla.qb7)={vdd}
.nodeset v(xcla.q8)=0 v(xcla.qb8)={vdd} v(xcla.q9)=0 v(xcla.qb9)={vdd} v(xcla.q10)=0 v(xcla.qb10)={vdd} v(xcla.q11)=0 v(xcla.qb11)={vdd}
.nodeset v(xcla.q12)=0 v(xcla.qb12)={vdd} v(xcla.q13)=0 v(xcla.qb13)={vdd} v(xcla.q14)=0 v(xcla.qb14)={vdd} v(xcla.q15)=0 v(xcla.qb15)={vdd}

* The operating points start from the levels the block makes (a bistable load and a reference that
* starves at the cold corners let gmin stepping land on false points, 3.9 mA off at fs 70 C 0.45 V).
.nodeset v(xdut.xcore.r)=0.09 v(xca.r)=0.09 v(xcb.r)=0.09 v(hba)=0.09 v(hbb)=0.09
.nodeset v(xdut.xcore.x)=0.09 v(xca.x)=0.09 v(xcb.x)=0.09
.save v(hd_bias) v(vdd) v(gen_en) i(vddg) v(hba) v(hbb) v(day) v(dby) i(vda) i(vdb)

.control
set num_threads=1
let lev = vector(8)
let cc = 0
foreach nm hd_bias_code0_mv hd_bias_code1_mv hd_bias_code2_mv hd_bias_code3_mv hd_bias_code4_mv hd_bias_code5_mv hd_bias_code6_mv hd_bias_code7_mv
  setplot const
  set c = "$&cc"
  alterparam code=$c
  reset
  op
  let hv = v(hba) * 1000
  set val = "$&hv"
  setplot const
  let lev[cc] = $val
  echo $nm = $val
  let cc = cc + 1
end
setplot const
let smax = 0
let sp = 0
let sn = 0
foreach c 1 2 3 4 5 6 7
  let st = lev[$c] - lev[$c - 1]
  if abs(st) gt smax
    let smax = abs(st)
  end
  if st gt 0
    let sp = sp + 1
  end
  if st lt 0
    let sn = sn + 1
  end
end
let mono = 0
if sp = 7
  let mono = 1
end
if sn = 7
  let mono = 1
end
echo trim_step_max_mv = $&smax
echo trim_monotonic = $&mono
alterparam code=4
reset
op
let hbf = v(hba)
let hbu = v(hbb) * 1000
let ioff = -i(vddg) * 1e6
set hbfs = "$&hbf"
let hbm = hbf * 1000
echo hd_bias_mv = $&hbm
echo hd_bias_unloaded_mv = $&hbu
echo idd_off_ua = $&ioff
* a false operating point voids the run: no phase margin is printed from it
if ioff gt 5
  echo ERROR: the off operating point draws $&ioff uA: a false operating point
  quit 1
end
if hbf lt 0.02
  echo ERROR: hd_bias at $&hbm mV in the loaded operating point: a false operating point
  quit 1
end
* loop gain: run 1 injects a voltage, run 2 a current, in both copies at once (independent circuits)
alter vda acmag=1
alter vdb acmag=1
ac dec 20 1 1g
let va1 = v(day)
let vb1 = v(dby)
set p1 = $curplot
alter vda acmag=0
alter vdb acmag=0
alter ida acmag=1
alter idb acmag=1
ac dec 20 1 1g
let ia2 = i(vda)
let ib2 = i(vdb)
let pmv = vector(2)
let pmv[0] = 180
let pmv[1] = 180
let tv = -({$p1}.va1 + 1)/{$p1}.va1
let ti = -ia2/(ia2 + 1)
let t0 = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$p1}.vb1 + 1)/{$p1}.vb1
let ti = -ib2/(ib2 + 1)
let t1 = (tv*ti - 1)/(tv + ti + 2)
let ii = 0
foreach lp t0 t1
  let tdb = db($lp)
  let tph = 180/pi*cph($lp)
  let nn = length(tdb)
  let k = 1
  let found = 0
  while k lt nn
    if found = 0
      if tdb[k] lt 0
        if tdb[k - 1] ge 0
          let fr = tdb[k - 1]/(tdb[k - 1] - tdb[k])
          let pmv[ii] = 180 + tph[k - 1] + fr*(tph[k] - tph[k - 1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let ii = ii + 1
end
let pmall = pmv[0]
if pmv[1] lt pmall
  let pmall = pmv[1]
end
echo phase_margin_deg = $&pmall
* start-up from the off state
tran 5n 10u 0 20n
let tt = time
let ge = v(gen_en)
let ig = i(vddg)
let vh = v(vdd)
let nn = length(tt)
let t50 = 0
let k = 1
while k lt nn
  if t50 = 0
    if ge[k] ge 0.5*vh[k]
      let t50 = tt[k]
    end
  end
  let k = k + 1
end
let qs = 0
let k = 1
while k lt nn
  if tt[k] gt 9.5u
    let qs = qs + ig[k]*(tt[k] - tt[k - 1])
  end
  let k = k + 1
end
let ionu = -qs/0.5u * 1e6
echo idd_on_ua = $&ionu
let hbe = v(hd_bias)
let hend = hbe[length(hbe) - 1]
let eb = abs(v(hd_bias) - hend)
let k = 0
let last = -1
while k lt nn
  if tt[k] gt t50
    if eb[k] gt 0.01
      let last = k
    end
  end
  let k = k + 1
end
if last lt 0
  let ts = 0
else
  if last ge nn - 1
    let ts = (tt[nn - 1] - t50) * 1e6
    echo note: a level is still more than 10 mV from its final value at the end of the run
  else
    let ts = (tt[last + 1] - t50) * 1e6
  end
end
echo settle_us = $&ts
quit 0
.endc
.end

hdbias bench: una_hdbias levels over the 8 trim codes, settling from a cold start, supply current
* Plain deck: signoff supplies the models, the temperature, the vdd parameter and the cell
* (spice/una_hdbias.spice).
* gen_en steps 0 -> 1 at 1 us (10 ns edge, 50% at 1.005 us) after a long off state (the t = 0 operating
* point is the off state). Loads: hd_bias 160 fF plus 1 uA pushed into it (cell leakage the generator must
* sink), hd_vdd 160 fF plus 1 uA drawn from it (leakage it must source). The load sources return to
* ground, so the hd_bias load draws nothing from vdd; the hd_vdd load is supplied through the generator
* from vdd and is subtracted from the supply current (idd_*_ua is the generator's own current).
* Figures: hd_bias_code0_mv .. hd_bias_code7_mv (mean of 4.8..5.0 us), hd_vdd_droop_mv (vdd - hd_vdd,
* same window, code 4), settle_us (gen_en 50% to the last exit of both levels from +/-10 mV of their
* final values, worst of the 8 codes), idd_on_ua (4.8..5.0 us, code 4), idd_off_ua (0.5..0.95 us, code 4),
* step_max_mv (largest |step| between adjacent codes), monotonic (1 when every step is positive);
* hd_bias_code4_0u2_mv and hd_vdd_droop_0u2_mv: the same levels at code 4 with 0.2 uA loads.
* A measure that finds nothing prints ERROR and the deck exits 1; no figure is reused.

.param code=4
.param tb0={code-2*floor(code/2)} tb1={floor(code/2)-2*floor(code/4)} tb2={floor(code/4)}
.param iload=1u

vdd vdd 0 {vdd}
ven gen_en 0 pwl(0 0 1u 0 1.01u {vdd})
venb gen_en_b 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vt0 trim0 0 {tb0*vdd}
vt1 trim1 0 {tb1*vdd}
vt2 trim2 0 {tb2*vdd}
xgen gen_en gen_en_b trim0 trim1 trim2 hd_bias hd_vdd vdd 0 una_hdbias
cb hd_bias 0 160f
ib 0 hd_bias dc {iload}
cv hd_vdd 0 160f
iv hd_vdd 0 dc {iload}

.option method=gear
.save v(hd_bias) v(hd_vdd) v(vdd) i(vdd)

.control
set num_threads=1
let hbs = vector(8)
let bad = 0
let settle = 0
let cc = 0
foreach nm hd_bias_code0_mv hd_bias_code1_mv hd_bias_code2_mv hd_bias_code3_mv hd_bias_code4_mv hd_bias_code5_mv hd_bias_code6_mv hd_bias_code7_mv
  setplot const
  set c = "$&cc"
  alterparam code=$c
  reset
  tran 2n 5u 0 10n
  let dr = v(vdd) - v(hd_vdd)
  let hbf = -1
  meas tran hbf avg v(hd_bias) from=4.8u to=5u
  let drf = -1
  meas tran drf avg dr from=4.8u to=5u
  if hbf < 0
    echo ERROR: hd_bias final level not measured, code $c
    let bad = 1
  end
  if drf < 0
    echo ERROR: hd_vdd final droop not measured, code $c
    let bad = 1
  end
  let lo = hbf - 0.01
  let hi = hbf + 0.01
  let dlo = drf - 0.01
  let dhi = drf + 0.01
  let t1 = -1
  meas tran t1 when v(hd_bias)=$&lo cross=last
  let t2 = -1
  meas tran t2 when v(hd_bias)=$&hi cross=last
  let t3 = -1
  meas tran t3 when dr=$&dlo cross=last
  let t4 = -1
  meas tran t4 when dr=$&dhi cross=last
  * hd_bias starts at vss and the droop at 0, both below their bands: the lower crossings must exist;
  * the upper ones exist only after an overshoot (a missing one is that case, kept at 0 explicitly).
  if t1 < 0
    echo ERROR: hd_bias never entered its band, code $c
    let bad = 1
  end
  if t3 < 0
    echo ERROR: hd_vdd never entered its band, code $c
    let bad = 1
  end
  let ts = t1
  if t2 > ts
    let ts = t2
  end
  if t3 > ts
    let ts = t3
  end
  if t4 > ts
    let ts = t4
  end
  let ts = (ts - 1.005u) * 1e6
  if ts > settle
    let settle = ts
  end
  if $c = 4
    let ion = -1
    meas tran ion avg i(vdd) from=4.8u to=5u
    let ioff = -1
    meas tran ioff avg i(vdd) from=0.5u to=0.95u
    * i(vdd) is negative when vdd delivers current: a found value is never -1 exactly.
    if ion = -1
      echo ERROR: supply current on not measured
      let bad = 1
    end
    if ioff = -1
      echo ERROR: supply current off not measured
      let bad = 1
    end
    let idd_on = (-ion - 1e-6) * 1e6
    let idd_off = (-ioff - 1e-6) * 1e6
    let droop = drf * 1000
    echo hd_vdd_droop_mv = $&droop
    echo idd_on_ua = $&idd_on
    echo idd_off_ua = $&idd_off
  end
  let hbm = hbf * 1000
  echo $nm = $&hbm
  set val = "$&hbm"
  set sval = "$&settle"
  set bval = "$&bad"
  setplot const
  let hbs[$c] = $val
  let settle = $sval
  let bad = $bval
  let cc = cc + 1
end
setplot const
let stepmax = 0
let mono = 1
foreach c 1 2 3 4 5 6 7
  let st = hbs[$c] - hbs[$c - 1]
  if abs(st) > stepmax
    let stepmax = abs(st)
  end
  if st <= 0
    let mono = 0
  end
end
if bad = 0
  echo settle_us = $&settle
end
* Light-load case, code 4: 0.2 uA sunk into hd_bias and drawn from hd_vdd (the cells' leakage at the
* cold corners is in the nA range; 1.5 uA is the ff 70 C 0.55 V case).
alterparam code=4
alterparam iload=0.2u
reset
tran 2n 5u 0 10n
let dr = v(vdd) - v(hd_vdd)
let hbl = -1
meas tran hbl avg v(hd_bias) from=4.8u to=5u
let drl = -1
meas tran drl avg dr from=4.8u to=5u
let badl = 0
if hbl < 0
  echo ERROR: hd_bias final level not measured, light load
  let badl = 1
end
if drl < 0
  echo ERROR: hd_vdd final droop not measured, light load
  let badl = 1
end
let hblm = hbl * 1000
let drlm = drl * 1000
echo hd_bias_code4_0u2_mv = $&hblm
echo hd_vdd_droop_0u2_mv = $&drlm
set bl = "$&badl"
setplot const
if $bl > 0
  let bad = 1
end
echo step_max_mv = $&stepmax
echo monotonic = $&mono
if bad > 0
  echo ERROR: a measure found nothing; figures above are incomplete
  quit 1
end
quit 0
.endc
.end

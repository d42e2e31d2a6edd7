* predec: una_predec alone - sequencing, clk-to-WL delay, wrong-row pulses and standby current
* Plain deck: signoff supplies the models, .temp, .param vdd and the una_predec netlist.
* Stimulus: 200 kHz (clk low = precharge 2.5 us, high = access 2.5 us), 50 ns edges through 100 kohm;
* wr_en and a0..a3 change 1.25 us after clk falls. Cycles (clk rises at 2.5, 7.5, 12.5, 17.5 us):
*   c1 read row 5, c2 write row 10, c3 write row 5, c4 read row 10 (every address bit flips at each
*   change), then the clock stops low with wr_en low: standby, taken over the late window 35..40 us.
* Loads as the architecture gives them: WL 15 fF, WLN 20 fF, pre_b 30 fF, wph and wph_b 50 fF,
* gen_en and gen_en_b 20 fF.
* Every edge is looked for in its own phase of its own cycle (per-cycle windows): a WL that does not
* open in its access phase, or close in its precharge phase, fails its measure; the timing figures
* are then printed as 'failed', an ERROR line names the cycle, and the deck exits 1.

vdd vdd 0 {vdd}
vss vss 0 0

* clk: low 0..2.5 us, four cycles, low from 20 us on.
vclk clks 0 pwl(0 0 2.5u 0 2.55u {vdd} 5u {vdd} 5.05u 0 7.5u 0 7.55u {vdd} 10u {vdd} 10.05u 0
+ 12.5u 0 12.55u {vdd} 15u {vdd} 15.05u 0 17.5u 0 17.55u {vdd} 20u {vdd} 20.05u 0)
rclk clks clk 100k
* wr_en: 0 in c1, 1 in c2 and c3, 0 in c4.
vwr wrs 0 pwl(0 0 6.25u 0 6.3u {vdd} 16.25u {vdd} 16.3u 0)
rwr wrs wr_en 100k
* Address: row 5 (a3..a0 = 0101), row 10 (1010), row 5, row 10.
va0 a0s 0 pwl(0 {vdd} 6.25u {vdd} 6.3u 0 11.25u 0 11.3u {vdd} 16.25u {vdd} 16.3u 0)
va1 a1s 0 pwl(0 0 6.25u 0 6.3u {vdd} 11.25u {vdd} 11.3u 0 16.25u 0 16.3u {vdd})
va2 a2s 0 pwl(0 {vdd} 6.25u {vdd} 6.3u 0 11.25u 0 11.3u {vdd} 16.25u {vdd} 16.3u 0)
va3 a3s 0 pwl(0 0 6.25u 0 6.3u {vdd} 11.25u {vdd} 11.3u 0 16.25u 0 16.3u {vdd})
ra0 a0s a0 100k
ra1 a1s a1 100k
ra2 a2s a2 100k
ra3 a3s a3 100k

xdut clk wr_en a0 a1 a2 a3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15
+ pre_b wph wph_b gen_en gen_en_b vdd vss una_predec

cwl0 wl0 vss 15f
cwl1 wl1 vss 15f
cwl2 wl2 vss 15f
cwl3 wl3 vss 15f
cwl4 wl4 vss 15f
cwl5 wl5 vss 15f
cwl6 wl6 vss 15f
cwl7 wl7 vss 15f
cwl8 wl8 vss 15f
cwl9 wl9 vss 15f
cwl10 wl10 vss 15f
cwl11 wl11 vss 15f
cwl12 wl12 vss 15f
cwl13 wl13 vss 15f
cwl14 wl14 vss 15f
cwl15 wl15 vss 15f
cwln0 wln0 vss 20f
cwln1 wln1 vss 20f
cwln2 wln2 vss 20f
cwln3 wln3 vss 20f
cwln4 wln4 vss 20f
cwln5 wln5 vss 20f
cwln6 wln6 vss 20f
cwln7 wln7 vss 20f
cwln8 wln8 vss 20f
cwln9 wln9 vss 20f
cwln10 wln10 vss 20f
cwln11 wln11 vss 20f
cwln12 wln12 vss 20f
cwln13 wln13 vss 20f
cwln14 wln14 vss 20f
cwln15 wln15 vss 20f
cpre pre_b vss 30f
cwph wph vss 50f
cwphb wph_b vss 50f
cgen gen_en vss 20f
cgenb gen_en_b vss 20f

.save v(clk) v(wr_en) v(pre_b) v(wph) v(wph_b) v(gen_en) v(gen_en_b) v(vdd) i(vdd) i(vclk)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15) v(wln5) v(wln10)

.control
set num_threads=1
* The analysis is run here only (a .tran line as well would simulate twice). Maximum step 20 ns
* [R9]; the PWL corners are breakpoints.
tran 10n 40u 0 20n
let bad = 0
* Half supply, read from the supply node itself.
let vsup = -1
meas tran vsup find v(vdd) at=1u
if vsup < 0
  echo ERROR: supply not measured
  let bad = 1
end
let vh = vsup / 2

* Per-cycle windows: cycle k (0..3) has its access phase from t0 = 2.5 + 5 k us (clk source rises)
* to t1 = t0 + 2.5 us (clk source falls), and its precharge phase from t1 to t2 = t0 + 5 us. Every
* edge of the cycle is looked for in its own phase only, so a WL that does not open (or close) in
* its cycle fails its measure instead of lending an edge of the next cycle. A time found is > 0;
* -1 marks one not found.
* Cycles: c1 read row 5, c2 write row 10, c3 write row 5, c4 read row 10.
let rows = vector(4)
let rows[0] = 5
let rows[1] = 10
let rows[2] = 5
let rows[3] = 10
let iswr = vector(4)
let iswr[0] = 0
let iswr[1] = 1
let iswr[2] = 1
let iswr[3] = 0
let tcr = unitvec(4) * -1
let tcf = unitvec(4) * -1
let twr = unitvec(4) * -1
let twf = unitvec(4) * -1
let tpr = unitvec(4) * -1
let tpf = unitvec(4) * -1
let thr = unitvec(4) * -1
let thf = unitvec(4) * -1
let tbf = unitvec(4) * -1
let tbr = unitvec(4) * -1
let tnf = unitvec(4) * -1
let tnr = unitvec(4) * -1
foreach k 0 1 2 3
  let rr = rows[$k]
  set r = "$&rr"
  let t0 = 2.5u + $k * 5u
  let t1 = t0 + 2.5u
  let t2 = t0 + 5u
  let m = -1
  meas tran m when v(clk)=vh rise=1 from=$&t0 to=$&t1
  let tcr[$k] = m
  let m = -1
  meas tran m when v(clk)=vh fall=1 from=$&t1 to=$&t2
  let tcf[$k] = m
  * The addressed WL opens in the access phase and closes in the precharge phase of its cycle.
  let m = -1
  meas tran m when v(wl$r)=vh rise=1 from=$&t0 to=$&t1
  let twr[$k] = m
  let m = -1
  meas tran m when v(wl$r)=vh fall=1 from=$&t1 to=$&t2
  let twf[$k] = m
  let m = -1
  meas tran m when v(pre_b)=vh rise=1 from=$&t0 to=$&t1
  let tpr[$k] = m
  let m = -1
  meas tran m when v(pre_b)=vh fall=1 from=$&t1 to=$&t2
  let tpf[$k] = m
  if iswr[$k] > 0.5
    let m = -1
    meas tran m when v(wph)=vh rise=1 from=$&t0 to=$&t1
    let thr[$k] = m
    let m = -1
    meas tran m when v(wph)=vh fall=1 from=$&t1 to=$&t2
    let thf[$k] = m
    let m = -1
    meas tran m when v(wph_b)=vh fall=1 from=$&t0 to=$&t1
    let tbf[$k] = m
    let m = -1
    meas tran m when v(wph_b)=vh rise=1 from=$&t1 to=$&t2
    let tbr[$k] = m
    let m = -1
    meas tran m when v(wln$r)=vh fall=1 from=$&t0 to=$&t1
    let tnf[$k] = m
    let m = -1
    meas tran m when v(wln$r)=vh rise=1 from=$&t1 to=$&t2
    let tnr[$k] = m
  end
end
* Every edge the figures use must have been found in its window.
let miss = (tcr lt 0) + (tcf lt 0) + (twr lt 0) + (twf lt 0) + (tpr lt 0) + (tpf lt 0)
let missw = ((thr lt 0) + (thf lt 0) + (tbf lt 0) + (tbr lt 0) + (tnf lt 0) + (tnr lt 0)) * iswr
let nmiss = 4 * mean(miss) + 4 * mean(missw)
if nmiss > 0
  echo ERROR: $&nmiss edges not found in their cycle
  echo ERROR: missing edges per cycle, c1 to c4: $&miss, in the writes: $&missw
  let bad = 1
end

* Figures over the cycles they apply to: the worst of the four cycles, of the reads (c1, c4) or
* of the writes (c2, c3).
let us = 1e6
* Two-cycle figures go through e (ngspice reads a comma in an expression as a complex number).
let e = vector(2)
let d = twr - tcr
let clk_to_wl_us = us * vecmax(d)
let e[0] = d[0]
let e[1] = d[3]
let clk_to_wl_read_us = us * vecmax(e)
let e[0] = d[1]
let e[1] = d[2]
let clk_to_wl_write_us = us * vecmax(e)
let d = twf - tcf
let clk_to_wl_fall_us = us * vecmax(d)
* pre_b rise to WL rise: the longest (BL floats over it) and the shortest (must be > 0).
let d = twr - tpr
let pre_to_wl_us = us * vecmax(d)
let pre_to_wl_min_us = us * vecmin(d)
* WL fall to pre_b fall (> 0).
let d = tpf - twf
let wl_fall_to_pre_us = us * vecmin(d)
* Writes: pre_b before wph; wph rise and wph_b fall before WL rise; wph fall and wph_b rise
* before pre_b fall; WLN falls after WL rises and rises before pre_b falls.
let d = thr - tpr
let e[0] = d[1]
let e[1] = d[2]
let pre_to_wph_us = us * vecmin(e)
let d = twr - thr
let e[0] = d[1]
let e[1] = d[2]
let wph_to_wl_us = us * vecmin(e)
let d = twr - tbf
let e[0] = d[1]
let e[1] = d[2]
let wphb_to_wl_us = us * vecmin(e)
let d = tpf - thf
let e[0] = d[1]
let e[1] = d[2]
let wph_fall_to_pre_us = us * vecmin(e)
let d = tpf - tbr
let e[0] = d[1]
let e[1] = d[2]
let wphb_rise_to_pre_us = us * vecmin(e)
let d = tnf - twr
let e[0] = d[1]
let e[1] = d[2]
let wln_fall_delay_us = us * vecmax(e)
let d = tpf - tnr
let e[0] = d[1]
let e[1] = d[2]
let wln_rise_to_pre_us = us * vecmin(e)

* Wrong-row WL pulses: a row above vdd/2 in a cycle that does not address it, or in standby.
* Windows run from one input change to the next: c1 1.25..6.25 us (row 5), c2 ..11.25 (row 10),
* c3 ..16.25 (row 5), c4 ..21.25 (row 10), standby 21.25..40 us (no row).
let wrong_wl = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m1 = 0
  let m2 = 0
  let m3 = 0
  let m4 = 0
  let m5 = 0
  meas tran m1 max v(wl$r) from=1.25u to=6.25u
  meas tran m2 max v(wl$r) from=6.25u to=11.25u
  meas tran m3 max v(wl$r) from=11.25u to=16.25u
  meas tran m4 max v(wl$r) from=16.25u to=21.25u
  meas tran m5 max v(wl$r) from=21.25u to=40u
  let wrong_wl = wrong_wl + (m1 gt vh) * (1 - ($r eq 5)) + (m2 gt vh) * (1 - ($r eq 10))
  let wrong_wl = wrong_wl + (m3 gt vh) * (1 - ($r eq 5)) + (m4 gt vh) * (1 - ($r eq 10)) + (m5 gt vh)
end

* Input capacitance of the clk pin: the charge drawn from the clk source over its first rising edge
* (into the pin through 100 kohm), over vdd. The limit is 10 fF.
let qclk = 1
meas tran qclk integ i(vclk) from=2.45u to=3.0u
if qclk = 1
  echo ERROR: clk charge not measured
  let bad = 1
end
let cin_clk_ff = -1e15 * qclk / vsup

* Standby: clock stopped low, wr_en low since 16.3 us; late window.
let istb = 1
meas tran istb avg i(vdd) from=35u to=40u
if istb = 1
  echo ERROR: standby current not measured
  let bad = 1
end
let idd_standby_ua = -1e6 * istb

* A timing figure is printed only when every edge was found in its cycle; else it is 'failed'.
if bad > 0
  echo clk_to_wl_us = failed
  echo clk_to_wl_read_us = failed
  echo clk_to_wl_write_us = failed
  echo clk_to_wl_fall_us = failed
  echo pre_to_wl_us = failed
  echo pre_to_wl_min_us = failed
  echo pre_to_wph_us = failed
  echo wph_to_wl_us = failed
  echo wphb_to_wl_us = failed
  echo wl_fall_to_pre_us = failed
  echo wph_fall_to_pre_us = failed
  echo wphb_rise_to_pre_us = failed
  echo wln_fall_delay_us = failed
  echo wln_rise_to_pre_us = failed
else
  echo "clk_to_wl_us = $&clk_to_wl_us"
  echo "clk_to_wl_read_us = $&clk_to_wl_read_us"
  echo "clk_to_wl_write_us = $&clk_to_wl_write_us"
  echo "clk_to_wl_fall_us = $&clk_to_wl_fall_us"
  echo "pre_to_wl_us = $&pre_to_wl_us"
  echo "pre_to_wl_min_us = $&pre_to_wl_min_us"
  echo "pre_to_wph_us = $&pre_to_wph_us"
  echo "wph_to_wl_us = $&wph_to_wl_us"
  echo "wphb_to_wl_us = $&wphb_to_wl_us"
  echo "wl_fall_to_pre_us = $&wl_fall_to_pre_us"
  echo "wph_fall_to_pre_us = $&wph_fall_to_pre_us"
  echo "wphb_rise_to_pre_us = $&wphb_rise_to_pre_us"
  echo "wln_fall_delay_us = $&wln_fall_delay_us"
  echo "wln_rise_to_pre_us = $&wln_rise_to_pre_us"
end
echo "wrong_wl = $&wrong_wl"
echo "idd_standby_ua = $&idd_standby_ua"
echo "cin_clk_ff = $&cin_clk_ff"
if bad > 0
  echo ERROR: a measure found nothing
  quit 1
end
quit 0
.endc
.end

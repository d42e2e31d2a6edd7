* predec: una_predec alone - sequencing, clk-to-WL delay, wrong-row pulses and standby current
* Plain deck: signoff supplies the models, .temp, .param vdd and the una_predec netlist.
* Stimulus: 200 kHz (clk low = precharge 2.5 us, high = access 2.5 us), 50 ns edges through 100 kohm;
* wr_en and a0..a3 change 1.25 us after clk falls. Cycles (clk rises at 2.5, 7.5, 12.5, 17.5 us):
*   c1 read row 5, c2 write row 10, c3 write row 5, c4 read row 10 (every address bit flips at each
*   change), then the clock stops low with wr_en low: standby, taken over the late window 35..40 us.
* Loads as the architecture gives them: WL 15 fF, WLN 20 fF, pre_b 30 fF, wph and wph_b 50 fF,
* gen_en and gen_en_b 20 fF.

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

* Maximum step 20 ns [R9]; the PWL corners are breakpoints.
.tran 10n 40u 0 20n

.save v(clk) v(wr_en) v(pre_b) v(wph) v(wph_b) v(gen_en) v(gen_en_b) v(vdd) i(vdd) i(vclk)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
+ v(wl13) v(wl14) v(wl15) v(wln5) v(wln10)

.control
set num_threads=1
run
* Half supply, read from the supply node itself.
meas tran vsup find v(vdd) at=1u
let vh = vsup / 2

* clk rise to WL rise: c1 (read, row 5), c2 (write, row 10), c3 (write, row 5), c4 (read, row 10).
meas tran tc1 when v(clk)=vh rise=1
meas tran tc2 when v(clk)=vh rise=2
meas tran tc3 when v(clk)=vh rise=3
meas tran tc4 when v(clk)=vh rise=4
meas tran tw1 when v(wl5)=vh rise=1
meas tran tw2 when v(wl10)=vh rise=1
meas tran tw3 when v(wl5)=vh rise=2
meas tran tw4 when v(wl10)=vh rise=2
* clk fall to WL fall.
meas tran fc1 when v(clk)=vh fall=1
meas tran fc2 when v(clk)=vh fall=2
meas tran fc3 when v(clk)=vh fall=3
meas tran fc4 when v(clk)=vh fall=4
meas tran fw1 when v(wl5)=vh fall=1
meas tran fw2 when v(wl10)=vh fall=1
meas tran fw3 when v(wl5)=vh fall=2
meas tran fw4 when v(wl10)=vh fall=2
* pre_b rise and fall in each cycle.
meas tran pr1 when v(pre_b)=vh rise=1
meas tran pr2 when v(pre_b)=vh rise=2
meas tran pr3 when v(pre_b)=vh rise=3
meas tran pr4 when v(pre_b)=vh rise=4
meas tran pf1 when v(pre_b)=vh fall=1
meas tran pf2 when v(pre_b)=vh fall=2
meas tran pf3 when v(pre_b)=vh fall=3
meas tran pf4 when v(pre_b)=vh fall=4
* wph and wph_b in the two writes (c2, c3).
meas tran hr2 when v(wph)=vh rise=1
meas tran hr3 when v(wph)=vh rise=2
meas tran hf2 when v(wph)=vh fall=1
meas tran hf3 when v(wph)=vh fall=2
meas tran br2 when v(wph_b)=vh fall=1
meas tran br3 when v(wph_b)=vh fall=2
meas tran bf2 when v(wph_b)=vh rise=1
meas tran bf3 when v(wph_b)=vh rise=2
* WLN of the written rows: opens after WL, closes before pre_b returns.
meas tran nf2 when v(wln10)=vh fall=1
meas tran nf3 when v(wln5)=vh fall=1
meas tran nr2 when v(wln10)=vh rise=1
meas tran nr3 when v(wln5)=vh rise=1

* Each figure over the cycles it applies to: a = the four cycles, w = the two writes (c2, c3).
let us = 1e6
let a = vector(4)
let w = vector(2)
let a[0] = tw1 - tc1
let a[1] = tw2 - tc2
let a[2] = tw3 - tc3
let a[3] = tw4 - tc4
let clk_to_wl_us = us * vecmax(a)
let w[0] = a[1]
let w[1] = a[2]
let clk_to_wl_write_us = us * vecmax(w)
let w[0] = a[0]
let w[1] = a[3]
let clk_to_wl_read_us = us * vecmax(w)
let a[0] = fw1 - fc1
let a[1] = fw2 - fc2
let a[2] = fw3 - fc3
let a[3] = fw4 - fc4
let clk_to_wl_fall_us = us * vecmax(a)
* pre_b rise to WL rise: the longest (BL floats over it) and the shortest (must be > 0).
let a[0] = tw1 - pr1
let a[1] = tw2 - pr2
let a[2] = tw3 - pr3
let a[3] = tw4 - pr4
let pre_to_wl_us = us * vecmax(a)
let pre_to_wl_min_us = us * vecmin(a)
* WL fall to pre_b fall (> 0).
let a[0] = pf1 - fw1
let a[1] = pf2 - fw2
let a[2] = pf3 - fw3
let a[3] = pf4 - fw4
let wl_fall_to_pre_us = us * vecmin(a)
* Writes: wph rise and wph_b fall before WL rise; wph fall before pre_b fall; WLN.
let w[0] = tw2 - hr2
let w[1] = tw3 - hr3
let wph_to_wl_us = us * vecmin(w)
let w[0] = tw2 - br2
let w[1] = tw3 - br3
let wphb_to_wl_us = us * vecmin(w)
let w[0] = hr2 - pr2
let w[1] = hr3 - pr3
let pre_to_wph_us = us * vecmin(w)
let w[0] = pf2 - hf2
let w[1] = pf3 - hf3
let wph_fall_to_pre_us = us * vecmin(w)
let w[0] = pf2 - bf2
let w[1] = pf3 - bf3
let wphb_rise_to_pre_us = us * vecmin(w)
let w[0] = nf2 - tw2
let w[1] = nf3 - tw3
let wln_fall_delay_us = us * vecmax(w)
let w[0] = pf2 - nr2
let w[1] = pf3 - nr3
let wln_rise_to_pre_us = us * vecmin(w)

* Wrong-row WL pulses: a row above vdd/2 in a cycle that does not address it, or in standby.
* Windows run from one input change to the next: c1 1.25..6.25 us (row 5), c2 ..11.25 (row 10),
* c3 ..16.25 (row 5), c4 ..21.25 (row 10), standby 21.25..40 us (no row).
let wrong_wl = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran m1 max v(wl$r) from=1.25u to=6.25u
  meas tran m2 max v(wl$r) from=6.25u to=11.25u
  meas tran m3 max v(wl$r) from=11.25u to=16.25u
  meas tran m4 max v(wl$r) from=16.25u to=21.25u
  meas tran m5 max v(wl$r) from=21.25u to=40u
  let wrong_wl = wrong_wl + (m1 gt vh) * (1 - ($r eq 5)) + (m2 gt vh) * (1 - ($r eq 10))
  let wrong_wl = wrong_wl + (m3 gt vh) * (1 - ($r eq 5)) + (m4 gt vh) * (1 - ($r eq 10)) + (m5 gt vh)
end
* The addressed rows must have opened (else the delays above would have failed to measure).

* Input capacitance of the clk pin: the charge drawn from the clk source over its first rising edge
* (into the pin through 100 kohm), over vdd. The limit is 10 fF.
meas tran qclk integ i(vclk) from=2.45u to=3.0u
let cin_clk_ff = -1e15 * qclk / vsup

* Standby: clock stopped low, wr_en low since 16.3 us; late window.
meas tran istb avg i(vdd) from=35u to=40u
let idd_standby_ua = -1e6 * istb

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
echo "wrong_wl = $&wrong_wl"
echo "idd_standby_ua = $&idd_standby_ua"
echo "cin_clk_ff = $&cin_clk_ff"
.endc
.end

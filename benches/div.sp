FIEL div: division ratio for N = 16, 17, 18 at 468 and 600 MHz, fb edges, delay and power
* ckin from a {vdd} pulse source with 60 ps edges; p0..p3 from {vdd} levels; 10 fF on each output
* (PFD, the logic's bridges, the counter). Each run measures fb over four periods after two to settle
* (uic: every node starts at 0 V with the supply on; the divider has no reset and must divide right from there).
.param fck=468e6 p0v=0 p1v=0 p2v=0 p3v=0
Vdd vdd 0 {vdd}
Vck ckin 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vp2 p2 0 {p2v*vdd}
Vp3 p3 0 {p3v*vdd}
Xdiv vdd 0 ckin p0 p1 p2 p3 fb ck_acc ck_cnt fiel_div
Cfb fb 0 10f
Cacc ck_acc 0 10f
Ccnt ck_cnt 0 10f
.option method=trap
.control
  * Each tran opens a new plot: vh and tck are set again after each; figures are printed as they come,
  * and the 600 MHz ratios are kept in variables for fmax_ok.
  * ---- 468 MHz (period 2.137 ns), 50 steps a cycle; N = 16
  tran 43p 300n 0 43p uic
  let tck = 1 / 468e6
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let n_16 = (t2 - t1) / 4 / tck
  print n_16
  * ---- N = 17
  alterparam p0v=1
  reset
  tran 43p 320n 0 43p uic
  let tck = 1 / 468e6
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let n_17 = (t2 - t1) / 4 / tck
  print n_17
  * ---- N = 18: ratio, ck_acc edges per fb period, fb's fall, delay from ckin, power
  alterparam p0v=0
  alterparam p1v=1
  reset
  tran 43p 340n 0 43p uic
  let tck = 1 / 468e6
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let n_18 = (t2 - t1) / 4 / tck
  meas tran a1 when v(ck_acc)=$&vh rise=5
  meas tran a2 when v(ck_acc)=$&vh rise=13
  let ck_acc_per_fb = (t2 - t1) / 4 / ((a2 - a1) / 8)
  * fb falls half a feedback period after it rises, on the next ck_acc rising edge
  meas tran tf1 when v(fb)=$&vh fall=1 td=$&t1
  let fb_high_pct = 100 * (tf1 - t1) / ((t2 - t1) / 4)
  let tw = tf1 - 1.5e-9
  meas tran ta1 when v(ck_acc)=$&vh rise=1 td=$&tw
  let tacc_fb_fall_ps = (tf1 - ta1) * 1e12
  * delay from the ckin rising edge (50 % at 0.2 ns + 30 ps + k tck) that starts fb's rise
  let t0 = 0.2e-9 + 30e-12
  let tpd_fb_ps = (t1 - t0 - floor((t1 - t0) / tck) * tck) * 1e12
  meas tran pavg avg i(Vdd) from=$&t1 to=$&t2
  let power_uw = -pavg * v(vdd)[1] * 1e6
  print n_18 ck_acc_per_fb fb_high_pct tacc_fb_fall_ps tpd_fb_ps power_uw
  * ---- 600 MHz (1.667 ns), N = 16, 17, 18
  alterparam fck=600e6
  alterparam p1v=0
  reset
  tran 33p 240n 0 33p uic
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let ok = abs((t2 - t1) / 4 * 600e6 - 16) lt 0.01
  set ok16 = "$&ok"
  alterparam p0v=1
  reset
  tran 33p 250n 0 33p uic
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let ok = abs((t2 - t1) / 4 * 600e6 - 17) lt 0.01
  set ok17 = "$&ok"
  alterparam p0v=0
  alterparam p1v=1
  reset
  tran 33p 265n 0 33p uic
  let vh = v(vdd)[1] / 2
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  let ok = abs((t2 - t1) / 4 * 600e6 - 18) lt 0.01
  let fmax_ok = $ok16 * $ok17 * ok
  print fmax_ok
.endc
.end

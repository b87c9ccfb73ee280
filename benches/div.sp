FIEL div: division ratio for N = 16, 17, 18 at 468 and 600 MHz, fb edges, delay and power
* Inputs (R16): ckin and the program bits p0..p3 each through a kit inverter (sg13g2_inv_1) on its own copy of
* {vdd} (Vdrv), fed by a 60 ps pulse or a level: the divider sees real edges from a real source impedance (the
* chip's ck_div driver in the buffer is stronger, so this is the harder case), and 2 fF of wire on ckin.
* Loads (R16), each its next stage: fb the detector's fb side (below) and the top's 4 fF of wire; ck_acc and ck_cnt
* each a logic input (a kit inverter) and the top's 3 fF of wire; the loads on their own copy of {vdd} (Vld). Vdd
* feeds the divider alone, so power_uw is the divider's.
* Each run measures fb over four periods after two to settle (uic: every node starts at 0 V with the supplies on;
* the divider has no reset and must divide right from there).
* Every figure starts at a failing value; every measure is preset to 0 and checked (nbad counts the failures, and
* a figure whose measures failed keeps its failing value).
.param fck=468e6 p0v=0 p1v=0 p2v=0 p3v=0
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vld vld 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* clock: the source falls where ckin should rise (the driver inverts)
Vckn ckn 0 pulse({vdd} 0 0.2n 60p 60p {0.5/fck-60p} {1/fck})
Xdck ckin ckn vdrv 0 sg13g2_inv_1
Vp0n p0n 0 {(1-p0v)*vdd}
Vp1n p1n 0 {(1-p1v)*vdd}
Vp2n p2n 0 {(1-p2v)*vdd}
Vp3n p3n 0 {(1-p3v)*vdd}
Xdp0 p0 p0n vdrv 0 sg13g2_inv_1
Xdp1 p1 p1n vdrv 0 sg13g2_inv_1
Xdp2 p2 p2n vdrv 0 sg13g2_inv_1
Xdp3 p3 p3n vdrv 0 sg13g2_inv_1
Xdiv vdd 0 ckin p0 p1 p2 p3 fb ck_acc ck_cnt fiel_div
XCck ckin 0 cparasitic c=2f
* fb's next stage: the detector's fb side, as fiel_pfd wires it (ck_rt = fb in the top): its edge flop
* (fiel_pfd_ff, from the detector's own file), reset by its own output through a kit delay cell (the detector's
* reset follows the later edge by about 0.45 ns), the arbiter's input and the reset NAND's gate on its output
* (about 3 fF), and the ck_rt inverter (1u/0.5u) with the retiming flop's clock (about 6 fF) on its output; and
* the top's 4 fF of wire. The whole detector as the load (ref held low) doubled the run's time.
.include spice/fiel_pfd.spice
Xpff vld 0 fb prst pq fiel_pfd_ff
Xprst prst pq vld 0 sg13g2_dlygate4sd3_1
XCpq pq 0 cparasitic c=3f
XMk1 ckr fb vld vld sg13_lv_pmos w=1u l=0.13u
XMk2 ckr fb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XCkr ckr 0 cparasitic c=6f
XCfb fb 0 cparasitic c=4f
* ck_acc and ck_cnt: a logic input each
Xlacc accb ck_acc vld 0 sg13g2_inv_1
Xlcnt cntb ck_cnt vld 0 sg13g2_inv_1
XCacc ck_acc 0 cparasitic c=3f
XCcnt ck_cnt 0 cparasitic c=3f
* each tran stops about 20 ns after the last edge its measures read at tt (fb's 7th rise, and ck_acc's 13th at
* N = 18); autostop can't serve here: with uic it stops at t = 0
.option method=trap
.control
  set num_threads=1
  * Each tran opens a new plot: vh, tck and the measures are set again after each; results live in vectors made
  * here, before the first analysis.
  let nbad = 0
  let n_16 = 0
  let n_17 = 0
  let n_18 = 0
  let ck_acc_per_fb = 0
  let fb_high_pct = 0
  let tacc_fb_fall_ps = 1e6
  let tpd_fb_ps = 1e6
  let power_uw = 1e6
  let fmax_ok = 0
  let ok16 = 0
  let ok17 = 0
  let ok18 = 0
  let tck = 1 / 468e6
  * ---- 468 MHz (period 2.137 ns), 50 steps a cycle; N = 16
  tran 43p 225n 0 43p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let n_16 = (t2 - t1) / 4 / tck
  else
    let nbad = nbad + 1
  end
  * ---- N = 17
  alterparam p0v=1
  reset
  tran 43p 225n 0 43p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let n_17 = (t2 - t1) / 4 / tck
  else
    let nbad = nbad + 1
  end
  * ---- N = 18: ratio, ck_acc edges per fb period, fb's fall, delay from ckin, power
  alterparam p0v=0
  alterparam p1v=1
  reset
  tran 43p 250n 0 43p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  let a1 = 0
  let a2 = 0
  let tf1 = 0
  let ta1 = 0
  let tc1 = 0
  let pavg = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  meas tran a1 when v(ck_acc)=$&vh rise=5
  meas tran a2 when v(ck_acc)=$&vh rise=13
  * ckin's first rise on the pin (the driver's delay after the source's fall at 0.2 ns + 30 ps)
  meas tran tc1 when v(ckin)=$&vh rise=1
  if t1 > 0 & t2 > t1 & a1 > 0 & a2 > a1 & tc1 > 0
    let n_18 = (t2 - t1) / 4 / tck
    let ck_acc_per_fb = (t2 - t1) / 4 / ((a2 - a1) / 8)
    * fb falls half a feedback period after it rises, on the next ck_acc rising edge
    meas tran tf1 when v(fb)=$&vh fall=1 td=$&t1
    let tw = tf1 - 1.5e-9
    meas tran ta1 when v(ck_acc)=$&vh rise=1 td=$&tw
    if tf1 > t1 & ta1 > tw
      let fb_high_pct = 100 * (tf1 - t1) / ((t2 - t1) / 4)
      let tacc_fb_fall_ps = (tf1 - ta1) * 1e12
    else
      let nbad = nbad + 1
    end
    * delay from the ckin rising edge on the pin that starts fb's rise
    let tpd_fb_ps = (t1 - tc1 - floor((t1 - tc1) / tck) * tck) * 1e12
    meas tran pavg avg i(Vdd) from=$&t1 to=$&t2
    if pavg < 0
      let power_uw = -pavg * v(vdd)[1] * 1e6
    else
      let nbad = nbad + 1
    end
  else
    let nbad = nbad + 1
  end
  * ---- 600 MHz (1.667 ns), N = 16, 17, 18
  alterparam fck=600e6
  alterparam p1v=0
  reset
  tran 33p 190n 0 33p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let ok16 = abs((t2 - t1) / 4 * 600e6 - 16) lt 0.01
  else
    let nbad = nbad + 1
  end
  alterparam p0v=1
  reset
  tran 33p 195n 0 33p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let ok17 = abs((t2 - t1) / 4 * 600e6 - 17) lt 0.01
  else
    let nbad = nbad + 1
  end
  alterparam p0v=0
  alterparam p1v=1
  reset
  tran 33p 200n 0 33p uic
  let vh = v(vdd)[1] / 2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(fb)=$&vh rise=3
  meas tran t2 when v(fb)=$&vh rise=7
  if t1 > 0 & t2 > t1
    let ok18 = abs((t2 - t1) / 4 * 600e6 - 18) lt 0.01
  else
    let nbad = nbad + 1
  end
  let fmax_ok = ok16 * ok17 * ok18
  if nbad > 0
    echo "div bench: $&nbad measures failed: their figures keep their failing values"
  end
  print n_16 n_17 n_18 ck_acc_per_fb fb_high_pct tacc_fb_fall_ps tpd_fb_ps power_uw fmax_ok nbad
.endc
.end

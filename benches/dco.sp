FIEL dco: tuning table over coarse and fine codes, with BIAS, BUF and DIV as on the chip
* The DCO on {vdco}; BIAS (en = vdd, ib_ldo and ib_buf to vdd), BUF (1 pF on ck_out) and DIV (p = 2) on {vdd}.
* Codes from ideal sources at 0 / {vdd}: band = coarse code (c0 LSB), nf = fine units on (f0..f(nf-1)).
* Each code: alterparam, reset, tran from the same kick (.ic outp low, outn high); the frequency is 20 periods
* of outp at vdco/2 after 10 periods of start-up, with a maximum step of 1/50 of the shortest period the code
* can have and a stop time of 31.8 of its longest (bounds taken from the codes measured before it).
.param band=0 nf=0
Vdco vdco 0 {vdco}
Vdd vdd 0 {vdd}
* the DCO's own supply current, for power_mw
Vmdco vdco vdco_dco 0
Xbias vdd 0 vdco vdd ib_dco vdd vdd fiel_bias
Xdco vdco_dco 0 ib_dco c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ dith outp outn fiel_dco
Xbuf vdd vdco 0 outp outn ck_div ck_out fiel_buf
Cout ck_out 0 1p
Xdiv vdd 0 ck_div 0 vdd 0 0 fb ck_acc ck_cnt fiel_div
Vc0 c0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vc1 c1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vc2 c2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vc3 c3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vf0 f0 0 {nf > 0 ? vdd : 0}
Vf1 f1 0 {nf > 1 ? vdd : 0}
Vf2 f2 0 {nf > 2 ? vdd : 0}
Vf3 f3 0 {nf > 3 ? vdd : 0}
Vf4 f4 0 {nf > 4 ? vdd : 0}
Vf5 f5 0 {nf > 5 ? vdd : 0}
Vf6 f6 0 {nf > 6 ? vdd : 0}
Vf7 f7 0 {nf > 7 ? vdd : 0}
Vf8 f8 0 {nf > 8 ? vdd : 0}
Vf9 f9 0 {nf > 9 ? vdd : 0}
Vf10 f10 0 {nf > 10 ? vdd : 0}
Vf11 f11 0 {nf > 11 ? vdd : 0}
Vf12 f12 0 {nf > 12 ? vdd : 0}
Vf13 f13 0 {nf > 13 ? vdd : 0}
Vf14 f14 0 {nf > 14 ? vdd : 0}
Vf15 f15 0 {nf > 15 ? vdd : 0}
Vf16 f16 0 {nf > 16 ? vdd : 0}
Vf17 f17 0 {nf > 17 ? vdd : 0}
Vf18 f18 0 {nf > 18 ? vdd : 0}
Vf19 f19 0 {nf > 19 ? vdd : 0}
Vf20 f20 0 {nf > 20 ? vdd : 0}
Vf21 f21 0 {nf > 21 ? vdd : 0}
Vf22 f22 0 {nf > 22 ? vdd : 0}
Vf23 f23 0 {nf > 23 ? vdd : 0}
Vf24 f24 0 {nf > 24 ? vdd : 0}
Vf25 f25 0 {nf > 25 ? vdd : 0}
Vf26 f26 0 {nf > 26 ? vdd : 0}
Vf27 f27 0 {nf > 27 ? vdd : 0}
Vf28 f28 0 {nf > 28 ? vdd : 0}
Vf29 f29 0 {nf > 29 ? vdd : 0}
Vf30 f30 0 {nf > 30 ? vdd : 0}
Vf31 f31 0 {nf > 31 ? vdd : 0}
Vdith dith 0 0
.ic v(outp)=0 v(outn)={vdco}
.option method=trap
.control
  set num_threads=1
  * fhi/flo: f_hi, f_lo of each band (MHz). Per code: tf, ts = bounds on its period (s); tmax = tf / 50
  * (50 steps a cycle); stop at 31.8 ts (rise 31 of outp lies inside); tper = 20 periods after 10.
  * every vector that outlives a tran is made here, before the first one (each tran opens a new plot)
  let fhi = vector(16)
  let flo = vector(16)
  let fc = vector(6)
  let tf = 1 / 800e6
  let ts = 1 / 480e6
  let k = 0
  let j = 0
  let power_mw = 0
  while k < 16
    if k > 0
      * band k starts below f_hi(k-1) and, with overlap, above f_lo(k-1) (2 % allowed for a gap)
      let tf = 1e-6 / fhi[k-1]
      let ts = 1.02e-6 / flo[k-1]
    end
    foreach kn 0 32
      alterparam band=$&k
      alterparam nf=$kn
      reset
      let tmax = tf / 50
      let tstop = 31.8 * ts
      tran $&tmax $&tstop 0 $&tmax
      let vh = 0.5 * v(vdco)[0]
      meas tran tper trig v(outp) val=$&vh rise=11 targ v(outp) val=$&vh rise=31
      let fmhz = 20 / tper / 1e6
      if $kn = 0
        let fhi[k] = fmhz
        * fine 32: at most 32 x 0.3 % slower than fine 0 (u0 <= 0.3 %), bound 11 %
        let tf = 1e-6 / fmhz
        let ts = 1.11e-6 / fmhz
      else
        let flo[k] = fmhz
      end
    end
    let k = k + 1
  end
  * fine curves of bands 0 and 15 at fine 8, 16, 24 (0 and 32 are f_hi, f_lo); DCO power at band 0, fine 16
  let j = 0
  foreach kb 0 15
    let tf = 1e-6 / fhi[$kb]
    let ts = 1e-6 / flo[$kb]
    foreach kn 8 16 24
      alterparam band=$kb
      alterparam nf=$kn
      reset
      let tmax = tf / 50
      let tstop = 31.8 * ts
      tran $&tmax $&tstop 0 $&tmax
      let vh = 0.5 * v(vdco)[0]
      meas tran tper trig v(outp) val=$&vh rise=11 targ v(outp) val=$&vh rise=31
      let fc[j] = 20 / tper / 1e6
      if j = 1
        let t1 = tstop - 20 * tper
        meas tran idco avg i(Vmdco) from=$&t1 to=$&tstop
        let power_mw = abs(idco) * v(vdco)[0] * 1e3
      end
      let j = j + 1
    end
  end
  * ---- figures
  let f_max_mhz = fhi[0]
  let f_min_mhz = flo[15]
  print f_max_mhz f_min_mhz
  * overlap of bands k, k+1 in the smaller fine range; coarse step f_hi(k) - f_hi(k+1) in band k's fine range
  let overlap_min = 100
  let coarse_step_max = 0
  let k = 0
  while k < 15
    let rk = fhi[k] - flo[k]
    let rk1 = fhi[k+1] - flo[k+1]
    let rmin = rk
    if rk1 < rk
      let rmin = rk1
    end
    let ov = (fhi[k+1] - flo[k]) / rmin
    if ov < overlap_min
      let overlap_min = ov
    end
    let cs = (fhi[k] - fhi[k+1]) / rk
    if cs > coarse_step_max
      let coarse_step_max = cs
    end
    let k = k + 1
  end
  print overlap_min coarse_step_max
  let k = 0
  foreach bb 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let fh = fhi[k]
    let fl = flo[k]
    echo "f_hi_b{$bb}_mhz = $&fh"
    echo "f_lo_b{$bb}_mhz = $&fl"
    let k = k + 1
  end
  * fine step at mid code in band 0: mean of fine 8 .. 24, in % of f at fine 16
  let u0_pct = 100 * (fc[0] - fc[2]) / 16 / fc[1]
  * mean gains for the loop: MHz per fine unit at band 0 mid code, MHz per coarse step (band 0 to 15, fine 0)
  let kfine_mhz = (fc[0] - fc[2]) / 16
  let kcoarse_mhz = (fhi[0] - fhi[15]) / 15
  print u0_pct kfine_mhz kcoarse_mhz
  print power_mw
  let f_b00_n00_mhz = fhi[0]
  let f_b00_n08_mhz = fc[0]
  let f_b00_n16_mhz = fc[1]
  let f_b00_n24_mhz = fc[2]
  let f_b00_n32_mhz = flo[0]
  let f_b15_n00_mhz = fhi[15]
  let f_b15_n08_mhz = fc[3]
  let f_b15_n16_mhz = fc[4]
  let f_b15_n24_mhz = fc[5]
  let f_b15_n32_mhz = flo[15]
  print f_b00_n00_mhz f_b00_n08_mhz f_b00_n16_mhz f_b00_n24_mhz f_b00_n32_mhz
  print f_b15_n00_mhz f_b15_n08_mhz f_b15_n16_mhz f_b15_n24_mhz f_b15_n32_mhz
.endc
.end

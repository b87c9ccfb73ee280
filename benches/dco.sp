FIEL dco: tuning table over coarse and fine codes, with BIAS, BUF and the divider's first cell as on the chip
* The DCO on {vdco}; BIAS (en = vdd, ib_ldo and ib_buf to vdd), BUF (1 pF on ck_out) and the divider's first 2/3
* cell (ck_div's real next stage) on {vdd}.
* Codes from ideal sources at 0 / {vdd}: band = coarse code (c0 LSB), fine code n = units f0..f(n-1) on.
* Start (R17): one operating point of the whole deck (no .ic: the ring sits at its metastable point) finds the
* bias. Each code's tran then starts from an operating point that holds the bias's nodes at those values, the
* ring's kick (outp low, outn high), and the buffer and the divider cell at the levels the kick gives them; the
* simulator solves the rest (the ring's other nodes from a guess, the devices' inner nodes) by plain Newton, with
* no gmin or source stepping, at every corner and crossing.
* Each code: its sources set by alter, tran from that start; the frequency is 20 periods of outp at vdco/2 after 10
* periods of start-up, with a maximum step of 1/50 of the shortest period the code can have (bounds taken from
* the codes measured before it). The run stops at the 31st rise (autostop); the stop time is only a bound.
* bias node voltages for the start, in uV, set from the first operating point by the control section
.param s_n1=0 s_n2=0 s_n3=0 s_n4=0 s_nb1=0 s_nb2=0 s_nd1=0 s_no1=0 s_no2=0 s_no3=0 s_ns=0 s_rnb=0 s_rpb=0
+ s_vnc=0 s_vp=0 s_vpc=0 s_x=0 s_ibd=0
Vdco vdco 0 {vdco}
Vdd vdd 0 {vdd}
* the DCO's own supply current, for power_mw
Vmdco vdco vdco_dco 0
Xbias vdd 0 vdco vdd ib_dco vdd vdd fiel_bias
Xdco vdco_dco 0 ib_dco c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ dith outp outn fiel_dco
Xbuf vdd vdco 0 outp outn ck_div ck_out fiel_buf
Cout ck_out 0 1p
* ck_div's load (R24): the divider's first 2/3 cell, as fiel_div wires it (its ckin, p = p0, modin = m2 from the
* second cell). N = 18 is p = 2: p0 = 0, and m2 is low for 16 of the 18 ck_div periods, so modin is tied low.
* The rest of the chain is left out (it cost about 60 % of the run): what the cell drives stays as loads, the
* second cell's clock on o1 (12 fF, its ckin load) and the ck_cnt port inverter's gate on o1b (4.5 fF), with
* fiel_div's 2 fF of wire on ckin. fiel_div23 comes from the divider's own file (the sign-off supplies only the
* listed cells a deck instantiates, and drops this file's fiel_div, which is one of them).
.include spice/fiel_div.spice
Xdiv1 vdd 0 ck_div 0 0 o1 m1 o1b fiel_div23
Cck ck_div 0 2f
Co1 o1 0 12f
Co1b o1b 0 4.5f
* the code's sources, set for each code by alter in the control section: c0..c3 at 0 / {vdd} (c0 LSB of the
* band), f0..f31 thermometer, dither unit off
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Vf6 f6 0 0
Vf7 f7 0 0
Vf8 f8 0 0
Vf9 f9 0 0
Vf10 f10 0 0
Vf11 f11 0 0
Vf12 f12 0 0
Vf13 f13 0 0
Vf14 f14 0 0
Vf15 f15 0 0
Vf16 f16 0 0
Vf17 f17 0 0
Vf18 f18 0 0
Vf19 f19 0 0
Vf20 f20 0 0
Vf21 f21 0 0
Vf22 f22 0 0
Vf23 f23 0 0
Vf24 f24 0 0
Vf25 f25 0 0
Vf26 f26 0 0
Vf27 f27 0 0
Vf28 f28 0 0
Vf29 f29 0 0
Vf30 f30 0 0
Vf31 f31 0 0
Vdith dith 0 0
* ---- start of each code's tran (held during its operating point, released at t = 0; `op` ignores them)
* the ring's differential kick (a kick on outp alone latches the ring in its common mode)
.ic v(outp)=0 v(outn)={vdco}
* the bias at the first operating point's values. Left free with the kick held, the operating point needed gmin
* and source stepping at every code (a beta multiplier also has a zero-current solution) and at ss, -40 C it
* failed (every bias node nan); held, the operating point has one answer next to its start
.ic v(xbias.n1)={1e-6*s_n1} v(xbias.n2)={1e-6*s_n2} v(xbias.n3)={1e-6*s_n3} v(xbias.n4)={1e-6*s_n4}
.ic v(xbias.nb1)={1e-6*s_nb1} v(xbias.nb2)={1e-6*s_nb2} v(xbias.nd1)={1e-6*s_nd1} v(xbias.no1)={1e-6*s_no1}
.ic v(xbias.no2)={1e-6*s_no2} v(xbias.no3)={1e-6*s_no3} v(xbias.ns)={1e-6*s_ns} v(xbias.rnb)={1e-6*s_rnb}
.ic v(xbias.rpb)={1e-6*s_rpb} v(xbias.vnc)={1e-6*s_vnc} v(xbias.vp)={1e-6*s_vp} v(xbias.vpc)={1e-6*s_vpc}
.ic v(xbias.x)={1e-6*s_x} v(ib_dco)={1e-6*s_ibd}
* the ring's other nodes are left free (the kick sets them), with a guess of the levels it gives them: without it
* the codes with every fine unit off needed gmin stepping at tt, -40 C (195 iterations against 46)
.nodeset v(xdco.a1)={0.92*vdco} v(xdco.b1)=0 v(xdco.a2)=0 v(xdco.b2)={0.92*vdco}
.nodeset v(xdco.a4)={0.92*vdco} v(xdco.b4)=0 v(xdco.vr)={0.92*vdco}
* the buffer with outp low: ck_out and ck_div low
.ic v(xbuf.xn)={vdco} v(xbuf.xp)=0 v(xbuf.yp)=0 v(xbuf.yn)={vdd} v(xbuf.a)={vdd} v(ck_out)=0 v(ck_div)=0
* the divider cell with ckin low: both masters precharged, A high (ab low), M low (mb low). ab and mb have no DC
* path with ckin low (dynamic nodes): the hold is their DC path for the operating point
.ic v(o1b)=0 v(o1)={vdd} v(xdiv1.mb)=0 v(m1)={vdd} v(xdiv1.pb)={vdd} v(xdiv1.na)={vdd} v(xdiv1.nm)={vdd}
.ic v(xdiv1.sa)={vdd} v(xdiv1.sb)={vdd} v(xdiv1.wa)=0 v(xdiv1.wb)=0 v(xdiv1.xa1)={vdd} v(xdiv1.xa2)={vdd}
.ic v(xdiv1.xb)={vdd} v(xdiv1.ya)=0
* each tran stops at rise 31 of outp, the end of the measure (autostop): the stop time below is only a bound
.meas tran t_end when v(outp)={vdco/2} rise=31
.option method=trap autostop
.control
  set num_threads=1
  * fhi/flo: f_hi, f_lo of each band (MHz). Per code: tf, ts = bounds on its period (s); tmax = tf / 50
  * (50 steps a cycle); stop by rise 31 of outp (autostop), at 31.8 ts at the latest; tper = 20 periods after 10.
  * every vector that outlives an analysis is made here, before the first one (each op or tran opens a new plot)
  * Every figure starts at a value that fails its row (f_hi 0 MHz, f_lo 10 GHz, overlap -1); nbad counts the
  * measures that failed (a failed meas keeps its old value: each is preset to 0 and checked), and any failure
  * leaves the row figures at their failing values.
  let fhi = vector(16) * 0
  let flo = vector(16) * 0 + 1e4
  let fc = vector(6) * 0
  let fmhz = 0
  let nbad = 0
  let bias_ok = 0
  let tf = 1 / 800e6
  let ts = 1 / 300e6
  let tmax = 0
  let tstop = 0
  let k = 0
  let j = 0
  let power_mw = 0
  let f_max_mhz = 0
  let f_min_mhz = 1e4
  let overlap_min = -1
  let coarse_step_max = 1e3
  let u0_pct = 0
  let kfine_mhz = 0
  let kcoarse_mhz = 0
  let vddv = 0
  * ---- the first operating point: the bias (R1's drop, ns, is 64-126 mV at the corners and crossings)
  op
  if v(xbias.ns) > 0.02
    let bias_ok = 1
    foreach nd n1 n2 n3 n4 nb1 nb2 nd1 no1 no2 no3 ns rnb rpb vnc vp vpc x
      let sv = 1e6 * v(xbias.$nd)
      alterparam s_{$nd}=$&sv
    end
    let sv = 1e6 * v(ib_dco)
    alterparam s_ibd=$&sv
    let vddv = v(vdd)
    * one reset takes in the start values; from here the codes are set by alter (no netlist re-read per code)
    reset
    save outp vdco vmdco#branch
  else
    echo "dco bench: the bias did not start at the first operating point; no code is run"
  end
  if bias_ok = 1
    while k < 16
      if k > 0
        * band k starts below f_hi(k-1) and, with overlap, above f_lo(k-1) (the bound allows a gap of 25 %)
        if fhi[k-1] > 0 & flo[k-1] < 1e4
          let tf = 1e-6 / fhi[k-1]
          let ts = 1.25e-6 / flo[k-1]
        end
      end
      foreach kn 0 32
        * the code: c0..c3 = band k (c0 LSB), f0..f(kn-1) on
        let cb = k
        let m = 0
        while m < 4
          let vv = vddv * (cb - 2 * floor(cb / 2))
          alter vc$&m dc = $&vv
          let cb = floor(cb / 2)
          let m = m + 1
        end
        let m = 0
        while m < 32
          let vv = 0
          if m < $kn
            let vv = vddv
          end
          alter vf$&m dc = $&vv
          let m = m + 1
        end
        let tmax = tf / 50
        let tstop = 31.8 * ts
        tran $&tmax $&tstop 0 $&tmax
        let vh = 0.5 * v(vdco)[0]
        let tper = 0
        meas tran tper trig v(outp) val=$&vh rise=11 targ v(outp) val=$&vh rise=31
        if tper > 0
          let fmhz = 20 / tper / 1e6
          if $kn = 0
            let fhi[k] = fmhz
            * fine 32: about 32 x 0.3 % slower than fine 0 (u0 <= 0.3 %); the bound allows 25 %
            let tf = 1e-6 / fmhz
            let ts = 1.25e-6 / fmhz
          else
            let flo[k] = fmhz
          end
        else
          let nbad = nbad + 1
          echo "dco bench: no frequency at band $&k fine $kn"
        end
      end
      let k = k + 1
    end
    * fine curves of bands 0 and 15 at fine 8, 16, 24 (0 and 32 are f_hi, f_lo); DCO power at band 0, fine 16
    let j = 0
    foreach kb 0 15
      if fhi[$kb] > 0 & flo[$kb] < 1e4
        let tf = 1e-6 / fhi[$kb]
        let ts = 1e-6 / flo[$kb]
      end
      foreach kn 8 16 24
        let cb = $kb
        let m = 0
        while m < 4
          let vv = vddv * (cb - 2 * floor(cb / 2))
          alter vc$&m dc = $&vv
          let cb = floor(cb / 2)
          let m = m + 1
        end
        let m = 0
        while m < 32
          let vv = 0
          if m < $kn
            let vv = vddv
          end
          alter vf$&m dc = $&vv
          let m = m + 1
        end
        let tmax = tf / 50
        let tstop = 31.8 * ts
        tran $&tmax $&tstop 0 $&tmax
        let vh = 0.5 * v(vdco)[0]
        let tper = 0
        meas tran tper trig v(outp) val=$&vh rise=11 targ v(outp) val=$&vh rise=31
        if tper > 0
          let fc[j] = 20 / tper / 1e6
          if j = 1
            * the last 20 periods of the run, which ends at rise 31
            let t2 = time[length(time) - 1]
            let t1 = t2 - 20 * tper
            let idco = 0
            meas tran idco avg i(Vmdco) from=$&t1 to=$&t2
            if abs(idco) > 0
              let power_mw = abs(idco) * v(vdco)[0] * 1e3
            else
              let nbad = nbad + 1
              echo "dco bench: no DCO current at band $kb fine $kn"
            end
          end
        else
          let nbad = nbad + 1
          echo "dco bench: no frequency at band $kb fine $kn"
        end
        let j = j + 1
      end
    end
  end
  * ---- figures: from a whole table only; otherwise the failing start values stand
  if bias_ok = 1 & nbad = 0
    let f_max_mhz = fhi[0]
    let f_min_mhz = flo[15]
    * overlap of bands k, k+1 in the smaller fine range; coarse step f_hi(k) - f_hi(k+1) in band k's fine range;
    * a band whose f_hi is not above its f_lo fails the overlap
    let ovm = 1e3
    let csm = 0
    let k = 0
    while k < 15
      let rk = fhi[k] - flo[k]
      let rk1 = fhi[k+1] - flo[k+1]
      let rmin = rk
      if rk1 < rk
        let rmin = rk1
      end
      if rmin > 0
        let ov = (fhi[k+1] - flo[k]) / rmin
        let cs = (fhi[k] - fhi[k+1]) / rk
      else
        let ov = -1
        let cs = 1e3
      end
      if ov < ovm
        let ovm = ov
      end
      if cs > csm
        let csm = cs
      end
      let k = k + 1
    end
    let overlap_min = ovm
    let coarse_step_max = csm
    * fine step at mid code in band 0: mean of fine 8 .. 24, in % of f at fine 16
    let u0_pct = 100 * (fc[0] - fc[2]) / 16 / fc[1]
    * mean gains for the loop: MHz per fine unit at band 0 mid code, MHz per coarse step (band 0 to 15, fine 0)
    let kfine_mhz = (fc[0] - fc[2]) / 16
    let kcoarse_mhz = (fhi[0] - fhi[15]) / 15
  else
    echo "dco bench: $&nbad measures failed or the bias did not start: the figures keep their failing values"
  end
  print f_max_mhz f_min_mhz
  print overlap_min coarse_step_max
  let k = 0
  foreach bb 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let fh = fhi[k]
    let fl = flo[k]
    echo "f_hi_b{$bb}_mhz = $&fh"
    echo "f_lo_b{$bb}_mhz = $&fl"
    let k = k + 1
  end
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

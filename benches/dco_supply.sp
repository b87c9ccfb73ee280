FIEL dco_supply: the DCO's frequency shift for a VDD step (R12) and its drift with temperature (R15)
* The DCO on {vdco}; BIAS (en = vdd, ib_ldo and ib_buf to vdd), BUF (1 pF on ck_out) and the divider's first 2/3
* cell (ck_div's real next stage) on {vdd}.
* Codes (R16): every code input (c0..c3, f0..f31, dith) through a kit inverter on {vdd} (sg13g2_inv_1), as from
* the logic's output cells; its input is the complement from a source at 0 / {vdd}. Band = coarse code (c0 LSB),
* fine code n = units f0..f(n-1) on.
* Start (R17): one operating point of the whole deck (no .ic: the ring sits at its metastable point) finds the
* bias. Each code's tran then starts from an operating point that holds the bias's nodes at those values, the
* ring's kick (outp low, outn high), and the buffer and the divider cell at the levels the kick gives them; the
* simulator solves the rest (the ring's other nodes from a guess, the devices' inner nodes) by plain Newton, with
* no gmin or source stepping, at every corner and crossing.
* Each code: its sources set by alter, tran from that start; the frequency is 8 periods of outp at vdco/2 after 4
* periods of start-up, with a maximum step of 1/50 (1/55 for the drift) of the shortest period any code can have.
* The run stops at the 13th rise (autostop); the stop time is only a bound.
* The same circuit and start as the range deck (benches/dco.sp), split from it so that its extra operating points
* (another supply, other temperatures) run at the three corners only: at the slow-cold crossing the operating point
* at 1.20 V fell into the bias's zero-current state and its error voided the range rows' run. Its figures have no
* row: R12's shift (the ldo bench's supply_step_shift is issue D) and R15's drift, for the review.
* bias node voltages for the start, in uV, set from each operating point by the control section
.param s_n1=0 s_n2=0 s_n3=0 s_n4=0 s_nb1=0 s_nb2=0 s_nd1=0 s_no1=0 s_no2=0 s_no3=0 s_ns=0 s_rnb=0 s_rpb=0
+ s_vnc=0 s_vp=0 s_vpc=0 s_x=0 s_ibd=0 s_vr=0 s_nv1=0 s_pv=0 s_bv=0 s_cv=0 s_nv3=0 s_d6=0 s_n6=0 s_no4=0 s_y=0
Vdco vdco 0 {vdco}
Vdd vdd 0 {vdd}
* the DCO's own supply current, for power_mw
Vmdco vdco vdco_dco 0
Xbias vdd 0 vdco vdd ib_dco vdd vdd fiel_bias
Xdco vdco_dco 0 ib_dco byp c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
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
* the code lines' drivers (R16): kit inverters on {vdd}, as the logic's output cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Xdrv_c0 c0 c0_b vdd 0 sg13g2_inv_1
Xdrv_c1 c1 c1_b vdd 0 sg13g2_inv_1
Xdrv_c2 c2 c2_b vdd 0 sg13g2_inv_1
Xdrv_c3 c3 c3_b vdd 0 sg13g2_inv_1
Xdrv_f0 f0 f0_b vdd 0 sg13g2_inv_1
Xdrv_f1 f1 f1_b vdd 0 sg13g2_inv_1
Xdrv_f2 f2 f2_b vdd 0 sg13g2_inv_1
Xdrv_f3 f3 f3_b vdd 0 sg13g2_inv_1
Xdrv_f4 f4 f4_b vdd 0 sg13g2_inv_1
Xdrv_f5 f5 f5_b vdd 0 sg13g2_inv_1
Xdrv_f6 f6 f6_b vdd 0 sg13g2_inv_1
Xdrv_f7 f7 f7_b vdd 0 sg13g2_inv_1
Xdrv_f8 f8 f8_b vdd 0 sg13g2_inv_1
Xdrv_f9 f9 f9_b vdd 0 sg13g2_inv_1
Xdrv_f10 f10 f10_b vdd 0 sg13g2_inv_1
Xdrv_f11 f11 f11_b vdd 0 sg13g2_inv_1
Xdrv_f12 f12 f12_b vdd 0 sg13g2_inv_1
Xdrv_f13 f13 f13_b vdd 0 sg13g2_inv_1
Xdrv_f14 f14 f14_b vdd 0 sg13g2_inv_1
Xdrv_f15 f15 f15_b vdd 0 sg13g2_inv_1
Xdrv_f16 f16 f16_b vdd 0 sg13g2_inv_1
Xdrv_f17 f17 f17_b vdd 0 sg13g2_inv_1
Xdrv_f18 f18 f18_b vdd 0 sg13g2_inv_1
Xdrv_f19 f19 f19_b vdd 0 sg13g2_inv_1
Xdrv_f20 f20 f20_b vdd 0 sg13g2_inv_1
Xdrv_f21 f21 f21_b vdd 0 sg13g2_inv_1
Xdrv_f22 f22 f22_b vdd 0 sg13g2_inv_1
Xdrv_f23 f23 f23_b vdd 0 sg13g2_inv_1
Xdrv_f24 f24 f24_b vdd 0 sg13g2_inv_1
Xdrv_f25 f25 f25_b vdd 0 sg13g2_inv_1
Xdrv_f26 f26 f26_b vdd 0 sg13g2_inv_1
Xdrv_f27 f27 f27_b vdd 0 sg13g2_inv_1
Xdrv_f28 f28 f28_b vdd 0 sg13g2_inv_1
Xdrv_f29 f29 f29_b vdd 0 sg13g2_inv_1
Xdrv_f30 f30 f30_b vdd 0 sg13g2_inv_1
Xdrv_f31 f31 f31_b vdd 0 sg13g2_inv_1
Xdrv_dith dith dith_b vdd 0 sg13g2_inv_1
* the drivers' inputs, set for each code by alter in the control section: the complement of the code at
* {vdd} / 0 (c0 LSB of the band, f0..f31 thermometer); the dither unit stays off (dith_b at {vdd})
Vc0 c0_b 0 {vdd}
Vc1 c1_b 0 {vdd}
Vc2 c2_b 0 {vdd}
Vc3 c3_b 0 {vdd}
Vf0 f0_b 0 {vdd}
Vf1 f1_b 0 {vdd}
Vf2 f2_b 0 {vdd}
Vf3 f3_b 0 {vdd}
Vf4 f4_b 0 {vdd}
Vf5 f5_b 0 {vdd}
Vf6 f6_b 0 {vdd}
Vf7 f7_b 0 {vdd}
Vf8 f8_b 0 {vdd}
Vf9 f9_b 0 {vdd}
Vf10 f10_b 0 {vdd}
Vf11 f11_b 0 {vdd}
Vf12 f12_b 0 {vdd}
Vf13 f13_b 0 {vdd}
Vf14 f14_b 0 {vdd}
Vf15 f15_b 0 {vdd}
Vf16 f16_b 0 {vdd}
Vf17 f17_b 0 {vdd}
Vf18 f18_b 0 {vdd}
Vf19 f19_b 0 {vdd}
Vf20 f20_b 0 {vdd}
Vf21 f21_b 0 {vdd}
Vf22 f22_b 0 {vdd}
Vf23 f23_b 0 {vdd}
Vf24 f24_b 0 {vdd}
Vf25 f25_b 0 {vdd}
Vf26 f26_b 0 {vdd}
Vf27 f27_b 0 {vdd}
Vf28 f28_b 0 {vdd}
Vf29 f29_b 0 {vdd}
Vf30 f30_b 0 {vdd}
Vf31 f31_b 0 {vdd}
Vdith dith_b 0 {vdd}
* ---- start of each code's tran (held during its operating point, released at t = 0). A plain `op` starts from
* them (as from .nodeset): the bias's later operating points start from its last values, with vr's at 0 (see the
* control section)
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
.ic v(xbias.nv1)={1e-6*s_nv1} v(xbias.pv)={1e-6*s_pv} v(xbias.bv)={1e-6*s_bv} v(xbias.cv)={1e-6*s_cv}
.ic v(xbias.nv3)={1e-6*s_nv3} v(xbias.d6)={1e-6*s_d6} v(xbias.n6)={1e-6*s_n6} v(xbias.no4)={1e-6*s_no4}
.ic v(xbias.y)={1e-6*s_y}
* the ring's rail vr at its mean while the ring runs (s_vr, measured by a first run of band 0, fine 0). Left free,
* vr starts at vdco (the kicked ring draws no current) and its fall to about 0.77 vdco kicks the diode's gate
* through the head's gate-drain capacitance; the gate (about 4 pF on 1.3 kOhm) then settles in about 7 ns, and the
* frequency read over rises 7-17 came out 1 % high (tt: 586.9 MHz at rises 7-12, 577.0 from rise 27 on)
.ic v(xdco.vr)={1e-6*s_vr}
* the ring's other nodes are left free (the kick sets them), with a guess of the levels it gives them: without it
* the codes with every fine unit off needed gmin stepping at tt, -40 C (195 iterations against 46)
.nodeset v(xdco.a1)={0.92*vdco} v(xdco.b1)=0 v(xdco.a2)=0 v(xdco.b2)={0.92*vdco}
.nodeset v(xdco.a4)={0.92*vdco} v(xdco.b4)=0
* the DCO's head-gate filter (fiel_dco: RF, CF): its node hg has RF as its only DC path. Guessed at the diode's
* voltage, with ib_dco, for the first operating point (left to Newton from 0 V it failed at the slow-cold crossing,
* gmin and source stepping both); byp high, so the bypass joins hg to the diode through each run (with it off,
* vr's fall at the ring's start kicks hg through the head's gate-drain capacitance and CF holds the kick for 30 us:
* 4 % fast at tt, band 8, fine 16).
.nodeset v(xdco.hg)={vdco-0.45} v(ib_dco)={vdco-0.45}
* rshunt: 1 TOhm from every node to ground gives the filter's node and the divider's dynamic nodes
* a DC path (1 TOhm x 40 pF = 40 s: no effect on the run); without it the first operating point failed at the
* slow-cold crossing with the guesses above as well
.options rshunt=1e12
* the DCO's bypass (byp, VDD levels from the sequencer): held on through each run
Vbyp byp 0 {vdd}
* the buffer with outp low: ck_out and ck_div low
.ic v(xbuf.xn)={vdco} v(xbuf.xp)=0 v(xbuf.yp)=0 v(xbuf.yn)={vdd} v(xbuf.a)={vdd} v(ck_out)=0 v(ck_div)=0
* the divider cell with ckin low: both masters precharged, A high (ab low), M low (mb low). ab and mb have no DC
* path with ckin low (dynamic nodes): the hold is their DC path for the operating point
.ic v(o1b)=0 v(o1)={vdd} v(xdiv1.mb)=0 v(m1)={vdd} v(xdiv1.pb)={vdd} v(xdiv1.na)={vdd} v(xdiv1.nm)={vdd}
.ic v(xdiv1.sa)={vdd} v(xdiv1.sb)={vdd} v(xdiv1.wa)=0 v(xdiv1.wb)=0 v(xdiv1.xa1)={vdd} v(xdiv1.xa2)={vdd}
.ic v(xdiv1.xb)={vdd} v(xdiv1.ya)=0
* each tran stops at rise 13 of outp, the end of the measure (autostop): the stop time below is only a bound
.meas tran t_end when v(outp)={vdco/2} rise=13
.option method=trap autostop
.control
  set num_threads=1
  * fhi/flo: f_hi, f_lo of each band (MHz). Per code: tf, ts = bounds on its period (s); tmax = tf / 50
  * (50 steps a cycle); stop by rise 13 of outp (autostop), at 13.8 ts at the latest; tper = 8 periods after 4.
  * With vr started at its running mean the frequency is within 0.1 % of its settled value from rise 5 on, and
  * within 0.05 % from rise 7 (tt, band 0: 577.50 MHz over rises 5-7, 577.03 from rise 23 on; 2-period windows
  * scatter +-0.1 % with the step, which the 8-period window averages).
  * The code lines: the drivers invert, so a code bit b puts vddv * (1 - b) on the driver's input.
  * every vector that outlives an analysis is made here, before the first one (each op or tran opens a new plot)
  * Every figure starts at a value that fails its row (f_hi 0 MHz, f_lo 10 GHz, overlap -1, R 0) or, with no
  * row, at an impossible value (VDD-step shift 100 %, drift 1e6 ppm/K); nbad counts the table's measures that
  * failed, nbx those of the VDD step and the drift (a failed meas keeps its old value: each is preset to 0 and
  * checked), and any failure leaves the figures it feeds at their failing values.
  let fhi = vector(16) * 0
  let flo = vector(16) * 0 + 1e4
  let fc = vector(6) * 0
  let fv = vector(6) * 0
  let ft = vector(3) * 0
  let ibt = vector(3) * 0
  let cvt = vector(3) * 0
  let nbv = 0
  let fmhz = 0
  let nbad = 0
  let nbx = 0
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
  let r_range = 0
  let vddv = 0
  let vdd0 = 0
  let ibop = 0
  let cvop = 0
  let vrcal = 0
  let k468 = -1
  let vdd_shift_w01_pct = 100
  let vdd_shift_w16_pct = 100
  let vdd_shift_w31_pct = 100
  let drift_ppm_per_k = 1e6
  * ---- the first operating point: the bias (R1's drop, ns, 60-130 mV; the Vgs loop's cv, 0.13-0.36 V: bias bench runs)
  op
  if v(xbias.ns) > 0.02 & v(xbias.cv) > 0.05
    let bias_ok = 1
    foreach nd n1 n2 n3 n4 nb1 nb2 nd1 no1 no2 no3 ns rnb rpb vnc vp vpc x nv1 pv bv cv nv3 d6 n6 no4 y
      let sv = 1e6 * v(xbias.$nd)
      alterparam s_{$nd}=$&sv
    end
    let sv = 1e6 * v(ib_dco)
    alterparam s_ibd=$&sv
    let vddv = v(vdd)
    let vdd0 = v(vdd)
    * vr's first guess: 0.78 vdco (0.77 at tt, 0.80 at ff, 125 C, 0.95 V: runs)
    let sv = 0.78e6 * v(vdco)
    alterparam s_vr=$&sv
    * one reset takes in the start values; from here the codes are set by alter (no netlist re-read per code)
    reset
    save outp vdco vmdco#branch xdco.vr
    * vr's mean with the ring running: band 0, fine 0, over rises 5-13; a second reset takes it in
    let cb = 0
    let m = 0
    while m < 4
      alter vc$&m dc = $&vddv
      let m = m + 1
    end
    let m = 0
    while m < 32
      alter vf$&m dc = $&vddv
      let m = m + 1
    end
    let tmax = tf / 50
    let tstop = 13.8 * ts
    tran $&tmax $&tstop 0 $&tmax
    let vh = 0.5 * v(vdco)[0]
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(outp)=$&vh rise=5
    meas tran t2 when v(outp)=$&vh rise=13
    let vra = 0
    if t2 > t1 & t1 > 0
      meas tran vra avg v(xdco.vr) from=$&t1 to=$&t2
    end
    if vra > 0.3
      let sv = 1e6 * vra
      let vrcal = 1e6 * vra
      alterparam s_vr=$&sv
      reset
      save outp vdco vmdco#branch xdco.vr
    else
      let bias_ok = 0
      echo "dco bench: no mean of vr from the first run; no code is run"
    end
  else
    echo "dco bench: the bias did not start at the first operating point; no code is run"
  end
  * ---- the VDD step (R12): vdd 1.14 then 1.20 V with vdco held, at words 1, 16 and 31 of band 8 (the middle of
  * the bank; the range deck, benches/dco.sp, holds the table). Each supply gets its own operating point of the
  * bias; every run at one fixed step, 1/50 of the shortest period any code can have, so that the two supplies are
  * compared at the same step (architecture, Simulation accuracy and cost).
  if bias_ok = 1
    let k468 = 8
    let tmax = tf / 50
    let tstop = 13.8 * ts
    let j = 0
    foreach vs 1.14 1.20
      * the operating point with vr's start at 0, as the first one: op starts from the .ic values, and vr at its
      * running mean with the ring stopped sent the operating point of ss, -40 C into a failed transient op
      alterparam vdd=$vs
      alterparam s_vr=0
      reset
      op
      if v(xbias.ns) > 0.02 & v(xbias.cv) > 0.05
        foreach nd n1 n2 n3 n4 nb1 nb2 nd1 no1 no2 no3 ns rnb rpb vnc vp vpc x nv1 pv bv cv nv3 d6 n6 no4 y
          let sv = 1e6 * v(xbias.$nd)
          alterparam s_{$nd}=$&sv
        end
        let sv = 1e6 * v(ib_dco)
        alterparam s_ibd=$&sv
        alterparam s_vr=$&vrcal
        let ibop = 1e3 * v(xbias.ns)
        let cvop = 1e3 * v(xbias.cv)
        reset
        save outp vdco vmdco#branch xdco.vr
      else
        alterparam s_vr=$&vrcal
        reset
        save outp vdco vmdco#branch xdco.vr
        let ibop = 0
        let cvop = 0
        let nbv = nbv + 1
        echo "dco bench: the bias did not start at the operating point (VDD step)"
      end
      let vddv = $vs
      foreach kn 1 16 31
        let cb = k468
        let m = 0
        while m < 4
          let vv = vddv * (1 - (cb - 2 * floor(cb / 2)))
          alter vc$&m dc = $&vv
          let cb = floor(cb / 2)
          let m = m + 1
        end
        let m = 0
        while m < 32
          let vv = vddv
          if m < $kn
            let vv = 0
          end
          alter vf$&m dc = $&vv
          let m = m + 1
        end
        tran $&tmax $&tstop 0 $&tmax
        let vh = 0.5 * v(vdco)[0]
        let tper = 0
        meas tran tper trig v(outp) val=$&vh rise=5 targ v(outp) val=$&vh rise=13
        if tper > 0
          let fv[j] = 8 / tper / 1e6
        else
          let nbv = nbv + 1
          echo "dco bench: no frequency at vdd $vs word $kn"
        end
        let j = j + 1
      end
    end
    * back to the corner's supply for the drift
    let vddv = vdd0
    alterparam vdd=$&vdd0
    reset
    * ---- the drift (R15): band 8, code 16 at -40, 27 and 125 C at this corner's process, supplies and passives;
    * option temp sets the devices' temperature for the next analyses and a reset returns it to the corner's, so
    * each temperature sets it before its operating point and again after the reset that takes in the bias's
    * start values. The bias's R1 drop (ns, PTAT) and the Vgs loop's cv at each operating point are printed: they
    * show that the temperature reached the devices.
    let tmax = tf / 55
    let tstop = 13.8 * ts
    let j = 0
    foreach tc -40 27 125
      * a reset first: it clears the save list, which would hide the bias's nodes from the operating point; vr's
      * start at 0 for the operating point, as in the VDD step
      alterparam s_vr=0
      reset
      option temp=$tc
      op
      if v(xbias.ns) > 0.02 & v(xbias.cv) > 0.05
        foreach nd n1 n2 n3 n4 nb1 nb2 nd1 no1 no2 no3 ns rnb rpb vnc vp vpc x nv1 pv bv cv nv3 d6 n6 no4 y
          let sv = 1e6 * v(xbias.$nd)
          alterparam s_{$nd}=$&sv
        end
        let sv = 1e6 * v(ib_dco)
        alterparam s_ibd=$&sv
        alterparam s_vr=$&vrcal
        let ibop = 1e3 * v(xbias.ns)
        let cvop = 1e3 * v(xbias.cv)
        reset
        save outp vdco vmdco#branch xdco.vr
      else
        alterparam s_vr=$&vrcal
        reset
        save outp vdco vmdco#branch xdco.vr
        let ibop = 0
        let cvop = 0
        let nbx = nbx + 1
        echo "dco bench: the bias did not start at the operating point (drift)"
      end
      option temp=$tc
      let ibt[j] = ibop
      let cvt[j] = cvop
      let cb = 8
      let m = 0
      while m < 4
        let vv = vddv * (1 - (cb - 2 * floor(cb / 2)))
        alter vc$&m dc = $&vv
        let cb = floor(cb / 2)
        let m = m + 1
      end
      let m = 0
      while m < 32
        let vv = vddv
        if m < 16
          let vv = 0
        end
        alter vf$&m dc = $&vv
        let m = m + 1
      end
      tran $&tmax $&tstop 0 $&tmax
      let vh = 0.5 * v(vdco)[0]
      let tper = 0
      meas tran tper trig v(outp) val=$&vh rise=5 targ v(outp) val=$&vh rise=13
      if tper > 0
        let ft[j] = 8 / tper / 1e6
      else
        let nbx = nbx + 1
        echo "dco bench: no frequency at $tc C"
      end
      let j = j + 1
    end
  end
  if bias_ok = 1 & nbv = 0
    * VDD step: f(1.20 V) / f(1.14 V) - 1 in %, signed (positive: faster at the higher VDD)
    let vdd_shift_w01_pct = 100 * (fv[3] - fv[0]) / fv[0]
    let vdd_shift_w16_pct = 100 * (fv[4] - fv[1]) / fv[1]
    let vdd_shift_w31_pct = 100 * (fv[5] - fv[2]) / fv[2]
  else
    echo "dco bench: $&nbv measures of the VDD step failed, or its bias did not start: its figures keep their failing values"
  end
  if bias_ok = 1 & nbx = 0
    * drift: |d ln f / dT| over -40..27 C and 27..125 C, the worse of the two, in ppm/K
    let d1 = abs(ln(ft[1] / ft[0])) / 67 * 1e6
    let d2 = abs(ln(ft[2] / ft[1])) / 98 * 1e6
    let drift_ppm_per_k = d1
    if d2 > d1
      let drift_ppm_per_k = d2
    end
  else
    echo "dco bench: $&nbx measures of the drift failed, or its bias did not start: its figures keep their failing values"
  end
  let vdd_step_band = k468
  let vdd_f114_w01_mhz = fv[0]
  let vdd_f114_w16_mhz = fv[1]
  let vdd_f114_w31_mhz = fv[2]
  let vdd_f120_w01_mhz = fv[3]
  let vdd_f120_w16_mhz = fv[4]
  let vdd_f120_w31_mhz = fv[5]
  print vdd_step_band vdd_f114_w01_mhz vdd_f114_w16_mhz vdd_f114_w31_mhz
  print vdd_f120_w01_mhz vdd_f120_w16_mhz vdd_f120_w31_mhz
  print vdd_shift_w01_pct vdd_shift_w16_pct vdd_shift_w31_pct
  let drift_f_b08_n16_tm40_mhz = ft[0]
  let drift_f_b08_n16_t27_mhz = ft[1]
  let drift_f_b08_n16_t125_mhz = ft[2]
  let drift_vns_tm40_mv = ibt[0]
  let drift_vns_t27_mv = ibt[1]
  let drift_vns_t125_mv = ibt[2]
  let drift_vcv_tm40_mv = cvt[0]
  let drift_vcv_t27_mv = cvt[1]
  let drift_vcv_t125_mv = cvt[2]
  print drift_f_b08_n16_tm40_mhz drift_f_b08_n16_t27_mhz drift_f_b08_n16_t125_mhz
  print drift_vns_tm40_mv drift_vns_t27_mv drift_vns_t125_mv
  print drift_vcv_tm40_mv drift_vcv_t27_mv drift_vcv_t125_mv
  print drift_ppm_per_k
.endc
.end

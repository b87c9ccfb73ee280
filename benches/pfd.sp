FIEL pfd: detector offset by a bracketed bisection on the input time difference, resolution, power, frequency check
* ref and fb: 26 MHz from 80 ps pulse sources through kit inverters (sg13g2_inv_1 on their own copy of {vdd},
* R16), so the detector sees real edges from a real source impedance; ck_rt = fb as in the top; ref and fb carry
* the top's 4 fF of wire, sign the logic's input (a kit inverter) and its 2 fF of wire. Vdd feeds the detector
* alone, so power_uw is the detector's.
* dt = t(fb) - t(ref) at the sources in the second reference cycle (the one that is read), dpre in the first.
* The offset is printed at the detector's pins: the sources' offset plus the drivers' skew, measured as t(fb) -
* t(ref) at VDD/2 on the pins minus dt in the two runs that end the bracket (the drivers' own mismatch is not the
* detector's). The skew is about 0.05 ps at tt without mismatch, 3.6-3.8 ps in samples 1 and 2 (the drivers' and
* the loads' mismatch), and moves by about 0.05 ps from run to run with the detector's state behind the pins.
* fb = NOT(fa + g fc): fa one pulse (the first cycle); fc periodic from t0 + dt, its first pulse masked by g (which
* rises between the cycles), so fb's second edge is at t0 + dt + kf tper; kf scales fb's period.
* The control section sets the sources of each run by alter (no reset: the netlist is read once). alter takes its
* numbers with six digits, so every altered time is kept near t0 (2 ns: 0.01 ps steps); an edge time near 40 ns
* would move in 0.1 ps steps.
.param tper=38.4615n t0=2n tr=80p
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vrefn refn 0 PULSE({vdd} 0 {t0} {tr} {tr} {tper/2-tr} {tper})
Vfa fa 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} 1)
Vfc fc 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
Vg g 0 PULSE(0 1 {t0+0.75*tper} 10p 10p 1 2)
Bfbn fbn 0 V={vdd}-v(fa)-v(fc)*v(g)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the detector first: a sample's mismatch draws follow the netlist's order, so the detector's devices draw what
* they drew in the bench with ideal sources
Xpfd vdd 0 ref fb fb sign fiel_pfd
Xdr ref refn vdrv 0 sg13g2_inv_1
Xdf fb fbn vdrv 0 sg13g2_inv_1
XCr ref 0 cparasitic c=4f
XCf fb 0 cparasitic c=4f
* the logic's input and the wire to it
XCs sign 0 cparasitic c=2f
Xls signb sign vdrv 0 sg13g2_inv_1
* start with the front end cleared (up = dn = 0, held through the operating point): its flops hold either state
* with both inputs low, and a start with up or dn set pairs the edges one cycle off (then the second cycle's
* edge falls into the first reset and is lost); .nodeset did not hold them
.ic v(xpfd.up)=0 v(xpfd.dn)=0
* the kit's OSDI devices bound no step by truncation error, and chgtol's default (10 fC) is above every charge
* here: chgtol = 0.01 fC makes the step follow the edges (the offset then no longer moves with the max step)
.option method=trap reltol=1e-4 chgtol=1e-17
.control
set num_threads=1
* constants of the deck (as in .param): period, first edge, source edge, supply
let tp = 38.4615e-9
let t0 = 2e-9
let ter = 80e-12
let vd = @vdd[dc]
* sign check and power: both inputs at 50 % duty; sign read 2 ns after the second retiming edge (fb's second fall)
let tread = t0 + 1.5*tp + 2e-9
let tend = tread + 1e-9
* search: both cycles at the same dt; the decision is read on the arbiter's latch (dec), which holds it from the
* reset (about 0.5 ns after the later edge) until the next edges; the run stops 1.6 ns after the second edges
let tds0 = t0 + tp + 1.1e-9
let tds1 = t0 + tp + 1.5e-9
let tend_s = t0 + tp + 1.6e-9
* results and loop state, made here so that they outlive each run's plot. Every figure starts at a failing value.
let s_fb = 0
let s_ref = 1
let power_uw = 0
let sign_check = 0
let offset_ps = 1e4
let search_step_ps = 1e4
let drv_skew_ps = 1e4
let search_runs = 0
let resolve_ps = 1e3
let t_resolve_1ps_ns = 1e3
let win_fast_pct = 0
let win_slow_pct = 0
let freq_monotonic = 0
let nbad = 0
* source settings of a run (dtv, dprev, kfv) and their pulse parameters
let dtv = 0
let dprev = 0
let kfv = 1
let tdfa = 0
let pwa = 0
let tdfc = 0
let perc = 0
let tvh = vd/2
let skew = 0
let skew_lo = 0
let skew_hi = 0
let x = 0
let stp = 2e-12
let lo = 0
let hi = 0
let flo = 0
let fhi = 0
let searching = 1
let offset = 0
let s = 0
let d = 0
let k = 0
let done = 0
compose dlad values 1e-12 10e-12 50e-12
let worst = 0
let right = 0
let order = 0
let want = 0
let tl = 0

* 1. offset (dec = 1, fb first, below it): a run at dt = 0 (it gives the drivers' skew), one at dt = -skew (0 at
* the pins), then steps of 2, 4, 8 ps ... away from the decision until it turns (the bracket), then halvings down
* to 1/4 ps; the midpoint's error (at most 1/8 ps) is 0.07 ps rms, nothing against the row's 26.6 ps (samples 1-4
* of the earlier detector with ideal sources moved by 0.001-0.063 ps from the earlier bench's 1/40 ps search).
* Halving down to 1/8 ps took one run more of the six or seven a sample (5 of its 63 s at tt, sample 1, by hand:
* the search 35 s, the sign check and resolution 9 s, the frequency check 19 s; R35). At most 30 runs, and
* |dt| <= 400 ps; a search that ends without a bracket leaves the failing values and voids the run (below).
while searching > 0.5
  let tdfa = t0 + x
  let pwa = tp/2 - ter
  alter @vfa[pulse] = [ 0 $&vd $&tdfa $&ter $&ter $&pwa 1 ]
  alter @vfc[pulse] = [ 0 $&vd $&tdfa $&ter $&ter $&pwa $&tp ]
  tran 2p $&tend_s 0 1n
  let dm = -100
  meas tran dm avg v(xpfd.dec) from=$&tds0 to=$&tds1
  let trf = 0
  let tff = 0
  meas tran trf when v(ref)=$&tvh rise=2
  meas tran tff when v(fb)=$&tvh rise=2
  if dm lt -10 | trf le 0 | tff le 0
    let nbad = nbad + 1
    echo "pfd bench: a search run at dt = $&x s gave no decision or no pin edge"
    let searching = 0
  else
    let skew = tff - trf - x
    let s = dm/vd
    echo "pfd search: dt $&x s, dec $&s, pin skew $&skew s"
    if s > 0.5
      let lo = x
      let flo = 1
      let skew_lo = skew
    else
      let hi = x
      let fhi = 1
      let skew_hi = skew
    end
  end
  destroy all
  let search_runs = search_runs + 1
  if searching > 0.5
    if flo > 0.5 & fhi > 0.5
      if hi - lo < 0.26e-12
        let searching = 0
      else
        let x = (lo + hi)/2
      end
    else
      if search_runs < 1.5
        let x = -skew
      else
        if flo > 0.5
          let x = lo + stp
        else
          let x = hi - stp
        end
        let stp = 2*stp
      end
    end
    if abs(x) > 400e-12 | search_runs > 29
      let searching = 0
    end
  end
end
if flo > 0.5 & fhi > 0.5 & nbad < 0.5 & hi - lo < 0.26e-12
  let skew = (skew_lo + skew_hi)/2
  let offset_ps = ((lo + hi)/2 + skew)*1e12
  let search_step_ps = (hi - lo)*1e12
  let drv_skew_ps = skew*1e12
else
  echo "pfd bench: no bracket of the offset within 400 ps or 30 runs: the run is void"
  let offset_ps = no_offset_found
end
let offset = (lo + hi)/2

* 2. sign check, resolution and power: dt = offset -+ d, the first cycle in the other order (at -+50 ps), so the
* decision must change: sign (the retimed output) read 2 ns after the second retiming edge (fb's second fall, both
* inputs at 50 % duty), dec right 1 ns after the later input's VDD/2 crossing on the pins; the decision time is the
* part of that 1 ns in which dec is still wrong (on a 1 ps grid). d = 1 ps, then 10 and 50 ps while it is not
* right; resolve_ps = the first d that is right, sign_check = sign right there (1 ps: t_resolve_1ps_ns). Power over
* one period that holds one falling and one rising edge of each input, the decision toggling, from the first run.
* (0.1 ps was right at tt in samples 1 and 2; two more runs a sample, left out for R24's time.)
let k = 0
let done = 0
while done < 0.5
  let d = dlad[k]
  let order = 0
  let worst = 0
  let right = 1
  repeat 2
    let want = 1 - order
    let dtv = offset - d + 2*d*order
    let dprev = 50e-12 - 100e-12*order
    let tdfa = t0 + dprev
    let tdfc = t0 + dtv
    let pwa = tp/2 - ter
    alter @vfa[pulse] = [ 0 $&vd $&tdfa $&ter $&ter $&pwa 1 ]
    alter @vfc[pulse] = [ 0 $&vd $&tdfc $&ter $&ter $&pwa $&tp ]
    tran 1p 62.8n 0 1n
    let trf = 0
    let tff = 0
    meas tran trf when v(ref)=$&tvh rise=2
    meas tran tff when v(fb)=$&tvh rise=2
    if trf le 0 | tff le 0
      let nbad = nbad + 1
      let right = 0
      echo "pfd bench: no pin edge in a sign check run"
      let tl = t0 + tp
    else
      let tl = trf
      if tff > trf
        let tl = tff
      end
    end
    linearize v(xpfd.dec) v(sign) i(vdd)
    let mw = (time gt tl) * (time lt tl+1e-9)
    let okdec = (v(xpfd.dec) gt vd/2)*want + (v(xpfd.dec) lt vd/2)*(1 - want)
    let tdec = 1e-9*(1 - mean(okdec*mw)/mean(mw))
    let me = (time gt tl+0.98e-9) * (time lt tl+1e-9)
    let mr = (time gt tread) * (time lt tend)
    let sg = mean(v(sign)*mr)/mean(mr)/vd
    let right = right * (mean(okdec*me)/mean(me) gt 0.99) * ((sg gt 0.5) eq want)
    if order eq 0
      let s_fb = sg
      if k eq 0
        let mp = (time gt t0+0.5*tp-1e-9) * (time lt t0+1.5*tp-1e-9)
        let power_uw = -vd*mean(i(vdd)*mp)/mean(mp)*1e6
      end
    else
      let s_ref = sg
    end
    if tdec gt worst
      let worst = tdec
    end
    destroy all
    let order = order + 1
  end
  echo "pfd resolution: d $&d s, right $&right, sign $&s_fb / $&s_ref, decided within $&worst s"
  if k eq 0
    let t_resolve_1ps_ns = worst*1e9 + 1e3*(1 - right)
  end
  if right gt 0.5
    let resolve_ps = d*1e12
    let sign_check = (s_fb gt 0.9) * (s_ref lt 0.1)
    let done = 1
  end
  let k = k + 1
  if k gt 2.5
    let done = 1
  end
end

* 3. frequency check: fb 8 % fast, then 8 % slow, 12.5 reference cycles each (one whole cycle slip; the review's
* case 5 puts slips at 2-12 % error); the share of time sign says the faster input came first (sign holds each
* cycle's decision for one fb period), so one cycle lost in the slip reads 92 %. Edge timing to a fraction of a
* ps does not matter here: reltol 1e-3 and a maximum step of 1 ns (the sources' edges are breakpoints; 2 %, 50
* cycles, read 99.99 / 98.50 % at a 1 ns step and 99.99 / 99.32 % at 0.2 ns, seed 1); chgtol 1e-15, since at the
* default (1e-14) the fast run stopped on "timestep too small" at the flop's node a (tt, nominal; at 0.2 ns too)
option chgtol=1e-15 reltol=1e-3
let kfv = 0.92592593
let tdfa = t0
let pwa = kfv*tp/2 - ter
let tdfc = t0
let perc = kfv*tp
alter @vfa[pulse] = [ 0 $&vd $&tdfa $&ter $&ter $&pwa 1 ]
alter @vfc[pulse] = [ 0 $&vd $&tdfc $&ter $&ter $&pwa $&perc ]
tran 20p 0.532u 0 1n
linearize v(sign)
let mf = (time gt t0+1.2*tp) * (time lt t0+13.7*tp)
let win_fast_pct = 100*mean(v(sign)*mf)/mean(mf)/vd
destroy all
let kfv = 1.08
let pwa = kfv*tp/2 - ter
let tdfc = t0
let perc = kfv*tp
alter @vfa[pulse] = [ 0 $&vd $&tdfa $&ter $&ter $&pwa 1 ]
alter @vfc[pulse] = [ 0 $&vd $&tdfc $&ter $&ter $&pwa $&perc ]
tran 20p 0.532u 0 1n
linearize v(sign)
let mf = (time gt t0+1.2*tp) * (time lt t0+13.7*tp)
let win_slow_pct = 100*(1 - mean(v(sign)*mf)/mean(mf)/vd)
let freq_monotonic = (win_fast_pct gt 90) * (win_slow_pct gt 90)

print offset_ps search_step_ps drv_skew_ps search_runs sign_check resolve_ps t_resolve_1ps_ns power_uw
print win_fast_pct win_slow_pct freq_monotonic
.endc
.end

FIEL pfd: detector offset by a binary search on the input time difference, resolution, power, frequency check
* ref and fb: 26 MHz, 80 ps edges, rail to rail on vdd; ck_rt = fb as in the top.
* dt = t(fb) - t(ref) in the second reference cycle (the one that is read), dpre in the first.
* fb = fa (one pulse, the first cycle) + fc (periodic from the second cycle); kf scales fb's period.
* sign = 1 when fb came first; it is read 2 ns after the second retiming edge (fb's second fall).
.param tper=38.4615n t0=2n tr=80p dt=0 dpre=0 kf=1
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} {t0} {tr} {tr} {tper/2-tr} {tper})
Vfa fa 0 PULSE(0 {vdd} {t0+dpre} {tr} {tr} {kf*tper/2-tr} 1)
Vfc fc 0 PULSE(0 {vdd} {t0+kf*tper+dt} {tr} {tr} {kf*tper/2-tr} {kf*tper})
Bfb fb 0 V=v(fa)+v(fc)
Xpfd vdd 0 ref fb fb sign fiel_pfd
* the logic's input and the wire to it, as in the top
XCs sign 0 cparasitic c=2f
* start with the front end cleared (up = dn = 0, held through the operating point): its flops hold either state
* with both inputs low, and a start with up or dn set pairs the edges one cycle off (then the second cycle's
* edge falls into the first reset and is lost); .nodeset did not hold them
.ic v(xpfd.up)=0 v(xpfd.dn)=0
* the kit's OSDI devices bound no step by truncation error, and chgtol's default (10 fC) is above every charge
* here: chgtol = 0.01 fC makes the step follow the edges (the offset then no longer moves with the max step)
.option method=trap reltol=1e-4 chgtol=1e-17
.control
* constants of the deck (as in .param): period, first edge, half an edge (the VDD/2 crossing), read time
let tp = 38.4615e-9
let t0 = 2e-9
let th = 40e-12
let tread = t0 + 1.5*tp + 2e-9
let tend = tread + 1e-9
* results and loop state, made here so that they outlive each run's plot
let vd = 0
let s_fb = 0
let s_ref = 0
let power_uw = 0
let sign_check = 0
let lo = -200e-12
let hi = 200e-12
let offset = 0
let d = 0
let k = 0
let worst = 0
let right = 1
let order = 0
let want = 0
let dtr = 0
let dpr = 0
let resolve_ps = 1e3
let t_resolve_1ps_ns = 1e3
let win_fast_pct = 0
let win_slow_pct = 0
compose dlist values 1e-12 0.1e-12 0.01e-12

* 1. sign check, both edge orders; the first cycle has the other order, so sign must change
alterparam dt = -50e-12
alterparam dpre = 50e-12
reset
tran 2p 62.8n 0 200p
linearize v(vdd) v(sign) i(vdd)
let vd = v(vdd)[0]
let mr = (time gt tread) * (time lt tend)
let s_fb = mean(v(sign)*mr)/mean(mr)/vd
* power over one period holding one falling and one rising edge of each input, the decision toggling
let mp = (time gt t0+0.5*tp-1e-9) * (time lt t0+1.5*tp-1e-9)
let power_uw = -vd*mean(i(vdd)*mp)/mean(mp)*1e6
destroy all
alterparam dt = 50e-12
alterparam dpre = -50e-12
reset
tran 2p 62.8n 0 200p
linearize v(sign)
let mr = (time gt tread) * (time lt tend)
let s_ref = mean(v(sign)*mr)/mean(mr)/vd
let sign_check = (s_fb gt 0.9) * (s_ref lt 0.1)
destroy all

* 2. offset: 14 halvings of [-200 ps, 200 ps], both cycles at the same dt; sign = 1 below the offset
repeat 14
  let mid = (lo + hi)/2
  alterparam dt = $&mid
  alterparam dpre = $&mid
  reset
  tran 2p 62.8n 0 200p
  linearize v(sign)
  let mr = (time gt tread) * (time lt tend)
  let s = mean(v(sign)*mr)/mean(mr)/vd
  if s gt 0.5
    let lo = mid
  else
    let hi = mid
  end
  destroy all
end
let offset = (lo + hi)/2
let offset_ps = offset*1e12
let search_step_ps = (hi - lo)*1e12

* 3. resolution about the offset: dt = offset -+ d, the first cycle in the other order (dec must change);
* decision time = from the later input's VDD/2 crossing until the arbiter's latch (dec) is right, found on a
* 1 ps grid as the part of the next 1 ns in which dec is still wrong
repeat 3
  let d = dlist[k]
  let worst = 0
  let right = 1
  let order = 0
  repeat 2
    let want = 1 - order
    let dtr = offset - d + 2*d*order
    let dpr = 50e-12 - 100e-12*order
    alterparam dt = $&dtr
    alterparam dpre = $&dpr
    reset
    tran 1p 62.8n 0 200p
    linearize v(xpfd.dec) v(sign)
    let tl = t0 + tp + th + dtr*(dtr gt 0)
    let mw = (time gt tl) * (time lt tl+1e-9)
    let okdec = (v(xpfd.dec) gt vd/2)*want + (v(xpfd.dec) lt vd/2)*(1 - want)
    let tdec = 1e-9*(1 - mean(okdec*mw)/mean(mw))
    let me = (time gt tl+0.98e-9) * (time lt tl+1e-9)
    let mr = (time gt tread) * (time lt tend)
    let sg = mean(v(sign)*mr)/mean(mr)/vd
    let right = right * (mean(okdec*me)/mean(me) gt 0.99) * ((sg gt 0.5) eq want)
    if tdec gt worst
      let worst = tdec
    end
    destroy all
    let order = order + 1
  end
  if right gt 0.5
    let resolve_ps = d*1e12
  end
  if k eq 0
    let t_resolve_1ps_ns = worst*1e9 + 1e3*(1 - right)
  end
  let k = k + 1
end

* 4. frequency check: fb 2 % fast, then 2 % slow, 50 reference cycles; the share of time sign says the
* faster input came first (sign holds each cycle's decision for one fb period)
alterparam dt = 0
alterparam dpre = 0
alterparam kf = 0.98039216
reset
* edge timing to a fraction of a ps does not matter here: the default charge tolerance, for speed
option chgtol=1e-14 reltol=1e-3
tran 20p 1.97u 0 200p
linearize v(sign)
let mf = (time gt t0+1.2*tp) * (time lt t0+51.2*tp)
let win_fast_pct = 100*mean(v(sign)*mf)/mean(mf)/vd
destroy all
alterparam kf = 1.02
reset
option chgtol=1e-14 reltol=1e-3
tran 20p 2.01u 0 200p
linearize v(sign)
let mf = (time gt t0+1.2*tp) * (time lt t0+51.2*tp)
let win_slow_pct = 100*(1 - mean(v(sign)*mf)/mean(mf)/vd)
let freq_monotonic = (win_fast_pct gt 90) * (win_slow_pct gt 90)

print offset_ps search_step_ps sign_check resolve_ps t_resolve_1ps_ns power_uw win_fast_pct win_slow_pct freq_monotonic
.endc
.end

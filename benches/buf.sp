FIEL buf: ring swing to 1.2 V, duty, delay and power with 1 pF at 468 and 416 MHz
* Drive: a differential sine on 0..{vdco} (the ring's full swing, at its slowest edges), inp/inn opposite.
* Loads: 1 pF on ck_out; ck_div drives the real fiel_div (N = 18) on its own supply copy, so power_mw is the
* buffer's alone (its ck_div driver charging the divider's ckin included) on both rails.
.param fck=468e6
Vdd vdd 0 {vdd}
Vdco vdco 0 {vdco}
Vinp inp 0 sin({vdco/2} {vdco/2} {fck} 0 0 0)
Vinn inn 0 sin({vdco/2} {vdco/2} {fck} 0 0 180)
Xbuf vdd vdco 0 inp inn ck_div ck_out fiel_buf
Cout ck_out 0 1p
Vddd vddd 0 {vdd}
Xdiv vddd 0 ck_div 0 vddd 0 0 fb ck_acc ck_cnt fiel_div
Cfb fb 0 10f
Cacc ck_acc 0 10f
Ccnt ck_cnt 0 10f
.option method=trap
.control
  * 20 cycles at 468 MHz, 100 steps a cycle
  tran 20p 43n 0 20p uic
  let vh = v(vdd)[1] / 2
  let vmid = v(vdco)[1] / 2
  meas tran tr10 when v(ck_out)=$&vh rise=10
  meas tran tr18 when v(ck_out)=$&vh rise=18
  meas tran tf10 when v(ck_out)=$&vh fall=1 td=$&tr10
  let duty_pct = 100 * (tf10 - tr10) / ((tr18 - tr10) / 8)
  meas tran tin when v(inp)=$&vmid rise=10
  meas tran tout when v(ck_out)=$&vh rise=1 td=$&tin
  let tpd_ps = (tout - tin) * 1e12
  meas tran tdv when v(ck_div)=$&vh rise=1 td=$&tin
  let tpd_div_ps = (tdv - tin) * 1e12
  let pw = -i(Vdd) * v(vdd) - i(Vdco) * v(vdco)
  meas tran pavg avg pw from=$&tr10 to=$&tr18
  let power_mw = pavg * 1e3
  let pvdco = -i(Vdco) * v(vdco)
  meas tran pdco avg pvdco from=$&tr10 to=$&tr18
  let power_vdco_uw = pdco * 1e6
  print duty_pct tpd_ps tpd_div_ps power_mw power_vdco_uw
  * the same at 416 MHz
  alterparam fck=416e6
  reset
  tran 20p 48n 0 20p uic
  let vh = v(vdd)[1] / 2
  meas tran tr10 when v(ck_out)=$&vh rise=10
  meas tran tr18 when v(ck_out)=$&vh rise=18
  meas tran tf10 when v(ck_out)=$&vh fall=1 td=$&tr10
  let duty_416_pct = 100 * (tf10 - tr10) / ((tr18 - tr10) / 8)
  print duty_416_pct
.endc
.end

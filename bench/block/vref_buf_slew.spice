vref_buf large step into 5 pF
* -----------------------------------------------------------------------------
* vref_buf_slew.spice : settling to 1 % after a 0 to 0.35 V input step
* -----------------------------------------------------------------------------

* bias ends of this corner
* The corner is told apart by its supply, so a crossing run must set both ends itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param iu_high = {vdd < 1.14 ? 0.25n : (vdd > 1.26 ? 500n : 5n)}
.param vinp    = 0.35
.param tstep   = 100u

* supply and input through the core's output impedance
Vdd       vdd       0          {vdd}
Vsource   source    0          pwl(0 0 {tstep} 0 {tstep+10u} {vinp})
Rsource   source    inp        7meg

* low bias copy
XUlow     vbp_low   vbp_low    vdd       vdd      sg13_lv_pmos w=1u l=2u ng=1 m=1
Iulow     vbp_low   0          {iu_low}
Xlow      vdd       0          inp       out_low  vbp_low vref_buf
XCloadlow out_low   0          cap_cmim  w=57.7u l=57.7u m=1

* high bias copy
XUhigh    vbp_high  vbp_high   vdd       vdd      sg13_lv_pmos w=1u l=2u ng=1 m=1
Iuhigh    vbp_high  0          {iu_high}
Xhigh     vdd       0          inp       out_high vbp_high vref_buf
XCloadhigh out_high 0          cap_cmim  w=57.7u l=57.7u m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 2u 10m 0 10u

* settling time, last instant outside 1 % of the step from the final value
let last = length(time)-1
let band = 0.01*0.35
let error_low  = abs(v(out_low)-v(out_low)[last])
let error_high = abs(v(out_high)-v(out_high)[last])
let k = last
while k > 0
  if error_low[k] > band
    break
  end
  let k = k - 1
end
let settle_low = 1e3*(time[k]-100u)
let k = last
while k > 0
  if error_high[k] > band
    break
  end
  let k = k - 1
end
let settle_high = 1e3*(time[k]-100u)
let final_low  = v(out_low)[last]
let final_high = v(out_high)[last]
echo "settle_low = $&settle_low"
echo "settle_high = $&settle_high"
echo "final_low = $&final_low"
echo "final_high = $&final_high"
.endc
.end

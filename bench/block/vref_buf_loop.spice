vref_buf loop stability into 5 pF
* -----------------------------------------------------------------------------
* vref_buf_loop.spice : loop gain, phase margin and small-step overshoot
* -----------------------------------------------------------------------------

* bias ends of this corner
* The corner is told apart by its supply, so a crossing run must set both ends itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param iu_high = {vdd < 1.14 ? 0.25n : (vdd > 1.26 ? 500n : 5n)}
.param vinp    = 0.35
.param vstep   = 0.01

* supply and input
* The feedback is closed inside the cell, so the loop gain is taken from the
* follower response as T = H/(1-H), exact when both inputs see the same gain.
Vdd       vdd       0          {vdd}
Vinp      inp       0          dc {vinp} ac 1 pwl(0 {vinp} 100u {vinp} 101u {vinp+vstep})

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

* loop gain from the closed-loop response
ac dec 50 0.1 100meg
let loop_low  = v(out_low)/(1-v(out_low))
let loop_high = v(out_high)/(1-v(out_high))
let mag_low   = abs(loop_low)
let mag_high  = abs(loop_high)
let phase_low  = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)
let points = length(frequency)

let gain_dc_low  = db(mag_low[0])
let gain_dc_high = db(mag_high[0])

* first crossing of unity, linear in log frequency
let k = 1
while k < points
  if mag_low[k] < 1
    break
  end
  let k = k + 1
end
let span = (0-log10(mag_low[k-1]))/(log10(mag_low[k])-log10(mag_low[k-1]))
let ugf_low = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^span
let pm_low  = 180 + phase_low[k-1] + span*(phase_low[k]-phase_low[k-1])
let k = 1
while k < points
  if mag_high[k] < 1
    break
  end
  let k = k + 1
end
let span = (0-log10(mag_high[k-1]))/(log10(mag_high[k])-log10(mag_high[k-1]))
let ugf_high = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^span
let pm_high  = 180 + phase_high[k-1] + span*(phase_high[k]-phase_high[k-1])
let peaking_low  = vecmax(db(v(out_low)))
let peaking_high = vecmax(db(v(out_high)))

echo "gain_dc_low = $&gain_dc_low"
echo "gain_dc_high = $&gain_dc_high"
echo "ugf_low = $&ugf_low"
echo "ugf_high = $&ugf_high"
echo "pm_low = $&pm_low"
echo "pm_high = $&pm_high"
echo "peaking_low = $&peaking_low"
echo "peaking_high = $&peaking_high"

* small step, overshoot in percent of the step
tran 1u 8m 0 5u
let settled_low  = v(out_low)[length(time)-1]
let settled_high = v(out_high)[length(time)-1]
let start_low  = v(out_low)[0]
let start_high = v(out_high)[0]
let overshoot_low  = 100*(vecmax(v(out_low))-settled_low)/(settled_low-start_low)
let overshoot_high = 100*(vecmax(v(out_high))-settled_high)/(settled_high-start_high)
echo "overshoot_low = $&overshoot_low"
echo "overshoot_high = $&overshoot_high"
.endc
.end

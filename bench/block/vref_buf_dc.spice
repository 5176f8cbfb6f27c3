vref_buf offset, line and supply headroom
* -----------------------------------------------------------------------------
* vref_buf_dc.spice : buffer offset, line and low-supply tracking
* -----------------------------------------------------------------------------

* bias ends of this corner
* The corner is told apart by its supply, so a crossing run must set both ends itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param iu_high = {vdd < 1.14 ? 0.25n : (vdd > 1.26 ? 500n : 5n)}
.param vinp    = 0.35

* supply and input
Vdd       vdd       0          {vdd}
Vsource   source    0          {vinp}
Rsource   source    inp        7meg

* low bias copy
XUlow     vbp_low   vbp_low    vdd       vdd     sg13_lv_pmos w=1u l=2u ng=1 m=1
Iulow     vbp_low   0          {iu_low}
Vmlow     vdd       vdd_low    0
Xlow      vdd_low   0          inp       out_low vbp_low vref_buf
XCloadlow out_low   0          cap_cmim  w=57.7u l=57.7u m=1

* high bias copy
XUhigh    vbp_high  vbp_high   vdd       vdd     sg13_lv_pmos w=1u l=2u ng=1 m=1
Iuhigh    vbp_high  0          {iu_high}
Vmhigh    vdd       vdd_high   0
Xhigh     vdd_high  0          inp       out_high vbp_high vref_buf
XCloadhigh out_high 0          cap_cmim  w=57.7u l=57.7u m=1

.control
set num_threads=1

* operating point
op
let offset_low   = 1e3*(v(out_low)-v(inp))
let offset_high  = 1e3*(v(out_high)-v(inp))
let current_low  = 1e9*i(vmlow)
let current_high = 1e9*i(vmhigh)
let vsg_low      = v(xlow.tail)-v(inp)
let vsg_high     = v(xhigh.tail)-v(inp)
let vsd_tail_low  = v(vdd)-v(xlow.tail)
let vsd_tail_high = v(vdd)-v(xhigh.tail)
echo "offset_low = $&offset_low"
echo "offset_high = $&offset_high"
echo "current_low = $&current_low"
echo "current_high = $&current_high"
echo "vsg_pair_low = $&vsg_low"
echo "vsg_pair_high = $&vsg_high"
echo "vsd_tail_low = $&vsd_tail_low"
echo "vsd_tail_high = $&vsd_tail_high"

* supply sweep, 5 mV steps from 1.32 V down
dc vdd 1.32 0.6 -0.005
let supply   = v(vdd)
let dev_low  = v(out_low)-v(inp)
let dev_high = v(out_high)-v(inp)

* line over 1.08 to 1.32 V, the first 49 points
let top_low     = dev_low[0]
let bottom_low  = dev_low[0]
let top_high    = dev_high[0]
let bottom_high = dev_high[0]
let k = 1
while k < 49
  let top_low     = max(top_low, dev_low[k])
  let bottom_low  = min(bottom_low, dev_low[k])
  let top_high    = max(top_high, dev_high[k])
  let bottom_high = min(bottom_high, dev_high[k])
  let k = k + 1
end
let line_low  = 1e3*(top_low-bottom_low)
let line_high = 1e3*(top_high-bottom_high)
echo "line_low = $&line_low"
echo "line_high = $&line_high"

* lowest supply that keeps the output within 1 mV of its value at 1.2 V
let nominal = 24
let points  = length(supply)
let k = 0
while k < points
  if abs(dev_low[k]-dev_low[nominal]) > 1m
    break
  end
  let k = k + 1
end
let vdd_track_low = supply[k-1]
let k = 0
while k < points
  if abs(dev_high[k]-dev_high[nominal]) > 1m
    break
  end
  let k = k + 1
end
let vdd_track_high = supply[k-1]
echo "vdd_track_low = $&vdd_track_low"
echo "vdd_track_high = $&vdd_track_high"

.endc
.end

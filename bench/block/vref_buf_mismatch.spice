vref_buf offset under mismatch
* -----------------------------------------------------------------------------
* vref_buf_mismatch.spice : offset spread over 30 fixed seeds
* -----------------------------------------------------------------------------

* bias of this corner
* The corner is told apart by its supply, so a crossing run must set the bias itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param vinp    = 0.35

Vdd       vdd       0          {vdd}
Vinp      inp       0          {vinp}

* The bias diode draws mismatch too, which only moves the tail current.
XU        vbp       vbp        vdd       vdd      sg13_lv_pmos w=1u l=2u ng=1 m=1
Iu        vbp       0          {iu_low}
Xbuf      vdd       0          inp       out      vbp vref_buf
XCload    out       0          cap_cmim  w=57.7u l=57.7u m=1

.control
set num_threads=1
let samples = 30
let offsets = vector(samples)
let k = 0
while k < samples
  let seed = 4100 + k
  setseed $&seed
  reset
  op
  let offsets[k] = 1e3*(v(out)-v(inp))
  let k = k + 1
end
let offset_mean  = mean(offsets)
let offset_sigma = sqrt(mean((offsets-offset_mean)^2)*samples/(samples-1))
let offset_worst = vecmax(abs(offsets-offset_mean))
echo "offset_mean = $&offset_mean"
echo "offset_sigma = $&offset_sigma"
echo "offset_worst = $&offset_worst"
.endc
.end

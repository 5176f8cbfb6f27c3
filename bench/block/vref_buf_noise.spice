vref_buf output noise
* -----------------------------------------------------------------------------
* vref_buf_noise.spice : 0.1 to 10 Hz output noise with the input held
* -----------------------------------------------------------------------------

* bias of this corner
* The corner is told apart by its supply, so a crossing run must set the bias itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param vinp    = 0.35

Vdd       vdd       0          {vdd}
Vinp      inp       0          dc {vinp} ac 1

XU        vbp       vbp        vdd       vdd      sg13_lv_pmos w=1u l=2u ng=1 m=1
Iu        vbp       0          {iu_low}
Xbuf      vdd       0          inp       out      vbp vref_buf
XCload    out       0          cap_cmim  w=57.7u l=57.7u m=1

.control
set num_threads=1
noise v(out) Vinp dec 20 0.1 10
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
.endc
.end

vref_buf supply rejection
* -----------------------------------------------------------------------------
* vref_buf_psrr.spice : buffer's own supply rejection at 1 mHz, 100 Hz, 1 MHz
* -----------------------------------------------------------------------------

* bias ends of this corner
* The corner is told apart by its supply, so a crossing run must set both ends itself.
.param iu_low  = {vdd < 1.14 ? 0.1n  : (vdd > 1.26 ? 125n : 5n)}
.param iu_high = {vdd < 1.14 ? 0.25n : (vdd > 1.26 ? 500n : 5n)}
.param vinp    = 0.35

* supply with ripple, input held
Vdd       vdd       0          dc {vdd} ac 1
Vinp      inp       0          {vinp}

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

.control
set num_threads=1

ac lin 1 1m 1m
let psrr_dc_low  = -db(v(out_low))
let psrr_dc_high = -db(v(out_high))
echo "psrr_dc_low = $&psrr_dc_low"
echo "psrr_dc_high = $&psrr_dc_high"

ac lin 1 100 100
let psrr_100hz_low  = -db(v(out_low))
let psrr_100hz_high = -db(v(out_high))
echo "psrr_100hz_low = $&psrr_100hz_low"
echo "psrr_100hz_high = $&psrr_100hz_high"

ac lin 1 1meg 1meg
let psrr_1mhz_low  = -db(v(out_low))
let psrr_1mhz_high = -db(v(out_high))
echo "psrr_1mhz_low = $&psrr_1mhz_low"
echo "psrr_1mhz_high = $&psrr_1mhz_high"
.endc
.end

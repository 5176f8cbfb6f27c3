* bod_rate : brown-out trips at 20 and 10 mV/ms
* ---------------------------------------------------------------------------
* The supply is ramped here, so {vdd} only picks the unit bias current:
* 0.2 nA at slow and cold (1.08 V), 5 nA at typical, 250 nA at fast and hot.

.param iu       = {vdd < 1.14 ? 0.2n : (vdd > 1.26 ? 250n : 5n)}
.param vtop     = 1.32
.param rate     = 20
.param vref_nom = 0.35
.param tramp    = {vtop / rate}

* ---------------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------------
Vsupply supply 0 pwl(0 0 {tramp} {vtop} {tramp + 2m} {vtop} {2 * tramp + 2m} 0 {2 * tramp + 3m} 0)
Rsupply supply vdd 100
Cvdd    vdd    0   1p

Vref_src ref_src 0 {vref_nom}
Rref     ref_src vref 10k
Cref     vref    0    5p

* Bias emulation only. The current source gives way as VBP nears VSS, like
* the leakage source in the core, instead of pulling VBP below ground.
XMbias vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
Bbias  vbp 0 i = {iu} * (1 - exp(-max(v(vbp), 0) / 25m))

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
Xladder   vdd       0         vdiv      vlow      vfed      hys       bod_ladder
Xcmp     vdd 0 vdiv vref bod_ok vbp bod_cmp
Xload    pg_b bod_ok vdd 0 sg13g2_inv_1
Xhys     hys  pg_b   vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 abstol=1e-14 seed=1
.save v(vdd) v(bod_ok) v(vdiv) v(hys) v(vref)

.control
set num_threads=1

* 20 mV/ms
tran 20u 135m 0 20u uic
* edges of BOD_OK against VDD/2, counted from VDD = 0.3 V up
let n       = length(time)
let high    = v(bod_ok) gt 0.5 * v(vdd)
let step    = high[1, n - 1] - high[0, n - 2]
let supply  = v(vdd)[1, n - 1]
let rising  = (step gt 0.5) * (supply ge 0.3)
let falling = (step lt -0.5) * (supply ge 0.3)
let rise_edges = mean(rising) * (n - 1)
let fall_edges = mean(falling) * (n - 1)

* A missing edge reads as a trip of 0 V.
let trip_rise_v = vecmax(rising * supply)
let trip_fall_v = vecmax(falling * supply)
let hyst_mv = 1000 * (trip_rise_v - trip_fall_v)
let edges = rise_edges + fall_edges
set rise_fast = "$&trip_rise_v"
set fall_fast = "$&trip_fall_v"
set edges_fast = "$&edges"

* 10 mV/ms
alterparam rate = 10
reset
tran 20u 267m 0 20u uic
* edges of BOD_OK against VDD/2, counted from VDD = 0.3 V up
let n       = length(time)
let high    = v(bod_ok) gt 0.5 * v(vdd)
let step    = high[1, n - 1] - high[0, n - 2]
let supply  = v(vdd)[1, n - 1]
let rising  = (step gt 0.5) * (supply ge 0.3)
let falling = (step lt -0.5) * (supply ge 0.3)
let rise_edges = mean(rising) * (n - 1)
let fall_edges = mean(falling) * (n - 1)

* A missing edge reads as a trip of 0 V.
let trip_rise_v = vecmax(rising * supply)
let trip_fall_v = vecmax(falling * supply)
let hyst_mv = 1000 * (trip_rise_v - trip_fall_v)
let rate_shift_rise_mv = 1000 * (trip_rise_v - $rise_fast)
let rate_shift_fall_mv = 1000 * (trip_fall_v - $fall_fast)
let edges_slow = rise_edges + fall_edges

echo "trip_rise_fast_v = $rise_fast"
echo "trip_fall_fast_v = $fall_fast"
echo "trip_rise_slow_v = $&trip_rise_v"
echo "trip_fall_slow_v = $&trip_fall_v"
echo "rate_shift_rise_mv = $&rate_shift_rise_mv"
echo "rate_shift_fall_mv = $&rate_shift_fall_mv"
echo "edges_fast = $edges_fast"
echo "edges_slow = $&edges_slow"
.endc
.end

* bod_nobias : BOD_OK stays low on a supply ramp with VBP at VDD
* ---------------------------------------------------------------------------
* The core is starved here, so VBP sits at VDD and every copy of the unit
* PMOS is off. BOD_OK must read low over the whole ramp.

.param vtop     = 1.32
.param rate     = 20
.param vref_nom = 0.35
.param tramp    = {vtop / rate}

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
Vsupply supply 0 pwl(0 0 {tramp} {vtop} {tramp + 2m} {vtop} {2 * tramp + 2m} 0 {2 * tramp + 3m} 0)
Rsupply supply vdd 100
Cvdd    vdd    0   1p

Vref_src ref_src 0 {vref_nom}
Rref     ref_src vref 10k
Cref     vref    0    5p

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
Xladder   vdd       0         vdiv      vlow      vfed      hys       bod_ladder
Xcmp     vdd 0 vdiv vref bod_ok vdd bod_cmp
Xload    pg_b bod_ok vdd 0 sg13g2_inv_1
Xhys     hys  pg_b   vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 abstol=1e-14 seed=1
.csparam t_stop = {2 * tramp + 3m}
.save v(vdd) v(bod_ok)

.control
set num_threads=1
tran 20u $&t_stop 0 20u uic

* edges and level of BOD_OK from VDD = 0.3 V up
let n       = length(time)
let high    = v(bod_ok) gt 0.5 * v(vdd)
let step    = high[1, n - 1] - high[0, n - 2]
let supply  = v(vdd)[1, n - 1]
let rise_edges = mean((step gt 0.5) * (supply ge 0.3)) * (n - 1)
let ratio   = v(bod_ok) / max(v(vdd), 1e-3)
let nobias_ratio = vecmax(ratio * (v(vdd) ge 0.3))
let nobias_out_mv = 1000 * vecmax(v(bod_ok) * (v(vdd) ge 0.3))

echo "rise_edges = $&rise_edges"
echo "nobias_ratio = $&nobias_ratio"
echo "nobias_out_mv = $&nobias_out_mv"
.endc
.end

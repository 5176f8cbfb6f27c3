* bod_idle : static current of the brown-out detector at {vdd}
* ---------------------------------------------------------------------------

.param iu       = {vdd < 1.14 ? 0.2n : (vdd > 1.26 ? 250n : 5n)}
.param vref_nom = 0.35

* ---------------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------------
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply vdd 100
Cvdd    vdd    0   1p
Vladder vdd vdd_ladder 0
Vcmp    vdd vdd_cmp    0

Vref_src ref_src 0 {vref_nom}
Rref     ref_src vref 10k
Cref     vref    0    5p

XMbias vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
Bbias  vbp 0 i = {iu} * (1 - exp(-max(v(vbp), 0) / 25m))

* ---------------------------------------------------------------------------
* Detector and its load
* ---------------------------------------------------------------------------
Xladder   vdd_ladder 0        vdiv      vlow      vfed      hys       bod_ladder
Xcmp     vdd_cmp 0 vdiv vref bod_ok vbp bod_cmp
Xload    pg_b bod_ok vdd 0 sg13g2_inv_1
Xhys     hys  pg_b   vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 abstol=1e-14 seed=1
.save v(vdd) v(bod_ok) i(vladder) i(vcmp)

.control
set num_threads=1
tran 10u 20m 0 10u uic

* average over the last 5 ms, BOD_OK high
let settled = time ge 15m
let span = mean(settled)
let cmp_current_na = 1e9 * mean(i(vcmp) * settled) / span
let ladder_current_na = 1e9 * mean(i(vladder) * settled) / span
let bod_ok_v = v(bod_ok)[length(time) - 1]
echo "cmp_current_na = $&cmp_current_na"
echo "ladder_current_na = $&ladder_current_na"
echo "bod_ok_v = $&bod_ok_v"
.endc
.end

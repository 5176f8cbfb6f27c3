hairline-vref start-up alone: drawn start-up released on a running core
* ------------------------------------------------------------------------------
* startup_alone.spice : SU_ACTIVE of the drawn start-up on a running core
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
* The core and the buffer stay schematic here.
.include ../build/xschem/vref_core.spice
.include ../build/xschem/vref_buf.spice
.include ../spice/pg_logic.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vcore     vdd       vdd_core  0

* ---- DUT and loads -----------------------------------------------------------
* SU_ACTIVE drives the A input of the power-good gate.
xcore     vdd_core  0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       vdd       su_active pg        vdd       0         pg_logic

* ---- Operating point ---------------------------------------------------------
.include running_startup.spice

* ---- Options -----------------------------------------------------------------
* The default reltol is kept on purpose. With reltol=1e-4 the operating point
* fails at ss and 0 C, on the schematic start-up as well, and the transient
* fallback leaves the start-up active.

* ---- Control -----------------------------------------------------------------
* The fraction is printed only in the running state: the core carries
* current, VREFC is in its range and the buffer follows it. A solution in the
* zero-current state or an unsettled transient fallback leaves the row
* without its figure.
.control
set num_threads=1
op
let core_na = i(vcore) * 1e9
let vrefc_v = v(vrefc)
let follow_mv = abs(v(vref) - v(vrefc)) * 1e3
let su_active_frac = v(su_active) / v(vdd)
echo "core_na = $&core_na"
echo "vrefc_v = $&vrefc_v"
echo "follow_mv = $&follow_mv"
if core_na > 0.2 & vrefc_v > 0.25 & vrefc_v < 0.45 & follow_mv < 20
  echo "su_active_frac = $&su_active_frac"
else
  echo "core not running"
end
.endc
.end

hairline-vref core alone: operating point of vref_core with its loads
* ------------------------------------------------------------------------------
* core_alone.spice : VREFC and supply current of the core by itself
* ------------------------------------------------------------------------------

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vcore     vdd       vdd_core  0

* ---- DUT ---------------------------------------------------------------------
xcore     vdd_core  0         vrefc     vbp       kick      vref_core

* ---- Loads -------------------------------------------------------------------
* The buffer's input gate on VREFC, and on VBP the 24 mirror gates of the
* buffer, comparator and start-up, each held with source, drain and bulk at
* the supply.
xinput    vdd       vrefc     vdd       vdd       sg13_lv_pmos  w=28u  l=1.75u  ng=2
xmirrors  vdd       vbp       vdd       vdd       sg13_lv_pmos  w=24u  l=2u     ng=24

* ---- Operating point ---------------------------------------------------------
* The nodesets steer the solver away from the core's zero-current state.
.nodeset v(vrefc)=0.35 v(kick)={vdd-0.55} v(vbp)={vdd-0.28}
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
* VREFC is printed only when the branch carries current, so a solution in the
* zero-current state leaves the row without its figure.
.control
set num_threads=1
op
let core_na = i(vcore) * 1e9
let vrefc_v = v(vrefc)
echo "core_na = $&core_na"
if core_na > 1
  echo "vrefc_v = $&vrefc_v"
else
  echo "core in its zero-current state"
end
.endc
.end

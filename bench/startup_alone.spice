hairline-vref start-up alone: drawn start-up released on a running core
* ------------------------------------------------------------------------------
* startup_alone.spice : SU_ACTIVE of the drawn start-up on a running core
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
* The core and the buffer stay schematic here.
.include ../build/xschem/vref_core.spice
.include ../build/xschem/vref_buf.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vcore     vdd       vdd_core  0

* ---- DUT and loads -----------------------------------------------------------
* SU_ACTIVE drives the A input of the power-good gate.
xcore     vdd_core  0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      kick      su_active  vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       pg        su_active vdd       vdd       0         sg13g2_nor2b_1

* ---- Operating point ---------------------------------------------------------
* Nodesets of the running state, as a settled transient ends, so that the
* solver leaves the core's zero-current state and the flags' mid-rail points.
* The drawn start-up also needs the inner nodes of its series tail and load
* stacks near VDD, or gmin and source stepping fail and the transient
* fallback ends with the start-up still active.
.nodeset v(vrefc)=0.35                 v(vref)=0.35                  v(kick)={vdd-0.55}
.nodeset v(vbp)={vdd-0.28}             v(su_active)=0                v(pg)=0
.nodeset v(xstartup.run_b)=0           v(xstartup.run)={vdd}         v(xstartup.inject)=0
.nodeset v(xstartup.fed_n)={vdd}       v(xstartup.fed_b)=0           v(xstartup.fed)={vdd}
.nodeset v(xstartup.slew)=0            v(xstartup.set_n)={vdd}       v(xstartup.set_b)=0
.nodeset v(xstartup.settled)={vdd}     v(xstartup.far_flag)=0        v(xstartup.close)={vdd}
.nodeset v(xstartup.active_raw)=0      v(xstartup.active_b)={vdd}    v(xstartup.active_c)=0
.nodeset v(xstartup.active_d)={vdd}
.nodeset v(xstartup.tail1)={vdd-0.01}  v(xstartup.tail2)={vdd-0.02}  v(xstartup.tail3)={vdd-0.04}
.nodeset v(xstartup.load1)={vdd-0.01}  v(xstartup.load2)={vdd-0.02}  v(xstartup.load3)={vdd-0.04}
.nodeset v(xstartup.tail)=0.59         v(xstartup.near)=0.57         v(xstartup.mirror)=0.13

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

hairline-vref core alone: operating point of vref_core with its loads
* ------------------------------------------------------------------------------
* core_alone.spice : VREFC and supply current of the core by itself
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
* The buffer and the start-up stay schematic here, as the core's real loads:
* the buffer's input pair and the start-up's sense gates on VREFC, and every
* mirror gate on VBP.
.include ../build/xschem/vref_buf.spice
.include ../build/xschem/vref_startup.spice
.include ../spice/pg_logic.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vcore     vdd       vdd_core  0

* ---- DUT and loads -----------------------------------------------------------
xcore     vdd_core  0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       vdd       su_active pg        vdd       0         pg_logic

* ---- Operating point ---------------------------------------------------------
* The released start-up's nodesets, with the core's inner nodes; a point
* found only by the transient fallback, or with the core carrying no current,
* is refused by the measurement.
.include running_startup.spice
.nodeset v(xcore.leak)={vdd-0.35}      v(xcore.cell1)=0.07           v(xcore.cell2)=0.15
.nodeset v(xcore.cell3)=0.248

* ---- Options -----------------------------------------------------------------
* The drawn core extracts to about 8 500 single fingers; at ss and 0 C the
* Newton iteration needs more than the default 100 steps at the nodesets, or
* gmin and source stepping fail and the fallback lands off the running state.
.option itl1=1000

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata core_alone.txt i(vcore) v(vrefc)
.endc
.end

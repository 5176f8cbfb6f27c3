hairline-vref model fit: core output over temperature with its real loads
* ------------------------------------------------------------------------------
* core.spice : VREFC over temperature or supply, and supply AC
* ------------------------------------------------------------------------------

@INCLUDE@
.param vdd = @VDD@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         dc {vdd} ac 1
Rsupply   supply    vdd       10
Vcore     vdd       vdd_core  0

* ---- Core and its loads ------------------------------------------------------
xcore     vdd_core  0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       pg        su_active vdd       vdd       0         sg13g2_nor2b_1

* ---- Operating point ---------------------------------------------------------
.include @BENCH@/running_startup.spice
.nodeset v(xcore.leak)={vdd-0.29}      v(xcore.cell1)=0.07           v(xcore.cell2)=0.15
.nodeset v(xcore.cell3)=0.248
.option itl1=1000

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@ANALYSIS@
.endc
.end

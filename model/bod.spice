hairline-vref model fit: ladder and comparator trip with the reference from a source
* ------------------------------------------------------------------------------
* bod.spice : BOD_OK over a supply sweep or ramp, HYS held
* ------------------------------------------------------------------------------

@INCLUDE@
.param vdd = @VSTART@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         @SUPPLY@
Rsupply   supply    vdd       10

* ---- Reference ---------------------------------------------------------------
Vreference ref_src  0         @VREF@
Rreference ref_src  ref       10k

* ---- Ladder and comparator ---------------------------------------------------
@HYS@
xladder   vdd       0         vdiv      vlow      vfed      hys       bod_ladder
xcompare  vdd       0         vdiv      ref       bod_ok    vbp       bod_cmp
xpg       pg        su_active bod_ok    vdd       0         sg13g2_nor2b_1

* ---- Bias from the running core ----------------------------------------------
xcore     vdd       0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1

* ---- Operating point ---------------------------------------------------------
.include @BENCH@/running_startup.spice
.nodeset v(xcore.leak)={vdd-0.29}      v(xcore.cell1)=0.07           v(xcore.cell2)=0.15
.nodeset v(xcore.cell3)=0.248          v(bod_ok)=@BOD_OK@
.option itl1=1000
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18
.save v(vdd) v(bod_ok) v(vdiv) v(vrefc)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
@ANALYSIS@
wrdata @NAME@.txt v(vdd) v(bod_ok) v(vdiv) v(vrefc)
.endc
.end

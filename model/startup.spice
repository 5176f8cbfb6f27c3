hairline-vref model fit: start of the core, buffer and start-up after a supply ramp
* ------------------------------------------------------------------------------
* startup.spice : 10 us ramp to the corner's supply, VREF and SU_ACTIVE
* ------------------------------------------------------------------------------

@INCLUDE@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 10u {vdd})
Rsupply   supply    vdd       10

* ---- Core, buffer and start-up -------------------------------------------------
xcore     vdd       0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       pg        su_active vdd       vdd       0         sg13g2_nor2b_1

* ---- Options -----------------------------------------------------------------
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18
.save v(vref) v(su_active) v(vdd)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10u @TSTOP@ 0 20u
wrdata startup.txt v(vdd) v(vref) v(su_active)
.endc
.end

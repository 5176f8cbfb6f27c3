hairline-vref model fit: whole circuit over temperature on transistors
* ------------------------------------------------------------------------------
* top.spice : VREF over 0 to 70 C, as the tc bench
* ------------------------------------------------------------------------------

@INCLUDE@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Operating point ---------------------------------------------------------
.param vstart = {vdd}
.include @BENCH@/running_top.spice
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 70 @TSTEP@
wrdata top.txt v(vref) v(vdd) v(xdut.su_active)
.endc
.end

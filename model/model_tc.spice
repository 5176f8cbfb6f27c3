hairline-vref model: output over temperature, Verilog-A model
* ------------------------------------------------------------------------------
* model_tc.spice : VREF over 0 to 70 C with the fitted parameters
* ------------------------------------------------------------------------------

@INCLUDE@
.include @PARAMS@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10

* ---- Model and loads ---------------------------------------------------------
Ndut      vdd       0         vref      pg        hairline_vref_fit
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Control -----------------------------------------------------------------
.control
pre_osdi @OSDI@
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 70 @TSTEP@
wrdata model_tc.txt v(vref) v(vdd) v(pg)
.endc
.end

hairline-vref model: supply ripple on the output, Verilog-A model
* ------------------------------------------------------------------------------
* model_ripple.spice : @AMPLITUDE@ V sine at @FREQUENCY@ Hz on {vdd}
* ------------------------------------------------------------------------------

@INCLUDE@
.include @PARAMS@
.param vdd = @VDD@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         sin({vdd} @AMPLITUDE@ @FREQUENCY@)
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
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @NAME@.txt v(vdd) v(vref)
.endc
.end

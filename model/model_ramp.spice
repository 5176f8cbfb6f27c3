hairline-vref model: power-good on a slow supply ramp up and down
* ------------------------------------------------------------------------------
* model_ramp.spice : 0 to @VTOP@ V and back, Verilog-A model
* ------------------------------------------------------------------------------

@INCLUDE@
.include @PARAMS@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 @TTOP@ @VTOP@ @TSTOP@ 0)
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
wrdata @NAME@.txt v(vdd) v(vref) v(pg)
.endc
.end

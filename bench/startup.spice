hairline-vref startup: settling after a 10 us ramp to each supply
* ------------------------------------------------------------------------------
* startup.spice : time to 1 % of the final output, 40 ms run
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 10u {vdd})
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1

* ---- Options -----------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(vref)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10u 40m 0 20u
wrdata startup.txt v(vref)
.endc
.end

hairline-vref current: supply current of the settled circuit
* ------------------------------------------------------------------------------
* current.spice : supply current averaged over a settled window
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
.save i(vsupply)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10u 25m 0 20u
wrdata current.txt i(vsupply)
.endc
.end

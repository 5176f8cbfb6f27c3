hairline-vref tc: output over temperature, whole circuit
* ------------------------------------------------------------------------------
* tc.spice : box temperature coefficient over 0 to 70 C
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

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
.include running_top.spice
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp 0 70 2
wrdata tc.txt v(vref) v(vdd) v(xdut.su_active)
.endc
.end

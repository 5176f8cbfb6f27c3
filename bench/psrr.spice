hairline-vref psrr: supply rejection of the buffered output
* ------------------------------------------------------------------------------
* psrr.spice : output over supply, AC, whole circuit
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         dc {vdd} ac 1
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
op
wrdata psrr_op.txt v(vdd) v(xdut.su_active) i(vsupply)
ac dec 20 1 10meg
let gain_db = db(v(vref)/v(vdd))
wrdata psrr.txt gain_db
.endc
.end

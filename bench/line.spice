hairline-vref line: output over the supply range, whole circuit
* ------------------------------------------------------------------------------
* line.spice : line sensitivity over 1.08 to 1.32 V
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Supply ------------------------------------------------------------------
* Settled at each end of the range in turn. A DC sweep of the supply lands in
* states the circuit never runs in (VREF at 0.16 V at ss), so the two ends are
* held in one transient, each long after the start-up has released.
Vsupply   supply    0         pwl(0 0 10u 1.08 38m 1.08 39m 1.32)
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Options -----------------------------------------------------------------
* The default reltol of 1e-3 is kept: 1e-4 took 3.5 times as long for the
* same figures (F41).
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18
.save v(vdd) v(vref) v(xdut.su_active)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10u 50m 0 20u
wrdata line.txt v(vdd) v(vref) v(xdut.su_active)
.endc
.end

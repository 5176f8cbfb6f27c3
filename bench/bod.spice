hairline-vref bod: power-good trips on a slow supply ramp up and down
* ------------------------------------------------------------------------------
* bod.spice : 0 to 1.32 V and back to 0 V, 20 mV/ms
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Parameters --------------------------------------------------------------
* At 20 mV/ms (66 ms each way) the comparator's delay adds under a millivolt
* to BOD_OK's trips. At ss PG's rise also waits for the start-up's release,
* which lifts PG's rising trip by about 23 mV over BOD_OK's; the rate record
* runs the ramp slower as well.
.param    ramp_ms = 66
.csparam  tstop   = {2 * ramp_ms * 1e-3}

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 {ramp_ms * 1e-3} 1.32 {2 * ramp_ms * 1e-3} 0)
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Options -----------------------------------------------------------------
* Backward Euler with tight truncation and a charge tolerance that sees fF
* nodes: looser settings stall at switching edges in the kit's MOS model.
* The default reltol of 1e-3 is kept: 1e-4 took 3.5 times as long for the
* same figures (F41).
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18
.save v(vdd) v(vref) v(pg)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20u $&tstop 0 50u
wrdata bod.txt v(vdd) v(pg) v(vref)
.endc
.end

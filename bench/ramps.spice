hairline-vref ramps: power-good edges on supply ramps of every speed
* ------------------------------------------------------------------------------
* ramps.spice : 0 V to vfinal in ramp_ms, every PG rising edge
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Parameters --------------------------------------------------------------
.param    ramp_ms = 1
.param    vfinal  = 1.08
.csparam  tstop   = {ramp_ms * 1e-3 + 25e-3}
.csparam  tmax    = {min(20e-6, max(2e-6, ramp_ms * 1e-3 / 50))}

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 {ramp_ms * 1e-3} {vfinal})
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
tran 10u $&tstop 0 $&tmax
wrdata ramps.txt v(vdd) v(pg) v(vref)
.endc
.end

hairline-vref dips: supply dips below the range, settled before and after
* ------------------------------------------------------------------------------
* dips.spice : the output at every PG rise after a dip
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Parameters --------------------------------------------------------------
.param    vdip    = 0.3
.param    dip_ms  = 1
.param    dip_at  = 1e-3
.csparam  tstop   = {dip_at + dip_ms * 1e-3 + 30e-3}

* ---- Supply ------------------------------------------------------------------
* From the running state, 10 us edges into and out of the dip
Vsupply   supply    0         pwl(0 {vdd} {dip_at} {vdd} {dip_at + 10u} {vdip}
+                             {dip_at + dip_ms * 1e-3} {vdip} {dip_at + dip_ms * 1e-3 + 10u} {vdd})
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Operating point ---------------------------------------------------------
.param    vstart  = {vdd}
.include running_top.spice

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
tran 10u $&tstop 0 20u
wrdata dips.txt v(vdd) v(pg) v(vref)
.endc
.end

hairline-vref split: typical run with the supply current of every block
* ------------------------------------------------------------------------------
* split.spice : the top's wiring, one supply ammeter per block
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/pg_logic.spice

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 0 10u {vdd})
Rsupply   supply    vdd       10

* ---- Blocks ------------------------------------------------------------------
* The connections are those of spice/hairline_vref.spice, with each block fed
* through its own zero-volt ammeter.
Vcore     vdd       vdd_core     0
Vstartup  vdd       vdd_startup  0
Vbuffer   vdd       vdd_buffer   0
Vladder   vdd       vdd_ladder   0
Vcompare  vdd       vdd_compare  0
Vgate     vdd       vdd_gate     0
xcore     vdd_core     0  vrefc  vbp   kick                        vref_core
xstartup  vdd_startup  0  vbp    vrefc vref  kick  su_active       vref_startup
xbuffer   vdd_buffer   0  vrefc  vref  vbp                         vref_buf
xladder   vdd_ladder   0  vdiv   pg                                bod_ladder
xcompare  vdd_compare  0  vdiv   vref  bod_ok vbp                  bod_cmp
xpg       bod_ok  su_active pg     vdd_gate 0                       pg_logic

* ---- Loads -------------------------------------------------------------------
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

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
tran 10u 25m 0 20u
meas tran vref_v      avg v(vref)        from=20m to=25m
meas tran vrefc_v     avg v(vrefc)       from=20m to=25m
meas tran pg_v        avg v(pg)          from=24m to=25m
meas tran i_core      avg i(vcore)       from=20m to=25m
meas tran i_startup   avg i(vstartup)    from=20m to=25m
meas tran i_buffer    avg i(vbuffer)     from=20m to=25m
meas tran i_ladder    avg i(vladder)     from=20m to=25m
meas tran i_compare   avg i(vcompare)    from=20m to=25m
meas tran i_gate      avg i(vgate)       from=20m to=25m
meas tran i_total     avg i(vsupply)     from=20m to=25m
let core_na    = i_core * 1e9
let startup_na = i_startup * 1e9
let buffer_na  = i_buffer * 1e9
let ladder_na  = i_ladder * 1e9
let compare_na = i_compare * 1e9
let gate_na    = i_gate * 1e9
let total_na   = -i_total * 1e9
echo "vref_v = $&vref_v"
echo "vrefc_v = $&vrefc_v"
echo "pg_v = $&pg_v"
echo "core_na = $&core_na"
echo "startup_na = $&startup_na"
echo "buffer_na = $&buffer_na"
echo "comparator_na = $&compare_na"
echo "ladder_na = $&ladder_na"
echo "pg_gate_na = $&gate_na"
echo "total_na = $&total_na"
.endc
.end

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
* through its own zero-volt ammeter (one for the three comparators).
Vcore     vdd       vdd_core     0
Vstartup  vdd       vdd_startup  0
Vbuffer   vdd       vdd_buffer   0
Vladder   vdd       vdd_ladder   0
Vcompare  vdd       vdd_compare  0
Vgate     vdd       vdd_gate     0
xcore     vdd_core     0  vrefc  vbp    kick                                          vref_core
xstartup  vdd_startup  0  vbp    vrefc  vref   ref_ok  fed_ok  kick  su_active  pg     vref_startup
xbuffer   vdd_buffer   0  vrefc  vref   vbp                                           vref_buf
xladder   vdd_ladder   0  vdiv   vlow   vfed   pg                                     bod_ladder
xcompare  vdd_compare  0  vdiv   vref   bod_ok vbp                                    bod_cmp
xfed      vdd_compare  0  vfed   vref   fed_ok vbp                                    bod_cmp
xlive     vdd_compare  0  vref   vlow   ref_ok vbp                                    bod_cmp
xpg       bod_ok  su_active pg     vdd_gate 0                                         pg_logic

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
* The mean of 35 to 40 ms is the running state at every corner: the start-up
* releases by about 11 ms at ss and 0 C and its timer is charged by then.
.control
set num_threads=1
tran 10u 40m 0 20u
meas tran vref_v      avg v(vref)        from=35m to=40m
meas tran vrefc_v     avg v(vrefc)       from=35m to=40m
meas tran pg_v        avg v(pg)          from=39m to=40m
meas tran active_v    max v(su_active)   from=35m to=40m
meas tran i_core      avg i(vcore)       from=35m to=40m
meas tran i_startup   avg i(vstartup)    from=35m to=40m
meas tran i_buffer    avg i(vbuffer)     from=35m to=40m
meas tran i_ladder    avg i(vladder)     from=35m to=40m
meas tran i_compare   avg i(vcompare)    from=35m to=40m
meas tran i_gate      avg i(vgate)       from=35m to=40m
meas tran i_total     avg i(vsupply)     from=35m to=40m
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
* The start-up's comparator is biased at IU/4 in its tail and IU/4 in its
* load, and the buffer's tail is 12 units of IU, so the start-up's current
* over IU/2 = buffer/24 says how far it stays above its comparator's bias.
* It is printed only with SU_ACTIVE low over the whole window.
let su_bias_ratio = startup_na / (buffer_na / 24)
let active_frac = active_v / v(vdd)[length(v(vdd)) - 1]
echo "su_active_frac = $&active_frac"
if active_frac < 0.1
  echo "su_bias_ratio = $&su_bias_ratio"
else
  echo "start-up not released in the window"
end
.endc
.end

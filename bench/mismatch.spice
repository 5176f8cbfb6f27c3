hairline-vref mismatch: core and buffer operating point
* ------------------------------------------------------------------------------
* mismatch.spice : buffered output of one mismatch sample
* ------------------------------------------------------------------------------

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vbranch   vdd       vdd_core  0

* ---- DUT and loads -----------------------------------------------------------
xcore     vdd_core  0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1

* ---- Operating point ---------------------------------------------------------
.include running_blocks.spice
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let branch = i(vbranch)
wrdata mismatch.txt v(vref) branch
.endc
.end

hairline-vref stability: buffer loop into its load, bias from the core
* ------------------------------------------------------------------------------
* stability.spice : phase margin from the follower response
* ------------------------------------------------------------------------------

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
* The zero-volt probe between core and buffer carries the AC drive. The buffer
* closes its own loop, so the loop gain is T = H / (1 - H) of its response H.
xcore     vdd       0         vrefc     vbp       kick      vref_core
Vprobe    inp       vrefc     dc 0 ac 1
xbuffer   vdd       0         inp       vref      vbp       vref_buf
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1

* ---- Operating point ---------------------------------------------------------
.include running_blocks.spice
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 0.1 100meg
let response = v(vref) / v(inp)
let h_re = real(response)
let h_im = imag(response)
wrdata stability.txt h_re h_im
.endc
.end

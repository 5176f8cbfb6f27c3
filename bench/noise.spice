hairline-vref noise: output noise 0.1 to 10 Hz, whole circuit
* ------------------------------------------------------------------------------
* noise.spice : integrated output noise estimated from .noise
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
* The default sparse solver is kept, because KLU breaks .noise.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata noise_op.txt v(vdd) v(xdut.su_active) i(vsupply)
noise v(vref) vsupply dec 20 0.1 10
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end

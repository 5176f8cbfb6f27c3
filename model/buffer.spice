hairline-vref model fit: buffer offset with its input driven from a source
* ------------------------------------------------------------------------------
* buffer.spice : offset over 0 to 70 C, follower AC and tail current
* ------------------------------------------------------------------------------

@INCLUDE@

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10
Vbuffer   vdd       vdd_buf   0

* ---- Input -------------------------------------------------------------------
* The source follows the fitted core output over temperature, so the input
* pair sits where the core would hold it.
Bsource   source    0         v = @VREFC_OF_TEMPER@
Vstimulus stimulus  source    dc 0 ac 1
Rsource   stimulus  inp       7meg

* ---- Buffer, and the core and start-up for its bias ---------------------------
xbuffer   vdd_buf   0         inp       vref      vbp       vref_buf
xcore     vdd       0         vrefc     vbp       kick      vref_core
xstartup  vdd       0         vbp       vrefc     vref      vdd       vdd       kick      su_active 0         vref_startup
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpg       pg        su_active vdd       vdd       0         sg13g2_nor2b_1

* ---- Load capacitance --------------------------------------------------------
Vcap      cap       0         dc 0 ac 1
xcapref   cap       0         cap_cmim  w=57.7u   l=57.7u   m=1

* ---- Operating point ---------------------------------------------------------
.include @BENCH@/running_startup.spice
.nodeset v(xcore.leak)={vdd-0.29}      v(xcore.cell1)=0.07           v(xcore.cell2)=0.15
.nodeset v(xcore.cell3)=0.248          v(inp)=0.35
.option itl1=1000

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata buffer_op.txt v(vdd) v(su_active) i(vbuffer) v(inp) v(vref)
ac dec 20 10 10meg
let gain = mag(v(vref)/v(inp))
let cload = -imag(i(vcap))/(2*pi*real(frequency))
wrdata buffer_ac.txt gain cload
dc temp 0 70 @TSTEP@
wrdata buffer.txt v(vdd) v(su_active) v(inp) v(vref)
.endc
.end

hairline-vref release: start-up release margin over its own threshold
* ------------------------------------------------------------------------------
* release.spice : CLOSE threshold against the settled output
* ------------------------------------------------------------------------------

* ---- Parameters --------------------------------------------------------------
.param    ramp_ms = 9
.csparam  tstop   = {1e-3 + ramp_ms * 1e-3}

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         {vdd}
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
* The start-up reads VREF through Voffset, which ramps from well below the
* release threshold upwards (90 mV in ramp_ms, 10 mV/ms by default), so the
* first rise of CLOSE is the release with the re-arm units still parked. A
* transient, because the release is regenerative and a DC sweep stops at it.
xcore     vdd       0         vrefc     vbp       kick      vref_core
xbuffer   vdd       0         vrefc     vref      vbp       vref_buf
xstartup  vdd       0         vbp       vrefc     vref_seen vdd       vdd       kick      su_active 0         vref_startup
Voffset   vref_seen vref      pwl(0 -60m 1m -60m {1m + ramp_ms * 1e-3} 30m)
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1

* ---- Operating point ---------------------------------------------------------
* The sweep starts with CLOSE low, so the start-up is held active with
* every other flag asserted.
.include running_blocks.spice
.nodeset v(su_active)={vdd}
.nodeset v(xstartup.run_b)=0       v(xstartup.run)={vdd}       v(xstartup.inject)=0
.nodeset v(xstartup.slew)=0        v(xstartup.set_n)={vdd}     v(xstartup.set_b)=0
.nodeset v(xstartup.far_flag)={vdd}  v(xstartup.close)=0
.nodeset v(xstartup.active_raw)={vdd} v(xstartup.held)={vdd}    v(xstartup.held_b)=0
.nodeset v(xstartup.timer)=0       v(xstartup.hold)={vdd-0.002} v(xstartup.drop)=0
.nodeset v(xstartup.ref_hys)={vdd}
.nodeset v(xstartup.tail)=0.75     v(xstartup.near)=0.02         v(xstartup.mirror)=0.15
* The default reltol of 1e-3 is kept: 1e-4 took 3.5 times as long for the
* same figures (F41).
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10u $&tstop 0 10u
let offset = v(vref_seen) - v(vref)
wrdata release.txt offset v(vdd) v(xstartup.close)
.endc
.end

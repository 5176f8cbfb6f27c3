* ------------------------------------------------------------------------------
* running_top.spice : nodesets of the running state, whole circuit
* ------------------------------------------------------------------------------

* The core has a zero-current state, and the start-up's flags are levels that
* the solver can leave mid-rail, so every operating point starts from the
* state that a settled transient ends in. vstart is the supply at the first
* point solved, which a deck that sweeps the supply sets itself.

* ---- Core and buffer -----------------------------------------------------------
.nodeset v(xdut.vrefc)=0.355          v(vref)=0.352                   v(xdut.kick)={vstart-0.58}
.nodeset v(xdut.vbp)={vstart-0.29}       v(xdut.xcore.leak)={vstart-0.29}
.nodeset v(xdut.xcore.cell1)=0.07     v(xdut.xcore.cell2)=0.15        v(xdut.xcore.cell3)=0.248

* ---- Start-up, released ------------------------------------------------------------
.nodeset v(xdut.su_active)=0          v(pg)={vstart}
.nodeset v(xdut.xstartup.run_b)=0     v(xdut.xstartup.run)={vstart}      v(xdut.xstartup.inject)=0
.nodeset v(xdut.xstartup.slew)=0      v(xdut.xstartup.set_n)={vstart}    v(xdut.xstartup.set_b)=0
.nodeset v(xdut.xstartup.far_flag)=0   v(xdut.xstartup.close)={vstart}
.nodeset v(xdut.xstartup.active_raw)=0 v(xdut.xstartup.held)=0         v(xdut.xstartup.held_b)={vstart} v(xdut.xstartup.gate_s)=0 v(xdut.xstartup.held_c)={vstart}
.nodeset v(xdut.xstartup.timer)={vstart} v(xdut.xstartup.tim1)={vstart}  v(xdut.xstartup.tim2)={vstart}
.nodeset v(xdut.xstartup.tim3)={vstart}  v(xdut.xstartup.hold)={vstart-0.002} v(xdut.xstartup.drop)=0
.nodeset v(xdut.xstartup.ref_hys)={vstart}
.nodeset v(xdut.xstartup.tail)=0.55   v(xdut.xstartup.near)=0.5       v(xdut.xstartup.mirror)=0.15
.nodeset v(xdut.xstartup.wide)=0.5    v(xdut.xstartup.trigp)=0.2        v(xdut.xstartup.trign)=0

* ---- Brown-out comparator, supply good ------------------------------------------
.nodeset v(xdut.bod_ok)={vstart}      v(xdut.vdiv)={vstart*35/90}
.nodeset v(xdut.xcompare.tail)=0.75   v(xdut.xcompare.first)=0.05     v(xdut.xcompare.mirror)=0.15
.nodeset v(xdut.xcompare.hold)=0.02

* ---- Supply levels, both good ------------------------------------------------------
.nodeset v(xdut.fed_ok)={vstart}      v(xdut.vfed)={vstart*39/90}
.nodeset v(xdut.xfed.tail)=0.6        v(xdut.xfed.first)=0.05         v(xdut.xfed.mirror)=0.15
.nodeset v(xdut.xfed.hold)=0.02
.nodeset v(xdut.ref_ok)={vstart}      v(xdut.vlow)={vstart*20/90}
.nodeset v(xdut.xlive.tail)=0.5       v(xdut.xlive.first)=0.05        v(xdut.xlive.mirror)=0.15
.nodeset v(xdut.xlive.hold)=0.02

* ---- Iterations ------------------------------------------------------------------
* With the start-up's reset devices, the point at ss and 0 C needs more than
* the default 100 Newton steps from these nodesets, or gmin and source
* stepping fail and the benches refuse the transient fallback.
.option itl1=1000

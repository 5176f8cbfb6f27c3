* ------------------------------------------------------------------------------
* running_startup.spice : nodesets of the released start-up
* ------------------------------------------------------------------------------

* For decks that place xcore, xbuffer and xstartup themselves, as a settled
* transient ends, so that the solver leaves the core's zero-current state and
* the flags' mid-rail points. The drawn start-up also needs the inner nodes of
* its series tail and load stacks near VDD, or gmin and source stepping fail
* and the transient fallback ends with the start-up still active.
.nodeset v(vrefc)=0.35                 v(vref)=0.35                  v(kick)={vdd-0.6}
.nodeset v(vbp)={vdd-0.28}             v(su_active)=0                v(pg)=0
.nodeset v(xstartup.run_b)=0           v(xstartup.run)={vdd}         v(xstartup.inject)=0
.nodeset v(xstartup.slew)=0            v(xstartup.set_n)={vdd}       v(xstartup.set_b)=0
.nodeset v(xstartup.far_flag)=0        v(xstartup.close)={vdd}
.nodeset v(xstartup.active_raw)=0      v(xstartup.held)=0            v(xstartup.held_b)={vdd} v(xstartup.gate_s)=0 v(xstartup.held_c)={vdd}
.nodeset v(xstartup.timer)={vdd}       v(xstartup.tim1)={vdd}        v(xstartup.tim2)={vdd}
.nodeset v(xstartup.tim3)={vdd}        v(xstartup.hold)={vdd-0.002}   v(xstartup.drop)=0
.nodeset v(xstartup.tail1)={vdd-0.01}  v(xstartup.tail2)={vdd-0.02}  v(xstartup.tail3)={vdd-0.04}
.nodeset v(xstartup.load1)={vdd-0.01}  v(xstartup.load2)={vdd-0.02}  v(xstartup.load3)={vdd-0.04}
.nodeset v(xstartup.tail)=0.55         v(xstartup.near)=0.55         v(xstartup.mirror)=0.13
.nodeset v(xstartup.wide)=0.55         v(xstartup.trigp)=0.2         v(xstartup.trign)=0

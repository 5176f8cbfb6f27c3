* ------------------------------------------------------------------------------
* running_blocks.spice : nodesets of the running core and buffer
* ------------------------------------------------------------------------------

* For decks that place xcore and xbuffer themselves: the core has a
* zero-current state that gmin and source stepping can land in.
.nodeset v(vrefc)=0.355          v(vref)=0.352             v(kick)={vdd-0.58}
.nodeset v(vbp)={vdd-0.29}       v(xcore.leak)={vdd-0.29}
.nodeset v(xcore.cell1)=0.07     v(xcore.cell2)=0.15       v(xcore.cell3)=0.248

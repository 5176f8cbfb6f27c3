* ------------------------------------------------------------------------------
* hairline_vref.spice : top level of the nanowatt reference IP
* ------------------------------------------------------------------------------

.subckt hairline_vref VDD VSS VREF PG

* ---- Reference chain ----------------------------------------------------------
xcore      VDD VSS VREFC VBP KICK                     vref_core
xstartup   VDD VSS VBP VREFC VREF KICK SU_ACTIVE      vref_startup
xbuffer    VDD VSS VREFC VREF VBP                     vref_buf

* ---- Brown-out detector -------------------------------------------------------
xladder    VDD VSS VDIV PG                            bod_ladder
xcompare   VDD VSS VDIV VREF BOD_OK VBP               bod_cmp

* ---- Power-good gate ----------------------------------------------------------
* PG = BOD_OK and not SU_ACTIVE in one cell, and PG also drives the ladder's
* hysteresis switch.
xpg        PG SU_ACTIVE BOD_OK VDD VSS                sg13g2_nor2b_1

.ends hairline_vref

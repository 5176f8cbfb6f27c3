* ------------------------------------------------------------------------------
* hairline_vref.spice : top level of the nanowatt reference IP
* ------------------------------------------------------------------------------

.include pg_logic.spice

.subckt hairline_vref VDD VSS VREF PG

* ---- Reference chain ----------------------------------------------------------
xcore      VDD VSS VREFC VBP KICK                     vref_core
xstartup   VDD VSS VBP VREFC VREF KICK SU_ACTIVE      vref_startup
xbuffer    VDD VSS VREFC VREF VBP                     vref_buf

* ---- Brown-out detector -------------------------------------------------------
xladder    VDD VSS VDIV PG                            bod_ladder
xcompare   VDD VSS VDIV VREF BOD_OK VBP               bod_cmp

* ---- Power-good logic --------------------------------------------------------
* PG = BOD_OK and not SU_ACTIVE, in the standard cells that the logic flow
* placed and routed (spice/pg_logic.spice, written from its netlist). PG also
* drives the ladder's hysteresis switch.
xpg        BOD_OK SU_ACTIVE PG VDD VSS                pg_logic

.ends hairline_vref

* ------------------------------------------------------------------------------
* hairline_vref.spice : top level of the nanowatt reference IP
* ------------------------------------------------------------------------------

.include pg_logic.spice

.subckt hairline_vref VDD VSS VREF PG

* ---- Reference chain ----------------------------------------------------------
xcore      VDD VSS VREFC VBP KICK                                   vref_core
xstartup   VDD VSS VBP VREFC VREF REF_OK FED_OK KICK SU_ACTIVE PG   vref_startup
xbuffer    VDD VSS VREFC VREF VBP                                   vref_buf

* ---- Brown-out detector and supply levels ------------------------------------
* One ladder gives the brown-out tap VDIV and two levels for the start-up:
* FED_OK (VDD above VREF/k_fed, the core has headroom) and REF_OK (VREF
* above a fifth of VDD, the core is not dead).
xladder    VDD VSS VDIV VLOW VFED PG                                bod_ladder
xcompare   VDD VSS VDIV VREF BOD_OK VBP                             bod_cmp
xfed       VDD VSS VFED VREF FED_OK VBP                             bod_cmp
xlive      VDD VSS VREF VLOW REF_OK VBP                             bod_cmp

* ---- Power-good logic --------------------------------------------------------
* PG = BOD_OK and not SU_ACTIVE, in the standard cells that the logic flow
* placed and routed (spice/pg_logic.spice, written from its netlist). PG also
* drives the ladder's hysteresis switch. The start-up's supply-drop clamp
* pulls PG low directly when VDD falls fast.
xpg        BOD_OK SU_ACTIVE PG VDD VSS                              pg_logic

.ends hairline_vref

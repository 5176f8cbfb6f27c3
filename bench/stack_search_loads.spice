* ------------------------------------------------------------------------------
* stack_search_loads.spice : gate loads on VREFC for the stack search
* ------------------------------------------------------------------------------

* The start-up devices are copied from vref_startup as committed when the search
* was set up, so that a start-up change does not move a recorded search.
* ACTIVE_RAW is low once the core runs: the re-arm switch joins WIDE to NEAR and
* the replica switch is off with its source near VREFC.

.subckt vrefc_loads VDD VSS VREFC VREF VBP

* ---- Buffer ---------------------------------------------------------------------
xbuffer     VDD         VSS         VREFC       VREF        VBP      vref_buf

* ---- Start-up comparator -----------------------------------------------------------
XMTAIL1     TAIL1       VBP         VDD         VDD      sg13_lv_pmos w=1u   l=2u    ng=1 m=1
XMTAIL2     TAIL2       VBP         TAIL1       VDD      sg13_lv_pmos w=1u   l=2u    ng=1 m=1
XMTAIL3     TAIL3       VBP         TAIL2       VDD      sg13_lv_pmos w=1u   l=2u    ng=1 m=1
XMTAIL4     TAIL        VBP         TAIL3       VDD      sg13_lv_pmos w=1u   l=2u    ng=1 m=1
XMPAIRV     MIRROR      VREF        TAIL        VDD      sg13_lv_pmos w=1u   l=1u    ng=1 m=7
XMPAIRC     NEAR        VREFC       TAIL        VDD      sg13_lv_pmos w=1u   l=1u    ng=1 m=9
XMWIDE      WIDE        VREFC       TAIL        VDD      sg13_lv_pmos w=1u   l=1u    ng=1 m=9
XMWIDESW    NEAR        ACTIVE_RAW  WIDE        VDD      sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMWIDEDUMP  WIDE        ACTIVE_RAW  VSS         VSS      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMIRROR1   MIRROR      MIRROR      VSS         VSS      sg13_lv_nmos w=0.5u l=8u    ng=1 m=1
XMMIRROR2   NEAR        MIRROR      VSS         VSS      sg13_lv_nmos w=0.5u l=8u    ng=1 m=1

* ---- Run detector and replica switch ----------------------------------------------
XMRUNUP     RUN_B       VDD         VDD         VDD      sg13_lv_pmos w=4u   l=0.13u ng=2 m=1
XMRUNDN     RUN_B       VREFC       VSS         VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMREPSW     VREFC       ACTIVE_RAW  REPLICA_TOP VSS      sg13_lv_nmos w=0.3u l=3u    ng=1 m=1

* ---- Running state ------------------------------------------------------------------
Vactive     ACTIVE_RAW  VSS         0
Ereplica    REPLICA_TOP VSS         VREFC       VSS      1

.ends vrefc_loads

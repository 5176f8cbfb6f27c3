hairline-vref core_bowl: causes of the core's temperature bowl
* ------------------------------------------------------------------------------
* core_bowl.spice : bowl of VREFC with its causes taken out
* ------------------------------------------------------------------------------

* The make target core-bowl puts the corner's model library, vdd and the
* netlists of vref_core, vref_buf and the VREFC loads in front of this deck.
* The old core is typed in as it stood when the bowl was found (F20), so that
* its causes can be removed one by one. The core as netlisted now runs beside it.

* ---- Old core, leaker and stack --------------------------------------------------
.subckt old_leaker VDD DRAIN GATE
XMLEAK    DRAIN     GATE      VDD       VDD       sg13_lv_pmos w=640u   l=0.13u  ng=256
.ends

.subckt old_stack TOP VSS CELL2
XMCELL5   TOP       TOP       CELL4     VSS       sg13_lv_nmos w=187.2u l=0.16u  ng=1248
XMCELL4   CELL4     CELL4     CELL3     VSS       sg13_lv_nmos w=187.2u l=0.16u  ng=1248
XMCELL3   CELL3     CELL3     CELL2     VSS       sg13_lv_nmos w=187.2u l=0.16u  ng=1248
XMCELL2   CELL2     CELL2     CELL1     VSS       sg13_lv_nmos w=187.2u l=0.16u  ng=1248
XMCELL1   CELL1     CELL1     VSS       VSS       sg13_lv_nmos w=187.2u l=0.16u  ng=1248
.ends

.subckt old_bias VDD VSS VBP KICK VREFC TAP
XMBIAS    VBP       VBP       VDD       VDD       sg13_lv_pmos w=1u     l=2u     ng=1
XMSHIFT   KICK      KICK      VBP       VDD       sg13_lv_pmos w=4u     l=1u     ng=1
XMNCAS    KICK      VREFC     MID       VSS       sg13_lv_nmos w=1u     l=1u     ng=1
XMMIRROR  MID       TAP       VSS       VSS       sg13_lv_nmos w=2u     l=4u     ng=1
.ends

* ---- Supply ------------------------------------------------------------------
Vsupply   vdd       0         {vdd}

* ---- A: old core with its VREFC loads --------------------------------------------
* The leaker's gate has its own source so that its gate current can be read.
Vgate_a   vdd       gate_a    0
Vdrain_a  drain_a   leak_a    0
xleak_a   vdd       drain_a   gate_a    old_leaker
xcas_a    vrefc_a   kick_a    leak_a    vdd       sg13_lv_pmos w=20u l=2u ng=4
xstack_a  vrefc_a   0         tap_a     old_stack
xbias_a   vdd       0         vbp_a     kick_a    vrefc_a   tap_a     old_bias
xloads_a  vdd       0         vrefc_a   vref_a    vbp_a     vrefc_loads

* ---- B: old core without loads ---------------------------------------------------
xleak_b   vdd       leak_b    vdd       old_leaker
xcas_b    vrefc_b   kick_b    leak_b    vdd       sg13_lv_pmos w=20u l=2u ng=4
xstack_b  vrefc_b   0         tap_b     old_stack
xbias_b   vdd       0         vbp_b     kick_b    vrefc_b   tap_b     old_bias

* ---- C: leaker held at 0.3 V, current copied into the stack ------------------------
Vheld_c   vdd       held_c    0.3
Vmeter_c  held_c    leak_c    0
xleak_c   vdd       leak_c    vdd       old_leaker
Fcopy_c   vrefc_c   0         Vmeter_c  1
xstack_c  vrefc_c   0         tap_c     old_stack

* ---- D: as C, every cell in saturation (drain 0.4 V above its gate) ----------------
Vheld_d   vdd       held_d    0.3
Vmeter_d  held_d    leak_d    0
xleak_d   vdd       leak_d    vdd       old_leaker
Fcell1_d  drain1_d  0         Vmeter_d  1
Bgate1_d  gate1_d   0         v=v(drain1_d)-0.4
xcell1_d  drain1_d  gate1_d   0         0         sg13_lv_nmos w=187.2u l=0.16u ng=1248
Fcell2_d  drain2_d  0         Vmeter_d  1
Bgate2_d  gate2_d   0         v=v(drain2_d)-0.4
xcell2_d  drain2_d  gate2_d   gate1_d   0         sg13_lv_nmos w=187.2u l=0.16u ng=1248
Fcell3_d  drain3_d  0         Vmeter_d  1
Bgate3_d  gate3_d   0         v=v(drain3_d)-0.4
xcell3_d  drain3_d  gate3_d   gate2_d   0         sg13_lv_nmos w=187.2u l=0.16u ng=1248
Fcell4_d  drain4_d  0         Vmeter_d  1
Bgate4_d  gate4_d   0         v=v(drain4_d)-0.4
xcell4_d  drain4_d  gate4_d   gate3_d   0         sg13_lv_nmos w=187.2u l=0.16u ng=1248
Fcell5_d  drain5_d  0         Vmeter_d  1
Bgate5_d  gate5_d   0         v=v(drain5_d)-0.4
xcell5_d  drain5_d  gate5_d   gate4_d   0         sg13_lv_nmos w=187.2u l=0.16u ng=1248

* ---- N: core as netlisted, with its loads ------------------------------------------
* IU is read from a unit mirror of VBP with its drain held at 0.6 V.
Vcore_n   vdd       vdd_n     0
xcore_n   vdd_n     0         vrefc_n   vbp_n     kick_n    vref_core
xloads_n  vdd       0         vrefc_n   vref_n    vbp_n     vrefc_loads
xunit_n   unit_n    vbp_n     vdd       vdd       sg13_lv_pmos w=1u l=2u ng=1
Vunit_n   unit_n    0         0.6

* ---- Operating point ---------------------------------------------------------
.nodeset v(vrefc_a)=0.4 v(vrefc_b)=0.4 v(vrefc_c)=0.4 v(vrefc_n)=0.36
+ v(kick_a)={vdd-0.55} v(kick_b)={vdd-0.55} v(kick_n)={vdd-0.55}
+ v(vbp_a)={vdd-0.28} v(vbp_b)={vdd-0.28} v(vbp_n)={vdd-0.28}
+ v(xcore_n.cell1)=0.07 v(xcore_n.cell2)=0.145 v(xcore_n.cell3)=0.24 v(xcore_n.leak)={vdd-0.3}
+ v(drain1_d)=0.47 v(drain2_d)=0.54 v(drain3_d)=0.61 v(drain4_d)=0.68 v(drain5_d)=0.75
.option reltol=1e-4

* ---- Control -----------------------------------------------------------------
* Each bowl line gives VREFC at 0, 35 and 70 C, the bowl (35 C against the mean
* of the ends, negative for a bowl) and the box TC. The core line gives the
* netlisted core's supply current and IU at 0 and 70 C, and the op line its
* figures at the corner's own temperature.
.control
set num_threads=1
op
let core_na = 1e9 * i(vcore_n)
let iu_na = 1e9 * i(vunit_n)
echo "core N at the corner: vrefc $&v(vrefc_n) vref $&v(vref_n) V, supply $&core_na nA, IU $&iu_na nA"
dc temp 0 70 5
let vsd_a = v(vdd) - v(leak_a)
let share_a = 100 * i(vgate_a) / i(vdrain_a)
foreach name vrefc_a vrefc_b vrefc_c gate5_d vrefc_n
  let curve = v($name)
  let cold = curve[0]
  let middle = curve[7]
  let hot = curve[14]
  let bowl = 1e3 * (middle - 0.5 * (cold + hot))
  let tc = (vecmax(curve) - vecmin(curve)) / mean(curve) / 70e-6
  echo "bowl $name $&cold $&middle $&hot $&bowl $&tc"
end
let cold = vsd_a[0]
let hot = vsd_a[14]
let share_cold = share_a[0]
let share_hot = share_a[14]
echo "leaker A at 0 and 70 C: vsd $&cold $&hot V, gate share $&share_cold $&share_hot %"
let core_na = 1e9 * i(vcore_n)
let iu_na = 1e9 * i(vunit_n)
let core_cold = core_na[0]
let core_hot = core_na[14]
let iu_cold = iu_na[0]
let iu_hot = iu_na[14]
echo "core N at 0 and 70 C: supply $&core_cold $&core_hot nA, IU $&iu_cold $&iu_hot nA"
.endc
.end

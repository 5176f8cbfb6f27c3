.. ----------------------------------------------------------------------------
.. architecture.rst : blocks, ports and budgets of hairline-vref
.. ----------------------------------------------------------------------------

hairline-vref architecture
==========================

1. Design
---------

hairline-vref is a nanowatt voltage reference for the always-on domain of an
IHP SG13G2 accelerator. It delivers a buffered output near 0.35 V and a
power-good flag, draws under 400 nA at 1.2 V, and works from 1.08 to 1.32 V
and 0 to 70 °C on sg13_lv devices only. The output drives a 5 pF cap_cmim load,
which stands for its consumers and decoupling in every bench and is not part of
the IP's area.

The core is a leakage-biased two-transistor reference. A PMOS leaker (MLEAK)
with zero gate-source voltage feeds, through a cascode PMOS (MCAS), a stack of
four diode-connected NMOS cells (MCELL1 to MCELL4) that all carry the one
leakage current. Each cell obeys the subthreshold balance::

    VGS_k = VTN_k(VSB_k) - (nN/nP)·|VTP| + nN·UT·ln( (µP·(W/L)P) / (µN·(W/L)N) )

and VREFC is the sum of the four VGS_k. Each term has the form A_k + b_k·T, so
the stack has zero TC when the slopes cancel, and its output is then the sum of
the cells' extrapolated threshold differences A_k, whatever the split of the
logarithm terms between the cells. A threshold-free PTAT term cannot move that
zero-TC output, so none is used.

The kit's corners scale the long-channel, length and width terms of each
threshold separately, so a cell's corner shift depends on its finger width and
length. The stack was chosen by a recorded search of leaker and cell sizes at
tt, ss and ff, each at both ends of 0 to 70 °C, with the real cascode, bias
branch and gate loads on VREFC (make stack-search, doc/error_budget.rst,
section 6). The leaker is 16 units of 162 fingers of 0.5 µm by 0.13 µm. The
two lower cells are 12 units each of 185 fingers of 0.2 µm by 0.16 µm, which
move up at ss, and the two upper cells 12 units each of 56 fingers of 0.3 µm
by 0.2 µm, which move down. VREF is 0.3436, 0.3574 and 0.3538 V at tt, ss and
ff, a spread of 1.04, so one ladder ratio serves every corner.

The cascode holds the leaker's source-drain voltage near 0.29 V with its drain
tracking VDD, so VDD reaches the stack only through the leaker's output
conductance, reduced by the cascode. The bias branch sets the cascode gate and
the bias of every other block: MMIRROR (gate on the second cell node) sinks the
unit current IU from a diode-connected unit PMOS MBIAS (gate VBP) through a
second PMOS diode MSHIFT, whose gate is KICK, the cascode gate. A 1.35 pF
cap_cmim (CFILTER) on VREFC holds the supply rejection at 100 Hz at ss, where
the stack's resistance is about 600 MΩ.

The block diagram below shows the signal flow. Supplies (VDD, VSS) reach every
block.

::

    VDD (to every block)
                         KICK              VREFC               VREF
      vref_startup ─────────▶ vref_core ───────▶ vref_buf ──────┬──────▶ bod_cmp (INN)
        ▲   ▲   │                 │ VBP             ▲           │            ▲ (INP)
        │   │   │                 └─────────────────┴─ bias ────┼──── bod_cmp│
        │   │   │ SU_ACTIVE                                    5 pF         VDIV
        │   │   ▼                                            cap_cmim    bod_ladder ◀── HYS = PG
        │   │ pg_logic ◀── BOD_OK ── bod_cmp (OUT)
        │   │   └────▶ PG
        │   └── VREFC (sense)
        └────── VREF (sense)

2. Ports
--------

The top cell hairline_vref has four ports.

====== ========= ===========================================================
Port   Direction Description
====== ========= ===========================================================
VDD    supply    1.08 to 1.32 V
VSS    supply    ground, the only substrate tie
VREF   output    buffered reference, 0.343 V typical, into 5 pF cap_cmim
PG     output    power-good, high when VDD is above the trip and the
                 reference is valid, low (under half of VDD) from 0.3 V of
                 VDD up to the trip
====== ========= ===========================================================

3. Blocks
---------

Each leaf is one xschem schematic, netlisted to SPICE by the build. The top is
hand-written SPICE. The table lists every leaf with its ports in netlist order.

============= ========================================= ==========================================
Leaf          Ports                                     Function
============= ========================================= ==========================================
vref_core     VDD VSS VREFC VBP KICK                    five-cell leakage core, cascode, bias
                                                        branch (VBP unit PMOS gate, KICK cascode
                                                        gate)
vref_startup  VDD VSS VBP VREFC VREF REF_OK FED_OK       kicks the core, holds SU_ACTIVE high until
              KICK SU_ACTIVE PG                         five levels have held for a blanking time
                                                        that scales with the bias, pulls PG low
                                                        on a fast supply drop
vref_buf      VDD VSS INP OUT VBP                       five-transistor OTA, PMOS input pair,
                                                        OUT tied to the inverting input
bod_ladder    VDD VSS VDIV VLOW VFED HYS                93 identical rhigh units, VDIV at 35,
                                                        VLOW at 20, VFED at 42, HYS high shorts
                                                        3 units above VDIV
bod_cmp       VDD VSS INP INN OUT VBP                   PMOS-input comparator, full-swing OUT,
                                                        weak pull-down when unbiased; three
                                                        instances (BOD_OK, FED_OK, REF_OK)
pg_logic      BOD_OK SU_ACTIVE PG VDD VSS               PG = BOD_OK and not SU_ACTIVE, PG also
                                                        drives HYS; rtl/pg_logic.sv through the
                                                        stock flow, spice/pg_logic.spice from its
                                                        netlist (one sg13g2_nor2b_2)
============= ========================================= ==========================================

At tt and ff, PG high means that VREF is within 13 mV (the hysteresis referred
to VREF) of its final value at every instant while PG is high, through supply
dips of any depth and length and through power-offs. At ss, after a dip to
0.3 V or below or a brief power-off, VREF can be up to 43 mV off while PG is
high (row vref_error_pg_high_ss, pending). The comparators read VREF against
fractions of VDD, and the start-up reads VREF against VREFC, so none of them
can see a reference that a supply event has moved together with its core. The
start-up therefore releases only after its levels have held without a break
for a blanking time that follows the core's own recovery, and a supply that
falls faster than it can track pulls PG low at once.

The three comparators share the ladder. BOD_OK (VDIV against VREF) is the
brown-out flag. FED_OK (VFED, 42 units from VSS, against VREF) says that VDD
is above VREF/k_fed, 0.76 to 0.79 V rising and 0.79 to 0.82 V falling over the
corners, where the core's cascode has its 0.4 V of VDD - VREFC, yet below
the falling trip. REF_OK (VREF against VLOW, 20 units from VSS) says that the
core is not dead: VREF is above 0.23 to 0.29 V over the supply range. With
BOD_OK, PG high implies k_low·VDD < VREF < k·VDD, from 0.23 to 0.29 V up to
0.42 to 0.51 V. This finds a dead core (0.050 V at fs) and is no window on
VREF's accuracy, which has no absolute reference in the IP to be checked
against.

Three of the start-up's levels (RUN, FED_OK and REF_OK) go into one NAND3
(ACTIVE_RAW, high while any of them fails), which clears the timer. The
other two, CLOSE and SETTLED, gate the release after the timer without
clearing it (a NOR of the timer's flag, CLOSE_B and SET_B), so that on a slow
ramp the buffer's catching up and the core's last approach near the trip
run alongside the blanking time instead of before it (F52). Every level is
a level, so no state survives a supply event except the charge of the timer,
which any of the three clears. Apart
from the kick, nothing in the start-up draws DC current from VREFC: only
gates and one sense capacitor touch it.

* RUN: VREFC above about 0.125 to 0.141 V, read by a leakage-biased
  inverter, so the core is running. RUN_B is also tied to VDD by a 37 fF
  cap_cmim so that it follows a fast ramp. While RUN is low, INJECT ties
  KICK (the cascode gate) to VREFC and the core is kicked. The kick ends by
  itself once VREFC rises.
* FED_OK and REF_OK, from the comparators above.
* CLOSE: VREF within the release window below VREFC, read by a PMOS-input
  comparator biased at IU/4. The pair is 5 units on VREF (the mirror's diode
  side) against 8 on VREFC (the output side), each unit 2 µm by 2 µm, so the
  output side must win to assert CLOSE. Its PMOS sit in their own n-well on
  their common source TAIL, so that a supply step reaches VREFC through no
  gate-to-well capacitance. A comparator with almost no bias can still read
  close (F40, W2), so until RUN a 0.15 µm by 0.13 µm PMOS (MFARSET) holds
  FAR_FLAG at VDD, and two NMOS of the same size tie NEAR to MIRROR
  (MNEARRST) and MIRROR to VSS (MMIRRST). The mirror devices are 0.5 µm by
  50 µm, so that their VGS stays above 4 UT at ff and 70 °C. The comparator
  releases 13 to 17 mV below VREFC. Once the timer has released, nine more
  units join the VREFC side, and CLOSE falls again only when VREF is about
  40 mV below VREFC, so that supply steps inside the range leave PG high.
* SETTLED: VREFC has stopped rising. A 0.5 pF cap_cmim (CSENSE) hangs from
  VREFC onto the sense node SLEW, which a long diode-connected NMOS holds at
  VSS. While VREFC rises, about a third of its charging current flows through
  the diode, and an equal NMOS mirrors it onto the flag node against a
  reference leaker of two fingers of the core leaker's kind, so the threshold
  scales with the core's own leakage at every corner. An NMOS clamp holds
  SLEW near VSS while VREFC falls. Once settled, SLEW sits at VSS with no
  current and CSENSE has no effect on VREFC.

The timer is a 1.35 pF cap_cmim (CTIMER) on node TIMER, charged by a stack
of four unit PMOS on VBP (IU/4) and cleared by an NMOS on ACTIVE_RAW. TIMER
passes a Schmitt trigger, the NOR with CLOSE_B and SET_B and three
inverters (the last 1 µm wide, since CLOSE and SETTLED arrive slowly) to
SU_ACTIVE, so SU_ACTIVE falls once, after the three levels have held for

    T_blank = C_TIMER · V_sw / (IU/4)

with V_sw the trigger's rising threshold, about 0.6 of VDD: about 2.4 ms at ss
and 0 °C, 0.46 ms at tt and 64 µs at ff and 70 °C, twice the core's own
recovery. At ss the release waits for SETTLED, VREFC's last approach, long
after T_blank (datasheet section 5 gives PG's rise after a 10 µs ramp at each
corner). The blanking time follows IU, as the core's recovery after a deep dip
follows its own leakage (an overshoot of VREFC by the charge that a dip leaves
on the leaker's drain, about 1 ms to fall under 13 mV at ss). BOD_OK does not
clear the timer, so a slow ramp through the rising trip is not delayed. Once
TIMER reaches VDD the stack has no VSD and carries no current. After a deep
dip at ss the drawn core's VREFC overshoots by up to 100 mV, which also lifts
IU and so shortens the blanking time, and VREF can still be high at the
release (F51); those events stay open.

The supply-drop clamp holds the supply's last level on node HOLD (a 0.15 pF
cap_cmim charged through a diode-connected PMOS of 10 µm by 1 µm, which keeps
HOLD within 16 to 57 mV of VDD soon after a ramp). A long PMOS (MDROP, 0.15 µm
by 2 µm, source HOLD, gate VDD) drives node DROP against an NMOS mirrored
from the CLOSE comparator's diode (about IU/8), and both PMOS sit in an
n-well on HOLD, so that HOLD cannot discharge through a junction into a
fallen VDD. When VDD falls faster than HOLD can follow through IU/8 (about
1 V/ms at ss and 50 V/ms at ff) and by more than about one PMOS threshold,
DROP rises to HOLD's level, whatever VDD has fallen to. DROP clears the
timer and pulls PG to VSS through a 1 µm NMOS (MPGCLAMP), within a fraction
of a µs, before the 6·IU of the buffer's output NMOS has pulled the 5 pF
load 13 mV down. HOLD empties through IU/8 (under 0.5 V within 0.35 ms at ff
and 70 °C, 3.6 ms at tt), so through a long dip PG is held low by BOD_OK
and the timer by the levels, not by the clamp. Slow falls (the bod ramp at 20 mV/ms) are tracked, and
steps from 1.32 to 1.08 V stay below the threshold. Steps from the supply to
30 mV over the falling trip leave PG high, so the core must hold VREF
through them itself: vref_core ties KICK and VBP to VDD by 0.3 pF and 1 pF
cap_cmim, so that the cascode and every mirror keep their gate-source
voltage through the step.

4. Budgets
----------

The current budget below is at 1.2 V, 27 °C, typical, against the 400 nA row.
Every bias is a copy of the unit PMOS MBIAS (w 1 µm, l 2 µm) at IU, 8.5 nA at
tt, 1.44 nA at ss and 0 °C and 65.1 nA at ff and 70 °C (doc/error_budget.rst,
section 4). The measured column is from the split bench at tt, a 40 ms
transient of the whole circuit with one ammeter per block, averaged over 35
to 40 ms (make split-record, doc/datasheet.rst, section 6).

============= ============ ============= ==========================================
Block         Budget (nA)  Measured (nA) Basis
============= ============ ============= ==========================================
vref_core     40           37.7          leakage branch plus bias branch IU
vref_startup  6            4.5           comparator tail IU/4 and load IU/4 once
                                         released; at most 1.6 times IU/2 at
                                         every corner (row
                                         startup_running_current)
vref_buf      111          102           tail of 12 units
bod_cmp       120          105           three instances, each a tail of 4 units
                                         and an output stage of 4
bod_ladder    61           61.4          93 units of 215 kΩ
pg_logic      1            0.25          leakage
Total         339          311           22 % below the row
============= ============ ============= ==========================================

The output error budget below is in millivolts of VREF at 0.34 V. It was set
for the first circuit, and doc/error_budget.rst gives the figures of the
present one.

============================= ============================ =======================
Entry                         Budget                       Row it serves
============================= ============================ =======================
Core mismatch, sigma          2.6 mV (five cells, leaker)  sigma ≤ 1 % (3.4 mV)
Buffer offset, sigma          1.1 mV                       sigma ≤ 1 %
Temperature drift, box        4.8 mV in all                tc ≤ 200 ppm/°C
Line, 1.08 to 1.32 V          2.0 mV core, 0.05 mV buffer  line ≤ 3 %/V (2.5 mV)
PSRR, 100 Hz                  core ≥ 40 dB, buffer ≥ 80 dB psrr_100hz ≥ 30 dB
Noise 0.1 to 10 Hz            buffer 12 µV, core ≤ 15 µV   noise ≤ 30 µV (stretch)
Process spread, untrimmed     0.30 to 0.42 V at every      function, vref_max,
                              corner                       pg_rise
============================= ============================ =======================

The power-good trip follows VREF divided by the ladder ratio k = 35/93, so the
rising trip is (VREF - 3 mV)/k, with the comparator's systematic offset of
3 mV taken out. The falling trip uses k_hys = 35/90. The ladder and the
comparator alone trip at 0.905, 0.928 and 0.931 V rising with hysteresis of
34.2, 35.0 and 33.9 mV at tt, ss and ff (the model's fit, datasheet section
8). On the bod bench's 20 mV/ms ramp of the whole circuit (CI run of
360b69f) PG rises between 0.905 V (tt) and 0.951 V (ss), with hysteresis
from 33.9 mV (ff) to 56.3 mV (ss). At ss PG's rise waits for the start-up's
release, which comes after BOD_OK has risen, so 0.951 V and 56.3 mV
include that delay. One unit moves both trips by about 10 mV.

Start-up must bring VREF within 1 % in 20 ms at every corner. At ss and 0 °C
the core's leakage current is about 0.3 nA, and the kick charges VREFC to
about 0.15 V before the core takes over. The startup bench gives 6.6 ms at
ss, 0.08 ms at tt and 0.01 ms at ff.

5. Verification
---------------

Every row is a [[spec]] row of signoff/hairline_vref.toml, which includes the
locked limits. The core and the start-up are simulated from their extracted
layouts, merged by layout/merge.tcl, and each has its own configuration of
kind analog (signoff/vref_core.toml, signoff/vref_startup.toml) with DRC, LVS
and one row on the block alone. The project's own checks of LU.b and
wide-metal spacing run on both drawn blocks (rules/layout_rules.py), and
every operating-point bench fails when ngspice reached its point only through
the transient fallback or the start-up has not released.

The project's own rows cover power-good on ramps of every speed, ramps that
stop below the trip, every PG edge over a whole brown-out, PG below half of
VDD from 0.3 V to 5 mV under each trip, the output at PG's first rise, the
output at the falling trip, PG through supply steps inside the range, PG and
the output after supply dips, and the start-up under mismatch.

=========== =================================================================
Bench       What it runs
=========== =================================================================
top         10 µs ramp to VDD, 40 ms, output and PG
current     supply current, mean of 20 to 25 ms
tc          DC sweep of temperature, 0 to 70 °C in 2 °C steps
line        VDD held at 1.08 V, then 1.32 V, mean of each settled window
psrr        AC on VDD, 1 Hz to 10 MHz
startup     10 µs ramp to 1.08 and 1.32 V, 40 ms, refused if still drifting
bod         0 to 1.32 V and back to 0 V at 20 mV/ms, every PG edge at 0.54 V
ramps       0 to 1.08 V in 0.03 to 30 ms, PG edges at half of VDD from 0.3 V
ramps_low   0 to 0.70 V in 0.01, 1 and 10 ms, no PG edge allowed
steps       settled at 1.32 V, steps to 1.08 V and back in 1 µs
mismatch    core and buffer operating point, 30 fixed-seed samples
release     core, buffer and start-up, VREF offset into the start-up ramped
            at 10 mV/ms, 30 samples: release margin, mean less 3 sigma
su_mc       whole circuit, 10 µs ramp, 10 ms, 30 samples: PG rises,
            release, output at release, settling time
stability   buffer driven through a zero-volt probe from the core,
            loop gain T = H/(1 - H) of its follower response H
noise       .noise of VREF, 0.1 to 10 Hz
model       blocks alone, parameter fit, Verilog-A model against the whole
            circuit over 0 to 70 °C, and the model alone on a slow ramp
logic       Icarus: self-checking bench and reset test of rtl/pg_logic.sv
flow        rtl/pg_logic.sv through the stock OpenROAD flow, slack at the
            slow and fast Liberty with a 5 % derate, violations
=========== =================================================================

The whole circuit's pg_logic is written by flow/netlist_spice.tcl from the
flow's netlist, and signoff checks that the committed spice/pg_logic.spice
equals the one that `make flow` writes ([[rebuilt]]). Every leaf and the top
have an xschem symbol (xschem/symbols.tcl), and tests/symbols.test netlists
a schematic that places the top symbol. The datasheet, doc/datasheet.rst,
gives every row with its source, the current by block and the areas.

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
five diode-connected NMOS cells (MCELL1 to MCELL5) that all carry the one
leakage current. Each cell obeys the subthreshold balance

    VGS_k = VTN_k(VSB_k) - (nN/nP)·|VTP| + nN·UT·ln( (µP·(W/L)P) / (µN·(W/L)N) )

and VREFC is the sum of the five VGS_k. Each term has the form A_k + b_k·T, so
the stack has zero TC when the slopes cancel, and its output is then the sum of
the cells' extrapolated threshold differences A_k, whatever the split of the
logarithm terms between the cells. A threshold-free PTAT term cannot move that
zero-TC output, so none is used.

The zero-TC voltage of one cell, VREF0, was measured on the kit by a sweep of
one cell over 0 to 70 °C (make cell-sweep). It is 40 to 52 mV for a 0.13 µm
leaker against a narrow (0.15 µm finger) NMOS of 0.13 to 0.16 µm, and lower for
any longer device. Five cells, with the body effect of the upper ones, put the
zero-TC output near 0.34 V. Each cell is one NMOS of 650 fingers of
0.15 µm by 0.16 µm (15.6 µm² for 1 mV of VT sigma). The leaker is 310 µm by
0.13 µm (40 µm², because a VTP shift moves all five cells together).

The cascode holds the leaker's source-drain voltage near 0.29 V with its drain
tracking VDD, so VDD reaches the stack only through the leaker's output
conductance, reduced by the cascode. The bias branch sets the cascode gate and
the bias of every other block: MMIRROR (gate on the second cell node) sinks the
unit current IU from a diode-connected unit PMOS MBIAS (gate VBP) through a
second PMOS diode MSHIFT, whose gate is KICK, the cascode gate.

The threshold shifts of the kit's ss and ff corners do not cancel within a
cell. They add about +16 mV (ss) and -13 mV (ff) per cell, and with five cells
the untrimmed output is 0.48 V at ss, 1.08 V, 0 °C and 0.26 V at ff, 1.32 V,
70 °C, against 0.34 V at tt. This spread is set by the same threshold
differences that set VREF0, so no choice of cell sizes removes it. Trim is
later work.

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
        │   │ pg_gate ◀── BOD_OK ── bod_cmp (OUT)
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
VREF   output    buffered reference, 0.34 V typical, into 5 pF cap_cmim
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
vref_startup  VDD VSS VBP VREFC VREF KICK SU_ACTIVE     kicks the core, holds SU_ACTIVE high until
                                                        the core has settled and VREF is within
                                                        about 8 mV of VREFC, re-arms when VREF
                                                        falls more than about 30 mV below VREFC
vref_buf      VDD VSS INP OUT VBP                       five-transistor OTA, PMOS input pair,
                                                        OUT tied to the inverting input
bod_ladder    VDD VSS VDIV HYS                          93 identical rhigh units, tap at 35,
                                                        HYS high shorts 3 units above the tap
bod_cmp       VDD VSS INP INN OUT VBP                   PMOS-input comparator, INP = VDIV,
                                                        INN = VREF, full-swing OUT = BOD_OK,
                                                        weak pull-down when unbiased
pg_gate       kit cell sg13g2_nor2b_1                   PG = BOD_OK and not SU_ACTIVE, PG also
                                                        drives HYS
============= ========================================= ==========================================

The start-up releases on three conditions, combined in one NAND3 whose output
is sharpened by four inverters so that SU_ACTIVE falls in tens of picoseconds
and the power-good gate never sees a slow edge:

* RUN: VREFC above about 0.1 V, read by a leakage-biased inverter, so the core
  is running. While RUN is low the core is kicked: INJECT = not RUN ties KICK
  to VREFC, and the kick ends by itself once VREFC rises.
* CLOSE: VREF within the release margin of VREFC, read by a comparator whose
  pair is 7 units on VREF (the mirror's diode side) against 9 units on VREFC
  (the output side). The margin, 8 mV, is more than the buffer's 3σ offset
  and less than the hysteresis. The output side must win to assert CLOSE, so
  a comparator starved at low VDD reads VREF as far.
* SETTLED: the core has settled. A replica of the core at 1/13 of its size
  hangs on VREFC through a switch held on by SU_ACTIVE, and adds its leakage
  current to the charging of VREFC. SETTLED rises when the replica's bottom
  cells sink more than 75 % of a reference leaker's current, with 20 %
  hysteresis, so PG never rises while the core is still climbing slowly at ss
  and 0 °C.

Once released, nine more units join the VREFC side of the comparator, so it
re-arms only when VREF falls about 30 mV below VREFC: a supply step inside
the range, which dips VREF by about 13 mV for up to 0.3 ms, leaves PG high,
while a brown-out that pulls VREF down by more re-arms it and drops PG. A
brown-out that stops the core re-arms it through RUN. The start-up has no
latch: every flag is a level, so no state can survive a dip.

Every node starts at 0 V on a ramp, so the flags that a leakage pull-up sets
(RUN_B and SETTLED_B) are also tied to VDD by a cap_cmim of 37 and 96 fF. On
a ramp faster than the pull-ups they follow VDD, and the core reads as off
and unsettled until it has really started.

4. Budgets
----------

The current budget below is at 1.2 V, 27 °C, typical, against the 400 nA row.
Every bias is a copy of the unit PMOS MBIAS (w 1 µm, l 2 µm) at IU, 9.2 nA at
tt, 5.1 nA at ss and 0 °C and 40 nA at ff and 70 °C (doc/error_budget.rst,
section 4). The measured column is from the split bench at tt, a 25 ms
transient of the whole circuit with one ammeter per block.

============= ============ ============= ==========================================
Block         Budget (nA)  Measured (nA) Basis
============= ============ ============= ==========================================
vref_core     20           19.7          leakage branch plus bias branch IU
vref_startup  6            5.9           comparator tail IU/4, load IU/4, leakers
vref_buf      111          111.1         tail of 12 units
bod_cmp       40           37.9          tail of 4 units and output stage of 4
bod_ladder    61           61.4          93 units of 215 kΩ
pg_gate       1            0.15          leakage
Total         239          236.2         41 % below the row
============= ============ ============= ==========================================

The output error budget below is in millivolts of VREF at 0.34 V.

============================= ============================ =======================
Entry                         Budget                       Row it serves
============================= ============================ =======================
Core mismatch, sigma          2.6 mV (five cells, leaker)  sigma ≤ 1 % (3.4 mV)
Buffer offset, sigma          1.1 mV                       sigma ≤ 1 %
Temperature drift, box        4.8 mV in all                tc ≤ 200 ppm/°C
Line, 1.08 to 1.32 V          2.0 mV core, 0.05 mV buffer  line ≤ 3 %/V (2.5 mV)
PSRR, 100 Hz                  core ≥ 40 dB, buffer ≥ 80 dB psrr_100hz ≥ 30 dB
Noise 0.1 to 10 Hz            buffer 12 µV, core ≤ 15 µV   noise ≤ 30 µV (stretch)
Process spread, untrimmed     0.26 to 0.48 V at ff and ss  function, vref_max,
                                                           pg_rise (not met)
============================= ============================ =======================

The power-good trip follows VREF divided by the ladder ratio k = 35/93, so the
rising trip is (VREF - 3 mV)/k, with the comparator's systematic offset of
3 mV taken out. The falling trip uses k_hys = 35/90. The bod bench gives a
rising trip of 0.942 V and a hysteresis of 35.5 mV at tt. One unit moves both
trips by about 10 mV. With the untrimmed spread no ratio serves both ss (trip
1.34 V) and ff (0.696 V), so k is set for tt.

Start-up must bring VREF within 1 % in 20 ms at every corner. At ss and 0 °C
the leakage current is only 60 pA, so the start-up must charge the stack
itself, and the core's own settling then sets the time.

5. Verification
---------------

Every row is a [[spec]] row of signoff/hairline_vref.toml, which includes the
locked limits. The project's own rows cover power-good on ramps of every
speed, ramps that stop below the trip, every PG edge over a whole brown-out,
PG below half of VDD from 0.3 V to 5 mV under each trip, the output at PG's
first rise, the output at the falling trip, and PG through supply steps
inside the range.

=========== =================================================================
Bench       What it runs
=========== =================================================================
top         10 µs ramp to VDD, 40 ms, output and PG
current     supply current, mean of 20 to 25 ms
tc          DC sweep of temperature, 0 to 70 °C in 2 °C steps
line        DC sweep of VDD, 1.08 to 1.32 V
psrr        AC on VDD, 1 Hz to 10 MHz
startup     10 µs ramp to 1.08 and 1.32 V, 40 ms, refused if still drifting
bod         0 to 1.32 V and back to 0 V at 20 mV/ms, every PG edge at 0.54 V
ramps       0 to 1.08 V in 0.03 to 30 ms, PG edges at half of VDD from 0.3 V
ramps_low   0 to 0.70 V in 0.01, 1 and 10 ms, no PG edge allowed
steps       settled at 1.32 V, steps to 1.08 V and back in 1 µs
mismatch    core and buffer operating point, 30 fixed-seed samples
stability   buffer driven through a zero-volt probe from the core,
            loop gain T = H/(1 - H) of its follower response H
noise       .noise of VREF, 0.1 to 10 Hz
=========== =================================================================

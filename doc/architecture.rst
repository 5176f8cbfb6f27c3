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
vref_startup  VDD VSS VBP VREFC VREF KICK SU_ACTIVE     kicks the core, holds SU_ACTIVE high until
                                                        the core runs with headroom, VREFC has
                                                        stopped rising and VREF is within about
                                                        15 mV of VREFC; re-arms on any of these
vref_buf      VDD VSS INP OUT VBP                       five-transistor OTA, PMOS input pair,
                                                        OUT tied to the inverting input
bod_ladder    VDD VSS VDIV HYS                          93 identical rhigh units, tap at 35,
                                                        HYS high shorts 3 units above the tap
bod_cmp       VDD VSS INP INN OUT VBP                   PMOS-input comparator, INP = VDIV,
                                                        INN = VREF, full-swing OUT = BOD_OK,
                                                        weak pull-down when unbiased
pg_logic      BOD_OK SU_ACTIVE PG VDD VSS               PG = BOD_OK and not SU_ACTIVE, PG also
                                                        drives HYS; rtl/pg_logic.sv through the
                                                        stock flow, spice/pg_logic.spice from its
                                                        netlist (one sg13g2_nor2b_2)
============= ========================================= ==========================================

The start-up releases on four conditions, combined in one NAND4 whose output
passes a Schmitt trigger and three inverters, so that SU_ACTIVE falls once and
in tens of picoseconds however slowly a condition arrives. Every condition is
a level, so the start-up has no latch and no state survives a dip. Apart from
the kick, nothing in the start-up draws DC current from VREFC: only gates and
one sense capacitor touch it.

* RUN: VREFC above about 0.12 to 0.16 V, read by a leakage-biased inverter,
  so the core is running. RUN_B is also tied to VDD by a 37 fF cap_cmim so
  that it follows a fast ramp. While RUN is low, INJECT ties KICK (the
  cascode gate) to VREFC and the core is kicked. The kick ends by itself once
  VREFC rises.
* FED: the supply has headroom above the core. Two diode-connected PMOS and
  a sense PMOS with its gate on VREFC pull the flag node up against an NMOS
  leaker. Both sides are leakage-referenced, so neither starves at low
  supply and the threshold tracks the core. FED asserts at VDD - VREFC of
  0.42 V at tt, 0.27 V at ss and 0.43 V at ff, so SU_ACTIVE is held high at
  the supplies below about 0.7 V where a starved core, comparator and
  buffer can agree.
* CLOSE: VREF within the release window below VREFC, read by a PMOS-input
  comparator biased at IU/4. The pair is 5 units on VREF (the mirror's diode
  side) against 8 on VREFC (the output side), each unit 2 µm by 2 µm, so the
  output side must win to assert CLOSE. A comparator with almost no bias
  can still read close (F40, W2), so until RUN a 0.15 µm by 0.13 µm PMOS
  (MFARSET) holds FAR_FLAG at VDD, and two NMOS of the same size tie NEAR
  to MIRROR (MNEARRST) and MIRROR to VSS (MMIRRST). Once the core runs,
  MNEARRST has no drain-source voltage, so its leakage cannot block the
  release, and the leakage of MMIRRST can only widen the window.
  The mirror devices are 0.5 µm by 50 µm, so that their VGS stays above 4 UT
  at ff and 70 °C. The comparator releases 13 to 17 mV below VREFC. Once
  released, nine more units join the VREFC side, and CLOSE falls again only
  when VREF is about 40 mV below VREFC, so that supply steps inside the
  range (a VREF dip of about 13 mV) leave PG high.
* SETTLED: VREFC has stopped rising. A 0.5 pF cap_cmim (CSENSE) hangs from
  VREFC onto the sense node SLEW, which a long diode-connected NMOS holds at
  VSS. While VREFC rises, about a third of its charging current flows through
  the diode, and an equal NMOS mirrors it onto the flag node against a
  reference leaker of two fingers of the core leaker's kind. The core closes
  in on its final value by its own leakage I1, with a charging current
  proportional to its distance from that value times I1, so the threshold
  scales with I1 at every corner. The sense devices are 40 µm long, so their
  leakage at rest is a fifth of the reference at ss and 0 °C. An NMOS clamp
  holds SLEW near VSS while VREFC falls, so the sense is ready the moment
  VREFC climbs back. Once settled, SLEW sits at VSS with no current and
  CSENSE has no effect on VREFC.

Once released, only the four levels decide. A brown-out that stops the core
re-arms through RUN, one that lowers the supply below the headroom re-arms
through FED, one that leaves VREF far below VREFC re-arms through CLOSE, and
the core's recovery after any dip re-arms through SETTLED.

4. Budgets
----------

The current budget below is at 1.2 V, 27 °C, typical, against the 400 nA row.
Every bias is a copy of the unit PMOS MBIAS (w 1 µm, l 2 µm) at IU, 8.5 nA at
tt, 1.44 nA at ss and 0 °C and 65.1 nA at ff and 70 °C (doc/error_budget.rst,
section 4). The measured column is from the split bench at tt, a 25 ms
transient of the whole circuit with one ammeter per block.

============= ============ ============= ==========================================
Block         Budget (nA)  Measured (nA) Basis
============= ============ ============= ==========================================
vref_core     40           37.7          leakage branch plus bias branch IU
vref_startup  20           18.1          comparator tail IU/4, load IU/4, leakers
vref_buf      111          102.2         tail of 12 units
bod_cmp       40           34.9          tail of 4 units and output stage of 4
bod_ladder    61           61.4          93 units of 215 kΩ
pg_logic      1            0.22          leakage
Total         273          254.6         36 % below the row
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
3 mV taken out. The falling trip uses k_hys = 35/90. The bod bench gives
rising trips of 0.905, 0.931 and 0.930 V and hysteresis of 34.1, 38.5 and
33.9 mV at tt, ss and ff. One unit moves both trips by about 10 mV.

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

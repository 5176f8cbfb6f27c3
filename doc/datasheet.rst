.. ----------------------------------------------------------------------------
.. datasheet.rst : hairline-vref nanowatt reference, datasheet
.. ----------------------------------------------------------------------------

hairline-vref datasheet
=======================

1. Description
--------------

hairline-vref is a nanowatt voltage reference for the always-on domain of an
IHP SG13G2 accelerator. It delivers a buffered 0.343 V (typical) into a 5 pF
cap_cmim load and a brown-out power-good flag, draws 311 nA at 1.2 V and
27 °C, and works from 1.08 to 1.32 V and 0 to 70 °C on sg13_lv devices only.
The output is untrimmed.

The core is a leakage-biased two-transistor reference after "A Nanowatt Low
Voltage Subthreshold CMOS Voltage Reference Based On 2-T" (Dehghan and
Yavari), Section II. A PMOS leaker with zero gate-source voltage feeds,
through a cascode, a stack of four diode-connected NMOS cells, whose
threshold differences add to the output. A five-transistor follower with a
PMOS input pair buffers it. A rhigh ladder and three comparators against the
buffered output give the brown-out flag and two supply levels: the supply has
headroom over the core, and VREF is not that of a dead core. The start-up
kicks the core and holds power-good low until the core runs, both levels
hold, VREFC has stopped rising and the buffer has caught up, and then for a
blanking time that follows the bias current; any of these failing restarts
it. A fast fall of the supply pulls PG low at once. The power-good logic
gives PG = BOD_OK and not SU_ACTIVE, with PG also switching the ladder's
hysteresis. At tt and ff, while PG is high, VREF is within 13 mV of its
final value, through supply dips of any depth and length and through
power-offs. At ss, after a dip to 0.3 V or below or a brief power-off, VREF
can be up to 43 mV off while PG is high (row vref_error_pg_high_ss).

2. Block diagram
----------------

The diagram shows the signal flow. VDD and VSS reach every block.

::

                         KICK             VREFC              VREF
      vref_startup ─────────▶ vref_core ──────▶ vref_buf ─────┬─────▶ bod_cmp ×3 (VREF)
      ▲ ▲ ▲ ▲   │                 │ VBP           ▲           │            ▲ VDIV, VFED, VLOW
      │ │ │ │   │                 └───────────────┴─ bias ────┼──── bod_cmp│
      │ │ │ │   │ SU_ACTIVE                                  5 pF     bod_ladder ◀── HYS = PG
      │ │ │ │   ▼                                          cap_cmim
      │ │ │ │ pg_logic ◀── BOD_OK ──────────────────── bod_cmp (VDIV, VREF)
      │ │ │ │   └────▶ PG ◀── supply-drop clamp (vref_startup)
      │ │ │ └── FED_OK ─────────────────────────────── bod_cmp (VFED, VREF)
      │ │ └──── REF_OK ─────────────────────────────── bod_cmp (VREF, VLOW)
      │ └────── VREFC (sense)
      └──────── VREF (sense)

The blocks are listed below with their ports in netlist order.

============ ======================================== ==========================================
Block        Ports                                    Function
============ ======================================== ==========================================
vref_core    VDD VSS VREFC VBP KICK                   leakage core, cascode, bias mirror gate VBP
vref_startup VDD VSS VBP VREFC VREF REF_OK FED_OK     kick, release timer, re-arm, supply-drop
             KICK SU_ACTIVE PG                        clamp on PG
vref_buf     VDD VSS INP OUT VBP                      unity-gain follower, PMOS input pair
bod_ladder   VDD VSS VDIV VLOW VFED HYS               93 rhigh units, 3 shorted by HYS
bod_cmp      VDD VSS INP INN OUT VBP                  PMOS-input comparator; three instances
                                                      give BOD_OK, FED_OK and REF_OK
pg_logic     BOD_OK SU_ACTIVE PG VDD VSS              standard cells from the logic flow
============ ======================================== ==========================================

The power-good logic is rtl/pg_logic.sv, taken through the kit's stock
OpenROAD flow by flow/run.sh against a virtual clock. It maps to one
sg13g2_nor2b_2, and spice/pg_logic.spice is written from the flow's netlist,
so the whole circuit simulates the cell that was placed and routed. Its
bench, reset test, violations and slack are rows of section 5.

3. Ports
--------

The top cell hairline_vref has four ports. Its SPICE is spice/hairline_vref.spice
and its xschem symbol xschem/hairline_vref.sym.

==== ========= ===================================================================
Port Direction Description
==== ========= ===================================================================
VDD  supply    1.08 to 1.32 V
VSS  supply    ground, the only substrate tie
VREF output    buffered reference, 0.343 V at tt, into 5 pF cap_cmim (outside the IP)
PG   output    power-good, high when VDD is above the trip and VREF is within 13 mV
               of its final value at tt and ff; at ss VREF can be up to 43 mV off
               after a dip to 0.3 V or below or a brief power-off (row
               vref_error_pg_high_ss)
==== ========= ===================================================================

4. Operating conditions
-----------------------

Every row holds at the three corners below unless it names fewer. The
crossings of these ranges and the skewed corners are in section 9.

============ ======= ====== =========== ===================
Corner       Process Supply Temperature Resistors, capacitors
============ ======= ====== =========== ===================
tt_1p20V_27C tt      1.20 V 27 °C       typical
ss_1p08V_0C  ss      1.08 V 0 °C        worst case (wcs)
ff_1p32V_70C ff      1.32 V 70 °C       best case (bcs)
============ ======= ====== =========== ===================

5. Characteristics
------------------

Every row of the specification and the project's own rows are listed below
with the limit, the worst value over the corners where the row applies, the
corner that gave it and the source of the figure. Source "extracted core"
means the whole circuit with the core and the start-up simulated from their
merged extracted layouts and the buffer, ladder, comparator and logic as
schematics with estimated wire loads. "extracted" is a drawn block alone.
"model" compares the Verilog-A model with the same transistors, "Icarus" is
the logic's bench and "flow" the kit's stock OpenROAD flow. The table is
written by doc/datasheet_rows.py from the sign-off run named in it, and the
reason for every missed row is in signoff/pending.

.. rows-begin

Figures of the CI run of 360b69f on 2026-12-26.

======================= ================ ============= ====================================== ============== ================
Row                     Limit            Value (worst) Corner                                 Source         Status
======================= ================ ============= ====================================== ============== ================
function_typ            ≥ 0.335, ≤ 0.365 0.3434 V      tt_1p20V_27C                           extracted core met
function                ≥ 0.3, ≤ 0.42    0.3434 V      tt_1p20V_27C                           extracted core met
pg_during_startup       ≤ 0.1            0.081293      ss_1p08V_0C                            extracted core met
pg_final                ≥ 0.9            1             ff_1p32V_70C                           extracted core met
vref_max                ≤ 0.42           0.36109 V     ff_1p32V_70C                           extracted core met
current                 ≤ 400            310.95 nA     tt_1p20V_27C                           extracted core met
tc                      ≤ 200            416.91 ppm/C  ss_1p08V_0C                            extracted core missed
line                    ≤ 3              0.18106 %/V   ss_1p08V_0C                            extracted core met
psrr_100hz              ≥ 30             34.961 dB     ss_1p08V_0C                            extracted core met
startup                 ≤ 20             4.5239 ms     ss_1p08V_0C vdd=1.08                   extracted core met
pg_rise                 ≥ 0.8, ≤ 1.06    0.9048 V      tt_1p20V_27C                           extracted core met
pg_hysteresis           ≥ 15, ≤ 60       56.34 mV      ss_1p08V_0C                            extracted core met
sigma                   ≤ 0.01           0.004914      tt_1p20V_27C, sigma/mean of 30 samples extracted core met
phase_margin            ≥ 55             86.662 deg    ff_1p32V_70C                           extracted core met
psrr_1mhz               ≥ 25             40.676 dB     ff_1p32V_70C                           extracted core met (stretch)
noise                   ≤ 30             32.49 uV      ss_1p08V_0C                            extracted core missed (stretch)
model_match             ≤ 1              0.016487 mV   tt_1p20V_27C                           model          met
logic_bench             ≤ 0              0             tt_1p20V_27C                           Icarus         met
logic_reset             ≤ 0              0             tt_1p20V_27C                           Icarus         met
flow_violations         ≤ 0              0             tt_1p20V_27C                           flow           met
flow_slack_slow         ≥ 0              1.2002 ns     tt_1p20V_27C                           flow           met
flow_slack_fast         ≥ 0              1.091 ns      tt_1p20V_27C                           flow           met
ramps_edges             ≥ 1, ≤ 1         1             tt_1p20V_27C ramp_ms=0.03              extracted core met
ramps_first_edge        ≥ 0.8            0.90492 V     tt_1p20V_27C ramp_ms=30                extracted core met
pg_valid_reference      ≤ 13             0.99717 mV    ss_1p08V_0C ramp_ms=30                 extracted core met
ramps_below_trip        ≤ 0              0             tt_1p20V_27C ramp_ms=0.01 vfinal=0.7   extracted core met
bod_rise_edges          ≥ 1, ≤ 1         1             tt_1p20V_27C                           extracted core met
bod_fall_edges          ≥ 1, ≤ 1         1             tt_1p20V_27C                           extracted core met
bod_logic_rise_edges    ≥ 1, ≤ 1         1             tt_1p20V_27C                           extracted core met
bod_logic_fall_edges    ≥ 1, ≤ 1         1             tt_1p20V_27C                           extracted core met
pg_low_below_trip       ≤ 0.5            0.0019417     ff_1p32V_70C                           extracted core met
vref_at_falling_trip    ≤ 1              0.41955 mV    ff_1p32V_70C                           extracted core met
pg_through_steps        ≥ 0.9            0.99999       ff_1p32V_70C                           extracted core met
pg_valid_after_dip      ≤ 13             32.252 mV     ss_1p08V_0C dip_ms=10 vdip=0.3         extracted core missed
pg_back_after_dip       ≥ 0.9            1             ff_1p32V_70C dip_ms=0.01 vdip=0.3      extracted core met
vref_error_pg_high_tt   ≤ 13             7.7077 mV     tt_1p20V_27C event=1                   extracted core met
pg_back_after_event_tt  ≥ 0.9            1             tt_1p20V_27C event=1                   extracted core met
vref_error_pg_high_ss   ≤ 13             42.812 mV     ss_1p08V_0C event=8                    extracted core missed
pg_back_after_event_ss  ≥ 0.9            1             ss_1p08V_0C event=1                    extracted core met
vref_error_pg_high_ff   ≤ 13             8.7625 mV     ff_1p32V_70C event=1                   extracted core met
pg_back_after_event_ff  ≥ 0.9            1             ff_1p32V_70C event=1                   extracted core met
release_margin          ≥ 0              4.5395 mV     tt_1p20V_27C, 3sigma of 30 samples     extracted core met
su_mc_pg_rises          ≥ 1, ≤ 1         1             tt_1p20V_27C run_ms=10 sample 1        extracted core met
su_mc_vref_at_release   ≤ 13             0.39938 mV    tt_1p20V_27C run_ms=10 sample 26       extracted core met
su_mc_startup           ≤ 20             0.097229 ms   tt_1p20V_27C run_ms=10 sample 26       extracted core met
model_trip_rise         ≥ 0.8, ≤ 1.06    0.90492 V     tt_1p20V_27C                           model          met
model_hysteresis        ≥ 15, ≤ 60       33.941 mV     ff_1p32V_70C                           model          met
model_ramp_rise         ≥ -2, ≤ 2        -0.071655 mV  ss_1p08V_0C                            model          met
model_ramp_fall         ≥ -2, ≤ 2        -0.26959 mV   ss_1p08V_0C                            model          met
startup_running_current ≤ 1.6            1.5835        ff_1p32V_70C                           extracted core met
core_vrefc              ≥ 0.3, ≤ 0.42    -             -                                      extracted      not measured
startup_released        ≤ 0.1            1.4574e-06    ff_1p32V_70C                           extracted      met
======================= ================ ============= ====================================== ============== ================

.. rows-end

The sigma row names the schematic. On the schematic, 30 fixed-seed samples at
tt give 0.73 % (doc/error_budget.rst, section 4), and that is the row's
figure; the table's 0.49 % is the whole circuit with the extracted core.

At ss, PG's rise on the bod bench's 20 mV/ms ramp waits for the start-up's
release, so PG's rising trip there (0.951 V, the highest of the run; the
table gives the lowest, at tt) and its hysteresis of 56.3 mV include that
delay. The comparator's own trip and hysteresis at ss are 0.928 V and
35.0 mV (ladder and comparator alone, section 8).

PG rises after a 10 µs supply ramp (bench top) once the start-up has
released: at 0.61 ms at tt, 19.3 ms at ss and 1.08 V and 0.088 ms at ff, in
the CI run of 283b97a. The tt and ff figures are the bench's release_ms; the
ss figure is read from that run's ss waveform, since the bench misreads the
release there (signoff/pending, top_release_ss). At ss PG comes well after
VREF is within 1 % (row startup, 4.5 ms), as the release waits for the core's
last approach (doc/architecture.rst, section 3). Mismatch spreads the
release: 0.50 to 0.73 ms over the 30 samples of bench su_mc at tt in the same
run; it was not sampled at ss. A power sequencer that waits for PG should
allow for a release later than 20 ms at ss.

6. Supply current
-----------------

The supply current of each block comes from a 25 ms transient of the whole
circuit with each block fed through its own ammeter, averaged over 20 to
25 ms (bench split, `make split-record`, written here by
doc/datasheet_split.py). The bias currents are mirrors of a leakage current,
so they follow it over process and temperature. Only the tt, 27 °C figure is
bound by the specification (400 nA). All figures are in nA.

.. split-begin

Written by `make split-record` on commit 0ab6e9d with changes not yet committed.

============ ======== ======= ======== ======= ======== ======= ========
Block        tt 27 °C tt 0 °C tt 70 °C ss 0 °C ss 70 °C ff 0 °C ff 70 °C
============ ======== ======= ======== ======= ======== ======= ========
vref_core        37.7    11.0      233     1.6     28.5     116     1706
vref_startup      4.5     2.0     14.7    0.67      5.8     9.0     47.9
vref_buf          102    46.3      313    15.8      134     194      781
bod_cmp           105    47.1      329    15.9      137     199      848
bod_ladder       61.4    57.7     67.8    41.6     48.8    84.6     99.4
pg_logic         0.25    0.12      1.2    0.02     0.10    0.84      7.5
Total             311     164      959    75.6      355     603     3493
============ ======== ======= ======== ======= ======== ======= ========

.. split-end

7. Area
-------

The core and the start-up are drawn, and their areas are signoff's figures
from the same run as section 5. The buffer, the ladder and the comparator
are schematics, so only the sum of their device areas (W·L of every
transistor, resistor and capacitor in the netlist) is given, which is a
lower bound on their drawn area. The power-good logic's area is the die of
the flow's block (flow/config.mk), one sg13g2_nor2b_2 with its fill and its
own supply grid. The 5 pF cap_cmim load is outside the IP.

============ ============ ============ =====================================
Block        Area (µm²)   Size (µm)    Source
============ ============ ============ =====================================
vref_core    40 069       769.1 × 52.1 drawn (Magic Tcl), signoff LVS run
vref_startup 13 019       202.7 × 64.2 drawn (Magic Tcl), signoff LVS run
vref_buf     ≥ 182        \-           device area of the schematic
bod_ladder   ≥ 3 117      \-           device area, 93 rhigh units 0.5 × 67 µm
bod_cmp      ≥ 282        \-           device area of the schematic, three
                                       instances
pg_logic     610          23.0 × 26.5  die of the flow's routed block
Whole IP     ≥ 57 279     \-           sum of the above
============ ============ ============ =====================================

8. Model and long records
-------------------------

model/hairline_vref.va is a Verilog-A model of the IP with the top's four
ports (VDD, VSS, VREF, PG), compiled with OpenVAF and loaded in ngspice
through OSDI. Its parameters come from block simulations at the same corner
(bench model, model/bench.tcl), which also runs the model and the whole
circuit on transistors over 0 to 70 °C and prints the largest difference of
VREF as model.err_mv (row model_match, section 5). The model holds these
equations, with ΔT = T − 27 °C:

============= ==================================================================== =========================================
Part          Equation                                                             Fitted from
============= ==================================================================== =========================================
Core          VREFC = vtd0 − vtd_slope·ΔT + nlnk·UT + bow2·ΔT² + bow3·ΔT³          core with its loads, 0 to 70 °C at three
              plus line·(VDD − vnom)                                               supplies (least squares)
Buffer        VREF target = VREFC + off0 + off1·ΔT + off2·ΔT² + off3·ΔT³           buffer alone, its input from the fitted
                                                                                   VREFC through 7 MΩ
Settling      I(VREF) = islew·tanh(gm·(target − VREF)/islew) into the external     buffer's −3 dB frequency on 5 pF and
              5 pF                                                                 its supply current
Rejection     H(s) = psr_dc·N1(s)·N2(s)/(D1(s)·D2(s)), two second-order sections   AC of core and buffer to 1 GHz
Headroom      VREF at half its value at vdd_start and within 1 % from vdd_run      DC sweep of the supply, downward
Release       run and ready states settle in t_start and t_release above           10 µs ramp of core, buffer, start-up
              vdd_start; PG waits for both
Brown-out     t_bod·dp/dt = ½(1 + tanh((VDD·k(p) − VREF)/v_bod)) − p,              ladder and comparator alone, slow
              k(p) = k_rise + (k_fall − k_rise)·p                                  ramps up and down at 20 mV/ms
Power-good    PG = VDD·p·released through r_pg                                     none
============= ==================================================================== =========================================

The brown-out state p is regenerative: the ratio k(p) moves to the falling
trip's as p rises, so the model holds either state inside the hysteresis
band without an event or a timer (OpenVAF models are continuous-time only).
The bench checks it on a slow supply ramp of the model alone: PG must switch
within 2 mV of the fitted trips in both directions (rows model_ramp_rise and
model_ramp_fall), and the fitted trips are held to the specification's trip
window and hysteresis (rows model_trip_rise and model_hysteresis). The
model's output is not checked against the transistors for supply ripple,
for the slow ramp's VREF below vdd_run or for the release time.

The long records run on the model from make, outside CI (`make records`,
model/records.tcl), with parameters fitted by the model bench at each
corner. The block below is written by that command.

.. records-begin

This section is generated by ``make records`` (model/records.tcl) on commit
20e6f70 from the Verilog-A model, with the parameters that the model bench
fitted from the block runs at each corner, and is rewritten on every run.

The model was checked against the transistors at every corner listed, on the DC
sweep of temperature over 0 to 70 °C of the whole circuit (column err), and its
trips are those of the ladder and comparator run alone. The ripple and the slow
ramp below were not run on the transistors.

The table gives the model's figures at each corner. The ramp goes from 0 to
1.2 V in 1 s and back, and PG is read against half the supply.

============ ======== ======== =========== ======== ========== =========== =========== ============ ============
Corner       err (mV) VREF (V) TC (ppm/°C) Trip (V) Hyst. (mV) PG rise (V) PG fall (V) VREF 1 % (s) VDD then (V)
============ ======== ======== =========== ======== ========== =========== =========== ============ ============
tt_1p20V_27C 0.030    0.3434   192         0.9049   34.2       0.9045      0.8702      0.523        0.628
ss_1p08V_0C  0.246    0.3521   425         0.9279   35.0       0.9270      0.8916      0.600        0.720
ff_1p32V_70C 0.037    0.3538   298         0.9306   33.9       0.9304      0.8965      0.511        0.614
============ ======== ======== =========== ======== ========== =========== =========== ============ ============

The next table gives the ripple on VREF for a sine of 60 mV peak to peak
on 1.2 V, as peak to peak in the last half of a 40-period run.

============ ========== ==================== =============
Corner       Tone (MHz) VREF ripple (mV p-p) VREF/VDD (dB)
============ ========== ==================== =============
tt_1p20V_27C 1          0.817                -37.3
tt_1p20V_27C 10         0.756                -38.0
tt_1p20V_27C 100        0.758                -38.0
ss_1p08V_0C  1          0.662                -39.1
ss_1p08V_0C  10         0.668                -39.1
ss_1p08V_0C  100        0.668                -39.1
ff_1p32V_70C 1          2.398                -28.0
ff_1p32V_70C 10         0.818                -37.3
ff_1p32V_70C 100        0.833                -37.2
============ ========== ==================== =============

These figures miss the specification:

* TC of 425 ppm/°C at ss_1p08V_0C against the specification's 200 ppm/°C.
* TC of 298 ppm/°C at ff_1p32V_70C against the specification's 200 ppm/°C.

.. records-end

9. Crossings
------------

Outside CI, `make crossings` runs the shortest bench of each block once at
the crossings of the specification's ranges: ss at 1.32 V and 0 °C, ff at
1.08 V and 70 °C, ss and ff with the passives at the other extreme, and the
skewed corners sf and fs at 1.2 V and 27 °C. doc/crossings.rst holds every
figure. The table below gives the misses.

============================ ================================================================
Crossing                     Miss
============================ ================================================================
ss, 1.08 V, 0 °C, bcs        pg_during_startup 0.108 of VDD against 0.1; tc 606 ppm/°C
ff, 1.08 and 1.32 V, 70 °C   tc 303 to 305 ppm/°C against 200
ss, 1.32 V, 0 °C             tc: no operating point (gmin, source stepping and fallback failed)
fs, 1.2 V, 27 °C             VREF 0.05 V; pg_hysteresis 345 mV; no tc operating point
sf, 1.2 V, 27 °C             VREF 0.77 V; bod stopped after 30 minutes
============================ ================================================================

At the skewed corners the NMOS and PMOS threshold shifts add in every cell
instead of cancelling, which only the trim of later work can absorb. The
table above is from the crossings run of commit 093bbdb and was not run
again after the start-up was changed, except for PG at the skewed corners
(crossing row pg_low_skewed, doc/design_review.rst, section 14). At sf the
reference is 0.766 V, so the brown-out trip lies above 2 V and PG stays low
(0.0004 of VDD). At fs the reference is 0.050 V, under the dead-core level
of a fifth of VDD, so the start-up never releases and PG stays low (2e-6 of
VDD) while the start-up draws its active current.

10. Figures
-----------

The plots below are drawn by doc/plots/plot_datasheet.py from the tables of
the sign-off run named in section 5, at tt (1.2 V, 27 °C), ss (1.08 V,
0 °C) and ff (1.32 V, 70 °C). The layout is drawn by `make layout-png`.

.. figure:: plots/datasheet_tc.png

   VREF over temperature (bench tc).

.. figure:: plots/datasheet_psrr.png

   Supply rejection of VREF over frequency (bench psrr).

.. figure:: plots/datasheet_startup.png

   VREF after a 10 µs supply ramp to 1.08 V (bench startup).

.. figure:: plots/datasheet_pg.png

   PG against VDD on the 20 mV/ms ramp up and down (bench bod).

.. figure:: plots/layout_vref_core.png

   The drawn core, 769.1 × 52.1 µm.


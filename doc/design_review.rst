.. ----------------------------------------------------------------------------
.. design_review.rst : review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

hairline-vref design review
===========================

1. Method
---------

The plan was reviewed twice by reviewers who had no part in it and who read
only the specification and the plan. They worked concrete cases by hand
arithmetic, and nothing was simulated in those reviews. The architecture was
then changed and reviewed once more in the same way (section 4), again after
the start-up was rebuilt without a latch (section 5), and again after it was
rebuilt on four level conditions (section 6), where the reviewer also ran
single devices in ngspice. Section 7 holds the cases found by running the
first whole circuit. Sections 10 and 11 hold the review of the drawn IP and
the two reviews of the start-up that answers it (a release timer, supply
levels from the ladder and a supply-drop clamp), section 12 the supply steps
that leave PG high, section 13 the record of supply events and section 14
PG at the skewed corners. Each finding below
names the fix and the bench or run that covers it. A row named here is a
[[spec]] row of signoff/hairline_vref.toml.

2. Findings on the first plan
-----------------------------

The table restates the first review in the project's terms.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix                                         Covered by
==== ======== =========================================== =========================================== ==========================================
S1   serious  One cell forced to 0.35 V drifts by about   Stack of cells on one current. The sweep    make cell-sweep (doc/error_budget.rst,
              2 000 ppm/°C, and one short NMOS of 8 µm²   found VREF0 of 40 to 52 mV per cell, so     section 2), row tc at every corner
              needs a leaker of several µA                the stack has five cells
S2   serious  Skewed corners move the output beyond the   Lock holds tt, ss and ff. Ladder ratio set  rows function, vref_max, pg_rise; the
              trip window                                 for tt from simulated VREF                  crossings run (pending)
S3   serious  PG rises below 0.80 V, falls and rises      SU_ACTIVE held until VREF is within the     rows ramps_edges, ramps_first_edge,
              again on ramps of a few ms                  release margin of VREFC, re-arms when VREF  bod_rise_edges, bod_fall_edges
                                                          falls away
M1   minor    Leaker drain fixed to VSS gives 6 to 24 %/V Cascode keeps the leaker's VSD constant,    row line at every corner
                                                          its drain tracking VDD
M2   minor    Bias spans 1/20 to 100 times typical        Every block checked at the cold minimum     rows startup, current at ss and ff
M3   minor    PG share of VDD from t = 0 reads the output pg_startup_frac from t = 0 until            tests/measure.test (top, largest-1)
              gate's leakage divider                      SU_ACTIVE falls, over the final VDD
M4   minor    A settling time against the run's end can   40 ms run, final value the mean of 35 to    tests/measure.test (settle-1, settle-2)
              never fail                                  40 ms, refused if it moves 0.7 mV after
                                                          30 ms
M5   minor    A slow comparator lags a fast ramp          bod ramp at 20 mV/ms                        bench/block/bod_rate.spice (20 against
                                                                                                      10 mV/ms at ss, trips within 1.5 mV)
M6   minor    The falling trip is the tightest headroom   Pair sized for small VSG                    row vref_at_falling_trip
M7   minor    PSRR entries looser than the line entries   Budgets redone in doc/error_budget.rst      rows line, psrr_100hz
M8   minor    Noise 25 to 35 µV with the plan's areas     Buffer pair 49 µm² per side                 stretch row noise
M9   minor    One combinational gate has no constrained   Virtual clock in the flow script            logic and flow (pending)
              path
M10  minor    Mismatch as a transient is too long for CI  Operating point of core and buffer          row sigma
M11  minor    rhigh model and mismatch mean shift         Identical unit segments, switch where its   rows pg_hysteresis at every corner
                                                          gate drive is full
M12  minor    Two cells miss the core mismatch budget     Budget redone for five cells, leaker made   row sigma
                                                          640 µm by 0.13 µm in 16 units
==== ======== =========================================== =========================================== ==========================================

3. Cases from the second review of the plan
-------------------------------------------

Each case was checked by the shortest run that shows it.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix                                         Covered by
==== ======== =========================================== =========================================== ==========================================
C1   serious  At ss and 0 °C the core climbs slowly and   SU_ACTIVE also waits until the core has     row pg_valid_reference (output within 13 mV
              VREF follows within the release margin, so  settled; ramps that stop below the trip     at the first PG rise), row ramps_below_trip
              PG rises on a reference far from its final
              value
C2   serious  A supply step inside the range dips VREF by Re-arm has its own wider threshold (about   row pg_through_steps (bench steps)
              13 mV and re-arms the start-up, dropping PG 30 mV), release unchanged
C3   serious  One cell plus a PTAT term cannot have zero  PTAT option removed; the stack's zero-TC    make cell-sweep, doc/error_budget.rst
              TC at 0.35 V                                output is the sum of the cells' VREF0
C4   serious  A fixed 0.54 V edge threshold misses a PG   PG must stay under half of VDD from 0.3 V   rows pg_low_below_trip, bod_logic_rise_edges,
              that returns at 0.50 V while the core       to 5 mV under each trip (PG's own edge      bod_logic_fall_edges, ramps at half of VDD
              starves                                     left out)
==== ======== =========================================== =========================================== ==========================================

4. Findings on the changed architecture
---------------------------------------

The changed plan (five-cell stack, cascoded bias branch, start-up release on
two conditions) was reviewed by one fresh reviewer given only the
specification and doc/architecture.rst.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix or reason for none                      Covered by
==== ======== =========================================== =========================================== ==========================================
R1   serious  The untrimmed spread (+41 % at ss, -24 % at The spread is the cells' threshold          rows function, vref_max, pg_rise at ss and
              ff) breaks function, vref_max and pg_rise,  difference, the same quantity that sets     ff (pending, doc/failures.rst F3)
              and PG never rises at ss 1.08 V             VREF0, so no sizing removes it. Trim is
                                                          later work
R2   serious  The leaker's VT moves all five cells; with  Leaker doubled to 640 µm in 16 units, cells row sigma (0.90 % at tt, 30 samples)
              the plan's sizes the core sigma is 1.18 %   doubled to 1 248 fingers in 12 units
R3   serious  A dip to 0.3 V leaves VREF above VREFC, so  Not fixed in this cut (pending)             rows pg_valid_after_dip, pg_back_after_dip
              the re-arm never fires and PG returns on a                                              (bench dips)
              reference 37 % low
R4   serious  TC and line budgets set at 0.34 V, not at   Budgets restated at ff; NMOS cascode on the row line at ff (0.23 %/V), row tc at ff
              the ff output of 0.26 V                     mirror, long MCAS
R5   serious  KICK alone cannot charge the stack in the   Start-up charges VREFC through a path       row startup at ss
              10 ms budget at ss and 0 °C                 gated by SU_ACTIVE
R6   minor    A release error lowers the trip by Δ/k, so  Settled detector holds the release          row pg_valid_reference; ramps that stop
              PG can latch high on a ramp that stops just                                             5 and 15 mV below each trip (section 9)
              below the trip
R7   minor    bod judges PG at 0.54 V only; start-up      PG also counted at half of VDD from 0.3 V   rows bod_logic_rise_edges,
              sense offset is in no mismatch run                                                      bod_logic_fall_edges; start-up offset
                                                                                                      in bench su_mc (30 samples, tt)
R8   minor    Arithmetic slips in hysteresis, current     Tables corrected from simulated figures     README results table
              table and tap step
==== ======== =========================================== =========================================== ==========================================

5. Findings on the latch-free start-up
--------------------------------------

The start-up was then rebuilt without a latch (three level conditions in one
NAND3, a four-inverter sharpener, a replica of the core on VREFC while
active). One fresh reviewer, given only the specification and
doc/architecture.rst, worked cases through it by hand. The table below gives
each finding with its fix or the reason it stays open.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix or reason for none                      Covered by
==== ======== =========================================== =========================================== ==========================================
T1   serious  At ss and 0 °C the leakage pull-up of RUN_B RUN_B and SETTLED_B are tied to VDD by      row startup at ss (3.9 ms at 1.08 V,
              may lag a 10 µs ramp, so RUN reads true     cap_cmim so that they follow a fast ramp    18.0 ms at 1.32 V); rows ramps_edges and
              with the core off and no kick is given      (F17)                                       pg_valid_reference at tt
T2   serious  SETTLED rises at 75 % of the replica's      Release needs CLOSE as well, and PG then    row pg_valid_reference (output within
              leakage, with VREFC still 47 to 60 mV low;  needs the trip. The replica's 3σ mismatch   13 mV of its final value at PG's first
              the replica's mismatch can reach 26 %       is in no run yet                            rise) at every corner; replica mismatch
                                                                                                      in bench su_mc (30 samples, tt)
T3   serious  CLOSE is one-sided, so a dip that drops     Not fixed in this cut: a window CLOSE is    rows pg_valid_after_dip and
              VREFC while VREF holds on 5 pF never        the planned fix                             pg_back_after_dip (bench dips)
              re-arms, and PG returns on a reference
              19 % low at ss
T4   serious  At ss the trips are 1.27 and 1.23 V, so     Untrimmed spread, F3; trim is later work    rows pg_rise, function, vref_max at ss
              PG is low inside the range; at ff the                                                   and ff; rows pg_through_steps and
              rising trip is 0.68 V, below the 0.70 V                                                 ramps_below_trip at ss and ff (pending)
              stop of ramps_low
T5   minor    After a step down only MMIRROR pulls KICK   Re-arm threshold of 30 mV keeps PG high;    row pg_through_steps (bench steps)
              down, so VREFC sags about 23 mV for 0.7 ms  the sag is read from the steps bench
              at tt
T6   minor    The 7 to 9 unit CLOSE pair leaves about     Pair is 1 µm by 1 µm units; its offset is   start-up offset in a transient mismatch
              7 mV for its own offset; a larger offset    in no run yet                               run (pending)
              keeps CLOSE false
T7   minor    Hysteresis is 29 mV at tt, not 34 mV, and   Figures in doc/architecture.rst replaced    bench bod (35.5 mV at tt)
              the current table used IU of 5 nA           by simulated ones
==== ======== =========================================== =========================================== ==========================================

6. Findings on the leakage-referenced start-up
----------------------------------------------

The start-up was then redesigned around four level conditions (RUN, FED,
CLOSE, SETTLED), with the replica and its timing capacitor removed. One fresh
reviewer, given only the specification and the changed plan, worked cases
through it with single-device ngspice runs on the kit. The table gives each
finding with its fix and the run that covers it.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix or reason for none                      Covered by
==== ======== =========================================== =========================================== ==========================================
U1   serious  At rest the SETTLED mirror (0.15 µm by      Sense diode and mirror made 40 µm long and  bench top and ramps at ss; row
              10 µm) leaks 0.53 pA against 0.63 pA from   the reference two fingers, so the rest      su_mc_pg_rises (30 samples)
              one reference finger at ss and 0 °C; in 15  leakage is about a tenth of the reference
              % of mismatch samples SETTLED never rises
U2   serious  A falling VREFC drives SLEW below VSS, so   NMOS clamp (gate and drain at VSS) holds    rows pg_valid_after_dip and
              the recovery after a dip is not seen and PG SLEW near VSS while VREFC falls             pg_back_after_dip (bench dips)
              returns with VREF up to 71 mV low at ss
U3   serious  Buffer slew at 12·IU into 5 pF takes        Not seen in simulation: while the core is   row startup at ss (bench startup)
              27 ms at ss, so start-up misses 20 ms       kicked, KICK is tied to VREFC and the bias
                                                          branch, VBP and the buffer tail carry many
                                                          times IU, so VREF follows VREFC
U4   serious  The plan's stack sizes give 1.63 of spread  The stack is chosen by the recorded search  make stack-search (doc/error_budget.rst);
              and 0.44 V at ss                            at tt, ss and ff with the real loads        rows function, vref_max, pg_rise
U5   serious  FED with one sense PMOS asserts at          Two diode-connected PMOS in series with the bench top and ramps_low at ff, rows
              VDD - VREFC of 70 to 140 mV, so VDD of      sense: 0.42, 0.27 and 0.43 V at tt, ss and  bod_logic_rise_edges, pg_low_below_trip
              0.42 to 0.5 V is unguarded                  ff (single-block sweep)
U6   minor    CLOSE's threshold is 13 to 17 mV, not       Numbers corrected in doc/architecture.rst;  row release_margin (30 samples, mean less
              11 mV, and it never reacts to VREF above    a VREF above VREFC after a dip is caught by 3 sigma)
              VREFC                                       SETTLED (U2), so the window stays one-sided
U7   minor    Trip and hysteresis figures in the plan do  The figures in doc/architecture.rst are     bench bod
              not follow from k = 35/93 and 0.34 V        the simulated ones at VREF = 0.357 V, with
                                                          the comparator's 3 mV offset
U8   serious  Found in the first transient of the new     Mirror and second-stage devices 0.5 µm by   bench top at ff, row release_margin
              start-up, not by the review: at ff and      50 µm (W/L of 1/100)
              70 °C the 2 µm by 16 µm CLOSE mirror ran at
              a VGS of 33 mV, below 4 UT, and CLOSE never
              asserted
==== ======== =========================================== =========================================== ==========================================

7. Cases from the review of the first whole circuit
---------------------------------------------------

The first whole circuit was then reviewed against its benches and run logs,
with each case run on a scratch copy. The table gives each case with its fix
and the run that now covers it.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix or reason for none                      Covered by
==== ======== =========================================== =========================================== ==========================================
V1   serious  The stack read 0.507 V at ss and 0.267 V at A recorded search of leaker and cell sizes, make stack-search (doc/error_budget.rst,
              ff; "no sizing removes the spread" rested   with two cell kinds: 0.3436, 0.3574 and     section 6); rows function, vref_max,
              on 0.15 µm fingers only                     0.3538 V at tt, ss and ff                   pg_rise at every corner
V2   serious  A 6 mV bowl in temperature at tt, cause     The leaker's own gate current into its      make core-bowl (F20); row tc, met at tt,
              not shown                                   drain, up to 15 % of I1 at ss and 0 °C;     pending at ss and ff
                                                          four cells on a narrow-finger leaker
V3   serious  CLOSE left 3.4 mV of release margin at tt,  Pair of 4 µm² units, 5 against 8, mirror    row release_margin (30 samples, mean less
              and one sample in ten never released        0.5 µm by 50 µm: margin 2.7 mV at mean      3 sigma); rows su_mc_pg_rises,
                                                          less 3 sigma over 30 samples at tt          su_mc_vref_at_release
V4   serious  The startup row measured a timer of         Replica and timing capacitor removed; the   rows startup (bench startup) and
              picoamperes into a capacitor, and the       release waits for VREFC to stop rising      su_mc_startup (30 samples)
              replica held VREF 16 mV high until then     (SETTLED), and no sense load draws DC
                                                          current from VREFC
V5   serious  Operating points at ss were the transient   Nodesets of the running state; every        tests/measure.test op-1 to op-5; benches
              fallback's, not the running state           operating-point bench fails on the          tc, psrr, noise, mismatch, stability,
                                                          fallback or an unreleased start-up, and     release
                                                          the AC and noise benches on a supply
                                                          current outside the corner's band
V6   serious  Supply current follows the leakage, 754 nA  Reported at both temperature ends of every  doc/error_budget.rst, section 4; the
              at tt and 70 °C                             corner; a bias that does not follow the     pending item bias_follows_leakage
                                                          leakage was simulated in scratch and is
                                                          not built
V7   serious  Release on a starved core at ff, PG back    FED (supply headroom) and SETTLED (the      rows ramps_edges, bod_logic_rise_edges,
              after a dip with VREF 42.8 mV low, psrr at  core's recovery) in the start-up; VDD to    pg_valid_after_dip, psrr_100hz, sigma
              ss, sigma 0.90 %                            VREFC wiring shielded; 0.46 % of sigma
V8   minor    vref_buf.sch and vref_startup.sch were      vref_startup.sch is typed out by            make (the rule for xschem/vref_startup.sch)
              written by scripts not in the project       xschem/vref_startup.tcl, committed beside
                                                          it; vref_buf.sch states that it is
                                                          hand-maintained
==== ======== =========================================== =========================================== ==========================================

8. Findings on the comparator reset
-----------------------------------

Two devices were added to the CLOSE comparator so that it reads far until the
core runs (F40), and a third after the review. One fresh reviewer read only the specification and the
changed plan, worked the ramps and dips by hand and simulated a reduced
comparator on the kit. The table gives each finding with its fix and the run
that covers it.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix or reason for none                      Covered by
==== ======== =========================================== =========================================== ==========================================
W1   serious  MNEARRST with its source at VSS leaks into  Its source moved to MIRROR, which NEAR      bench release (30 samples, tt); dips and
              NEAR; at fs and 70 °C a 3 sigma device      equals while running, so it has no VDS      ramps at ff; the release bench with 30
              moves the release threshold to 0 mV and     (15.4 mV at ff, 70 °C and 4.5 sigma). With  samples at 70 °C at tt, ff and fs
              SU_ACTIVE stays high for good               MIRROR left free, NEAR followed it to       (section 9)
                                                          0.2 V on the ff ramp and PG pulsed with
                                                          VREF 72 mV low, so MMIRRST ties MIRROR to
                                                          VSS until RUN; its leakage can only widen
                                                          the window
W2   serious  The hold is let go at RUN, and a            None built. The case was not reproduced:    rows ramps_edges and pg_valid_reference
              comparator below about 1 % of its bias      on every ramp from 0.03 to 30 ms at every   (ramps, every corner), su_mc (10 us
              reads close even with NEAR at 0 V           corner VREF is within 0.47 mV at PG's       ramps, 30 samples), dips at every corner
                                                          first rise, and within 0.69 mV at release
                                                          in each of 30 mismatch samples. A
                                                          bias-ready flag (a replica load on VBP)
                                                          would remove the hazard and needs a
                                                          review of its own
W3   moderate The change acts only on power-up and on     Stated in the pending reason of             bench dips at tt, ss and ff
              long or hot 0.3 V dips; RUN stays high      pg_valid_after_dip; the 0.6 V dips remain
              through every 0.6 V dip                     open (F40)
W4   moderate One minimum device sets the release         Removed with W1: with no VDS its            bench release; section 9 (W1)
              threshold's spread at 70 °C                 mismatch no longer moves the threshold
W5   minor    The hold threshold (about 40 mV) falls to   Removed with W1 (40.6 mV or more)           bench steps at every corner
              19.8 mV at fs, 70 °C and 4.5 sigma
==== ======== =========================================== =========================================== ==========================================

9. Review runs outside CI
-------------------------

Five cases need runs longer than CI can hold, so `make review-runs`
(bench/review_runs.tcl) runs them through signoff sim on the whole circuit
and writes its results below. Each block names the command that wrote it.

Case R6 puts the supply just under each trip. A rising trip read on a ramp
differs from the static one by several mV: the comparator's delay lifts it
at ss (by 3 mV or more even at 2 mV/ms, F42), and at ff a supply held at the
ramp's trip gives no PG rise. At each corner the static rising trip is
therefore taken as the lowest of eleven held supplies, 2 mV apart from
12 mV under to 8 mV over the bod bench's 20 mV/ms trip, that gives a PG
rise within 25 ms. The falling trip
is that of the 20 mV/ms ramp, which the same delay puts under the static
one. Ramps from 0 V that stop 5 and 15 mV under the rising trip,
in 1 and 10 ms, must give no PG rise. Dips for 10 ms to 5 and 15 mV under
the falling trip must give one PG fall, and VREF must be within the
hysteresis (13 mV) of its final value at each PG rise.

.. near-trip-begin

Written by `make review-runs` on commit 7b9746c.

::

  Corner       Trip (V)  Stop (mV under)  Case                      Result
  tt_1p20V_27C 0.9048                     ramp at 20 mV/ms          static trip taken as 0.9048 V
  tt_1p20V_27C 0.9048    15               ramp up in 1.0 ms         met, 0 PG rises
  tt_1p20V_27C 0.9048    5                ramp up in 1.0 ms         met, 0 PG rises
  tt_1p20V_27C 0.9048    15               ramp up in 10.0 ms        met, 0 PG rises
  tt_1p20V_27C 0.9048    5                ramp up in 10.0 ms        met, 0 PG rises
  tt_1p20V_27C 0.8707    15               dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 6.03 mV
  tt_1p20V_27C 0.8707    5                dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 5.49 mV
  ss_1p08V_0C  0.9305                     ramp at 20 mV/ms          static trip taken as 0.9225 V
  ss_1p08V_0C  0.9225    15               ramp up in 1.0 ms         met, 0 PG rises
  ss_1p08V_0C  0.9225    5                ramp up in 1.0 ms         met, 0 PG rises
  ss_1p08V_0C  0.9225    15               ramp up in 10.0 ms        met, 0 PG rises
  ss_1p08V_0C  0.9225    5                ramp up in 10.0 ms        met, 0 PG rises
  ss_1p08V_0C  0.8920    15               dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 4.69 mV
  ss_1p08V_0C  0.8920    5                dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 4.20 mV
  ff_1p32V_70C 0.9301                     ramp at 20 mV/ms          static trip taken as 0.9321 V
  ff_1p32V_70C 0.9321    15               ramp up in 1.0 ms         met, 0 PG rises
  ff_1p32V_70C 0.9321    5                ramp up in 1.0 ms         met, 0 PG rises
  ff_1p32V_70C 0.9321    15               ramp up in 10.0 ms        met, 0 PG rises
  ff_1p32V_70C 0.9321    5                ramp up in 10.0 ms        met, 0 PG rises
  ff_1p32V_70C 0.8962    15               dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 0.74 mV
  ff_1p32V_70C 0.8962    5                dip for 10 ms             met, 1 PG falls, 2 rises, VREF within 0.73 mV

.. near-trip-end

Case M5 runs the whole-circuit bod at ss, 0 °C at 20 and 10 mV/ms. Both
trips must agree within 5 mV.

.. rate-begin

Written by `make review-runs` on commit 20e6f70.

::

  Ramp               Rising trip (V)  Falling trip (V)
  20 mV/ms           0.9305           0.8920
  10 mV/ms           0.9279           0.8929
  Shift              2.70 mV          0.91 mV (met against 5 mV)

.. rate-end

Case W1 runs the release bench with 30 mismatch samples at 70 °C: tt moved
to 70 °C, ff, and the fs crossing moved to 70 °C. The release margin at the
mean less 3 sigma must stay at 0 mV or above.

.. hot-mismatch-begin

Written by `make review-runs` on commit 9ff3ebf with changes not yet committed.

::

  Corner                     Release margin, mean less 3 sigma (mV)
  tt_1p20V_27C at 70 C       7.19 (met)
  ff_1p32V_70C               8.70 (met)
  fs_1p20V_27C at 70 C       not measured: 10 of 30 samples gave a margin, the smallest 3.48 mV

.. hot-mismatch-end

At the fs crossing the core itself is out of its range (VREFC 0.067 V at
70 °C in the operating point of sample 1, VREF 0.05 V at 27 °C in
doc/crossings.rst), and 20 of its 30 samples never released within the
bench's offset ramp. That case belongs with the skewed-corner misses that
only trim can mend (item crossings_misses of signoff/pending). At tt moved
to 70 °C and at ff every sample released, with the margins above.

The release margin at ss, 0 °C (the project's item release_margin_ss) is
run with 30 mismatch samples and the offset ramped at 1 mV/ms, since at the
release bench's 10 mV/ms the ramp outruns the comparator, whose bias is
smallest there.

.. slow-release-begin

Written by `make review-runs` on commit 7b9746c.

::

  Corner                     Release margin, mean less 3 sigma (mV)
  ss_1p08V_0C, 1 mV/ms       not measured: 27 of 30 samples gave a margin, the smallest 2.72 mV

.. slow-release-end

The four blocks of this section were written before the start-up was
changed (section 10) and were not run again on the changed start-up. The
rising trip at ss moved from 0.931 to 0.941 V with it (bench bod on the
schematics), so R6's holds and M5's two rates still stand to be run.

10. Findings on the start-up with a release timer
-------------------------------------------------

The review of the drawn IP (core and start-up from their merged extractions,
commit 7a337a2) ran the whole circuit through supply events in decks of its
own and read the netlists. Its four cases and what covers them are below.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix                                         Covered by
==== ======== =========================================== =========================================== ==========================================
D1   serious  PG high while VREF is far off: 56.7 mV at   Release timer, supply levels from the       rows vref_error_pg_high_tt, _ss, _ff (six
              ss after 10 ms at 0.3 V; a dip from 1.32 to ladder, supply-drop clamp, comparator well  worst events of each corner), make
              0.92 V at ss moved VREF by -17.7/+16.8 mV   on its tail, core gates tied to VDD,        supply-events (24 events at each corner,
              with PG high; a short power-off gave a      CLOSE and SETTLED after the timer (F52)     section 13), rows pg_valid_after_dip and
              30 µs PG pulse with VREF 75 mV low at tt                                                pg_through_steps
D2   serious  The start-up never switches itself off:     FED removed (its level comes from the       row startup_running_current (bench split,
              FED_N sits 0.22 to 0.26 V under VDD, 13 nA  ladder); logic at 0.15 µm; every flag at   every corner, at most 1.6 times IU/2)
              of through current at tt and 315 nA at ff,  a rail once released
              70 °C; SET_N 0.17 V under VDD at ss
D3   serious  PG rises at fs on VREF = 0.050 V            REF_OK (VREF over 20/93 of VDD) holds the   crossing row pg_low_skewed at sf and fs
                                                          start-up                                    (section 14)
D4   minor    pg_during_startup is 0.096 at ss against    The cause is stated in                      row pg_during_startup
              0.1                                         doc/error_budget.rst, section 5
==== ======== =========================================== =========================================== ==========================================

The plan that answers them was reviewed before it was built.

The plan was reviewed by a reviewer who
read only the specification and that plan and ran single devices and a
stand-in timer cell in ngspice. Its first version cleared the timer on
BOD_OK, kept the leakage-referenced FED and had no clamp; the table gives
what that review found and what changed.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix                                         Covered by
==== ======== =========================================== =========================================== ==========================================
R1   serious  At ss a 0.3 V dip for 10 ms returns with    Timer cleared by RUN, FED_OK and REF_OK     row vref_error_pg_high (events 5 to 8 at
              VREFC overshooting by 28 mV, about 1 ms to  sized for 1.3 ms at ss (0.66 pF); the       ss, make supply-events); rows pg_rise and
              fall under 13 mV; a 0.37 ms timer releases  headroom level FED_OK from a ladder tap     pg_hysteresis; make review-runs (rate)
              at about 21 mV. A longer timer cleared by   (VDD over 0.76 to 0.82 V at every corner)
              BOD_OK delays the rising trip by up to      in place of FED (0.27 V of headroom at ss)
              17 mV at 20 mV/ms and fails the 20 against
              10 mV/ms agreement (8.7 mV against 5 mV)
R2   moderate The Schmitt trigger switches at 0.60 to     Timer budgeted at the simulated threshold   bench split (running state), records of
              0.64 of VDD, not half, so the timer is 30 % (0.6 of VDD)                                make supply-events
              longer than budgeted
R3   moderate A step to 30 mV over the falling trip       CLOSE comparator's PMOS in a well on their  row vref_error_pg_high (events 17 to 20),
              leaves PG high, and VREF moved +12.2 mV at  tail; KICK and VBP tied to VDD by 0.3 and   row pg_through_steps; section 12
              tt against 13 mV; no level can see it       1 pF (section 12)
R4   minor    The timer's stack conducts backwards when   The supply-drop clamp clears the timer      row vref_error_pg_high (events 1 to 12,
              VBP collapses, so TIMER follows VDD down;   from HOLD's stored level, whatever VDD      21 to 24)
              at 0.3 V the reset NMOS sinks 0.45 nA       has fallen to
R5   minor    The row judges PG from 0.3 V of VDD, the    Kept at 0.3 V, the level from which the     measure::report_events, tests/measure.test
              level of one dip; which side a 0.3 V hold   logic rows judge PG; the 0.3 V holds sit
              falls on depends on rounding                0.4 µV under it behind the 10 Ω source,
                                                          so their edges are judged and their holds
                                                          are not (stated with the record)
R6   minor    The plan's REF_OK window was wrong: with    The window is stated as a dead-core check   crossing row pg_low_skewed (sf, fs)
              PG high it is 0.240 to 0.293 V up to 0.420  in doc/architecture.rst, with these
              to 0.513 V, above the 0.42 V output ceiling numbers
==== ======== =========================================== =========================================== ==========================================

11. Findings on the changed start-up, second version
----------------------------------------------------

The plan that answered section 10 (timer cleared by the core's levels, FED_OK
and REF_OK from the ladder, the supply-drop clamp, the comparator's well on
its tail and the core's two capacitors to VDD) went to a second reviewer
with the same brief, who ran the clamp as a sub-circuit of kit devices.

==== ======== =========================================== =========================================== ==========================================
No.  Severity Failing case                                Fix                                         Covered by
==== ======== =========================================== =========================================== ==========================================
Q1   moderate At ss HOLD charges only through a 0.15 µm   HOLD's diode 10 µm by 1 µm: the 0.6 V dip   row vref_error_pg_high (events 9 to 12
              by 2 µm diode and lags VDD by 0.14 V 5 ms   fires the clamp within 1 µs of its edge     at ss), make supply-events
              after a 30 µs ramp, so a 1 µs dip to 0.6 V  2 ms after the ramp
              gives DROP 0.28 V and no clamp
Q2   moderate T_blank is 1.20 ms at ss by hand, 1.08 ms   CTIMER 30 µm by 30 µm (1.35 pF): about      make supply-events at ss (events 5 to 8)
              at the low capacitor corner, against about  2.4 ms at ss, 0.46 ms at tt, 64 µs at ff
              1 ms for the ss overshoot to decay
Q3   moderate The fs crossing holds SU_ACTIVE high        Listed as a miss of the crossings with its  crossing row pg_low_skewed (sf, fs),
              forever on VREF = 0.050 V: the output is    figures (signoff/pending,                   make crossings
              86 % low and the start-up never switches    crossings_misses); only trim moves the core
              off                                         at fs
Q4   minor    The clamp's pull-down follows the CLOSE     None built: a clamp that fires drops PG     row vref_error_pg_high (events 17 to 20
              comparator's split (0.06 to 0.19 IU once    safely. The trip is a fall of 0.29 to       at ff), row pg_through_steps
              the window widens), so at ff the clamp      0.35 V at ff and about 0.33 V at tt, and
              fires on falls of 0.29 to 0.35 V and the    steps of 1.32 to 1.08 V stay below it
              dip to 30 mV over the falling trip drops PG
Q5   minor    HOLD settles 16 to 57 mV under VDD, and     doc/architecture.rst says so: for long      row vref_error_pg_high (events 8, 12,
              after a power-off it is under 0.5 V in      dips the levels and the timer hold PG low,  24 at ff)
              0.35 ms at ff, so long dips rest on the     not the clamp
              logic at 0.3 V
==== ======== =========================================== =========================================== ==========================================

12. Supply steps that leave PG high
-----------------------------------

A step that stays above the falling trip leaves PG high, so VREF must hold
through it. The paths from VDD into VREFC were separated in scratch runs
(extracted core and start-up of commit 7a337a2, the other blocks as
schematics), each cut by feeding one block an ideal copy of VREFC or by
slowing one group's supply edge. The table gives each path's share of
VREFC's 21.1 mV dip on a step from 1.2 to 0.90 V in 1 µs at tt.

============================================== ===========
Path into VREFC                                Share (mV)
============================================== ===========
Gate-to-well capacitance of the start-up's     8.1
comparator PMOS (wells on VDD)
Through the comparator's TAIL node             3.5
Start-up wiring between VDD and VREFC          1.9
Cascode and bias gates lagging VDD (core)      6.6
Buffer input                                   0.5
============================================== ===========

The changes were tried one at a time, and the table gives VREF's excursion
down and up (mV) on the same step at tt.

================================================ =============
Change                                           VREF (mV)
================================================ =============
None                                             -10.9/+12.3
Start-up comparator's PMOS in a well on TAIL     -5.7/+6.7
KICK to VDD 0.3 pF and VBP to VDD 1 pF           -8.6/+8.3
CFILTER doubled (2.7 pF)                         -8.0/+8.8
Well on TAIL with both capacitors (built)        -3.3/+3.2
================================================ =============

With the built change, VREF moved -2.5/+2.5 mV at tt, -5.3/+6.8 mV at ss and
-1.3/+1.2 mV at ff on steps of 1.32 to 1.08 V, and -3.5/+4.5 mV at ss for
1.08 to 0.922 V and -2.3/+2.1 mV at ff for 1.32 to 0.92 V. The supply
current, VREF, PSRR at 100 Hz at tt and ff and the start-up at every corner
were unchanged within 0.3 %.

13. Supply events
-----------------

The events bench runs 24 supply events at each corner (`make supply-events`):
from the corner's supply, dips to 0 V, 0.3 V, 0.6 V, 15 mV under the falling
trip and 30 mV over it, each held 10 µs, 100 µs, 1 ms and 10 ms with 1 µs
edges, and the supply switched off (a 10 ns fall to 0 V) for the same times
and back on the specification's 10 µs ramp. Each run starts from the running
state at the corner's supply (an operating point from the project's
nodesets, refused if ngspice reached it only through its transient
fallback) and holds the supply 1 ms before the event. VREF must stay within
13 mV of its final value (the mean of the run's last 2 ms, refused if VREF
still moves by 0.5 mV between its last two 1 ms windows) at every instant
while PG is high (above half of VDD, from 0.3 V of VDD). The 0.3 V holds sit
0.4 µV under 0.3 V behind the 10 Ω source, so only their edges are judged.
CI runs the six worst cases of each corner as the record below found them.

.. supply-events-begin

Written by `make supply-events` on commit 4bbfb30 with changes not yet committed.

::

  Corner        Event  Supply event                                     Error (mV)  PG rises  PG final  Result
  tt_1p20V_27C  1      dip to 0 V for 10 µs                             7.67        2         1.000     met
  tt_1p20V_27C  2      dip to 0 V for 100 µs                            7.67        2         1.000     met
  tt_1p20V_27C  3      dip to 0 V for 1 ms                              7.67        2         1.000     met
  tt_1p20V_27C  4      dip to 0 V for 10 ms                             7.67        2         1.000     met
  tt_1p20V_27C  5      dip to 0.3 V for 10 µs                           7.15        2         1.000     met
  tt_1p20V_27C  6      dip to 0.3 V for 100 µs                          7.15        2         1.000     met
  tt_1p20V_27C  7      dip to 0.3 V for 1 ms                            7.15        2         1.000     met
  tt_1p20V_27C  8      dip to 0.3 V for 10 ms                           7.15        2         1.000     met
  tt_1p20V_27C  9      dip to 0.6 V for 10 µs                           4.95        2         1.000     met
  tt_1p20V_27C  10     dip to 0.6 V for 100 µs                          4.95        2         1.000     met
  tt_1p20V_27C  11     dip to 0.6 V for 1 ms                            4.95        2         1.000     met
  tt_1p20V_27C  12     dip to 0.6 V for 10 ms                           4.95        2         1.000     met
  tt_1p20V_27C  13     dip to 15 mV under the falling trip for 10 µs    6.10        2         1.000     met
  tt_1p20V_27C  14     dip to 15 mV under the falling trip for 100 µs   3.86        2         1.000     met
  tt_1p20V_27C  15     dip to 15 mV under the falling trip for 1 ms     3.84        2         1.000     met
  tt_1p20V_27C  16     dip to 15 mV under the falling trip for 10 ms    3.84        2         1.000     met
  tt_1p20V_27C  17     dip to 30 mV over the falling trip for 10 µs     4.69        1         1.000     met
  tt_1p20V_27C  18     dip to 30 mV over the falling trip for 100 µs    3.26        1         1.000     met
  tt_1p20V_27C  19     dip to 30 mV over the falling trip for 1 ms      3.24        1         1.000     met
  tt_1p20V_27C  20     dip to 30 mV over the falling trip for 10 ms     3.24        1         1.000     met
  tt_1p20V_27C  21     switched off for 10 µs                           5.00        2         1.000     met
  tt_1p20V_27C  22     switched off for 100 µs                          5.00        2         1.000     met
  tt_1p20V_27C  23     switched off for 1 ms                            5.00        2         1.000     met
  tt_1p20V_27C  24     switched off for 10 ms                           5.00        2         1.000     met
  ss_1p08V_0C   1      dip to 0 V for 10 µs                             18.13       2         1.000     missed
  ss_1p08V_0C   2      dip to 0 V for 100 µs                            8.87        2         1.000     met
  ss_1p08V_0C   3      dip to 0 V for 1 ms                              8.81        2         1.000     met
  ss_1p08V_0C   4      dip to 0 V for 10 ms                             8.77        2         1.000     met
  ss_1p08V_0C   5      dip to 0.3 V for 10 µs                           11.08       2         1.000     met
  ss_1p08V_0C   6      dip to 0.3 V for 100 µs                          11.08       2         1.000     met
  ss_1p08V_0C   7      dip to 0.3 V for 1 ms                            11.76       2         1.000     met
  ss_1p08V_0C   8      dip to 0.3 V for 10 ms                           40.89       2         1.000     missed
  ss_1p08V_0C   9      dip to 0.6 V for 10 µs                           3.83        2         1.000     met
  ss_1p08V_0C   10     dip to 0.6 V for 100 µs                          3.83        2         1.000     met
  ss_1p08V_0C   11     dip to 0.6 V for 1 ms                            3.84        2         1.000     met
  ss_1p08V_0C   12     dip to 0.6 V for 10 ms                           4.76        2         1.000     met
  ss_1p08V_0C   13     dip to 15 mV under the falling trip for 10 µs    1.63        1         1.000     met
  ss_1p08V_0C   14     dip to 15 mV under the falling trip for 100 µs   3.51        2         1.000     met
  ss_1p08V_0C   15     dip to 15 mV under the falling trip for 1 ms     5.22        2         1.000     met
  ss_1p08V_0C   16     dip to 15 mV under the falling trip for 10 ms    4.21        2         1.000     met
  ss_1p08V_0C   17     dip to 30 mV over the falling trip for 10 µs     1.26        1         1.000     met
  ss_1p08V_0C   18     dip to 30 mV over the falling trip for 100 µs    2.66        1         1.000     met
  ss_1p08V_0C   19     dip to 30 mV over the falling trip for 1 ms      4.10        1         1.000     met
  ss_1p08V_0C   20     dip to 30 mV over the falling trip for 10 ms     3.27        1         1.000     met
  ss_1p08V_0C   21     switched off for 10 µs                           14.67       2         1.000     missed
  ss_1p08V_0C   22     switched off for 100 µs                          4.21        2         1.000     met
  ss_1p08V_0C   23     switched off for 1 ms                            4.12        2         1.000     met
  ss_1p08V_0C   24     switched off for 10 ms                           4.11        2         1.000     met
  ff_1p32V_70C  1      dip to 0 V for 10 µs                             8.62        2         1.000     met
  ff_1p32V_70C  2      dip to 0 V for 100 µs                            8.62        2         1.000     met
  ff_1p32V_70C  3      dip to 0 V for 1 ms                              8.62        2         1.000     met
  ff_1p32V_70C  4      dip to 0 V for 10 ms                             8.62        2         1.000     met
  ff_1p32V_70C  5      dip to 0.3 V for 10 µs                           7.84        2         1.000     met
  ff_1p32V_70C  6      dip to 0.3 V for 100 µs                          7.84        2         1.000     met
  ff_1p32V_70C  7      dip to 0.3 V for 1 ms                            7.84        2         1.000     met
  ff_1p32V_70C  8      dip to 0.3 V for 10 ms                           7.84        2         1.000     met
  ff_1p32V_70C  9      dip to 0.6 V for 10 µs                           5.42        2         1.000     met
  ff_1p32V_70C  10     dip to 0.6 V for 100 µs                          5.42        2         1.000     met
  ff_1p32V_70C  11     dip to 0.6 V for 1 ms                            5.42        2         1.000     met
  ff_1p32V_70C  12     dip to 0.6 V for 10 ms                           5.42        2         1.000     met
  ff_1p32V_70C  13     dip to 15 mV under the falling trip for 10 µs    2.90        2         1.000     met
  ff_1p32V_70C  14     dip to 15 mV under the falling trip for 100 µs   2.90        2         1.000     met
  ff_1p32V_70C  15     dip to 15 mV under the falling trip for 1 ms     2.90        2         1.000     met
  ff_1p32V_70C  16     dip to 15 mV under the falling trip for 10 ms    2.90        2         1.000     met
  ff_1p32V_70C  17     dip to 30 mV over the falling trip for 10 µs     2.60        1         1.000     met
  ff_1p32V_70C  18     dip to 30 mV over the falling trip for 100 µs    2.60        1         1.000     met
  ff_1p32V_70C  19     dip to 30 mV over the falling trip for 1 ms      2.60        1         1.000     met
  ff_1p32V_70C  20     dip to 30 mV over the falling trip for 10 ms     2.60        1         1.000     met
  ff_1p32V_70C  21     switched off for 10 µs                           6.94        2         1.000     met
  ff_1p32V_70C  22     switched off for 100 µs                          6.94        2         1.000     met
  ff_1p32V_70C  23     switched off for 1 ms                            6.94        2         1.000     met
  ff_1p32V_70C  24     switched off for 10 ms                           6.94        2         1.000     met
  Worst six at tt_1p20V_27C: events 4, 1, 2, 3, 5, 6
  Worst six at ss_1p08V_0C: events 8, 1, 21, 7, 5, 6
  Worst six at ff_1p32V_70C: events 1, 2, 3, 4, 5, 6

.. supply-events-end

The change not yet committed when the record was written was README.md
alone. At tt and ff every event is met (worst 7.67 and 8.62 mV, the fall of
a dip to 0 V before the clamp acts). At ss three events miss: a dip to 0.3 V
for 10 ms (40.9 mV), a dip to 0 V for 10 µs (18.1 mV) and a switch-off for
10 µs (14.7 mV). After a deep dip the drawn core's VREFC overshoots and VREF
moves again after the release (doc/failures.rst, F51), and the row
vref_error_pg_high_ss stays on signoff/pending.

14. Power-good on a reference out of range
------------------------------------------

At the skewed crossings the threshold shifts of the core's devices add, so
VREF is far out of 0.30 to 0.42 V, which only trim mends. PG must stay low
there (crossing row pg_low_skewed, PG at most 0.1 of VDD once the supply is
up, top bench on the schematics). At sf BOD_OK never rises in the supply
range, and at fs REF_OK holds the start-up, so the start-up never releases
and draws its active current.

.. skewed-pg-begin

Written by `make review-runs` on commit 2953cb1.

::

  Corner         VREF (V)  PG's largest share of VDD  Result
  sf_1p20V_27C   0.7662    0.000373                   met
  fs_1p20V_27C   0.0499    2.14e-06                   met

.. skewed-pg-end

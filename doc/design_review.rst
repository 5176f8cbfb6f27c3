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
first whole circuit. Each finding below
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

Four cases need runs longer than CI can hold, so `make review-runs`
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

.. ----------------------------------------------------------------------------
.. design_review.rst : review findings, fixes and covering runs
.. ----------------------------------------------------------------------------

hairline-vref design review
===========================

1. Method
---------

The plan was reviewed twice by reviewers who had no part in it and who read
only the specification and the plan. They worked concrete cases by hand
arithmetic; nothing was simulated in the reviews. The architecture was then
changed and reviewed once more in the same way (section 4), and again after
the start-up was rebuilt without a latch (section 5). Each finding below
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
M3   minor    PG share of VDD from t = 0 reads the output pg_startup_frac from t = 0 until          tests/measure.test (top, largest-1)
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
R1   serious  The untrimmed spread (+41 % at ss, -24 % at The spread is the cells' threshold           rows function, vref_max, pg_rise at ss and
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
              PG can latch high on a ramp that stops just                                             5 and 15 mV below each trip (pending)
              below the trip
R7   minor    bod judges PG at 0.54 V only; start-up      PG also counted at half of VDD from 0.3 V   rows bod_logic_rise_edges,
              sense offset is in no mismatch run                                                      bod_logic_fall_edges; start-up offset
                                                                                                      in a transient mismatch run (pending)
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
T1   serious  At ss and 0 °C the leakage pull-up of RUN_B RUN_B and SETTLED_B are tied to VDD by     row startup at ss (3.9 ms at 1.08 V,
              may lag a 10 µs ramp, so RUN reads true     cap_cmim so that they follow a fast ramp    18.0 ms at 1.32 V); rows ramps_edges and
              with the core off and no kick is given      (F17)                                       pg_valid_reference at tt
T2   serious  SETTLED rises at 75 % of the replica's      Release needs CLOSE as well, and PG then    row pg_valid_reference (output within
              leakage, with VREFC still 47 to 60 mV low;  needs the trip. The replica's 3σ mismatch   13 mV of its final value at PG's first
              the replica's mismatch can reach 26 %       is in no run yet                            rise) at every corner; replica mismatch
                                                                                                      in a transient mismatch run (pending)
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

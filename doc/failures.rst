.. ----------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

hairline-vref design failures
=============================

Each entry is a failure met while designing the first circuit, its cause and
its fix. Figures come from runs of the block alone or of the whole circuit at
the corner named. Entries marked "scratch" were runs of a candidate netlist
outside the project that were not kept; the fix that they led to is in the
schematics and is covered by the row named.

1. Core
-------

F1. Gate current swamps a long leaker at ss and 0 °C (scratch)
    A leaker of six 0.13 µm units in series carried only 2 pA of channel
    current at ss, 1.08 V, 0 °C, and the current grew by 60 % along the chain
    from gate tunnelling. The output rose to 0.67 V at 0 °C. Cause: gate
    current scales with area and channel current with W/L, so a long composite
    leaker loses to the gate. Fix: one 0.13 µm leaker, wide, with no series
    units.

F2. Cascode gate on VBP starves the leaker (scratch)
    With the cascode gate on VBP, the leaker's VSD was 7 to 37 mV, the leaker
    ran in its linear region and the line sensitivity was 61 mV over the range.
    Cause: the unit PMOS and the cascode have nearly the same VSG at these
    currents. Fix: a second PMOS diode (MSHIFT) below MBIAS sets the cascode
    gate (KICK), which holds the leaker's VSD near 0.3 V.

F3. Untrimmed process spread of the core
    The output is 0.357 V at tt, 0.506 V at ss, 1.08 V, 0 °C and 0.267 V at
    ff, 1.32 V, 70 °C (operating point of core and buffer). Cause: the kit's
    ss and ff corners shift the threshold difference of each cell by about
    +16 and -13 mV (make cell-sweep at ss and ff), and five cells add the
    shifts together with the body effect. The same threshold difference sets
    the cell's zero-TC voltage, so no sizing removes the spread. Three
    designs were tried: six cells (scratch, 0.48 V at ss and 0.19 V at ff),
    five cells with the cascode on VBP (scratch, 0.46 and 0.26 V) and the
    present five cells with the cascoded bias branch (0.51 and 0.27 V).
    Consequence: rows function, vref_max and pg_rise fail at ss and ff, and
    PG never rises at ss at 1.08 V. Fix: none without trim, which is later
    work. The rows stay on signoff/pending.

F4. Line sensitivity followed the bias branch (scratch)
    Line sensitivity was 3.1 %/V at ss and 3.0 %/V at ff. Cause: MMIRROR's
    drain moves with VDD, so IU and both bias VSGs followed VDD, and the
    leaker's VSD moved by 10 mV over the range. Through the leaker's DIBL
    this moved the output by 0.35 V per volt of VSD. Fix: an NMOS cascode
    (MNCAS, gate on VREFC) holds MMIRROR's drain. Line is now 0.22 %/V at tt,
    1.26 %/V at ss and 0.23 %/V at ff (row line).

F5. PSRR at 100 Hz fell to 27 dB at ss (bench psrr)
    Cause: the stack's small-signal resistance is about 3 GΩ at ss and 0 °C,
    where the leakage current is 0.14 nA, and the cascode's drain junction
    and overlap capacitance couple VDD into VREFC. Fix: a 0.6 pF cap_cmim on
    VREFC (CFILTER). PSRR at 100 Hz is now 36 dB at ss (row psrr_100hz).

F6. Core mismatch 2.4 % (bench mismatch)
    Cause: the kit's mismatch library draws L and W once per instance, not per
    finger, and a 2 nm draw of the 0.13 µm leaker moves all five cells
    together. Fix: the leaker is 16 units and each cell 12 units, and both
    areas were doubled. Sigma is now 0.90 % of the output at tt (row sigma).

F7. Box temperature coefficient above 200 ppm/°C
    Attempts: six cells with zero TC near 0.39 V, 279 ppm/°C at tt
    (scratch); five cells of 650 fingers, 288 ppm/°C (scratch); five cells of
    600 fingers, 229 ppm/°C (bench tc); the present 12 units of 104 fingers
    per cell, 246 ppm/°C at tt and 277 ppm/°C at ff (bench tc). Cause: with
    the linear terms cancelled, the stack keeps a curvature of about 5 mV over
    0 to 70 °C (lowest near 30 °C), which alone is about 200 ppm/°C at
    0.357 V. Fix: none yet. The row stays on signoff/pending.

F8. Leaker finger width moved the output by 16 mV (bench mismatch)
    The schematic first used 5 µm fingers where the sizing sweep had used
    2.5 µm, and the output fell from 0.342 to 0.326 V. Cause: the narrow-width
    effect of the kit's PMOS. Fix: the schematic states the finger count
    (2.5 µm fingers).

2. Buffer
---------

F9. Systematic offset of -3 mV
    Cause: the mirror diode sits near 0.2 V while the output side sits at the
    reference, and the kit's NMOS current rises by about 10 % over that drain
    swing even at 12 µm. Fix: none in a five-transistor stage; the offset is
    carried in the error budget. It is -2.9 mV at tt, -4.4 mV at ss and
    -1.1 mV at ff (operating point of core and buffer).

3. Brown-out detector
---------------------

F10. Double edge at the rising trip at ff (bench/block/bod_ramp.spice)
     At ff with 500 nA of bias, BOD_OK sat near half of VDD for about 60 µs,
     and the load inverter's crossover current drooped VDD through the
     supply resistance, which pulled VDIV down with it. Fix: internal
     hysteresis (M8, M9) that adds about 1/16 of the side current to the
     first-stage node while BOD_OK is high, so the output snaps through.

F11. Solver stop at the ss trip (bench/block/bod_ramp.spice)
     The default abstol stopped the ss ramp with "timestep too small" at the
     trip. Fix: the block benches use abstol=1e-14.

4. Start-up
-----------

F12. Hold latch read a mid-rail flag (scratch)
     The first start-up held SU_ACTIVE in a latch set by SETTLED_B. At ss
     and 0 °C SETTLED_B sat near mid-rail for several milliseconds while the
     replica current crossed its threshold, and the latch resolved either way
     from run to run of slightly different netlists. Cause: a latch fed by a
     nA-driven node has no defined state while that node is mid-rail. Fix:
     no latch. SETTLED is an inverter of SETTLED_B with 20 % hysteresis in the
     sense pair, and every release condition is a level (row
     pg_valid_reference).

F13. Floating re-arm node stopped the solver (bench top, scratch)
     The nine re-arm units (MWIDE) were switched onto the comparator by
     MWIDESW alone. While SU_ACTIVE was high their drain node WIDE had no DC
     path, and the whole-circuit run stopped with "timestep too small" at
     the node vdd. Found by removing devices one at a time. Fix: MWIDEDUMP
     sinks WIDE to VSS while the start-up is active, which also keeps the
     comparator's tail current constant across the switch.

F14. PG rose on the slow fall of SU_ACTIVE (bench top)
     pg_startup_frac was 0.41 at tt. SU_ACTIVE followed the comparator's
     second stage, which is biased at IU/4 and fell over about 0.5 µs, and
     the power-good gate switched while SU_ACTIVE was still at half of VDD.
     Fix: four inverters sharpen SU_ACTIVE to a fall of tens of picoseconds,
     and PG now rises only after SU_ACTIVE has crossed (0.044 at tt, bench
     top).

F15. Sharpener inside the re-arm loop broke the operating point (bench tc)
     With the sharpened SU_ACTIVE also driving the re-arm switch and the
     replica switch, the loop gain around the re-arm hysteresis was very
     high and the operating point at 0 °C did not converge. Fix: the loop is
     closed on ACTIVE_RAW, before the sharpener, and SU_ACTIVE only leaves
     the block.

F16. Solver stalls at switching edges (every transient bench)
     The whole-circuit runs stopped with "timestep too small" at the node
     vdd, at the release, at the settled flag or at the brown-out trip.
     Which run stopped changed with any small change to the netlist, yet a
     stopping run stopped at the same instant with trapezoidal or Gear
     integration, KLU or the default matrix solver and any pivot setting.
     Source impedance, supply decoupling and an ideal ladder did not
     remove it. In a scratch copy of the kit's models, setting swigate = 0
     (no gate current) let every one of the stopping runs finish, so the
     stall comes from the MOS model's gate-current terms at an edge; the
     gate current itself matters here (F1) and stays on. The default charge
     tolerance (1e-14 C) is also far above the charge that a 1 fF node
     moves, so the step control did not see the edge coming. Fix: first-order
     Gear (maxord = 1), trtol = 1, abstol = 1e-14 and chgtol = 1e-18 in every
     transient bench, and estimated wire loads of 1 to 3 fF on the start-up
     and comparator nets and on PG and its load cell. On eight runs that had
     stopped (top, startup and bod at tt, each with a changed netlist or
     supply), this setting finished all eight in 79 s on eight cores,
     against one of eight with second-order Gear and abstol = 1e-14 alone
     (scratch). The bod run takes about two minutes with it.

F17. PG rose at 0.39 V on a 1 ms ramp (bench ramps at tt)
     PG rose with VDD at 0.387 V and VREF 283 mV below its final value,
     then fell and rose again at the trip. At that supply the start-up
     comparator was starved, its output stage read VREF as close, and the
     flags RUN and SETTLED, whose nodes start at 0 V, read the core as
     running and settled. Fix: the comparator's sides were swapped so that
     the output side (VREFC, 9 units) must win to assert CLOSE and a starved
     comparator reads far, and RUN_B and SETTLED_B are tied to VDD by
     cap_cmim of 37 and 96 fF so that they follow a fast ramp. All seven
     ramps at tt then give one PG edge, at 0.94 V or above, with VREF within
     1.05 mV of its final value (bench ramps).

F18. Start-up never released after the swap (bench top, scratch)
     With the sides swapped, CLOSE stayed low at tt. The 2 µm by 2 µm mirror
     ran at a VGS of 39 mV, below 4 UT, so its output never saturated and
     the output node rose only to 58 mV, too little for the second stage.
     Fix: mirror of 0.5 µm by 8 µm (same area, VGS above 4 UT) and a second
     stage device of 0.15 µm by 10 µm, a quarter of the mirror. Release is
     at 0.28 ms at tt (bench top).

5. Measurements
---------------

F19. PG's own edge read as PG below the trip (bench bod)
     pg_low_below_trip read 0.59 at tt. Samples were judged against half of
     VDD by their time against PG's crossing of the fixed 0.54 V, so the
     samples of PG's own edge between half of VDD (0.47 V) and 0.54 V
     counted as PG high below the trip. Judging by crossings of half of VDD
     instead made the figure 0.4998 on every clean edge, a pass by
     construction. Fix: PG is judged from 0.3 V of supply up to 5 mV below
     each trip, a quarter of a millisecond of the 20 mV/ms ramp, which
     leaves out the edge itself. tests/measure.test report-7 holds a slow
     edge that read 0.55 before the fix; report-2 still catches PG
     returning while the core starves.

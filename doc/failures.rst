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
    the cell's zero-TC voltage. Three designs were tried: six cells
    (scratch, 0.48 V at ss and 0.19 V at ff), five cells with the cascode on
    VBP (scratch, 0.46 and 0.26 V) and five cells with the cascoded bias
    branch (0.51 and 0.27 V). The conclusion then drawn, that no sizing
    removes the spread, rested on a sweep of 0.15 µm fingers only and was
    wrong: the kit moves the width term of each threshold apart from its
    length terms, so the finger width sets the sign of a cell's shift. Fix:
    the stack search of F24.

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

F20. Temperature bowl of the core (make core-bowl)
     The five-cell core gave 0.3666, 0.3598 and 0.3642 V at 0, 35 and 70 °C
     at tt, a bowl of 5.6 mV, and 0.5117, 0.4805 and 0.4889 V at ss, a bowl
     of 19.8 mV. The run takes the suspected causes out one at a time.
     Without the VREFC gate loads the bowl is 5.5 mV at tt and 19.3 mV at ss,
     with the leaker held at 0.3 V it is 5.0 and 14.2 mV, and with every cell
     held in saturation it is still 4.8 mV at tt. The leaker's own gate
     current, from its gate at VDD into its drain, is 2.2 % of its drain
     current at tt and 14.8 % at ss at 0 °C, and 0.1 and 0.4 % at 70 °C. In a
     scratch copy of the models with swigate = 0 the bowl fell to 3.9 mV at
     tt and 7.8 mV at ss. Cause: at ss, mainly the leaker's gate current,
     raised by the 0.45 V across the leaker there, which lifts the cold end.
     At tt, the thresholds' own curvature (about 1 mV per cell) and the same
     gate current. The VREFC gate loads, the drift of KICK and the low drain
     voltage of the cells are not the cause. Fix: four cells in place of five,
     and a leaker of 0.5 µm fingers, whose higher VREF0 per cell allows the
     fourth cell to go. The bowl is now 4.1 mV at tt and 11.3 mV at ss (make
     core-bowl, line vrefc_n), and the box TC at tt is 186 ppm/°C (bench tc).
     The ss bowl remains (F22).

F21. IU tracking the leakage swamps the hot current (scratch)
     The bias branch sets the leaker's VSD as VSG(MBIAS) + VSG(MSHIFT) -
     VSG(MCAS). IU comes from MMIRROR, a 4 µm NMOS on CELL2, and does not
     track I1 (IU/I1 is 0.9 at tt, 36 at ss and 0.07 at ff), so VSD runs from
     0.20 V at ff to 0.45 V at ss and, through the leaker's DIBL, spreads the
     output. A mirror that copies the bottom cell (same L and fingers, on
     CELL1) tracked I1 at every corner and brought the five-cell core's
     corner spread from 1.91 to 1.45 (ss VSD 0.26 V). It also made IU follow
     I1 to 700 nA at ff and 70 °C, so that every bias of the IP would rise
     tenfold when hot, and a stack search with it (scratch) found no stack
     under 389 ppm/°C at ss. Not kept. MMIRROR stays a long device on CELL2,
     resized to 0.81 µm for IU of 8.5 nA at tt.

F22. Box TC above 200 ppm/°C at ss and ff (bench tc)
     The present core gives 186 ppm/°C at tt, 599 at ss and 302 at ff. Three
     attempts: five cells on a leaker of 2.5 µm fingers (the first core,
     253, 920 and 280 ppm/°C, bench tc); four cells on a leaker of 0.5 µm
     fingers, the best of the stack search of doc/error_budget.rst, section
     6, where no stack with a TC at tt under 200 ppm/°C has less than
     556 ppm/°C at ss (the present core); and the four-cell core with MSHIFT
     widened from 4 to 8, 16 and 32 µm to lower the leaker's VSD at ss
     (scratch, at two thirds of the present size, 603, 608 and 676 ppm/°C at
     ss, ff worse). Cause: the leaker's gate current at ss and 0 °C (F20),
     7 to 15 % of I1 for the leaker geometries that the kit allows at the VSD
     of the bias branch, and 4 to 6 % at best with the VSD held at 0.12 to
     0.2 V by an ideal source (scratch, where a four-cell stack still gave
     238 ppm/°C at ss).
     Consequence: row tc is missed at ss and ff. Fix: none in sizing. The
     row stays on signoff/pending.

F23. Operating point at ss lands in a wrong state (benches tc, line, psrr)
     With the four-cell core (at two thirds of its present size), the
     whole-circuit operating point at ss fell back to a transient one and
     gave 0.416 V at 0 °C in bench tc (TC read as 2874 ppm/°C), 23.9 dB in
     bench psrr and 10.2 %/V in bench line, and line at ff did not converge. Cause: the nodesets hold only VREFC, KICK
     and VBP, and the cell nodes start far from their running values. Fix:
     nodesets for CELL1 to CELL3 and LEAK near a settled operating point,
     the same at every corner:

         .nodeset v(xdut.vrefc)=0.355 v(vref)=0.352 v(xdut.kick)={vdd-0.58} v(xdut.vbp)={vdd-0.29}
         .nodeset v(xdut.xcore.cell1)=0.07 v(xdut.xcore.cell2)=0.15 v(xdut.xcore.cell3)=0.248 v(xdut.xcore.leak)={vdd-0.29}

     With them no run of tc, line or psrr at any corner fell back. They are
     now in bench/running_top.spice and bench/running_blocks.spice, with the
     start-up's and the comparator's flags (F29).

F24. Corner spread of F3 centred (stack search)
     The spread of F3 came from five cells of 0.15 µm fingers on a leaker of
     2.5 µm fingers, whose width terms all move the same way at ss and ff.
     Fix: a leaker of 0.5 µm fingers with two cells of 0.2 µm fingers, which
     move up at ss, and two of 0.3 µm fingers, which move down. VREF is now
     0.3436, 0.3574 and 0.3538 V at tt, ss and ff (make core-bowl), a spread
     of 1.04, and one ladder ratio serves every corner (doc/error_budget.rst,
     section 4).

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

F25. SU_ACTIVE glitched at the release (bench top at tt, scratch)
     SU_ACTIVE fell, rose for 3 ns and fell again at the release, and PG
     pulsed with it. Cause: SETTLED rises slowly, so the NAND output fell
     slowly through the first inverter of the sharpener, and the switching
     of the later stages and of the re-arm switch pushed it back across the
     threshold once. Fix: the first stage of the sharpener is a Schmitt
     trigger, which switches once (bench top, one SU_ACTIVE edge).

F26. CLOSE never asserted at ff and 70 °C (bench top at ff, scratch)
     With a 2 µm by 16 µm mirror, the mirror diode ran at a VGS of 33 mV,
     about 1.1 UT, where its current still depends on its drain voltage. The
     output device, at a larger drain voltage, copied 1.5 times the current
     and held NEAR at 0.11 V, so the second stage never switched. Fix:
     mirror and second-stage devices of 0.5 µm by 50 µm, whose VGS stays
     above 4 UT (design review U8).

F27. SETTLED rose too slowly at ss and 0 °C (bench top at ss, scratch)
     With one reference finger (0.63 pA) against a 10 µm long sense mirror
     that leaks 0.53 pA at rest, the flag node had 0.1 pA to rise with and
     sat at 0.41 V of 1.08 V after 30 ms. The slow crossing also held the
     flag's inverters in their high-gain region for milliseconds, and a 40 ms
     run at ss did not finish in 30 minutes. Fix: sense diode and mirror
     40 µm long, a reference of 16 fingers of the core leaker's 0.5 µm kind,
     and a second equal reference switched in once settled, which snaps the
     flag and doubles the threshold for falling back (design review U1). The
     40 ms run at ss then took 112 s.

F28. Layout parasitics delayed SETTLED twofold (vref_startup extracted)
     SET_N carried 25 fF of wiring against the 1 fF estimate, and the drawn
     start-up released at 29 ms at ss instead of 14 ms. Fix: sensitive nets
     get empty tracks beside them in the channel, and the reference was
     raised from two 2.5 µm fingers to sixteen 0.5 µm fingers (F27). The
     whole circuit with both blocks drawn now releases at 19.4 ms at ss
     (bench top).

F29. Operating points fell back to the transient with the new start-up
     (benches tc, line, psrr, noise)
     The start-up's flags are levels set by picoampere leakers, and the
     brown-out comparator has internal hysteresis, so gmin and source
     stepping left them mid-rail or failed with a singular matrix on the
     ladder. Fix: nodesets of the running state for every flag of the
     start-up and the comparator (bench/running_top.spice). Every
     operating-point bench now fails when its log shows the fallback
     (tests/measure.test, op-1 and op-2).

F30. The release sweep stopped at the release (bench release, scratch)
     A DC sweep of the offset on the start-up's VREF input stopped with
     "timestep too small" in 7 of 30 mismatch samples, at the offset where
     CLOSE rises and the re-arm units join, since that switch is
     regenerative. Fix: the offset is ramped in a transient at 10 mV/ms.

F31. A DC sweep of the supply landed in a wrong state at ss (bench line)
     Each point of the sweep after the first fell back to the transient
     operating point, and an operating point at 1.2 V solved from the
     1.08 V nodesets gave VREF = 0.16 V. Fix: the line bench holds the
     supply at 1.08 V and then at 1.32 V in one transient and takes the mean
     of each settled window after the release (0.60 %/V at ss).

F32. Gate current of the re-arm units moved VREFC at release (bench top at
     ss, scratch)
     VREFC rose by 3 mV when the start-up released at ss, because the nine
     2 µm by 2 µm re-arm units have their gates on VREFC and their drains
     held at VSS while active. Fix: re-arm units of 1 µm by 1 µm, with the
     same W/L and so the same re-arm threshold.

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

6. Layout
---------

F33. Magic reported success after a script error (make layout)
     Magic exits 0 after an error in a sourced script, so a broken layout
     left a stale GDS. Fix: layout/build.tcl sources each script under catch
     and exits 1, and make checks that the GDS was written.

F34. Stale .mag files were drawn over (make layout)
     load read back .mag files left from the previous run and drew over
     them, and the core came out 660 µm wide. Fix: cells are created with
     cellname create, and the output folder is entered only to write.

F35. Flat extraction too slow for the transient benches
     signoff's extraction writes every finger as a transistor, 6 667 of
     them in the core, and 2 ms of the split bench did not finish in 30
     minutes. Fix: layout/merge.tcl merges the parallel fingers of each
     group (make layout-merged), and the configuration simulates that
     netlist through its extracted key. The merge moves VREFC by at most
     1.4 mV against the flat extraction (at ss).

F36. The merged core read 1.6 % of sigma (bench mismatch)
     The first merge made each cell one instance, and the kit draws
     mismatch once per instance, so each cell carried a single unit's draw.
     Fix: a group that the schematic holds as N unit instances (or m copies)
     is written as N equal instances again. Sigma is then 0.46 % at tt.

F37. Wiring coupled VDD into VREFC (bench psrr at ss)
     PSRR at 100 Hz at ss was 31.7 dB with both blocks as schematics and
     27.7 dB with both drawn. The core's VREFC and VDD straps ran side by
     side for 700 µm (104 fF), and in the start-up the VREFC gate buses of
     the pair ran next to the VDD tie strips (28 fF). Fix: a VSS strap
     between VREFC and every strap that follows the supply, and VREFC
     trunks kept a pitch away from VDD (0.8 fF in the core, 16.9 fF left in
     the start-up, most of it through the pair's n-well).

F38. Four reports were lost in an edit of measure.tcl
     A scripted replacement between two comment lines removed report_top,
     report_current, report_tc and report_line. The known-answer tests did
     not cover them and still passed. Fix: the procedures were restored
     from the committed file, and tests op-5 and top-1 now run the tc, line
     and top reports on known answers.

F39. The drawn core alone read 0.184 V at ss (bench core_alone)
     The block-alone bench loaded VREFC with a stand-in pair whose source
     and bulk sat at VDD, and its operating point at ss came from the
     transient fallback: 0.184 V with the core's stack starved. On the
     merged extraction the same deck gave 0.404 V, so the stand-in's gate
     current, not the core, set the figure. Fix: the bench loads the core
     with the schematic buffer and start-up, holds the core's inner nodes
     with nodesets, allows 1 000 Newton steps (itl1) for the 8 500 fingers
     of signoff's own extraction, and its measurement refuses the fallback
     and a core carrying under 1 nA. VREFC is then 0.357, 0.346 and
     0.355 V at ss, tt and ff.

F40. PG rose with VREF off by up to 127 mV around supply dips (bench dips)
     Three designs were run against row pg_valid_after_dip, each on the
     dips bench's six dips (0.3 and 0.6 V for 10 us, 1 ms and 10 ms, 10 us
     edges) and its 10 us power-up ramp.

     Attempt 1, the start-up as first drawn: 26.6 mV at tt (0.6 V, 1 ms),
     56.7 mV at ss (0.3 V, 10 ms) and 127 mV at ff, where on the power-up
     ramp CLOSE asserted with VREF 150 mV below VREFC. VBP lagged VDD by
     0.2 V, so the comparator's tail and load carried almost nothing, NEAR
     sat near 0.2 V from the ramp's coupling, and MGAIN pulled FAR_FLAG low.

     Attempt 2, in scratch: a 1 pF and a 2 pF cap_cmim from VDD to KICK,
     with FAR_FLAG held at VDD until RUN: 16.7 and 13.8 mV at tt, 56.1 and
     59.0 mV at ss, and at ff PG pulsed with VREF 300 mV low. The cap dumps
     its charge into VREFC whenever the kick ties KICK to VREFC, and the
     hold was let go before the comparator had bias.

     Attempt 3, built: FAR_FLAG held at VDD, NEAR tied to MIRROR and
     MIRROR to VSS until RUN (MFARSET, MNEARRST, MMIRRST; review W1 to W5).
     The ff power-up now releases at about 30 us with VREF within 0.3 mV of
     final, and every ff dip is within 1.9 mV. tt (29.3 mV, 0.3 V for
     10 ms) and ss (56.7 mV, 0.3 V for 10 ms) are still missed, in the CI
     run of 093bbdb. A SLEW clamp returned to SET_N, so that a falling
     VREFC also holds SETTLED low, changed neither in scratch.

     Cause of what remains: in a dip the cascode MCAS goes into triode
     (KICK near 0 V, LEAK 17 mV above VREFC at 0.6 V). On the 10 us return
     the charge that VDD couples onto the leaker's drain (drain junctions
     and gate overlap of 1 296 fingers) flows into VREFC: 21 mV in the first
     2 us at tt, 140 mV after 1 ms at 0.3 V, decaying in about 30 us at tt
     and over milliseconds at ss. VREF follows VREFC, so CLOSE cannot see
     it, and the slew sense acts only once VREFC has moved by about one
     threshold (0.3 V) because its diode starts from 0 V. The row stays
     pending. Next: a slew sense biased at a small standing current so
     that it sees a 10 mV excursion in either direction, or a cascode bias
     that keeps MCAS saturated down to 0.6 V.

F41. The whole CI took 55.7 minutes (every transient bench)
     Transient points cluster at switching edges (10 000 to 40 000 points
     in 50 us), and reltol = 1e-4 set the step there. On the dips deck at
     tt (0.6 V, 1 ms), one thread took 248 s with reltol = 1e-4, 242 s with
     KLU, 158 s with abstol = 1e-13 and chgtol = 1e-17, 129 s with
     trtol = 3 and 70 s with the default reltol of 1e-3, with the output at
     PG's rise within 0.05 mV of the first (scratch). Fix: the transient
     benches keep the settings of F16 and the default reltol.

F42. Ramps 5 mV under the rising trip gave a PG rise at ss (review R6)
     The first run of case R6 took each corner's trips from the bod bench
     at 20 mV/ms. At ss, 0 °C a supply held 5 mV under that trip gave a PG
     rise 17 to 21 ms after the ramp, with VREF within 0.6 mV of its final
     value. Cause: at ss the comparator's bias is a few nA, and its delay
     lifts a trip read on a ramp above the static one (0.9305 V at 20 mV/ms,
     0.9279 V at 10 mV/ms, 0.9276 V at 2 mV/ms), so the hold sat above the
     static trip and PG was right to rise. Fix: the static rising trip is
     bracketed by held supplies 2 mV apart, and the stops are taken under
     it (bench/review_runs.tcl, doc/design_review.rst section 9).

F43. A fresh netlist of every leaf failed once the symbols existed
     xschem compares a leaf symbol's pin directions with the schematic's
     own pins, and every port of the five leaves was drawn as iopin, so
     symbols with in and out pins made xschem exit 10 with no netlist. Its
     only message ("Unmatched subcircuit schematic pin direction") is in a
     -l log. The existing netlists hid it, since their rule did not depend
     on the symbol. Fix: the leaves' ports use ipin and opin as the
     symbols do, and each netlist depends on its symbol. The device lines
     of every netlist are unchanged.

F44. The model held VREF at its value down to a 0.29 V supply
     The first model scaled its output only by the core's start state, so
     on the slow supply ramp VREF was within 1 % at 0.29 V, where the
     transistors' VREF is still far from it (within 1 % only from 0.62 V at
     tt). Fix: a headroom factor sets VREF to half its value at vdd_start
     and within 1 % from vdd_run, both fitted from the blocks' downward
     supply sweep. At the specification's supplies the factor is within
     2e-4 of one, so model_match is unchanged.

F45. Three release samples at ss reach no direct operating point
     With the offset ramped at 1 mV/ms, 27 of 30 mismatch samples of the
     release bench at ss, 0 °C gave a margin (the smallest 2.72 mV), and
     samples 5, 6 and 29 reached their operating point only through the
     transient fallback, which the measurement refuses. Raising the Newton
     steps to 1 000 let sample 5 converge by source stepping in a scratch
     run of its operating point alone, but in the bench (commit 7b9746c)
     all three still fell back, so the option was taken out again. The
     cause is not found. The item stays on signoff/pending
     (release_margin_ss).

F46. The model's PG fall on a slow ramp sat 2.0 mV under its fitted trip (ss)
     Once the model's VREF followed its headroom (F44), the CI run of
     1455edd read the model's PG fall at ss 1.999 mV under the fitted
     falling trip, against the project's 2 mV. Cause: the trips are fitted
     with VREF at its value for 0.92 V, while at the falling trip (0.893 V
     at ss) the model's VREF is 0.45 mV lower, as the transistors' is
     (row vref_at_falling_trip, 0.54 mV), and the trip follows VREF / k.
     Fix: the bench compares each PG edge with the trip that the model's own
     VREF sets at that moment (fit::pg_edge_errors), which is what the
     regenerative node must meet: -0.02 and -0.49 mV at ss.

7. Power-good through supply events
-----------------------------------

The entries below were met while making PG valid through supply events
(row vref_error_pg_high). The scratch runs used the schematic start-up with
the extracted core of commit 7a337a2.

F47. PG rose 5 µs after a dip's return with VREF 76 mV low (scratch)
     A dip from 1.2 V to 0.3 V for 10 ms with 1 µs edges at tt: every
     release level held again within 5 µs of the return, and PG rose with
     VREF at 0.268 V against 0.343 V. VREF then overshot by 29 mV, because
     the charge that the dip had left on the leaker's drain flowed into
     VREFC once the cascode saturated again. Cause: every level compares
     the core with itself (VREF with VREFC, VREFC with a leakage threshold),
     and a supply event moves both together. Fix: the release timer, which
     any failing level clears and which needs every level to hold for a
     blanking time that follows IU. The same dip now gives 1.6 mV.

F48. The supply-drop clamp's hold node fell with VDD (scratch)
     The first clamp held the supply's level on a 0.15 pF node HOLD through
     PMOS in the VDD well. On a 1 µs fall to 0.3 V, HOLD fell from 1.16 V to
     0.55 V with VDD, so the clamp never fired. Cause: HOLD's p+ diffusions
     forward-biased into the fallen VDD well, and the vertical PNP under them
     carried HOLD's charge to the substrate. Fix: both PMOS of the clamp in
     their own n-well on HOLD.

F49. The clamp's own pull-down drained the hold node (scratch)
     With the well on HOLD, HOLD still fell by 0.45 V within the edge. The
     pull-down on DROP (an NMOS with its gate on VDD, then on VREF) sank
     the current of a 2 µm MDROP at 0.6 to 0.8 V of supply, so DROP stayed
     under 60 mV while HOLD emptied. A PMOS from HOLD straight onto
     SU_ACTIVE did the same against SU_ACTIVE's driver. Fix: MDROP long
     (0.15 µm by 2 µm), DROP's pull-down at IU/8 from the comparator's
     mirror, and the clamp acts through NMOS gates only (PG and the timer),
     so HOLD's charge is spent on nothing but IU/8.

F50. A longer gate leaked more in the start-up's logic (scratch, ff 70 °C)
     With the FED leaker gone, the released start-up still drew 61 nA at
     ff, 1.32 V, 70 °C against its comparator's 32 nA: 18.5 nA in the off
     devices of its logic and 8.9 nA in the RUN leaker. Gates of 0.3 µm in
     place of 0.13 µm raised the logic's share to 22.5 nA and the timer's
     reset leakage from 1.2 to 4.8 nA, since these lv devices lose threshold
     with length. Fix: the logic at the minimum width of 0.15 µm with the
     minimum length, and the RUN leaker at 3 µm in place of 4 µm: 5.7 nA of
     logic leakage at ff and 70 °C.

F51. PG rose 25 mV off after a deep dip at ss on the drawn start-up
     On the drawn core and start-up at ss, 1.08 V, 0 °C, a dip to 0.3 V for
     10 ms with 10 µs edges (bench dips) left VREFC 100 mV over its final
     value 0.3 ms after the return, falling back over about 2.5 ms, with
     the start-up drawn and with it as a schematic alike. With the
     schematic start-up the release waited (0.8 mV at PG's rise), because
     the return's rising edge held SETTLED low for 2 ms. The drawn
     start-up's SLEW node carries a dummy's 25 µm² of diffusion, so SETTLED
     came back within 0.5 ms, and the overshoot also lifts CELL2 and with
     it IU, so the timer (IU/4) ran out in 1.1 ms instead of 2.4 ms. PG rose
     with VREF 25.5 mV high. Three attempts were recorded. Timers of
     0.66 pF (1.2 ms at ss by hand, review R1 and Q2) and 1.35 pF (built:
     25.5 mV) and, in scratch, 3.6 pF (0.2 mV, but the first release after
     power-up moved past 41 ms at ss, beyond the 25 ms that the ramps bench
     allows). Then an NMOS of 0.6 µm on SLEW with its gate on VSS (MFALL),
     like the clamp MCLAMP but four times as wide, pulled SET_N low while
     VREFC fell: 0.50 mV in the same case and 9.0 mV in the ss switch-off
     event 2 (from 19.6), but the events record on commit 4bbfb30 still
     gave 40.9, 18.1 and 14.7 mV in three ss events, and the CI run of
     2e36859 released at ss only at 24 ms with one failed attempt at 21 ms
     (model bench, still drifting at 24 ms). MFALL was taken out again
     with the change of F52. The cases stay pending (pg_valid_after_dip and
     vref_error_pg_high_ss). Next: a release that also waits for VREF
     itself to stop moving after the timer, and less capacitance from the
     leaker's drain wiring to VDD.

F52. The timer moved PG's rise at ss to 1.02 V on the slow ramp (CI run)
     In the CI run of 2e36859 the bod bench at ss gave a rising trip of
     1.025 V and a hysteresis of 130 mV against 60 mV, and 113 mV without
     MFALL. Cause: at ss the buffer's pair lacks headroom under about
     0.9 V, so CLOSE asserts only near the trip, and VREFC still creeps up
     with VDD there, so SETTLED does too, and both cleared the timer: the
     blanking time (2.4 ms, 48 mV at 20 mV/ms) came after them. With CLOSE
     alone moved out of the timer's clear the hysteresis was still 102 mV.
     Fix: CLOSE and SETTLED gate the release after the timer (a NOR of the
     timer's flag, CLOSE_B and SET_B) and no longer clear it, which RUN,
     FED_OK and REF_OK still do. Three inverters after that NOR, the last
     1 µm wide, keep SU_ACTIVE's fall short, since CLOSE and SETTLED arrive
     slowly: with one, PG rose while SU_ACTIVE was still over half of VDD
     and the row pg_during_startup read 0.49 at ss. A second Schmitt
     trigger there in place of the inverters made PG rise and fall twice on
     the slow ramp at ss, the release's sharp edge setting SETTLED back.
     With the CLOSE comparator's widening switch on the timer's flag
     instead of SU_ACTIVE, the release at ss came 12 mV later on the ramp
     (63 mV of hysteresis).

.. ----------------------------------------------------------------------------
.. error_budget.rst : output equation, PSRR and error budget
.. ----------------------------------------------------------------------------

hairline-vref error budget
==========================

1. Output equation of the core
------------------------------

The leaker MLEAK has its gate and source at VDD, so in subthreshold it carries::

    I1 = I0P·(W/L)P·exp(-|VTP| / (nP·UT))·(1 - exp(-VSD/UT))

and the cascode MCAS passes I1 unchanged into the stack. Every cell MCELLk is a
diode-connected NMOS in subthreshold carrying the same current, so

    I1 = I0N·(W/L)N·exp((VGSk - VTNk) / (nN·UT))·(1 - exp(-VGSk/UT))

Equating the two gives each cell's voltage, as in "A Nanowatt Low Voltage
Subthreshold CMOS Voltage Reference Based On 2-T" (Dehghan and Yavari),
Section II.A, equations (2) and (3)::

    VGSk = VTNk(VSBk) - (nN/nP)·|VTP| + nN·UT·ln( (µP·(W/L)P) / (µN·(W/L)N) ) + δk

where δk = nN·UT·ln( (1 - exp(-VSD/UT)) / (1 - exp(-VGSk/UT)) ) is the
low-drain-voltage term, 1 to 3 mV per cell at 70 to 100 mV of VGSk. It is not
what bends the output over temperature: a stack held in saturation bows as
much (doc/failures.rst, F20). The output is the sum over the four cells,
VREFC = VGS1 + ... + VGS4, where VSBk is the sum of the cells below cell k, so
the upper cells carry a larger NMOS threshold. The two lower cells and the two
upper cells are of different kinds (section 6).

With VT(T) = VT(T0) - α·(T - T0), each cell's voltage has the form Ak + bk·T,
where Ak is the threshold difference extrapolated to 0 K and bk·T holds the
logarithm term. The stack has zero TC when the bk cancel the threshold slopes,
and its output is then the sum of the Ak, however the logarithm terms are
split between the cells. A PTAT term added to one cell only changes that
condition and leaves the zero-TC output where it is, so the core has none.

Two terms lie outside this form. The leaker's gate, at VDD, tunnels into its
drain, which adds a current that hardly changes with temperature to I1. It is
2.2 % of I1 at tt and 14.8 % at ss at 0 °C for the 0.13 µm leaker of 2.5 µm
fingers, and under 0.4 % at 70 °C, so it lifts the output when cold by about
N·nN·UT·ln(1 + share). The thresholds also bend with temperature, by about
1 mV per cell over 0 to 70 °C at tt. Both grow with the cell count.

2. Zero-TC voltage of one cell
------------------------------

One cell (a 10 µm leaker at a fixed 0.2 V VSD feeding one NMOS of N fingers of
0.15 µm, held in saturation) was swept over 0 to 70 °C at tt by make
cell-sweep (bench/cell_sweep.spice). The table gives VREF0, the cell voltage at
zero slope, read from that run's table by linear interpolation between the
finger counts that bracket zero slope.

============= ============ ================
Leaker L (µm) NMOS L (µm)  VREF0 (mV)
============= ============ ================
0.13          0.13         39
0.13          0.16         52
0.13          0.20         48
0.13          0.35         22
0.30          0.16         10
0.30          0.20         8
1.0 and 3.0   0.13 to 0.35 below 20, or none
============= ============ ================

The shortest leaker against a 0.16 µm NMOS gives the highest VREF0, about
50 mV. With the body effect of the upper cells, five such cells reach zero
TC near 0.36 V. A single cell at 0.35 V would need a logarithm term of about
0.3 V and would drift by several thousand ppm/°C.

The same sweep at ss and ff shows that one cell's voltage moves by about
+16 mV at ss and -13 mV at ff for this pair. Five cells add these shifts,
which was the untrimmed process spread of the first core (doc/failures.rst,
F3).

The sweep held the leaker at 2.5 µm fingers. The kit moves the width term of
each threshold apart from the length terms, so the leaker's finger width
changes both VREF0 and the corner shift of every cell. With 0.5 µm leaker
fingers the four cells of the chosen stack reach zero TC near 0.35 V, about
87 mV per cell. Narrow NMOS fingers move a cell up at ss and down at
ff, wide fingers the other way, so a stack of both kinds can be centred. The
stack search of section 6 holds value, drift and spread together.

3. PSRR of the core and of the buffer
-------------------------------------

VDD reaches the stack only through the leaker's output conductance. The stack
has a small-signal resistance of

    rstack = 4·nN·UT / I1

(about 6 MΩ at tt and 600 MΩ at ss and 0 °C for the four-cell stack). A
change of the leaker's VSD by ΔVSD changes I1 through DIBL by
η·ΔVSD/(nP·UT), so the output moves by

    ΔVREFC = 4·(nN/nP)·η·ΔVSD

which is a few tenths of ΔVSD for the 0.13 µm leaker. The cascode sets
VSD = VSG(MBIAS) + VSG(MSHIFT) - VSG(MCAS), so VSD is independent of VDD as
long as IU is. The NMOS cascode MNCAS holds MMIRROR's drain, so IU no longer
follows VDD, and what is left is the output conductance of MCAS and MNCAS. In
the terms of the reference's Section II.B, equation (7), the plain 2T cell has
PSRR = 1/(1 + gmn·rdsp). Here the leaker's rds is multiplied by the cascode's
gain, and the bias branch's own rds by MNCAS's gain, so the DC rejection is
that of two cascoded conductances in series.

At higher frequency any capacitance from a node that follows VDD into VREFC
works against rstack: the cascode's drain junction and overlap, and in the
drawn blocks the wiring. At ss and 0 °C a coupling Cc gives about
Cc/Ctotal at 100 Hz, with Ctotal about 2.5 pF on VREFC, so 100 fF of wiring
alone costs 28 dB (doc/failures.rst, F5 and F37). The 1.35 pF CFILTER on
VREFC divides the coupling down, and the drawn core keeps VREFC's wiring
shielded from VDD (0.8 fF). PSRR at 100 Hz is 41 dB at ss on the extracted
blocks (bench psrr). The buffer adds its own rejection of about 90 dB at DC and 100 Hz
(bench/block/vref_buf_psrr.spice).

4. Operating points
-------------------

The table gives the operating point of the core at the three corners of the
specification, with the buffer and the start-up's devices on VREFC as loads
(make core-bowl, line "core N"). IU is read from a unit mirror of VBP. The
lower rows are figures of the whole circuit from signoff sim of benches tc,
line, psrr and mismatch (30 samples, at tt only) on the schematic netlists.
They were run in a copy of the project with the start-up as last committed,
and with the benches' nodesets extended to the core's inner nodes (CELL1 to
CELL3 and LEAK) from a settled operating point, because without them the
operating point at ss fell back to a transient one in a wrong state.

===================== ========= ========= =========
Figure                tt 1.2 V  ss 1.08 V ff 1.32 V
                      27 °C     0 °C      70 °C
===================== ========= ========= =========
VREFC (V)             0.3464    0.3607    0.3555
VREF (V)              0.3436    0.3574    0.3538
Buffer offset (mV)    -2.7      -3.3      -1.6
Core current (nA)     37.8      1.74      1706
Unit current IU (nA)  8.5       1.44      65.1
Box TC (ppm/°C)       186       599       302
Line (%/V)            0.099     0.367     0.178
PSRR at 100 Hz (dB)   68.1      36.6      65.4
Sigma of VREF (%)     0.73
===================== ========= ========= =========

With the present start-up and the core and start-up simulated from their
merged extractions, the same benches give a box TC of 192, 422 and 296
ppm/°C, a line sensitivity of 0.106, 0.610 and 0.177 %/V, a PSRR at 100 Hz
of 68.4, 41.7 and 65.4 dB at tt, ss and ff, and a sigma of 0.46 % at tt
(.ci/run on a clean clone of 093bbdb).

The core's current and IU follow the leakage over temperature at every corner.
The table gives both ends of 0 to 70 °C (make core-bowl, line "core N at 0 and
70 C").

========= ================= ================== =============== ================
Corner    Core at 0 °C (nA) Core at 70 °C (nA) IU at 0 °C (nA) IU at 70 °C (nA)
========= ================= ================== =============== ================
tt 1.2 V  11.1              233                3.9             26.1
ss 1.08 V 1.74              28.5               1.44            11.2
ff 1.32 V 116               1706               16.2            65.1
========= ================= ================== =============== ================

The ladder ratio is set from these values. The rising trip is
(VREF - 3 mV)/k, with the comparator's systematic offset of 3 mV
(bench/block/bod_ramp.spice). VREF spans 0.3436 to 0.3574 V over the corners,
and k = 0.374 puts the trip at 0.911 V at tt, 0.948 V at ss and 0.938 V at ff,
centred on 0.93 V. The present k = 35/93 gives 0.905, 0.942 and 0.932 V, also
inside the window.

5. Budget
---------

The table carries each entry of the output error in millivolts at the tt
output of 0.343 V, with the figure that a run gave. Every figure is from
signoff sim of the bench named on 2026-12-25, with the core and the start-up
simulated from their merged extractions (the release margins at tt, ss and ff
from the start-up with its comparator reset, F40), unless the entry names
another run. The sigma row names the schematic, so its entry leads with the
schematic's figure.

============================= ==================== ========================== ====================
Entry                         Budget               Figure (run)               Row it serves
============================= ==================== ========================== ====================
Core and buffer mismatch      3.4 mV (1 %)         2.5 mV sigma, 0.73 % on    sigma
                                                   the schematic (section 4,
                                                   30 samples); 0.49 % with
                                                   the extracted core (CI
                                                   run of 360b69f)
Buffer offset, systematic     in the trim          -2.8 mV at tt (operating   function_typ
                                                   point)
Temperature drift, box        4.8 mV (200 ppm/°C)  4.6 mV at tt, 10.4 mV at   tc
                                                   ss, 7.3 mV at ff (tc)
Line, 1.08 to 1.32 V          2.5 mV (3 %/V)       0.09 mV at tt, 0.50 mV at  line
                                                   ss (line)
PSRR at 100 Hz                30 dB                68 dB at tt, 42 dB at ss,  psrr_100hz
                                                   65 dB at ff (psrr)
Noise 0.1 to 10 Hz            30 µV                24.4 µV at tt, 32.4 µV at  noise (stretch)
                                                   ss (noise)
Process spread, untrimmed     0.30 to 0.42 V       0.343 to 0.354 V (top)     function, vref_max,
                                                                              pg_rise
Start-up release margin       above 0 at mean      2.2 mV at tt, 8.7 mV at    release_margin
                              less 3 sigma         ff, at mean less 3 sigma
                                                   (release, 30 samples);
                                                   ss not measured (below)
============================= ==================== ========================== ====================

At ss the release bench does not measure the margin. Its offset ramp of
10 mV/ms outruns the comparator, whose bias there is IU/4 of about 0.36 nA, so
the 27 samples that ran read -3.5 mV at the mean (-7.3 mV at worst). This is
read as the comparator's delay rather than its threshold, because the whole
circuit releases at ss in every bench, which a threshold above VREFC would
forbid. A slower ramp at ss has not been run. Three samples reached their operating point only through
the transient fallback and were refused. The item stays on signoff/pending.

PG's largest share of the final supply before the release (row
pg_during_startup, at most 0.1) is 0.097 at ss and has a margin of 3 %. On
the 10 µs ramp at ss and 0 °C it is reached 4 µs into the ramp, with VDD at
0.43 V: PG is 0.105 V while SU_ACTIVE is 0.32 V, and at that supply the
power-good gate's NMOS is in weak inversion and only ratios PG down to a
quarter of VDD against its PMOS. Logic on the same supply reads PG low
there (it is under half of VDD), and from VDD of about 0.6 V on PG is held
at VSS. The row takes PG against the final 1.08 V, which is where the
margin is small, and at the crossing of ss with the best-case passives the
same ratio gives 0.108 (doc/crossings.rst). The gate is the flow's cell
(sg13g2_nor2b_2), so the margin can only grow with a stronger cell from the
flow or a pull-down on PG that acts below 0.5 V of supply; neither is built.
Top bench at ss on the schematics, 2026-12-26 (the CI figure is in
doc/datasheet.rst).

The temperature drift is over budget at ss and ff. It is the leaker's gate
current into its drain at the cold end together with the thresholds' own
curvature (doc/failures.rst, F20 and F22), and it stays on signoff/pending.

6. Stack search
---------------

The stack was chosen by make stack-search (bench/stack_search.tcl), a recorded
search outside CI. Every candidate is the whole core with its cascode and
bias branch, loaded on VREFC by the buffer and the start-up's sense devices
(bench/stack_search_loads.spice), gate current included. Each run sweeps 0 to
70 °C in 5 °C steps at tt 1.2 V, ss 1.08 V and ff 1.32 V, one candidate to a
deck, three decks at a time. A run is refused when its operating point fell
back to a transient one, when the leaker current is below 1 pA, or when the
curve jumps by more than 3 mV between neighbouring temperatures. The mirror
MMIRROR is placed on the cell node nearest 0.144 V and scaled for IU near
9 nA.

The search runs in four steps. Uniform stacks of every leaker, cell kind and
count are first run at tt at 100 µm per cell and then, at the width that puts
them on 0.353 V, at every corner. Two-kind stacks of the same leaker and count
are predicted as the weighted mean of two uniform curves, since both sit at
the same cell voltage, and the best 200 are run. The best 16 are then run with
their cell widths moved by -10 to +10 % and with their two kinds swapped.
Candidates are ranked rows first. A missed row (VREF at tt outside 0.340 to
0.360 V, any value outside 0.305 to 0.415 V, corner spread over 1.25, TC at tt
over 200 ppm/°C) costs 1000 and its distance, and the worst box TC over the
corners ranks the rest. The five best families are run under mismatch.

The search shows a trade that no size removes. Of the 1637 stacks it
simulated at every corner, 15 have a box TC at tt under 200 ppm/°C, all of
them on leakers of 0.3 or 0.5 µm fingers, and none on leakers of 1 or 2.5 µm
fingers. The 13 four-cell ones among them spread by 1.04 to 1.66 over the
corners, the two six-cell ones by 2.6 and 4.3. Every one of the 15 keeps
556 ppm/°C or more at ss, where the leaker's gate current lifts the cold end
(doc/failures.rst, F20 and F22).

The chosen stack is C006 below, a 0.13 µm leaker of 0.5 µm fingers over two
cells of 0.16 µm by 0.2 µm fingers and two of 0.2 µm by 0.3 µm fingers. Like
C001 to C008, it meets every row that the search holds except the TC at ss and
ff, and of those eight it has the lowest area estimate of sigma. Scaling
every device by one factor keeps the current density and so the voltages.
Scaled by two, the core gave an output sigma of 0.86 % (signoff sim mismatch,
30 samples), and scaled by three (cells rounded to whole fingers per unit)
0.73 % at 38 nA of core current. The core of three times C006 is the one in
section 4.

.. stack-search-begin

This section is generated by ``make stack-table`` from the raw tables of
``make stack-search`` in build/stack_search and is rewritten on every run.

The search covered 12 leaker kinds, 24 cell kinds and two to six cells.
Of 1440 uniform stacks tried at tt, 1357 could be put on the
target by their width and were run at every corner. 11417 two-kind stacks were
predicted from them, 200 of those were run at every corner, and
80 width and order variants of the best followed. Runs refused
for a bad operating point: 1. The search ran 6586 decks in
747 s on three ngspice processes.

The table lists the 12 best simulated stacks by score. Each leaker and cell
is given as length/finger width/total width in micrometres, the cells from
the bottom of the stack up. Values are VREFC at each corner's own
temperature, TC is the box value over 0 to 70 °C, and the current is the
core's supply current at tt.

==== ============== ================================== ======= ======= ======= ===== ===== ===== ======= ========= ==============
Name Leaker         Stack                              tt (mV) ss (mV) ff (mV) TC tt TC ss TC ff max/min Core (nA) Sigma est. (%)
==== ============== ================================== ======= ======= ======= ===== ===== ===== ======= ========= ==============
C001 0.13/0.5/432.0 3x0.20/0.15/42.6+1x0.13/1.00/335.0 358.6   403.7   332.6   197   570   229   1.214   23.9      0.74
C002 0.13/0.5/432.0 2x0.16/0.30/178.2+2x0.20/0.15/42.6 347.6   372.1   348.3   185   578   275   1.070   18.1      0.71
C003 0.13/0.5/432.0 3x0.20/0.15/42.6+1x0.13/0.60/390.0 357.7   406.0   328.6   191   584   253   1.236   23.9      0.74
C004 0.13/0.5/432.0 2x0.20/0.15/42.6+2x0.16/0.45/178.2 356.4   383.5   349.3   194   613   245   1.098   23.9      0.69
C005 0.13/0.5/432.0 2x0.20/0.15/44.9+2x0.16/0.60/178.8 348.4   370.6   346.7   196   632   250   1.069   22.4      0.69
C006 0.13/0.5/432.0 2x0.16/0.20/152.0+2x0.20/0.30/69.3 346.1   362.1   357.6   187   640   264   1.046   18.6      0.63
C007 0.13/0.5/432.0 2x0.16/0.15/102.9+2x0.20/1.00/64.0 353.9   367.3   367.0   180   664   245   1.038   20.3      0.67
C008 0.13/0.3/441.6 2x0.20/0.15/42.9+2x0.16/1.00/150.0 357.3   351.7   390.7   198   733   235   1.111   23.6      0.70
C009 0.13/0.5/432.0 2x0.20/0.30/69.3+2x0.16/0.15/102.9 361.2   373.1   365.3   206   529   245   1.033   22.5      0.64
C010 0.13/0.5/432.0 3x0.20/0.20/58.2+1x0.13/0.15/226.2 360.6   391.5   348.4   206   549   236   1.124   23.1      0.67
C011 0.13/0.5/432.0 2x0.16/0.30/169.5+2x0.20/0.15/40.5 356.2   380.0   357.9   216   539   226   1.067   19.2      0.70
C012 0.13/0.5/432.0 2x0.20/0.30/72.9+2x0.16/0.15/108.1 352.6   365.2   355.6   202   569   295   1.036   21.2      0.65
==== ============== ================================== ======= ======= ======= ===== ===== ===== ======= ========= ==============

The finalists were run under mismatch at tt, 1.2 V, 27 °C, each sample with
its own fixed seed, core and buffer together. Sigma is in percent of the
mean, for VREFC and for the buffered VREF.

==== ================================== ======= ======= ========== =============== ========= ==============
Name Stack                              Samples Refused VREFC (mV) Sigma VREFC (%) VREF (mV) Sigma VREF (%)
==== ================================== ======= ======= ========== =============== ========= ==============
C001 3x0.20/0.15/42.6+1x0.13/1.00/335.0 30      0       355.6      1.172           353.4     1.241
C002 2x0.16/0.30/178.2+2x0.20/0.15/42.6 30      0       344.9      1.089           342.4     1.183
C003 3x0.20/0.15/42.6+1x0.13/0.60/390.0 30      0       354.9      1.174           352.7     1.243
C004 2x0.20/0.15/42.6+2x0.16/0.45/178.2 30      0       354.7      0.926           352.5     0.974
C005 2x0.20/0.15/44.9+2x0.16/0.60/178.8 30      0       346.3      0.823           344.1     0.872
==== ================================== ======= ======= ========== =============== ========= ==============

.. stack-search-end

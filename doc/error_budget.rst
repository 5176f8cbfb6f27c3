.. ----------------------------------------------------------------------------
.. error_budget.rst : output equation, PSRR and error budget
.. ----------------------------------------------------------------------------

hairline-vref error budget
==========================

1. Output equation of the core
------------------------------

The leaker MLEAK has its gate and source at VDD, so in subthreshold it carries

    I1 = I0P·(W/L)P·exp(-|VTP| / (nP·UT))·(1 - exp(-VSD/UT))

and the cascode MCAS passes I1 unchanged into the stack. Every cell MCELLk is a
diode-connected NMOS in subthreshold carrying the same current, so

    I1 = I0N·(W/L)N·exp((VGSk - VTNk) / (nN·UT))·(1 - exp(-VGSk/UT))

Equating the two gives each cell's voltage, as in "A Nanowatt Low Voltage
Subthreshold CMOS Voltage Reference Based On 2-T" (Dehghan and Yavari),
Section II.A, equations (2) and (3):

    VGSk = VTNk(VSBk) - (nN/nP)·|VTP| + nN·UT·ln( (µP·(W/L)P) / (µN·(W/L)N) ) + δk

where δk = nN·UT·ln( (1 - exp(-VSD/UT)) / (1 - exp(-VGSk/UT)) ) is the
low-drain-voltage term. It is 2 to 3 mV per cell at 50 to 100 mV of VGSk and
is the main source of the curvature. The output is the sum over the five
cells, VREFC = VGS1 + ... + VGS5, where VSBk is the sum of the cells below
cell k, so the upper cells carry a larger NMOS threshold.

With VT(T) = VT(T0) - α·(T - T0), each cell's voltage has the form Ak + bk·T,
where Ak is the threshold difference extrapolated to 0 K and bk·T holds the
logarithm term. The stack has zero TC when the bk cancel the threshold slopes,
and its output is then the sum of the Ak, however the logarithm terms are
split between the cells. A PTAT term added to one cell only changes that
condition and leaves the zero-TC output where it is, so the core has none.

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
which is the untrimmed process spread of section 4.

3. PSRR of the core and of the buffer
-------------------------------------

VDD reaches the stack only through the leaker's output conductance. The stack
has a small-signal resistance of

    rstack = 5·nN·UT / I1

(16 MΩ at tt, 1.3 GΩ at ss and 0 °C). A change of the leaker's VSD by ΔVSD
changes I1 through DIBL by η·ΔVSD/(nP·UT), so the output moves by

    ΔVREFC = 5·(nN/nP)·η·ΔVSD

which is about 0.35·ΔVSD for the 0.13 µm leaker. The cascode sets
VSD = VSG(MBIAS) + VSG(MSHIFT) - VSG(MCAS), so VSD is independent of VDD as
long as IU is. The NMOS cascode MNCAS holds MMIRROR's drain, so IU no longer
follows VDD, and what is left is the output conductance of MCAS and MNCAS. In
the terms of the reference's Section II.B, equation (7), the plain 2T cell has
PSRR = 1/(1 + gmn·rdsp). Here the leaker's rds is multiplied by the cascode's
gain, and the bias branch's own rds by MNCAS's gain, so the DC rejection is
that of two cascoded conductances in series.

At higher frequency the cascode's drain capacitance to VDD (junction and
overlap, about 15 fF) works against rstack. At ss and 0 °C this alone gave
27 dB at 100 Hz (doc/failures.rst, F5). The 0.6 pF CFILTER on VREFC divides it
down. The buffer adds its own rejection of about 90 dB at DC and 100 Hz
(bench/block/vref_buf_psrr.spice).

4. Operating points
-------------------

The table gives core and buffer operating points at the three corners of the
specification, from an operating point of core, buffer and 5 pF load alone
(the deck of bench mismatch with no mismatch, run by signoff sim with
--samples 0, and the same netlists printed node by node).

===================== ========= ========= =========
Figure                tt 1.2 V  ss 1.08 V ff 1.32 V
                      27 °C     0 °C      70 °C
===================== ========= ========= =========
VREFC (V)             0.3601    0.5107    0.2677
VREF (V)              0.3573    0.5062    0.2667
Buffer offset (mV)    -2.9      -4.4      -1.1
Leakage I1 (nA)       10.5      0.14      538
Unit current IU (nA)  9.2       5.1       40
Leaker VSD (V)        0.31      0.45      0.20
Core current (nA)     19.7      5.3       578
Buffer current (nA)   111       61        487
===================== ========= ========= =========

The ladder ratio is set from these values. The rising trip is
(VREF - 3 mV)/k, with the comparator's systematic offset of 3 mV
(bench/block/bod_ramp.spice). With k = 35/93 the trip is 0.94 V at tt. The
same ratio gives 1.34 V at ss and 0.70 V at ff, and no ratio serves both
(section 5 and doc/failures.rst, F3).

5. Budget
---------

The table carries each entry of the output error in millivolts at the tt
output of 0.357 V, with the figure that a run gave where there is one.

============================= ==================== ========================== ====================
Entry                         Budget               Figure (run)               Row it serves
============================= ==================== ========================== ====================
Core and buffer mismatch      3.5 mV (1 %)         3.2 mV sigma (mismatch,    sigma
                                                   30 samples at tt)
Buffer offset, systematic     in the trim          -2.9 mV at tt (operating   function_typ
                                                   point)
Temperature drift, box        5.0 mV (200 ppm/°C)  6.3 mV at tt (tc)          tc
Line, 1.08 to 1.32 V          2.5 mV (3 %/V)       0.19 mV at tt (line)       line
PSRR at 100 Hz                30 dB                61 dB at tt, 36 dB at ss   psrr_100hz
                                                   (psrr)
Noise 0.1 to 10 Hz            30 µV                55 µV at tt (noise)        noise (stretch)
Process spread, untrimmed     0.30 to 0.42 V       0.27 to 0.51 V (tc, at ff  function, vref_max,
                                                   and ss)                    pg_rise
============================= ==================== ========================== ====================

The temperature drift and the process spread are over budget. The drift is
the stack's curvature (doc/failures.rst, F7) and the spread is the cells'
threshold difference (F3). Both are carried on signoff/pending.

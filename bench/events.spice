hairline-vref events: supply dips and switch-offs from a settled supply
* ------------------------------------------------------------------------------
* events.spice : the output while PG is high around supply events
* ------------------------------------------------------------------------------

* ---- Include -----------------------------------------------------------------
.include ../spice/hairline_vref.spice

* ---- Falling trips -----------------------------------------------------------
* The corner reaches the deck only as {vdd}, so the trip is keyed on it. The
* figures are the bod bench's falling trips in the CI run of commit 54812fb.
* Any other supply stops the run in the control section below.
.param    trip    = {  abs(vdd - 1.20) < 1m ? 0.871
+                    : abs(vdd - 1.08) < 1m ? 0.892
+                    : abs(vdd - 1.32) < 1m ? 0.896
+                    : -1 }

* ---- Events ------------------------------------------------------------------
* Six kinds of four events each, held 10 us, 100 us, 1 ms and 10 ms.
*
*   Kind  Events    Level                         Fall    Rise
*   0     1 to 4    0 V                           1 us    1 us
*   1     5 to 8    0.3 V                         1 us    1 us
*   2     9 to 12   0.6 V                         1 us    1 us
*   3     13 to 16  15 mV under the falling trip  1 us    1 us
*   4     17 to 20  30 mV over the falling trip   1 us    1 us
*   5     21 to 24  0 V, switched off             10 ns   10 us
*
* Kind 5 stands for a power switch that opens onto a discharged domain, so
* the supply falls in 10 ns and returns on the specification's 10 us
* power-up ramp, unlike the 1 us dips to 0 V of kind 0.
.param    event   = 1
.param    kind    = {floor((event - 1) / 4)}
.param    hold    = {10u * pwr(10, event - 1 - 4 * kind)}
.param    level   = {  kind == 0 ? 0
+                    : kind == 1 ? 0.3
+                    : kind == 2 ? 0.6
+                    : kind == 3 ? trip - 15m
+                    : kind == 4 ? trip + 30m
+                    : 0 }
.param    fall    = {kind == 5 ? 10n : 1u}
.param    rise    = {kind == 5 ? 10u : 1u}

* ---- Timing ------------------------------------------------------------------
* The run starts in the running state (operating point below) and holds the
* supply 1 ms before the event. After a deep dip the core recovers slowest
* at ss, 0 C, which gets the longer run after the event.
.param    settle  = 1m
.param    after   = {abs(vdd - 1.08) < 1m ? 40m : 8m}
.param    t_off   = {settle}
.param    t_low   = {t_off + fall}
.param    t_held  = {t_low + hold}
.param    t_back  = {t_held + rise}
.csparam  tstop   = {t_back + after}
.csparam  tripped = {trip}
.csparam  listed  = {event == floor(event) && event >= 1 && event <= 24 ? 1 : 0}

* ---- Supply ------------------------------------------------------------------
Vsupply   supply    0         pwl(0 {vdd} {t_off} {vdd} {t_low} {level}
+                             {t_held} {level} {t_back} {vdd})
Rsupply   supply    vdd       10

* ---- DUT and loads -----------------------------------------------------------
xdut      vdd       0         vref      pg        hairline_vref
xload     vref      0         cap_cmim  w=57.7u   l=57.7u   m=1
xpgload   pg_sense  pg        vdd       0         sg13g2_inv_1
Cpgwire   pg        0         5f
Csense    pg_sense  0         2f

* ---- Operating point ---------------------------------------------------------
.param    vstart  = {vdd}
.include running_top.spice

* ---- Options -----------------------------------------------------------------
* Backward Euler with tight truncation and a charge tolerance that sees fF
* nodes: looser settings stall at switching edges in the kit's MOS model.
* The default reltol of 1e-3 is kept: 1e-4 took 3.5 times as long for the
* same figures (F41).
.option method=gear maxord=1 trtol=1 abstol=1e-14 chgtol=1e-18
.save v(vdd) v(vref) v(pg) v(xdut.su_active)

* ---- Control -----------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
if $&tripped < 0
  echo "Error: no falling trip for this supply (only 1.08, 1.2 and 1.32 V)"
  quit 1
end
if $&listed = 0
  echo "Error: event must be a whole number from 1 to 24"
  quit 1
end
tran 10u $&tstop 0 20u
wrdata events.txt v(vdd) v(vref) v(pg) v(xdut.su_active)
.endc
.end

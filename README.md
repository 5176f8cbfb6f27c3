<!-- ------------------------------------------------------------------------
     README.md : hairline-vref nanowatt reference IP
     ------------------------------------------------------------------------ -->

# hairline-vref

## 1. Design

hairline-vref is a nanowatt voltage reference for the always-on domain of an
IHP SG13G2 accelerator. It delivers a buffered 0.35 V into a 5 pF load and a
brown-out power-good flag, draws under 400 nA at 1.2 V, and works from 1.08 to
1.32 V and 0 to 70 °C on sg13_lv devices only.

The core is a leakage-biased two-transistor reference after "A Nanowatt Low
Voltage Subthreshold CMOS Voltage Reference Based On 2-T" (Dehghan and
Yavari), Section II: a PMOS leaker with zero gate-source voltage feeds,
through a cascode, a stack of five diode-connected NMOS cells, whose
threshold differences add to the output. A five-transistor follower buffers
it. A start-up block kicks the core and holds power-good low until the core
runs, has settled and the buffer has caught up. A resistor ladder and a
comparator against the buffered reference make the brown-out detector, and
one standard cell gives PG = BOD_OK and not SU_ACTIVE.

The block diagram shows the signal flow. VDD and VSS reach every block.

```
                      KICK             VREFC              VREF
   vref_startup ─────────▶ vref_core ──────▶ vref_buf ─────┬─────▶ bod_cmp (INN)
     ▲   ▲   │                 │ VBP           ▲           │            ▲ (INP)
     │   │   │                 └───────────────┴─ bias ────┼──── bod_cmp│
     │   │   │ SU_ACTIVE                                  5 pF         VDIV
     │   │   ▼                                          cap_cmim   bod_ladder ◀── HYS = PG
     │   │ sg13g2_nor2b_1 ◀── BOD_OK ── bod_cmp (OUT)
     │   │   └────▶ PG
     │   └── VREFC (sense)
     └────── VREF (sense)
```

The top cell hairline_vref has four ports.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | 1.08 to 1.32 V |
| VSS  | supply    | ground |
| VREF | output    | buffered reference, 0.357 V at tt, into 5 pF cap_cmim |
| PG   | output    | power-good, high when VDD is above the trip and the reference is valid |

Blocks, budgets and verification are in doc/architecture.rst, the output
equation and error budget in doc/error_budget.rst, the review findings in
doc/design_review.rst and every design failure met so far in
doc/failures.rst.

## 2. Results

Every row of the specification and the project's own rows are listed
below with their limit, the worst value over the corners where the row
applies, and the corner that gave it. The corners are tt at 1.2 V and 27 °C,
ss at 1.08 V and 0 °C, and ff at 1.32 V and 70 °C. Every figure is from the
transistor-level schematic netlists, from `signoff sim` of each bench at each
corner on 2026-12-25 (the decks and measurements that `make test` runs);
nothing is drawn or extracted yet. The reason for each pending row is in
signoff/pending.

| Row | Limit | Worst value | Corner | Status |
|-----|-------|-------------|--------|--------|
| function_typ | 0.335 to 0.365 V | 0.3573 V | tt | met |
| function | 0.30 to 0.42 V | 0.507 V (0.267 V at ff) | ss | pending |
| vref_max | ≤ 0.42 V | 0.507 V | ss | pending |
| current | ≤ 400 nA | 236.2 nA | tt | met |
| tc | ≤ 200 ppm/°C | 920 ppm/°C (253 at tt, 280 at ff) | ss | pending |
| line | ≤ 3 %/V | 0.79 %/V | ss | met |
| psrr_100hz | ≥ 30 dB | 28.3 dB (61 at tt, 65 at ff) | ss | pending |
| startup | ≤ 20 ms | 18.0 ms (ramp to 1.32 V) | ss | met |
| pg_during_startup | ≤ 0.1 of VDD | 0.098 | ss | met |
| pg_final | ≥ 0.9 of VDD | 0 (PG never rises) | ss | pending |
| pg_rise | 0.80 to 1.06 V | none at ss, 0.696 V at ff (0.942 V at tt) | ss, ff | pending |
| pg_hysteresis | 15 to 60 mV | 26.0 mV (35.5 at tt), not measured at ss | ff, ss | pending |
| sigma | ≤ 1 % | 0.90 % (3.22 mV, 30 samples) | tt | met |
| phase_margin | ≥ 55° | 87.5° | ff | met |
| psrr_1mhz (stretch) | ≥ 25 dB | 29.8 dB | ff | met |
| noise (stretch) | ≤ 30 µV | 59.7 µV (40.1 at tt) | ss | not met |
| model_match | ≤ 1 mV | no model yet | tt | pending |
| logic_bench, logic_reset | 0 | no logic yet | tt | pending |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0 ns | no flow yet | tt | pending |
| ramps_edges (own) | exactly 1 | 0 at ss, 2 at ff | ss, ff | pending |
| ramps_first_edge (own) | ≥ 0.80 V | 0.357 V (0.942 V at tt) | ff | pending |
| pg_valid_reference (own) | ≤ 13 mV | 237 mV (1.05 mV at tt) | ff | pending |
| ramps_below_trip (own) | 0 rises | 2 rises | ff | pending |
| bod_rise_edges, bod_fall_edges (own) | exactly 1 | 1 at tt and ff, not measured at ss | ss | pending |
| bod_logic_rise_edges, bod_logic_fall_edges (own) | exactly 1 | 2 | ff | pending |
| pg_low_below_trip (own) | ≤ 0.5 of VDD | 1.04 (0.017 at tt) | ff | pending |
| vref_at_falling_trip (own) | ≤ 1 mV | 0.61 mV, not measured at ss | ff, ss | pending |
| pg_through_steps (own) | ≥ 0.9 of VDD | 0 at ss (1.00 at tt and ff) | ss | pending |
| pg_valid_after_dip (own) | ≤ 13 mV | 235 mV at ff, 42.8 mV at tt | ff, tt | pending |
| pg_back_after_dip (own) | ≥ 0.9 of VDD | 1 at tt and ff, not measured at ss | ss | pending |

Three causes account for most pending rows. The untrimmed threshold
spread of the core puts the output at 0.507 V at ss and 0.267 V at ff, so the
trip leaves its window at both ends (doc/failures.rst, F3). At ff the
start-up releases at about 0.36 V of VDD, where the starved core, its replica
and the buffer agree, and PG pulses for 2 µs. A dip to 0.6 V lowers VREFC
while VREF holds on the load, and no flag sees it once the start-up is
idle. The temperature coefficient is the stack's curvature (F7).

## 3. Current by block

The supply current of each block at tt, 1.2 V, 27 °C comes from a 25 ms
transient of the whole circuit, each block fed through its own ammeter and
averaged over 20 to 25 ms (`make sim`, bench split).

| Block | Current (nA) |
|-------|--------------|
| vref_core    | 19.7 |
| vref_startup | 5.9 |
| vref_buf     | 111.1 |
| bod_cmp      | 37.9 |
| bod_ladder   | 61.4 |
| PG gate      | 0.15 |
| Total        | 236.2 |

## 4. Use

The project needs GNU make, Tcl 8.6, xschem, ngspice 45 with the OSDI models
of the IHP SG13G2 kit in $PDK_ROOT (default /opt/pdk), and `signoff`, the
sign-off command of this workplace. signoff judges the project; only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failure is on signoff/pending, which lists each open item with its measured
value and reason.

| Command | What it does |
|---------|--------------|
| `make`      | netlists every xschem leaf into build/xschem |
| `make sim`  | the typical whole-circuit run: VREF, VREFC, PG and the supply current of every block |
| `make test` | the tests of the project's measurements, then `signoff run` on every configuration in signoff/, then signoff/pending |

.ci/run installs make and Tcl, checks the machine's tools and runs
`make test`.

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
through a cascode, a stack of four diode-connected NMOS cells, whose
threshold differences add to the output. The finger widths of the leaker and
of the two kinds of cell were chosen by a recorded search so that their
corner shifts cancel. A five-transistor follower buffers the output. A
resistor ladder and three comparators against the buffered reference give
the brown-out flag BOD_OK and two supply levels, FED_OK (the supply has
headroom over the core) and REF_OK (VREF is above a fifth of VDD, so the
core is not dead). The start-up kicks the core and holds power-good low
until five levels agree (the core runs, both supply levels, VREFC has
stopped rising, the buffer has caught up) and have held for a blanking time
that follows the bias current, and a supply that falls faster than it can
track pulls PG low at once. The power-good logic (rtl/pg_logic.sv, taken
through the kit's stock OpenROAD flow) gives PG = BOD_OK and not SU_ACTIVE.
At tt and ff, while PG is high, VREF is within 13 mV of its final value
through supply dips of any depth and length and through power-offs. At ss,
after a dip to 0.3 V or below or a brief power-off, VREF can be up to 43 mV
off while PG is high (row vref_error_pg_high_ss). The core and the
start-up are drawn in Magic Tcl and simulated from their extracted layouts.
A Verilog-A model, fitted from block simulations, carries the records too
long for transistors.

The block diagram shows the signal flow. VDD and VSS reach every block.

```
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
```

The top cell hairline_vref has four ports.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD  | supply    | 1.08 to 1.32 V |
| VSS  | supply    | ground |
| VREF | output    | buffered reference, 0.343 V at tt, into 5 pF cap_cmim |
| PG   | output    | power-good, high when VDD is above the trip and VREF is within 13 mV of its final value at tt and ff; at ss up to 43 mV off after a dip to 0.3 V or below or a brief power-off (row vref_error_pg_high_ss) |

The datasheet, doc/datasheet.rst, gives every row of the specification
with its limit, value, corner and source, the supply current of each block
over corners and temperature, the areas, the model and its long records.
Blocks, budgets and verification are in doc/architecture.rst, the output
equation and error budget in doc/error_budget.rst, the review findings in
doc/design_review.rst and every design failure met so far in
doc/failures.rst. A system team places the IP with the xschem symbol
xschem/hairline_vref.sym and includes spice/hairline_vref.spice with the
leaves' netlists.

## 2. Results

Every row of the specification and the project's own rows are listed
below with their limit, the worst value over the corners where the row
applies, and the corner that gave it. The corners are tt at 1.2 V and 27 °C,
ss at 1.08 V and 0 °C, and ff at 1.32 V and 70 °C. Every figure is from
the run of .ci/run on a clean clone of commit 360b69f on 2026-12-26
(`make test`, 35 minutes on 8 cores; it exited 1 on the drawn core alone at
ss, listed on signoff/pending below), with the core and the start-up
simulated from their merged extracted layouts and the other blocks as
schematics. The two block-alone rows are from the same run's vref_core and
vref_startup configurations. doc/datasheet.rst, section 5, gives every row
with its source. The reason for each pending row is in signoff/pending.

| Row | Limit | Worst value | Corner | Status |
|-----|-------|-------------|--------|--------|
| function_typ | 0.335 to 0.365 V | 0.3434 V | tt | met |
| function | 0.30 to 0.42 V | 0.3434 to 0.3538 V | tt, ff | met |
| vref_max | ≤ 0.42 V | 0.361 V | ff | met |
| current | ≤ 400 nA | 311.0 nA | tt | met |
| tc | ≤ 200 ppm/°C | 417 ppm/°C (193 at tt, 295 at ff) | ss | pending (out of reach untrimmed) |
| line | ≤ 3 %/V | 0.18 %/V | ss | met |
| psrr_100hz | ≥ 30 dB | 35.0 dB (69.0 at tt, 65.5 at ff) | ss | met |
| startup | ≤ 20 ms | 4.5 ms | ss | met |
| pg_during_startup | ≤ 0.1 of VDD | 0.081 | ss | met |
| pg_final | ≥ 0.9 of VDD | 1.00 | all | met |
| pg_rise | 0.80 to 1.06 V | 0.905 to 0.951 V (at ss PG waits for the start-up's release; the comparator trips at 0.928 V) | tt, ss | met |
| pg_hysteresis | 15 to 60 mV | 33.9 to 56.3 mV (at ss the release delay included; the comparator's own 35.0 mV) | ff, ss | met |
| sigma | ≤ 1 % | 0.73 % on the schematic (30 samples, doc/error_budget.rst section 4); 0.49 % with the extracted core (30 samples) | tt | met |
| phase_margin | ≥ 55° | 86.7° | ff | met |
| psrr_1mhz (stretch) | ≥ 25 dB | 40.7 dB | ff | met |
| noise (stretch) | ≤ 30 µV | 32.5 µV (24.5 at tt) | ss | not met |
| model_match | ≤ 1 mV | 0.016 mV (0 to 70 °C, Verilog-A model against the whole circuit) | tt | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs (Icarus) | tt | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0 ns | 0 violations, 1.200 ns slow, 1.091 ns fast (5 % derate) | tt | met |
| vref_error_pg_high_tt, _ff (own) | ≤ 13 mV | 7.71 mV at tt, 8.76 mV at ff (six worst supply events each) | tt, ff | met |
| vref_error_pg_high_ss (own) | ≤ 13 mV | 42.8 mV (0.3 V for 10 ms), 18.0 mV (0 V for 10 µs), 14.6 mV (switched off for 10 µs) | ss | pending |
| pg_back_after_event (own) | ≥ 0.9 of VDD | 1.00 | all | met |
| startup_running_current (own) | ≤ 1.6 × IU/2 | 1.58 (1.03 at ss) | ff | met |
| ramps_edges (own) | exactly 1 | 1 on every ramp | all | met |
| ramps_first_edge (own) | ≥ 0.80 V | 0.905 V | tt | met |
| pg_valid_reference (own) | ≤ 13 mV | 1.00 mV | ss | met |
| ramps_below_trip (own) | 0 rises | 0 | all | met |
| bod_rise_edges, bod_fall_edges (own) | exactly 1 | 1 | all | met |
| bod_logic_rise_edges, bod_logic_fall_edges (own) | exactly 1 | 1 | all | met |
| pg_low_below_trip (own) | ≤ 0.5 of VDD | 0.0019 | ff | met |
| vref_at_falling_trip (own) | ≤ 1 mV | 0.42 mV | ff | met |
| pg_through_steps (own) | ≥ 0.9 of VDD | 0.99999 | all | met |
| pg_valid_after_dip (own) | ≤ 13 mV | 32.3 mV at ss (0.3 V for 10 ms); 9.1 mV or less elsewhere | ss | pending |
| pg_back_after_dip (own) | ≥ 0.9 of VDD | 1.00 | all | met |
| release_margin (own) | mean less 3σ ≥ 0 mV | 4.5 mV (30 samples) | tt | met |
| su_mc_pg_rises (own) | exactly 1 | 1 in each of 30 samples | tt | met |
| su_mc_vref_at_release (own) | ≤ 13 mV | 0.40 mV (30 samples) | tt | met |
| su_mc_startup (own) | ≤ 20 ms | 0.097 ms (30 samples) | tt | met |
| model_trip_rise (own) | 0.80 to 1.06 V | 0.905 to 0.931 V (model, fitted from the blocks) | tt, ff | met |
| model_hysteresis (own) | 15 to 60 mV | 33.9 to 35.0 mV (model) | ff, ss | met |
| model_ramp_rise, model_ramp_fall (own) | ±2 mV | -0.27 to 0.12 mV (model alone, slow ramp) | ss | met |
| vref_core: core_vrefc (own, drawn core alone) | 0.30 to 0.42 V | 0.346 V at tt, 0.355 V at ff; no operating point at ss | tt, ff | pending at ss |
| vref_startup: startup_released (own, drawn start-up alone) | ≤ 0.1 of VDD | 1.5e-6 | ff | met |
| pg_low_skewed (own crossing row, sf and fs) | ≤ 0.1 of VDD | 0.0004 at sf (VREF 0.766 V), 2e-6 at fs (VREF 0.050 V) | sf, fs | met (make review-runs, 2953cb1) |

At tt and ff PG means that VREF is within 13 mV of its final value at every
instant while PG is high, through supply dips of any depth and length and
through power-offs (doc/design_review.rst, sections 10 to 13). This held for
every one of the 24 supply events of the record (make supply-events on
commit 4bbfb30, whose release logic was changed after it, F52) and for the
six worst of each in the CI run of 360b69f. At ss it fails after the deepest
dips, with VREF up to 43 mV off while PG is high: the drawn core's VREFC
overshoots by up to 100 mV after a dip to 0.3 V or 0 V, the overshoot also
speeds the blanking timer, and PG rises while VREF is still high
(doc/failures.rst, F51). Three recorded attempts did not close it, and the
rows stay pending. The temperature coefficient at ss and ff is out of reach
untrimmed (F22), as the locked limits now record.

## 3. Current and area

The supply current of each block at tt, 1.2 V, 27 °C comes from a 40 ms
transient of the whole circuit, each block fed through its own ammeter and
averaged over 35 to 40 ms (`make split-record`, bench split, on commit
0ab6e9d, whose start-up differs from the final one only in its release
logic). doc/datasheet.rst, section 6, gives the same split at both
temperature ends of every corner.

| Block | Current (nA) |
|-------|--------------|
| vref_core    | 37.7 |
| vref_startup | 4.5 |
| vref_buf     | 102 |
| bod_cmp (three instances) | 105 |
| bod_ladder   | 61.4 |
| pg_logic     | 0.25 |
| Total        | 311 |

The bias currents follow the leakage, so the supply current grows with
temperature and at ff, to 3.49 µA at ff and 70 °C.

The drawn blocks' areas are signoff's figures from their LVS runs.

| Block | Area (µm²) | Size (µm) |
|-------|------------|-----------|
| vref_core | 40 069 | 769.1 × 52.1 |
| vref_startup | see below | 215.2 × 65.4 |
| pg_logic (flow's die) | 610 | 23.0 × 26.5 |

The buffer, ladder and comparator are schematics; doc/datasheet.rst,
section 7, gives their device areas and the whole, at least 57 279 µm².

doc/plots/vref_tc.png shows VREF over 0 to 70 °C at the three corners, and
doc/plots/layout_vref_core.png and doc/plots/layout_vref_startup.png the
drawn blocks (`make plots`). The datasheet's plots (doc/plots/datasheet_*.png)
are drawn from the tables of the CI run named in its section 5.

## 4. Use

The project needs GNU make, Tcl 8.6, xschem, ngspice 45 with the OSDI models
of the IHP SG13G2 kit in $PDK_ROOT (default /opt/pdk), Magic, Netgen and
KLayout with its Python module, Icarus Verilog, Yosys, OpenROAD with its
stock flow (OpenROAD-flow-scripts in $FLOW_HOME, default /opt/orfs/flow),
OpenVAF, and `signoff`, the sign-off command of this workplace. signoff judges the project; only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that every failure is on signoff/pending,
which lists each open item with its measured value and reason.

| Command | What it does |
|---------|--------------|
| `make`              | netlists every xschem leaf into build/xschem |
| `make layout`       | draws the core and the start-up from layout/*.tcl into build/layout |
| `make layout-merged`| signoff's extraction of each drawn block, parallel fingers merged |
| `make rules`        | the project's own LU.b and wide-metal checks on both drawn blocks |
| `make sim`          | the typical whole-circuit run: VREF, VREFC, PG and the supply current of every block |
| `make test`         | the tests of the project's measurements, rule checks, symbols, model fit and flow parsers, the rule checks on the drawn blocks, the flow, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make stack-search` | the recorded search of the core's stack, outside CI (`make stack-table` writes its table into doc/error_budget.rst) |
| `make core-bowl`    | the runs that separate the causes of the core's temperature bowl, outside CI |
| `make crossings`    | each block's shortest bench at the crossings of the ranges, outside CI, into doc/crossings.rst |
| `make plots`        | the PNGs under doc/plots from the last `make test`, outside CI |
| `make model`        | compiles model/hairline_vref.va with OpenVAF into build/model |
| `make logic`        | the logic's self-checking Icarus bench and reset test |
| `make flow`         | rtl/pg_logic.sv through the stock OpenROAD flow into build/flow, and its SPICE |
| `make check-symbols`| netlists a schematic that places the top symbol, and checks every symbol's pins |
| `make records`      | the model's long records at tt, ss and ff, outside CI, into doc/datasheet.rst |
| `make split-record` | the current of each block at tt and both temperature ends of every corner, into doc/datasheet.rst |
| `make review-runs`  | the design-review cases too long for CI, into doc/design_review.rst |
| `make supply-events`| the 24 supply events at each corner, outside CI, into doc/design_review.rst (section 13) |

.ci/run installs make and Tcl (and the klayout Python module where the
machine's Python lacks it), checks the machine's tools and runs `make test`.

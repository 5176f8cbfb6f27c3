// ------------------------------------------------------------------------------
// pg_logic_tb.sv : power-good sequence against a model of the flags
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---- Inertial flag filter ------------------------------------------------------
// The output takes a new value only once the input has held it for the whole
// delay, so shorter pulses are swallowed as by the analog blocks.
module flag_filter #(
    parameter real  RISE_DELAY = 1000.0,
    parameter real  FALL_DELAY = 1000.0,
    parameter logic START      = 1'b0
) (
    input  logic raw,
    output logic filtered
);

    integer generation = 0;

    initial filtered = START;

    task automatic settle(input integer ticket, input logic value);
        if (value === 1'b1) #(RISE_DELAY);
        else                #(FALL_DELAY);
        if (ticket == generation) filtered = value;
    endtask

    always @(raw) begin
        generation = generation + 1;
        fork
            settle(generation, raw);
        join_none
    end

endmodule

module pg_logic_tb;

    // ---- Model of the analog blocks ----------------------------------------------
    // Delays and time constants are round figures, not fitted to the circuit.
    localparam real VREF_FINAL        = 0.350;     // V
    localparam real TRIP_RISE         = 0.920;     // V
    localparam real HYSTERESIS        = 0.035;     // V
    localparam real TRIP_FALL         = TRIP_RISE - HYSTERESIS;
    localparam real RATIO_PLAIN       = VREF_FINAL / TRIP_RISE;
    localparam real RATIO_HYS         = VREF_FINAL / TRIP_FALL;
    localparam real FLAGS_VALID       = 0.50;      // V, flags unknown below
    localparam real FLAGS_DRIVEN      = 0.30;      // V, BOD_OK floats below
    localparam real CORE_START        = 0.45;      // V
    localparam real CORE_FULL         = 0.78;      // V
    localparam real RELEASE_MARGIN    = 0.008;     // V
    localparam real BUFFER_RISE_TAU   = 300.0e3;   // ns
    localparam real BUFFER_FALL_TAU   = 20.0e3;    // ns
    localparam real COMPARATOR_DELAY  = 5.0e3;     // ns
    localparam real STARTUP_ARM_DELAY = 1.0e3;     // ns
    localparam real STARTUP_HOLD      = 20.0e3;    // ns

    // ---- Bench settings ----------------------------------------------------------
    localparam real TICK              = 1.0e3;     // ns, model step
    localparam real SETTLE            = 0.002;     // ns, delta glitches ignored
    localparam real TRIP_TOLERANCE    = 0.005;     // V
    localparam real SPEC_TRIP_MIN     = 0.80;      // V, rising trip window
    localparam real SPEC_TRIP_MAX     = 1.06;      // V
    localparam integer REPORT_LIMIT   = 40;

    // ---- Supply and reference ----------------------------------------------------
    real vdd             = 0.0;
    real vrefc           = 0.0;
    real vref            = 0.0;
    real vdiv            = 0.0;
    real divider_kick    = 0.0;
    real reference_kick  = 0.0;

    // ---- Flags ---------------------------------------------------------------------
    logic comparator_raw = 1'b0;
    logic startup_raw    = 1'b1;
    logic flags_valid    = 1'b0;
    logic flags_driven   = 1'b0;
    logic bod_override   = 1'b0;
    logic bod_forced     = 1'b0;
    logic su_override    = 1'b0;
    logic su_forced      = 1'b0;
    wire  comparator_out;
    wire  startup_out;
    wire  bod_ok;
    wire  su_active;
    wire  pg;

    flag_filter #(
        .RISE_DELAY (COMPARATOR_DELAY),
        .FALL_DELAY (COMPARATOR_DELAY),
        .START      (1'b0)
    ) comparator (
        .raw      (comparator_raw),
        .filtered (comparator_out)
    );

    flag_filter #(
        .RISE_DELAY (STARTUP_ARM_DELAY),
        .FALL_DELAY (STARTUP_HOLD),
        .START      (1'b1)
    ) startup (
        .raw      (startup_raw),
        .filtered (startup_out)
    );

    assign bod_ok    = bod_override  ? bod_forced :
                       !flags_driven ? 1'bz       :
                       !flags_valid  ? 1'bx       : comparator_out;
    assign su_active = su_override   ? su_forced  :
                       !flags_valid  ? 1'b1       : startup_out;

    pg_logic dut (
        .BOD_OK    (bod_ok),
        .SU_ACTIVE (su_active),
        .PG        (pg)
    );

    // ---- Bookkeeping ---------------------------------------------------------------
    integer failures        = 0;
    integer scenarios       = 0;
    string  scenario        = "power-up";
    integer pg_rises        = 0;
    integer pg_falls        = 0;
    integer su_arms         = 0;
    integer su_releases     = 0;
    real    first_rise_vdd  = -1.0;
    real    first_fall_vdd  = -1.0;
    real    last_rise_time  = -1.0;
    real    last_fall_time  = -1.0;
    real    last_release    = -1.0;
    real    quiet_after     = 0.0;
    real    below_fall_time = 0.0;
    real    above_rise_time = -1.0;
    real    su_low_time     = -1.0;
    logic   pg_level        = 1'b0;
    logic   su_level        = 1'b1;
    logic   low_failing     = 1'b0;
    logic   high_failing    = 1'b0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= REPORT_LIMIT)
            $display("logic: mismatch in %s at %0.3f us, %s", scenario, $realtime / 1.0e3, message);
    endtask

    // ---- Model update --------------------------------------------------------------
    // The comparator reads a low VREF as a good supply, as the circuit does.
    task automatic evaluate;
        real ratio;
        ratio          = (pg === 1'b1) ? RATIO_HYS : RATIO_PLAIN;
        vdiv           = ratio * vdd + divider_kick;
        comparator_raw = (vdiv > vref);
        startup_raw    = (vrefc < VREF_FINAL - RELEASE_MARGIN)
                      || (vref + reference_kick < vrefc - RELEASE_MARGIN);
        flags_valid    = (vdd >= FLAGS_VALID);
        flags_driven   = (vdd >= FLAGS_DRIVEN);
    endtask

    task automatic update_reference(input real step);
        real fraction;
        real tau;
        fraction = (vdd - CORE_START) / (CORE_FULL - CORE_START);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        vrefc = VREF_FINAL * fraction;
        tau   = (vrefc > vref) ? BUFFER_RISE_TAU : BUFFER_FALL_TAU;
        vref  = vref + (vrefc - vref) * (1.0 - $exp(-step / tau));
    endtask

    // ---- Checks on the supply --------------------------------------------------------
    // PG must be low once the supply has stayed below the falling trip for the
    // comparator's delay, and high once it has stayed above the rising trip
    // with the start-up released, outside the windows of injected disturbances.
    task automatic check_supply;
        real now;
        logic quiet;
        now = $realtime;
        quiet = !bod_override && !su_override && (now > quiet_after);

        if (vdd < TRIP_FALL - TRIP_TOLERANCE) begin
            if (below_fall_time < 0.0) below_fall_time = now;
        end else begin
            below_fall_time = -1.0;
        end
        if (vdd > TRIP_RISE + TRIP_TOLERANCE) begin
            if (above_rise_time < 0.0) above_rise_time = now;
        end else begin
            above_rise_time = -1.0;
        end

        if (quiet && below_fall_time >= 0.0
                  && now - below_fall_time > COMPARATOR_DELAY + TICK
                  && pg !== 1'b0) begin
            if (!low_failing) fail($sformatf("PG not low at %0.3f V, below the falling trip", vdd));
            low_failing = 1'b1;
        end else begin
            low_failing = 1'b0;
        end

        if (quiet && above_rise_time >= 0.0
                  && now - above_rise_time > COMPARATOR_DELAY + TICK
                  && su_low_time >= 0.0 && now - su_low_time > TICK
                  && pg !== 1'b1) begin
            if (!high_failing) fail($sformatf("PG not high at %0.3f V with the start-up released", vdd));
            high_failing = 1'b1;
        end else begin
            high_failing = 1'b0;
        end
    endtask

    // ---- Checks on every change --------------------------------------------------------
    wire startup_violation = (su_active === 1'b1) && (pg !== 1'b0);
    wire flag_violation    = (pg === 1'b1) && (bod_ok !== 1'b1);
    wire unknown_violation = flags_valid && (pg !== 1'b0) && (pg !== 1'b1);

    always @(pg) evaluate();

    always @(posedge startup_violation) begin
        #(SETTLE);
        if (startup_violation) fail("PG not low while SU_ACTIVE is high");
    end

    always @(posedge flag_violation) begin
        #(SETTLE);
        if (flag_violation) fail("PG high without BOD_OK");
    end

    always @(posedge unknown_violation) begin
        #(SETTLE);
        if (unknown_violation) fail($sformatf("PG unknown at %0.3f V, where the flags are valid", vdd));
    end

    // ---- Edge records ----------------------------------------------------------------
    // Edges are counted on a copy delayed by a few picoseconds, so that zero-width
    // delta glitches between two flag updates are not counted.
    wire pg_settled;
    wire su_settled;
    assign #(SETTLE) pg_settled = pg;
    assign #(SETTLE) su_settled = su_active;

    always @(pg_settled) begin
        if (pg_settled === 1'b1 && pg_level === 1'b0) begin
            pg_rises = pg_rises + 1;
            last_rise_time = $realtime;
            if (pg_rises == 1) first_rise_vdd = vdd;
            if (!bod_override && !su_override && vdd < TRIP_FALL)
                fail($sformatf("PG rose at %0.3f V, below the falling trip", vdd));
            pg_level = 1'b1;
        end else if (pg_settled === 1'b0 && pg_level === 1'b1) begin
            pg_falls = pg_falls + 1;
            last_fall_time = $realtime;
            if (pg_falls == 1) first_fall_vdd = vdd;
            pg_level = 1'b0;
        end
    end

    always @(su_settled) begin
        if (su_settled === 1'b1 && su_level === 1'b0) begin
            su_arms = su_arms + 1;
            su_low_time = -1.0;
            su_level = 1'b1;
        end else if (su_settled === 1'b0 && su_level === 1'b1) begin
            su_releases = su_releases + 1;
            last_release = $realtime;
            su_low_time = $realtime;
            su_level = 1'b0;
        end
    end

    // ---- Supply steps ----------------------------------------------------------------
    task automatic advance(input real target, input real step);
        #(step);
        vdd = target;
        update_reference(step);
        evaluate();
        check_supply();
    endtask

    task automatic ramp(input real target, input real duration);
        integer steps;
        real start;
        start = vdd;
        steps = $rtoi(duration / TICK);
        if (steps < 100) steps = 100;
        for (int index = 1; index <= steps; index++)
            advance(start + (target - start) * index / steps, duration / steps);
    endtask

    task automatic hold(input real duration);
        integer steps;
        steps = $rtoi(duration / TICK);
        if (steps < 1) steps = 1;
        for (int index = 1; index <= steps; index++)
            advance(vdd, duration / steps);
    endtask

    // ---- Disturbances ----------------------------------------------------------------
    task automatic kick_divider(input real amount, input real width);
        quiet_after  = $realtime + width + COMPARATOR_DELAY + STARTUP_HOLD + TICK;
        divider_kick = amount;
        evaluate();
        #(width);
        divider_kick = 0.0;
        evaluate();
    endtask

    task automatic kick_reference(input real amount, input real width);
        quiet_after    = $realtime + width + COMPARATOR_DELAY + STARTUP_HOLD + TICK;
        reference_kick = amount;
        evaluate();
        #(width);
        reference_kick = 0.0;
        evaluate();
    endtask

    task automatic pulse_bod(input logic value, input real width);
        quiet_after  = $realtime + width + COMPARATOR_DELAY + STARTUP_HOLD + TICK;
        bod_forced   = value;
        bod_override = 1'b1;
        #(width);
        bod_override = 1'b0;
    endtask

    task automatic pulse_su(input logic value, input real width);
        quiet_after = $realtime + width + COMPARATOR_DELAY + STARTUP_HOLD + TICK;
        su_forced   = value;
        su_override = 1'b1;
        #(width);
        su_override = 1'b0;
    endtask

    // ---- Scenario records ----------------------------------------------------------
    task automatic begin_scenario(input string name);
        scenario       = name;
        scenarios      = scenarios + 1;
        pg_rises       = 0;
        pg_falls       = 0;
        su_arms        = 0;
        su_releases    = 0;
        first_rise_vdd = -1.0;
        first_fall_vdd = -1.0;
    endtask

    task automatic expect_edges(input integer rises, input integer falls);
        if (pg_rises != rises || pg_falls != falls)
            fail($sformatf("%0d PG rises and %0d falls, expected %0d and %0d",
                           pg_rises, pg_falls, rises, falls));
    endtask

    task automatic expect_level(input logic level);
        if (pg !== level) fail($sformatf("PG is %b at the end, expected %b", pg, level));
    endtask

    task automatic end_scenario;
        $display("logic: %-44s rises %0d falls %0d arms %0d releases %0d",
                 scenario, pg_rises, pg_falls, su_arms, su_releases);
    endtask

    // A release of the start-up must come before the PG rise that it allows.
    task automatic expect_release_first;
        if (pg_rises > 0 && (su_releases == 0 || last_release > last_rise_time))
            fail("PG rose before the start-up released");
    endtask

    // ---- Ramps up and down -----------------------------------------------------------
    task automatic ramp_up(input real target, input real duration);
        begin_scenario($sformatf("ramp to %0.2f V in %0.0f us", target, duration / 1.0e3));
        ramp(target, duration);
        hold(3.0e6);
        expect_edges(1, 0);
        expect_level(1'b1);
        expect_release_first();
        if (first_rise_vdd < SPEC_TRIP_MIN)
            fail($sformatf("first PG rise at %0.3f V", first_rise_vdd));
        if (duration >= 10.0e6
            && (first_rise_vdd < TRIP_RISE - TRIP_TOLERANCE || first_rise_vdd > SPEC_TRIP_MAX))
            fail($sformatf("slow ramp's PG rise at %0.3f V, off the rising trip", first_rise_vdd));
        end_scenario();
    endtask

    task automatic ramp_down(input real duration);
        begin_scenario($sformatf("ramp to 0 V in %0.0f us", duration / 1.0e3));
        ramp(0.0, duration);
        hold(1.0e6);
        expect_edges(0, 1);
        expect_level(1'b0);
        if (first_fall_vdd > TRIP_FALL + TRIP_TOLERANCE)
            fail($sformatf("PG fell at %0.3f V, above the falling trip", first_fall_vdd));
        end_scenario();
    endtask

    task automatic ramp_short(input real target, input real duration);
        begin_scenario($sformatf("ramp to %0.2f V, below the rising trip", target));
        ramp(target, duration);
        hold(3.0e6);
        expect_edges(0, 0);
        expect_level(1'b0);
        ramp(0.0, duration);
        hold(1.0e6);
        end_scenario();
    endtask

    // ---- Brown-outs ------------------------------------------------------------------
    // The supply falls from 1.20 V to the floor and returns, each way in
    // the given time. A floor below the core's range re-arms the start-up.
    task automatic brown_out(input real floor, input real duration, input real dwell,
                             input integer edges, input logic rearms);
        begin_scenario($sformatf("brown-out to %0.3f V over %0.0f us", floor, duration / 1.0e3));
        ramp(floor, duration);
        hold(dwell);
        ramp(1.20, duration);
        hold(3.0e6);
        expect_edges(edges, edges);
        expect_level(1'b1);
        if (rearms && su_arms == 0) fail("start-up did not re-arm");
        if (!rearms && su_arms != 0) fail("start-up re-armed above the core's range");
        if (rearms) expect_release_first();
        end_scenario();
    endtask

    // ---- Glitches at 1.20 V --------------------------------------------------------
    localparam integer COMPARATOR_KICK = 0;
    localparam integer REFERENCE_KICK  = 1;
    localparam integer BOD_OK_LOW      = 2;
    localparam integer SU_ACTIVE_HIGH  = 3;

    task automatic glitch(input integer kind, input real width, input integer edges);
        real low_time;
        case (kind)
            COMPARATOR_KICK: begin_scenario($sformatf("comparator kick of %0.3f us", width / 1.0e3));
            REFERENCE_KICK:  begin_scenario($sformatf("reference kick of %0.3f us", width / 1.0e3));
            BOD_OK_LOW:      begin_scenario($sformatf("BOD_OK low for %0.3f us", width / 1.0e3));
            default:         begin_scenario($sformatf("SU_ACTIVE high for %0.3f us", width / 1.0e3));
        endcase
        case (kind)
            COMPARATOR_KICK: kick_divider(-0.2, width);
            REFERENCE_KICK:  kick_reference(-0.05, width);
            BOD_OK_LOW:      pulse_bod(1'b0, width);
            default:         pulse_su(1'b1, width);
        endcase
        hold(2.0e5);
        expect_edges(edges, edges);
        expect_level(1'b1);
        if (kind == REFERENCE_KICK && edges > 0) expect_release_first();

        // Flag pulses reach PG unchanged, since the gate holds nothing.
        low_time = last_rise_time - last_fall_time;
        if ((kind == BOD_OK_LOW || kind == SU_ACTIVE_HIGH)
            && (low_time > width + SETTLE || low_time < width - SETTLE))
            fail($sformatf("PG low for %0.6f us, not the pulse's own width", low_time / 1.0e3));
        end_scenario();
    endtask

    // ---- Sequence ------------------------------------------------------------------
    initial begin
        evaluate();
        hold(5.0e4);

        // Ramps of every speed
        ramp_up(1.08, 10.0e3);    ramp_down(10.0e3);
        ramp_up(1.08, 100.0e3);   ramp_down(100.0e3);
        ramp_up(1.20, 1.0e6);     ramp_down(1.0e6);
        ramp_up(1.32, 3.0e6);     ramp_down(3.0e6);
        ramp_up(1.08, 10.0e6);    ramp_down(10.0e6);
        ramp_up(1.08, 30.0e6);    ramp_down(30.0e6);

        // Ramps that stop short of the rising trip
        ramp_short(0.70, 1.0e6);
        ramp_short(0.90, 10.0e6);

        // Brown-outs
        ramp_up(1.20, 1.0e6);
        brown_out(TRIP_FALL + 0.010, 1.0e6, 2.0e6, 0, 1'b0);
        brown_out(TRIP_FALL - 0.025, 1.0e6, 2.0e6, 1, 1'b0);
        brown_out(0.60, 1.0e6, 2.0e6, 1, 1'b1);
        brown_out(0.60, 20.0e3, 50.0e3, 1, 1'b1);
        brown_out(0.20, 100.0e3, 1.0e6, 1, 1'b1);
        brown_out(0.00, 10.0e6, 1.0e6, 1, 1'b1);

        // Glitches shorter and longer than the filters
        glitch(COMPARATOR_KICK, 1.0,     0);
        glitch(COMPARATOR_KICK, 2.0e3,   0);
        glitch(COMPARATOR_KICK, 50.0e3,  1);
        glitch(REFERENCE_KICK, 0.5e3,   0);
        glitch(REFERENCE_KICK, 50.0e3,  1);
        glitch(BOD_OK_LOW,      1.0,     1);
        glitch(BOD_OK_LOW,      2.0e3,   1);
        glitch(BOD_OK_LOW,      1.0e6,   1);
        glitch(SU_ACTIVE_HIGH,  1.0,     1);
        glitch(SU_ACTIVE_HIGH,  2.0e3,   1);
        glitch(SU_ACTIVE_HIGH,  1.0e6,   1);

        // Flag pulses while PG is low
        begin_scenario("flag pulses at 0.80 V, released, BOD_OK low");
        ramp(0.80, 1.0e6);
        hold(2.0e6);
        pg_rises = 0;
        pg_falls = 0;
        pulse_su(1'b1, 2.0e3);   hold(1.0e5);
        pulse_su(1'b1, 1.0e6);   hold(1.0e5);
        expect_edges(0, 0);
        expect_level(1'b0);
        end_scenario();

        begin_scenario("flag pulses at 0.60 V, start-up armed");
        ramp(0.60, 1.0e6);
        hold(1.0e6);
        pulse_bod(1'b1, 2.0e3);  hold(1.0e5);
        pulse_bod(1'b0, 2.0e3);  hold(1.0e5);
        pulse_bod(1'b1, 1.0e6);  hold(1.0e5);
        expect_edges(0, 0);
        expect_level(1'b0);
        end_scenario();

        // Inside the hysteresis band PG feeds back through the ladder, so a
        // drop longer than the comparator's delay keeps PG low until the
        // supply passes the rising trip.
        ramp(1.20, 1.0e6);
        hold(3.0e6);
        begin_scenario("SU_ACTIVE pulse of 0.1 us at 0.90 V");
        ramp(0.90, 1.0e6);
        hold(1.0e6);
        pulse_su(1'b1, 100.0);
        hold(1.0e6);
        expect_edges(1, 1);
        expect_level(1'b1);
        end_scenario();

        begin_scenario("SU_ACTIVE pulse of 50 us at 0.90 V");
        pulse_su(1'b1, 50.0e3);
        hold(3.0e6);
        expect_edges(0, 1);
        expect_level(1'b0);
        ramp(1.20, 1.0e6);
        hold(1.0e6);
        expect_edges(1, 1);
        expect_level(1'b1);
        if (first_rise_vdd < TRIP_RISE - TRIP_TOLERANCE)
            fail($sformatf("PG rose again at %0.3f V, inside the band", first_rise_vdd));
        end_scenario();

        ramp_down(1.0e6);

        $display("logic: %0d scenarios run", scenarios);
        $display("logic.failures = %0d", failures);
        $finish(0);
    end

endmodule

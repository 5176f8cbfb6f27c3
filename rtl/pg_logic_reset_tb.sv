// ------------------------------------------------------------------------------
// pg_logic_reset_tb.sv : unknown flags at power-up
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pg_logic_reset_tb;

    localparam real STATE_TIME = 10.0;    // ns
    localparam real SETTLE     = 0.002;   // ns

    logic bod_ok    = 1'bz;
    logic su_active = 1'b1;
    wire  pg;

    integer unknowns = 0;
    integer states   = 0;

    pg_logic dut (
        .BOD_OK    (bod_ok),
        .SU_ACTIVE (su_active),
        .PG        (pg)
    );

    // ---- Unknown output at any time --------------------------------------------------
    // Zero-width delta glitches between two input updates are ignored.
    wire unknown = (pg !== 1'b0) && (pg !== 1'b1);

    always @(posedge unknown) begin
        #(SETTLE);
        if (unknown) begin
            unknowns = unknowns + 1;
            $display("logic: PG is %b with SU_ACTIVE %b and BOD_OK %b at %0.3f ns",
                     pg, su_active, bod_ok, $realtime);
        end
    end

    // ---- One input state -------------------------------------------------------------
    task automatic apply(input logic startup, input logic supply_good);
        su_active = startup;
        bod_ok    = supply_good;
        states    = states + 1;
        #(STATE_TIME);
        if (pg !== 1'b0 && pg !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("logic: PG is %b after %0.1f ns with SU_ACTIVE %b and BOD_OK %b",
                     pg, STATE_TIME, startup, supply_good);
        end
    endtask

    // ---- Power-up and every known state ------------------------------------------
    // The comparator has no supply yet, so BOD_OK floats and then goes unknown,
    // while the start-up holds SU_ACTIVE high.
    initial begin
        apply(1'b1, 1'bz);
        apply(1'b1, 1'bx);
        apply(1'b1, 1'b0);
        apply(1'b1, 1'b1);
        apply(1'b1, 1'bx);
        apply(1'b1, 1'b1);
        apply(1'b1, 1'bz);

        apply(1'b0, 1'b0);
        apply(1'b0, 1'b1);
        apply(1'b1, 1'b1);
        apply(1'b1, 1'b0);
        apply(1'b0, 1'b0);
        apply(1'b1, 1'b0);
        apply(1'b0, 1'b1);
        apply(1'b1, 1'b1);

        $display("logic: %0d input states applied", states);
        $display("logic.reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule

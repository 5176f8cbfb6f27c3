// ------------------------------------------------------------------------------
// pg_logic.sv : power-good gate of the reference
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pg_logic (
    input  logic BOD_OK,
    input  logic SU_ACTIVE,
    output logic PG
);

    // The comparator's hysteresis and the start-up's own hold filter both
    // flags, so the gate holds no state and needs no clock.
    assign PG = BOD_OK & ~SU_ACTIVE;

endmodule

// ---------------------------------------------------------------------------
// ramsense_chopper.sv    Chop clock generator of the null loop
// ---------------------------------------------------------------------------

`timescale 1ns / 10ps

module ramsense_chopper (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CHOP,
    input  logic [1:0] DIV,
    output logic       PHA,
    output logic       PHB,
    output logic       DMA,
    output logic       DMB,
    output logic       SMP,
    output logic       EN
);

    logic       chop_meta;
    logic       chop_sync;
    logic [2:0] slot;
    logic [2:0] cycle;

    logic [2:0] cycle_last;
    logic       slot_end;
    logic [2:0] next_slot;
    logic [2:0] next_cycle;
    logic       next_tail;

    // ---------------------------------------------------------------------
    // CHOP synchroniser
    // ---------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            chop_meta <= 1'b0;
            chop_sync <= 1'b0;
        end else begin
            chop_meta <= CHOP;
            chop_sync <= chop_meta;
        end
    end

    // ---------------------------------------------------------------------
    // Next slot and cycle
    // ---------------------------------------------------------------------

    // A slot lasts 2^DIV clock cycles. The count restarts at slot 0 in the
    // cycle after EN was low, so the first period is whole.
    always_comb begin
        case (DIV)
            2'd0:    cycle_last = 3'd0;
            2'd1:    cycle_last = 3'd1;
            2'd2:    cycle_last = 3'd3;
            default: cycle_last = 3'd7;
        endcase

        slot_end = (cycle >= cycle_last);

        if (!EN) begin
            next_slot  = 3'd0;
            next_cycle = 3'd0;
        end else if (slot_end) begin
            next_slot  = slot + 3'd1;
            next_cycle = 3'd0;
        end else begin
            next_slot  = slot;
            next_cycle = cycle + 3'd1;
        end

        // The windows are the last two cycles of slots 1-2 and 5-6, so
        // their length does not depend on DIV.
        if (DIV == 2'd0)
            next_tail = (next_slot == 3'd1) || (next_slot == 3'd2) || (next_slot == 3'd5) || (next_slot == 3'd6);
        else
            next_tail = ((next_slot == 3'd2) || (next_slot == 3'd6)) && (next_cycle >= cycle_last - 3'd1);
    end

    // ---------------------------------------------------------------------
    // Counter and registered outputs
    // ---------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            {slot, cycle, EN, PHA, PHB, DMA, DMB, SMP} <= '0;
        end else if (!chop_sync) begin
            {slot, cycle, EN, PHA, PHB, DMA, DMB, SMP} <= '0;
        end else begin
            slot  <= next_slot;
            cycle <= next_cycle;
            EN    <= 1'b1;
            PHA   <= (next_slot <= 3'd2);
            PHB   <= (next_slot >= 3'd4) && (next_slot <= 3'd6);
            DMA   <= next_tail && (next_slot <= 3'd2);
            DMB   <= next_tail && (next_slot >= 3'd4);
            SMP   <= (next_slot == 3'd7);
        end
    end

endmodule

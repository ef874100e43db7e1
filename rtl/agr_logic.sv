`timescale 1ns/1ps

module agr_logic (
    input  logic clk,
    input  logic test_en,
    output logic stretch,
    output logic flag
);

    localparam int unsigned STRETCH_CLOCKS = 50;
    localparam logic [5:0]  IDLE = 6'(STRETCH_CLOCKS);
    localparam logic [5:0]  LAST = 6'(STRETCH_CLOCKS - 1);

    logic       sync_first;
    logic       sync_enable;
    logic       sync_previous;
    logic       arm;
    logic [5:0] count;
    logic [5:0] count_next;
    logic       stretch_next;

    // test_en synchroniser and edge detector
    // The first flop takes a constant one, so test_en acts only through the
    // asynchronous reset and its rising edge is resynchronised to clk.
    always_ff @(negedge clk or negedge test_en) begin
        if (!test_en) begin
            sync_first    <= 1'b0;
            sync_enable   <= 1'b0;
            sync_previous <= 1'b0;
        end else begin
            sync_first    <= 1'b1;
            sync_enable   <= sync_first;
            sync_previous <= sync_enable;
        end
    end

    assign arm = sync_enable & ~sync_previous;

    // stretch counter
    // Every state from IDLE up is idle and returns to IDLE, so a counter
    // that lands outside the stretch never starts one by wrapping round.
    always_comb begin
        if (arm)
            count_next = 6'd0;
        else if (count < LAST)
            count_next = count + 6'd1;
        else
            count_next = IDLE;
    end

    assign stretch_next = (count_next < IDLE);

    // The reset is released asynchronously here, which is safe because
    // every flop below already holds its next value while arm is low.
    always_ff @(negedge clk or negedge test_en) begin
        if (!test_en) begin
            count   <= IDLE;
            stretch <= 1'b0;
            flag    <= 1'b0;
        end else begin
            count   <= count_next;
            stretch <= stretch_next;
            flag    <= flag | (stretch & ~stretch_next);
        end
    end

endmodule

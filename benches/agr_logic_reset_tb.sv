`timescale 1ns/1ps

module agr_logic_reset_tb;

    localparam real HALF_NS = 100.0;
    localparam int  CLOCKS = 60;

    logic clk;
    logic test_en;
    logic stretch;
    logic flag;

    int unknowns;

    agr_logic dut (
        .clk(clk),
        .test_en(test_en),
        .stretch(stretch),
        .flag(flag)
    );

    task automatic sample(input string moment);
        if ($isunknown(stretch)) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns after %s: stretch is %b", $realtime, moment, stretch);
        end
        if ($isunknown(flag)) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns after %s: flag is %b", $realtime, moment, flag);
        end
    endtask

    // test_en is low for exactly one clock, rising at 100 ns and falling at
    // 200 ns, and the outputs are sampled from that first falling edge on
    initial begin
        unknowns = 0;
        clk = 1'b0;
        test_en = 1'b0;

        #(HALF_NS) clk = 1'b1;
        #(HALF_NS) clk = 1'b0;
        #0.1 sample("the first falling edge");
        #49.9 test_en = 1'b1;
        #0.1 sample("test_en rising");

        repeat (CLOCKS) begin
            #(HALF_NS - 50.1) clk = 1'b1;
            #0.1 sample("clk rising");
            #(HALF_NS - 0.1) clk = 1'b0;
            #0.1 sample("clk falling");
            #50.0;
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`timescale 1ns/1ps

module agr_phases_cosim_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real FIRST_RISE_NS = 100.0;
    localparam real TEST_EN_RISE_NS = 450.25;
    localparam real STOP_NS = 11260.0;

    real  avdd, dvdd, vss, vin, iref, vcm, out;
    logic clk, test_en, flag;
    real  clk_high_ns;
    real  stretch_rise_at, stretch_fall_at, flag_rise_at, hold_start_at, hold_end_at;

    agr_top_model dut (
        .avdd(avdd), .dvdd(dvdd), .vss(vss), .vin(vin), .clk(clk), .iref(iref),
        .vcm(vcm), .test_en(test_en), .out(out), .flag(flag)
    );

    initial begin
        avdd = 3.3;
        dvdd = 1.2;
        vss = 0.0;
        vcm = avdd / 2;
        vin = vcm;
        iref = 10e-6;
        clk = 1'b0;
        test_en = 1'b0;
        if (!$value$plusargs("clk_high_ns=%f", clk_high_ns))
            $fatal(1, "agr_phases_cosim_tb: no +clk_high_ns");
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(clk_high_ns);
            clk = 1'b0;
            #(PERIOD_NS - clk_high_ns);
        end
    end

    initial #(TEST_EN_RISE_NS) test_en = 1'b1;

    // first edges of the stretched hold, as the deck measures them
    always @(posedge dut.stretch) if (stretch_rise_at == 0) stretch_rise_at = $realtime;
    always @(negedge dut.stretch) if (stretch_fall_at == 0) stretch_fall_at = $realtime;
    always @(posedge flag) if (flag_rise_at == 0) flag_rise_at = $realtime;
    always @(posedge dut.p2) if ($realtime > 950 && hold_start_at == 0) hold_start_at = $realtime;
    always @(negedge dut.p2) if ($realtime > 1050 && hold_end_at == 0) hold_end_at = $realtime;

    initial begin
        stretch_rise_at = 0;
        stretch_fall_at = 0;
        flag_rise_at = 0;
        hold_start_at = 0;
        hold_end_at = 0;
        #(STOP_NS);
        if (stretch_rise_at > 0)
            $display("stretch_rise_ns = %.6f", stretch_rise_at);
        if (hold_start_at > 0 && hold_end_at > 0)
            $display("stretch_p2_high_ns = %.6f", hold_end_at - hold_start_at);
        if (stretch_fall_at > 0 && flag_rise_at > 0)
            $display("flag_delay_ns = %.6f", flag_rise_at - stretch_fall_at);
        $finish;
    end

endmodule

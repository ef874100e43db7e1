`timescale 1ns/1ps

module agr_model_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real PI = 3.14159265358979;

    real  avdd;
    real  dvdd;
    real  vss;
    real  vin;
    real  iref;
    real  vcm;
    real  out;
    logic clk;
    logic test_en;
    logic flag;

    int    points;
    int    signal_bin;
    int    settle;
    string mode;
    string path;
    int    file;

    agr_top_model dut (
        .avdd(avdd), .dvdd(dvdd), .vss(vss), .vin(vin), .clk(clk), .iref(iref),
        .vcm(vcm), .test_en(test_en), .out(out), .flag(flag)
    );

    // clk rises at 0, tracks while high, samples as it falls
    initial begin
        clk = 1'b0;
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // sine: coherent tone; static: one level a sample, changed in mid-hold
    function automatic real source(input real time_ns);
        real sample_index;
        if (mode == "sine")
            return vcm + 0.8 * $sin(2 * PI * signal_bin / points / (PERIOD_NS * 1e-9) * time_ns * 1e-9);
        sample_index = $floor((time_ns - (1.5 + settle) * PERIOD_NS) / PERIOD_NS + 0.75);
        if (sample_index < 0)
            sample_index = 0;
        return vcm - 0.8 + 1.6 * sample_index / (points - 1);
    endfunction

    initial begin
        real level;
        points = 64;
        signal_bin = 7;
        settle = 4;
        mode = "sine";
        path = "model_out.txt";
        avdd = 3.3;
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("bin=%d", signal_bin));
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("out=%s", path));
        if ($value$plusargs("avdd=%f", level))
            avdd = level;
        if (mode != "sine" && mode != "static")
            $fatal(1, "agr_model_tb: mode %s is neither sine nor static", mode);
        dvdd = 1.2;
        vss = 0.0;
        vcm = avdd / 2;
        iref = 10e-6;
        test_en = 1'b0;
        vin = source(0);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "agr_model_tb: cannot write %s", path);
    end

    always #(0.5) vin = source($realtime);

    // source at each falling edge, out at the next rising edge
    initial begin
        real held_source;
        int k;
        repeat (settle + 1) @(negedge clk);
        for (k = 0; k < points; k++) begin
            held_source = source($realtime);
            @(posedge clk);
            $fdisplay(file, "%.12e %.12e", held_source, out);
            @(negedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule

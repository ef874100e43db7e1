`timescale 1ns/1ps

module agr_logic_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real HALF_NS = PERIOD_NS / 2;
    localparam real TOLERANCE_NS = 0.001001;
    localparam int  STRETCH_CLOCKS = 50;
    localparam int  ARM_EDGES = 3;
    localparam int  WATCHDOG_CLOCKS = 1200;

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

    int failures;
    bit reached_end;
    bit monitor_on;

    agr_top_model dut (
        .avdd(avdd), .dvdd(dvdd), .vss(vss), .vin(vin), .clk(clk), .iref(iref),
        .vcm(vcm), .test_en(test_en), .out(out), .flag(flag)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic bit near(input real value, input real expected);
        return value >= expected - TOLERANCE_NS && value <= expected + TOLERANCE_NS;
    endfunction

    // supplies and clock
    // clk rises at 100 ns + k * 200 ns, so the first edge is a rising one
    initial begin
        avdd = 3.3;
        dvdd = 1.2;
        vss = 0.0;
        vcm = avdd / 2;
        vin = vcm;
        iref = 10e-6;
        clk = 1'b0;
        forever begin
            #(HALF_NS) clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
        end
    end

    // expected logic outputs
    // Written from the specification: the stretch starts on the third falling
    // edge of clk after test_en rises (two synchroniser flops, then the
    // counter), lasts 50 falling edges, and flag rises as it ends.
    int   arm_wait;
    int   stretch_left;
    logic expect_stretch;
    logic expect_flag;
    int   clock_count;

    initial begin
        arm_wait = 0;
        stretch_left = 0;
        expect_stretch = 1'b0;
        expect_flag = 1'b0;
        clock_count = 0;
    end

    always @(negedge test_en) begin
        arm_wait = 0;
        stretch_left = 0;
        expect_stretch = 1'b0;
        expect_flag = 1'b0;
    end

    always @(posedge test_en)
        arm_wait = ARM_EDGES;

    always @(negedge clk) begin
        clock_count++;
        if (test_en === 1'b1) begin
            if (stretch_left > 0) begin
                stretch_left--;
                if (stretch_left == 0) begin
                    expect_stretch = 1'b0;
                    expect_flag = 1'b1;
                end
            end
            if (arm_wait > 0) begin
                arm_wait--;
                if (arm_wait == 0) begin
                    expect_stretch = 1'b1;
                    stretch_left = STRETCH_CLOCKS;
                end
            end
        end
    end

    // logic outputs against the expected ones, after every clk and test_en edge
    // Checks start after the first falling edge, the one clock of reset that
    // power-up needs.
    task automatic compare_outputs(input string moment);
        if (dut.stretch !== expect_stretch)
            fail($sformatf("stretch is %b after %s, expected %b", dut.stretch, moment, expect_stretch));
        if (flag !== expect_flag)
            fail($sformatf("flag is %b after %s, expected %b", flag, moment, expect_flag));
    endtask

    always @(clk)
        if (clock_count > 0) begin
            #0.1;
            compare_outputs(clk ? "clk rising" : "clk falling");
        end

    always @(test_en)
        if (clock_count > 0) begin
            #0.1;
            compare_outputs(test_en ? "test_en rising" : "test_en falling");
        end

    // phase monitor
    // Every edge of p1, p1a and p2 is filed under the clk period (rising edge
    // to rising edge) in which it falls, and the period is judged as the next
    // one starts: a track period against the parameter file's delays, a held
    // period by the absence of any edge.
    localparam int P1 = 0;
    localparam int P1A = 1;
    localparam int P2 = 2;
    string phase_name [3] = '{"p1", "p1a", "p2"};

    real read_ns;
    real p1_after_p2_ns;
    real p1a_after_p2_ns;
    real p1a_fall_ns;
    real p1_fall_ns;
    real hold_start_ns;

    int  rises [3];
    int  falls [3];
    real rise_at [3];
    real fall_at [3];
    real period_rise;
    real period_fall;
    bit  period_track;
    bit  period_open;

    int  held_run;
    real held_first_rise;
    real p2_last_rise;
    int  last_held_run;
    real last_held_span;
    real last_p2_span;
    int  track_periods;
    int  held_periods;

    task automatic note_edge(input int phase, input bit rising);
        if (rising) begin
            rises[phase]++;
            rise_at[phase] = $realtime;
        end else begin
            falls[phase]++;
            fall_at[phase] = $realtime;
        end
    endtask

    always @(posedge dut.p1) note_edge(P1, 1'b1);
    always @(negedge dut.p1) note_edge(P1, 1'b0);
    always @(posedge dut.p1a) note_edge(P1A, 1'b1);
    always @(negedge dut.p1a) note_edge(P1A, 1'b0);
    always @(posedge dut.p2) note_edge(P2, 1'b1);
    always @(negedge dut.p2) note_edge(P2, 1'b0);

    task automatic expect_edge(input int phase, input bit rising, input real expected);
        int  count;
        real at;
        count = rising ? rises[phase] : falls[phase];
        at = rising ? rise_at[phase] : fall_at[phase];
        if (count != 1)
            fail($sformatf("%s %s %0d times in the track period from %0.3f ns", phase_name[phase],
                           rising ? "rose" : "fell", count, period_rise));
        else if (!near(at, expected))
            fail($sformatf("%s %s at %0.4f ns, expected %0.4f ns", phase_name[phase],
                           rising ? "rose" : "fell", at, expected));
    endtask

    task automatic judge_track;
        real p2_fall;
        real full_p1;
        real full_p1a;
        p2_fall = period_rise + read_ns;
        expect_edge(P2, 1'b0, p2_fall);
        expect_edge(P1, 1'b1, p2_fall + p1_after_p2_ns);
        expect_edge(P1A, 1'b1, p2_fall + p1a_after_p2_ns);
        expect_edge(P1A, 1'b0, period_fall + p1a_fall_ns);
        expect_edge(P1, 1'b0, period_fall + p1_fall_ns);
        expect_edge(P2, 1'b1, period_fall + hold_start_ns);
        if (rises[P1] == 1 && falls[P2] == 1 && !(rise_at[P1] > fall_at[P2]))
            fail($sformatf("p1 rose at %0.4f ns, not after p2 fell", rise_at[P1]));
        if (rises[P1A] == 1 && falls[P2] == 1 && !(rise_at[P1A] > fall_at[P2]))
            fail($sformatf("p1a rose at %0.4f ns, not after p2 fell", rise_at[P1A]));
        if (falls[P1A] == 1 && falls[P1] == 1 && !(fall_at[P1A] < fall_at[P1]))
            fail($sformatf("p1a fell at %0.4f ns, not before p1", fall_at[P1A]));
        if (rises[P2] == 1 && falls[P1] == 1 && !(rise_at[P2] > fall_at[P1]))
            fail($sformatf("p2 rose at %0.4f ns, not after p1 fell", rise_at[P2]));

        // full track pulses, for a clk high half of exactly 100 ns
        full_p1 = HALF_NS - read_ns - p1_after_p2_ns + p1_fall_ns;
        full_p1a = HALF_NS - read_ns - p1a_after_p2_ns + p1a_fall_ns;
        if (rises[P1] == 1 && falls[P1] == 1 && !near(fall_at[P1] - rise_at[P1], full_p1))
            fail($sformatf("p1 pulse %0.4f ns wide, full width %0.4f ns", fall_at[P1] - rise_at[P1], full_p1));
        if (rises[P1A] == 1 && falls[P1A] == 1 && !near(fall_at[P1A] - rise_at[P1A], full_p1a))
            fail($sformatf("p1a pulse %0.4f ns wide, full width %0.4f ns", fall_at[P1A] - rise_at[P1A], full_p1a));

        // end of a held run: p2 from the first held clk rising edge
        if (held_run > 0 && falls[P2] == 1) begin
            last_held_run = held_run;
            last_held_span = fall_at[P2] - held_first_rise;
            last_p2_span = fall_at[P2] - p2_last_rise;
            if (!near(last_held_span, held_run * PERIOD_NS + read_ns))
                fail($sformatf("p2 fell %0.4f ns after the first held clk edge, expected %0d periods and read_ns",
                               last_held_span, held_run));
        end
        held_run = 0;
        if (rises[P2] == 1)
            p2_last_rise = rise_at[P2];
        track_periods++;
    endtask

    task automatic judge_held;
        for (int phase = 0; phase < 3; phase++)
            if (rises[phase] != 0 || falls[phase] != 0)
                fail($sformatf("%s moved in the held period from %0.3f ns", phase_name[phase], period_rise));
        if (dut.p2 !== 1'b1 || dut.p1 !== 1'b0 || dut.p1a !== 1'b0)
            fail($sformatf("held period from %0.3f ns ends with p1 %b, p1a %b, p2 %b", period_rise,
                           dut.p1, dut.p1a, dut.p2));
        if (held_run == 0)
            held_first_rise = period_rise;
        held_run++;
        held_periods++;
    endtask

    always @(posedge clk) begin
        if (period_open) begin
            if (period_track)
                judge_track;
            else
                judge_held;
        end
        period_open = monitor_on;
        period_rise = $realtime;
        period_track = (dut.stretch === 1'b0);
        for (int phase = 0; phase < 3; phase++) begin
            rises[phase] = 0;
            falls[phase] = 0;
        end
    end

    always @(negedge clk)
        period_fall = $realtime;

    always @(dut.p1, dut.p1a, dut.p2)
        if (monitor_on && dut.p2 === 1'b1 && (dut.p1 !== 1'b0 || dut.p1a !== 1'b0))
            fail($sformatf("p2 overlaps p1 %b, p1a %b", dut.p1, dut.p1a));

    // sequence helpers
    task automatic high_half(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
    endtask

    task automatic low_half(input real offset_ns);
        @(negedge clk);
        #(offset_ns);
    endtask

    real stretch_fall_at;
    real flag_rise_at;

    always @(negedge dut.stretch) stretch_fall_at = $realtime;
    always @(posedge flag) flag_rise_at = $realtime;

    // waits for a stretch to begin and end, by count of falling edges
    task automatic full_stretch(input string name);
        int edges;
        int length;
        edges = 0;
        last_held_run = 0;
        while (dut.stretch !== 1'b1 && edges < ARM_EDGES + 1) begin
            @(negedge clk);
            edges++;
            #0.1;
        end
        if (dut.stretch !== 1'b1) begin
            fail($sformatf("%s: no stretch within %0d falling edges of test_en rising", name, edges));
            return;
        end
        if (edges != ARM_EDGES)
            fail($sformatf("%s: stretch rose on falling edge %0d after test_en rose", name, edges));

        length = 0;
        while (dut.stretch === 1'b1 && length < STRETCH_CLOCKS + 10) begin
            @(negedge clk);
            length++;
            #0.1;
        end
        if (length != STRETCH_CLOCKS)
            fail($sformatf("%s: stretch lasted %0d clocks", name, length));
        if (flag !== 1'b1)
            fail($sformatf("%s: flag is %b as the stretch ends", name, flag));
        else if (flag_rise_at != stretch_fall_at)
            fail($sformatf("%s: flag rose at %0.4f ns, stretch fell at %0.4f ns", name, flag_rise_at,
                           stretch_fall_at));

        // the held run ends with p2 falling after the next rising edge
        repeat (2) @(posedge clk);
        #0.1;
        if (last_held_run != STRETCH_CLOCKS)
            fail($sformatf("%s: %0d held periods", name, last_held_run));
        if (!near(last_held_span, STRETCH_CLOCKS * PERIOD_NS + read_ns))
            fail($sformatf("%s: p2 fell %0.4f ns after the first held clk edge", name, last_held_span));
        if (!near(last_p2_span, STRETCH_CLOCKS * PERIOD_NS + HALF_NS + read_ns - hold_start_ns))
            fail($sformatf("%s: p2 high for %0.4f ns across the stretch", name, last_p2_span));
    endtask

    // aborts a stretch clocks_in falling edges after it starts, offset_ns
    // into a clk half; clocks_in of -1 aborts in the half before it starts
    // The latch keeps a held clk high half held, so tracking must resume at
    // the next rising edge with a full pulse.
    task automatic abort(input string name, input int clocks_in, input bit in_high, input real offset_ns);
        int held_before;
        repeat (2) @(negedge clk);
        low_half(30);
        test_en = 1'b1;
        repeat (ARM_EDGES - 1) @(negedge clk);
        if (clocks_in >= 0) begin
            @(negedge clk);
            #0.1;
            if (dut.stretch !== 1'b1)
                fail($sformatf("%s: no stretch to abort", name));
            repeat (clocks_in) @(negedge clk);
        end
        if (in_high)
            high_half(offset_ns);
        else
            low_half(offset_ns);
        held_before = held_periods;
        test_en = 1'b0;
        #0.1;
        if (dut.stretch !== 1'b0 || flag !== 1'b0)
            fail($sformatf("%s: stretch %b, flag %b after test_en fell", name, dut.stretch, flag));

        // nothing more from the logic while test_en stays low, past the
        // clock where the stretch would have ended
        repeat (2 * (STRETCH_CLOCKS - clocks_in + 2)) begin
            @(clk);
            #0.1;
            if (dut.stretch !== 1'b0 || flag !== 1'b0)
                fail($sformatf("%s: stretch %b, flag %b after the abort", name, dut.stretch, flag));
        end

        // only the period under way when test_en fell may still be held
        if (held_periods - held_before != (clocks_in >= 0 ? 1 : 0))
            fail($sformatf("%s: %0d periods held after the abort", name, held_periods - held_before));
    endtask

    // test sequence
    initial begin
        failures = 0;
        reached_end = 1'b0;
        monitor_on = 1'b0;
        period_open = 1'b0;
        held_run = 0;
        last_held_run = 0;
        track_periods = 0;
        held_periods = 0;
        test_en = 1'b0;

        // phase delays as the model read them
        wait (dut.loaded === 1'b1);
        read_ns = dut.read_ns;
        p1_after_p2_ns = dut.p1_after_p2_ns;
        p1a_after_p2_ns = dut.p1a_after_p2_ns;
        p1a_fall_ns = dut.p1a_fall_ns;
        p1_fall_ns = dut.p1_fall_ns;
        hold_start_ns = dut.hold_start_ns;

        // power-up with test_en low; the first period after reset is not judged
        repeat (2) @(negedge clk);
        monitor_on = 1'b1;
        repeat (2) @(negedge clk);
        if (dut.stretch !== 1'b0 || flag !== 1'b0)
            fail($sformatf("power-up: stretch %b, flag %b with test_en low", dut.stretch, flag));

        // first stretch, test_en raised in a clk high half
        high_half(30);
        test_en = 1'b1;
        full_stretch("first stretch");

        // test_en held high: no second stretch, flag stays
        repeat (STRETCH_CLOCKS + 10) begin
            @(negedge clk);
            #0.1;
            if (dut.stretch !== 1'b0)
                fail("stretch again with test_en held high");
            if (flag !== 1'b1)
                fail("flag fell with test_en held high");
        end

        // flag cleared at once, then a second stretch from a rising edge in a clk low half
        low_half(40);
        test_en = 1'b0;
        #0.1;
        if (flag !== 1'b0)
            fail("flag still high after test_en fell");
        repeat (2) @(negedge clk);
        low_half(50);
        test_en = 1'b1;
        full_stretch("second stretch");
        repeat (3) @(negedge clk);
        low_half(20);
        test_en = 1'b0;

        // aborts at several points of a stretch
        abort("abort 1 ns into clk high, mid-stretch", 10, 1'b1, 1.0);
        abort("abort 50 ns into clk high, mid-stretch", 25, 1'b1, 50.0);
        abort("abort 99 ns into clk high", 30, 1'b1, 99.0);
        abort("abort 30 ns into clk low", 5, 1'b0, 30.0);
        abort("abort 1 ns into clk high, first stretched clock", 0, 1'b1, 1.0);
        abort("abort 1 ns into clk high, last stretched clock", STRETCH_CLOCKS - 1, 1'b1, 1.0);
        abort("abort 1 ns into the track before the stretch", -1, 1'b1, 1.0);
        abort("abort 50 ns into the track before the stretch", -1, 1'b1, 50.0);

        // a full stretch after the aborts
        repeat (2) @(negedge clk);
        high_half(1);
        test_en = 1'b1;
        full_stretch("stretch after the aborts");
        repeat (2) @(negedge clk);

        if (track_periods < 100)
            fail($sformatf("only %0d track periods judged", track_periods));
        reached_end = 1'b1;
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        fail($sformatf("watchdog: no end after %0d clocks", WATCHDOG_CLOCKS));
        $finish;
    end

    final begin
        if (!reached_end) begin
            failures++;
            $display("FAIL: the bench did not reach its end");
        end
        $display("failures = %0d", failures);
    end

endmodule

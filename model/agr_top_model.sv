`timescale 1ns/1ps

module agr_top_model #(
    parameter real STEP_NS = 0.05
) (
    input  real  avdd,
    input  real  dvdd,
    input  real  vss,
    input  real  vin,
    input  logic clk,
    input  real  iref,
    input  real  vcm,
    input  logic test_en,
    output real  out,
    output logic flag
);

    localparam int TABLE = 64;
    localparam real PI = 3.14159265358979;

    // bench-side column, seen by the model as the source behind VIN
    real r_column;
    real c_column;

    // tables against level, one row a quantity
    // switch: conductance, VIN side, B side and series capacitance against
    // input level; loop: loop gain against output level; pedestal against
    // sampled level
    localparam int SWITCH_G = 0;
    localparam int SWITCH_C_IN = 1;
    localparam int SWITCH_C_BOTTOM = 2;
    localparam int SWITCH_C_SERIES = 3;
    localparam int LOOP_GAIN = 4;
    localparam int PEDESTAL = 5;
    localparam int QUANTITIES = 6;
    real level_of [QUANTITIES * TABLE];
    real value_of [QUANTITIES * TABLE];
    int  points_of [QUANTITIES];

    real unity_hz;
    real slew_rise;
    real slew_fall;

    // phase timing after the clk pin
    real read_ns;
    real p1_after_p2_ns;
    real p1a_after_p2_ns;
    real p1a_fall_ns;
    real p1_fall_ns;
    real hold_start_ns;

    // hold errors
    real noise_rms;
    real droop_per_s;
    int  noise_on;
    int  droop_on;
    int  seed;

    logic stretch;
    logic stretch_held;
    logic p1;
    logic p1a;
    logic p2;
    logic loaded;

    real v_column;
    real v_bottom;
    real v_sampled;
    real target;

    // table lookup on an even grid, linear between points and clamped at the ends
    function automatic real lookup(input int quantity, input real level);
        int base;
        int last;
        int i;
        real spacing;
        real position;
        base = quantity * TABLE;
        last = base + points_of[quantity] - 1;
        spacing = (level_of[last] - level_of[base]) / (points_of[quantity] - 1);
        position = (level - level_of[base]) / spacing;
        if (position <= 0.0)
            return value_of[base];
        i = base + $rtoi(position);
        if (i >= last)
            return value_of[last];
        return value_of[i] + (value_of[i+1] - value_of[i]) * (position - (i - base));
    endfunction

    task automatic add_point(input int quantity, input real level, input real value);
        int index;
        if (points_of[quantity] >= TABLE)
            $fatal(1, "agr_top_model: more than %0d points in a table", TABLE);
        index = quantity * TABLE + points_of[quantity];
        level_of[index] = level;
        value_of[index] = value;
        points_of[quantity]++;
    endtask

    // parameter file, one "name value..." record a line
    initial begin
        string path;
        string name;
        int file;
        int count;
        real a, b, c, d, e;
        int scalars;

        loaded = 1'b0;
        scalars = 0;
        for (int q = 0; q < QUANTITIES; q++)
            points_of[q] = 0;
        noise_on = 0;
        droop_on = 0;
        seed = 1;
        if (!$value$plusargs("agr_parameters=%s", path))
            $fatal(1, "agr_top_model: no +agr_parameters=FILE");
        void'($value$plusargs("agr_noise=%d", noise_on));
        void'($value$plusargs("agr_droop=%d", droop_on));
        void'($value$plusargs("agr_seed=%d", seed));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "agr_top_model: cannot open %s", path);
        while ($fscanf(file, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(name, file));
                continue;
            end
            if (name == "switch") begin
                count = $fscanf(file, "%f %f %f %f %f", a, b, c, d, e);
                add_point(SWITCH_G, a, b);
                add_point(SWITCH_C_IN, a, c);
                add_point(SWITCH_C_BOTTOM, a, d);
                add_point(SWITCH_C_SERIES, a, e);
                count -= 4;
            end else if (name == "loop") begin
                count = $fscanf(file, "%f %f", a, b);
                add_point(LOOP_GAIN, a, b);
                count -= 1;
            end else if (name == "pedestal") begin
                count = $fscanf(file, "%f %f", a, b);
                add_point(PEDESTAL, a, b);
                count -= 1;
            end else begin
                count = $fscanf(file, "%f", a);
                if (name == "r_column") r_column = a;
                else if (name == "c_column") c_column = a;
                else if (name == "unity_hz") unity_hz = a;
                else if (name == "slew_rise") slew_rise = a;
                else if (name == "slew_fall") slew_fall = a;
                else if (name == "read_ns") read_ns = a;
                else if (name == "p1_after_p2_ns") p1_after_p2_ns = a;
                else if (name == "p1a_after_p2_ns") p1a_after_p2_ns = a;
                else if (name == "p1a_fall_ns") p1a_fall_ns = a;
                else if (name == "p1_fall_ns") p1_fall_ns = a;
                else if (name == "hold_start_ns") hold_start_ns = a;
                else if (name == "noise_rms") noise_rms = a;
                else if (name == "droop_per_s") droop_per_s = a;
                else $fatal(1, "agr_top_model: unknown parameter %s", name);
            end
            if (count != 1)
                $fatal(1, "agr_top_model: bad record for %s in %s", name, path);
            scalars += (name != "switch" && name != "loop" && name != "pedestal");
        end
        $fclose(file);
        for (int q = 0; q < QUANTITIES; q++)
            if (points_of[q] < 2)
                $fatal(1, "agr_top_model: table %0d has fewer than two points", q);
        for (int q = 0; q < QUANTITIES; q++)
            for (int i = 1; i < points_of[q]; i++)
                if ($abs(level_of[q*TABLE+i] - level_of[q*TABLE] - i * (level_of[q*TABLE+points_of[q]-1]
                         - level_of[q*TABLE]) / (points_of[q] - 1)) > 1e-6)
                    $fatal(1, "agr_top_model: table %0d is not on an even grid", q);
        if (scalars != 13)
            $fatal(1, "agr_top_model: %0d of the 13 scalar parameters in %s", scalars, path);
        loaded = 1'b1;
    end

    // test logic, the synthesised RTL itself
    agr_logic logic_block (
        .clk(clk),
        .test_en(test_en),
        .stretch(stretch),
        .flag(flag)
    );

    // clock generator
    // stretch passes a latch open only while clk is low
    always_latch
        if (!clk)
            stretch_held = stretch;

    initial begin
        p1 = 1'b0;
        p1a = 1'b0;
        p2 = 1'b0;
    end

    always @(posedge clk)
        if (!stretch_held) begin
            p2  <= #(read_ns) 1'b0;
            p1a <= #(read_ns + p1a_after_p2_ns) 1'b1;
            p1  <= #(read_ns + p1_after_p2_ns) 1'b1;
        end

    always @(negedge clk)
        if (p1 || p1a || !p2) begin
            p1a <= #(p1a_fall_ns) 1'b0;
            p1  <= #(p1_fall_ns) 1'b0;
            p2  <= #(hold_start_ns) 1'b1;
        end

    // bottom-plate sample as p1a opens the top plate, between two steps
    real bottom_slope;
    real last_step;

    always @(negedge p1a)
        v_sampled = v_bottom + bottom_slope * ($realtime - last_step) * 1.0e-9;

    // hold target: charge of Cs, pedestal, static loop error
    always @(posedge p2) begin
        target = v_sampled + lookup(PEDESTAL, v_sampled);
        target -= (target - vcm) / lookup(LOOP_GAIN, target);
        if (noise_on)
            target += noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    // track: column, switch and Cs, backward Euler on the two nodes
    // hold: first-order loop at unity_hz, limited by slew
    // Steps are ten times longer while S1 is open, where only the column and
    // the exact exponential of the loop are integrated.
    initial begin
        real step, dt, g, c1, c2, cc, gs, a11, a12, a22, b1, b2, det, level;
        real error, rate, decay, previous;

        wait (loaded);
        gs = 1.0 / r_column;
        v_column = vin;
        v_bottom = vcm;
        bottom_slope = 0.0;
        out = vcm;
        target = vcm;
        last_step = $realtime;
        forever begin
            step = p1 ? STEP_NS : 10 * STEP_NS;
            #(step);
            dt = step * 1.0e-9;
            last_step = $realtime;

            level = (v_column + v_bottom) / 2;
            c1 = c_column + lookup(SWITCH_C_IN, level);
            if (p1) begin
                g  = lookup(SWITCH_G, level);
                cc = lookup(SWITCH_C_SERIES, level);
                c2 = lookup(SWITCH_C_BOTTOM, level);
            end else begin
                g = 0.0;
                cc = 0.0;
                c2 = 1.0;
            end
            a11 = c1 / dt + gs + g + cc / dt;
            a12 = -(g + cc / dt);
            a22 = c2 / dt + g + cc / dt;
            b1 = c1 * v_column / dt + gs * vin + cc * (v_column - v_bottom) / dt;
            b2 = c2 * v_bottom / dt - cc * (v_column - v_bottom) / dt;
            det = a11 * a22 - a12 * a12;
            v_column = (b1 * a22 - a12 * b2) / det;
            previous = v_bottom;
            if (p1)
                v_bottom = (a11 * b2 - a12 * b1) / det;
            bottom_slope = (v_bottom - previous) / dt;

            if (!p2)
                target = vcm;
            else if (droop_on)
                target += droop_per_s * dt;
            error = target - out;
            rate = 2 * PI * unity_hz * error;
            decay = $exp(-2 * PI * unity_hz * dt);
            if (rate > slew_rise)
                out += slew_rise * dt;
            else if (rate < -slew_fall)
                out -= slew_fall * dt;
            else
                out = target - error * decay;
            if (avdd < 2.9 || iref < 5.0e-6)
                out = vss;
        end
    end

endmodule

`timescale 1ns/1ps

// Smoke test of column_controller against an ideal real-number column. Run with vvp -N.
module controller_smoke_tb;

    localparam real PERIOD     = 192.0;
    localparam real VCM        = 0.85;
    localparam real VREFP      = 1.25;
    localparam real VREFN      = 0.45;
    localparam real VR         = 0.4;
    localparam real LSB        = 2.0 * VR / 256.0;
    localparam real SUMMING    = 0.5;
    localparam real RESET_LINE = 1.3;

    // C2 is made 5 % off twice C1 on purpose, since the adder result must not depend on it.
    localparam real C1 = 200e-15;
    localparam real C2 = 420e-15;

    // Controller
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [7:0]         sign = '0;
    logic [31:0]        magnitude = '0;
    logic [1:0]         height = '0;
    logic               force_mid = 1'b0;
    logic               cmp_high = 1'b0;
    logic               cmp_low = 1'b0;
    logic [38:0]        phases;
    logic [2:0]         row_slot;
    logic               row_enable;
    logic signed [7:0]  result;
    logic               result_valid;
    logic               calibrating;
    logic signed [16:0] offset;
    logic               offset_load = 1'b0;
    logic signed [16:0] offset_in = '0;
    logic               recalibrate = 1'b0;
    logic signed [11:0] raw;

    column_controller dut (.*);

    always #(PERIOD / 2) clk = !clk;

    logic acc_r, acc_s, acc_z, acc_fb, acc_n, acc_t, acc_fo, acc_fz, acc_h1, acc_h2, acc_h3;
    logic a_i1, a_i3, a_z, a_p, a_n, a_o, a_fb, a_b, a_co, a_cz;
    logic b_i1, b_i3, b_z, b_p, b_n, b_o, b_fb, b_b, b_co, b_cz;
    logic cmp_en, cmp_az, cmp_ct, cmp_pr, cmp_zr, cmp_uu, cmp_rr, cmp_lat;

    assign {acc_r, acc_s, acc_z, acc_fb, acc_n, acc_t, acc_fo, acc_fz, acc_h1, acc_h2, acc_h3,
            a_i1, a_i3, a_z, a_p, a_n, a_o, a_fb, a_b, a_co, a_cz,
            b_i1, b_i3, b_z, b_p, b_n, b_o, b_fb, b_b, b_co, b_cz,
            cmp_en, cmp_az, cmp_ct, cmp_pr, cmp_zr, cmp_uu, cmp_rr, cmp_lat} = phases;

    int passed = 0;
    int failed = 0;
    int protocol_errors = 0;

    function automatic void protocol_error(input string what);
        if (protocol_errors < 20)
            $display("protocol error at %0t ns: %s", $time, what);
        protocol_errors++;
    endfunction

    function automatic real absolute(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Pixels
    real pixel_difference [8];

    function automatic real line_voltage(input logic signal_line);
        if (!row_enable) begin
            protocol_error("column line sampled with no row selected");
            return VCM;
        end
        return signal_line ? RESET_LINE - pixel_difference[row_slot] : RESET_LINE;
    endfunction

    // Accumulator, charges kept as plate voltage differences
    real accumulator_out = VCM;
    real sampling_drop = 0.0;
    real feedback_drop = SUMMING - VCM;

    task automatic step_accumulator();
        real input_voltage;
        real feedback_units;
        real charge;
        bit  input_driven;

        feedback_units = 2.0 + 2.0 * acc_h1 + 4.0 * acc_h2 + 8.0 * acc_h3;
        input_driven = 1'b1;
        case ({acc_r, acc_s, acc_z})
            3'b100:  input_voltage = line_voltage(1'b0);
            3'b010:  input_voltage = line_voltage(1'b1);
            3'b001:  input_voltage = VCM;
            3'b000:  input_driven = 1'b0;
            default: begin
                protocol_error("two accumulator inputs closed");
                input_driven = 1'b0;
            end
        endcase
        if (input_driven && !acc_t)
            protocol_error("accumulator input plate driven with Cs cut off");
        if (!input_driven && acc_t && !acc_fb)
            protocol_error("Cs left on the summing node with its plate floating");
        if (acc_fo && acc_fz)
            protocol_error("accumulator output shorted to VCM");

        if (acc_fb) begin
            if (acc_fo)
                protocol_error("accumulator feedback and Cf both across the amplifier");
            accumulator_out = SUMMING;
            if (input_driven)
                sampling_drop = SUMMING - input_voltage;
            if (acc_n && acc_fz)
                feedback_drop = SUMMING - VCM;
        end else if (acc_n && acc_fo) begin
            if (input_driven) begin
                charge = sampling_drop + feedback_units * feedback_drop;
                sampling_drop = SUMMING - input_voltage;
                feedback_drop = (charge - sampling_drop) / feedback_units;
            end
            accumulator_out = SUMMING - feedback_drop;
        end else begin
            protocol_error("accumulator amplifier left without feedback");
        end
    endtask

    // Adders
    // Adder B starts away from VCM, so its clearing run before cycle 1 is tested.
    real adder_a_out = VCM;
    real adder_a_c1 = SUMMING - VCM;
    real adder_a_c2 = SUMMING - VCM;
    real adder_b_out = VCM + 0.37;
    real adder_b_c1 = SUMMING - VCM - 0.37;
    real adder_b_c2 = SUMMING - VCM;

    task automatic step_adder(inout real out, inout real c1_drop, inout real c2_drop,
                              input string name,
                              input logic i1, i3, z, p, n, o, fb, b, co, cz,
                              input real in1, in3);
        real input_voltage;
        real charge;
        bit  input_driven;

        input_driven = 1'b1;
        case ({i1, i3, z, p, n, o})
            6'b100000: input_voltage = in1;
            6'b010000: input_voltage = in3;
            6'b001000: input_voltage = VCM;
            6'b000100: input_voltage = VREFP;
            6'b000010: input_voltage = VREFN;
            6'b000001,
            6'b000000: input_driven = 1'b0;
            default: begin
                protocol_error({name, ": two inputs on C1"});
                input_driven = 1'b0;
            end
        endcase
        if (co && cz)
            protocol_error({name, ": C2 far plate on OUT and VCM"});

        if (fb) begin
            if (o || (b && co))
                protocol_error({name, ": unity feedback shorts a capacitor"});
            out = SUMMING;
            if (input_driven)
                c1_drop = SUMMING - input_voltage;
            if (b && cz)
                c2_drop = SUMMING - VCM;
        end else if (b && co && input_driven) begin
            charge = C1 * c1_drop + C2 * c2_drop;
            c1_drop = SUMMING - input_voltage;
            c2_drop = (charge - C1 * c1_drop) / C2;
            out = SUMMING - c2_drop;
        end else if (b && cz && o) begin
            charge = C1 * c1_drop + C2 * c2_drop;
            c2_drop = SUMMING - VCM;
            c1_drop = (charge - C2 * c2_drop) / C1;
            out = SUMMING - c1_drop;
        end else begin
            protocol_error({name, ": switch pattern is no adder phase"});
        end
    endtask

    // Column, evaluated once a phase in signal order
    real peak_residue;

    always @(posedge clk) begin
        #20;
        if (rst_n) begin
            step_accumulator();
            step_adder(adder_a_out, adder_a_c1, adder_a_c2, "adder A",
                       a_i1, a_i3, a_z, a_p, a_n, a_o, a_fb, a_b, a_co, a_cz,
                       accumulator_out, adder_b_out);
            step_adder(adder_b_out, adder_b_c1, adder_b_c2, "adder B",
                       b_i1, b_i3, b_z, b_p, b_n, b_o, b_fb, b_b, b_co, b_cz,
                       adder_a_out, adder_a_out);
            if (dut.phase >= 16) begin
                if (!a_fb && absolute(adder_a_out - VCM) > peak_residue)
                    peak_residue = absolute(adder_a_out - VCM);
                if (!b_fb && absolute(adder_b_out - VCM) > peak_residue)
                    peak_residue = absolute(adder_b_out - VCM);
            end
        end
    end

    // Comparators, tripping at VCM +/- Vr/4
    always @(posedge cmp_lat) begin
        real first_side;
        real second_side;
        real level;

        if (!cmp_en || !cmp_ct || cmp_az)
            protocol_error("latch strobe outside a compare phase");
        case ({cmp_pr, cmp_zr, cmp_uu, cmp_rr})
            4'b1000: begin first_side = accumulator_out; second_side = adder_b_out; end
            4'b0100: begin first_side = VCM;             second_side = adder_b_out; end
            4'b0010: begin first_side = adder_a_out;     second_side = adder_a_out; end
            4'b0001: begin first_side = adder_b_out;     second_side = adder_b_out; end
            default: begin
                protocol_error("comparator inputs not selected once");
                first_side = VCM;
                second_side = VCM;
            end
        endcase
        level = (first_side + second_side) / 2.0 - VCM;
        #5;
        cmp_high = level > VR / 4.0;
        cmp_low  = level > -VR / 4.0;
    end

    // The latch output resets a few ns after its strobe falls, just after the controller has registered it.
    always @(negedge cmp_lat) begin
        #3;
        cmp_high = 1'b0;
        cmp_low  = 1'b0;
    end

    // Glitch and unknown checks
    realtime last_rising = 0;
    realtime last_falling = 0;
    int      late_changes = 0;
    int      unknown_outputs = 0;
    logic [81:0] unknown_seen = '0;

    always @(posedge clk) last_rising = $realtime;
    always @(negedge clk) last_falling = $realtime;

    always @(phases[38:1] or row_slot or row_enable or result or result_valid or raw or offset) begin
        if (rst_n && $realtime != last_rising) begin
            late_changes++;
            $display("output changed away from a rising edge at %0t ns", $time);
        end
    end

    // cmp_lat is high only from a falling edge to the next rising edge.
    always @(posedge clk) begin
        #1;
        if (rst_n && cmp_lat) begin
            late_changes++;
            $display("cmp_lat still high after the rising edge at %0t ns", $time);
        end
    end

    always @(phases[0]) begin
        if (rst_n && $realtime != last_rising && $realtime != last_falling) begin
            late_changes++;
            $display("cmp_lat changed away from a clock edge at %0t ns", $time);
        end
    end

    wire [81:0] all_outputs = {phases, row_slot, row_enable, result, result_valid, calibrating, offset, raw};

    always @(negedge clk) begin
        if (rst_n)
            for (int i = 0; i < $bits(all_outputs); i++)
                if ($isunknown(all_outputs[i]))
                    unknown_seen[i] = 1'b1;
    end

    // Test vectors
    localparam int MAXIMUM_VECTORS = 32;

    int          vector_count = 0;
    string       vector_name [MAXIMUM_VECTORS];
    logic        vector_force_mid [MAXIMUM_VECTORS];
    logic [1:0]  vector_height [MAXIMUM_VECTORS];
    logic [7:0]  vector_sign [MAXIMUM_VECTORS];
    logic [31:0] vector_magnitude [MAXIMUM_VECTORS];
    real         vector_pixel [MAXIMUM_VECTORS][8];
    logic        vector_write_offset [MAXIMUM_VECTORS];
    int          vector_offset_word [MAXIMUM_VECTORS];
    real         vector_minimum_residue [MAXIMUM_VECTORS];

    int  coefficient [8];
    real pixel [8];

    task automatic add_vector(input string name, input logic forced, input int h,
                              input logic write_offset = 1'b0, input int offset_word = 0,
                              input real minimum_residue = 0.0);
        int m;
        vector_name[vector_count] = name;
        vector_force_mid[vector_count] = forced;
        vector_height[vector_count] = 2'(h);
        for (int v = 0; v < 8; v++) begin
            m = coefficient[v] < 0 ? -coefficient[v] : coefficient[v];
            vector_sign[vector_count][v] = coefficient[v] < 0;
            vector_magnitude[vector_count][4 * v +: 4] = 4'(m);
            vector_pixel[vector_count][v] = pixel[v];
        end
        vector_write_offset[vector_count] = write_offset;
        vector_offset_word[vector_count] = offset_word;
        vector_minimum_residue[vector_count] = minimum_residue;
        vector_count++;
    endtask

    function automatic real ideal_sum(input int index);
        real sum;
        int  rows;
        sum = 0.0;
        rows = 1 << vector_height[index];
        for (int v = 0; v < rows; v++)
            sum += (vector_sign[index][v] ? -1.0 : 1.0) * vector_magnitude[index][4 * v +: 4]
                   / 16.0 * vector_pixel[index][v];
        return sum / (2.0 * rows);
    endfunction

    function automatic int round_half_up(input real x);
        return $rtoi($floor(x + 0.5));
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic random_vector(inout int seed);
        for (int v = 0; v < 8; v++) begin
            coefficient[v] = $random(seed) % 16;
            pixel[v] = ($unsigned($random(seed)) % 801) / 1000.0;
        end
    endtask

    task automatic build_vectors();
        int seed;
        seed = 20240611;

        coefficient = '{0, 0, 0, 0, 0, 0, 0, 0};
        pixel = '{0.3, 0.7, 0.1, 0.5, 0.2, 0.6, 0.4, 0.8};
        add_vector("zero", 1'b0, 2);

        // Conversion 0 is the first of the start-up calibration, and this write ends it.
        coefficient = '{15, 7, -9, 3, 0, 0, 0, 0};
        pixel = '{0.8, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
        add_vector("bright pixel", 1'b0, 2, 1'b1, 0);

        for (int trial = 0; trial < 3; trial++) begin
            random_vector(seed);
            add_vector($sformatf("random sum %0d", trial), 1'b0, 2);
        end

        pixel = '{0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8};
        coefficient = '{8, 8, 8, 8, 0, 0, 0, 0};
        add_vector("forced +8/16", 1'b1, 2, 1'b0, 0, 0.95 * VR);
        coefficient = '{-8, -8, -8, -8, 0, 0, 0, 0};
        add_vector("forced -8/16", 1'b1, 2, 1'b0, 0, 0.95 * VR);

        coefficient = '{15, 15, 15, 15, 0, 0, 0, 0};
        add_vector("full scale +15/16", 1'b0, 2);
        coefficient = '{-15, -15, -15, -15, 0, 0, 0, 0};
        add_vector("full scale -15/16", 1'b0, 2);

        // Slots beyond the height carry weight and light, and must be ignored. The
        // offset word is written with each height change, so no calibration starts.
        coefficient = '{11, 15, -15, 15, 15, -15, 15, 15};
        pixel = '{0.6, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8};
        add_vector("height 1", 1'b0, 0, 1'b1, 0);

        random_vector(seed);
        add_vector("height 8", 1'b0, 3, 1'b1, 0);

        // Offset word: saturation both ways, a fractional word, then back to zero
        pixel = '{0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8};
        coefficient = '{15, 15, 15, 15, 0, 0, 0, 0};
        add_vector("saturate high", 1'b0, 2, 1'b1, -1280);
        coefficient = '{-15, -15, -15, -15, 0, 0, 0, 0};
        add_vector("saturate low", 1'b0, 2, 1'b1, 1280);
        coefficient = '{5, -12, 9, 2, 0, 0, 0, 0};
        pixel = '{0.45, 0.3, 0.62, 0.1, 0.0, 0.0, 0.0, 0.0};
        add_vector("fractional offset", 1'b0, 2, 1'b1, 56);
        // Half-LSB offsets put the rounding exactly on a tie.
        coefficient = '{0, 0, 0, 0, 0, 0, 0, 0};
        add_vector("tie rounds up", 1'b0, 2, 1'b1, -64);
        add_vector("tie rounds to zero", 1'b0, 2, 1'b1, 64);
        add_vector("zero after offset", 1'b0, 2, 1'b1, 0);
    endtask

    task automatic apply(input int index);
        force_mid = vector_force_mid[index];
        height    = vector_height[index];
        sign      = vector_sign[index];
        magnitude = vector_magnitude[index];
        for (int v = 0; v < 8; v++)
            pixel_difference[v] = vector_pixel[index][v];
        offset_load = vector_write_offset[index];
        offset_in   = 17'(vector_offset_word[index]);
    endtask

    int expected_offset = 0;

    task automatic check_result(input int index);
        real target;
        real expected;
        int  from_raw;
        int  nearest;

        if (vector_write_offset[index])
            expected_offset = vector_offset_word[index];
        target   = ideal_sum(index) / LSB;
        expected = target - expected_offset / 128.0;
        nearest  = round_half_up(expected);
        if (nearest > 127) nearest = 127;
        if (nearest < -128) nearest = -128;
        from_raw = round_half_up((16.0 * raw - expected_offset) / 128.0);
        if (from_raw > 127) from_raw = 127;
        if (from_raw < -128) from_raw = -128;

        $display("%-20s T/LSB %8.3f raw %5d result %4d offset %6d peak residue %.3f V",
                 vector_name[index], target, raw, result, offset, peak_residue);

        check(absolute(raw / 8.0 - target) <= 1.0 / 16.0 + 1e-6,
              $sformatf("%s: raw %0d is not within 1/16 LSB of %.4f LSB", vector_name[index], raw, target));
        check(result == from_raw,
              $sformatf("%s: result %0d is not the rounded raw word %0d", vector_name[index], result, from_raw));
        check(result == nearest
              || (absolute(expected - $floor(expected) - 0.5) < 1.0 / 16.0
                  && absolute(result - expected) <= 0.5 + 1.0 / 16.0),
              $sformatf("%s: result %0d, expected %0d", vector_name[index], result, nearest));
        check(offset == expected_offset,
              $sformatf("%s: offset word %0d, expected %0d", vector_name[index], offset, expected_offset));
        check(calibrating == (index == 0),
              $sformatf("%s: calibrating is %b", vector_name[index], calibrating));
        if (vector_minimum_residue[index] > 0.0)
            check(peak_residue >= vector_minimum_residue[index],
                  $sformatf("%s: residues peak at %.3f V only", vector_name[index], peak_residue));
    endtask

    // Sequence
    logic signed [16:0] kept_offset;

    initial begin
        build_vectors();
        apply(0);
        offset_load = 1'b0;

        repeat (3) @(negedge clk);
        check(!$isunknown(all_outputs), "outputs unknown during reset");
        rst_n = 1'b1;

        for (int index = 0; index < vector_count; index++) begin
            peak_residue = 0.0;

            // Inputs that change in mid-conversion must not reach it.
            repeat (30) @(negedge clk);
            sign      = ~sign;
            magnitude = ~magnitude;
            height    = height + 2'd1;
            force_mid = !force_mid;

            // A write in mid-conversion must be refused.
            if (index == 1) begin
                repeat (10) @(negedge clk);
                kept_offset = offset;
                offset_in = 17'sd999;
                offset_load = 1'b1;
                @(negedge clk);
                offset_load = 1'b0;
                @(negedge clk);
                check(offset == kept_offset, "offset word written in mid-conversion");
            end

            do @(negedge clk); while (!result_valid);
            check_result(index);
            if (index + 1 < vector_count)
                apply(index + 1);
            @(negedge clk);
            offset_load = 1'b0;
        end

        unknown_outputs = $countones(unknown_seen);
        check(unknown_outputs == 0, "unknown outputs after reset");
        check(late_changes == 0, "outputs changed away from their clock edge");
        check(protocol_errors == 0, "switch protocol errors");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule

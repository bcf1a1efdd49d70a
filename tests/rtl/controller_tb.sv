`timescale 1ns/1ps

// Self-checking bench of column_controller around the column's real-number model.
// The model carries a different offset at each height code, so a conversion that
// uses a word calibrated at another height reads several LSB off. Every test runs
// in one sequence, and the figures are printed at the end.
module controller_tb #(
    parameter int STARTUP_WAIT = 0
);

    localparam real PERIOD    = 192.0;
    localparam real VR        = 0.4;
    localparam real LSB       = 2.0 * VR / 256.0;
    localparam int  RUNS      = 16;
    localparam int  PHASES    = 100;
    localparam WARM_MODEL_PARAMETERS = "tests/cases/controller_model_warm.txt";

    // Quantization of R and of the calibrated word, 1/16 LSB each, with a margin
    // for the model's own settling.
    localparam real TOLERANCE = 0.15;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic [7:0]         sign = '0;
    logic [31:0]        magnitude = '0;
    logic [1:0]         height = 2'd2;
    logic               force_mid = 1'b0;
    logic               cmp_high;
    logic               cmp_low;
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

    column_controller #(.STARTUP_WAIT(STARTUP_WAIT)) dut (.*);

    column_model #(.PARAMETER_FILE("tests/cases/controller_model.txt")) column (
        .phases, .row_slot, .row_enable, .cmp_high, .cmp_low
    );

    always #(PERIOD / 2) clk = !clk;

    // Bookkeeping
    int    failures = 0;
    int    checks = 0;
    string test_name = "";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL [%s] %s", test_name, what);
        end
    endtask

    function automatic real absolute(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic int saturate(input int x);
        return x > 127 ? 127 : (x < -128 ? -128 : x);
    endfunction

    // Unknown outputs, from the first reset on
    wire [81:0] all_outputs = {phases, row_slot, row_enable, result, result_valid, calibrating, offset, raw};
    logic [81:0] unknown_seen = '0;
    bit          watching = 1'b0;

    task automatic look_for_unknowns();
        for (int i = 0; i < $bits(all_outputs); i++)
            if ($isunknown(all_outputs[i]))
                unknown_seen[i] = 1'b1;
    endtask

    always @(negedge clk) if (watching) look_for_unknowns();
    always @(posedge clk) if (watching) begin #1; look_for_unknowns(); end

    // Conversion inputs
    int  coefficient [8];
    real pixel [8];

    task automatic set_inputs(input int h, input bit forced = 1'b0);
        height    = 2'(h);
        force_mid = forced;
        for (int v = 0; v < 8; v++) begin
            sign[v] = coefficient[v] < 0;
            magnitude[4 * v +: 4] = 4'(coefficient[v] < 0 ? -coefficient[v] : coefficient[v]);
            column.set_line(v, pixel[v]);
        end
    endtask

    function automatic real target_lsb(input int h);
        real sum;
        sum = 0.0;
        for (int v = 0; v < (1 << h); v++)
            sum += coefficient[v] / 16.0 * pixel[v];
        return sum / (2.0 * (1 << h)) / LSB;
    endfunction

    task automatic zero_vector();
        for (int v = 0; v < 8; v++) begin
            coefficient[v] = 0;
            pixel[v] = 0.1 * v;
        end
    endtask

    task automatic full_scale_vector(input int value);
        for (int v = 0; v < 8; v++) begin
            coefficient[v] = value;
            pixel[v] = 0.8;
        end
    endtask

    int seed = 20260611;

    task automatic random_vector();
        for (int v = 0; v < 8; v++) begin
            coefficient[v] = $random(seed) % 16;
            pixel[v] = ($unsigned($random(seed)) % 801) / 1000.0;
        end
    endtask

    // One conversion: inputs are applied at the falling edge in phase 99, and the
    // task returns at the falling edge in the phase 99 that carries its result.
    logic signed [7:0]  last_result;
    logic signed [11:0] last_raw;
    logic signed [16:0] last_offset;
    logic               last_calibrating;

    task automatic convert(input int h, input bit forced = 1'b0);
        set_inputs(h, forced);
        @(negedge clk);
        offset_load = 1'b0;
        recalibrate = 1'b0;
        do @(negedge clk); while (!result_valid);
        last_result      = result;
        last_raw         = raw;
        last_offset      = offset;
        last_calibrating = calibrating;
    endtask

    task automatic random_trials(input int h);
        test_name = $sformatf("random at h = %0d", h);
        for (int trial = 0; trial < 6; trial++) begin
            random_vector();
            convert(h);
            check_conversion($sformatf("random %0d", trial), h);
        end
    endtask

    task automatic write_offset(input int word);
        offset_in   = 17'(word);
        offset_load = 1'b1;
    endtask

    // Result checks of a conversion outside calibration
    task automatic check_conversion(input string what, input int h);
        real target;
        real corrected;
        int  from_raw;

        target    = target_lsb(h);
        corrected = last_raw / 8.0 - last_offset / 128.0;
        from_raw  = saturate(int'($floor((16.0 * last_raw - last_offset + 64.0) / 128.0)));

        check(!last_calibrating, $sformatf("%s: calibrating high", what));
        check(last_result == from_raw,
              $sformatf("%s: result %0d is not the rounded corrected raw word %0d (raw %0d, offset word %0d)",
                        what, last_result, from_raw, last_raw, last_offset));
        check(absolute(corrected - target) <= TOLERANCE,
              $sformatf("%s: corrected raw word %.3f LSB against %.3f LSB", what, corrected, target));
        check(absolute(last_result - target) <= 0.5 + TOLERANCE,
              $sformatf("%s: result %0d against %.3f LSB", what, last_result, target));
    endtask

    // A calibration must hold calibrating high for exactly 16 conversions, whatever
    // the coefficients, and leave the sum of their raw words as the offset word.
    task automatic check_calibration(input string what, input int h, input bit first_done = 1'b0,
                                     input int first_raw = 0);
        int runs;
        int sum;
        int first;
        bit steady;

        runs   = first_done ? 1 : 0;
        sum    = first_raw;
        first  = first_raw;
        steady = 1'b1;
        while (runs < RUNS + 4) begin
            random_vector();
            convert(h);
            if (!last_calibrating)
                break;
            if (runs == 0)
                first = last_raw;
            steady &= last_raw == first;
            sum += last_raw;
            runs++;
        end
        check(runs == RUNS, $sformatf("%s: calibrating high for %0d conversions", what, runs));
        check(steady, $sformatf("%s: calibration conversions did not read one zero-weighted raw word", what));
        check(last_offset == 17'(sum),
              $sformatf("%s: offset word %0d, the calibration summed %0d", what, last_offset, sum));
        check(absolute(first / 8.0 - last_offset / 128.0) <= 1.0 / 16.0,
              $sformatf("%s: offset word %0d is not sixteen times the raw word %0d", what, last_offset, first));
    endtask

    // Wait in mid-conversion, phase counted from the falling edge in phase 99
    task automatic wait_phases(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Start-up sequence
    // From reset release, STARTUP_WAIT periods hold the column as under reset with no result,
    // then the start-up calibration runs. calibrating must stay high until it ends, and the
    // first result must come in phase 99 of the first period after the wait.
    logic [38:0] reset_phases;

    task automatic reset_and_release(input int h);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        reset_phases = phases;
        random_vector();
        set_inputs(h);
        rst_n = 1'b1;
    endtask

    task automatic check_startup(input string what, input int expected_runs, input int written_word = -1);
        int edges;
        int first_result;
        int runs;
        int raws [64];
        int sum;
        bit idle;
        bit held;
        bit after_result;
        bit steady;

        edges        = 0;
        first_result = -1;
        runs         = 0;
        idle         = 1'b1;
        held         = 1'b0;
        after_result = 1'b0;
        // calibrating may fall only at the boundary right after a calibration result.
        while (edges < PHASES * (STARTUP_WAIT + expected_runs + 4)) begin
            @(negedge clk);
            edges++;
            if (edges <= PHASES * STARTUP_WAIT)
                idle &= phases == reset_phases && !row_enable && !result_valid;
            if (!calibrating) begin
                held = after_result;
                break;
            end
            after_result = result_valid;
            if (result_valid) begin
                if (first_result < 0)
                    first_result = edges;
                raws[runs % 64] = raw;
                runs++;
            end
        end
        do @(negedge clk); while (!result_valid);
        last_result      = result;
        last_raw         = raw;
        last_offset      = offset;
        last_calibrating = calibrating;

        check(first_result == PHASES * (STARTUP_WAIT + 1),
              $sformatf("%s: first result %0d clock periods after reset release, %0d expected",
                        what, first_result, PHASES * (STARTUP_WAIT + 1)));
        check(idle, $sformatf("%s: the column was not held idle through the wait", what));
        check(held, $sformatf("%s: calibrating fell before the start-up calibration ended", what));
        check(runs == expected_runs,
              $sformatf("%s: calibrating high for %0d conversions, %0d expected", what, runs, expected_runs));
        check(!last_calibrating, $sformatf("%s: still calibrating", what));

        // The weighted inputs must not reach the calibration conversions.
        sum    = 0;
        steady = 1'b1;
        for (int run = runs - RUNS; run < runs; run++)
            if (run >= 0) begin
                sum += raws[run % 64];
                steady &= raws[run % 64] == raws[(runs - 1) % 64];
            end
        check(steady, $sformatf("%s: calibration conversions did not read one zero-weighted raw word", what));
        if (written_word >= 0)
            check(last_offset == 17'(written_word),
                  $sformatf("%s: offset word %0d, %0d was written", what, last_offset, written_word));
        else
            check(last_offset == 17'(sum),
                  $sformatf("%s: offset word %0d, the last %0d calibration conversions summed %0d",
                            what, last_offset, RUNS, sum));
    endtask

    // Requests after reset release: in the wait, or halfway through start-up conversion 2 when
    // there is no wait. Each is held until just after the boundary that ends the wait (or
    // conversion 2), so that a controller that drops it or takes it there is caught.
    localparam int REQUEST_EDGE  = STARTUP_WAIT > 0 ? PHASES / 2 : 2 * PHASES + PHASES / 2;
    localparam int BOUNDARY_EDGE = STARTUP_WAIT > 0 ? PHASES * STARTUP_WAIT : 3 * PHASES;
    localparam int WRITTEN_WORD  = 999;

    typedef enum {RECALIBRATE, HEIGHT_CHANGE, OFFSET_WRITE} request_kind;

    task automatic request_after_release(input request_kind kind, input int new_height);
        repeat (REQUEST_EDGE) @(negedge clk);
        case (kind)
            RECALIBRATE:   recalibrate = 1'b1;
            HEIGHT_CHANGE: height = 2'(new_height);
            OFFSET_WRITE:  write_offset(WRITTEN_WORD);
        endcase
        repeat (BOUNDARY_EDGE + 1 - REQUEST_EDGE) @(negedge clk);
        recalibrate = 1'b0;
        offset_load = 1'b0;
    endtask

    // A request after reset release, then a zero-weighted conversion at the height that follows
    task automatic startup_request(input string name, input request_kind kind, input string what,
                                   input int next_height, input string where);
        test_name = name;
        reset_and_release(2);
        fork
            check_startup(what, STARTUP_WAIT > 0 ? RUNS : 3 + RUNS);
            request_after_release(kind, 0);
        join
        zero_vector();
        convert(next_height);
        check_conversion($sformatf("zero-weighted %s", where), next_height);
        check(last_result == 0, $sformatf("zero-weighted result %0d %s", last_result, where));
    endtask

    int calibrated_word;
    int zero_raw;

    initial begin
        column.set_noise(1'b0, 1);

        // Reset alone, before any clock edge, must clear every output.
        test_name = "reset";
        #10 rst_n = 1'b0;
        watching = 1'b1;
        #1 look_for_unknowns();
        check(!$isunknown(all_outputs), "outputs unknown after reset with no clock edge");
        repeat (3) @(negedge clk);
        check(calibrating, "calibrating low under reset");
        check(offset == 0 && result_valid == 0, "offset word or strobe not cleared under reset");

        // Start-up calibration, with weighted inputs that it must ignore. The height latched first
        // differs from the one under reset and is not a change.
        test_name = "start-up calibration";
        reset_phases = phases;
        random_vector();
        set_inputs(2);
        rst_n = 1'b1;
        check_startup("start-up", RUNS);
        zero_vector();
        convert(2);
        check_conversion("zero-weighted at h = 2 after start-up", 2);
        check(last_result == 0, $sformatf("zero-weighted result %0d after start-up", last_result));

        // Random signed coefficients at every height, each reached by a height change
        random_trials(2);

        test_name = "height change to 3";
        check_calibration("h = 2 to 3", 3);
        random_trials(3);

        // The model's offsets at h = 3 and h = 0 differ by several LSB.
        test_name = "calibrated at h = 3, converted at h = 0";
        check_calibration("h = 3 to 0", 0);
        zero_vector();
        convert(0);
        check_conversion("zero-weighted at h = 0", 0);
        check(last_result == 0, $sformatf("zero-weighted result %0d at h = 0", last_result));

        random_trials(0);

        test_name = "height change to 1";
        check_calibration("h = 0 to 1", 1);
        random_trials(1);

        // A start in the middle of a calibration begins it again.
        test_name = "height change during a calibration";
        for (int run = 0; run < 5; run++) begin
            random_vector();
            convert(2);
            check(last_calibrating, $sformatf("conversion %0d at h = 2 not calibrating", run));
        end
        check_calibration("h = 1 to 2 to 3", 3);
        zero_vector();
        convert(3);
        check_conversion("zero-weighted at h = 3", 3);

        test_name = "request during a calibration";
        recalibrate = 1'b1;
        for (int run = 0; run < 5; run++) begin
            random_vector();
            convert(3);
            check(last_calibrating, $sformatf("conversion %0d after the first request not calibrating", run));
        end
        recalibrate = 1'b1;
        check_calibration("second request", 3);

        test_name = "height change to 2";
        check_calibration("h = 3 to 2", 2);
        calibrated_word = last_offset;

        // Rounding ties, from words that put a zero-weighted conversion on a half LSB
        test_name = "rounding ties";
        zero_vector();
        convert(2);
        zero_raw = last_raw;
        check(last_result == 0, $sformatf("zero-weighted result %0d", last_result));
        write_offset(16 * zero_raw - 64);
        convert(2);
        check(last_raw == zero_raw && last_result == 1,
              $sformatf("+0.5 LSB gave %0d (raw %0d, zero-weighted raw %0d)", last_result, last_raw, zero_raw));
        write_offset(16 * zero_raw + 64);
        convert(2);
        check(last_raw == zero_raw && last_result == 0,
              $sformatf("-0.5 LSB gave %0d (raw %0d)", last_result, last_raw));
        write_offset(16 * zero_raw + 192);
        convert(2);
        check(last_raw == zero_raw && last_result == -1,
              $sformatf("-1.5 LSB gave %0d (raw %0d)", last_result, last_raw));
        write_offset(16 * zero_raw - 63);
        convert(2);
        check(last_raw == zero_raw && last_result == 0,
              $sformatf("just under +0.5 LSB gave %0d (raw %0d)", last_result, last_raw));

        // Saturation at both ends, with the word moved by 10 LSB and at its limits
        test_name = "saturation";
        full_scale_vector(15);
        write_offset(calibrated_word);
        convert(2);
        check_conversion("full scale +15/16", 2);
        write_offset(calibrated_word - 1280);
        convert(2);
        check(last_result == 127, $sformatf("+15/16 with +10 LSB gave %0d", last_result));
        full_scale_vector(-15);
        write_offset(calibrated_word);
        convert(2);
        check_conversion("full scale -15/16", 2);
        write_offset(calibrated_word + 1280);
        convert(2);
        check(last_result == -128, $sformatf("-15/16 with -10 LSB gave %0d", last_result));
        zero_vector();
        write_offset(-65536);
        convert(2);
        check(last_result == 127, $sformatf("most negative offset word gave %0d", last_result));
        write_offset(65535);
        convert(2);
        check(last_result == -128, $sformatf("most positive offset word gave %0d", last_result));
        write_offset(calibrated_word);
        convert(2);
        check_conversion("zero-weighted with the calibrated word restored", 2);

        // Recalibration on request, after the offset has drifted
        test_name = "recalibration request";
        column.load_parameters(WARM_MODEL_PARAMETERS);
        zero_vector();
        convert(2);
        check(last_result != 0, $sformatf("the drifted offset reads %0d, so this test cannot fail", last_result));
        set_inputs(2);
        fork
            convert(2);
            begin
                wait_phases(40);
                recalibrate = 1'b1;
                @(negedge clk);
                recalibrate = 1'b0;
            end
        join
        check(!last_calibrating, "the conversion in which recalibrate was asserted was calibrating");
        check_calibration("requested", 2);
        zero_vector();
        convert(2);
        check_conversion("zero-weighted after recalibration", 2);
        check(last_result == 0, $sformatf("zero-weighted result %0d after recalibration", last_result));

        // A request held across the boundary starts at the conversion that follows it
        recalibrate = 1'b1;
        check_calibration("requested at the boundary", 2);
        calibrated_word = last_offset;

        // Offset writes: refused in mid-conversion, and a write between conversions ends a calibration
        test_name = "offset write during a conversion";
        zero_vector();
        fork
            convert(2);
            begin
                wait_phases(45);
                write_offset(999);
                @(negedge clk);
                offset_load = 1'b0;
            end
        join
        check(last_offset == calibrated_word, $sformatf("offset word %0d after a mid-conversion write", last_offset));
        convert(2);
        check(last_offset == calibrated_word, $sformatf("offset word %0d one conversion later", last_offset));

        test_name = "offset write ending a calibration";
        recalibrate = 1'b1;
        for (int run = 0; run < 5; run++) begin
            random_vector();
            if (run == 2) begin
                fork
                    convert(2);
                    begin
                        wait_phases(45);
                        write_offset(999);
                        @(negedge clk);
                        offset_load = 1'b0;
                    end
                join
            end else begin
                convert(2);
            end
            check(last_calibrating, $sformatf("calibration conversion %0d not calibrating", run));
        end
        write_offset(calibrated_word + 16);
        zero_vector();
        for (int run = 0; run < RUNS + 2; run++) begin
            convert(2);
            check(!last_calibrating, $sformatf("calibrating %0d conversions after the write", run));
            check(last_offset == calibrated_word + 16,
                  $sformatf("offset word %0d %0d conversions after the write", last_offset, run));
        end

        // Reset in the middle of a conversion, away from the clock edges
        test_name = "reset in a conversion";
        write_offset(calibrated_word);
        random_vector();
        set_inputs(2);
        @(negedge clk);
        offset_load = 1'b0;
        wait_phases(50);
        #37 rst_n = 1'b0;
        #1;
        check(!$isunknown(all_outputs), "outputs unknown just after reset");
        check(phases[0] == 1'b0 && !row_enable && !result_valid && result == 0 && raw == 0,
              "strobes, row or result not cleared by reset");
        check(offset == 0 && calibrating, "offset word or calibrating not reset");
        repeat (3) @(negedge clk);
        reset_phases = phases;
        random_vector();
        set_inputs(2);
        rst_n = 1'b1;
        check_startup("after reset", RUNS);
        zero_vector();
        convert(2);
        check_conversion("zero-weighted after reset", 2);
        check(last_result == 0, $sformatf("zero-weighted result %0d after reset", last_result));
        random_vector();
        convert(2);
        check_conversion("random after reset", 2);

        // Requests after reset release are served by the start-up calibration. With no wait they
        // arrive in it: a request or a height change starts it again, and a write ends it.
        startup_request("recalibrate after reset release", RECALIBRATE, "request", 2,
                        "after the start-up request");
        startup_request("height change after reset release", HEIGHT_CHANGE, "height change", 0,
                        "at the new height");

        test_name = "offset write after reset release";
        reset_and_release(2);
        fork
            if (STARTUP_WAIT > 0)
                check_startup("write", RUNS);
            else
                check_startup("write", 3, WRITTEN_WORD);
            request_after_release(OFFSET_WRITE, 0);
        join
        if (STARTUP_WAIT > 0) begin
            zero_vector();
            convert(2);
            check_conversion("zero-weighted after a write in the wait", 2);
            check(last_result == 0, $sformatf("zero-weighted result %0d after a write in the wait", last_result));
        end

        look_for_unknowns();
        test_name = "unknown outputs";
        check(unknown_seen == 0, $sformatf("%0d output bits were unknown at some edge after reset",
                                           $countones(unknown_seen)));
        $display("%0d checks, %0d failed", checks, failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A hung sequence counts as a failure.
    initial begin
        #(PERIOD * PHASES * (700 + 4 * STARTUP_WAIT));
        $display("FAIL [%s] watchdog expired", test_name);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule

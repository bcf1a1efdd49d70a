`timescale 1ns/1ps

// Controller and real-number column model, run through a list of conversions
// Plusargs: +jobs+PATH (the list) and +parameters+PATH (the model's parameter file).
// A list line is one of
//   noise ENABLE SEED
//   calibrate HEIGHT
//   convert FORCE_MID HEIGHT SIGN MAGNITUDE D0 .. D7     (sign and magnitude in hex, D in volts)
// and # starts a comment. calibrate marks sixteen zero-weighted conversions that the controller's
// own calibration must run (after reset or a change of height); the bench checks that the
// controller calibrates in exactly those and then holds the sum of their raw words as its word.
module model_bench;

    localparam real PERIOD          = 1000.0 / 5.2;
    localparam int  MAXIMUM_ENTRIES = 40000;
    localparam int  CALIBRATION     = 16;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [7:0]         sign = '0;
    logic [31:0]        magnitude = '0;
    logic [1:0]         height = '0;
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

    column_controller controller (.*);
    column_model model (.phases, .row_slot, .row_enable, .cmp_high, .cmp_low);

    always #(PERIOD / 2) clk = !clk;

    // Conversion list
    bit          entry_calibration [MAXIMUM_ENTRIES];
    bit          entry_load [MAXIMUM_ENTRIES];
    bit          entry_noise_change [MAXIMUM_ENTRIES];
    bit          entry_noise_enable [MAXIMUM_ENTRIES];
    int          entry_noise_seed [MAXIMUM_ENTRIES];
    logic        entry_force_mid [MAXIMUM_ENTRIES];
    logic [1:0]  entry_height [MAXIMUM_ENTRIES];
    logic [7:0]  entry_sign [MAXIMUM_ENTRIES];
    logic [31:0] entry_magnitude [MAXIMUM_ENTRIES];
    real         entry_line [MAXIMUM_ENTRIES * 8];
    int          entry_count = 0;

    real         current_line [8];
    bit          noise_change_pending = 1'b0;
    bit          noise_enable_pending = 1'b0;
    int          noise_seed_pending = 0;

    task automatic add_entry(input bit calibration, input bit load, input logic force_value,
                             input logic [1:0] height_value, input logic [7:0] sign_value,
                             input logic [31:0] magnitude_value);
        if (entry_count >= MAXIMUM_ENTRIES)
            $fatal(1, "model_bench: more than %0d conversions", MAXIMUM_ENTRIES);
        entry_calibration[entry_count]  = calibration;
        entry_load[entry_count]         = load;
        entry_noise_change[entry_count] = noise_change_pending;
        entry_noise_enable[entry_count] = noise_enable_pending;
        entry_noise_seed[entry_count]   = noise_seed_pending;
        entry_force_mid[entry_count]    = force_value;
        entry_height[entry_count]       = height_value;
        entry_sign[entry_count]         = sign_value;
        entry_magnitude[entry_count]    = magnitude_value;
        for (int slot = 0; slot < 8; slot++)
            entry_line[entry_count * 8 + slot] = current_line[slot];
        noise_change_pending = 1'b0;
        entry_count++;
    endtask

    task automatic read_jobs(input string path);
        int    file;
        int    fields;
        int    cut;
        int    line_number;
        int    enable_field;
        int    seed_field;
        string line;
        string word;
        string extra;
        logic [31:0] force_field, height_field, sign_field, magnitude_field;
        real   difference [8];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            cut = line.len();
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#" && cut == line.len())
                    cut = position;
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);
            word = "";
            if ($sscanf(line, "%s", word) <= 0 || word == "")
                continue;

            if (word == "noise") begin
                fields = $sscanf(line, "%s %d %d %s", word, enable_field, seed_field, extra);
                if (fields != 3 || enable_field < 0 || enable_field > 1)
                    $fatal(1, "model_bench: %s line %0d is not 'noise ENABLE SEED'", path, line_number);
                noise_change_pending = 1'b1;
                noise_enable_pending = enable_field[0];
                noise_seed_pending   = seed_field;
            end else if (word == "calibrate") begin
                fields = $sscanf(line, "%s %d %s", word, height_field, extra);
                if (fields != 2 || height_field > 3)
                    $fatal(1, "model_bench: %s line %0d is not 'calibrate HEIGHT'", path, line_number);
                for (int count = 1; count <= CALIBRATION; count++)
                    add_entry(1'b1, count == CALIBRATION, 1'b0, height_field[1:0], 8'h00, 32'h0);
            end else if (word == "convert") begin
                fields = $sscanf(line, "%s %h %h %h %h %f %f %f %f %f %f %f %f %s", word, force_field,
                                 height_field, sign_field, magnitude_field, difference[0], difference[1],
                                 difference[2], difference[3], difference[4], difference[5],
                                 difference[6], difference[7], extra);
                if (fields != 13 || force_field > 1 || height_field > 3 || sign_field > 8'hff)
                    $fatal(1, "model_bench: %s line %0d is not a conversion", path, line_number);
                for (int slot = 0; slot < 8; slot++)
                    current_line[slot] = difference[slot];
                add_entry(1'b0, 1'b0, force_field[0], height_field[1:0], sign_field[7:0], magnitude_field);
            end else begin
                $fatal(1, "model_bench: %s line %0d: unknown command %s", path, line_number, word);
            end
        end
        $fclose(file);
        if (entry_count == 0)
            $fatal(1, "model_bench: %s holds no conversion", path);
    endtask

    // Inputs of one conversion, set while the one before it is in its last phase
    task automatic apply_entry(input int index);
        force_mid = entry_force_mid[index];
        height    = entry_height[index];
        sign      = entry_sign[index];
        magnitude = entry_magnitude[index];
        for (int slot = 0; slot < 8; slot++)
            model.set_line(slot, entry_line[index * 8 + slot]);
        if (entry_noise_change[index])
            model.set_noise(entry_noise_enable[index], entry_noise_seed[index]);
    endtask

    int conversion = 0;
    int calibration_sum = 0;
    bit offset_check = 1'b0;
    int expected_offset = 0;

    initial begin
        string jobs_path;
        string parameters_path;

        if (!$value$plusargs("jobs+%s", jobs_path))
            $fatal(1, "model_bench: no +jobs+PATH");
        if ($value$plusargs("parameters+%s", parameters_path))
            model.load_parameters(parameters_path);
        read_jobs(jobs_path);
        apply_entry(0);
        #(3 * PERIOD);
        rst_n = 1'b1;
        #((entry_count + 2) * 100 * PERIOD);
        $fatal(1, "model_bench: watchdog, %0d of %0d conversions done", conversion, entry_count);
    end

    always @(negedge clk) begin
        offset_load <= 1'b0;
        if (rst_n && result_valid) begin
            $display("conversion %0d %s raw %0d final %0d result %0d offset %0d residue %.9f",
                     conversion, entry_calibration[conversion] ? "calibration" : "measure", raw,
                     controller.final_decision, result, offset, model.residue());
            if (calibrating != entry_calibration[conversion])
                $fatal(1, "model_bench: conversion %0d: calibrating is %0b, the list expects %0b",
                       conversion, calibrating, entry_calibration[conversion]);
            if (offset_check && offset != 17'(expected_offset))
                $fatal(1, "model_bench: the controller's offset word is %0d after its calibration, the raw words sum to %0d",
                       offset, expected_offset);
            offset_check = 1'b0;
            if (entry_calibration[conversion])
                calibration_sum = calibration_sum + raw;
            if (entry_load[conversion]) begin
                expected_offset = calibration_sum;
                offset_check    = 1'b1;
                calibration_sum = 0;
            end
            conversion++;
            if (conversion == entry_count) begin
                $display("model_bench: %0d conversions", conversion);
                $finish;
            end
            apply_entry(conversion);
        end
    end

endmodule

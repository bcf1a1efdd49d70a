`timescale 1ns/1ps

// Column controller wrapped for ngspice's d_cosim
module column_harness (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_high,
    input  logic       cmp_low,
    output logic       acc_r,
    output logic       acc_s,
    output logic       acc_z,
    output logic       acc_fb,
    output logic       acc_n,
    output logic       acc_t,
    output logic       acc_fo,
    output logic       acc_fz,
    output logic       acc_h1,
    output logic       acc_h2,
    output logic       acc_h3,
    output logic       a_i1,
    output logic       a_i3,
    output logic       a_z,
    output logic       a_p,
    output logic       a_n,
    output logic       a_o,
    output logic       a_fb,
    output logic       a_b,
    output logic       a_co,
    output logic       a_cz,
    output logic       b_i1,
    output logic       b_i3,
    output logic       b_z,
    output logic       b_p,
    output logic       b_n,
    output logic       b_o,
    output logic       b_fb,
    output logic       b_b,
    output logic       b_co,
    output logic       b_cz,
    output logic       cmp_en,
    output logic       cmp_az,
    output logic       cmp_ct,
    output logic       cmp_pr,
    output logic       cmp_zr,
    output logic       cmp_uu,
    output logic       cmp_rr,
    output logic       cmp_lat,
    // d_cosim takes a vector MSB first, so a deck lists row7 first.
    output logic [7:0] row
);

    localparam int MAXIMUM_CONVERSIONS = 256;

    logic [7:0]         sign;
    logic [31:0]        magnitude;
    logic [1:0]         height;
    logic               force_mid;
    logic [38:0]        phases;
    logic [2:0]         row_slot;
    logic               row_enable;
    logic signed [7:0]  result;
    logic               result_valid;
    logic               calibrating;
    logic signed [16:0] offset;
    logic               offset_load;
    logic signed [16:0] offset_in;
    logic signed [11:0] raw;

    // Reset from time zero
    // d_cosim hands over the reset line's first level without an edge, so the asynchronous
    // reset would only act at the first clock edge, and the outputs would be unknown until
    // then. The controller's reset pin is held high until every process has started and then
    // follows the line, with an unknown line taken as asserted, so it falls at time zero.
    logic starting = 1'b1;
    logic controller_rst_n;

    assign controller_rst_n = starting || rst_n === 1'b1;

    initial #0 starting = 1'b0;

    column_controller controller (
        .clk, .rst_n(controller_rst_n), .sign, .magnitude, .height, .force_mid, .cmp_high, .cmp_low,
        .phases, .row_slot, .row_enable, .result, .result_valid, .calibrating,
        .offset, .offset_load, .offset_in, .recalibrate(1'b0), .raw
    );

    assign {acc_r, acc_s, acc_z, acc_fb, acc_n, acc_t, acc_fo, acc_fz, acc_h1, acc_h2, acc_h3,
            a_i1, a_i3, a_z, a_p, a_n, a_o, a_fb, a_b, a_co, a_cz,
            b_i1, b_i3, b_z, b_p, b_n, b_o, b_fb, b_b, b_co, b_cz,
            cmp_en, cmp_az, cmp_ct, cmp_pr, cmp_zr, cmp_uu, cmp_rr, cmp_lat} = phases;

    always_comb begin
        row = '0;
        if (row_enable)
            row[row_slot] = 1'b1;
    end

    // Conversion vectors
    // A line holds four hex fields (force_mid height sign magnitude), and // starts a comment.
    logic        vector_force_mid [MAXIMUM_CONVERSIONS];
    logic [1:0]  vector_height [MAXIMUM_CONVERSIONS];
    logic [7:0]  vector_sign [MAXIMUM_CONVERSIONS];
    logic [31:0] vector_magnitude [MAXIMUM_CONVERSIONS];
    string       vector_file;
    int          vector_count;
    int          conversion;

    task automatic read_vectors();
        int    file;
        int    fields;
        int    line_number;
        string line;
        logic [31:0] force_field, height_field, sign_field, magnitude_field;

        vector_count = 0;
        line_number = 0;
        file = $fopen(vector_file, "r");
        if (file == 0) begin
            $display("harness: error: cannot open %s", vector_file);
            return;
        end
        while (!$feof(file) && vector_count < MAXIMUM_CONVERSIONS) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            fields = $sscanf(line, "%h %h %h %h", force_field, height_field, sign_field, magnitude_field);
            if (fields <= 0)
                continue;
            if (fields != 4 || force_field > 1 || height_field > 3 || sign_field > 8'hff) begin
                $display("harness: error: %s line %0d is not force_mid height sign magnitude",
                         vector_file, line_number);
                continue;
            end
            vector_force_mid[vector_count] = force_field[0];
            vector_height[vector_count]    = height_field[1:0];
            vector_sign[vector_count]      = sign_field[7:0];
            vector_magnitude[vector_count] = magnitude_field;
            vector_count++;
        end
        $fclose(file);
    endtask

    // After the vectors run out the harness keeps converting zero-weighted inputs.
    task automatic apply_vector(input int index);
        if (index < vector_count) begin
            force_mid = vector_force_mid[index];
            height    = vector_height[index];
            sign      = vector_sign[index];
            magnitude = vector_magnitude[index];
        end else begin
            force_mid = 1'b0;
            magnitude = '0;
        end
    endtask

    initial begin
        conversion  = 0;
        offset_load = 1'b0;
        offset_in   = '0;
        sign        = '0;
        magnitude   = '0;
        height      = '0;
        force_mid   = 1'b0;

        // The file is named as +vectors+PATH, because ngspice reads any = in a
        // .model line as the start of a parameter expression.
        if (!$value$plusargs("vectors+%s", vector_file))
            vector_file = "column_vectors.hex";
        read_vectors();
        $display("harness: %0d conversion vectors from %s", vector_count, vector_file);
        if (vector_count == 0)
            $display("harness: error: no conversion vectors read");
        else if (vector_magnitude[0] != 0)
            $display("harness: error: conversion 0 is not zero-weighted");

        apply_vector(0);
    end

    // Results, and the offset word after conversion 0
    // Inputs change at the falling edge of phase 99, half a period ahead of
    // the edge that latches them. The word is written again at every later
    // boundary, so that a change of height in a vector list starts no
    // calibration: the transistor benches stand in for it with conversion 0.
    // A controller built with a start-up wait gives no result and keeps acc_fo low
    // in the wait, so conversion 0 is still the first result and the first acc_fo.
    always @(negedge clk) begin
        offset_load <= 1'b0;
        if (controller_rst_n && result_valid) begin
            $display("conversion %0d raw %0d final %0d result %0d offset %0d",
                     conversion, raw, controller.final_decision, result, offset);
            offset_in   <= conversion == 0 ? 17'(raw) <<< 4 : offset;
            offset_load <= 1'b1;
            conversion = conversion + 1;
            apply_vector(conversion);
        end
    end

endmodule

`timescale 1ns/1ps

// Sequencer of the readout column. A phase counter runs the fixed 100-phase
// conversion: four bit planes on the accumulator, then eight multiplying cycles
// on the two adders and a final decision. Each switch control is decoded one
// phase ahead and registered, and every comparator decision is registered at
// the edge after its latch phase, where it steers that phase's reference switch
// and is added into the raw word R. After reset, on a change of the latched
// height and on request, sixteen zero-weighted conversions are summed into the
// offset word, which is then taken off R before rounding. STARTUP_WAIT idle
// conversion periods can be placed between reset release and the start-up
// calibration, and requests that arrive in them are served by that calibration.
module column_controller #(
    parameter int STARTUP_WAIT = 0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         sign,
    input  logic [31:0]        magnitude,
    input  logic [1:0]         height,
    input  logic               force_mid,
    input  logic               cmp_high,
    input  logic               cmp_low,
    output logic [38:0]        phases,
    output logic [2:0]         row_slot,
    output logic               row_enable,
    output logic signed [7:0]  result,
    output logic               result_valid,
    output logic               calibrating,
    output logic signed [16:0] offset,
    input  logic               offset_load,
    input  logic signed [16:0] offset_in,
    input  logic               recalibrate,
    output logic signed [11:0] raw
);

    // Bit positions in phases, MSB first in the column's control port order
    localparam int ACC_R   = 38;
    localparam int ACC_S   = 37;
    localparam int ACC_Z   = 36;
    localparam int ACC_FB  = 35;
    localparam int ACC_N   = 34;
    localparam int ACC_T   = 33;
    localparam int ACC_FO  = 32;
    localparam int ACC_FZ  = 31;
    localparam int ACC_H1  = 30;
    localparam int ACC_H2  = 29;
    localparam int ACC_H3  = 28;
    localparam int A_I1    = 27;
    localparam int A_I3    = 26;
    localparam int A_Z     = 25;
    localparam int A_P     = 24;
    localparam int A_N     = 23;
    localparam int A_O     = 22;
    localparam int A_FB    = 21;
    localparam int A_B     = 20;
    localparam int A_CO    = 19;
    localparam int A_CZ    = 18;
    localparam int B_I1    = 17;
    localparam int B_I3    = 16;
    localparam int B_Z     = 15;
    localparam int B_P     = 14;
    localparam int B_N     = 13;
    localparam int B_O     = 12;
    localparam int B_FB    = 11;
    localparam int B_B     = 10;
    localparam int B_CO    = 9;
    localparam int B_CZ    = 8;
    localparam int CMP_EN  = 7;
    localparam int CMP_AZ  = 6;
    localparam int CMP_CT  = 5;
    localparam int CMP_PR  = 4;
    localparam int CMP_ZR  = 3;
    localparam int CMP_UU  = 2;
    localparam int CMP_RR  = 1;
    localparam int CMP_LAT = 0;

    localparam int LAST_PHASE       = 99;
    localparam int PLANE_LENGTH     = 17;
    localparam int ADDER_B_CLEAR    = 12;
    localparam int COMPARATOR_ON    = 13;
    localparam int FINAL_DECISION   = 97;
    localparam int RESULT_PHASE     = 99;
    localparam int CALIBRATION_RUNS = 16;

    // Phase counter
    logic [6:0] phase;
    logic [6:0] next_phase;

    assign next_phase = (phase == LAST_PHASE) ? 7'd0 : phase + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 7'(LAST_PHASE);
        else
            phase <= next_phase;
    end

    // Start-up wait
    // waiting marks a period in which the column is held idle as under reset.
    localparam int WAIT_BITS = $clog2(STARTUP_WAIT + 2);

    logic [WAIT_BITS-1:0] wait_left;
    logic                 waiting;
    logic                 next_waiting;

    assign next_waiting = (next_phase == 0) ? wait_left != 0 : waiting;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_left <= WAIT_BITS'(STARTUP_WAIT);
            waiting   <= 1'b1;
        end else if (next_phase == 0) begin
            waiting <= wait_left != 0;
            if (wait_left != 0)
                wait_left <= wait_left - 1'b1;
        end
    end

    // Calibration decision at the end of phase 99
    // A word written through offset_load at this boundary wins over a height change
    // or a pending request, so a system that keeps one word per height can switch
    // heights without sixteen calibration conversions. Nothing starts in the start-up
    // wait, and no write is taken there because no result is strobed. The request left
    // from reset stays pending through the wait, so the start-up calibration serves every
    // request and height change that came in meanwhile, and the first height latched
    // after reset is not a change.
    logic [1:0] held_height;
    logic [3:0] calibration_count;
    logic       calibration_requested;
    logic       offset_write;
    logic       calibration_start;
    logic       calibration_last;
    logic       next_calibrating;

    assign offset_write      = next_phase == 0 && offset_load && result_valid;
    assign calibration_start = !next_waiting && (calibration_requested || recalibrate || height != held_height);
    assign calibration_last  = calibrating && calibration_count == 4'(CALIBRATION_RUNS - 1);
    assign next_calibrating  = !offset_write && (calibration_start || (calibrating && !calibration_last));

    // Coefficients, latched at phase 0
    logic [7:0]  held_sign;
    logic [31:0] held_magnitude;
    logic        held_force_mid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_sign      <= '0;
            held_magnitude <= '0;
            held_height    <= '0;
            held_force_mid <= 1'b0;
        end else if (next_phase == 0) begin
            held_sign      <= sign;
            held_magnitude <= next_calibrating ? '0 : magnitude;
            held_height    <= height;
            held_force_mid <= force_mid && !next_calibrating;
        end
    end

    // Phase 0 is decoded from the inputs being latched at the same edge.
    logic [7:0]  coefficient_sign;
    logic [31:0] coefficient_magnitude;
    logic [1:0]  coefficient_height;
    logic        coefficient_force_mid;

    always_comb begin
        if (next_phase == 0) begin
            coefficient_sign      = sign;
            coefficient_magnitude = next_calibrating ? '0 : magnitude;
            coefficient_height    = height;
            coefficient_force_mid = force_mid && !next_calibrating;
        end else begin
            coefficient_sign      = held_sign;
            coefficient_magnitude = held_magnitude;
            coefficient_height    = held_height;
            coefficient_force_mid = held_force_mid;
        end
    end

    // Bit plane and slot of the next phase
    logic       plane_active;
    logic [2:0] plane;
    logic [4:0] plane_step;
    logic [2:0] slot;
    logic       slot_active;
    logic       second_half;
    logic       coefficient_bit;
    logic       coefficient_negative;

    always_comb begin
        plane_active = 1'b0;
        plane        = '0;
        plane_step   = '0;
        for (int k = 1; k <= 4; k++) begin
            if (next_phase >= PLANE_LENGTH * (k - 1) && next_phase < PLANE_LENGTH * k) begin
                plane_active = 1'b1;
                plane        = 3'(k);
                plane_step   = 5'(next_phase - PLANE_LENGTH * (k - 1));
            end
        end
    end

    assign slot                 = plane_step[3:1];
    assign second_half          = plane_step[0];
    assign slot_active          = plane_active && plane_step < 16 && ({1'b0, slot} < (4'd1 << coefficient_height));
    assign coefficient_bit      = coefficient_magnitude[{slot, 2'b00} + (3'd4 - plane)];
    assign coefficient_negative = coefficient_sign[slot];

    // Multiplying cycle and its step (P1 to P6) of the next phase
    logic       cycle_active;
    logic [3:0] cycle;
    logic [2:0] cycle_step;

    always_comb begin
        cycle_active = 1'b0;
        cycle        = '0;
        cycle_step   = '0;
        for (int k = 1; k <= 8; k++) begin
            int start;
            start = (k <= 4) ? 16 + PLANE_LENGTH * (k - 1) : 67 + 6 * (k - 4);
            if (next_phase >= start && next_phase < start + 6) begin
                cycle_active = 1'b1;
                cycle        = 4'(k);
                cycle_step   = 3'(next_phase - start);
            end
        end
    end

    // Decisions
    logic signed [1:0] comparator_decision;
    logic signed [1:0] first_decision;

    always_comb begin
        if (cmp_high)
            comparator_decision = 2'sd1;
        else if (cmp_low)
            comparator_decision = 2'sd0;
        else
            comparator_decision = -2'sd1;
    end

    assign first_decision = (coefficient_force_mid && cycle == 1) ? 2'sd0 : comparator_decision;

    logic take_first, take_second, take_final;

    assign take_first  = cycle_active && cycle_step == 1;
    assign take_second = cycle_active && cycle_step == 4;
    assign take_final  = next_phase == FINAL_DECISION + 1;

    logic comparing;

    assign comparing = (cycle_active && (cycle_step == 0 || cycle_step == 3)) || next_phase == FINAL_DECISION;

    // Switch controls of the next phase
    logic [38:1] next_controls;

    always_comb begin
        next_controls = '0;

        // Accumulator
        next_controls[ACC_H1] = coefficient_height >= 1;
        next_controls[ACC_H2] = coefficient_height >= 2;
        next_controls[ACC_H3] = coefficient_height >= 3;
        next_controls[ACC_T] = slot_active;
        // A zero bit samples COLR in both phases. On VCM, whose source is far stiffer than a column
        // line, the share of switch charge that the accumulator keeps differed, and a zero-weighted
        // calibration read an offset about 0.4 mV a slot away from that of a real image.
        if (slot_active && !second_half) begin
            next_controls[ACC_FB] = 1'b1;
            next_controls[ACC_FZ] = 1'b1;
            next_controls[ACC_N]  = slot == 0;
            next_controls[ACC_R]  = !(coefficient_bit && coefficient_negative);
            next_controls[ACC_S]  = coefficient_bit && coefficient_negative;
        end else if (slot_active) begin
            next_controls[ACC_N]  = 1'b1;
            next_controls[ACC_FO] = 1'b1;
            next_controls[ACC_R]  = !(coefficient_bit && !coefficient_negative);
            next_controls[ACC_S]  = coefficient_bit && !coefficient_negative;
        end else begin
            next_controls[ACC_N]  = 1'b1;
            next_controls[ACC_FO] = 1'b1;
        end

        // Adder A, holding outside P1 to P3
        if (cycle_active && cycle_step == 0) begin
            next_controls[A_I1] = cycle <= 4;
            next_controls[A_Z]  = cycle > 4;
            next_controls[A_FB] = 1'b1;
            next_controls[A_B]  = 1'b1;
            next_controls[A_CZ] = 1'b1;
        end else if (cycle_active && cycle_step == 1) begin
            next_controls[A_P]  = first_decision == 1;
            next_controls[A_Z]  = first_decision == 0;
            next_controls[A_N]  = first_decision == -1;
            next_controls[A_B]  = 1'b1;
            next_controls[A_CO] = 1'b1;
        end else if (cycle_active && cycle_step == 2) begin
            next_controls[A_I3] = 1'b1;
            next_controls[A_FB] = 1'b1;
            next_controls[A_CZ] = 1'b1;
        end else begin
            next_controls[A_O]  = 1'b1;
            next_controls[A_B]  = 1'b1;
            next_controls[A_CZ] = 1'b1;
        end

        // Adder B, holding outside P4 to P6 and its clearing run
        if (cycle_active && cycle_step == 3) begin
            next_controls[B_I1] = 1'b1;
            next_controls[B_FB] = 1'b1;
            next_controls[B_B]  = 1'b1;
            next_controls[B_CZ] = 1'b1;
        end else if (cycle_active && cycle_step == 4) begin
            next_controls[B_P]  = comparator_decision == 1;
            next_controls[B_Z]  = comparator_decision == 0;
            next_controls[B_N]  = comparator_decision == -1;
            next_controls[B_B]  = 1'b1;
            next_controls[B_CO] = 1'b1;
        end else if (cycle_active && cycle_step == 5) begin
            next_controls[B_I3] = 1'b1;
            next_controls[B_FB] = 1'b1;
            next_controls[B_CZ] = 1'b1;
        end else if (next_phase == ADDER_B_CLEAR) begin
            next_controls[B_Z]  = 1'b1;
            next_controls[B_FB] = 1'b1;
            next_controls[B_B]  = 1'b1;
            next_controls[B_CZ] = 1'b1;
        end else if (next_phase == ADDER_B_CLEAR + 1) begin
            next_controls[B_Z]  = 1'b1;
            next_controls[B_B]  = 1'b1;
            next_controls[B_CO] = 1'b1;
        end else if (next_phase == ADDER_B_CLEAR + 2) begin
            next_controls[B_Z]  = 1'b1;
            next_controls[B_FB] = 1'b1;
            next_controls[B_CZ] = 1'b1;
        end else begin
            next_controls[B_O]  = 1'b1;
            next_controls[B_B]  = 1'b1;
            next_controls[B_CZ] = 1'b1;
        end

        // Comparators
        if (next_phase >= COMPARATOR_ON && next_phase <= FINAL_DECISION) begin
            next_controls[CMP_EN] = 1'b1;
            next_controls[CMP_AZ] = !comparing;
            next_controls[CMP_CT] = comparing;
            next_controls[CMP_PR] = comparing && cycle_active && cycle_step == 0 && cycle <= 4;
            next_controls[CMP_ZR] = comparing && cycle_active && cycle_step == 0 && cycle > 4;
            next_controls[CMP_UU] = comparing && cycle_active && cycle_step == 3;
            next_controls[CMP_RR] = next_phase == FINAL_DECISION;
        end
    end

    logic [38:1] controls;
    logic        comparing_now;

    // Idle state under reset
    // The three amplifiers wait in unity feedback with their input plates on VCM.
    // With every switch open they would rail, and the first conversion after
    // reset would be spoiled by their recovery.
    localparam logic [38:1] IDLE_CONTROLS = (38'(1) << (ACC_Z - 1)) | (38'(1) << (ACC_FB - 1)) |
        (38'(1) << (ACC_N - 1)) | (38'(1) << (ACC_T - 1)) | (38'(1) << (ACC_FZ - 1)) |
        (38'(1) << (A_Z - 1)) | (38'(1) << (A_FB - 1)) | (38'(1) << (A_B - 1)) | (38'(1) << (A_CZ - 1)) |
        (38'(1) << (B_Z - 1)) | (38'(1) << (B_FB - 1)) | (38'(1) << (B_B - 1)) | (38'(1) << (B_CZ - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            controls      <= IDLE_CONTROLS;
            comparing_now <= 1'b0;
            row_slot      <= '0;
            row_enable    <= 1'b0;
        end else begin
            controls      <= next_waiting ? IDLE_CONTROLS : next_controls;
            comparing_now <= comparing && !next_waiting;
            row_slot      <= slot_active && !next_waiting ? slot : 3'd0;
            row_enable    <= slot_active && !next_waiting;
        end
    end

    // Latch strobe
    // cmp_lat must rise at the falling edge and fall at the next rising edge.
    // It is the AND of a falling-edge register and the rising-edge comparing
    // flag, and each of its edges comes from one register alone, so it cannot glitch.
    logic latch_armed;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_armed <= 1'b0;
        else
            latch_armed <= comparing_now;
    end

    assign phases = {controls, comparing_now & latch_armed};

    // Raw word, in eighth-LSB units
    logic signed [11:0] raw_sum;
    logic signed [1:0]  final_decision;
    logic signed [11:0] decision_weight;
    logic signed [1:0]  decision;

    always_comb begin
        decision_weight = '0;
        decision        = '0;
        if (take_first) begin
            decision_weight = 12'sd1 <<< (10 - cycle);
            decision        = first_decision;
        end else if (take_second) begin
            decision_weight = 12'sd1 <<< (9 - cycle);
            decision        = comparator_decision;
        end else if (take_final) begin
            decision_weight = 12'sd1;
            decision        = comparator_decision;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_sum        <= '0;
            final_decision <= '0;
        end else begin
            if (next_phase == 0)
                raw_sum <= '0;
            else if (decision == 1)
                raw_sum <= raw_sum + decision_weight;
            else if (decision == -1)
                raw_sum <= raw_sum - decision_weight;
            if (take_final)
                final_decision <= comparator_decision;
        end
    end

    // Offset removal and rounding
    // D = floor((16 R - offset + 64) / 128), i.e. (R - offset/16)/8 rounded half up.
    logic signed [19:0] corrected;
    logic signed [12:0] rounded;
    logic signed [7:0]  saturated;

    always_comb begin
        corrected = (20'(raw_sum) <<< 4) - 20'(offset) + 20'sd64;
        rounded   = 13'(corrected >>> 7);
        if (rounded > 127)
            saturated = 8'sd127;
        else if (rounded < -128)
            saturated = -8'sd128;
        else
            saturated = 8'(rounded);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result       <= '0;
            raw          <= '0;
            result_valid <= 1'b0;
        end else begin
            result_valid <= next_phase == RESULT_PHASE && !next_waiting;
            if (next_phase == RESULT_PHASE && !next_waiting) begin
                result <= saturated;
                raw    <= raw_sum;
            end
        end
    end

    // Calibration and offset word
    // Calibration conversions add their R into a sum beside the result, and the
    // word changes only at the end of phase 99, so the word read beside a result
    // is always the one that result used. A write is taken only in phase 99.
    logic signed [16:0] calibration_sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset                <= '0;
            calibrating           <= 1'b1;
            calibration_requested <= 1'b1;
            calibration_count     <= '0;
            calibration_sum       <= '0;
        end else begin
            if (next_phase == RESULT_PHASE && calibrating && !waiting)
                calibration_sum <= calibration_sum + 17'(raw_sum);

            if (next_phase == 0 && !next_waiting) begin
                if (offset_write)
                    offset <= offset_in;
                else if (calibration_last)
                    offset <= calibration_sum;

                if (calibration_start) begin
                    calibration_count <= '0;
                    calibration_sum   <= '0;
                end else if (calibrating) begin
                    calibration_count <= calibration_count + 4'd1;
                end

                calibrating           <= next_calibrating;
                calibration_requested <= 1'b0;
            end else if (recalibrate) begin
                calibration_requested <= 1'b1;
            end
        end
    end

endmodule

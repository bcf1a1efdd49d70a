`timescale 1ns/1ps

// Real-number model of the column's analog part, driven by the controller's switch controls.
// At the start of each phase we read the control word, apply the charge equation of the
// configuration it sets up (accumulator, adder A, adder B) and let the comparators decide at
// the latch strobe. Every stage is its ideal equation plus named error terms from the block
// runs. Each adder has its own gains of Vin1 - Vin2 and of Vin3, an offset for each reference
// that its decision chooses, and a curvature in its output level.
module column_model #(parameter string PARAMETER_FILE = "") (
    input  logic [38:0] phases,
    input  logic [2:0]  row_slot,
    input  logic        row_enable,
    output logic        cmp_high,
    output logic        cmp_low
);

    // Bit positions in phases, as in column_controller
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
    localparam int B_I1    = 17;
    localparam int B_I3    = 16;
    localparam int B_Z     = 15;
    localparam int B_P     = 14;
    localparam int B_N     = 13;
    localparam int B_O     = 12;
    localparam int B_FB    = 11;
    localparam int B_B     = 10;
    localparam int B_CO    = 9;
    localparam int CMP_EN  = 7;
    localparam int CMP_CT  = 5;
    localparam int CMP_PR  = 4;
    localparam int CMP_ZR  = 3;
    localparam int CMP_UU  = 2;
    localparam int CMP_RR  = 1;
    localparam int CMP_LAT = 0;

    localparam real VCM = 0.85;
    localparam real VR  = 0.4;

    // Adder phases
    localparam int IDLE = 0;
    localparam int PH1  = 1;
    localparam int PH2  = 2;
    localparam int PH3  = 3;
    localparam int PH4  = 4;

    localparam int ADDER_A = 0;
    localparam int ADDER_B = 1;
    localparam int ADDER_TERMS = 6;
    localparam int FIRST_ADDER_TERM = 8;
    localparam int FIRST_SHARED_TERM = FIRST_ADDER_TERM + 2 * ADDER_TERMS;
    localparam int PARAMETER_COUNT = FIRST_SHARED_TERM + 5;

    string parameter_names [PARAMETER_COUNT] = '{
        "gain_error_h0", "gain_error_h1", "gain_error_h2", "gain_error_h3",
        "offset_h0", "offset_h1", "offset_h2", "offset_h3",
        "adder_a_gain_error_12", "adder_a_gain_error_3", "adder_a_offset_v",
        "adder_a_reference_p_v", "adder_a_reference_n_v", "adder_a_curvature_per_v",
        "adder_b_gain_error_12", "adder_b_gain_error_3", "adder_b_offset_v",
        "adder_b_reference_p_v", "adder_b_reference_n_v", "adder_b_curvature_per_v",
        "trip_high_v", "trip_low_v", "output_low_v", "output_high_v", "noise_rms_v"};

    // Parameters, ideal until a file is loaded
    real gain_error [4];
    real offset_v [4];
    real adder_gain_error_12 [2];
    real adder_gain_error_3 [2];
    real adder_offset_v [2];
    real adder_reference_p_v [2];
    real adder_reference_n_v [2];
    real adder_curvature_per_v [2];
    real trip_high_v;
    real trip_low_v;
    real output_low_v;
    real output_high_v;
    real noise_rms_v;

    // Column lines and nodes
    real line_difference [8];
    real accumulated;
    real first_sample;
    real p_node;
    real a_input1, a_input2, a_input3, u_node;
    real b_input1, b_input2, b_input3, r_node;
    int  a_reference, b_reference;
    int  a_phase, b_phase;

    // Noise
    bit          noise_enable;
    logic [31:0] noise_state;
    bit          spare_ready;
    real         spare_sample;

    initial begin
        for (int height = 0; height < 4; height++) begin
            gain_error[height] = 0.0;
            offset_v[height]   = 0.0;
        end
        for (int adder = ADDER_A; adder <= ADDER_B; adder++) begin
            adder_gain_error_12[adder]   = 0.0;
            adder_gain_error_3[adder]    = 0.0;
            adder_offset_v[adder]        = 0.0;
            adder_reference_p_v[adder]   = 0.0;
            adder_reference_n_v[adder]   = 0.0;
            adder_curvature_per_v[adder] = 0.0;
        end
        trip_high_v        = VR / 4;
        trip_low_v         = -VR / 4;
        output_low_v       = 0.0;
        output_high_v      = 1.8;
        noise_rms_v        = 0.0;
        for (int slot = 0; slot < 8; slot++)
            line_difference[slot] = 0.0;
        accumulated  = 0.0;
        first_sample = 0.0;
        p_node       = VCM;
        a_input1     = VCM;
        a_input2     = VCM;
        a_input3     = VCM;
        u_node       = VCM;
        b_input1     = VCM;
        b_input2     = VCM;
        b_input3     = VCM;
        r_node       = VCM;
        a_reference  = 0;
        b_reference  = 0;
        a_phase      = IDLE;
        b_phase      = IDLE;
        noise_enable = 1'b0;
        noise_state  = 32'd1;
        spare_ready  = 1'b0;
        spare_sample = 0.0;
        cmp_high     = 1'b0;
        cmp_low      = 1'b0;
        if (PARAMETER_FILE != "")
            load_parameters(PARAMETER_FILE);
    end

    // Bench access
    task automatic set_line(input int slot, input real difference_v);
        if (slot < 0 || slot > 7)
            $fatal(1, "column_model: no row slot %0d", slot);
        line_difference[slot] = difference_v;
    endtask

    task automatic set_noise(input bit enable, input int seed);
        noise_enable = enable;
        noise_state  = (seed == 0) ? 32'h2545f491 : seed;
        spare_ready  = 1'b0;
    endtask

    function real residue();
        return r_node;
    endfunction

    // Parameter file
    function automatic int parameter_index(input string name);
        for (int index = 0; index < PARAMETER_COUNT; index++)
            if (parameter_names[index] == name)
                return index;
        return -1;
    endfunction

    task automatic store_parameter(input int index, input real value);
        int adder;
        if (index < 4) begin
            gain_error[index] = value;
        end else if (index < FIRST_ADDER_TERM) begin
            offset_v[index - 4] = value;
        end else if (index < FIRST_SHARED_TERM) begin
            adder = (index - FIRST_ADDER_TERM) / ADDER_TERMS;
            case ((index - FIRST_ADDER_TERM) % ADDER_TERMS)
                0: adder_gain_error_12[adder]   = value;
                1: adder_gain_error_3[adder]    = value;
                2: adder_offset_v[adder]        = value;
                3: adder_reference_p_v[adder]   = value;
                4: adder_reference_n_v[adder]   = value;
                5: adder_curvature_per_v[adder] = value;
                default: ;
            endcase
        end else begin
            case (index - FIRST_SHARED_TERM)
                0: trip_high_v   = value;
                1: trip_low_v    = value;
                2: output_low_v  = value;
                3: output_high_v = value;
                4: noise_rms_v   = value;
                default: ;
            endcase
        end
    endtask

    task automatic load_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    cut;
        int    index;
        real   value;
        string line;
        string name;
        string extra;
        bit    seen [PARAMETER_COUNT];

        for (int position = 0; position < PARAMETER_COUNT; position++)
            seen[position] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open parameter file %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // comments and blank lines
            cut = line.len();
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#" && cut == line.len())
                    cut = position;
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);
            name = "";
            fields = $sscanf(line, "%s", name);
            if (fields <= 0 || name == "")
                continue;

            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "column_model: %s line %0d is not 'name value'", path, line_number);
            if (value != value)
                $fatal(1, "column_model: %s line %0d has no number", path, line_number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "column_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "column_model: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            store_parameter(index, value);
        end
        $fclose(file);

        for (int position = 0; position < PARAMETER_COUNT; position++)
            if (!seen[position])
                $fatal(1, "column_model: %s lacks %s", path, parameter_names[position]);
        if (output_low_v >= output_high_v)
            $fatal(1, "column_model: %s has output_low_v above output_high_v", path);
        if (noise_rms_v < 0)
            $fatal(1, "column_model: %s has a negative noise_rms_v", path);
    endtask

    // Seeded Gaussian residue noise (xorshift32 and Box-Muller)
    function automatic real uniform_sample();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 17);
        noise_state = noise_state ^ (noise_state << 5);
        return (real'(noise_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real noise_sample();
        real radius, angle;
        if (!noise_enable || noise_rms_v == 0.0)
            return 0.0;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return noise_rms_v * spare_sample;
        end
        radius = $sqrt(-2.0 * $ln(uniform_sample()));
        angle  = 6.283185307179586 * uniform_sample();
        spare_sample = radius * $sin(angle);
        spare_ready  = 1'b1;
        return noise_rms_v * radius * $cos(angle);
    endfunction

    function automatic real limited(input real level);
        if (level > output_high_v)
            return output_high_v;
        if (level < output_low_v)
            return output_low_v;
        return level;
    endfunction

    // Sign unit: COLR and COLS sit symmetrically about VCM, since only their difference is given
    function automatic real line_level();
        real difference;
        difference = row_enable ? line_difference[row_slot] : 0.0;
        if (phases[ACC_R])
            return VCM + difference / 2;
        if (phases[ACC_S])
            return VCM - difference / 2;
        return VCM;
    endfunction

    function automatic int reference_choice(input logic positive, input logic negative);
        if (positive)
            return 1;
        if (negative)
            return -1;
        return 0;
    endfunction

    function automatic int adder_phase(input logic output_on, input logic feedback, input logic bottom,
                                       input logic crossed);
        if (output_on)
            return PH4;
        if (crossed)
            return PH2;
        if (feedback && bottom)
            return PH1;
        if (feedback)
            return PH3;
        return IDLE;
    endfunction

    // Vin1 - Vin2 + Vin3 with the adder's own terms
    function automatic real adder_output(input int adder, input real input1, input real input2, input real input3,
                                         input int reference);
        real level;
        real output_level;
        level = input1 - input2 + input3 - VCM;
        output_level = VCM + (1.0 + adder_gain_error_12[adder]) * (input1 - input2)
                       + (1.0 + adder_gain_error_3[adder]) * (input3 - VCM)
                       + adder_offset_v[adder] + adder_curvature_per_v[adder] * level * level;
        if (reference > 0)
            output_level = output_level + adder_reference_p_v[adder];
        else if (reference < 0)
            output_level = output_level + adder_reference_n_v[adder];
        return output_level + noise_sample();
    endfunction

    // Phase start
    // Controls and the row address change at the same clock edge, so the step waits until
    // both have settled.
    always @(phases[38:1]) begin
        int  height;
        int  rows;
        int  next_a;
        int  next_b;
        real gain;

        #0;

        // Accumulator, P = g (1 + gain error) sum (first - second sample) + offset
        height = int'(phases[ACC_H1]) + int'(phases[ACC_H2]) + int'(phases[ACC_H3]);
        rows   = 1 << height;
        gain   = (1.0 + gain_error[height]) / (2.0 * rows);
        if (phases[ACC_T] && phases[ACC_FB]) begin
            first_sample = line_level();
            if (phases[ACC_N])
                accumulated = 0.0;
            p_node = VCM;
        end else if (phases[ACC_T] && phases[ACC_FO]) begin
            accumulated = accumulated + gain * (first_sample - line_level()) + offset_v[height] / rows;
            p_node = limited(VCM + accumulated);
        end else if (phases[ACC_FO]) begin
            p_node = limited(VCM + accumulated);
        end

        // Adder outputs, formed as each adder enters ph4
        next_a = adder_phase(phases[A_O], phases[A_FB], phases[A_B], phases[A_CO]);
        next_b = adder_phase(phases[B_O], phases[B_FB], phases[B_B], phases[B_CO]);
        if (next_a == PH4 && a_phase != PH4)
            u_node = limited(adder_output(ADDER_A, a_input1, a_input2, a_input3, a_reference));
        else if (next_a == PH2)
            u_node = limited(VCM + (a_input1 - a_input2) / 2);
        else if (next_a != PH4)
            u_node = VCM;
        if (next_b == PH4 && b_phase != PH4)
            r_node = limited(adder_output(ADDER_B, b_input1, b_input2, b_input3, b_reference));
        else if (next_b == PH2)
            r_node = limited(VCM + (b_input1 - b_input2) / 2);
        else if (next_b != PH4)
            r_node = VCM;
        a_phase = next_a;
        b_phase = next_b;

        // Adder inputs
        case (a_phase)
            PH1: a_input1 = phases[A_I1] ? p_node : VCM;
            PH2: begin
                a_reference = reference_choice(phases[A_P], phases[A_N]);
                a_input2    = VCM + a_reference * VR;
            end
            PH3: a_input3 = phases[A_I3] ? r_node : VCM;
            default: ;
        endcase
        case (b_phase)
            PH1: b_input1 = phases[B_I1] ? u_node : VCM;
            PH2: begin
                b_reference = reference_choice(phases[B_P], phases[B_N]);
                b_input2    = VCM + b_reference * VR;
            end
            PH3: b_input3 = phases[B_I3] ? u_node : VCM;
            default: ;
        endcase
    end

    // Comparators, latched at the strobe
    always @(posedge phases[CMP_LAT]) begin
        real level;
        bit  selected;
        selected = phases[CMP_EN] && phases[CMP_CT];
        if (phases[CMP_PR])
            level = (p_node + r_node) / 2;
        else if (phases[CMP_ZR])
            level = (VCM + r_node) / 2;
        else if (phases[CMP_UU])
            level = u_node;
        else if (phases[CMP_RR])
            level = r_node;
        else
            selected = 1'b0;
        cmp_high = selected && (level - VCM > trip_high_v);
        cmp_low  = selected && (level - VCM > trip_low_v);
    end

endmodule

module channel_model (
    input  logic       READ,
    input  real        COLUMN_STEP,
    input  logic [4:0] CODE,
    output real        OUTR,
    output real        OUTS,
    output logic       CMP
);

    localparam int MAX_POINTS = 32;
    localparam int STAGE2 = 0;
    localparam int BUFFER = 1;

    // first stage
    real stage1_gain;
    real stage1_settling;
    real out1_offset;

    // pixel
    real dark_step;

    // transfers of stage 2 (out1 step to out2 step) and of the buffer with its sample-and-holds
    // (out2 step to OUTR minus OUTS), each a table measured at the read's timing
    real table_input [0:1][0:MAX_POINTS-1];
    real table_output [0:1][0:MAX_POINTS-1];
    int table_points [0:1];
    real output_reset_level;

    // per column
    real column_offset;
    real trim_step;
    real noise_rms;
    real comparator_offset = 0.0;
    real decision_noise_rms = 0.0;
    int seed = 1;

    // parameter file, name = value a line
    string found [$];

    function automatic bit given(string name);
        foreach (found[i])
            if (found[i] == name)
                return 1;
        return 0;
    endfunction

    function automatic void require(string name);
        if (!given(name))
            $fatal(1, "channel_model: the parameter file lacks %s", name);
    endfunction

    initial begin
        string path;
        string line;
        string name;
        string rest;
        string transfer_name;
        real value;
        int handle;
        int number;
        int index;
        int transfer;

        if (!$value$plusargs("model=%s", path))
            $fatal(1, "channel_model: no parameter file, give +model=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "channel_model: cannot read %s", path);

        table_points[STAGE2] = 0;
        table_points[BUFFER] = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            name = "";
            if ($sscanf(line, "%s = %f %s", name, value, rest) != 2)
                $fatal(1, "channel_model: %s line %0d is not name = value: %s", path, number, line);
            if (given(name))
                $fatal(1, "channel_model: %s line %0d repeats %s", path, number, name);
            found.push_back(name);

            transfer = -1;
            if ($sscanf(name, "stage2_input_%d", index) == 1 || $sscanf(name, "stage2_output_%d", index) == 1)
                transfer = STAGE2;
            else if ($sscanf(name, "buffer_input_%d", index) == 1 || $sscanf(name, "buffer_output_%d", index) == 1)
                transfer = BUFFER;

            if (transfer >= 0) begin
                if (index < 0 || index >= MAX_POINTS)
                    $fatal(1, "channel_model: %s line %0d: point %0d out of range", path, number, index);
                if (name == $sformatf("%s_input_%0d", transfer == STAGE2 ? "stage2" : "buffer", index))
                    table_input[transfer][index] = value;
                else
                    table_output[transfer][index] = value;
                if (index + 1 > table_points[transfer])
                    table_points[transfer] = index + 1;
            end else if (name == "stage1_gain")
                stage1_gain = value;
            else if (name == "stage1_settling")
                stage1_settling = value;
            else if (name == "out1_offset")
                out1_offset = value;
            else if (name == "dark_step")
                dark_step = value;
            else if (name == "output_reset_level")
                output_reset_level = value;
            else if (name == "column_offset")
                column_offset = value;
            else if (name == "trim_step")
                trim_step = value;
            else if (name == "noise_rms")
                noise_rms = value;
            else if (name == "comparator_offset")
                comparator_offset = value;
            else if (name == "decision_noise_rms")
                decision_noise_rms = value;
            else if (name == "seed")
                seed = int'(value);
            else
                $fatal(1, "channel_model: %s line %0d names no parameter: %s", path, number, name);
        end
        $fclose(handle);

        require("stage1_gain");
        require("stage1_settling");
        require("out1_offset");
        require("dark_step");
        require("output_reset_level");
        require("column_offset");
        require("trim_step");
        require("noise_rms");
        for (transfer = STAGE2; transfer <= BUFFER; transfer++) begin
            transfer_name = transfer == STAGE2 ? "stage2" : "buffer";
            if (table_points[transfer] < 2)
                $fatal(1, "channel_model: the %s transfer needs two points or more", transfer_name);
            for (index = 0; index < table_points[transfer]; index++) begin
                require($sformatf("%s_input_%0d", transfer_name, index));
                require($sformatf("%s_output_%0d", transfer_name, index));
                if (index > 0 && table_input[transfer][index] <= table_input[transfer][index-1])
                    $fatal(1, "channel_model: the %s transfer's inputs do not rise at point %0d", transfer_name, index);
            end
        end
    end

    // piecewise linear, extended along the end segments
    function automatic real interpolate(int transfer, real x);
        int i;
        i = 1;
        while (i < table_points[transfer] - 1 && x > table_input[transfer][i])
            i++;
        return table_output[transfer][i-1] + (table_output[transfer][i] - table_output[transfer][i-1])
            * (x - table_input[transfer][i-1]) / (table_input[transfer][i] - table_input[transfer][i-1]);
    endfunction

    function automatic real back_end(real out1_step);
        return interpolate(BUFFER, interpolate(STAGE2, out1_step));
    endfunction

    // splitmix64, restarted whenever seed changes
    logic [63:0] state;
    int seeded;
    bit started = 0;

    function automatic real uniform();
        logic [63:0] z;
        if (!started || seed != seeded) begin
            state = 64'(seed);
            seeded = seed;
            started = 1;
        end
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return real'(z >> 11) / 9007199254740992.0;
    endfunction

    // Box-Muller
    function automatic real gaussian();
        real u;
        real v;
        u = 1.0 - uniform();
        v = uniform();
        return $sqrt(-2.0 * $ln(u)) * $cos(2.0 * 3.14159265358979 * v);
    endfunction

    // one read
    real out1_step;
    real difference;
    real read_noise;
    real decision_noise;

    always @(posedge READ) begin
        read_noise = noise_rms * gaussian();
        decision_noise = decision_noise_rms * gaussian();

        out1_step = stage1_gain * (1.0 - stage1_settling) * (COLUMN_STEP + dark_step) + out1_offset;
        difference = back_end(out1_step) - back_end(out1_offset)
            + column_offset - trim_step * (real'(CODE) - 15.5) + read_noise;

        OUTR = output_reset_level;
        OUTS = output_reset_level - difference;
        CMP = difference + comparator_offset + decision_noise > 0.0;
    end

endmodule

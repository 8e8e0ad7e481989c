`timescale 1ns / 1ps

module cal_harness;

    logic       read;
    logic       strobe;
    logic       calclk;
    logic       rst_n;
    logic       cal_start;
    logic       bypass;
    logic [5:0] vote_pairs;
    logic [4:0] load_code;
    logic [4:0] code;
    logic       done;
    logic       cmp;
    logic       column_cmp;
    real        outr;
    real        outs;

    // votes that the testbench gives in place of the model's, one a read
    bit         forced;
    logic       forced_votes [$];
    logic       forced_cmp;

    // noiseless copy of the column, read at any code
    logic       probe_read;
    logic [4:0] probe_code;
    logic       probe_cmp;
    real        probe_outr;
    real        probe_outs;

    channel_model column (
        .READ       (read),
        .COLUMN_STEP(0.0),
        .CODE       (code),
        .OUTR       (outr),
        .OUTS       (outs),
        .CMP        (column_cmp)
    );

    channel_model reference (
        .READ       (probe_read),
        .COLUMN_STEP(0.0),
        .CODE       (probe_code),
        .OUTR       (probe_outr),
        .OUTS       (probe_outs),
        .CMP        (probe_cmp)
    );

    assign cmp = forced ? forced_cmp : column_cmp;

    cal_sar logic_under_test (
        .CALCLK    (calclk),
        .STROBE    (strobe),
        .RST_N     (rst_n),
        .CAL_START (cal_start),
        .CMP       (cmp),
        .VOTE_PAIRS(vote_pairs),
        .BYPASS    (bypass),
        .LOAD_CODE (load_code),
        .CODE      (code),
        .DONE      (done)
    );

    initial begin
        read       = 1'b0;
        strobe     = 1'b0;
        calclk     = 1'b0;
        probe_read = 1'b0;
    end

    // the parameter file sets both copies at time zero; a column's own values come after it
    task automatic set_column(input real offset, input real comparator, input real step,
                              input real noise, input real decision, input int seed);
        column.column_offset         = offset;
        column.comparator_offset     = comparator;
        column.trim_step             = step;
        column.noise_rms             = noise;
        column.decision_noise_rms    = decision;
        column.seed                  = seed;
        reference.column_offset      = offset;
        reference.comparator_offset  = comparator;
        reference.trim_step          = step;
        reference.noise_rms          = 0.0;
        reference.decision_noise_rms = 0.0;
    endtask

    // one 5 us read: the model's read ends at 3.5 us, STROBE rises at 3.9 us and CALCLK at 4.0 us
    task automatic one_read(input bit step_edge);
        #3500;
        if (forced)
            forced_cmp = forced_votes.size() > 0 ? forced_votes.pop_front() : 1'bx;
        read = 1'b1;
        #400 strobe = 1'b1;
        #100 calclk = step_edge;
        #400 strobe = 1'b0;
        #100 calclk = 1'b0;
        read = 1'b0;
        #500;
    endtask

    // a read whose decision is never strobed
    task automatic unstrobed_read(input bit step_edge);
        #3500;
        read = 1'b1;
        #500 calclk = step_edge;
        #500 calclk = 1'b0;
        read = 1'b0;
        #500;
    endtask

    // reset for one read, released with CAL_START low
    task automatic restart();
        bypass    = 1'b0;
        cal_start = 1'b0;
        rst_n     = 1'b0;
        one_read(1'b0);
        rst_n = 1'b1;
        one_read(1'b0);
    endtask

    // a step edge at the first read after CAL_START and after every N reads, up to DONE
    task automatic search(input int pairs, output int edges);
        vote_pairs = pairs;
        cal_start  = 1'b1;
        one_read(1'b1);
        edges = 1;
        while (done !== 1'b1 && edges < 12) begin
            repeat (2 * pairs) one_read(1'b0);
            one_read(1'b1);
            edges++;
        end
    endtask

    task automatic calibrate(input int pairs, output int edges);
        restart();
        search(pairs, edges);
    endtask

    task automatic probe(input int at_code, output logic decision, output real difference);
        probe_code = at_code;
        #1 probe_read = 1'b1;
        #1 probe_read = 1'b0;
        decision   = probe_cmp;
        difference = probe_outr - probe_outs;
    endtask

    // the code that an errorless search reaches: the highest whose decision is high, 0 when none
    task automatic expected_code(output int expected, output bit monotonic);
        logic decision;
        real difference;
        expected  = 0;
        monotonic = 1'b1;
        for (int c = 1; c < 32; c++) begin
            probe(c, decision, difference);
            if (decision === 1'b1) begin
                if (expected != c - 1)
                    monotonic = 1'b0;
                expected = c;
            end
        end
    endtask

endmodule

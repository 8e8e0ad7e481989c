module model_reads;

    logic read = 0;
    real column_step = 0.0;
    logic [4:0] code = 0;
    real outr;
    real outs;
    logic cmp;

    channel_model dut (
        .READ(read), .COLUMN_STEP(column_step), .CODE(code),
        .OUTR(outr), .OUTS(outs), .CMP(cmp)
    );

    initial begin
        string reads_path;
        string outputs_path;
        string line;
        int reads;
        int outputs;
        int number;
        int seed;
        int value;

        if (!$value$plusargs("reads=%s", reads_path) || !$value$plusargs("outputs=%s", outputs_path))
            $fatal(1, "model_reads: give +reads=FILE and +outputs=FILE");
        reads = $fopen(reads_path, "r");
        if (reads == 0)
            $fatal(1, "model_reads: cannot read %s", reads_path);
        outputs = $fopen(outputs_path, "w");
        if (outputs == 0)
            $fatal(1, "model_reads: cannot write %s", outputs_path);

        // per-column settings go in after the model has read its file at time zero
        #1;
        if ($test$plusargs("noiseless")) begin
            dut.noise_rms = 0.0;
            dut.decision_noise_rms = 0.0;
        end
        if ($value$plusargs("seed=%d", seed))
            dut.seed = seed;

        // a column step and a code a line in, OUTR, OUTS and CMP a line out
        $fwrite(outputs, "outr outs cmp\n");
        number = 0;
        while ($fgets(line, reads)) begin
            number++;
            if ($sscanf(line, "%f %d", column_step, value) != 2 || value < 0 || value > 31)
                $fatal(1, "model_reads: %s line %0d is not a column step and a code: %s", reads_path, number, line);
            code = value;
            #1 read = 1;
            #1 read = 0;
            $fwrite(outputs, "%.9e %.9e %0d\n", outr, outs, cmp);
        end
        $fclose(reads);
        $fclose(outputs);
        if (number == 0)
            $fatal(1, "model_reads: %s holds no reads", reads_path);
        $display("reads = %0d", number);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module cal_record;

    cal_harness harness ();

    function automatic real real_plusarg(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "cal_record: give +%s=VALUE", name);
        return value;
    endfunction

    function automatic int int_plusarg(string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "cal_record: give +%s=VALUE", name);
        return value;
    endfunction

    initial begin
        real column_offset;
        real comparator_offset;
        real trim_step;
        real noise;
        real decision_noise;
        int votes;
        int seed;
        int calibrations;
        int edges;
        logic decision;
        real difference;

        column_offset     = real_plusarg("column_offset");
        comparator_offset = real_plusarg("comparator_offset");
        trim_step         = real_plusarg("trim_step");
        noise             = real_plusarg("noise");
        decision_noise    = real_plusarg("decision_noise");
        votes             = int_plusarg("votes");
        seed              = int_plusarg("seed");
        calibrations      = int_plusarg("calibrations");
        if (votes < 1 || votes > 127 || votes % 2 == 0)
            $fatal(1, "cal_record: N must be odd, from 1 to 127, not %0d", votes);
        if (calibrations < 1)
            $fatal(1, "cal_record: no calibrations asked for");

        // after the model has read its parameter file
        #1;
        $display("calibration code output_v");
        for (int k = 0; k < calibrations; k++) begin
            harness.set_column(column_offset, comparator_offset, trim_step, noise, decision_noise, seed + k);
            harness.calibrate((votes - 1) / 2, edges);
            if (edges != 6 || (^harness.code) === 1'bx)
                $fatal(1, "cal_record: calibration %0d gave code %b after %0d edges", k, harness.code, edges);
            harness.probe(harness.code, decision, difference);
            $display("%0d %0d %.6e", k, harness.code, difference);
        end
        $finish;
    end

endmodule

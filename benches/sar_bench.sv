`timescale 1ns / 1ps

module sar_bench;

    localparam real LSB = 0.45e-3;
    localparam real READ_NOISE = 1.1e-3;
    localparam real DECISION_NOISE = 0.3e-3;

    // the noisy calibrations together leave their tolerance with a chance of 1e-3 or less
    localparam real BENCH_RISK = 1e-3;

    cal_harness harness ();

    int failures;
    int unknown_outputs;
    bit watching;

    // unknown outputs, from the first reset on
    always @(harness.code or harness.done)
        if (watching && (^{harness.code, harness.done}) === 1'bx)
            unknown_outputs++;

    always @(posedge harness.strobe or posedge harness.calclk)
        if (watching && (^{harness.code, harness.done}) === 1'bx)
            unknown_outputs++;

    task automatic fail(input string message);
        failures++;
        $display("failed: %s", message);
    endtask

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // upper tail of the unit normal, from the erfc of Numerical Recipes (fractional error below 1.2e-7)
    function automatic real upper_tail(real z);
        real x;
        real t;
        real erfc;
        x = (z < 0.0 ? -z : z) / $sqrt(2.0);
        t = 1.0 / (1.0 + 0.5 * x);
        erfc = t * $exp(-x * x - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
            + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
            + t * (-0.82215223 + t * 0.17087277)))))))));
        return z >= 0.0 ? 0.5 * erfc : 1.0 - 0.5 * erfc;
    endfunction

    // chance that more than VOTE_PAIRS of the N votes are wrong, each wrong with chance p
    function automatic real vote_error(int pairs, real p);
        int n;
        real term;
        real sum;
        n = 2 * pairs + 1;
        term = $pow(1.0 - p, n);
        sum = 0.0;
        for (int j = 0; j <= n; j++) begin
            if (j > pairs)
                sum += term;
            term = term * (n - j) / (j + 1) * p / (1.0 - p);
        end
        return sum;
    endfunction

    // smallest margin from the trip point at which a step decides wrongly with at most this chance
    function automatic real safe_margin(int pairs, real sigma, real chance);
        real low;
        real high;
        real middle;
        low = 0.0;
        high = 10.0 * sigma;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (vote_error(pairs, upper_tail(middle / sigma)) > chance)
                low = middle;
            else
                high = middle;
        end
        return high;
    endfunction

    // A wrong step decision at a margin m leaves the search at most m / LSB + 1 codes from the
    // errorless code, however many such decisions are wrong, so the tolerance counts whole codes.
    function automatic int tolerance(int pairs, real step, int calibrations);
        real sigma;
        sigma = $sqrt(READ_NOISE * READ_NOISE + DECISION_NOISE * DECISION_NOISE);
        return $floor(safe_margin(pairs, sigma, BENCH_RISK / (2.0 * 5.0 * calibrations)) / step) + 1;
    endfunction

    // one calibration against the errorless code
    task automatic calibration(input real offset, input real comparator, input int pairs,
                               input real noise, input int seed, input int allowed, inout int worst);
        int expected;
        int edges;
        int error;
        bit monotonic;
        string name;

        name = $sformatf("offset %.3f LSB, comparator %.3f LSB, N = %0d, seed %0d",
                         offset, comparator, 2 * pairs + 1, seed);
        harness.set_column(offset * LSB, comparator * LSB, LSB, noise,
                           noise > 0.0 ? DECISION_NOISE : 0.0, seed);
        harness.expected_code(expected, monotonic);
        if (!monotonic)
            fail({name, ": the model's decisions are not monotonic in the code"});

        harness.calibrate(pairs, edges);
        if (edges != 6)
            fail($sformatf("%s: DONE after %0d CALCLK edges, not 6", name, edges));
        error = harness.code - expected;
        if (error < 0)
            error = -error;
        if (error > worst)
            worst = error;
        if ((^harness.code) === 1'bx || error > allowed)
            fail($sformatf("%s: code %0d, expected %0d within %0d", name, harness.code, expected, allowed));
    endtask

    // a calibration on votes that the testbench gives
    task automatic voted(input int pairs, input string votes, input int expected, input string name);
        int edges;
        harness.restart();

        // the read of the first step edge sets the trial MSB, and its vote is not counted
        harness.forced_votes.delete();
        harness.forced_votes.push_back(1'b0);
        for (int i = 0; i < votes.len(); i++)
            if (votes[i] == "0" || votes[i] == "1")
                harness.forced_votes.push_back(votes[i] == "1");
        harness.forced = 1'b1;
        harness.search(pairs, edges);
        harness.forced = 1'b0;
        if (edges != 6 || harness.code !== expected)
            fail($sformatf("%s: code %0d after %0d edges, expected %0d after 6", name, harness.code, edges, expected));
    endtask

    // a calibration whose steps are groups of given votes, where a step written "-" sees no strobe
    task automatic skipped(input int pairs, input string steps, input int expected, input string name);
        string groups [$];
        string votes;
        int start;
        int edges;

        start = 0;
        for (int i = 0; i <= steps.len(); i++)
            if (i == steps.len() || steps[i] == " ") begin
                if (i > start)
                    groups.push_back(steps.substr(start, i - 1));
                start = i + 1;
            end

        harness.restart();
        harness.forced_votes.delete();
        harness.forced = 1'b1;
        harness.vote_pairs = pairs;
        harness.cal_start = 1'b1;
        harness.forced_votes.push_back(1'b0);
        harness.one_read(1'b1);
        edges = 1;
        foreach (groups[g]) begin
            votes = groups[g];
            if (votes == "-") begin
                repeat (2 * pairs) harness.unstrobed_read(1'b0);
                harness.unstrobed_read(1'b1);
            end else begin
                for (int i = 0; i < votes.len(); i++) begin
                    harness.forced_votes.push_back(votes[i] == "1");
                    harness.one_read(i == votes.len() - 1);
                end
            end
            edges++;
        end
        harness.forced = 1'b0;
        if (harness.done !== 1'b1 || harness.code !== expected)
            fail($sformatf("%s: code %0d, DONE %b after %0d edges, expected %0d and DONE high",
                           name, harness.code, harness.done, edges, expected));
    endtask

    task automatic loaded(input int expected, input string name);
        if (harness.code !== expected || harness.done !== 1'b1)
            fail($sformatf("%s: code %0d, DONE %b, expected %0d and DONE high", name, harness.code, harness.done, expected));
    endtask

    real exact_offsets [$] = '{-20.0, -17.0, -15.5, -15.0, -12.25, -7.5, -3.0, -0.5, 0.0, 0.25,
                               0.5, 1.0, 4.7, 8.5, 11.0, 14.5, 15.0, 15.5, 16.2, 20.0};
    real noisy_offsets [$] = '{-15.5, -9.3, -2.0, -0.5, 0.0, 0.3, 3.7, 10.0, 15.5};
    int noisy_seeds [$] = '{11, 12, 13};
    int pairs_exact [$] = '{0, 2, 63};
    int pairs_noisy [$] = '{0, 7};

    initial begin
        int worst;
        int allowed;
        int edges;

        failures = 0;
        unknown_outputs = 0;
        watching = 1'b0;

        // reset with every other input unknown and the clocks running
        harness.rst_n      = 1'bx;
        harness.cal_start  = 1'bx;
        harness.bypass     = 1'bx;
        harness.load_code  = 5'bx;
        harness.vote_pairs = 6'bx;
        harness.forced     = 1'b1;
        #10 harness.rst_n = 1'b0;
        #1 watching = 1'b1;
        repeat (3) harness.one_read(1'b1);
        if (harness.code !== 5'd0 || harness.done !== 1'b0)
            fail("reset: outputs not cleared");

        // released with the comparator not yet clocked, so CMP stays unknown
        #1000 harness.rst_n = 1'b1;
        harness.cal_start  = 1'b0;
        harness.bypass     = 1'b0;
        harness.vote_pairs = 6'd1;
        #1000;
        repeat (3) harness.one_read(1'b1);

        // a search from there on the model's decisions, then a reset in the middle of the next one
        harness.set_column(2.0 * LSB, 0.0, LSB, 0.0, 0.0, 1);
        harness.forced = 1'b0;
        harness.search(1, edges);
        if (edges != 6)
            fail("search after reset: no DONE at the sixth edge");
        harness.restart();
        harness.cal_start = 1'b1;
        repeat (4) harness.one_read(1'b1);
        harness.forced = 1'b1;
        #2000 harness.rst_n = 1'b0;
        repeat (2) harness.one_read(1'b1);
        if (harness.code !== 5'd0 || harness.done !== 1'b0)
            fail("reset in a search: outputs not cleared");
        harness.forced = 1'b0;

        // self-test of the tolerance arithmetic
        if (magnitude(upper_tail(3.0) - 1.3499e-3) > 1e-7 || magnitude(vote_error(1, 0.1) - 0.028) > 1e-12
                || magnitude(safe_margin(0, 2.0, upper_tail(2.5)) - 5.0) > 1e-6)
            fail("tolerance arithmetic");

        // errorless columns across the trim range, both modes
        worst = 0;
        foreach (pairs_exact[p])
            foreach (exact_offsets[i])
                calibration(exact_offsets[i], 0.0, pairs_exact[p], 0.0, 1, 0, worst);
        calibration(2.0, -1.3, 0, 0.0, 1, 0, worst);
        calibration(-4.0, 2.6, 2, 0.0, 1, 0, worst);
        calibration(15.0, 1.0, 0, 0.0, 1, 0, worst);
        calibration(-14.0, -2.0, 2, 0.0, 1, 0, worst);

        // noisy columns, within what the noise and N allow
        foreach (pairs_noisy[p]) begin
            allowed = tolerance(pairs_noisy[p], LSB, noisy_offsets.size() * noisy_seeds.size());
            $display("tolerance_codes_n%0d = %0d", 2 * pairs_noisy[p] + 1, allowed);
            worst = 0;
            foreach (noisy_offsets[i])
                foreach (noisy_seeds[s])
                    calibration(noisy_offsets[i], 0.0, pairs_noisy[p], READ_NOISE, noisy_seeds[s] + 100 * p, allowed, worst);
            $display("worst_error_codes_n%0d = %0d", 2 * pairs_noisy[p] + 1, worst);
        end

        // majority on given votes: a minority of ones decides low, a bare majority high
        voted(2, "01010 10100 00011 11000 00110", 0, "N = 5, two ones of five");
        voted(2, "11100 00111 10101 01110 11001", 31, "N = 5, three ones of five");
        voted(2, "11010 00110 10110 01110 10001", 22, "N = 5, mixed");

        // every step counts its own votes only
        voted(1, "111 000 111 000 111", 21, "N = 3, alternating steps");
        voted(1, "110 001 101 100 011", 21, "N = 3, split votes");
        voted(0, "10011", 19, "N = 1");

        // a step without a strobe decides low, however many such steps follow a high count
        skipped(0, "1 - - 0 1", 17, "N = 1, two steps without a strobe");
        skipped(0, "1 - - - 0", 16, "N = 1, three steps without a strobe");
        skipped(1, "111 - - 001 110", 17, "N = 3, two steps without a strobe");
        skipped(1, "011 - - - 100", 16, "N = 3, three steps without a strobe");
        skipped(1, "- - 111 - -", 4, "N = 3, steps without a strobe at both ends");

        // bypass before a search, in one, after one, and twice in a row
        harness.restart();
        harness.load_code = 5'd13;
        harness.bypass = 1'b1;
        harness.one_read(1'b1);
        loaded(13, "bypass before a search");
        harness.bypass = 1'b0;
        harness.load_code = 5'bx;
        harness.cal_start = 1'b1;
        repeat (8) harness.one_read(1'b1);
        loaded(13, "bypass released before a search");

        harness.set_column(-6.0 * LSB, 0.0, LSB, 0.0, 0.0, 1);
        harness.restart();
        harness.vote_pairs = 6'd0;
        harness.cal_start = 1'b1;
        repeat (3) harness.one_read(1'b1);
        harness.load_code = 5'd31;
        harness.bypass = 1'b1;
        harness.one_read(1'b1);
        loaded(31, "bypass in a search");
        harness.bypass = 1'b0;
        repeat (8) harness.one_read(1'b1);
        loaded(31, "bypass released in a search");

        harness.calibrate(0, edges);
        harness.load_code = 5'd0;
        harness.bypass = 1'b1;
        harness.one_read(1'b1);
        loaded(0, "bypass after DONE");
        harness.load_code = 5'd26;
        harness.one_read(1'b1);
        loaded(26, "bypass held over a second edge");
        harness.bypass = 1'b0;
        harness.load_code = 5'd5;
        repeat (8) harness.one_read(1'b1);
        loaded(26, "bypass released after DONE");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module cal_sar (
    input  logic       CALCLK,      // step clock, one rising edge a search step (spans N reads)
    input  logic       STROBE,      // read-rate strobe, one comparator decision counted a rising edge
    input  logic       RST_N,       // asynchronous reset, active low
    input  logic       CAL_START,
    input  logic       CMP,
    input  logic [5:0] VOTE_PAIRS,  // N = 2*VOTE_PAIRS + 1 decisions a step; odd N only
    input  logic       BYPASS,
    input  logic [4:0] LOAD_CODE,
    output logic [4:0] CODE,
    output logic       DONE
);

    logic [4:0] trial;
    logic       step;
    logic       counted_step;
    logic [6:0] ones;
    logic       majority;

    // step and the vote count pass between the two clocks without synchronisers, because the
    // sequencer keeps 100 ns between a STROBE edge and a CALCLK edge and the SDC times both ways

    // vote count, restarted by the first strobe of each step
    always_ff @(posedge STROBE or negedge RST_N) begin
        if (!RST_N) begin
            ones         <= 7'd0;
            counted_step <= 1'b1;
        end else if (counted_step != step) begin
            ones         <= {6'd0, CMP};
            counted_step <= step;
        end else if (ones != 7'd127) begin
            ones <= ones + {6'd0, CMP};
        end
    end

    // a step that saw no strobe decides low
    assign majority = (counted_step == step) && (ones > {1'b0, VOTE_PAIRS});

    // search
    always_ff @(posedge CALCLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= 5'b00000;
            trial <= 5'b00000;
            DONE  <= 1'b0;
            step  <= 1'b0;
        end else begin
            // The tag moves on only after a step that counted a vote. It then differs from
            // counted_step at the start of every step, and a step without a strobe can never
            // find an older count under its own tag.
            if (counted_step == step)
                step <= !step;

            if (BYPASS) begin
                CODE  <= LOAD_CODE;
                trial <= 5'b00000;
                DONE  <= 1'b1;
            end else if (!DONE) begin
                if (trial == 5'b00000) begin
                    if (CAL_START) begin
                        CODE  <= 5'b10000;
                        trial <= 5'b10000;
                    end
                end else begin
                    // a high majority means the output is still positive, and only a higher code lowers it
                    CODE  <= (majority ? CODE : CODE & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    DONE  <= trial[0];
                end
            end
        end
    end

endmodule

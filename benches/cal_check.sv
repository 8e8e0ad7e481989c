`timescale 1ns / 1ps

// inputs  = {VOTE_PAIRS[5:0], LOAD_CODE[4:0], BYPASS, CMP, CAL_START, RST_N, STROBE, CALCLK}
// outputs = {COUNTED, CHECKED, DONE, CODE[4:0]}
module cal_check (
    input  logic [16:0] inputs,
    output logic [7:0]  outputs
);

    logic       calclk, strobe, rst_n, cal_start, cmp, bypass;
    logic [4:0] load_code;
    logic [5:0] vote_pairs;
    logic [4:0] final_code, neighbour;
    logic       done, checked, counted;
    logic       at_neighbour, first_decision;

    assign {vote_pairs, load_code, bypass, cmp, cal_start, rst_n, strobe, calclk} = inputs;

    cal_sar search (
        .CALCLK    (calclk),
        .STROBE    (strobe),
        .RST_N     (rst_n),
        .CAL_START (cal_start),
        .CMP       (cmp),
        .VOTE_PAIRS(vote_pairs),
        .BYPASS    (bypass),
        .LOAD_CODE (load_code),
        .CODE      (final_code),
        .DONE      (done)
    );

    always_comb begin
        if (first_decision)
            neighbour = (final_code == 5'd31) ? final_code : final_code + 5'd1;
        else
            neighbour = (final_code == 5'd0) ? final_code : final_code - 5'd1;
    end

    // neighbour check
    always_ff @(posedge calclk or negedge rst_n) begin
        if (!rst_n) begin
            at_neighbour   <= 1'b0;
            first_decision <= 1'b0;
            checked        <= 1'b0;
            counted        <= 1'b0;
        end else if (done && !checked) begin
            if (!at_neighbour) begin
                first_decision <= cmp;
                at_neighbour   <= 1'b1;
            end else begin
                counted      <= cmp != first_decision;
                checked      <= 1'b1;
                at_neighbour <= 1'b0;
            end
        end
    end

    assign outputs = {counted, checked, done, at_neighbour ? neighbour : final_code};

endmodule

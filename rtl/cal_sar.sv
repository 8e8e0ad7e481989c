`timescale 1ns / 1ps

module cal_sar (
    input  logic       CALCLK,
    input  logic       RST_N,
    input  logic       CAL_START,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       DONE
);

    logic [4:0] trial;

    always_ff @(posedge CALCLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE  <= 5'b00000;
            trial <= 5'b00000;
            DONE  <= 1'b0;
        end else if (!DONE) begin
            if (trial == 5'b00000) begin
                if (CAL_START) begin
                    CODE  <= 5'b10000;
                    trial <= 5'b10000;
                end
            end else begin
                // a high CMP means the output is still positive, and only a higher code lowers it
                CODE  <= (CMP ? CODE : CODE & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                DONE  <= trial[0];
            end
        end
    end

endmodule

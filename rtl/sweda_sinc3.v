// sinc3 decimator, decimation by 128
`timescale 1ns / 1ps

module sweda_sinc3 (
    input  wire                      clk,
    input  wire                      rst,
    input  wire                      bit_in,
    output reg  signed [21:0]         word,
    output reg                       valid
);

    // Registers wide enough for the gain 128^3 = 2^21 on the 0/1 bit
    localparam WIDTH = 22;
    localparam [6:0] LAST = 7'd127;
    localparam [WIDTH - 1:0] MID = 1 << 20;

    reg [WIDTH - 1:0] acc1, acc2, acc3;
    reg [WIDTH - 1:0] delay1, delay2, delay3;
    reg [6:0]         phase;

    // Integrators at the bit rate; wrap-around cancels in the combs
    wire [WIDTH - 1:0] sum1 = acc1 + {{(WIDTH - 1){1'b0}}, bit_in};
    wire [WIDTH - 1:0] sum2 = acc2 + sum1;
    wire [WIDTH - 1:0] sum3 = acc3 + sum2;

    // Combs at the word rate
    wire [WIDTH - 1:0] diff1 = sum3 - delay1;
    wire [WIDTH - 1:0] diff2 = diff1 - delay2;
    wire [WIDTH - 1:0] diff3 = diff2 - delay3;

    // Centre on mid-scale: a word is half the filtered +1/-1 stream
    wire signed [WIDTH - 1:0] centred = diff3 - MID;

    always @(posedge clk) begin
        if (rst) begin
            acc1   <= 0;
            acc2   <= 0;
            acc3   <= 0;
            delay1 <= 0;
            delay2 <= 0;
            delay3 <= 0;
            phase  <= 0;
            word   <= 0;
            valid  <= 1'b0;
        end else begin
            acc1  <= sum1;
            acc2  <= sum2;
            acc3  <= sum3;
            phase <= phase + 1'b1;
            valid <= (phase == LAST);
            if (phase == LAST) begin
                delay1 <= sum3;
                delay2 <= diff1;
                delay3 <= diff2;
                word   <= centred;
            end
        end
    end

endmodule

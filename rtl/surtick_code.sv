`timescale 1ns / 1ps

module surtick_code #(
    parameter int N0 = surtick_pkg::N0,
    parameter int T0 = surtick_pkg::T0
) (
    input  logic [11:0] count,
    input  logic [11:0] count27,
    input  logic [9:0]  slope,
    input  logic [9:0]  slope_hot,
    input  logic [7:0]  trim,
    output logic [5:0]  code
);

    // 1 / (256 (N0 + T0)) as a reciprocal with 40 fraction bits, so no divider is
    // built; 32 bits misjudged steps that lie within 2^-20 of a half
    localparam int FractionBits = 40;
    localparam longint Denominator = 256 * (N0 + T0);
    localparam longint Reciprocal = ((64'd1 << FractionBits) + Denominator / 2) / Denominator;

    logic signed [12:0] difference;
    logic        [9:0]  gain;
    logic        [9:0]  scale;
    logic signed [35:0] product;
    logic signed [63:0] scaled;
    logic signed [23:0] step;
    logic signed [24:0] sum;
    logic [5:0] low_bits;

    assign difference = $signed({1'b0, count}) - $signed({1'b0, count27});
    assign scale = 10'(N0) + 10'(trim);

    // below the stored count the part is hotter than 27 C
    assign gain = difference < 0 ? slope_hot : slope;
    assign product = 36'($signed(gain) * difference) * $signed({1'b0, scale});

    // round half up, then drop the fraction bits
    assign scaled = 64'(product) * $signed({1'b0, 28'(Reciprocal)}) + (64'sd1 <<< (FractionBits - 1));
    assign step = 24'(scaled >>> FractionBits);
    assign sum = 25'sd32 + 25'(step);
    assign low_bits = sum[5:0];

    assign code = sum < 0 ? 6'd0 : sum > 63 ? 6'd63 : low_bits;

endmodule

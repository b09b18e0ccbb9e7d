`timescale 1ns / 1fs

// real-number model of surtick's analog part
module surtick_model (
    input  logic       en,
    input  logic       ring_en,
    input  logic [7:0] trim,
    input  logic [5:0] code,
    input  real        r_ohm,
    input  real        c_fixed,
    input  real        c_coarse[8],
    input  real        c_fine[6],
    input  real        tau_s,
    input  real        f_ring_hz,
    input  real        ring_phase,
    output logic       clk_out,
    output logic       ring_clk
);

    // one side's capacitance: fixed part plus the bits that are set
    function automatic real side_capacitance(logic [7:0] coarse, logic [5:0] fine);
        real c;
        c = c_fixed;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (coarse[bit_index]) c += c_coarse[bit_index];
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (fine[bit_index]) c += c_fine[bit_index];
        return c;
    endfunction

    // f = 1 / (2 R C + 2 tau); each half period takes the code at its start
    real half_period_ns;

    always begin
        clk_out = 1'b0;
        wait (en);
        while (en) begin
            half_period_ns = (r_ohm * side_capacitance(trim, code) + tau_s) * 1e9;
            #(half_period_ns) clk_out = ~clk_out;
        end
    end

    // the ring starts ring_phase of its period late, so the count window can
    // open anywhere in a ring cycle
    always begin
        ring_clk = 1'b0;
        wait (en && ring_en);
        #(ring_phase / f_ring_hz * 1e9);
        while (en && ring_en) begin
            #(0.5e9 / f_ring_hz) ring_clk = ~ring_clk;
        end
    end

endmodule

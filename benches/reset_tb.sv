`timescale 1ns / 1ps

module reset_tb;
    logic clk, ring_clk, en, en_cal, slow_en;
    logic [7:0] trim;
    logic [9:0] slope, slope_hot;
    logic [3:0] track;
    logic [11:0] count27;
    logic ring_en, done, clk_slow;
    logic [5:0] code;

    logic [8:0] unknown_bits = '0;
    int checks = 0;

    surtick_ctrl controller (
        .clk, .ring_clk, .en, .en_cal, .slow_en, .trim, .slope, .slope_hot, .count27, .track, .ring_en, .code,
        .done, .clk_slow
    );

    // Icarus reports $isunknown of a concatenation as 1 whatever its bits, so each
    // bit is tested on its own
    function automatic logic [8:0] unknown(logic [8:0] value);
        logic [8:0] result;
        for (int index = 0; index < 9; index++) result[index] = value[index] !== 1'b0 && value[index] !== 1'b1;
        return result;
    endfunction

    task automatic sample(string phase);
        logic [8:0] seen;
        seen = unknown({ring_en, done, code, clk_slow});
        checks++;
        if (seen != 0)
            $display("unknown %s at %0.1f ns: ring_en %b, done %b, code %b, clk_slow %b", phase, $realtime, ring_en,
                     done, code, clk_slow);
        unknown_bits |= seen;
    endtask

    // both clocks start from X and run through reset
    initial begin
        #3;
        forever #62.5 clk = clk !== 1'b1;
    end

    initial begin
        #5;
        forever #8.2 ring_clk = ring_clk !== 1'b1;
    end

    initial begin
        logic [8:0] unset;
        #2 unset = unknown({ring_en, done, code, clk_slow});
        $display("outputs unknown before en falls: %0d of 9", $countones(unset));

        // reset with every other input unknown
        #18 en = 1'b0;
        #1 sample("right after en falls");
        repeat (8) @(negedge clk) sample("with en low");

        // en_cal toggles while en is low
        en_cal = 1'b1;
        repeat (4) @(negedge clk) sample("with en low");
        en_cal = 1'b0;
        repeat (4) @(negedge clk) sample("with en low");
        en_cal = 1'bx;
        repeat (4) @(negedge clk) sample("with en low");

        // en high, no calibration, static words still unknown; clk_slow runs
        // through two of its periods
        en_cal = 1'b0;
        slow_en = 1'b1;
        @(negedge clk) en = 1'b1;
        repeat (500) @(negedge clk) sample("after en rises");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

    initial begin
        #200_000;
        $fatal(1, "reset_tb: time-out");
    end
endmodule

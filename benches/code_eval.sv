`timescale 1ns / 1ps

// runs the controller's code arithmetic once on plusargs, for the cal bench
module code_eval;
    logic [11:0] count, count27;
    logic [9:0] slope, slope_hot;
    logic [7:0] trim;
    logic [5:0] code;
    int value;

    surtick_code arithmetic (.*);

    initial begin
        if (!$value$plusargs("count=%d", value)) $fatal(1, "+count= missing");
        count = 12'(value);
        if (!$value$plusargs("count27=%d", value)) $fatal(1, "+count27= missing");
        count27 = 12'(value);
        if (!$value$plusargs("slope=%d", value)) $fatal(1, "+slope= missing");
        slope = 10'(value);
        if (!$value$plusargs("slope_hot=%d", value)) $fatal(1, "+slope_hot= missing");
        slope_hot = 10'(value);
        if (!$value$plusargs("trim=%d", value)) $fatal(1, "+trim= missing");
        trim = 8'(value);
        #1 $display("code = %0d", code);
        $finish;
    end
endmodule

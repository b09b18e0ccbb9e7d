`timescale 1ns / 1fs

// one calibration of the model with the controller, its parameters on plusargs
module model_tb;
    logic en, en_cal = 1'b0;
    logic [7:0] trim;
    logic [9:0] slope;
    logic [11:0] count27;
    logic ring_en, done, clk_out, ring_clk;
    logic [5:0] code;
    real r_ohm, c_fixed, tau_s, f_ring_hz, ring_phase;
    real c_coarse[8];
    real c_fine[6];
    int value;
    real first_edge, last_edge;

    surtick_ctrl controller (
        .clk(clk_out), .ring_clk, .en, .en_cal, .trim, .slope, .count27, .ring_en, .code, .done
    );

    surtick_model analog (
        .en, .ring_en, .trim, .code, .r_ohm, .c_fixed, .c_coarse, .c_fine, .tau_s, .f_ring_hz, .ring_phase,
        .clk_out, .ring_clk
    );

    function automatic real real_arg(string name);
        real result;
        if (!$value$plusargs({name, "=%f"}, result)) $fatal(1, "+%s= missing", name);
        return result;
    endfunction

    function automatic int int_arg(string name);
        int result;
        if (!$value$plusargs({name, "=%d"}, result)) $fatal(1, "+%s= missing", name);
        return result;
    endfunction

    // four periods, two after the code or the reset takes effect
    task automatic print_frequency();
        repeat (2) @(posedge clk_out);
        first_edge = $realtime;
        repeat (4) @(posedge clk_out);
        last_edge = $realtime;
        $display("freq_hz = %.6f", 4.0 / ((last_edge - first_edge) * 1e-9));
        $finish;
    endtask

    initial begin
        r_ohm = real_arg("r");
        c_fixed = real_arg("c_fixed");
        foreach (c_coarse[index]) c_coarse[index] = real_arg($sformatf("c_coarse%0d", index));
        foreach (c_fine[index]) c_fine[index] = real_arg($sformatf("c_fine%0d", index));
        tau_s = real_arg("tau");
        f_ring_hz = real_arg("f_ring");
        ring_phase = real_arg("phase");
        trim = 8'(int_arg("trim"));
        slope = 10'(int_arg("slope"));
        count27 = 12'(int_arg("count27"));

        // a falling en resets the controller, whose code is then 32
        #1 en = 1'b0;
        #10 en = 1'b1;

        // +raw: the clock at the reset code, no calibration
        if ($test$plusargs("raw")) begin
            print_frequency();
        end

        repeat (3) @(posedge clk_out);
        en_cal = 1'b1;
        fork
            @(posedge done);
            begin
                repeat (200) @(posedge clk_out);
                $fatal(1, "done did not rise within 200 periods");
            end
        join_any
        disable fork;
        $display("count = %0d", controller.ring_count);
        $display("code = %0d", code);

        print_frequency();
    end
endmodule

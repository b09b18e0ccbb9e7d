`timescale 1ns / 1fs

// the model with the controller: one calibration on plusargs, or with +schedule a
// record whose conditions change with time
module model_tb;
    logic en, en_cal = 1'b0;
    logic [7:0] trim;
    logic [9:0] slope, slope_hot;
    logic [3:0] track = 4'd0;
    logic slow_en = 1'b0;
    logic [11:0] count27;
    logic ring_en, done, clk_out, ring_clk, clk_slow;
    logic [5:0] code;
    real r_ohm, c_fixed, tau_s, f_ring_hz, ring_phase;
    real c_coarse[8];
    real c_fine[6];
    int value;
    real first_edge, last_edge;

    // capacitances at 27 C, which a schedule's conditions scale
    real fixed_27;
    real coarse_27[8];
    real fine_27[6];
    logic recording = 1'b0;
    string schedule;

    surtick_ctrl controller (
        .clk(clk_out), .ring_clk, .en, .en_cal, .slow_en, .trim, .slope, .slope_hot, .count27, .track, .ring_en,
        .code, .done, .clk_slow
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

    task automatic calibrate();
        @(posedge clk_out) en_cal = 1'b1;
        fork
            @(posedge done);
            begin
                repeat (200) @(posedge clk_out);
                $fatal(1, "done did not rise within 200 periods");
            end
        join_any
        disable fork;
    endtask

    // record: every clock edge with the code in use, and each recalibration's count
    always @(posedge clk_out)
        if (recording) $strobe("e %.6f %0d", $realtime, code);

    // the ring restarts at another phase each time, as a free-running ring would
    always @(negedge ring_en)
        if (recording) begin
            $strobe("r %.6f %0d %0d", $realtime, controller.ring_count, code);
            ring_phase = ring_phase + 0.6180339887;
            ring_phase = ring_phase - $floor(ring_phase);
        end

    task automatic set_condition(real r_value, real scale, real tau_value, real ring_value);
        r_ohm = r_value;
        c_fixed = fixed_27 * scale;
        foreach (c_coarse[index]) c_coarse[index] = coarse_27[index] * scale;
        foreach (c_fine[index]) c_fine[index] = fine_27[index] * scale;
        tau_s = tau_value;
        f_ring_hz = ring_value;
    endtask

    // lines: condition R C_SCALE TAU F_RING, calibrate, interval, mark NAME
    task automatic run_schedule(string path);
        int file, number, limit;
        string line, command, name;
        real r_value, scale, tau_value, ring_value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        // a tracking recalibration starts every 2^(track + 5) periods
        limit = (1 << (int'(track) + 5)) + 64;
        recording = 1'b1;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if ($sscanf(line, "%s", command) != 1) continue;
            // Icarus compares strings wrongly in a case statement, so the commands go through if
            if (command == "condition") begin
                if ($sscanf(line, "%s %f %f %f %f", command, r_value, scale, tau_value, ring_value) != 5)
                    $fatal(1, "%s:%0d: condition needs four numbers", path, number);
                set_condition(r_value, scale, tau_value, ring_value);
                $display("c %.6f", $realtime);
            end else if (command == "calibrate") begin
                // en_cal stays low long enough for the next edge to be seen, and past the sequencer's busy flags
                calibrate();
                en_cal = 1'b0;
                repeat (4) @(posedge clk_out);
            end else if (command == "interval") begin
                fork
                    @(posedge ring_en);
                    begin
                        repeat (limit) @(posedge clk_out);
                        $fatal(1, "%s:%0d: no recalibration within %0d periods", path, number, limit);
                    end
                join_any
                disable fork;
            end else if (command == "mark") begin
                if ($sscanf(line, "%s %s", command, name) != 2)
                    $fatal(1, "%s:%0d: mark needs a name", path, number);
                $display("m %.6f %s", $realtime, name);
            end else
                $fatal(1, "%s:%0d: unknown command %s", path, number, command);
        end
        $fclose(file);
        #1 $display("end %.6f", $realtime);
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
        slope_hot = $test$plusargs("slope_hot=") ? 10'(int_arg("slope_hot")) : slope;
        count27 = 12'(int_arg("count27"));
        if ($test$plusargs("track=")) track = 4'(int_arg("track"));
        fixed_27 = c_fixed;
        foreach (c_coarse[index]) coarse_27[index] = c_coarse[index];
        foreach (c_fine[index]) fine_27[index] = c_fine[index];

        // a falling en resets the controller, whose code is then 32
        #1 en = 1'b0;
        #10 en = 1'b1;

        // +raw: the clock at the reset code, no calibration
        if ($test$plusargs("raw")) begin
            print_frequency();
        end

        if ($value$plusargs("schedule=%s", schedule)) begin
            run_schedule(schedule);
        end

        repeat (2) @(posedge clk_out);
        calibrate();
        $display("count = %0d", controller.ring_count);
        $display("code = %0d", code);

        print_frequency();
    end
endmodule

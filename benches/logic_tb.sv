`timescale 1ns / 1fs

module logic_tb;
    import surtick_pkg::N0;
    import surtick_pkg::T0;

    localparam int SyncPeriods = 2;
    localparam int SettlePeriods = 8;
    localparam int CountPeriods = 32;
    localparam int ReadPeriods = 3;
    localparam int LatchPeriods = 1;

    // clk edges numbered from en_cal's rise, edge 1 being the first to sample it
    localparam int RingOnEdge = 1 + SyncPeriods;
    localparam int OpenEdge = RingOnEdge + SettlePeriods;
    localparam int CloseEdge = OpenEdge + CountPeriods;
    localparam int DoneEdge = CloseEdge + ReadPeriods + LatchPeriods;

    localparam logic [5:0] MidCode = 6'd32;
    localparam int CountLimit = 4095;

    // a ring edge this close to a window edge may fall on either side of it
    localparam realtime Coincidence = 0.001;

    logic en, en_cal = 1'b0;
    logic [7:0] trim;
    logic [9:0] slope;
    logic [11:0] count27;
    logic clk, ring_clk, ring_en, done;
    logic [5:0] code;

    real r_ohm, c_fixed, tau_s, f_ring_hz, ring_phase;
    real c_coarse[8];
    real c_fine[6];
    real r_typical, ring_typical;
    int design_slope, typical_count27;

    int failures = 0;
    int cases = 0;
    string case_name;
    int window_low, window_high;

    surtick_ctrl controller (
        .clk, .ring_clk, .en, .en_cal, .trim, .slope, .count27, .ring_en, .code, .done
    );

    surtick_model analog (
        .en, .ring_en, .trim, .code, .r_ohm, .c_fixed, .c_coarse, .c_fine, .tau_s, .f_ring_hz, .ring_phase,
        .clk_out(clk), .ring_clk
    );

    // event log
    int edges = 0;
    realtime edge_time[$];
    realtime ring_time[$];
    int ring_on_count, ring_off_count, done_rise_count, done_fall_count, code_moves;
    realtime ring_on_at, ring_off_at, done_rise_at, done_fall_at;

    always @(posedge clk) begin
        edges++;
        edge_time.push_back($realtime);
    end

    always @(posedge ring_clk) ring_time.push_back($realtime);

    always @(posedge ring_en) begin
        ring_on_count++;
        if (ring_on_count == 1) ring_on_at = $realtime;
    end

    always @(negedge ring_en) begin
        ring_off_count++;
        if (ring_off_count == 1) ring_off_at = $realtime;
    end

    always @(posedge done) begin
        done_rise_count++;
        if (done_rise_count == 1) done_rise_at = $realtime;
    end

    always @(negedge done) begin
        done_fall_count++;
        if (done_fall_count == 1) done_fall_at = $realtime;
    end

    // sampled just after each clk edge, once the flops have settled
    always @(posedge clk) begin
        #0.01;
        if (ring_en === 1'b1 && code !== MidCode) code_moves++;
    end

    // model parameters
    function automatic real side_capacitance(logic [7:0] coarse, logic [5:0] fine);
        real c;
        c = c_fixed;
        for (int index = 0; index < 8; index++)
            if (coarse[index]) c += c_coarse[index];
        for (int index = 0; index < 6; index++)
            if (fine[index]) c += c_fine[index];
        return c;
    endfunction

    // every parameter must be given once, and every one is positive
    task automatic read_model(string path);
        int file, fields, index;
        string line, name;
        real value;
        r_typical = -1.0;
        c_fixed = -1.0;
        tau_s = -1.0;
        ring_typical = -1.0;
        foreach (c_coarse[bit_index]) c_coarse[bit_index] = -1.0;
        foreach (c_fine[bit_index]) c_fine[bit_index] = -1.0;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields < 1 || name.substr(0, 0) == "#") continue;
            if (fields != 2 || value <= 0.0) $fatal(1, "%s: bad line: %s", path, line);
            if (name == "r_ohm" && r_typical < 0.0) r_typical = value;
            else if (name == "c_fixed" && c_fixed < 0.0) c_fixed = value;
            else if (name == "tau_s" && tau_s < 0.0) tau_s = value;
            else if (name == "f_ring_hz" && ring_typical < 0.0) ring_typical = value;
            else if ($sscanf(name, "c_coarse%d", index) == 1 && index >= 0 && index < 8 && c_coarse[index] < 0.0)
                c_coarse[index] = value;
            else if ($sscanf(name, "c_fine%d", index) == 1 && index >= 0 && index < 6 && c_fine[index] < 0.0)
                c_fine[index] = value;
            else $fatal(1, "%s: unknown or repeated parameter %s", path, name);
        end
        $fclose(file);

        if (r_typical < 0.0 || c_fixed < 0.0 || tau_s < 0.0 || ring_typical < 0.0)
            $fatal(1, "%s: r_ohm, c_fixed, tau_s or f_ring_hz missing", path);
        foreach (c_coarse[bit_index])
            if (c_coarse[bit_index] < 0.0) $fatal(1, "%s: c_coarse%0d missing", path, bit_index);
        foreach (c_fine[bit_index])
            if (c_fine[bit_index] < 0.0) $fatal(1, "%s: c_fine%0d missing", path, bit_index);
    endtask

    // independent reference of the code formula, in real arithmetic
    function automatic real exact_step(int count);
        if (count > CountLimit) count = CountLimit;
        return real'(int'($signed(slope))) * real'(count - int'(count27)) * real'(N0 + int'(trim))
               / (256.0 * real'(N0 + T0));
    endfunction

    function automatic int reference_code(int count);
        real exact;
        int step, sum;
        exact = exact_step(count);
        // ties away from zero
        step = exact < 0.0 ? -int'($floor(-exact + 0.5)) : int'($floor(exact + 0.5));
        sum = 32 + step;
        return sum < 0 ? 0 : sum > 63 ? 63 : sum;
    endfunction

    // helpers
    function automatic realtime edge_at(int number);
        return edge_time[number - 1];
    endfunction

    function automatic string edge_label(int count, realtime at, int start);
        int last;
        if (count == 0) return "none";
        last = 0;
        foreach (edge_time[index])
            if (edge_time[index] <= at) last = index + 1;
        if (last > 0 && edge_time[last - 1] == at) return $sformatf("on clk edge %0d", last - start);
        return $sformatf("after clk edge %0d", last - start);
    endfunction

    task automatic check(bit ok, string what);
        if (ok)
            $display("ok    %s: %s", case_name, what);
        else begin
            failures++;
            $display("FAIL  %s: %s", case_name, what);
        end
    endtask

    task automatic begin_case(string name);
        case_name = name;
        cases++;
        ring_time.delete();
        ring_on_count = 0;
        ring_off_count = 0;
        done_rise_count = 0;
        done_fall_count = 0;
        code_moves = 0;
    endtask

    // wait for clk edge `target`, giving up if the clock has stopped
    task automatic wait_edge(int target);
        if (edges >= target) return;
        fork
            wait (edges >= target);
            #(1000.0 * (target - edges + 2));
        join_any
        disable fork;
    endtask

    // en_cal moves 10 ns after a clk edge, well clear of the sampling edges
    task automatic raise_en_cal(output int start);
        @(posedge clk);
        #10;
        start = edges;
        en_cal = 1'b1;
    endtask

    task automatic set_en_cal_after(int edge_number, logic level);
        wait_edge(edge_number);
        #10 en_cal = level;
    endtask

    task automatic restart_clock();
        en = 1'b0;
        #500 en = 1'b1;
        wait_edge(edges + 4);
    endtask

    // Icarus reports $isunknown of a concatenation as 1 whatever its bits, so the
    // reduction xor stands in for it
    function automatic bit known(logic [7:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check_known();
        check(known({ring_en, done, code}),
              $sformatf("outputs known (ring_en %b, done %b, code %b)", ring_en, done, code));
    endtask

    // one calibration from en_cal's rise after clk edge `start`
    task automatic check_sequence(int start, bit done_before);
        realtime ring_on, finish;
        check(edges >= start + DoneEdge + 1, $sformatf("clk runs through the calibration (%0d edges)", edges - start));
        if (edges < start + DoneEdge + 1) return;
        ring_on = edge_at(start + RingOnEdge);
        finish = edge_at(start + DoneEdge);

        check(ring_on_count == 1 && ring_on_at == ring_on,
              $sformatf("ring_en rises once, on clk edge %0d (%0d rises, first %s)", RingOnEdge, ring_on_count,
                        edge_label(ring_on_count, ring_on_at, start)));
        check(ring_off_count == 1 && ring_off_at == finish,
              $sformatf("ring_en falls once, on clk edge %0d (%0d falls, first %s)", DoneEdge, ring_off_count,
                        edge_label(ring_off_count, ring_off_at, start)));
        check(done_rise_count == 1 && done_rise_at == finish,
              $sformatf("done rises once, on clk edge %0d (%0d rises, first %s)", DoneEdge, done_rise_count,
                        edge_label(done_rise_count, done_rise_at, start)));
        if (done_before)
            check(done_fall_count == 1 && done_fall_at == ring_on,
                  $sformatf("done of the last calibration clears on clk edge %0d (%0d falls, first %s)",
                            RingOnEdge, done_fall_count, edge_label(done_fall_count, done_fall_at, start)));
        else
            check(done_fall_count == 0, $sformatf("done does not fall (%0d falls)", done_fall_count));
        check(code_moves == 0, $sformatf("code holds 32 while ring_en is high (%0d edges off 32)", code_moves));
    endtask

    // the bench's own count of ring edges inside the count window
    task automatic count_window(int start);
        realtime open, close;
        int ambiguous;
        open = edge_at(start + OpenEdge);
        close = edge_at(start + CloseEdge);
        window_low = 0;
        ambiguous = 0;
        foreach (ring_time[index])
            if (ring_time[index] > open + Coincidence && ring_time[index] < close - Coincidence)
                window_low++;
            else if (ring_time[index] >= open - Coincidence && ring_time[index] <= close + Coincidence)
                ambiguous++;
        window_high = window_low + ambiguous;
    endtask

    task automatic check_code(int start);
        bit matched;
        string counts;
        if (edges < start + DoneEdge + 1) return;
        count_window(start);
        matched = 0;
        for (int count = window_low; count <= window_high; count++)
            if (code === 6'(reference_code(count))) matched = 1;
        if (window_high > window_low)
            counts = $sformatf("%0d to %0d", window_low, window_high);
        else
            counts = $sformatf("%0d", window_low);
        check(matched, $sformatf("code %0d, reference %0d (count %s, count27 %0d, step %.5f)", code,
                                 reference_code(window_low), counts, count27, exact_step(window_low)));
    endtask

    // calibration with en_cal held high until after done
    task automatic calibration_case(string name);
        int start;
        bit done_before;
        begin_case(name);
        done_before = done;
        raise_en_cal(start);
        set_en_cal_after(start + DoneEdge + 4, 1'b0);
        wait_edge(start + DoneEdge + 8);
        check_sequence(start, done_before);
        check_code(start);
        check_known();
    endtask

    task automatic set_ring(real frequency, real phase, real r_scale);
        f_ring_hz = frequency;
        ring_phase = phase;
        r_ohm = r_typical * r_scale;
    endtask

    task automatic set_words(int trim_value, int slope_value, int count27_value);
        trim = 8'(trim_value);
        slope = 10'(slope_value);
        count27 = 12'(count27_value);
    endtask

    task automatic en_drop_case(string name, int drop_after);
        int start, back;
        begin_case(name);
        raise_en_cal(start);
        set_en_cal_after(start + 1, 1'b0);
        wait_edge(start + drop_after);
        if (drop_after > DoneEdge)
            check(done === 1'b1 && code !== MidCode,
                  $sformatf("done set and code away from 32 before en falls (done %b, code %0d)", done, code));
        #20 en = 1'b0;
        #1;
        check(ring_en === 1'b0 && done === 1'b0 && code === MidCode,
              $sformatf("reset values right after en falls (ring_en %b, done %b, code %0d)", ring_en, done, code));

        ring_on_count = 0;
        done_rise_count = 0;
        #2000;
        check(done_rise_count == 0 && ring_en === 1'b0 && done === 1'b0 && code === MidCode,
              $sformatf("no done and reset values while en is low (%0d done rises, ring_en %b, done %b, code %0d)",
                        done_rise_count, ring_en, done, code));

        en = 1'b1;
        back = edges;
        wait_edge(back + DoneEdge + 8);
        check(ring_on_count == 0 && done_rise_count == 0 && done === 1'b0 && code === MidCode,
              $sformatf("no calibration after en returns with en_cal low (%0d ring_en rises, %0d done rises, code %0d)",
                        ring_on_count, done_rise_count, code));
        check_known();
    endtask

    initial begin
        #20_000_000;
        $fatal(1, "logic_tb: time-out at 20 ms of simulated time");
    end

    initial begin
        string path;
        int start, learned;
        bit done_before;

        if (!$value$plusargs("model=%s", path)) $fatal(1, "+model= missing");
        if (!$value$plusargs("slope=%d", design_slope)) $fatal(1, "+slope= missing");
        read_model(path);
        // stored count at the typical ring
        typical_count27 = $rtoi($floor(CountPeriods * 2.0 * (r_typical * side_capacitance(8'(T0), MidCode) + tau_s)
                                       * ring_typical));
        $display("typical: trim %0d, slope %0d, count27 %0d", T0, design_slope, typical_count27);

        set_ring(ring_typical, 0.30, 1.0);
        set_words(T0, design_slope, typical_count27);
        #1 en = 1'b0;
        #100 en = 1'b1;
        wait_edge(4);

        // calibrations, a ring frequency for each temperature
        calibration_case("sequence and code at the typical ring");
        set_ring(52.0e6, 0.11, 1.0);
        calibration_case("ring 52 MHz");
        set_ring(56.5e6, 0.47, 0.98);
        calibration_case("ring 56.5 MHz, R -2%");
        set_ring(ring_typical, 0.92, 1.0);
        calibration_case("typical ring, late phase");
        set_ring(65.0e6, 0.83, 1.03);
        calibration_case("ring 65 MHz, R +3%");
        set_ring(70.0e6, 0.64, 1.0);
        calibration_case("ring 70 MHz");

        // one-period en_cal pulse
        set_ring(ring_typical, 0.55, 1.0);
        begin_case("en_cal pulse of one clk period");
        done_before = done;
        raise_en_cal(start);
        set_en_cal_after(start + 1, 1'b0);
        wait_edge(start + DoneEdge + 8);
        check_sequence(start, done_before);
        check_code(start);
        check_known();

        // a second en_cal edge at every clk edge before done
        set_ring(63.0e6, 0.21, 1.0);
        for (int restart = 2; restart < DoneEdge; restart++) begin
            begin_case($sformatf("en_cal rises again after clk edge %0d", restart));
            done_before = done;
            raise_en_cal(start);
            set_en_cal_after(start + 1, 1'b0);
            set_en_cal_after(start + restart, 1'b1);
            set_en_cal_after(start + 2 * DoneEdge + 4, 1'b0);
            wait_edge(start + 2 * DoneEdge + 8);
            check_sequence(start, done_before);
            check_code(start);
            check_known();
        end

        // en low mid-calibration, and after one
        set_ring(66.0e6, 0.38, 1.0);
        en_drop_case("en falls in settle", RingOnEdge + 2);
        en_drop_case("en falls in count", OpenEdge + 14);
        en_drop_case("en falls in read", CloseEdge + 1);
        en_drop_case("en falls after done", DoneEdge + 5);

        // en_cal high before en rises
        set_ring(ring_typical, 0.74, 1.0);
        begin_case("en_cal already high when en rises");
        en = 1'b0;
        #1000 en_cal = 1'b1;
        #1000;
        ring_on_count = 0;
        done_rise_count = 0;
        done_fall_count = 0;
        code_moves = 0;
        start = edges;
        en = 1'b1;
        wait_edge(start + 2 * DoneEdge + 8);
        check_sequence(start, 1'b0);
        check_code(start);
        check_known();
        en_cal = 1'b0;

        // saturated ring counter
        set_ring(1.5e9, 0.5, 1.0);
        calibration_case("ring count past 4095, typical count27");
        check(window_low > CountLimit, $sformatf("window holds more than 4095 ring cycles (%0d)", window_low));
        set_words(T0, design_slope, 4090);
        calibration_case("ring count past 4095, count27 4090");
        check(window_low > CountLimit, $sformatf("window holds more than 4095 ring cycles (%0d)", window_low));

        // extreme static words
        set_ring(ring_typical, 0.30, 1.0);
        for (int corner = 0; corner < 8; corner++) begin
            set_words(corner[2] ? 255 : 0, corner[1] ? 511 : -512, corner[0] ? 4095 : 0);
            calibration_case($sformatf("trim %0d, slope %0d, count27 %0d", trim, $signed(slope), count27));
        end

        // rounding near a tie: 43 counts at trim 55 and slope 73 make a step of
        // 10.49998, which must round to 10. en drops before each run so that both
        // see the same window.
        set_words(55, 73, typical_count27);
        restart_clock();
        calibration_case("trim 55, slope 73, count measured");
        learned = window_low;
        set_words(55, 73, learned - 43);
        restart_clock();
        calibration_case("trim 55, slope 73, count 43 above count27");
        check(window_low == learned && window_high == learned,
              $sformatf("window count repeats (%0d against %0d)", window_low, learned));

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule

`timescale 1ns / 1fs

module logic_tb;
    import surtick_pkg::N0;
    import surtick_pkg::T0;
    import surtick_pkg::RhoPrime;
    import surtick_pkg::RhoFractionBits;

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

    // the same edges from a tracking start, which needs no synchronizer
    localparam int TrackOpen = SettlePeriods;
    localparam int TrackClose = TrackOpen + CountPeriods;
    localparam int TrackLatch = TrackClose + ReadPeriods;
    localparam int TrackDone = TrackLatch + LatchPeriods;

    localparam logic [5:0] MidCode = 6'd32;
    localparam int CountLimit = 4095;
    localparam int SlowHigh = 122;
    localparam int SlowLow = 122;
    localparam int SlowSum64 = 15625;

    // the flow times the ring at 150 MHz, so faster rings run in RTL only
    localparam real RingLimitHz = 150.0e6;

`ifdef GATES
    localparam bit Gates = 1'b1;
    // a ring edge this close to a window edge may fall on either side of it;
    // the gates' flops switch up to about 1.5 ns after their clock
    localparam realtime Coincidence = 2.0;
`else
    localparam bit Gates = 1'b0;
    localparam realtime Coincidence = 0.001;
`endif

    // outputs are sampled this long after every clk edge
    localparam realtime SampleDelay = 5.0;

    logic en, en_cal = 1'b0;
    logic [7:0] trim;
    logic [9:0] slope, slope_hot;
    logic [3:0] track = 4'd0;
    logic slow_en = 1'b0;
    logic [11:0] count27;
    logic clk, ring_clk, ring_en, done, clk_slow;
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
    int seed = 20240611;

    surtick_ctrl controller (
        .clk, .ring_clk, .en, .en_cal, .slow_en, .trim, .slope, .slope_hot, .count27, .track, .ring_en, .code,
        .done, .clk_slow
    );

    surtick_model analog (
        .en, .ring_en, .trim, .code, .r_ohm, .c_fixed, .c_coarse, .c_fine, .tau_s, .f_ring_hz, .ring_phase,
        .clk_out(clk), .ring_clk
    );

    // event log, by the number of the last clk edge before each event
    int edges = 0;
    realtime edge_time[$];
    realtime ring_time[$];
    logic [5:0] code_at[$];
    logic done_at[$];
    logic ring_en_at[$];
    logic slow_en_at[$];
    int ring_rises[$];
    int ring_falls[$];
    int done_rises[$];
    int done_falls[$];
    int slow_rises[$];
    int slow_falls[$];

    localparam int RingRise = 0, RingFall = 1, DoneRise = 2, DoneFall = 3;

    always @(posedge clk) begin
        edges++;
        edge_time.push_back($realtime);
        #(SampleDelay);
        code_at.push_back(code);
        done_at.push_back(done);
        ring_en_at.push_back(ring_en);
        slow_en_at.push_back(slow_en);
    end

    always @(posedge ring_clk) ring_time.push_back($realtime);
    always @(posedge ring_en) ring_rises.push_back(edges);
    always @(negedge ring_en) ring_falls.push_back(edges);
    always @(posedge done) done_rises.push_back(edges);
    always @(negedge done) done_falls.push_back(edges);
    always @(posedge clk_slow) slow_rises.push_back(edges);
    always @(negedge clk_slow) slow_falls.push_back(edges);

`ifndef GATES
    // the divider's last step, for its margin to the end of Read
    realtime last_step_at;
    real worst_margin = 1.0e9;
    always @(posedge ring_clk) if (controller.steps == 1) last_step_at = $realtime;
`endif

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

    function automatic real clock_period_ns(logic [5:0] fine);
        return 2.0 * (r_ohm * side_capacitance(trim, fine) + tau_s) * 1e9;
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
        int gain;
        if (count > CountLimit) count = CountLimit;
        gain = count < int'(count27) ? int'($signed(slope_hot)) : int'($signed(slope));
        return real'(gain) * real'(count - int'(count27)) * real'(N0 + int'(trim)) / (256.0 * real'(N0 + T0));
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

    // the count at code 32 by the exact ratio, rounded half up, in integers
    function automatic longint conversion_divisor(int code_value);
        return longint'(N0 + int'(trim)) * (64'sd1 <<< RhoFractionBits) + longint'(RhoPrime) * (code_value - 32);
    endfunction

    function automatic int reference_count32(int count, int code_value);
        longint divisor, numerator, result;
        if (count > CountLimit) count = CountLimit;
        divisor = conversion_divisor(code_value);
        numerator = 2 * longint'(count) * longint'(N0 + int'(trim)) * (64'sd1 <<< RhoFractionBits) + divisor;
        result = numerator / (2 * divisor);
        return result > CountLimit ? CountLimit : int'(result);
    endfunction

    // the fraction of the converted count before rounding, in parts of a million
    function automatic int conversion_fraction_ppm(int count, int code_value);
        longint divisor, remainder;
        divisor = conversion_divisor(code_value);
        remainder = (longint'(count) * longint'(N0 + int'(trim)) * (64'sd1 <<< RhoFractionBits)) % divisor;
        return int'(remainder * 1_000_000 / divisor);
    endfunction

    function automatic int step_toward(int from, int target);
        return target > from ? from + 1 : target < from ? from - 1 : from;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * real'($unsigned($random(seed)) % 1_000_000) / 1.0e6;
    endfunction

    // helpers
    function automatic realtime edge_at(int number);
        return edge_time[number - 1];
    endfunction

    task automatic count_events(int which, int from, int to, output int found, output int first);
        found = 0;
        first = -1;
        case (which)
            RingRise: foreach (ring_rises[index]) if (ring_rises[index] >= from && ring_rises[index] <= to) begin
                if (found == 0) first = ring_rises[index];
                found++;
            end
            RingFall: foreach (ring_falls[index]) if (ring_falls[index] >= from && ring_falls[index] <= to) begin
                if (found == 0) first = ring_falls[index];
                found++;
            end
            DoneRise: foreach (done_rises[index]) if (done_rises[index] >= from && done_rises[index] <= to) begin
                if (found == 0) first = done_rises[index];
                found++;
            end
            default: foreach (done_falls[index]) if (done_falls[index] >= from && done_falls[index] <= to) begin
                if (found == 0) first = done_falls[index];
                found++;
            end
        endcase
    endtask

    function automatic string at_edge(int found, int first, int origin);
        if (found == 0) return "none";
        return $sformatf("first on clk edge %0d", first - origin);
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

    // wait until the outputs after clk edge `target` are sampled
    task automatic wait_sampled(int target);
        wait_edge(target + 1);
    endtask

    // en_cal moves 10 ns after a clk edge, well clear of the sampling edges
    task automatic raise_en_cal(output int start);
        @(posedge clk);
        #10;
        start = edges;
        en_cal = 1'b1;
    endtask

    task automatic raise_en_cal_after(int edge_number, output int start);
        wait_edge(edge_number);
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
    function automatic bit known(logic [8:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check_known();
        check(known({ring_en, done, code, clk_slow}),
              $sformatf("outputs known (ring_en %b, done %b, code %b, clk_slow %b)", ring_en, done, code, clk_slow));
    endtask

    // the bench's own count of ring edges between two clk edges
    task automatic count_window(int open_edge, int close_edge);
        realtime open, close;
        int ambiguous;
        open = edge_at(open_edge);
        close = edge_at(close_edge);
        while (ring_time.size() > 0 && ring_time[0] < open - 1000.0) void'(ring_time.pop_front());
        window_low = 0;
        ambiguous = 0;
        foreach (ring_time[index])
            if (ring_time[index] > open + Coincidence && ring_time[index] < close - Coincidence)
                window_low++;
            else if (ring_time[index] >= open - Coincidence && ring_time[index] <= close + Coincidence)
                ambiguous++;
        window_high = window_low + ambiguous;
    endtask

    function automatic string count_text();
        if (window_high > window_low) return $sformatf("%0d to %0d", window_low, window_high);
        return $sformatf("%0d", window_low);
    endfunction

    // one full calibration from en_cal's rise after clk edge `start`
    task automatic check_sequence(int start, bit done_before, bit ring_running);
        int on_edge, finish, found, first, off_32;
        on_edge = start + RingOnEdge;
        finish = start + DoneEdge;
        check(edges > finish, $sformatf("clk runs through the calibration (%0d edges)", edges - start));
        if (edges <= finish) return;

        if (ring_running) begin
            count_events(RingRise, on_edge, finish, found, first);
            check(found == 0 && ring_en_at[on_edge - 1] === 1'b1,
                  $sformatf("ring_en stays high from the tracking recalibration (%0d rises)", found));
        end else begin
            count_events(RingRise, start + 1, finish, found, first);
            check(found == 1 && first == on_edge,
                  $sformatf("ring_en rises once, on clk edge %0d (%0d rises, %s)", RingOnEdge, found,
                            at_edge(found, first, start)));
        end
        count_events(RingFall, start + 1, edges - 1, found, first);
        check(found == 1 && first == finish,
              $sformatf("ring_en falls once, on clk edge %0d (%0d falls, %s)", DoneEdge, found,
                        at_edge(found, first, start)));
        count_events(DoneRise, start + 1, edges - 1, found, first);
        check(found == 1 && first == finish,
              $sformatf("done rises once, on clk edge %0d (%0d rises, %s)", DoneEdge, found,
                        at_edge(found, first, start)));
        count_events(DoneFall, start + 1, edges - 1, found, first);
        if (done_before)
            check(found == 1 && first == on_edge,
                  $sformatf("done of the last calibration clears on clk edge %0d (%0d falls, %s)", RingOnEdge,
                            found, at_edge(found, first, start)));
        else
            check(found == 0, $sformatf("done does not fall (%0d falls)", found));

        off_32 = 0;
        for (int number = on_edge; number < finish; number++)
            if (code_at[number - 1] !== MidCode) off_32++;
        check(off_32 == 0, $sformatf("code holds 32 while the calibration runs (%0d edges off 32)", off_32));
    endtask

    task automatic check_code(int start);
        bit matched;
        int finish;
        finish = start + DoneEdge;
        if (edges <= finish) return;
        count_window(start + OpenEdge, start + CloseEdge);
        matched = 0;
        for (int count = window_low; count <= window_high; count++)
            if (code_at[finish - 1] === 6'(reference_code(count))) matched = 1;
        check(matched, $sformatf("code %0d, reference %0d (count %s, count27 %0d, step %.5f)", code_at[finish - 1],
                                 reference_code(window_low), count_text(), count27, exact_step(window_low)));
    endtask

    // one tracking recalibration started on clk edge `start`
    task automatic check_recalibration(int start, int code_before);
        int finish, found, first, moved, low_done;
        bit matched;
        string divided;
        finish = start + TrackDone;
        check(edges > finish, $sformatf("clk runs through the recalibration (%0d edges)", edges - start));
        if (edges <= finish) return;

        count_events(RingRise, start - 1, finish, found, first);
        check(found == 1 && first == start,
              $sformatf("ring_en rises once, on the tracking start (%0d rises, %s)", found, at_edge(found, first, start)));
        count_events(RingFall, start, finish + 1, found, first);
        check(found == 1 && first == finish,
              $sformatf("ring_en falls once, on clk edge %0d of the recalibration (%0d falls, %s)", TrackDone, found,
                        at_edge(found, first, start)));
        count_events(DoneFall, start - 1, finish + 1, found, first);
        low_done = 0;
        for (int number = start; number <= finish; number++)
            if (done_at[number - 1] !== 1'b1) low_done++;
        check(found == 0 && low_done == 0,
              $sformatf("done stays high (%0d falls, %0d edges low)", found, low_done));
        moved = 0;
        for (int number = start; number < finish; number++)
            if (code_at[number - 1] !== 6'(code_before)) moved++;
        check(moved == 0, $sformatf("code holds %0d until the latch (%0d edges off)", code_before, moved));

        count_window(start + TrackOpen, start + TrackClose);
        matched = 0;
        divided = "";
        for (int count = window_low; count <= window_high; count++) begin
            int count32, expected;
            bit ok;
            count32 = reference_count32(count, code_before);
            expected = step_toward(code_before, reference_code(count32));
            ok = code_at[finish - 1] === 6'(expected);
`ifndef GATES
            ok &= controller.count32 == 12'(count32);
            divided = $sformatf(", divider %0d", controller.count32);
`endif
            if (ok) matched = 1;
        end
        check(matched,
              $sformatf("code %0d -> %0d, reference %0d (count %s, count32 %0d%s, target %0d)", code_before,
                        code_at[finish - 1], step_toward(code_before, reference_code(reference_count32(window_low, code_before))),
                        count_text(), reference_count32(window_low, code_before), divided,
                        reference_code(reference_count32(window_low, code_before))));

`ifndef GATES
        begin
            real margin;
            margin = (edge_at(start + TrackLatch) - last_step_at) * f_ring_hz * 1e-9;
            if (margin < worst_margin) worst_margin = margin;
            check(last_step_at > edge_at(start + TrackClose) && margin > 0.0,
                  $sformatf("divider done %.2f ring cycles before the end of Read", margin));
        end
`endif
    endtask

    // calibration with en_cal held high until after done
    task automatic calibration_case(string name);
        int start;
        bit done_before;
        begin_case(name);
        done_before = done;
        raise_en_cal(start);
        set_en_cal_after(start + DoneEdge + 4, 1'b0);
        wait_sampled(start + DoneEdge + 8);
        check_sequence(start, done_before, 1'b0);
        check_code(start);
        check_known();
    endtask

    task automatic set_ring(real frequency, real phase, real r_scale);
        f_ring_hz = frequency;
        ring_phase = phase;
        r_ohm = r_typical * r_scale;
    endtask

    // ring frequency and phase that put `count` ring edges in the next count
    // window, which closes `to_close` ns after ring_en rises, with the last
    // edge `lead` ring cycles before the window closes
    task automatic aim_ring(int count, real period_ns, real to_close, real lead);
        real cycle, phase;
        cycle = CountPeriods * period_ns / (real'(count) - 0.5 + lead);
        phase = (to_close - lead * cycle) / cycle - 0.5;
        f_ring_hz = 1.0e9 / cycle;
        ring_phase = phase - $floor(phase);
    endtask

    task automatic aim_tracking(int count, real lead);
        real period;
        period = clock_period_ns(code);
        aim_ring(count, period, TrackClose * period, lead);
    endtask

    // the half period after the start runs at the old code
    task automatic aim_full(int count, real lead);
        aim_ring(count, clock_period_ns(MidCode),
                 0.5 * clock_period_ns(code) + (CloseEdge - RingOnEdge - 0.5) * clock_period_ns(MidCode), lead);
    endtask

    task automatic set_words(int trim_value, int slope_value, int count27_value);
        trim = 8'(trim_value);
        slope = 10'(slope_value);
        slope_hot = 10'(slope_value);
        count27 = 12'(count27_value);
    endtask

    task automatic set_slopes(int cold_value, int hot_value);
        slope = 10'(cold_value);
        slope_hot = 10'(hot_value);
    endtask

    // count27 that puts the code for `count` at `wanted`, one count either
    // side moving it off
    function automatic int sensitive_count27(int count, int wanted);
        logic [11:0] saved;
        int found;
        saved = count27;
        found = -1;
        for (int candidate = count - 200; candidate <= count + 200 && found < 0; candidate++) begin
            if (candidate < 0 || candidate > CountLimit) continue;
            count27 = 12'(candidate);
            if (reference_code(count) == wanted && reference_code(count - 1) != wanted
                && reference_code(count + 1) != wanted)
                found = candidate;
        end
        count27 = saved;
        return found;
    endfunction

    // count27 that puts the code for `count` at `wanted`
    function automatic int count27_for(int count, int wanted);
        logic [11:0] saved;
        int found, distance;
        saved = count27;
        found = -1;
        distance = 1 << 30;
        for (int candidate = 0; candidate <= CountLimit; candidate++) begin
            count27 = 12'(candidate);
            if (reference_code(count) == wanted && (candidate > count ? candidate - count : count - candidate) < distance)
            begin
                found = candidate;
                distance = candidate > count ? candidate - count : count - candidate;
            end
        end
        count27 = saved;
        return found;
    endfunction

    // count27 that gives the code `wanted` at the present ring for every code in
    // use from `low` to `high`, with the count's uncertainty of one
    function automatic int steady_count27(int wanted, int low, int high);
        logic [11:0] saved;
        int found, count, count32;
        bit steady;
        saved = count27;
        found = -1;
        for (int candidate = 0; candidate <= CountLimit && found < 0; candidate++) begin
            count27 = 12'(candidate);
            steady = 1'b1;
            for (int code_value = low; code_value <= high; code_value++) begin
                count = $rtoi($floor(f_ring_hz * CountPeriods * clock_period_ns(6'(code_value)) * 1e-9));
                for (int extra = 0; extra <= 1; extra++) begin
                    count32 = reference_count32(count + extra, code_value);
                    if (reference_code(count32) != wanted) steady = 1'b0;
                end
            end
            if (steady) found = candidate;
        end
        count27 = saved;
        return found;
    endfunction

    task automatic en_drop_case(string name, int drop_after);
        int start, back, found, first, rises;
        begin_case(name);
        raise_en_cal(start);
        set_en_cal_after(start + 1, 1'b0);
        wait_edge(start + drop_after);
        if (drop_after > DoneEdge)
            check(done === 1'b1 && code !== MidCode,
                  $sformatf("done set and code away from 32 before en falls (done %b, code %0d)", done, code));
        #20 en = 1'b0;
        #1;
        check(ring_en === 1'b0 && done === 1'b0 && code === MidCode && clk_slow === 1'b0,
              $sformatf("reset values right after en falls (ring_en %b, done %b, code %0d, clk_slow %b)", ring_en, done,
                        code, clk_slow));

        found = done_rises.size();
        #2000;
        check(done_rises.size() == found && ring_en === 1'b0 && done === 1'b0 && code === MidCode,
              $sformatf("no done and reset values while en is low (%0d done rises, ring_en %b, done %b, code %0d)",
                        done_rises.size() - found, ring_en, done, code));

        en = 1'b1;
        back = edges;
        wait_sampled(back + DoneEdge + 8);
        count_events(RingRise, back, edges, found, first);
        count_events(DoneRise, back, edges, rises, first);
        found += rises;
        check(found == 0 && done === 1'b0 && code === MidCode,
              $sformatf("no calibration after en returns with en_cal low (%0d ring_en or done rises, code %0d)", found,
                        code));
        check_known();
    endtask

    // tracking: the next start, and the interval in force
    int next_start;
    int interval;

    function automatic int interval_of(int n);
        return 1 << (n + 5);
    endfunction

    // full calibration with tracking set to `n`; the first tracking start
    // follows done by one interval
    task automatic tracking_calibration(string name, int n);
        int start;
        bit done_before;
        begin_case(name);
        track = 4'(n);
        done_before = done;
        raise_en_cal(start);
        set_en_cal_after(start + 1, 1'b0);
        wait_sampled(start + DoneEdge + 1);
        check_sequence(start, done_before, 1'b0);
        check_code(start);
        interval = interval_of(n);
        next_start = start + DoneEdge + interval;
    endtask

    // one tracking recalibration at the next start, with the ring aimed unless
    // `count` is 0
    task automatic recalibration_case(string name, int count, real lead);
        int start, code_before;
        begin_case(name);
        wait_edge(next_start - 4);
        if (count > 0) aim_tracking(count, lead);
        code_before = code;
        start = next_start;
        wait_sampled(start + TrackDone + 1);
        check_recalibration(start, code_before);
        check_known();
        next_start = start + interval;
    endtask

    // en_cal acting `offset` clk edges after the next tracking start; the full
    // calibration then runs exactly as in one-shot mode
    task automatic abort_case(string name, int offset);
        int start, due;
        bit ring_running;
        begin_case(name);
        due = next_start;
        raise_en_cal_after(due + offset - RingOnEdge, start);
        set_en_cal_after(start + 1, 1'b0);
        ring_running = offset > 0 && offset <= TrackDone;
        wait_sampled(start + DoneEdge + 1);
        check_sequence(start, 1'b1, ring_running);
        check_code(start);
        check_known();
        next_start = start + DoneEdge + interval;
    endtask

    // no ring_en rise from `from` up to, but not including, edge `limit`
    task automatic check_quiet(int from, int limit, string what);
        int found, first;
        wait_sampled(limit);
        count_events(RingRise, from, limit - 1, found, first);
        check(found == 0, $sformatf("%s (%0d ring_en rises, %s)", what, found, at_edge(found, first, from)));
    endtask

    // phases under check, kept static because Icarus loses queues in automatic tasks
    int rises[$];
    int falls[$];

    // clk_slow: every phase between `from` and `limit` is whole, and rises
    // only follow slow_en high at the synchronizer
    task automatic check_slow_phases(int from, int limit, bit continuous);
        int highs, lows, short_high, short_low, long_high, early_rise, periods, sum, carries, bad_period;
        rises.delete();
        falls.delete();
        foreach (slow_rises[index]) if (slow_rises[index] >= from && slow_rises[index] <= limit) rises.push_back(slow_rises[index]);
        foreach (slow_falls[index]) if (slow_falls[index] >= from && slow_falls[index] <= limit) falls.push_back(slow_falls[index]);

        short_high = 0;
        long_high = 0;
        highs = 0;
        foreach (rises[index]) begin
            int fall;
            fall = -1;
            foreach (falls[other]) if (fall < 0 && falls[other] > rises[index]) fall = falls[other];
            if (fall < 0) continue;
            highs++;
            if (fall - rises[index] < SlowHigh) short_high++;
            if (fall - rises[index] > SlowHigh) long_high++;
        end
        short_low = 0;
        lows = 0;
        foreach (falls[index]) begin
            int rise;
            rise = -1;
            foreach (rises[other]) if (rise < 0 && rises[other] > falls[index]) rise = rises[other];
            if (rise < 0) continue;
            lows++;
            if (rise - falls[index] < SlowLow) short_low++;
        end
        early_rise = 0;
        foreach (rises[index])
            if (rises[index] > 3 && slow_en_at[rises[index] - 4] !== 1'b1) early_rise++;
        check(highs > 0 && short_high == 0 && long_high == 0,
              $sformatf("every high phase lasts %0d periods (%0d phases, %0d short, %0d long)", SlowHigh, highs,
                        short_high, long_high));
        check(lows > 0 && short_low == 0,
              $sformatf("no low phase shorter than %0d periods (%0d phases, %0d short)", SlowLow, lows, short_low));
        check(early_rise == 0, $sformatf("clk_slow rises only after slow_en is high (%0d early rises)", early_rise));

        if (continuous) begin
            periods = rises.size() - 1;
            bad_period = 0;
            for (int index = 1; index < rises.size(); index++)
                if (rises[index] - rises[index - 1] != 244 && rises[index] - rises[index - 1] != 245) bad_period++;
            check(periods >= 65 && bad_period == 0,
                  $sformatf("every period 244 or 245 clk periods (%0d periods, %0d off)", periods, bad_period));
            for (int first = 0; first + 64 < rises.size(); first += 13) begin
                sum = rises[first + 64] - rises[first];
                carries = 0;
                for (int index = first + 1; index <= first + 64; index++)
                    if (rises[index] - rises[index - 1] == 245) carries++;
                check(sum == SlowSum64 && carries == 9,
                      $sformatf("64 periods from period %0d sum to %0d clk periods (%0d of 245)", first, sum, carries));
            end
        end
    endtask

    // slow_en falls this many clk edges after a clk_slow rise, for this many
    int slow_offsets[12] = '{1, 60, 120, 121, 122, 123, 180, 242, 243, 244, 30, 200};
    int slow_lows[12] = '{1, 300, 2, 30, 125, 1, 244, 5, 122, 400, 123, 60};

    initial begin
        #60_000_000;
        $fatal(1, "logic_tb: time-out at 60 ms of simulated time");
    end

    initial begin
        string path;
        int start, learned, first, found, low_edge;
        bit done_before;

        if (!$value$plusargs("model=%s", path)) $fatal(1, "+model= missing");
        if (!$value$plusargs("slope=%d", design_slope)) $fatal(1, "+slope= missing");
        read_model(path);
        // stored count at the typical ring
        typical_count27 = $rtoi($floor(CountPeriods * 2.0 * (r_typical * side_capacitance(8'(T0), MidCode) + tau_s)
                                       * ring_typical));
        $display("typical: trim %0d, slope %0d, count27 %0d%s", T0, design_slope, typical_count27,
                 Gates ? ", gate-level netlist" : "");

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
        wait_sampled(start + DoneEdge + 8);
        check_sequence(start, done_before, 1'b0);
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
            wait_sampled(start + 2 * DoneEdge + 8);
            check_sequence(start, done_before, 1'b0);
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
        start = edges;
        en = 1'b1;
        wait_sampled(start + 2 * DoneEdge + 8);
        check_sequence(start, 1'b0, 1'b0);
        check_code(start);
        check_known();
        en_cal = 1'b0;

        // saturated ring counter; the gates are not timed for such a ring
        if (!Gates) begin
            set_ring(1.5e9, 0.5, 1.0);
            calibration_case("ring count past 4095, typical count27");
            check(window_low > CountLimit, $sformatf("window holds more than 4095 ring cycles (%0d)", window_low));
            set_words(T0, design_slope, 4090);
            calibration_case("ring count past 4095, count27 4090");
            check(window_low > CountLimit, $sformatf("window holds more than 4095 ring cycles (%0d)", window_low));
        end

        // extreme static words
        set_ring(ring_typical, 0.30, 1.0);
        for (int corner = 0; corner < 8; corner++) begin
            set_words(corner[2] ? 255 : 0, corner[1] ? 511 : -512, corner[0] ? 4095 : 0);
            calibration_case($sformatf("trim %0d, slope %0d, count27 %0d", trim, $signed(slope), count27));
        end

        // two slopes at their extremes, on both sides of count27
        for (int corner = 0; corner < 8; corner++) begin
            set_words(corner[2] ? 255 : 0, 0, corner[0] ? 4095 : 0);
            set_slopes(corner[1] ? 511 : -512, corner[1] ? -512 : 511);
            calibration_case($sformatf("trim %0d, slope %0d, slope_hot %0d, count27 %0d", trim, $signed(slope),
                                       $signed(slope_hot), count27));
        end
        for (int corner = 0; corner < 4; corner++) begin
            set_words(T0, 0, typical_count27 + (corner[0] ? 40 : -40));
            set_slopes(corner[1] ? 65 : 89, corner[1] ? 89 : 65);
            calibration_case($sformatf("slope %0d, slope_hot %0d, count27 %0d", $signed(slope), $signed(slope_hot),
                                       count27));
        end
        set_words(T0, 0, 0);
        set_slopes(-512, 511);
        aim_full(300, 0.5);
        count27 = 12'd300;
        calibration_case("slope -512, slope_hot 511, count equal to count27");
        check(window_low == 300 && window_high == 300 && code === MidCode,
              $sformatf("count %s at count27 gives code 32 (code %0d)", count_text(), code));

        // rounding near a tie: 43 counts at trim 55 and slope 73 make a step of
        // 10.49998, which must round to 10. en drops before each run so that both
        // see the same window.
        set_ring(ring_typical, 0.30, 1.0);
        set_words(55, 73, typical_count27);
        restart_clock();
        calibration_case("trim 55, slope 73, count measured");
        learned = window_low;
        set_words(55, 73, learned - 43);
        restart_clock();
        calibration_case("trim 55, slope 73, count 43 above count27");
        check(window_low <= learned && window_high >= learned && (Gates || window_low == window_high),
              $sformatf("window count repeats (%s against %0d)", count_text(), learned));

        // tracking every 64 periods, the ring moving between recalibrations
        set_words(T0, design_slope, typical_count27);
        set_ring(ring_typical, 0.30, 1.0);
        tracking_calibration("track 1, first calibration", 1);
        recalibration_case("track 1, ring steady", typical_count27, 0.5);
        recalibration_case("track 1, ring 10 counts slower", typical_count27 - 10, 0.3);
        recalibration_case("track 1, ring 10 counts slower again", typical_count27 - 10, 0.7);
        recalibration_case("track 1, ring 30 counts faster", typical_count27 + 30, 0.2);
        recalibration_case("track 1, ring 30 counts faster again", typical_count27 + 30, 0.9);
        recalibration_case("track 1, ring 60 counts slower", typical_count27 - 60, 0.4);
        recalibration_case("track 1, ring 60 counts slower again", typical_count27 - 60, 0.6);

        // the slowest ring, with its last edge just before the window closes
        recalibration_case("track 1, 200 counts, late ring edge", 200, 0.02);
        recalibration_case("track 1, 200 counts, early ring edge", 200, 0.98);
        recalibration_case("track 1, 200 counts, mid ring edge", 200, 0.5);

        // code on its clamps under the rate limit, the ring steady
        set_words(T0, 511, 0);
        set_ring(ring_typical, 0.30, 1.0);
        tracking_calibration("track 1, code at 63", 1);
        check(code === 6'd63, $sformatf("calibration sets code 63 (%0d)", code));
        recalibration_case("track 1, target 63 at code 63", 0, 0.0);
        recalibration_case("track 1, target 63 at code 63 again", 0, 0.0);
        set_slopes(40, 40);
        found = steady_count27(60, 60, 63);
        check(found >= 0, $sformatf("count27 %0d holds the target at 60 for codes 60 to 63", found));
        count27 = 12'(found);
        recalibration_case("track 1, target 60 from code 63", 0, 0.0);
        recalibration_case("track 1, target 60 from code 62", 0, 0.0);
        recalibration_case("track 1, target 60 from code 61", 0, 0.0);
        recalibration_case("track 1, target 60 at code 60", 0, 0.0);
        check(code === 6'd60, $sformatf("code 60 after four recalibrations (%0d)", code));

        set_words(T0, 511, 4095);
        tracking_calibration("track 1, code at 0", 1);
        check(code === 6'd0, $sformatf("calibration sets code 0 (%0d)", code));
        recalibration_case("track 1, target 0 at code 0", 0, 0.0);
        recalibration_case("track 1, target 0 at code 0 again", 0, 0.0);
        set_slopes(40, 40);
        found = steady_count27(2, 0, 2);
        check(found >= 0, $sformatf("count27 %0d holds the target at 2 for codes 0 to 2", found));
        count27 = 12'(found);
        recalibration_case("track 1, target 2 from code 0", 0, 0.0);
        recalibration_case("track 1, target 2 from code 1", 0, 0.0);
        recalibration_case("track 1, target 2 at code 2", 0, 0.0);
        check(code === 6'd2, $sformatf("code 2 after three recalibrations (%0d)", code));

        // two slopes while tracking, the count crossing count27
        set_words(T0, 0, typical_count27);
        set_slopes(65, 89);
        tracking_calibration("track 1, two slopes", 1);
        recalibration_case("track 1, two slopes, count below count27", typical_count27 - 25, 0.5);
        recalibration_case("track 1, two slopes, count above count27", typical_count27 + 25, 0.5);
        set_slopes(-512, 511);
        recalibration_case("track 1, slope -512, slope_hot 511, count above", typical_count27 + 4, 0.5);
        recalibration_case("track 1, slope -512, slope_hot 511, count below", typical_count27 - 4, 0.5);

        // conversion near a half, either side of it, at codes above and below 32;
        // the trim and count closest to a half are searched
        for (int index = 0; index < 4; index++) begin
            int wanted, best, best_trim, best_distance, fraction, hold27;
            bit above;
            wanted = index[1] ? 20 : 47;
            above = index[0];
            best = -1;
            best_trim = -1;
            best_distance = 1_000_000;
            for (int trim_value = 0; trim_value < 256; trim_value++) begin
                trim = 8'(trim_value);
                for (int candidate = 230; candidate <= 330; candidate++) begin
                    fraction = conversion_fraction_ppm(candidate, wanted);
                    if (above ? fraction >= 500_000 && fraction - 500_000 < best_distance
                              : fraction < 500_000 && 500_000 - fraction < best_distance) begin
                        best = candidate;
                        best_trim = trim_value;
                        best_distance = above ? fraction - 500_000 : 500_000 - fraction;
                    end
                end
            end

            set_words(best_trim, 64, 0);
            set_ring(ring_typical, 0.30, 1.0);
            count27 = 12'(count27_for(typical_count27, wanted));
            aim_full(typical_count27, 0.5);
            tracking_calibration($sformatf("track 1, calibration to code %0d", wanted), 1);
            check(code === 6'(wanted), $sformatf("calibration sets code %0d (%0d)", wanted, code));

            // a count32 off by one moves the code
            hold27 = -1;
            for (int gain = 511; gain >= 128 && hold27 < 0; gain--) begin
                set_slopes(gain, gain);
                hold27 = sensitive_count27(reference_count32(best, wanted), wanted);
            end
            check(hold27 >= 0,
                  $sformatf("count %0d converts to %0d.%06d at code %0d, slope %0d and count27 %0d hold the code", best,
                            reference_count32(best, wanted) - (above ? 1 : 0), conversion_fraction_ppm(best, wanted),
                            wanted, $signed(slope), hold27));
            count27 = 12'(hold27);
            recalibration_case($sformatf("track 1, trim %0d, code %0d, conversion %s a half by %0d ppm", trim, wanted,
                                         above ? "above" : "below", best_distance), best, 0.5);
            check(window_low == best && window_high == best,
                  $sformatf("window holds the aimed count (%s against %0d)", count_text(), best));
        end

        // en_cal in every state of a tracking recalibration, and in the cycles
        // around a tracking start
        set_words(T0, design_slope, typical_count27 - 20);
        set_ring(ring_typical, 0.30, 1.0);
        tracking_calibration("track 1, before en_cal cases", 1);
        recalibration_case("track 1, code off 32", typical_count27 - 30, 0.5);
        abort_case("en_cal in Idle, 20 edges before a tracking start", -20);
        abort_case("en_cal in Settle of a tracking recalibration", 4);
        abort_case("en_cal in Count of a tracking recalibration", 20);
        abort_case("en_cal in Read of a tracking recalibration", 42);
        abort_case("en_cal in Latch of a tracking recalibration", TrackDone);
        for (int offset = -3; offset <= 3; offset++)
            abort_case($sformatf("en_cal acting %0d edges from a tracking start", offset), offset);
        recalibration_case("track 1, after the en_cal cases", typical_count27 - 30, 0.5);

        // en_cal in every state of a full calibration while tracking is set
        for (int restart = 4; restart < DoneEdge; restart += 6) begin
            begin_case($sformatf("track 1, en_cal rises again after clk edge %0d", restart));
            done_before = done;
            wait_edge(next_start + TrackDone + 2);
            raise_en_cal(start);
            set_en_cal_after(start + 1, 1'b0);
            set_en_cal_after(start + restart, 1'b1);
            set_en_cal_after(start + restart + 1, 1'b0);
            wait_sampled(start + DoneEdge + 8);
            check_sequence(start, done_before, 1'b0);
            check_code(start);
            count_events(RingRise, start + DoneEdge + 1, start + DoneEdge + 8, found, first);
            check(found == 0, $sformatf("no calibration follows (%0d ring_en rises)", found));
            next_start = start + DoneEdge + interval;
        end

        // track changed mid-recalibration takes effect at the next interval
        recalibration_case("track 1, before track changes", typical_count27 - 30, 0.5);
        begin_case("track 1 to 2 during a recalibration");
        wait_edge(next_start + 20);
        track = 4'd2;
        wait_sampled(next_start + TrackDone + 1);
        check_recalibration(next_start, code_at[next_start - 2]);
        next_start = next_start + interval;
        interval = interval_of(2);
        recalibration_case("track 2, the interval under way keeps 64", typical_count27 - 30, 0.5);
        recalibration_case("track 2, next interval 128", typical_count27 - 30, 0.5);
        begin_case("track 2 to 1 while idle");
        wait_edge(next_start - 40);
        track = 4'd1;
        check_quiet(next_start - 100, next_start, "no start before the interval under way ends");
        interval = interval_of(1);
        recalibration_case("track 1, after 2 to 1", typical_count27 - 30, 0.5);
        recalibration_case("track 1, next interval 64", typical_count27 - 30, 0.5);

        begin_case("track 1 to 0 during a recalibration");
        wait_edge(next_start + 10);
        track = 4'd0;
        wait_sampled(next_start + TrackDone + 1);
        check_recalibration(next_start, code_at[next_start - 2]);
        next_start = next_start + interval;
        recalibration_case("track 0, the interval under way still ends in a recalibration", typical_count27 - 30, 0.5);
        begin_case("track 0, no more recalibrations");
        check_quiet(next_start - interval + 1, next_start + 6 * interval, "no tracking start with track 0");
        track = 4'd3;
        wait_edge(edges + 1);
        low_edge = edges;
        begin_case("track 0 to 3 while idle");
        check_quiet(low_edge, low_edge + interval_of(3) - 2, "no start before the first interval of 256 ends");
        next_start = low_edge + interval_of(3);
        interval = interval_of(3);
        recalibration_case("track 3, first start 256 periods after the change", typical_count27 - 30, 0.5);
        recalibration_case("track 3, interval 256", typical_count27 - 30, 0.5);
        track = 4'd6;
        interval = interval_of(6);
        recalibration_case("track 6 set, interval under way 256", typical_count27 - 30, 0.5);
        recalibration_case("track 6, interval 2048", typical_count27 - 30, 0.5);
`ifndef GATES
        begin_case("track 15, interval decode");
        track = 4'd15;
        wait_edge(next_start + 1);
        check(controller.interval == 4'd15 && controller.interval_end == 20'hfffff,
              $sformatf("track 15 counts 2^20 periods (interval %0d, last count %0d)", controller.interval,
                        controller.interval_end));
        track = 4'd0;
        wait_sampled(next_start + TrackDone + 1);
`endif
        track = 4'd0;

        // count saturation while tracking, RTL only as above
        if (!Gates) begin
            set_words(T0, design_slope, typical_count27);
            set_ring(ring_typical, 0.30, 1.0);
            tracking_calibration("track 1, before saturation", 1);
            track = 4'd0;
            recalibration_case("track 1, ring count past 4095", 5000, 0.5);
            check(window_low > CountLimit, $sformatf("window holds more than 4095 ring cycles (%0d)", window_low));
        end

        // random ring frequencies and phases against clk
        set_words(T0, design_slope, typical_count27);
        for (int trial = 0; trial < 16; trial++) begin
            set_ring(uniform(50.0e6, 75.0e6), uniform(0.0, 1.0), uniform(0.97, 1.03));
            calibration_case($sformatf("random ring %.3f MHz, phase %.3f", f_ring_hz * 1e-6, ring_phase));
        end
        // ring edges just after the clk edge that ends Read, where a decode of the
        // state would glitch as three of its bits change
        for (int trial = 0; trial < 24; trial++) begin
            real cycle, offset, phase;
            cycle = 1.0e3 / uniform(60.0, 75.0);
            offset = uniform(0.0, 2.0);
            phase = (0.5 * clock_period_ns(code) + (CloseEdge + ReadPeriods - RingOnEdge - 0.5)
                     * clock_period_ns(MidCode) + offset) / cycle - 0.5;
            set_ring(1.0e3 / cycle * 1.0e6, phase - $floor(phase), 1.0);
            calibration_case($sformatf("ring %.3f MHz, an edge %.3f ns after Read ends", f_ring_hz * 1e-6, offset));
        end
        set_ring(ring_typical, 0.30, 1.0);
        tracking_calibration("track 1, random rings", 1);
        for (int trial = 0; trial < 24; trial++) begin
            int aimed;
            aimed = typical_count27 - 70 + $unsigned($random(seed)) % 140;
            recalibration_case($sformatf("track 1, random ring for %0d counts", aimed), aimed, uniform(0.02, 0.98));
        end
        track = 4'd0;
        wait_edge(next_start + TrackDone + 2);

        // clk_slow over more than 64 periods
        begin_case("clk_slow over 70 periods");
        @(posedge clk);
        #3.7 slow_en = 1'b1;
        low_edge = edges;
        wait_sampled(low_edge + 70 * 245 + 10);
        found = 0;
        foreach (slow_rises[index]) if (slow_rises[index] > low_edge && found == 0) found = slow_rises[index];
        check(found > 0 && found - low_edge <= 3,
              $sformatf("clk_slow rises within 3 clk periods of slow_en (%0d)", found - low_edge));
        check_slow_phases(low_edge, edges, 1'b1);

        // slow_en toggled at several phases
        begin_case("slow_en toggled at several phases");
        low_edge = edges;
        foreach (slow_rises[index]) first = slow_rises[index];
        for (int toggle = 0; toggle < 12; toggle++) begin
            foreach (slow_rises[index]) first = slow_rises[index];
            wait_edge(first + slow_offsets[toggle]);
            #3.7 slow_en = 1'b0;
            wait_edge(edges + slow_lows[toggle]);
            #3.7 slow_en = 1'b1;
            wait_edge(edges + 250 + 3 * toggle);
        end
        slow_en = 1'b0;
        wait_sampled(edges + 300);
        check_slow_phases(low_edge, edges, 1'b0);
        check(clk_slow === 1'b0, $sformatf("clk_slow low with slow_en low (%b)", clk_slow));

        // clk_slow after en falls while it is high
        begin_case("en falls with clk_slow high");
        slow_en = 1'b1;
        fork
            wait (clk_slow === 1'b1);
            #(300 * 1000.0);
        join_any
        disable fork;
        check(clk_slow === 1'b1, $sformatf("clk_slow high within 300 us of slow_en (%b)", clk_slow));
        #200 en = 1'b0;
        #1 check(clk_slow === 1'b0, $sformatf("clk_slow low right after en falls (%b)", clk_slow));
        #1000 en = 1'b1;
        low_edge = edges;
        wait_sampled(low_edge + 3 * 245);
        check_slow_phases(low_edge, edges, 1'b0);
        slow_en = 1'b0;

`ifndef GATES
        $display("divider margin = %.2f ring cycles before the end of Read, worst of the tracking cases", worst_margin);
`endif
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule

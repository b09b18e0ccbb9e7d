`timescale 1ns / 1ps

module surtick_ctrl #(
    parameter int N0 = surtick_pkg::N0,
    parameter int T0 = surtick_pkg::T0,
    parameter int RhoPrime = surtick_pkg::RhoPrime
) (
    input  logic        clk,
    input  logic        ring_clk,
    input  logic        en,
    input  logic        en_cal,
    input  logic        slow_en,
    input  logic [7:0]  trim,
    input  logic [9:0]  slope,
    input  logic [9:0]  slope_hot,
    input  logic [11:0] count27,
    input  logic [3:0]  track,
    output logic        ring_en,
    output logic [5:0]  code,
    output logic        done,
    output logic        clk_slow
);

    localparam int SettlePeriods = 8;
    localparam int CountPeriods = 32;
    localparam int ReadPeriods = 3;
    localparam logic [5:0] MidCode = 6'd32;
    localparam logic [11:0] CountLimit = 12'hfff;

    // count32 = round(count (N0 + trim) / (N0 + trim + rho' (code - 32))) comes
    // from a long division of count (N0 + trim) 2^(RhoBits + 1) by the divisor
    // (N0 + trim) 2^RhoBits + RhoPrime (code - 32), one quotient bit a ring cycle;
    // the last bit rounds
    localparam int RhoBits = surtick_pkg::RhoFractionBits;
    localparam int ScaleBits = 9;
    localparam int ProductBits = 12 + ScaleBits;
    localparam int DivisorBits = ScaleBits + RhoBits;
    localparam int QuotientBits = 14;
    localparam int DividendShift = RhoBits + 1 - QuotientBits;

    localparam int SlowHigh = 122;
    localparam int SlowLow = 122;
    localparam logic [5:0] SlowStep = 6'd9;

    // the divider's widths hold for rho' below 1.0 and 64 <= N0 < 226
    if (RhoPrime < 0 || RhoPrime >= (1 << RhoBits) || DividendShift < 0)
        $error("surtick_ctrl: RhoPrime must lie in [0, 1.0)");
    if (N0 < 64 || N0 >= 226)
        $error("surtick_ctrl: N0 out of the divider's range");

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Count,
        Read,
        Latch
    } state_t;

    state_t state;
    logic [5:0] periods;
    logic tracking;
    logic window;
    logic clear;
    logic reading;
    logic [2:0] request;
    logic [1:0] busy;
    logic start;
    logic recalibrate;

    logic [3:0] interval;
    logic [19:0] elapsed;
    logic [19:0] interval_end;

    logic [1:0] window_sync;
    logic divide_start;
    logic [1:0] clear_sync;
    logic [11:0] ring_count;
    logic [ScaleBits-1:0] scale;
    logic [ProductBits-1:0] product;
    logic [5:0] code_seen;
    logic [DivisorBits-1:0] divisor;
    logic [DivisorBits-1:0] divisor_next;
    logic [DivisorBits-1:0] remainder;
    logic [DivisorBits-1:0] partial;
    logic [DivisorBits:0] doubled;
    logic [DivisorBits:0] difference;
    logic [DivisorBits-1:0] remainder_next;
    logic [ProductBits-1:0] product_next;
    logic quotient_bit;
    logic [QuotientBits-1:0] quotient;
    logic [3:0] steps;

    logic [12:0] rounded;
    logic [11:0] count32;
    logic [11:0] measured;
    logic [5:0] target;
    logic [5:0] stepped;

    logic [1:0] slow_sync;
    logic [6:0] slow_left;
    logic [5:0] slow_phase;
    logic slow_carry;
    logic [5:0] slow_phase_next;

    // en_cal synchronizer; the edge flop resets low so that en_cal already
    // high when en rises starts one calibration
    always_ff @(posedge clk or negedge en)
        if (!en)
            request <= 3'b000;
        else
            request <= {request[1:0], en_cal};

    // an edge reaches start two periods after it is sampled, so it is dropped
    // if a full calibration was running then; a tracking one does not count,
    // because en_cal aborts it
    always_ff @(posedge clk or negedge en)
        if (!en)
            busy <= 2'b00;
        else
            busy <= {busy[0], state != Idle && !tracking};

    assign start = request[1] && !request[2] && !busy[0] && !busy[1];

    // tracking interval, 2^(track + 5) periods from one start to the next;
    // track is taken at the start of each interval
    assign interval_end = 20'((21'd1 << (5'(interval) + 5'd5)) - 1'b1);
    assign recalibrate = done && interval != 0 && elapsed == interval_end;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            interval <= '0;
            elapsed <= '0;
        end else if (!done || interval == 0 || recalibrate) begin
            interval <= track;
            elapsed <= '0;
        end else
            elapsed <= elapsed + 1'b1;

    // sequencer; window and clear are flops of their own, because a decode of
    // the state glitches when several of its bits change and a ring edge can
    // catch the glitch
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            state <= Idle;
            periods <= '0;
            tracking <= 1'b0;
            window <= 1'b0;
            clear <= 1'b0;
            reading <= 1'b0;
            code <= MidCode;
            done <= 1'b0;
            ring_en <= 1'b0;
        end else if (start) begin
            state <= Settle;
            periods <= 6'(SettlePeriods - 1);
            tracking <= 1'b0;
            window <= 1'b0;
            clear <= 1'b1;
            reading <= 1'b0;
            code <= MidCode;
            done <= 1'b0;
            ring_en <= 1'b1;
        end else
            case (state)
                Idle:
                    if (recalibrate) begin
                        state <= Settle;
                        periods <= 6'(SettlePeriods - 1);
                        tracking <= 1'b1;
                        clear <= 1'b1;
                        ring_en <= 1'b1;
                    end
                Settle:
                    if (periods == 0) begin
                        state <= Count;
                        periods <= 6'(CountPeriods - 1);
                        clear <= 1'b0;
                        window <= 1'b1;
                    end else
                        periods <= periods - 1'b1;
                Count:
                    if (periods == 0) begin
                        state <= Read;
                        periods <= 6'(ReadPeriods - 1);
                        window <= 1'b0;
                        reading <= 1'b1;
                    end else
                        periods <= periods - 1'b1;
                Read:
                    if (periods == 0)
                        state <= Latch;
                    else
                        periods <= periods - 1'b1;
                Latch: begin
                    state <= Idle;
                    tracking <= 1'b0;
                    reading <= 1'b0;
                    code <= tracking ? stepped : target;
                    done <= 1'b1;
                    ring_en <= 1'b0;
                end
                default:
                    state <= Idle;
            endcase

    // divider operands; the code holds through a tracking recalibration, so
    // the ring domain samples it straight from its flops
    assign scale = ScaleBits'(N0) + ScaleBits'(trim);
    assign divisor_next = DivisorBits'(int'(scale) * (1 << RhoBits) + RhoPrime * (int'(code_seen) - 32));

    // one restoring step
    assign partial = divide_start ? DivisorBits'({product, DividendShift'(0)}) : remainder;

    assign doubled = {partial, 1'b0};

    // the step and the accumulation run at the ring's rate, so both use a
    // prefix adder; the flow's ripple full adders missed the 6.67 ns period
    surtick_adder #(
        .Width(DivisorBits + 1)
    ) subtract (
        .a(doubled),
        .b(~{1'b0, divisor}),
        .carry_in(1'b1),
        .sum(difference),
        .carry_out(quotient_bit)
    );

    assign remainder_next = quotient_bit ? difference[DivisorBits-1:0] : doubled[DivisorBits-1:0];

    surtick_adder #(
        .Width(ProductBits)
    ) accumulate (
        .a(product),
        .b(ProductBits'(scale)),
        .carry_in(1'b0),
        .sum(product_next),
        .carry_out()
    );

    // ring domain: window and clear cross through two flops, the count and
    // its product with N0 + trim build up while the window is open, and the
    // division runs once it has closed; the clk domain reads the results in
    // Latch, after the three read periods
    always_ff @(posedge ring_clk or negedge en)
        if (!en) begin
            window_sync <= '0;
            divide_start <= 1'b0;
            clear_sync <= '0;
            ring_count <= '0;
            product <= '0;
            code_seen <= '0;
            divisor <= '0;
            remainder <= '0;
            quotient <= '0;
            steps <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            divide_start <= window_sync[1] && !window_sync[0];
            clear_sync <= {clear_sync[0], clear};
            code_seen <= code;
            divisor <= divisor_next;

            if (clear_sync[1]) begin
                ring_count <= '0;
                product <= '0;
            end else if (window_sync[1] && ring_count != CountLimit) begin
                ring_count <= ring_count + 1'b1;
                product <= product_next;
            end

            if (divide_start) begin
                remainder <= remainder_next;
                quotient <= QuotientBits'(quotient_bit);
                steps <= 4'(QuotientBits - 1);
            end else if (steps != 0) begin
                remainder <= remainder_next;
                quotient <= {quotient[QuotientBits-2:0], quotient_bit};
                steps <= steps - 1'b1;
            end
        end

    // count at code 32, rounded half up, saturated like the counter
    assign rounded = 13'((15'(quotient) + 15'd1) >> 1);
    assign count32 = rounded > 13'(CountLimit) ? CountLimit : rounded[11:0];
    // the arithmetic sees the count only once the window has closed, so that it
    // does not toggle at the ring's rate while counting
    assign measured = !reading ? 12'd0 : tracking ? count32 : ring_count;

    surtick_code #(
        .N0(N0),
        .T0(T0)
    ) arithmetic (
        .count(measured),
        .count27(count27),
        .slope(slope),
        .slope_hot(slope_hot),
        .trim(trim),
        .code(target)
    );

    // a tracking recalibration moves the code one step toward its target
    assign stepped = target > code ? code + 1'b1 : target < code ? code - 1'b1 : code;

    // clk_slow: 122 periods high, then 122 low or 123 on the accumulator's
    // carry; slow_en is sampled only at the end of a low phase, so that every
    // phase runs its full length
    assign {slow_carry, slow_phase_next} = slow_phase + SlowStep;

    always_ff @(posedge clk or negedge en)
        if (!en) begin
            slow_sync <= 2'b00;
            slow_left <= '0;
            slow_phase <= '0;
            clk_slow <= 1'b0;
        end else begin
            slow_sync <= {slow_sync[0], slow_en};
            if (slow_left != 0)
                slow_left <= slow_left - 1'b1;
            else if (clk_slow) begin
                clk_slow <= 1'b0;
                slow_phase <= slow_phase_next;
                slow_left <= 7'(SlowLow - 1) + 7'(slow_carry);
            end else if (slow_sync[1]) begin
                clk_slow <= 1'b1;
                slow_left <= 7'(SlowHigh - 1);
            end
        end

endmodule

// Kogge-Stone adder; the span signals are kept so that synthesis does not fold
// them back into a ripple chain
module surtick_adder #(
    parameter int Width = 8
) (
    input  logic [Width-1:0] a,
    input  logic [Width-1:0] b,
    input  logic             carry_in,
    output logic [Width-1:0] sum,
    output logic             carry_out
);

    localparam int Levels = $clog2(Width);

    (* keep *) logic [Width-1:0] spans_generate [Levels + 1];
    (* keep *) logic [Width-1:0] spans_propagate [Levels + 1];
    logic [Width:0] carry;

    assign spans_generate[0] = a & b;
    assign spans_propagate[0] = a ^ b;

    for (genvar level = 0; level < Levels; level++) begin : prefix
        for (genvar index = 0; index < Width; index++) begin : bits
            if (index >= (1 << level)) begin : combine
                assign spans_generate[level + 1][index] = spans_generate[level][index]
                    | (spans_propagate[level][index] & spans_generate[level][index - (1 << level)]);
                assign spans_propagate[level + 1][index] = spans_propagate[level][index]
                    & spans_propagate[level][index - (1 << level)];
            end else begin : pass
                assign spans_generate[level + 1][index] = spans_generate[level][index];
                assign spans_propagate[level + 1][index] = spans_propagate[level][index];
            end
        end
    end

    assign carry[0] = carry_in;
    for (genvar index = 0; index < Width; index++) begin : carries
        assign carry[index + 1] = spans_generate[Levels][index] | (spans_propagate[Levels][index] & carry_in);
    end

    assign sum = spans_propagate[0] ^ carry[Width-1:0];
    assign carry_out = carry[Width];

endmodule

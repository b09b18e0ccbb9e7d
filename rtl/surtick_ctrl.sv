`timescale 1ns / 1ps

module surtick_ctrl #(
    parameter int N0 = surtick_pkg::N0,
    parameter int T0 = surtick_pkg::T0
) (
    input  logic        clk,
    input  logic        ring_clk,
    input  logic        en,
    input  logic        en_cal,
    input  logic [7:0]  trim,
    input  logic [9:0]  slope,
    input  logic [11:0] count27,
    output logic        ring_en,
    output logic [5:0]  code,
    output logic        done
);

    localparam int SettlePeriods = 8;
    localparam int CountPeriods = 32;
    localparam int ReadPeriods = 3;
    localparam logic [5:0] MidCode = 6'd32;

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Count,
        Read,
        Latch
    } state_t;

    state_t state;
    logic [5:0] periods;
    logic [2:0] request;
    logic [1:0] busy;
    logic start;

    logic [1:0] window_sync;
    logic [1:0] clear_sync;
    logic [11:0] ring_count;
    logic [5:0] next_code;

    // en_cal synchronizer; the edge flop resets low so that en_cal already
    // high when en rises starts one calibration
    always_ff @(posedge clk or negedge en)
        if (!en)
            request <= 3'b000;
        else
            request <= {request[1:0], en_cal};

    // an edge reaches start two periods after it is sampled, so it is dropped
    // if the sequencer was busy then; edges during a calibration are ignored
    always_ff @(posedge clk or negedge en)
        if (!en)
            busy <= 2'b00;
        else
            busy <= {busy[0], state != Idle};

    assign start = request[1] && !request[2] && !busy[0] && !busy[1];

    // sequencer
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            state <= Idle;
            periods <= '0;
            code <= MidCode;
            done <= 1'b0;
            ring_en <= 1'b0;
        end else begin
            case (state)
                Idle:
                    if (start) begin
                        state <= Settle;
                        periods <= 6'(SettlePeriods - 1);
                        code <= MidCode;
                        done <= 1'b0;
                        ring_en <= 1'b1;
                    end
                Settle:
                    if (periods == 0) begin
                        state <= Count;
                        periods <= 6'(CountPeriods - 1);
                    end else
                        periods <= periods - 1'b1;
                Count:
                    if (periods == 0) begin
                        state <= Read;
                        periods <= 6'(ReadPeriods - 1);
                    end else
                        periods <= periods - 1'b1;
                Read:
                    if (periods == 0)
                        state <= Latch;
                    else
                        periods <= periods - 1'b1;
                Latch: begin
                    state <= Idle;
                    code <= next_code;
                    done <= 1'b1;
                    ring_en <= 1'b0;
                end
                default:
                    state <= Idle;
            endcase
        end

    // ring counter; window and clear cross into the ring domain through two
    // flops, and the count is read in the clk domain only after Read
    always_ff @(posedge ring_clk or negedge en)
        if (!en) begin
            window_sync <= '0;
            clear_sync <= '0;
            ring_count <= '0;
        end else begin
            window_sync <= {window_sync[0], state == Count};
            clear_sync <= {clear_sync[0], state == Settle};
            if (clear_sync[1])
                ring_count <= '0;
            else if (window_sync[1] && ring_count != 12'hfff)
                ring_count <= ring_count + 1'b1;
        end

    surtick_code #(
        .N0(N0),
        .T0(T0)
    ) arithmetic (
        .count(ring_count),
        .count27(count27),
        .slope(slope),
        .trim(trim),
        .code(next_code)
    );

endmodule

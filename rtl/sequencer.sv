// norphase power sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       power_ok,
    input  logic [5:0] target,
    output logic       bias_en,
    output logic       drv_en,
    output logic [5:0] code,
    output logic       ready
);

    localparam int BIAS_WAIT = 20;
    localparam logic [5:0] CODE_MIN = 6'd45;
    localparam logic [5:0] CODE_MAX = 6'd60;
    // The last codes of a rising ramp take four cycles each, so the output lags REF less when the ramp stops.
    localparam logic [5:0] SLOW_CODES = 6'd10;

    typedef enum logic [1:0] {OFF, WAIT, ACTIVE} state_t;

    state_t     state, state_next;
    logic [4:0] wait_count;
    logic [1:0] step_count;
    logic [1:0] step_last;
    logic [5:0] goal;
    logic [5:0] target_held;
    logic       supply_lost;
    logic [1:0] lost_sync;
    logic [1:0] ok_sync;
    logic       lost;
    logic       bias_done;

    // hold the target to the programmable range
    always_comb begin
        if (target < CODE_MIN)
            target_held = CODE_MIN;
        else if (target > CODE_MAX)
            target_held = CODE_MAX;
        else
            target_held = target;
    end

    // catch every power_ok low at once
    // A dip shorter than a clock period can slip between two samples of a synchroniser, so power_ok
    // clears drv_en and sets this flag asynchronously. The flag clears only once the code is back at 0.
    wire fault_rst_n = rst_n & power_ok;

    always_ff @(posedge clk or negedge fault_rst_n) begin
        if (!fault_rst_n)
            supply_lost <= 1'b1;
        else if (lost && state != ACTIVE && code == 6'd0)
            supply_lost <= 1'b0;
    end

    // synchronise the fault flag and power_ok
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_sync <= 2'b11;
            ok_sync   <= 2'b00;
        end else begin
            lost_sync <= {lost_sync[0], supply_lost};
            ok_sync   <= {ok_sync[0], power_ok};
        end
    end

    assign lost      = lost_sync[1];
    assign goal      = en ? target_held : 6'd0;
    assign bias_done = wait_count == 5'(BIAS_WAIT - 1);

    // pick the next state
    always_comb begin
        state_next = state;
        case (state)
            OFF:     if (en) state_next = WAIT;
            WAIT:    if (!en) state_next = OFF;
                     else if (bias_done && ok_sync[1] && !lost) state_next = ACTIVE;
            ACTIVE:  if (lost) state_next = WAIT;
                     else if (!en && code == 6'd0) state_next = OFF;
            default: state_next = OFF;
        endcase
    end

    // count the cycles of each code step
    assign step_last = (code < goal && goal - code <= SLOW_CODES) ? 2'd3 : 2'd1;

    // step the state, the bias wait and the code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            wait_count <= '0;
            step_count <= '0;
            code       <= '0;
            bias_en    <= 1'b0;
        end else begin
            state   <= state_next;
            bias_en <= state_next != OFF;

            if (state == OFF)
                wait_count <= '0;
            else if (!bias_done)
                wait_count <= wait_count + 5'd1;

            if (state_next != ACTIVE || state != ACTIVE || code == goal) begin
                step_count <= '0;
                if (state_next != ACTIVE)
                    code <= '0;
            end else if (step_count >= step_last) begin
                step_count <= '0;
                code       <= code < goal ? code + 6'd1 : code - 6'd1;
            end else begin
                step_count <= step_count + 2'd1;
            end
        end
    end

    // drive the switches only while active and the supply holds
    always_ff @(posedge clk or negedge fault_rst_n) begin
        if (!fault_rst_n)
            drv_en <= 1'b0;
        else
            drv_en <= state_next == ACTIVE && !supply_lost && !lost;
    end

    assign ready = state == ACTIVE && drv_en && en && code == target_held;

endmodule

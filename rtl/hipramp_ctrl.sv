// hipramp controller

`timescale 1ns / 1ps

module hipramp_ctrl #(
    parameter int HOLD_CLOCKS = 80,
    parameter int SAMPLE_CLOCKS = 24,
    parameter int RAMP_CLOCKS = 13
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       pd_a,
    output logic       ramp_rst,
    output logic       phi_top,
    output logic       phi_in,
    output logic       phi_ramp,
    output logic       clr,
    output logic       valid,
    output logic [7:0] code
);

    typedef enum logic [2:0] {
        SLEEP,
        SAMPLE,
        TOP_OPEN,
        INPUT_OPEN,
        RAMP_ON,
        SETTLE,
        COUNT,
        WRAP
    } state_t;

    // Keep the binary encoding, so that the gate netlist holds the sequencer
    // in three named flip-flops that a bench can read and force.
    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;
    logic [1:0] pd_sync;
    logic [7:0] count;
    logic [7:0] wait_count;
    logic tripped;
    logic capture;

    // Switch phases of a state, as {ramp_rst, phi_top, phi_in, phi_ramp, clr}
    function automatic logic [4:0] phase(input state_t s);
        case (s)
            TOP_OPEN:   return 5'b10101;
            INPUT_OPEN: return 5'b10001;
            RAMP_ON:    return 5'b10011;
            SETTLE:     return 5'b10010;
            COUNT:      return 5'b00010;
            default:    return 5'b11101;
        endcase
    endfunction

    // power-down synchroniser
    // Raising pd (or rst_n low) presets both stages at once, so the analog
    // powers down even when the clock stops together with pd.  The release
    // is synchronous and takes two clock edges.
    wire sleep_request = pd | ~rst_n;

    always_ff @(posedge clk or posedge sleep_request) begin
        if (sleep_request) begin
            pd_sync <= 2'b11;
        end else begin
            pd_sync <= {pd_sync[0], 1'b0};
        end
    end

    assign pd_a = pd_sync[1];

    // next state
    // A repeated frame always runs the whole count, so every sample starts
    // 297 clocks after the one before, whatever the code.
    // The integrator stays in reset for RAMP_CLOCKS after the ramp gate
    // closes, because the gate's charge moves vg by up to 60 mV, the op-amp
    // pair's tail carries the step onto vrs, and the vrs divider restores it
    // within 0.1 LSB only after about 250 ns.
    always_comb begin
        next_state = state;
        case (state)
            SLEEP:      if (!pd_a) next_state = SAMPLE;
            SAMPLE:     if (wait_count == 0) next_state = TOP_OPEN;
            TOP_OPEN:   next_state = INPUT_OPEN;
            INPUT_OPEN: next_state = RAMP_ON;
            RAMP_ON:    if (wait_count == 0) next_state = SETTLE;
            SETTLE:     next_state = COUNT;
            COUNT:      if (count == 8'd255) next_state = WRAP;
            WRAP:       next_state = SAMPLE;
            default:    next_state = SLEEP;
        endcase
    end

    // first trip of the count, or its end without one
    assign capture = state == COUNT && !tripped && (cmp || count == 8'd255);

    // sequencer
    // The switch controls are registered from the next state, so each
    // leaves a flip-flop and cannot glitch between states.
    always_ff @(posedge clk or posedge sleep_request) begin
        if (sleep_request) begin
            state <= SLEEP;
            {ramp_rst, phi_top, phi_in, phi_ramp, clr} <= phase(SLEEP);
            wait_count <= '0;
            count <= '0;
            tripped <= 1'b0;
            valid <= 1'b0;
        end else begin
            state <= next_state;
            {ramp_rst, phi_top, phi_in, phi_ramp, clr} <= phase(next_state);
            valid <= capture;
            if (capture) begin
                tripped <= 1'b1;
            end
            case (state)
                SLEEP:   wait_count <= 8'(HOLD_CLOCKS - 1);
                SAMPLE:  wait_count <= wait_count - 1'b1;
                INPUT_OPEN: wait_count <= 8'(RAMP_CLOCKS - 1);
                RAMP_ON: wait_count <= wait_count - 1'b1;
                SETTLE: begin
                    count <= '0;
                    tripped <= 1'b0;
                end
                COUNT:   count <= count + 1'b1;
                WRAP:    wait_count <= 8'(SAMPLE_CLOCKS - 1);
                default: ;
            endcase
        end
    end

    // code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else if (capture) begin
            code <= count;
        end
    end

endmodule

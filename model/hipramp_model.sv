// hipramp analog top, real-number model

`timescale 1ns / 1ps

module hipramp_model #(
    // ramp core
    parameter real VRS = 0.224,             // ramp level in reset (V)
    parameter real COUNT_MV = 2.56,         // ramp rise in one clock at TRIM_REF (mV)
    parameter int  TRIM_REF = 20,           // trim code at which COUNT_MV holds
    parameter real START_DELAY_NS = 3.0,    // release to the start of the linear ramp
    parameter real BOW_MV = 0.0,            // ramp above its chord at mid-count (mV)
    parameter real RAMP_TOP = 0.93,         // level at which the ramp stops (V)
    // sampler
    parameter real GAIN = 0.9,              // Cs / (Cs + Cp) from the bottom plate to the top plate
    parameter real PEDESTAL_MV = 0.0,       // top-plate step when the top switch opens (mV)
    // comparator
    parameter real THRESHOLD_MV = 0.0,      // top plate above vref at which the latch trips (mV)
    parameter real LAG_NS = 0.0,            // preamp lag behind a ramping top plate
    parameter real DELAY_NS = 3.0,          // clock edge to the output latch set
    parameter real NOISE_UV = 0.0,          // input-referred noise, rms (uV)
    parameter int  SEED = 1,
    // controller output cells
    parameter real CONTROL_DELAY_NS = 1.1,  // clock edge to a switch control at the block
    parameter real CLOCK_NS = 20.0,
    parameter int  COUNTS = 256
) (
    input  logic       pd,
    input  logic       rst,
    input  logic       phi_top,
    input  logic       phi_in,
    input  logic       phi_ramp,
    input  logic       clr,
    input  logic       clk,
    input  logic [5:0] trim,
    input  real        vin,
    input  real        vref,
    output logic       cmp
);

    logic latched;          // output latch, held clear by clr and pd
    assign cmp = latched && !clr && !pd;

    localparam real COUNT_NS = COUNTS * CLOCK_NS;
    localparam real BOW = BOW_MV * 1.0e-3;

    real release_time;      // reset release as the ramp core sees it
    logic ramp_running;

    real held_bottom;       // bottom plate when the top switch opened
    real top_offset;        // top-plate pedestal of this sample
    logic top_held;

    real previous_excess;   // top plate above the threshold, noise-free, at the last clock
    real previous_time;
    real count_start;       // clock edge that released the reset
    real trip_level;        // noise-free trip instant in clocks from count_start
    logic trip_found;
    int noise_seed;

    initial begin
        noise_seed = SEED;
        ramp_running = 1'b0;
        top_held = 1'b0;
        trip_found = 1'b0;
        trip_level = -1.0;
        latched = 1'b0;
    end

    // Ramp slope (V/ns), which scales with the ramp current (16 + trim) units
    function automatic real slope();
        return COUNT_MV * 1.0e-3 * (16.0 + trim) / (16.0 + TRIM_REF) / CLOCK_NS;
    endfunction

    // Ramp at time t
    // The ramp leaves vrs a start delay after the release, along its chord
    // plus a parabolic bow, and stops at the top of its range.
    function automatic real ramp_at(input real t);
        real tau;
        real level;
        if (!ramp_running) return VRS;
        tau = t - release_time - START_DELAY_NS;
        if (tau <= 0.0) return VRS;
        level = VRS + slope() * tau + 4.0 * BOW * tau * (COUNT_NS - tau) / (COUNT_NS * COUNT_NS);
        return level < RAMP_TOP ? level : RAMP_TOP;
    endfunction

    // Bottom plate at time t
    function automatic real bottom_at(input real t);
        if (phi_in) return vin;
        if (phi_ramp) return ramp_at(t);
        return held_bottom;
    endfunction

    // Top plate at time t
    // Charge on the floating top plate is conserved, so the top plate
    // follows the bottom plate by the capacitive divider.
    function automatic real top_at(input real t);
        if (!top_held) return vref;
        return vref + top_offset + GAIN * (bottom_at(t) - held_bottom);
    endfunction

    // ramp reset
    always @(rst or pd) begin
        if (rst || pd) begin
            ramp_running = 1'b0;
        end else begin
            release_time = $realtime + CONTROL_DELAY_NS;
            count_start = $realtime;
            ramp_running = 1'b1;
        end
    end

    // bottom-plate sample
    always @(phi_top or pd) begin
        if (phi_top || pd) begin
            top_held = 1'b0;
        end else begin
            held_bottom = bottom_at($realtime);
            top_offset = PEDESTAL_MV * 1.0e-3;
            top_held = 1'b1;
        end
    end

    // Set the output latch after the decision delay
    // The clear is level-sensitive, so a decision that lands while clr or
    // pd is high is lost, as in the SR latch.
    task automatic set_latch();
        fork
            begin
                #(DELAY_NS);
                if (!clr && !pd) latched = 1'b1;
            end
        join_none
    endtask

    // comparator
    // Each rising clock edge latches the preamp output, which lags the top
    // plate. The output latch holds a trip until the clear.
    always @(posedge clk) begin
        real excess;
        real noise;
        // Skip the rest of a count once the latch holds a trip and its
        // noise-free level is known, because no later decision is read.
        if (!pd && !clr && !(latched && trip_found)) begin
            excess = top_at($realtime - LAG_NS) - vref - THRESHOLD_MV * 1.0e-3;
            noise = NOISE_UV > 0.0 ? $dist_normal(noise_seed, 0, $rtoi(NOISE_UV * 1000.0)) * 1.0e-9 : 0.0;
            if (!latched && excess + noise > 0.0) begin
                set_latch();
            end

            // noise-free trip level
            if (ramp_running && !trip_found && excess > 0.0) begin
                trip_found = 1'b1;
                if ($realtime > count_start + 0.5 * CLOCK_NS && previous_excess < 0.0) begin
                    trip_level = (previous_time + (-previous_excess) / (excess - previous_excess)
                                  * ($realtime - previous_time) - count_start) / CLOCK_NS;
                end else begin
                    trip_level = 0.0;
                end
            end
            previous_excess = excess;
            previous_time = $realtime;
        end
    end

    // clear
    always @(clr or pd) begin
        if (clr || pd) begin
            latched = 1'b0;
            trip_found = 1'b0;
            trip_level = -1.0;
            previous_excess = -1.0;
            previous_time = $realtime;
        end
    end

endmodule

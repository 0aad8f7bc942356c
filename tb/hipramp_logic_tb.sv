// hipramp controller logic testbench

`timescale 1ns / 1ps

module hipramp_logic_tb;

    localparam real VRS = 0.224;
    localparam real COUNT_V = 2.56e-3;
    localparam real RAMP_DELAY_CLOCKS = 4.1 / 20.0;
    localparam int  FRAME_CLOCKS = 297;
    localparam int  FIRST_VALID_CLOCKS = 100;
    localparam int  VALID_AFTER_SAMPLE = 17;
    localparam real TIME_LIMIT_NS = 2.0e6;

    logic clk = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n;
    logic pd;
    wire  cmp;
    logic pd_a, ramp_rst, phi_top, phi_in, phi_ramp, clr, valid;
    logic [7:0] code;
    real vin = 0.5;
    real vref = 0.7;

    hipramp_ctrl controller (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .pd_a(pd_a), .ramp_rst(ramp_rst), .phi_top(phi_top), .phi_in(phi_in),
        .phi_ramp(phi_ramp), .clr(clr), .valid(valid), .code(code)
    );

    hipramp_model #(
        .NOISE_UV(0.0)
    ) analog (
        .pd(pd_a), .rst(ramp_rst), .phi_top(phi_top), .phi_in(phi_in), .phi_ramp(phi_ramp),
        .clr(clr), .clk(clk), .trim(6'd20), .vin(vin), .vref(vref), .cmp(cmp)
    );

    // 50 MHz clock with a stop control
    // Rising edges stay at 10 ns + k 20 ns, and a stopped clock rests low.
    initial begin
        #10;
        forever begin
            if (clock_run) clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    int failures = 0;
    int unknown_outputs = 0;
    logic watching = 1'b0;

    int edges = 0;
    int valid_clocks = 0;
    int samples = 0;
    int sample_edge = 0;
    int latency = 0;

    // clock edges and strobes
    always @(posedge clk) edges++;

    always @(negedge clk) begin
        if (valid === 1'b1) valid_clocks++;
    end

    // Record each sampling instant, the fall of phi_top
    always @(negedge phi_top) begin
        sample_edge = edges;
        samples++;
    end

    // unknown outputs
    function automatic int unknown_bits();
        logic [14:0] outputs;
        int bits;
        outputs = {pd_a, ramp_rst, phi_top, phi_in, phi_ramp, clr, valid, code};
        bits = 0;
        for (int i = 0; i < 15; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
        end
        return bits;
    endfunction

    // Count unknown bits just after every clock edge once reset is asserted
    always @(clk) begin
        if (watching) begin
            #1;
            if (unknown_bits() > 0) begin
                unknown_outputs += unknown_bits();
                $display("FAIL %0d unknown output bits at %0t ps: %b", unknown_bits(), $time,
                         {pd_a, ramp_rst, phi_top, phi_in, phi_ramp, clr, valid, code});
            end
        end
    end

    // checks
    task automatic check(input bit condition, input string what);
        if (condition) begin
            $display("ok   %s", what);
        end else begin
            failures++;
            $display("FAIL %s (at %0t ps)", what, $time);
        end
    endtask

    // Read the code the model expects for the current count
    // A count without a trip is told by trip_found.
    function automatic int expected_code();
        real level;
        if (!analog.trip_found) return 255;
        level = analog.trip_level;
        if (level <= 0.0) return 0;
        if (level >= 255.0) return 255;
        return $rtoi($ceil(level));
    endfunction

    // Aim the input at a trip halfway through a count
    function automatic real input_for_code(input int target);
        return VRS + COUNT_V * (target - 0.5 - RAMP_DELAY_CLOCKS);
    endfunction

    // Return true when every switch control is in its sleep phase
    function automatic bit asleep();
        return pd_a === 1'b1 && ramp_rst === 1'b1 && phi_top === 1'b1 && phi_in === 1'b1
            && phi_ramp === 1'b0 && clr === 1'b1 && valid === 1'b0;
    endfunction

    // Wait up to limit clock edges for valid, sampling just after each edge
    task automatic wait_valid(input int limit, output bit seen);
        int clocks;
        clocks = 0;
        while (valid !== 1'b1 && clocks < limit) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        seen = valid === 1'b1;
    endtask

    // Wait up to limit clock edges for the next sampling instant
    task automatic wait_sample(input int limit, output bit seen);
        int clocks;
        int start;
        start = samples;
        clocks = 0;
        while (samples == start && clocks < limit) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        seen = samples != start;
    endtask

    // Wait up to limit clock edges for the count to start
    task automatic wait_count_start(input int limit, output bit seen);
        int clocks;
        clocks = 0;
        while (ramp_rst !== 1'b0 && clocks < limit) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        seen = ramp_rst === 1'b0;
    endtask

    // Check the code just strobed against the model and return it
    task automatic check_code(input string what, output int expected);
        expected = expected_code();
        if (analog.trip_found) begin
            check(code === 8'(expected), $sformatf("%s: code %0d, model %0d (trip level %.3f)",
                                                   what, code, expected, analog.trip_level));
        end else begin
            check(code === 8'(expected), $sformatf("%s: code %0d, model %0d (no trip in the count)",
                                                   what, code, expected));
        end
    endtask

    // Release pd and check the first code and its latency
    task automatic first_conversion(input real volts, input string what, output int expected);
        int start;
        bit seen;
        vin = volts;
        @(negedge clk);
        valid_clocks = 0;
        pd = 1'b0;
        start = edges;
        wait_valid(400, seen);
        latency = edges - start;
        check(seen, $sformatf("%s: valid after pd release", what));
        if (!seen) begin
            expected = -1;
            return;
        end
        check_code(what, expected);
        check(edges - start == FIRST_VALID_CLOCKS + expected,
              $sformatf("%s: first valid %0d clocks after pd release, %0d + %0d expected",
                        what, edges - start, FIRST_VALID_CLOCKS, expected));
    endtask

    // Run out the frame and check one valid strobe and a held code
    task automatic finish_frame(input string what, input int captured);
        int clocks;
        clocks = 0;
        while (clr !== 1'b1 && clocks < 300) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        @(negedge clk);
        #1;
        check(clr === 1'b1, $sformatf("%s: the count wraps", what));
        check(valid_clocks == 1, $sformatf("%s: valid high for %0d clocks, 1 expected", what, valid_clocks));
        check(code === 8'(captured), $sformatf("%s: code held at %0d to the end of the count (%0d)",
                                               what, captured, code));
    endtask

    // Hold the comparator output high from the sample phase to the clear
    // Force the net at the output port, not the latch variable inside the
    // model: a released variable keeps its forced 1, because the model
    // clears its latch on a change of clr or pd, not on the level.
    task automatic stale_decision(input string what, output int expected);
        bit seen;
        force cmp = 1'b1;
        @(posedge phi_ramp);
        check(clr === 1'b1 && cmp === 1'b1, $sformatf("%s: comparator output high as the ramp switch closes", what));
        @(negedge clr);
        release cmp;
        #0.1;
        check(cmp === 1'b0, $sformatf("%s: comparator output low once released", what));
        wait_valid(400, seen);
        check(seen, $sformatf("%s: valid", what));
        if (!seen) begin
            expected = -1;
            return;
        end
        check_code(what, expected);
        check(code !== 8'd0, $sformatf("%s: code is not 0 (%0d)", what, code));
    endtask

    // Raise pd between conversions and let it settle
    task automatic sleep(input int clocks);
        @(negedge clk);
        pd = 1'b1;
        repeat (clocks) @(negedge clk);
    endtask

    int expected;
    int previous;
    int frame_start;
    int start;
    int bad_clocks;
    bit seen;
    int frame_codes[6] = '{20, 230, 100, 255, 0, 37};

    initial begin
        // reset with every input unknown
        #2;
        rst_n = 1'b0;
        watching = 1'b1;
        #0.5;
        check(unknown_bits() == 0 && edges == 0, "rst_n low: every output known before any clock");
        check(asleep() && code === 8'd0, "rst_n low: analog powered down, switches in sleep phase, code 0");
        pd = 1'b1;
        repeat (3) @(negedge clk);
        check(unknown_bits() == 0 && asleep(), "reset held through 3 clocks with pd high");
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check(unknown_bits() == 0 && asleep(), "reset released with pd high: analog stays down");
        check(valid_clocks == 0, "no valid while pd is high");

        // first conversion
        first_conversion(input_for_code(100), "first conversion", expected);
        finish_frame("first conversion", expected);
        sleep(4);

        // code 0 and code 255
        first_conversion(0.1, "input below the ramp start", expected);
        check(expected == 0, $sformatf("input below the ramp start: model expects code 0 (%0d)", expected));
        finish_frame("input below the ramp start", expected);
        sleep(4);
        first_conversion(1.0, "input above the ramp top", expected);
        check(expected == 255, $sformatf("input above the ramp top: model expects code 255 (%0d)", expected));
        check(latency * 20.0 <= 8000.0, $sformatf("input above the ramp top: first code after %.2f us, within 8 us",
                                                  latency * 0.02));
        finish_frame("input above the ramp top", expected);
        sleep(4);

        // fixed frame
        // Each input is set just after the valid of the frame before, while the
        // bottom plate follows the ramp, so consecutive frames trip far apart.
        first_conversion(input_for_code(frame_codes[0]), "frame 1", previous);
        frame_start = sample_edge;
        for (int k = 1; k < 6; k++) begin
            vin = input_for_code(frame_codes[k]);
            wait_sample(400, seen);
            check(seen, $sformatf("frame %0d: sampling instant", k + 1));
            check(valid_clocks == 1, $sformatf("frame %0d: valid high for %0d clocks, 1 expected",
                                               k, valid_clocks));
            check(code === 8'(previous), $sformatf("frame %0d: code held at %0d to the next sample (%0d)",
                                                   k, previous, code));
            check(sample_edge - frame_start == FRAME_CLOCKS,
                  $sformatf("frame %0d: sample %0d clocks after the one before, %0d expected",
                            k + 1, sample_edge - frame_start, FRAME_CLOCKS));
            frame_start = sample_edge;
            valid_clocks = 0;
            wait_valid(400, seen);
            check(seen, $sformatf("frame %0d: valid", k + 1));
            check_code($sformatf("frame %0d", k + 1), expected);
            check(edges - frame_start == VALID_AFTER_SAMPLE + expected,
                  $sformatf("frame %0d: valid %0d clocks after the sample, %0d + %0d expected",
                            k + 1, edges - frame_start, VALID_AFTER_SAMPLE, expected));
            check(expected - previous >= 30 || previous - expected >= 30,
                  $sformatf("frame %0d: trip count %0d far from the frame before (%0d)",
                            k + 1, expected, previous));
            previous = expected;
        end
        finish_frame("frame 6", previous);
        sleep(4);

        // stale decision in the first conversion
        vin = input_for_code(45);
        @(negedge clk);
        valid_clocks = 0;
        pd = 1'b0;
        start = edges;
        repeat (10) @(posedge clk);
        #2;
        stale_decision("stale decision in the first conversion", expected);
        check(edges - start == FIRST_VALID_CLOCKS + expected,
              $sformatf("stale decision in the first conversion: first valid %0d clocks after pd release, %0d + %0d expected",
                        edges - start, FIRST_VALID_CLOCKS, expected));
        finish_frame("stale decision in the first conversion", expected);

        // stale decision in a repeated frame
        vin = input_for_code(60);
        valid_clocks = 0;
        repeat (3) @(posedge clk);
        #2;
        stale_decision("stale decision in a repeated frame", expected);
        check(edges - sample_edge == VALID_AFTER_SAMPLE + expected,
              $sformatf("stale decision in a repeated frame: valid %0d clocks after the sample, %0d + %0d expected",
                        edges - sample_edge, VALID_AFTER_SAMPLE, expected));
        finish_frame("stale decision in a repeated frame", expected);
        sleep(4);

        // pd in mid-conversion
        vin = input_for_code(150);
        @(negedge clk);
        pd = 1'b0;
        wait_count_start(200, seen);
        check(seen, "pd in mid-conversion: count starts");
        repeat (30) @(posedge clk);
        #5;
        valid_clocks = 0;
        pd = 1'b1;
        #0.5;
        check(asleep(), "pd in mid-conversion: analog powered down at once");
        repeat (300) @(posedge clk);
        check(valid_clocks == 0, "pd in mid-conversion: no valid");
        first_conversion(input_for_code(150), "restart after pd", expected);
        finish_frame("restart after pd", expected);
        sleep(4);

        // pd with the clock stopped
        vin = input_for_code(77);
        @(negedge clk);
        pd = 1'b0;
        wait_count_start(200, seen);
        check(seen, "stopped clock: count starts");
        repeat (10) @(posedge clk);
        #3;
        clock_run = 1'b0;
        #30;
        start = edges;
        valid_clocks = 0;
        pd = 1'b1;
        #0.5;
        check(asleep() && edges == start, "pd with the clock stopped: analog powered down without a clock edge");
        #2000;
        check(pd_a === 1'b1 && edges == start, "pd with the clock stopped: analog held down while the clock is stopped");
        pd = 1'b0;
        #2000;
        check(pd_a === 1'b1 && edges == start, "pd released with the clock stopped: release waits for the clock");
        clock_run = 1'b1;
        @(negedge pd_a);
        check(edges - start == 2, $sformatf("clock restarted: pd_a falls on edge %0d, 2 expected", edges - start));
        wait_valid(400, seen);
        check(seen, "clock restarted: valid");
        check_code("first code after a stopped clock", expected);
        check(edges - start == FIRST_VALID_CLOCKS + expected,
              $sformatf("first code after a stopped clock: %0d clocks, %0d + %0d expected", edges - start, FIRST_VALID_CLOCKS, expected));
        finish_frame("first code after a stopped clock", expected);

        // rst_n in mid-conversion
        // pd stays low, so the restart follows the release of rst_n.
        sleep(4);
        vin = input_for_code(200);
        @(negedge clk);
        pd = 1'b0;
        wait_count_start(200, seen);
        check(seen, "rst_n in mid-conversion: count starts");
        repeat (5) @(posedge clk);
        #7;
        valid_clocks = 0;
        rst_n = 1'b0;
        #0.5;
        check(asleep() && code === 8'd0, "rst_n in mid-conversion: analog powered down at once, code 0");
        check(unknown_bits() == 0, "rst_n in mid-conversion: every output known");
        repeat (10) @(posedge clk);
        check(valid_clocks == 0 && asleep(), "rst_n in mid-conversion: no valid in reset");
        @(negedge clk);
        rst_n = 1'b1;
        start = edges;
        wait_valid(400, seen);
        check(seen, "restart after rst_n: valid");
        check_code("restart after rst_n", expected);
        check(edges - start == FIRST_VALID_CLOCKS + expected,
              $sformatf("restart after rst_n: %0d clocks, %0d + %0d expected", edges - start, FIRST_VALID_CLOCKS, expected));
        finish_frame("restart after rst_n", expected);

        // long sleep
        sleep(4);
        valid_clocks = 0;
        bad_clocks = 0;
        repeat (25000) begin
            @(negedge clk);
            if (!asleep()) bad_clocks++;
        end
        check(bad_clocks == 0 && valid_clocks == 0,
              $sformatf("500 us of pd: analog held down, no valid (%0d clocks awake)", bad_clocks));
        first_conversion(input_for_code(128), "first code after 500 us of pd", expected);
        finish_frame("first code after 500 us of pd", expected);
        sleep(4);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // time limit
    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL time limit of %0.0f ns reached", TIME_LIMIT_NS);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

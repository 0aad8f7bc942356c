// hipramp model conversions

`timescale 1ns / 1ps

module hipramp_model_bench #(
    parameter real VRS = 0.224,
    parameter real COUNT_MV = 2.56,
    parameter int  TRIM = 20,
    parameter real START_DELAY_NS = 3.0,
    parameter real BOW_MV = 0.0,
    parameter real RAMP_TOP = 0.93,
    parameter real GAIN = 0.9,
    parameter real PEDESTAL_MV = 0.0,
    parameter real THRESHOLD_MV = 0.0,
    parameter real LAG_NS = 0.0,
    parameter real DELAY_NS = 3.0,
    parameter real NOISE_UV = 0.0,
    parameter int  SEED = 1,
    parameter real CONTROL_DELAY_NS = 1.1,
    parameter real VREF = 0.7,
    parameter int  FRAME_CLOCKS = 297
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic cmp;
    logic pd_a, ramp_rst, phi_top, phi_in, phi_ramp, clr, valid;
    logic [7:0] code;
    real vin = 0.5;
    real vref = VREF;

    hipramp_ctrl controller (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .pd_a(pd_a), .ramp_rst(ramp_rst), .phi_top(phi_top), .phi_in(phi_in),
        .phi_ramp(phi_ramp), .clr(clr), .valid(valid), .code(code)
    );

    hipramp_model #(
        .VRS(VRS), .COUNT_MV(COUNT_MV), .TRIM_REF(TRIM), .START_DELAY_NS(START_DELAY_NS),
        .BOW_MV(BOW_MV), .RAMP_TOP(RAMP_TOP), .GAIN(GAIN), .PEDESTAL_MV(PEDESTAL_MV),
        .THRESHOLD_MV(THRESHOLD_MV), .LAG_NS(LAG_NS), .DELAY_NS(DELAY_NS),
        .NOISE_UV(NOISE_UV), .SEED(SEED), .CONTROL_DELAY_NS(CONTROL_DELAY_NS)
    ) analog (
        .pd(pd_a), .rst(ramp_rst), .phi_top(phi_top), .phi_in(phi_in), .phi_ramp(phi_ramp),
        .clr(clr), .clk(clk), .trim(6'(TRIM)), .vin(vin), .vref(vref), .cmp(cmp)
    );

    // 50 MHz clock, rising edges at 10 ns + k 20 ns as in the circuit benches
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    string mode;
    string output_path;
    string input_path;
    int handle;
    int source;
    int conversions;
    int cycles;
    real low;
    real high;
    real amplitude;
    real offset;
    real level;
    real frame_start;
    real sample_rate;
    real pi = 3.141592653589793;

    // Convert one input from power-down
    task automatic convert_from_sleep(input real volts);
        int clocks;
        vin = volts;
        @(negedge clk);
        pd = 1'b0;
        clocks = 0;
        while (!valid && clocks < 400) begin
            @(posedge clk);
            #0.5;
            clocks++;
        end
        if (!valid) begin
            $display("error: no valid code from %f V", volts);
            $fatal(1);
        end
        $fdisplay(handle, "input=%.6f code=%0d trip_level=%.6f clocks=%0d", volts, code, analog.trip_level, clocks);
        @(negedge clk);
        pd = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("output=%s", output_path)) begin
            $display("error: +mode and +output are required");
            $fatal(1);
        end
        handle = $fopen(output_path, "w");
        if (handle == 0) begin
            $display("error: cannot write %s", output_path);
            $fatal(1);
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        if (mode == "points") begin
            // each input its own conversion from power-down
            if (!$value$plusargs("inputs=%s", input_path)) begin
                $display("error: +inputs is required");
                $fatal(1);
            end
            source = $fopen(input_path, "r");
            if (source == 0) begin
                $display("error: cannot read %s", input_path);
                $fatal(1);
            end
            while ($fscanf(source, "%f", level) == 1) begin
                convert_from_sleep(level);
            end
            $fclose(source);
        end else if (mode == "ramp" || mode == "sine") begin
            // repeated conversions of a moving input on the fixed frame
            if (!$value$plusargs("conversions=%d", conversions)) begin
                $display("error: +conversions is required");
                $fatal(1);
            end
            if (mode == "ramp") begin
                if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)) begin
                    $display("error: +low and +high are required");
                    $fatal(1);
                end
            end else begin
                if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude=%f", amplitude)
                    || !$value$plusargs("offset=%f", offset)) begin
                    $display("error: +cycles, +amplitude and +offset are required");
                    $fatal(1);
                end
            end
            fork
                begin
                    // input, updated every clock while the input switch tracks it
                    forever begin
                        @(negedge clk);
                        if (!phi_in) @(posedge phi_in);
                        if (mode == "ramp") begin
                            vin = low + (high - low) * $realtime / (conversions * FRAME_CLOCKS * 20.0);
                        end else begin
                            vin = offset + amplitude * $sin(2.0 * pi * cycles * ($realtime - frame_start)
                                                           / (conversions * FRAME_CLOCKS * 20.0));
                        end
                    end
                end
                begin
                    frame_start = $realtime;
                    @(negedge clk);
                    pd = 1'b0;
                    repeat (conversions) begin
                        @(posedge valid);
                        @(negedge clk);
                        $fdisplay(handle, "%0d", code);
                    end
                end
            join_any
            disable fork;
        end else begin
            $display("error: unknown mode %s", mode);
            $fatal(1);
        end
        $fclose(handle);
        $finish;
    end

endmodule

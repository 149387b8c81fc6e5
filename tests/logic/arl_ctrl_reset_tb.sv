`timescale 1ns / 1ps

module arl_ctrl_reset_tb;

    localparam real PERIOD = 10.0;  // 100 MHz control bus clock

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'bx;
    logic [2:0] code = 3'bxxx;
    logic [2:0] q;

    int samples = 0;
    int unknown = 0;
    int failures = 0;

    arl_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .code(code),
        .q(q)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // WATCHDOG
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(1000 * PERIOD);
        $display("arl_ctrl_reset_tb: watchdog expired");
        $fatal(1);
    end

    // Every sample with an x or z on any bit of q counts once.
    task automatic sample(input logic [2:0] expected, input string label);
        samples++;
        if ($isunknown(q)) begin
            unknown++;
            $display("UNKNOWN %t %s: q = %b", $realtime, label, q);
        end else if (q !== expected) begin
            failures++;
            $display("FAIL %t %s: q = %b, expected %b", $realtime, label, q, expected);
        end
    endtask

    initial begin
        // RESET BEFORE ANY CLOCK
        // Load and code stay unknown here, since reset alone must set q.
        #2 rst_n = 1'b0;
        #0.1 sample(3'b001, "at reset");
        #1 sample(3'b001, "1 ns into reset");
        #5 sample(3'b001, "6 ns into reset, no clock yet");

        // CLOCK STARTS UNDER RESET
        clock_on = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 4) sample(3'b001, "clock edge under reset");
        end

        // RELEASE WITH LOAD LOW
        @(negedge clk);
        load = 1'b0;
        code = 3'b110;
        #(PERIOD / 4) rst_n = 1'b1;
        sample(3'b001, "at release");
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 4) sample(3'b001, "edge after release");
        end

        // FIRST LOADS
        @(negedge clk);
        load = 1'b1;
        code = 3'b110;
        @(posedge clk);
        #(PERIOD / 4) sample(3'b110, "first load");
        @(negedge clk);
        load = 1'b0;
        code = 3'b000;
        repeat (2) begin
            @(posedge clk);
            #(PERIOD / 4) sample(3'b110, "hold after first load");
        end

        // SUMMARY
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

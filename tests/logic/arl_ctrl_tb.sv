`timescale 1ns / 1ps

module arl_ctrl_tb;

    localparam real PERIOD = 10.0;  // 100 MHz control bus clock
    localparam real SKEW = 1.0;     // reset release offset from the clock edge

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [2:0] code = 3'b000;
    logic [2:0] q;

    int checks = 0;
    int failures = 0;

    arl_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .code(code),
        .q(q)
    );

    // Rising edges at 5, 15, 25 ns and so on
    always #(PERIOD / 2) clk = ~clk;

    // WATCHDOG
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(1000 * PERIOD);
        $display("arl_ctrl_tb: watchdog expired");
        $fatal(1);
    end

    task automatic check(input logic [2:0] expected, input string label);
        checks++;
        if (q !== expected) begin
            failures++;
            $display("FAIL %t %s: q = %b, expected %b", $realtime, label, q, expected);
        end
    endtask

    // The bus changes its outputs on the falling edge, half a period from
    // the active edge.
    task automatic drive(input logic load_value, input logic [2:0] code_value);
        @(negedge clk);
        load = load_value;
        code = code_value;
    endtask

    // Checks fall a quarter period after the rising edge.
    task automatic settle();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    initial begin
        // POWER-UP RESET
        #(PERIOD / 5) rst_n = 1'b0;
        #1 check(3'b001, "reset at power-up");
        drive(1'b1, 3'b111);
        settle();
        check(3'b001, "reset holds over a clock edge with load high");
        drive(1'b0, 3'b000);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        settle();
        check(3'b001, "001 after release with load low");

        // LOAD EVERY CODE AND HOLD IT
        for (int value = 0; value < 8; value++) begin
            drive(1'b1, value[2:0]);
            settle();
            check(value[2:0], $sformatf("load %03b", value[2:0]));
            drive(1'b0, ~value[2:0]);
            for (int edge_count = 0; edge_count < 4; edge_count++) begin
                settle();
                check(value[2:0], $sformatf("hold %03b, edge %0d", value[2:0], edge_count + 1));
            end
        end

        // RESET IN MID-RUN
        drive(1'b1, 3'b110);
        settle();
        check(3'b110, "load 110 before reset");
        drive(1'b0, 3'b110);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check(3'b001, "asynchronous reset between edges");
        drive(1'b1, 3'b111);
        settle();
        check(3'b001, "reset holds with load high");
        drive(1'b0, 3'b111);
        #(PERIOD / 4) rst_n = 1'b1;
        settle();
        check(3'b001, "001 kept after release with load low");

        // RELEASE JUST BEFORE AN EDGE
        drive(1'b1, 3'b100);
        settle();
        check(3'b100, "load 100");
        drive(1'b1, 3'b101);
        rst_n = 1'b0;
        @(posedge clk);
        #(PERIOD - SKEW) rst_n = 1'b1;
        #(SKEW / 2) check(3'b001, "001 before the first edge after release");
        settle();
        check(3'b101, "edge right after release loads the code");

        // RELEASE JUST AFTER AN EDGE
        drive(1'b1, 3'b011);
        rst_n = 1'b0;
        @(posedge clk);
        #SKEW rst_n = 1'b1;
        #(PERIOD / 4) check(3'b001, "edge during reset leaves 001");
        settle();
        check(3'b011, "next edge loads the code");

        // SUMMARY
        drive(1'b0, 3'b000);
        settle();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

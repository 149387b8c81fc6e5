// Code register for the driver banks, reset to the nominal low code.
module arl_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [2:0] code,
    output logic [2:0] q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 3'b001;
        else if (load)
            q <= code;
    end

endmodule

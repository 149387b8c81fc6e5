/* Hand-written gate-level case for the converter */
module tiny(clk, rst_n, sel, \data[1] , out);
  input clk;
  input rst_n;
  input [1:0] sel;
  input \data[1] ;
  output [1:0] out;
  wire n1;
  wire n2;
  wire hi;
  // tie cell drives the mux input
  sg13g2_tiehi tie (
    .L_HI(hi)
  );
  sg13g2_nand2b_1 g1 (.B(sel[0]), .Y(n1), .A_N(\data[1] ));
  sg13g2_mux2_1 g2 (
    .S(sel[1]),
    .A1(hi),
    .X(n2),
    .A0(n1)
  );
  sg13g2_dfrbp_1 ff (
    .RESET_B(rst_n),
    .D(n2),
    .CLK(clk),
    .Q(out[1]),
    .Q_N()
  );
  assign out[0] = n1;
endmodule

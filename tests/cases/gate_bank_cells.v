// Bank sequencer ports in the flow's order, bus bits written one by one
module bank_sequencer (clk, rst_n, sleep, ib_code, bias_exp, boost_cycles, settle_cycles, code, pd, boost, reset, ready);
  input clk;
  input rst_n;
  input sleep;
  input [3:0] ib_code;
  input [3:0] bias_exp;
  input [5:0] boost_cycles;
  input [5:0] settle_cycles;
  output [3:0] code;
  output pd;
  output boost;
  output reset;
  output ready;
  wire n1;

  sg13g2_xor2_1 u_differ (.A(ib_code[3]), .B(code[3]), .X(n1));
  sg13g2_dfrbpq_1 \code_reg[3] (.CLK(clk), .D(ib_code[3]), .Q(code[3]), .RESET_B(rst_n));
  sg13g2_inv_1 u_inv (.Y(pd), .A(n1));
  assign code[2:0] = {bias_exp[0], 1'b0, 1'b1};
  assign boost = 1'b0;
  assign reset = pd;
  assign ready = sleep;
endmodule

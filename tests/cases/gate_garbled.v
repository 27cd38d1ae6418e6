// Comma missing between two connections
module wake_sequencer (clk, rst_n, sleep, boost_cycles, settle_cycles, pd, boost, reset, ready);
  input clk;
  input rst_n;
  input sleep;
  input [5:0] boost_cycles;
  input [5:0] settle_cycles;
  output pd;
  output boost;
  output reset;
  output ready;
  wire n1;

  sg13g2_nand2_1 u_nand (.B(sleep), .Y(n1), .A(clk));
  sg13g2_inv_1 u_inv (.Y(pd) .A(n1));
endmodule

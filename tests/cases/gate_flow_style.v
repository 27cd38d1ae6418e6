module wake_sequencer (clk,
    rst_n,
    sleep,
    \boost_cycles[5] ,
    \boost_cycles[4] ,
    \boost_cycles[3] ,
    \boost_cycles[2] ,
    \boost_cycles[1] ,
    \boost_cycles[0] ,
    settle_cycles,
    pd,
    boost,
    reset,
    ready);
 input clk;
 input rst_n;
 input sleep;
 input \boost_cycles[5] ;
 input \boost_cycles[4] ;
 input \boost_cycles[3] ;
 input \boost_cycles[2] ;
 input \boost_cycles[1] ;
 input \boost_cycles[0] ;
 input [5:0] settle_cycles;
 output pd;
 output boost;
 output reset;
 output ready;

 wire \count[0] ;
 wire [1:0] state;
 wire net1;
 wire net2;
 wire net3;

 sg13g2_dfrbpq_1 \count_reg[0]$_DFF_PN0_  (.CLK(clk),
    .D(\boost_cycles[3] ),
    .Q(\count[0] ),
    .RESET_B(rst_n));
 sg13g2_nor2_1 _10_ (.A(\count[0] ),
    .B(boost_cycles[2]),
    .Y(state[1]));
 sg13g2_and2_1 _11_ (.A(state[1]),
    .B(1'b1),
    .X(net1));
 sg13g2_inv_1 _12_ (.A(settle_cycles[4]),
    .Y(net3));
 sg13g2_tiehi _13_ (.L_HI(net2));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
 assign boost = net1;
 assign pd = state[1];
 assign {reset, ready} = {pd, 1'b0};
endmodule

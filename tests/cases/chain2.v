// chain2: two DFFHQNx1 on CLK, QN of the first into D of the second

module chain2 (CLK, DIN, DOUT);
    input CLK;
    input DIN;
    output DOUT;

    wire qn0;

    DFFHQNx1_ASAP7_75t_R xff0 (.CLK(CLK), .D(DIN), .QN(qn0));
    DFFHQNx1_ASAP7_75t_R xff1 (.CLK(CLK), .D(qn0), .QN(DOUT));
endmodule

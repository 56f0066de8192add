// shreg8: ICGx2 gating CLK into GCLK, eight DFFHQNx1 in a chain

module shreg8 (CLK, ENA, SE, DIN, DOUT);
    input CLK;
    input ENA;
    input SE;
    input DIN;
    output DOUT;

    wire GCLK;
    wire qn0, qn1, qn2, qn3, qn4, qn5, qn6;

    // clock gate
    ICGx2_ASAP7_75t_R xicg (.ENA(ENA), .SE(SE), .CLK(CLK), .GCLK(GCLK));

    // chain, each QN into the next D
    DFFHQNx1_ASAP7_75t_R xff0 (.CLK(GCLK), .D(DIN), .QN(qn0));
    DFFHQNx1_ASAP7_75t_R xff1 (.CLK(GCLK), .D(qn0), .QN(qn1));
    DFFHQNx1_ASAP7_75t_R xff2 (.CLK(GCLK), .D(qn1), .QN(qn2));
    DFFHQNx1_ASAP7_75t_R xff3 (.CLK(GCLK), .D(qn2), .QN(qn3));
    DFFHQNx1_ASAP7_75t_R xff4 (.CLK(GCLK), .D(qn3), .QN(qn4));
    DFFHQNx1_ASAP7_75t_R xff5 (.CLK(GCLK), .D(qn4), .QN(qn5));
    DFFHQNx1_ASAP7_75t_R xff6 (.CLK(GCLK), .D(qn5), .QN(qn6));
    DFFHQNx1_ASAP7_75t_R xff7 (.CLK(GCLK), .D(qn6), .QN(DOUT));
endmodule

// Gated inverting shift register

// Each stage holds the value its flop samples, and its flop drives the
// inverse (QN) into the next stage, so DOUT is the last stage's QN.
module shreg8 (CLK, ENA, DIN, DOUT);
    input CLK;
    input ENA;
    input DIN;
    output DOUT;

    reg [7:0] stage;

    // shift on enabled edges only
    always @(posedge CLK)
        if (ENA)
            stage <= {~stage[6:0], DIN};

    assign DOUT = ~stage[7];
endmodule

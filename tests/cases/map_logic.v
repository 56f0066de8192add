// Four-bit counter with clear and enable

module map_logic (CLK, CLR, EN, COUNT, CARRY);
    input CLK;
    input CLR;
    input EN;
    output [3:0] COUNT;
    output CARRY;

    reg [3:0] count;

    // clear wins over count
    always @(posedge CLK)
        if (CLR)
            count <= 4'd0;
        else if (EN)
            count <= count + 4'd1;

    assign COUNT = count;
    assign CARRY = EN & (count == 4'hf);
endmodule

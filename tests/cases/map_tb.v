// Mapped netlists against their RTL
`timescale 1ns/10ps

module map_tb;
    parameter SEED = 20250;
    parameter PREAMBLE = 10;
    parameter CYCLES = 200;
    parameter REPORT_LIMIT = 10;

    reg CLK = 1'b0;
    reg ENA = 1'b1;
    reg DIN = 1'b0;
    reg CLR = 1'b1;
    reg EN = 1'b1;

    wire dout_rtl, dout_mapped;
    wire [3:0] count_rtl, count_mapped;
    wire carry_rtl, carry_mapped;

    shreg8 shreg8_rtl (.CLK(CLK), .ENA(ENA), .DIN(DIN), .DOUT(dout_rtl));
    shreg8_mapped shreg8_gates (.CLK(CLK), .ENA(ENA), .DIN(DIN), .DOUT(dout_mapped));
    map_logic logic_rtl (.CLK(CLK), .CLR(CLR), .EN(EN), .COUNT(count_rtl), .CARRY(carry_rtl));
    map_logic_mapped logic_gates (.CLK(CLK), .CLR(CLR), .EN(EN), .COUNT(count_mapped), .CARRY(carry_mapped));

    integer seed;
    integer cycle;
    integer shreg8_mismatches = 0;
    integer shreg8_unknown = 0;
    integer shreg8_gated = 0;
    integer logic_mismatches = 0;
    integer logic_unknown = 0;
    integer logic_cleared = 0;
    integer logic_held = 0;

    // CLK period 10 ns, rising at 10 ns steps
    always #5 CLK = ~CLK;

    initial begin
        seed = SEED;
        $display("map_tb: seed %0d preamble %0d", SEED, PREAMBLE);

        // Shift known data through all eight stages and clear the counter.
        for (cycle = 0; cycle < PREAMBLE; cycle = cycle + 1) begin
            @(posedge CLK);
            #2;
            ENA = 1'b1;
            DIN = $random(seed);
            CLR = (cycle < 2);
            EN = 1'b1;
        end

        // Inputs change 2 ns after the rising edge, while the ICG latch is
        // closed; outputs are compared 1 ns before the next rising edge.
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(posedge CLK);
            #2;
            ENA = ($random(seed) & 3) != 0;
            DIN = $random(seed);
            CLR = ($random(seed) & 15) == 0;
            EN = ($random(seed) & 3) != 0;
            shreg8_gated = shreg8_gated + !ENA;
            logic_cleared = logic_cleared + CLR;
            logic_held = logic_held + (!CLR && !EN);
            #7;
            if (^{dout_rtl, dout_mapped} === 1'bx) begin
                shreg8_unknown = shreg8_unknown + 1;
                if (shreg8_unknown <= REPORT_LIMIT)
                    $display("map_tb: unknown shreg8 cycle %0d DOUT rtl %b mapped %b", cycle, dout_rtl, dout_mapped);
            end else if (dout_rtl !== dout_mapped) begin
                shreg8_mismatches = shreg8_mismatches + 1;
                if (shreg8_mismatches <= REPORT_LIMIT)
                    $display("map_tb: mismatch shreg8 cycle %0d DOUT rtl %b mapped %b", cycle, dout_rtl, dout_mapped);
            end
            if (^{count_rtl, carry_rtl, count_mapped, carry_mapped} === 1'bx) begin
                logic_unknown = logic_unknown + 1;
                if (logic_unknown <= REPORT_LIMIT)
                    $display("map_tb: unknown map_logic cycle %0d COUNT,CARRY rtl %b,%b mapped %b,%b",
                        cycle, count_rtl, carry_rtl, count_mapped, carry_mapped);
            end else if ({count_rtl, carry_rtl} !== {count_mapped, carry_mapped}) begin
                logic_mismatches = logic_mismatches + 1;
                if (logic_mismatches <= REPORT_LIMIT)
                    $display("map_tb: mismatch map_logic cycle %0d COUNT,CARRY rtl %b,%b mapped %b,%b",
                        cycle, count_rtl, carry_rtl, count_mapped, carry_mapped);
            end
        end

        $display("map_tb: shreg8 cycles %0d gated %0d mismatches %0d unknown %0d",
            CYCLES, shreg8_gated, shreg8_mismatches, shreg8_unknown);
        $display("map_tb: map_logic cycles %0d cleared %0d held %0d mismatches %0d unknown %0d",
            CYCLES, logic_cleared, logic_held, logic_mismatches, logic_unknown);
        $display("map_tb: done");
        $finish;
    end
endmodule

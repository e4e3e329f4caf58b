`timescale 1ps/1fs
`ifndef BITS
`define BITS 254
`endif
module prbs7_bench;
    reg ck = 1'b0;
    `ifdef NO_SEED
    reg seed = 1'b0;
    `else
    reg seed = 1'b1;
    `endif
    reg [6:0] index = 7'd0;
    wire y;
    wire y_n;
    wire expected;
    reg model [0:`BITS - 1];
    reg reference [0:`BITS - 1];
    integer compared = 0;
    integer mismatches = 0;
    integer n;

    gsk_prbs7 dut (.CK(ck), .CK_N(~ck), .SEED(seed), .SEED_N(~seed), .Y(y), .Y_N(y_n));
    prbs7_reference reference0 (.INDEX(index), .VALUE(expected));

    // 100 ps, one bit at 10 Gb/s, rising at 50 ps and every 100 ps after
    always #50 ck = ~ck;

    // START_ONES sets the state that an XNOR feedback locks in. The delay of 0 lets the
    // leaves' own initial blocks clear their state first.
    `ifdef START_ONES
    initial begin
        #0;
        dut.stage1.state = 1'b1;
        dut.stage2.state = 1'b1;
        dut.stage3.state = 1'b1;
        dut.stage4.state = 1'b1;
        dut.stage5.state = 1'b1;
        dut.stage6.state = 1'b1;
        dut.stage7.state = 1'b1;
    end
    `endif

    initial begin
        #20 $display("prbs7: start %b%b%b%b%b%b%b", dut.q[1], dut.q[2], dut.q[3], dut.q[4], dut.q[5],
            dut.q[6], dut.q[7]);

        // SEED for eight clocks, released in the middle of the eighth bit, the first compared
        repeat (8)
            @(posedge ck);
        index = 7'd0;
        #50 seed = 1'b0;

        // one sample in the middle of each bit
        for (n = 0; n < `BITS; n = n + 1) begin
            model[n] = y;
            reference[n] = expected;
            compared = compared + 1;
            if (y !== expected)
                mismatches = mismatches + 1;
            @(posedge ck);
            index = (n + 1) % 127;
            #50;
        end

        $display("prbs7: compared %0d mismatches %0d", compared, mismatches);
        $write("prbs7: model ");
        for (n = 0; n < `BITS; n = n + 1)
            $write("%b", model[n]);
        $write("\nprbs7: reference ");
        for (n = 0; n < `BITS; n = n + 1)
            $write("%b", reference[n]);
        $write("\n");
        $finish;
    end
endmodule

`timescale 1ps/1fs
// The reference is not a shift register. It counts one period of the sequence as a recurrence
// on the output bits, b(n) = b(n-6) ^ b(n-7), the taps of x^7 + x^6 + 1. In a Fibonacci
// register of that polynomial stage k holds the bit that the last stage shows 7 - k clocks
// later, so the bit that stage 1 takes from stages 6 and 7 appears at the output six clocks after
// stage 6's bit and seven after stage 7's, and the output obeys the same recurrence. From 1111111
// the first seven bits are the seed's ones.
module prbs7_reference (INDEX, VALUE);
    input [6:0] INDEX;
    output VALUE;

    reg pattern [0:126];
    integer n;

    initial begin
        for (n = 0; n < 7; n = n + 1)
            pattern[n] = 1'b1;
        for (n = 7; n < 127; n = n + 1)
            pattern[n] = pattern[n - 6] ^ pattern[n - 7];
    end

    assign VALUE = pattern[INDEX];
endmodule

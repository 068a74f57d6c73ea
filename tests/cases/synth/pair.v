// Two instances of one NAND module, flattened by the map script
module leaf(input a, b, output y);
    assign y = ~(a & b);
endmodule

module pair(input [1:0] a, b, output [1:0] y);
    leaf low(a[0], b[0], y[0]);
    leaf high(a[1], b[1], y[1]);
endmodule

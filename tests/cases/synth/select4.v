// TAVIS mapping case: 4-bit select, compare and parity, combinational only
module select4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       s,
    output wire [3:0] y,
    output wire       equal,
    output wire       none,
    output wire       parity
);
    assign y      = s ? ~a : ~b;
    assign equal  = (a == b);
    assign none   = ~(a[0] | a[1] | a[2]);
    assign parity = ^(a & b);
endmodule

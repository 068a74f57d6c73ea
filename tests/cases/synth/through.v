// A wire from input to output, which maps to no cell
module through(input a, output y);
    assign y = a;
endmodule

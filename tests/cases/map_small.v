// The four complex functions of the cell list beside a two-bit adder, for mapping onto each library.
module map_small (
    input  wire       a1, a2, b1, b2, c1,
    input  wire       s, d0, d1,
    input  wire       e, f, g, h_n,
    input  wire       k,
    input  wire [1:0] x, y,
    output wire       aoi, muxi, nor_b, inv,
    output wire [2:0] total
);
    assign aoi   = ~((a1 & a2) | (b1 & b2) | c1);
    assign muxi  = ~(s ? d1 : d0);
    assign nor_b = ~(e | f | g | ~h_n);
    assign inv   = ~k;
    assign total = x + y;
endmodule

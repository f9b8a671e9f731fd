module block (a,
    clk,
    q,
    y);
 input a;
 input clk;
 output q;
 output y;

 wire \state[0] ;
 wire n1;
 wire n2;

 cell_nand _1_ (.B(\state[0] ),
    .Y(n1),
    .A(a));
 cell_ff \state[0]$_DFF_ (.D(n1),
    .Q(\state[0] ),
    .CLK(clk));
 cell_inv out1 (.A(\state[0] ),
    .Y(n2));
 assign y = n2;
 assign q = \state[0] ;
endmodule

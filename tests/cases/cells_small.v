module cell_nand (Y, A, B);
	output Y;
	input A, B;
endmodule
module cell_ff (Q, QN, CLK, D);
	output Q, QN;
	input CLK, D;
endmodule
module cell_inv (Y, A);
	output Y;
	input A;
endmodule

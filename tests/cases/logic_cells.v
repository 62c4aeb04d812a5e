// stand-in cell file
// two cells in the kit's layout

`timescale 1ns/10ps
`celldefine
module stand_inv (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule
`endcelldefine

// type: gate
`timescale 1ns/10ps
`celldefine
module stand_gate (GCLK, CLK, GATE);
	output GCLK;
	input CLK, GATE;
	and (GCLK, CLK, GATE);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module stand_open (Y, A);
	output Y;
	input A;
	buf (Y, A);
endmodule

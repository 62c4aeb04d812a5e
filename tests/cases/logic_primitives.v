// stand-in primitive file

`timescale 1ns/10ps
primitive stand_latch (q, clk, d);
	output q;
	reg q;
	input clk, d;
	table
		1 0 : ? : 0;
		1 1 : ? : 1;
		0 ? : ? : -;
	endtable
endprimitive

primitive stand_buf (q, a);
	output q;
	input a;
	table
		0 : 0;
		1 : 1;
	endtable
endprimitive

// Two cells in the form of the kit's stdcell models, written for the tests
`timescale 1ns/10ps
`celldefine
module cell_ff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	ff_udp (Q, notifier, delayed_CLK, delayed_D);

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
`endcelldefine

`celldefine
module cell_inv (Y, A);
	output Y;
	input A;

	not (Y, A);

	specify
		(A => Y) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

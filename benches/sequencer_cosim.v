// d_cosim maps its input and output lists onto the ports in this order
module sequencer_cosim (input clk, input rst_n, output run, output ready);
    sequencer core (.clk(clk), .rst_n(rst_n), .run(run), .ready(ready));
endmodule

`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    wire run;
    wire ready;
    logic clock_on = 1'b0;

    int unknown = 0;
    int samples = 0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .run(run), .ready(ready));

    always #25 if (clock_on) clk = ~clk; else clk = 1'b0;

    task automatic sample(input string where);
        samples++;
        if (run !== 1'b0 && run !== 1'b1) begin
            unknown++;
            $display("miss: run unknown %s at %0t ps: %b", where, $time, run);
        end
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknown++;
            $display("miss: ready unknown %s at %0t ps: %b", where, $time, ready);
        end
    endtask

    initial begin
        // reset with no clock edge: every register starts unknown
        #5 rst_n = 1'b0;
        #5 sample("in reset, clock stopped");

        // clock running under reset
        clock_on = 1'b1;
        repeat (3) @(negedge clk) sample("in reset, clock running");

        // release in hold, then every half cycle past ready
        #10 rst_n = 1'b1;
        repeat (30) begin
            @(posedge clk) #1 sample("after release, rising edge");
            @(negedge clk) sample("after release, in hold");
        end

        // asserted again in track
        @(posedge clk) #10 rst_n = 1'b0;
        #1 sample("reset asserted in track");

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

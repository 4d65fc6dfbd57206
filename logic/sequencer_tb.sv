`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period = 50.0;
    localparam int RunEdge = 4;
    localparam int ReadyEdge = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire run;
    wire ready;

    int failures = 0;
    int checks = 0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .run(run), .ready(ready));

    // clock high for track, rising edges at 25 ns + k * 50 ns
    always #(Period / 2) clk = ~clk;

    // reference model: rising edges seen with rst_n high since reset was last asserted
    int edges = 0;
    logic model_run = 1'b0;
    logic model_ready = 1'b0;

    always @(negedge rst_n) begin
        edges = 0;
        model_run = 1'b0;
        model_ready = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            edges++;
            model_run = edges >= RunEdge;
            model_ready = edges >= ReadyEdge;
        end

    // comparison
    task automatic compare(input string where);
        checks++;
        if (run !== model_run || ready !== model_ready) begin
            failures++;
            $display("miss %s at %0t ps: run %b ready %b, model %b %b after %0d edges",
                     where, $time, run, ready, model_run, model_ready, edges);
        end
    endtask

    always @(posedge clk) #1 compare("after a rising edge");
    always @(negedge clk) compare("in hold");
    always @(negedge rst_n) #1 compare("after reset");

    // The model samples rst_n at the rising edge, so a change closer than 5 ns would be a race.
    real phase;

    always @(rst_n) begin
        phase = ($realtime - Period / 2) - Period * $floor(($realtime - Period / 2) / Period);
        if ($realtime > 0 && (phase < 5.0 || phase > Period - 5.0)) begin
            failures++;
            $display("miss: reset changed %0.1f ns from a rising edge at %0t ps", phase, $time);
        end
    end

    // stimulus
    task automatic after_edges(input int count, input real delay);
        repeat (count) @(posedge clk);
        #(delay);
    endtask

    task automatic pulse_reset(input real low);
        rst_n = 1'b0;
        #(low);
        rst_n = 1'b1;
    endtask

    initial begin
        // reset over several running cycles, released in track, then a long run
        after_edges(3, 10);
        rst_n = 1'b1;
        after_edges(200, 10);

        // reset in hold after ready, released in hold
        after_edges(0, 20);
        pulse_reset(10);
        after_edges(30, 10);

        // reset at every count from the synchroniser to past ready, alternately in track and in hold
        for (int count = 1; count <= ReadyEdge + 2; count++) begin
            after_edges(count, (count % 2) ? 10 : 35);
            pulse_reset(count % 3 == 0 ? 20 : (count % 3 == 1 ? 45 : 60));
        end
        after_edges(ReadyEdge + 5, 10);

        // back-to-back resets: released inside the synchroniser, short pulses, one inside a half cycle
        after_edges(1, 5);
        pulse_reset(5);
        after_edges(1, 5);
        pulse_reset(3);
        #(3);
        pulse_reset(3);
        after_edges(2, 30);
        pulse_reset(40);
        after_edges(RunEdge, 30);
        pulse_reset(8);
        after_edges(ReadyEdge + 5, 10);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

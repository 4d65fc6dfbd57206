module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic run,
    output logic ready
);

    localparam int SyncStages = 2;

    // Run rises on the fourth rising edge after rst_n rises, the synchroniser's edges
    // included, which matches the start-up bench's run source.
    localparam int RunCycles = 4;
    localparam int ReadyCycles = 16;

    // counted from the release of the synchronised reset
    localparam int RunCount = RunCycles - SyncStages - 1;
    localparam int ReadyCount = RunCycles + ReadyCycles - SyncStages - 1;

    logic [SyncStages-1:0] sync;
    logic released;
    logic [$clog2(ReadyCount + 1)-1:0] count;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= '0;
        else
            sync <= {sync[SyncStages-2:0], 1'b1};

    assign released = sync[SyncStages-1];

    // init count, run and ready
    always_ff @(posedge clk or negedge released)
        if (!released) begin
            count <= '0;
            run <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (count != ReadyCount)
                count <= count + 1'b1;
            if (count == RunCount)
                run <= 1'b1;
            if (count == ReadyCount)
                ready <= 1'b1;
        end

endmodule

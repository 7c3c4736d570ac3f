// Reset test, accumulator from an unknown state
`timescale 1ps / 1fs

module logic_reset;

    localparam logic [7:0] WORD = 8'd37;

    logic clock = 0;
    logic reset = 1'bx;
    logic [7:0] frequency = 'x;
    logic [23:0] address;
    logic [3:0] sign;

    always #500 clock = ~clock;

    phase_accumulator dut (
        .clk(clock),
        .reset(reset),
        .frequency(frequency),
        .address(address),
        .sign(sign)
    );

    function automatic int unknown_bits();
        int count = 0;
        for (int index = 0; index < 24; index++) if (address[index] !== 1'b0 && address[index] !== 1'b1) count++;
        for (int index = 0; index < 4; index++) if (sign[index] !== 1'b0 && sign[index] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        int latency;
        int reset_clocks;
        int checked_clocks;
        int unknown;
        int total;

        // Hold reset for one pass of the pipeline, latency + 1 word clocks: reset clears only the accumulator, and
        // the other stages fill with known values from the sampled words. Then check two passes.
        if (!$value$plusargs("latency=%d", latency) || latency < 0) $fatal(1, "logic_reset: no +latency=CLOCKS");
        reset_clocks = latency + 1;
        checked_clocks = 2 * latency;

        // clock once with reset and the word unknown
        @(negedge clock);
        unknown = unknown_bits();
        $display("before reset: %0d of 28 output bits unknown", unknown);
        if (unknown == 0) $fatal(1, "logic_reset: the outputs are known before reset, so the test shows nothing");

        // assert reset with a valid word
        reset = 1;
        frequency = WORD;
        repeat (reset_clocks) @(negedge clock);
        reset = 0;
        $display("reset held for %0d clocks", reset_clocks);

        // count unknown output bits on every clock after reset
        total = 0;
        for (int clock_index = 0; clock_index < checked_clocks; clock_index++) begin
            @(negedge clock);
            unknown = unknown_bits();
            if (unknown != 0) $display("clock %0d after reset: address %b sign %b", clock_index, address, sign);
            total += unknown;
        end

        $display("logic_reset done: %0d clocks checked, %0d unknown output bits", checked_clocks, total);
        $finish;
    end

endmodule

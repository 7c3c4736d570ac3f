// Read replay around the ROM model
`timescale 1ps / 1fs

module replay;

    logic clk;
    logic [5:0] address;
    logic [2:0] q;

    drover_rom rom (.clk(clk), .address(address), .q(q));

    real period;
    real first_edge;
    real times [$];
    int addresses [$];

    // read the plan
    initial begin
        string path;
        int file;
        real time_ps;
        int word;

        if (!$value$plusargs("period_ps=%f", period)) $fatal(1, "replay: no +period_ps");
        if (!$value$plusargs("first_edge_ps=%f", first_edge)) $fatal(1, "replay: no +first_edge_ps");
        if (!$value$plusargs("reads=%s", path)) $fatal(1, "replay: no +reads");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "replay: cannot open %s", path);
        while ($fscanf(file, "%f %d\n", time_ps, word) == 2) begin
            times.push_back(time_ps);
            addresses.push_back(word);
        end
        if (!$feof(file) || times.size() == 0) $fatal(1, "replay: unreadable read list %s", path);
        $fclose(file);
    end

    // drive the clock, one edge more than reads, and print the word latched at each edge
    initial begin
        clk = 1'b0;
        #1;
        #(first_edge - 1.0);
        for (int edge_index = 0; edge_index <= times.size(); edge_index++) begin
            clk = 1'b1;
            #1;
            $display("replay edge %0d q %0d", edge_index, q);
            #(period / 2 - 1.0);
            clk = 1'b0;
            #(period / 2);
        end
        $finish;
    end

    // apply each address at its time
    initial begin
        address = 6'(addresses.size() > 0 ? addresses[0] : 0);
        #1;
        address = 6'(addresses[0]);
        for (int read = 1; read < times.size(); read++) begin
            #(times[read] - $realtime);
            address = 6'(addresses[read]);
        end
    end

endmodule

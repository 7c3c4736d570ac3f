// Logic bench, accumulator and ROM model
`timescale 1ps / 1fs

module logic_bench;

    localparam int LANES = 4;
    localparam int SHOWN = 4;
    localparam int FLUSH = 3;

    // Start the ROM clock 125 ps after the word clock, so that no ROM edge meets a word edge and the
    // serializer sees settled accumulator outputs.
    logic word_clock = 0;
    logic rom_clock = 0;

    always #500 word_clock = ~word_clock;

    initial begin
        #625;
        forever begin
            rom_clock = 1;
            #125;
            rom_clock = 0;
            #125;
        end
    end

    // instantiate the accumulator
    logic reset = 1;
    logic [7:0] frequency = '0;
    logic [23:0] address;
    logic [3:0] sign;

    phase_accumulator dut (
        .clk(word_clock),
        .reset(reset),
        .frequency(frequency),
        .address(address),
        .sign(sign)
    );

    // Count the words sampled since reset. The outputs show the word sampled latency word clocks earlier.
    int latency = -1;
    int sampled_cycle = -1;
    int output_cycle;

    always @(posedge word_clock) sampled_cycle <= reset ? -1 : sampled_cycle + 1;

    assign output_cycle = sampled_cycle - latency;

    // serialize the four lanes
    logic [1:0] slot = '0;
    logic [23:0] held_address = '0;
    logic [3:0] held_sign = '0;
    int held_cycle = -1;
    logic [5:0] serial_address = '0;
    logic serial_sign = 0;
    int serial_cycle = -1;
    int serial_lane = 0;

    always @(posedge rom_clock) begin
        if (slot == 0) begin
            held_address <= address;
            held_sign <= sign;
            held_cycle <= output_cycle;
            serial_address <= address[5:0];
            serial_sign <= sign[0];
            serial_cycle <= output_cycle;
        end else begin
            serial_address <= held_address[6*slot +: 6];
            serial_sign <= held_sign[slot];
            serial_cycle <= held_cycle;
        end
        serial_lane <= int'(slot);
        slot <= slot + 1;
    end

    // delay the address as in the read benches
    logic [5:0] rom_address;
    logic [2:0] q;

    assign #30 rom_address = serial_address;

    drover_rom rom (
        .clk(rom_clock),
        .address(rom_address),
        .q(q)
    );

    // align the sign and tags with q
    logic q_sign = 0;
    int q_cycle = -1;
    int q_lane = 0;

    always @(posedge rom_clock) begin
        q_sign <= serial_sign;
        q_cycle <= serial_cycle;
        q_lane <= serial_lane;
    end

    // hold the expected values
    int word_frequency;
    int word_cycles = 0;
    int expected_accumulator [];
    int accumulator_read [];
    int expected_phase [][LANES];
    int expected_address [][LANES];
    int expected_sign [][LANES];
    int expected_magnitude [][LANES];

    int words = 0;
    int checks = 0;
    int failures = 0;
    int word_failures = 0;
    int dump = 0;

    task automatic fail(input string message);
        failures++;
        word_failures++;
        if (word_failures <= SHOWN) $display("FAIL F=%0d %s", word_frequency, message);
    endtask

    // Read the accumulator bit by bit. Its bit b (7 to 2) holds the phase after a word from stage 2b - 1 of
    // that word, so bit 7 completes a word's value 13 word clocks after the word is sampled.
    always @(negedge word_clock)
        for (int b = 2; b < 8; b++) begin
            int cycle;
            cycle = sampled_cycle - (2 * b - 1);
            if (cycle >= 0 && cycle < word_cycles) begin
                if (b == 2) accumulator_read[cycle] = 0;
                accumulator_read[cycle] |= int'(dut.phase[b]) << b;
                if (b == 7) begin
                    checks++;
                    if (accumulator_read[cycle] != expected_accumulator[cycle])
                        fail($sformatf("cycle %0d: accumulator %0d, expected %0d", cycle, accumulator_read[cycle],
                                       expected_accumulator[cycle]));
                end
            end
        end

    // check the lane outputs
    always @(negedge word_clock)
        if (output_cycle >= 0 && output_cycle < word_cycles) begin
            int cycle;
            cycle = output_cycle;
            for (int lane = 0; lane < LANES; lane++) begin
                checks++;
                if (int'(address[6*lane +: 6]) != expected_address[cycle][lane]
                    || int'(sign[lane]) != expected_sign[cycle][lane])
                    fail($sformatf("cycle %0d lane %0d phase %0d: address %0d sign %0d, expected %0d %0d", cycle,
                                   lane, expected_phase[cycle][lane], address[6*lane +: 6], sign[lane],
                                   expected_address[cycle][lane], expected_sign[cycle][lane]));
            end
        end

    // check and dump the ROM output
    always @(negedge rom_clock)
        if (q_cycle >= 0 && q_cycle < word_cycles) begin
            checks++;
            if (int'(q) != expected_magnitude[q_cycle][q_lane] || int'(q_sign) != expected_sign[q_cycle][q_lane])
                fail($sformatf("cycle %0d lane %0d phase %0d: ROM magnitude %0d sign %0d, expected %0d %0d",
                               q_cycle, q_lane, expected_phase[q_cycle][q_lane], q, q_sign,
                               expected_magnitude[q_cycle][q_lane], expected_sign[q_cycle][q_lane]));
            if (dump != 0) $fdisplay(dump, "%0d", q_sign ? -(2 * int'(q) + 1) : 2 * int'(q) + 1);
        end

    // read one reference line
    function automatic void read_cycle(input int file, input int cycle);
        string line;
        int fields [18];
        if ($fgets(line, file) == 0) $fatal(1, "logic_bench: reference ends inside word %0d", word_frequency);
        if ($sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", fields[0], fields[1],
                    fields[2], fields[3], fields[4], fields[5], fields[6], fields[7], fields[8], fields[9],
                    fields[10], fields[11], fields[12], fields[13], fields[14], fields[15], fields[16],
                    fields[17]) != 18 || fields[0] != cycle)
            $fatal(1, "logic_bench: unreadable reference line for word %0d cycle %0d: %s", word_frequency, cycle,
                   line);
        expected_accumulator[cycle] = fields[1];
        for (int lane = 0; lane < LANES; lane++) begin
            expected_phase[cycle][lane] = fields[2 + 4 * lane];
            expected_address[cycle][lane] = fields[3 + 4 * lane];
            expected_sign[cycle][lane] = fields[4 + 4 * lane];
            expected_magnitude[cycle][lane] = fields[5 + 4 * lane];
        end
    endfunction

    // run one frequency word
    task automatic run_word(input int file, input int frequency_word, input int cycles);
        // Hold reset for three word clocks, so that no sample of the previous word is left in the serializer
        // or the ROM when the new reference is loaded.
        @(negedge word_clock);
        reset = 1;
        frequency = 8'(frequency_word);
        repeat (FLUSH) @(negedge word_clock);

        // load the reference
        word_frequency = frequency_word;
        word_failures = 0;
        expected_accumulator = new[cycles];
        accumulator_read = new[cycles];
        expected_phase = new[cycles];
        expected_address = new[cycles];
        expected_sign = new[cycles];
        expected_magnitude = new[cycles];
        for (int cycle = 0; cycle < cycles; cycle++) read_cycle(file, cycle);
        word_cycles = cycles;
        if (dump != 0) $fdisplay(dump, "word %0d %0d", word_frequency, LANES * word_cycles);

        // release reset and wait for the last lane to leave the ROM
        reset = 0;
        repeat (cycles + latency + FLUSH) @(negedge word_clock);
        word_cycles = 0;
        words++;
        $display("word %0d: %0d word clocks, %0d failures%s", word_frequency, cycles, word_failures,
                 word_failures > SHOWN ? $sformatf(" (%0d not shown)", word_failures - SHOWN) : "");
    endtask

    initial begin
        string path;
        string line;
        int file;
        int next_latency;
        int next_frequency;
        int next_cycles;

        // open the reference and the dump
        if (!$value$plusargs("reference=%s", path)) $fatal(1, "logic_bench: no +reference=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "logic_bench: cannot open %s", path);
        if ($value$plusargs("dump=%s", path)) begin
            dump = $fopen(path, "w");
            if (dump == 0) $fatal(1, "logic_bench: cannot write %s", path);
            $fdisplay(dump, "# signed ROM output in half table steps, written by logic/tb/logic_bench.sv");
        end

        // Skip comment lines with if rather than continue: Verilator 5.046 loses a variable's updates after a
        // timing control in a loop body that has a continue.
        while ($fgets(line, file) != 0)
            if (line.len() > 1 && line[0] != "#") begin
                if ($sscanf(line, "latency %d", next_latency) == 1 && next_latency >= 0)
                    latency = next_latency;
                else begin
                    if ($sscanf(line, "word %d %d", next_frequency, next_cycles) != 2 || next_cycles < 1)
                        $fatal(1, "logic_bench: unreadable reference line: %s", line);
                    if (latency < 0) $fatal(1, "logic_bench: the reference gives no latency before word %0d",
                                            next_frequency);
                    run_word(file, next_frequency, next_cycles);
                end
            end
        $fclose(file);
        if (dump != 0) $fclose(dump);

        $display("logic_bench done: %0d words, %0d checks, %0d failures", words, checks, failures);
        $finish;
    end

endmodule

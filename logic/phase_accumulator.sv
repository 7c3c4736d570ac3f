// Phase accumulator, four phases per word clock
module phase_accumulator (
    input  logic        clk,
    input  logic        reset,
    input  logic [7:0]  frequency,
    output logic [23:0] address,
    output logic [3:0]  sign
);

    // A word's addresses and signs leave LATENCY word clocks after its frequency and reset are sampled. The slow
    // corner leaves about 0.4 ns of a cycle for logic, so no register-to-register path holds more than one gate,
    // and the accumulator and the lane adders ripple one bit every two clocks.
    localparam int LATENCY = 16;
    localparam int LANES = 4;
    localparam int ALIGNED = LATENCY - 1;

    logic [7:0] word [ALIGNED];
    logic       cleared [ALIGNED];

    // sample and delay the inputs
    always_ff @(posedge clk) begin
        word[0] <= frequency;
        cleared[0] <= reset;
        for (int stage = 1; stage < ALIGNED; stage++) begin
            word[stage] <= word[stage - 1];
            cleared[stage] <= cleared[stage - 1];
        end
    end

    // Bit b of phase[7:2] adds step bit b, frequency bit b - 2, to a word in stage 2b - 2, two clocks after bit
    // b - 1 did. Reset travels with the words, so every bit clears on the same word and restarts on the next.
    logic [7:2] phase;
    logic [7:2] step, step_inverse, step_late;
    logic [7:2] carry;
    logic [7:2] if_one, if_zero;

    always_ff @(posedge clk) begin
        // take no carry into bit 2
        carry[2] <= 1'b0;

        for (int b = 2; b < 8; b++) begin
            // gate the step bit with reset
            step[b] <= ~cleared[2*b - 4] & word[2*b - 4][b - 2];
            step_inverse[b] <= ~cleared[2*b - 4] & ~word[2*b - 4][b - 2];

            // choose the next phase bit for either value
            if_zero[b] <= step[b] ^ carry[b];
            if_one[b] <= step_inverse[b] ^ carry[b];
            step_late[b] <= step[b];

            // Advance the phase bit and pass its carry on. Outside reset if_zero is the step bit xor the carry in,
            // so the carry out is the phase bit where those two differ and the step bit where they agree.
            phase[b] <= phase[b] ? if_one[b] : if_zero[b];
            if (b < 7) carry[b + 1] <= if_zero[b] ? phase[b] : step_late[b];
        end
    end

    // Lanes 1 and 2 add F and 2F to the phase, and lane 3 adds F to lane 2, so bit b of lane k is ready in
    // stage 2b - 1 + depth(k).
    function automatic int depth(input int k);
        return k == 0 ? 0 : k == 3 ? 2 : 1;
    endfunction

    function automatic int base(input int k);
        return k == 3 ? 2 : 0;
    endfunction

    function automatic logic offset(input int k, input logic [7:0] value, input int b);
        return k == 2 ? value[b - 1] : value[b];
    endfunction

    // Each lane moves down a line of registers, one stage per clock. Bit b joins the line in the stage where
    // it is ready, so the bits of one word meet at the end of the line.
    logic [7:0] lane [ALIGNED + 1][LANES];
    logic [7:2] partial [LANES];
    logic [7:2] lane_carry [LANES];

    always_ff @(posedge clk) begin
        // move the lines on
        for (int stage = 1; stage <= ALIGNED; stage++)
            for (int k = 0; k < LANES; k++) lane[stage][k] <= lane[stage - 1][k];

        // copy the phase into lane 0
        for (int b = 2; b < 8; b++) lane[2*b - 1][0][b] <= phase[b];

        // Add the offsets bit by bit, partial being the offset bit xor the carry in. Lanes 1 and 2 take no carry
        // into bit 2, as the phase's low bits are zero; lane 3 adds F[1:0] to {F[0], 0} and carries F[1] & F[0].
        for (int k = 1; k < LANES; k++) begin
            lane_carry[k][2] <= k == 3 && word[depth(k)][1] && word[depth(k)][0];
            for (int b = 2; b < 8; b++) begin
                partial[k][b] <= offset(k, word[2*b - 3 + depth(k)], b) ^ lane_carry[k][b];
                lane[2*b - 1 + depth(k)][k][b] <= lane[2*b - 2 + depth(k)][base(k)][b] ^ partial[k][b];
                if (b < 7)
                    lane_carry[k][b + 1] <= partial[k][b] ? lane[2*b - 2 + depth(k)][base(k)][b]
                                                          : offset(k, word[2*b - 2 + depth(k)], b);
            end
        end

        // take the low bits, (kF)[1:0], from the word
        for (int k = 0; k < LANES; k++) lane[ALIGNED][k][1:0] <= 2'(k * word[ALIGNED - 1]);
    end

    // fold each lane into the quarter wave: bit 7 is the sign, bit 6 mirrors the address
    always_ff @(posedge clk)
        for (int k = 0; k < LANES; k++) begin
            address[6*k +: 6] <= lane[ALIGNED][k][6] ? ~lane[ALIGNED][k][5:0] : lane[ALIGNED][k][5:0];
            sign[k] <= lane[ALIGNED][k][7];
        end

endmodule

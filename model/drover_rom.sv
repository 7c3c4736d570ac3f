// drover-rom real-number model
`timescale 1ps / 1fs

module drover_rom (
    input  logic       clk,
    input  logic [5:0] address,
    output logic [2:0] q
);

    `include "drover_rom_table.svh"

    localparam int ROWS = 8;
    localparam int COLUMNS = 8;
    localparam int ROW = 0;
    localparam int COLUMN = 1;
    localparam int BOTH = 2;

    // stage delays in ps, typical until a parameter file sets them
    real t_buffer = 11.0;
    real t_nor3_row = 21.0;
    real t_nor3_column = 7.0;
    real t_word = 5.0;
    real t_select = 14.0;
    real t_wire_word = 1.0;
    real t_wire_select = 4.0;
    real t_sense_row = 30.0;
    real t_sense_column = 30.0;
    real t_tail = 5.0;

    // bit-line term: t_p = C_bit dV / (I_on - I_off), in fF, V and mA, which gives ps
    real c_cell_row = 3.0;
    real c_cell_column = 3.0;
    real c_line [PLANES][COLUMNS][2];
    real i_on = 0.6;
    real i_cell_off = 0.0;
    real dv_row = 0.14;
    real dv_low = 0.3;
    real dv_high = 0.4;

    int cells_on_line [PLANES][COLUMNS][2];

    // state of the read in flight
    logic [5:0] previous;
    logic [5:0] current;
    realtime changed_at;
    real access [PLANES];
    int reads;
    bit report;

    function automatic logic stored(input logic [5:0] word, input int plane);
        return |((TABLE[word] >> plane) & 3'b001);
    endfunction

    // count the cells on each line and read the parameter file
    initial begin
        string path;
        string name;
        real value;
        int file;
        int plane;
        int column;
        int side;

        for (plane = 0; plane < PLANES; plane++)
            for (column = 0; column < COLUMNS; column++) begin
                cells_on_line[plane][column] = '{0, 0};
                c_line[plane][column] = '{15.0, 15.0};
                for (int row = 0; row < ROWS; row++) begin
                    side = int'(stored(6'(ROWS * row + column), plane));
                    cells_on_line[plane][column][side] += 1;
                end
            end

        report = $test$plusargs("drover_report");
        if ($value$plusargs("drover_parameters=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "drover_rom: cannot open %s", path);
            while ($fscanf(file, "%s %f\n", name, value) == 2) begin
                if (name == "t_buffer_ps") t_buffer = value;
                else if (name == "t_nor3_row_ps") t_nor3_row = value;
                else if (name == "t_nor3_column_ps") t_nor3_column = value;
                else if (name == "t_word_ps") t_word = value;
                else if (name == "t_select_ps") t_select = value;
                else if (name == "t_wire_word_ps") t_wire_word = value;
                else if (name == "t_wire_select_ps") t_wire_select = value;
                else if (name == "t_sense_row_ps") t_sense_row = value;
                else if (name == "t_sense_column_ps") t_sense_column = value;
                else if (name == "t_tail_ps") t_tail = value;
                else if (name == "c_cell_row_ff") c_cell_row = value;
                else if (name == "c_cell_column_ff") c_cell_column = value;
                else if (name == "i_on_ma") i_on = value;
                else if (name == "i_cell_off_ma") i_cell_off = value;
                else if (name == "dv_row_v") dv_row = value;
                else if (name == "dv_low_v") dv_low = value;
                else if (name == "dv_high_v") dv_high = value;
                else if ($sscanf(name, "c_line_ff.%d.%d.%d", plane, column, side) == 3
                         && plane < PLANES && column < COLUMNS && side < 2)
                    c_line[plane][column][side] = value;
                else $fatal(1, "drover_rom: unknown parameter %s in %s", name, path);
            end
            if (!$feof(file)) $fatal(1, "drover_rom: unreadable line in %s", path);
            $fclose(file);
        end
    end

    // kind of step: row, column or both
    function automatic int step_kind(input logic [5:0] from, input logic [5:0] to);
        if (from[5:3] != to[5:3] && from[2:0] != to[2:0]) return BOTH;
        if (from[5:3] != to[5:3]) return ROW;
        return COLUMN;
    endfunction

    // decoder path: the slower of the row and column paths that switch
    function automatic real decode_delay(input logic [5:0] from, input logic [5:0] to);
        real row_path = t_nor3_row + t_word + t_wire_word;
        real column_path = t_nor3_column + t_select + t_wire_select;
        case (step_kind(from, to))
            ROW: return t_buffer + row_path;
            COLUMN: return t_buffer + column_path;
            default: return t_buffer + (row_path > column_path ? row_path : column_path);
        endcase
    endfunction

    // bit line: the line opposite the new cell falls by delta on a row step, or from its idle level, which is
    // higher when the old word line has a cell on that line
    function automatic real bit_line_delay(input logic [5:0] from, input logic [5:0] to, input int plane);
        logic falling = !stored(to, plane);
        int cells = cells_on_line[plane][to[2:0]][falling];
        bit row_step = step_kind(from, to) == ROW;
        real c_bit = cells * (row_step ? c_cell_row : c_cell_column) + c_line[plane][to[2:0]][falling];
        real dv = row_step ? dv_row : stored({from[5:3], to[2:0]}, plane) == falling ? dv_high : dv_low;
        return c_bit * dv / (i_on - cells * i_cell_off);
    endfunction

    // old column: its pull-up keeps feeding the old data line until a cell of the new word line lifts its line
    function automatic real tail_delay(input logic [5:0] from, input logic [5:0] to, input int plane);
        logic pulled = !stored(from, plane);
        if (from[2:0] == to[2:0]) return 0.0;
        return stored({to[5:3], from[2:0]}, plane) == pulled ? 0.0 : t_tail;
    endfunction

    // access of one plane, zero when its latch input does not move
    function automatic real access_time(input logic [5:0] from, input logic [5:0] to, input int plane);
        real sense;
        if (from == to || stored(from, plane) == stored(to, plane)) return 0.0;
        sense = step_kind(from, to) == ROW ? t_sense_row : t_sense_column + tail_delay(from, to, plane);
        return decode_delay(from, to) + bit_line_delay(from, to, plane) + sense;
    endfunction

    // new address: start the read
    always @(address) begin
        previous = current;
        current = address;
        changed_at = $realtime;
        for (int plane = 0; plane < PLANES; plane++) access[plane] = access_time(previous, current, plane);
        if (report)
            $display("drover_rom read %0d: %0d to %0d, access_ps %.2f %.2f %.2f", reads, previous, current,
                     access[0], access[1], access[2]);
        reads++;
    end

    // latch each plane on the rising clock edge, which keeps the old bit if the read is late
    always @(posedge clk) begin
        for (int plane = 0; plane < PLANES; plane++)
            if ($realtime - changed_at >= access[plane]) q[plane] <= stored(current, plane);
    end

    initial begin
        q = '0;
        current = '0;
        previous = '0;
        changed_at = 0;
        reads = 0;
        for (int plane = 0; plane < PLANES; plane++) access[plane] = 0.0;
    end

endmodule

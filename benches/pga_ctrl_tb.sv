// =============================================================================
// pga_ctrl_tb.sv    Truth table of the gain decoder and trim legs
// =============================================================================

`timescale 1ns/1ps

module pga_ctrl_tb;

    logic [2:0] code;
    logic [5:0] trim;
    logic [4:0] select;
    logic [5:0] legs;
    int         mismatches = 0;

    pga_ctrl dut (
        .gain0   (code[0]),
        .gain1   (code[1]),
        .gain2   (code[2]),
        .trim0   (trim[0]),
        .trim1   (trim[1]),
        .trim2   (trim[2]),
        .trim3   (trim[3]),
        .trim4   (trim[4]),
        .trim5   (trim[5]),
        .sel0    (select[0]),
        .sel1    (select[1]),
        .sel2    (select[2]),
        .sel3    (select[3]),
        .sel4    (select[4]),
        .legsel0 (legs[0]),
        .legsel1 (legs[1]),
        .legsel2 (legs[2]),
        .legsel3 (legs[3]),
        .legsel4 (legs[4]),
        .legsel5 (legs[5])
    );

    // Code k selects gain 2^k for k = 0 to 4, and codes 5 to 7 select gain 1
    function automatic logic [4:0] expected_select(input logic [2:0] value);
        return (value <= 3'd4) ? 5'b00001 << value : 5'b00001;
    endfunction

    // Each leg follows its trim pin, whatever the gain code
    initial begin
        for (int value = 0; value < 8; value++) begin
            for (int word = 0; word < 64; word++) begin
                code = value[2:0];
                trim = word[5:0];
                #10;
                if (select !== expected_select(code) || legs !== trim) begin
                    mismatches++;
                    $display("mismatch: code %0d trim %0d gives sel[4:0] = %b, legsel[5:0] = %b, expected %b, %b",
                             code, $signed(trim), select, legs, expected_select(code), trim);
                end
            end
        end

        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule

// =============================================================================
// pga_ctrl_tb.sv    Truth table of the gain decoder
// =============================================================================

`timescale 1ns/1ps

module pga_ctrl_tb;

    logic [2:0] code;
    logic [4:0] select;
    int         mismatches = 0;

    pga_ctrl dut (
        .gain0 (code[0]),
        .gain1 (code[1]),
        .gain2 (code[2]),
        .sel0  (select[0]),
        .sel1  (select[1]),
        .sel2  (select[2]),
        .sel3  (select[3]),
        .sel4  (select[4])
    );

    // Code k selects gain 2^k for k = 0 to 4, and codes 5 to 7 select gain 1
    function automatic logic [4:0] expected_select(input logic [2:0] value);
        return (value <= 3'd4) ? 5'b00001 << value : 5'b00001;
    endfunction

    initial begin
        for (int value = 0; value < 8; value++) begin
            code = value[2:0];
            #10;
            if (select !== expected_select(code)) begin
                mismatches++;
                $display("mismatch: code %0d gives sel[4:0] = %b, expected %b",
                         code, select, expected_select(code));
            end
        end

        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule

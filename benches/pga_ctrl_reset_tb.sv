// =============================================================================
// pga_ctrl_reset_tb.sv    Unknown outputs from driven gain and trim pins
// =============================================================================

`timescale 1ns/1ps

module pga_ctrl_reset_tb;

    logic [2:0] code;
    logic [5:0] trim;
    logic [4:0] select;
    logic [5:0] legs;
    int         unknowns = 0;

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

    // The RTL case falls to its default while the pins are unknown and gives
    // a known select, so only outputs after the pins are driven are judged
    initial begin
        code = 3'bxxx;
        trim = 6'bxxxxxx;
        #10;
        $display("pins unknown: sel[4:0] = %b, legsel[5:0] = %b", select, legs);

        for (int value = 0; value < 8; value++) begin
            for (int word = 0; word < 64; word++) begin
                code = 3'bxxx;
                trim = 6'bxxxxxx;
                #10;
                code = value[2:0];
                trim = word[5:0];
                #10;
                if ($isunknown(select) || $isunknown(legs)) begin
                    unknowns++;
                    $display("unknown: code %0d trim %0d gives sel[4:0] = %b, legsel[5:0] = %b",
                             value, $signed(word[5:0]), select, legs);
                end
            end
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule

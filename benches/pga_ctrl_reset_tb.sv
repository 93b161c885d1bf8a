// =============================================================================
// pga_ctrl_reset_tb.sv    Unknown selects from driven gain pins
// =============================================================================

`timescale 1ns/1ps

module pga_ctrl_reset_tb;

    logic [2:0] code;
    logic [4:0] select;
    int         unknowns = 0;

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

    // The RTL case falls to its default while the pins are unknown and gives
    // a known select, so only selects after the pins are driven are judged
    initial begin
        code = 3'bxxx;
        #10;
        $display("pins unknown: sel[4:0] = %b", select);

        for (int value = 0; value < 8; value++) begin
            code = 3'bxxx;
            #10;
            code = value[2:0];
            #10;
            if ($isunknown(select)) begin
                unknowns++;
                $display("unknown: code %0d gives sel[4:0] = %b", value, select);
            end
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule

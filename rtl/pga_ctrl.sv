// =============================================================================
// pga_ctrl.sv    Gain code to one-hot tap select, trim code to ladder legs
// =============================================================================

module pga_ctrl (
    input  logic gain0,
    input  logic gain1,
    input  logic gain2,
    input  logic trim0,
    input  logic trim1,
    input  logic trim2,
    input  logic trim3,
    input  logic trim4,
    input  logic trim5,
    output logic sel0,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4,
    output logic legsel0,
    output logic legsel1,
    output logic legsel2,
    output logic legsel3,
    output logic legsel4,
    output logic legsel5
);

    logic [2:0] code;
    logic [4:0] select;

    assign code = {gain2, gain1, gain0};

    // codes 5 to 7 fall back to gain 1
    always_comb begin
        case (code)
            3'd1:    select = 5'b00010;
            3'd2:    select = 5'b00100;
            3'd3:    select = 5'b01000;
            3'd4:    select = 5'b10000;
            default: select = 5'b00001;
        endcase
    end

    assign {sel4, sel3, sel2, sel1, sel0} = select;

    // The two's complement code goes to the legs as it is. pga_rnet inverts
    // the sign leg, so that legs held low with vdd_core absent give code 0.
    assign {legsel5, legsel4, legsel3, legsel2, legsel1, legsel0} =
        {trim5, trim4, trim3, trim2, trim1, trim0};

endmodule

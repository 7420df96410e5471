// Thick-oxide tie-high and tie-low outputs in the VDDH domain.
`timescale 1ns / 1ps
module ovs_tie (HI, LO);
    output HI;
    output LO;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

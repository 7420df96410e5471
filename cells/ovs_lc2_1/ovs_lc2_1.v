// Limited-contention level converter from VDDL to VDDH, Y follows A.
`timescale 1ns / 1ps
module ovs_lc2_1 (A, Y, VKEEP);
    input A;
    output Y;
    input VKEEP;

    buf (Y, A);
endmodule

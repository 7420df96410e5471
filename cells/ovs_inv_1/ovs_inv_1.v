// Thick-oxide inverter in the VDDH domain.
`timescale 1ns / 1ps
module ovs_inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule

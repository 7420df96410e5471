// Inverter from VDDL to VSS with its pMOS in a VDDL island.
`timescale 1ns / 1ps
module island_pmos (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule

// DCVS level converter from VDDL to VDDH, Y follows A.
`timescale 1ns / 1ps
module dcvs_thin (A, Y);
    input A;
    output Y;

    buf (Y, A);
endmodule

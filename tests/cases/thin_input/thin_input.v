// LC2 input stage: open-drain pull-downs N1 (on A high) and N2 (on A low).
`timescale 1ns / 1ps
module thin_input (A, N1, N2);
    input A;
    output N1;
    output N2;

    assign N1 = A ? 1'b0 : 1'bz;
    assign N2 = A ? 1'bz : 1'b0;
endmodule

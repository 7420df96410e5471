// Keeper bias for the LC2 converters, an analog level that the model leaves undriven.
`timescale 1ns / 1ps
module ovs_keepbias (VKEEP);
    output VKEEP;

    assign VKEEP = 1'bz;
endmodule

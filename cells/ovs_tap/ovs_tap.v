// NWell tie to VDDH and substrate tie to VSS; no logic.
`timescale 1ns / 1ps
module ovs_tap ();
endmodule

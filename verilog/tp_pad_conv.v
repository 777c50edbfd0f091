// ------------------------------------------------------------------
// tp_pad_conv.v    conventional reference pad, model
// ------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module tp_pad_conv (PAD, I, EN, ZN, VDD, VSS, IOVDD, IOVSS);
    inout  PAD;
    input  I;
    input  EN;
    output ZN;
    inout  VDD;
    inout  VSS;
    inout  IOVDD;
    inout  IOVSS;

    // EN high is receive mode
    assign PAD = EN ? 1'bz : I;
    assign ZN  = !PAD;
endmodule
`endcelldefine

// one-way analog pad for the pad ring's simulation, since in verilator the kit's two-way assigns never pass pad to padres
`timescale 1ns/1ps
module sg13g2_IOPadAnalog (iovdd, iovss, vdd, vss, pad, padres);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  inout pad;
  inout padres;

  // pad is read through a plain wire, because verilator gives a direct assign from one inout port to another
  // the enable of this module's own drive on pad, which is never on, and padres would float
  wire pad_level = pad;

  assign padres = pad_level;
endmodule

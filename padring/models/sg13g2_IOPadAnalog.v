// one-way model of the analog pad for the pad ring's simulation: padres follows pad, as it does on this chip, where nothing drives padres from the core side
`timescale 1ns/1ps
module sg13g2_IOPadAnalog (iovdd, iovss, vdd, vss, pad, padres);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  input pad;
  output padres;

  assign padres = pad;
endmodule

// an input port through the analog pad and lsdn_x1 into a register
module analog_pad_path (in, clk, rst_n, q);
  input in;
  input clk;
  input rst_n;
  output q;

  wire in_res;
  wire in_core;

  sg13g2_IOPadAnalog pad_in (.pad(in), .padres(in_res));
  lsdn_x1 shifter (.A(in_res), .Y(in_core));
  sg13g2_dfrbpq_1 capture (.D(in_core), .CLK(clk), .RESET_B(rst_n), .Q(q));
endmodule

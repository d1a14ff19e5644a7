// lsup_x1: A at VDD level to Y at IOVDD level; function only until its Liberty exists
module lsup_x1 (A, Y, POC);
  input A;
  output Y;
  input POC;

  assign Y = A;
endmodule

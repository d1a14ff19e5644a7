`timescale 1ns/1ps
module pad_loopback_tb;
  logic board;
  wire pad;
  wire padres;
  wire iovdd = 1'b1;
  wire iovss = 1'b0;
  wire vdd = 1'b1;
  wire vss = 1'b0;
  int lost;

  assign pad = board;

  sg13g2_IOPadAnalog analog_pad (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss), .pad(pad), .padres(padres));

  // board drives 0, 1, 0, 1 so that padres stuck at either level is seen
  initial begin
    lost = 0;
    for (int step = 0; step < 4; step++) begin
      board = step[0];
      #10;
      $display("step %0d pad %b padres %b", step, board, padres);
      if (padres !== board) lost++;
    end
    if (lost == 0) $display("BENCH PASS");
    else $display("BENCH FAIL %0d of 4 steps lost", lost);
    $finish;
  end
endmodule

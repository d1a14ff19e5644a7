`timescale 1ns/1ps

module padring_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic poc = 1'b1;
  wire status, shift_out, slow_out, held_out;
  wire shift_in, wide_in;
  real period_ns = 40.0;

  padring dut (.clk(clk), .rst_n(rst_n), .status(status), .shift_out(shift_out), .slow_out(slow_out),
               .held_out(held_out), .shift_in(shift_in), .wide_in(wide_in), .poc(poc));

  // board: shift_out returns on shift_in and slow_out on wide_in, each after a delay of its own and with no clock
  assign #3.1 shift_in = shift_out;
  assign #7.3 wide_in = slow_out;

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 40.0;
    forever #(period_ns / 2.0) clk = ~clk;
  end

  // watchdog: the phases below take about 700 cycles
  initial begin
    #(period_ns * 2000.0);
    $display("BENCH FAIL watchdog after 2000 cycles");
    $finish;
  end

  // reference model of the core, from the pads' side: isolation holds shift_in's copy low and wide_in's high
  logic [1:0] ref_reset;
  logic [5:0] ref_count;
  logic [1:0] ref_shift, ref_wide, ref_settle;
  logic ref_isolated, ref_loop, ref_wide_q, ref_slow, ref_enable;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_reset <= 2'b00;
    else ref_reset <= {ref_reset[0], 1'b1};
  end
  always @(posedge clk or negedge ref_reset[1]) begin
    if (!ref_reset[1]) begin
      ref_count <= 6'd0;
      ref_shift <= 2'b00;
      ref_wide <= 2'b00;
      ref_settle <= 2'd0;
      ref_isolated <= 1'b1;
      {ref_loop, ref_wide_q, ref_slow, ref_enable} <= 4'b0000;
    end else begin
      ref_count <= ref_count + 6'd1;
      ref_shift <= {ref_shift[0], shift_in & !ref_isolated};
      ref_wide <= {ref_wide[0], wide_in | ref_isolated};
      if (ref_settle == 2'd3) ref_isolated <= 1'b0;
      else ref_settle <= ref_settle + 2'd1;
      ref_loop <= ref_shift[1];
      ref_wide_q <= ref_wide[1];
      ref_slow <= ref_count[2];
      ref_enable <= !ref_isolated;
    end
  end

  // outputs are judged in the middle of each cycle, once reset has acted
  int errors = 0;
  int checked = 0;
  int held_high = 0;
  int status_edges = 0;
  bit judged = 1'b0;
  logic last_status = 1'b0;
  always @(negedge clk) begin
    if (judged) begin
      checked++;
      if (status !== ref_count[5] || shift_out !== ref_count[0] || slow_out !== ref_slow) begin
        errors++;
        $display("BENCH FAIL at %0t: status %b shift_out %b slow_out %b, expected %b %b %b", $time, status, shift_out,
                 slow_out, ref_count[5], ref_count[0], ref_slow);
      end
      if (held_out !== (!poc && ref_enable && (ref_loop ^ ref_wide_q))) begin
        errors++;
        $display("BENCH FAIL at %0t: held_out %b with poc %b, expected %b", $time, held_out, poc,
                 !poc && ref_enable && (ref_loop ^ ref_wide_q));
      end
      held_high += int'(held_out === 1'b1);
      status_edges += int'(status !== last_status);
      last_status = status;
    end
  end

  // stimuli change a quarter period after the judging edge, never on it
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #(period_ns / 4.0);
  endtask

  initial begin
    // reset with POC high, as the board holds it while the core supply comes up
    cycles(3);
    judged = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(20);
    poc = 1'b0;
    cycles(200);

    // POC high in the middle of operation holds held_out low whatever A and EN do
    poc = 1'b1;
    cycles(60);
    poc = 1'b0;
    cycles(150);

    // a second reset, with slow_out high, after every register has left its reset value; the outputs fall before
    // the next clock edge
    while (slow_out !== 1'b1) cycles(1);
    rst_n = 1'b0;
    #1;
    if ({status, shift_out, slow_out, held_out} !== 4'b0000) begin
      errors++;
      $display("BENCH FAIL at %0t: outputs %b %b %b %b in reset", $time, status, shift_out, slow_out, held_out);
    end
    cycles(4);
    rst_n = 1'b1;
    cycles(250);

    if (status_edges < 4) begin
      errors++;
      $display("BENCH FAIL: status changed %0d times", status_edges);
    end
    if (held_high == 0) begin
      errors++;
      $display("BENCH FAIL: held_out never rose");
    end
    $display("FIGURE cycles %0d", checked);
    if (errors == 0) $display("BENCH PASS");
    else $display("BENCH FAIL: %0d errors in %0d cycles", errors, checked);
    $finish;
  end

endmodule

module padring_core (
  input  logic clk,
  input  logic rst_n,
  input  logic shift_back,
  input  logic wide_back,
  output logic iso,
  output logic status,
  output logic shift_a,
  output logic slow_a,
  output logic held_a,
  output logic held_en
);

  // reset: asserted at once, released through two registers
  logic reset_meta, reset_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // counter to status and shift_out
  logic [5:0] count;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= '0;
    else count <= count + 6'd1;
  end

  // the board's copies of shift_out and slow_out have no clock of their own
  logic [1:0] shift_sync, wide_sync;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      shift_sync <= '0;
      wide_sync <= '0;
    end else begin
      shift_sync <= {shift_sync[0], shift_back};
      wide_sync <= {wide_sync[0], wide_back};
    end
  end

  // isolation, set by reset and cleared once both synchronisers hold values taken after release
  logic [1:0] settle;
  logic isolated;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      settle <= '0;
      isolated <= 1'b1;
    end else if (settle != 2'd3) begin
      settle <= settle + 2'd1;
    end else begin
      isolated <= 1'b0;
    end
  end

  // loopback and output registers
  logic loop_q, wide_q, slow_q, enable_q;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      loop_q <= 1'b0;
      wide_q <= 1'b0;
      slow_q <= 1'b0;
      enable_q <= 1'b0;
    end else begin
      loop_q <= shift_sync[1];
      wide_q <= wide_sync[1];
      slow_q <= count[2];
      enable_q <= !isolated;
    end
  end

  assign iso = isolated;
  assign status = count[5];
  assign shift_a = count[0];
  assign slow_a = slow_q;
  assign held_a = loop_q ^ wide_q;
  assign held_en = enable_q;

endmodule

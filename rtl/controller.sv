// ------------------------------------------------------------------------------
// controller.sv    frame sequencer and output word
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  thermo,
  output logic        rst,
  output logic        pre,
  output logic        ffo,
  output logic        hold,
  output logic        res,
  output logic        shift,
  output logic        up,
  output logic [13:0] dout,
  output logic        valid,
  output logic        ovr
);

  localparam logic [4:0] LAST = 5'd23;

  // Reset parks the counter past the last cycle, so the first edge after
  // release starts cycle 0.
  localparam logic [4:0] IDLE = 5'd31;

  // floor(n / 735) = (n * RECIPROCAL) >> 34 for every n below 2^24
  localparam logic [24:0] RECIPROCAL = 25'd23373972;

  logic [4:0]  cycle;
  logic [4:0]  next;
  logic [2:0]  ones;
  logic [10:0] weight;
  logic [10:0] step;
  logic [10:0] sum;
  logic [2:0]  first;

  logic [3:0]  residue;
  logic [12:0] count;
  logic [23:0] numerator;
  logic [48:0] product;
  logic [14:0] quotient;
  logic [13:0] word;
  logic        over;

  // ==== decision ====

  always_comb begin
    ones = '0;
    for (int k = 0; k < 7; k++)
      ones = ones + {2'b00, thermo[k]};
  end

  assign next   = (cycle >= LAST) ? 5'd0 : cycle + 5'd1;
  assign weight = 11'd21 - {6'd0, cycle};
  assign step   = weight * {8'd0, ones};

  // ==== word ====
  // count is K + 4 and residue is r + 4, so both stay unsigned. The second
  // residue count is the decision sampled at this same edge.

  always_comb begin
    if (first == 3'd7)
      residue = {1'b1, ones};
    else if (first == 3'd0)
      residue = {1'b0, ones};
    else
      residue = {1'b0, first} + 4'd4;
  end

  assign count     = {sum, 2'b00} + {9'd0, residue};
  assign numerator = {count, 11'd0} + 24'd442;
  assign product   = numerator * RECIPROCAL;
  assign quotient  = product[48:34];

  // DOUT = round(8192 * (K - 2943.5) / 2940) = quotient - 8213, clipped
  always_comb begin
    if (quotient < 15'd21)
      word = 14'h2000;
    else if (quotient > 15'd16404)
      word = 14'h1fff;
    else
      word = 14'(quotient - 15'd8213);
  end

  assign over = (first == 3'd7 && ones == 3'd7) || (first == 3'd0 && ones == 3'd0);

  // ==== registers ====

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= IDLE;
      sum   <= '0;
      first <= '0;
      dout  <= '0;
      valid <= 1'b0;
      ovr   <= 1'b0;
    end else begin
      cycle <= next;

      if (cycle == 5'd1)
        sum <= step;
      else if (cycle >= 5'd2 && cycle <= 5'd20)
        sum <= sum + step;

      if (cycle == 5'd22)
        first <= ones;

      valid <= (cycle == LAST);
      if (cycle == LAST) begin
        dout <= word;
        ovr  <= over;
      end
    end
  end

  // Reset holds both integrators in their cycle-0 reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst   <= 1'b1;
      pre   <= 1'b1;
      ffo   <= 1'b0;
      hold  <= 1'b0;
      res   <= 1'b0;
      shift <= 1'b0;
      up    <= 1'b0;
    end else begin
      rst   <= (next == 5'd0);
      pre   <= (next == 5'd0);
      ffo   <= (next >= 5'd21);
      hold  <= (next >= 5'd21);
      res   <= (next >= 5'd22);
      shift <= (next == LAST);
      up    <= (next == LAST) && (ones == 3'd7);
    end
  end

endmodule

// ------------------------------------------------------------------------------
// test_word_map.sv    controller word, flags and controls over every K
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_word_map;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b0;
  logic [6:0]  thermo = '0;
  logic        rst, pre, ffo, hold, res, shift, up;
  logic [13:0] dout;
  logic        valid, ovr;

  int failures = 0;
  int words    = 0;
  int unknown  = 0;
  int frames   = 0;
  int cycle    = 0;
  int first    = 0;
  int seed     = 1;

  controller dut (.*);

  always #20.833 clk = ~clk;

  // ==== stimulus ====

  // m ones at scrambled positions, so the count is checked, not the code
  function automatic logic [6:0] pattern(input int m);
    logic [6:0] bits = '0;
    int placed = 0;
    while (placed < m) begin
      int k = $urandom_range(6, 0);
      if (!bits[k]) begin
        bits[k] = 1'b1;
        placed++;
      end
    end
    return bits;
  endfunction

  function automatic int expected_word(input int k);
    real x = 8192.0 * (k - 2943.5) / 2940.0;
    int word = $rtoi($floor(x + 0.5));
    if (word > 8191)  word = 8191;
    if (word < -8192) word = -8192;
    return word;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("mismatch in frame %0d at cycle %0d: %s", frames, cycle, what);
  endtask

  // ==== checks after each edge ====

  task automatic check_controls;
    logic [6:0] got  = {rst, pre, ffo, hold, res, shift, up};
    logic [6:0] want = {cycle == 0, cycle == 0, cycle >= 21, cycle >= 21,
                        cycle >= 22, cycle == 23, cycle == 23 && first == 7};
    if (got !== want)
      fail($sformatf("controls %b, expected %b", got, want));
    if (valid !== (cycle == 0 && frames > 0))
      fail($sformatf("valid %b", valid));
  endtask

  // thermo is set at the falling edge and registered at the next rising edge
  task automatic step(input int m);
    @(negedge clk);
    thermo = pattern(m);
    @(posedge clk);
    #1;
    cycle = (cycle == 23) ? 0 : cycle + 1;
    check_controls();
  endtask

  // One frame from cycle 0; returns after the edge that starts the next cycle 0.
  task automatic frame(input int sum, input int c, input int c2);
    int rest = sum;
    int k;
    int r;
    int want;
    step($urandom_range(7, 0));
    for (int i = 1; i <= 20; i++) begin
      int m = (rest / (21 - i) > 7) ? 7 : rest / (21 - i);
      rest -= m * (21 - i);
      step(m);
    end
    if (rest != 0)
      fail("stimulus could not build the sum");
    step($urandom_range(7, 0));
    first = c;
    step(c);
    frames++;
    step(c2);

    r = (c == 7) ? 4 + c2 : (c == 0) ? c2 - 4 : c;
    k = 4 * sum + r;
    want = expected_word(k);
    words++;
    if ($signed(dout) !== want)
      fail($sformatf("K %0d: dout %0d, expected %0d", k, $signed(dout), want));
    if (ovr !== ((c == 7 && c2 == 7) || (c == 0 && c2 == 0)))
      fail($sformatf("K %0d: ovr %b (c %0d, c2 %0d)", k, ovr, c, c2));
  endtask

  // ==== sequence ====

  initial begin
    void'($urandom(seed));

    repeat (3) @(posedge clk);
    #1;
    if ($isunknown({rst, pre, ffo, hold, res, shift, up, dout, valid, ovr}))
      unknown++;
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    cycle = 0;
    check_controls();

    // every word K from -4 to 5891 through every residue encoding that reaches it
    for (int k = -4; k <= 5891; k++) begin
      for (int r = -4; r <= 11; r++) begin
        int sum;
        if ((k - r) % 4 != 0)
          continue;
        sum = (k - r) / 4;
        if (sum < 0 || sum > 1470)
          continue;
        if (r >= 1 && r <= 6)
          frame(sum, r, $urandom_range(7, 0));
        if (r >= 4)
          frame(sum, 7, r - 4);
        if (r <= 3)
          frame(sum, 0, r + 4);
      end
    end

    $display("words_checked = %0d", words);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    if (failures != 0 || unknown != 0)
      $fatal(1, "word map test failed");
    $finish;
  end

endmodule

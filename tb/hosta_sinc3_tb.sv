// Hosta sinc3 decimator testbench

`timescale 1ns / 1ps

module hosta_sinc3_tb;

  localparam real HalfPeriod = 97.65;

  logic               clk = 1'b0;
  logic               rst_n;
  logic [1:0]         mode;
  logic               bit_in;
  logic [24:0]        word_out;
  logic               word_valid;

  hosta_sinc3 dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .mode      (mode),
    .bit_in    (bit_in),
    .word_out  (word_out),
    .word_valid(word_valid)
  );

  always #(HalfPeriod) clk = ~clk;

  string       stimulus_path, expected_path;
  int          stimulus_file, expected_file;
  int          expected_count, checked, failures, extra, reported;
  logic [3:0]  stimulus;
  logic [24:0] expected;
  bit          armed;

  // Compare the word of the last edge with the next expected word
  task automatic check_output();
    if (!armed) return;
    if (word_valid === 1'b0) return;
    if (word_valid !== 1'b1) begin
      failures++;
      if (reported++ < 10) $fdisplay(32'h8000_0002, "unknown word_valid at %0t", $time);
      return;
    end
    if ($fscanf(expected_file, "%h\n", expected) != 1) begin
      extra++;
      failures++;
      return;
    end
    checked++;
    if (word_out !== expected) begin
      failures++;
      if (reported++ < 10)
        $fdisplay(32'h8000_0002, "word %0d: got %0d, expected %0d", checked - 1,
                  $signed(word_out), $signed(expected));
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) ||
        !$value$plusargs("expected=%s", expected_path) ||
        !$value$plusargs("words=%d", expected_count))
      $fatal(1, "usage: +stimulus=FILE +expected=FILE +words=N");
    stimulus_file = $fopen(stimulus_path, "r");
    expected_file = $fopen(expected_path, "r");
    if (stimulus_file == 0) $fatal(1, "cannot open %s", stimulus_path);
    if (expected_file == 0) $fatal(1, "cannot open %s", expected_path);

    // Drive each cycle at the falling edge, after checking the last rising edge
    rst_n  = 1'bx;
    mode   = 2'bxx;
    bit_in = 1'bx;
    while ($fscanf(stimulus_file, "%h\n", stimulus) == 1) begin
      @(negedge clk);
      check_output();
      rst_n  = stimulus[3];
      mode   = stimulus[2:1];
      bit_in = stimulus[0];
      if (!rst_n) armed = 1'b1;
    end
    @(negedge clk);
    check_output();

    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    if (extra > 0) $fdisplay(32'h8000_0002, "%0d words beyond the expected list", extra);
    if (checked != expected_count)
      $fatal(1, "checked %0d words, expected %0d", checked, expected_count);
    $finish(0);
  end

endmodule

// Hosta sinc3 decimator reset test

`timescale 1ns / 1ps

module hosta_sinc3_reset_tb;

  localparam real HalfPeriod = 97.65;
  localparam int  Periods = 5;

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic               bit_in = 1'bx;
  logic [21:0]        word_out;
  logic               word_valid;
  logic [22:0]        unknown;
  int                 words, count;
  integer             seed = 7;

  hosta_sinc3 dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .bit_in    (bit_in),
    .word_out  (word_out),
    .word_valid(word_valid)
  );

  always #(HalfPeriod) clk = ~clk;

  initial begin
    unknown = '0;

    // Run on unknown inputs, then on garbage with reset released
    repeat (20) @(negedge clk);
    repeat (300) begin
      @(negedge clk);
      rst_n  = 1'b1;
      bit_in = 1'($random(seed));
    end
    repeat (10) begin
      @(negedge clk);
      rst_n  = 1'bz;
      bit_in = 1'bx;
    end

    // Assert reset synchronously with the bit still unknown
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);

    // Release reset and watch every output bit for Periods decimation periods
    rst_n = 1'b1;
    bit_in = 1'($random(seed));
    repeat (Periods * 128) begin
      @(negedge clk);
      for (int i = 0; i < 22; i++)
        if ($isunknown(word_out[i])) unknown[i] = 1'b1;
      if ($isunknown(word_valid)) unknown[22] = 1'b1;
      if (word_valid === 1'b1) words++;
      bit_in = 1'($random(seed));
    end

    count = $countones(unknown);
    $fdisplay(32'h8000_0002, "decim_reset: %0d cycles after reset, %0d words seen",
              Periods * 128, words);
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule

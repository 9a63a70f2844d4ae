// Hosta sinc3 decimator reset test

`timescale 1ns / 1ps

module hosta_sinc3_reset_tb;

  localparam real HalfPeriod = 97.65;
  localparam int  Periods = 5;

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic [1:0]         mode = 2'bxx;
  logic               bit_in = 1'bx;
  logic [24:0]        word_out;
  logic               word_valid;
  logic [25:0]        unknown;
  int                 words, cycles, count;
  integer             seed = 7;

  hosta_sinc3 dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .mode      (mode),
    .bit_in    (bit_in),
    .word_out  (word_out),
    .word_valid(word_valid)
  );

  always #(HalfPeriod) clk = ~clk;

  // Run for a number of cycles on random bits, and mark every output bit seen unknown
  task automatic watch(input int length);
    repeat (length) begin
      @(negedge clk);
      for (int i = 0; i < 25; i++)
        if ($isunknown(word_out[i])) unknown[i] = 1'b1;
      if ($isunknown(word_valid)) unknown[25] = 1'b1;
      if (word_valid === 1'b1) words++;
      bit_in = 1'($random(seed));
      cycles++;
    end
  endtask

  initial begin
    unknown = '0;

    // Run on unknown inputs, then on garbage with reset released
    repeat (20) @(negedge clk);
    repeat (300) begin
      @(negedge clk);
      rst_n  = 1'b1;
      mode   = 2'($random(seed));
      bit_in = 1'($random(seed));
    end
    repeat (10) begin
      @(negedge clk);
      rst_n  = 1'bz;
      mode   = 2'bxx;
      bit_in = 1'bx;
    end

    // Assert reset synchronously with the bit still unknown and the mode set
    @(negedge clk);
    rst_n = 1'b0;
    mode  = 2'b00;
    repeat (3) @(negedge clk);

    // Release reset and watch every output bit for Periods decimation periods
    rst_n = 1'b1;
    bit_in = 1'($random(seed));
    watch(Periods * 128 - 37);

    // Change the mode mid-frame through every code and watch again
    mode = 2'b01;
    watch(Periods * 64 + 11);
    mode = 2'b10;
    watch(Periods * 256 - 90);
    mode = 2'b11;
    watch(Periods * 128 + 5);
    mode = 2'b10;
    watch(Periods * 256);
    mode = 2'b00;
    watch(Periods * 128);

    count = $countones(unknown);
    $fdisplay(32'h8000_0002, "decim_reset: %0d cycles after reset, %0d words seen",
              cycles, words);
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule

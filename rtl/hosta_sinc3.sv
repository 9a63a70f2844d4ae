// Hosta sinc3 decimator

module hosta_sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [21:0] word_out,
  output logic        word_valid
);

  localparam int Width = 22;

  // Read as two's complement, the raw full-scale result 2^21 would wrap to -2^21. The word
  // is therefore the raw result minus 2^20, from -2^20 to +2^20.
  localparam logic [Width-1:0] Offset = Width'(1) << 20;

  logic [6:0]       phase;
  logic [Width-1:0] integ1, integ2, integ3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic             strobe;

  // Integrate at fs
  // The sums wrap modulo 2^22. The combs' differences undo the wrap, because the raw
  // result (0 .. 2^21) fits in 22 bits.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + Width'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // Count the decimation phase
  always_ff @(posedge clk) begin
    if (!rst_n) phase <= '0;
    else        phase <= phase + 7'd1;
  end

  assign strobe = (phase == 7'd127);

  // Differentiate at fs / 128
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // Latch the word once a decimation period
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      word_out   <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= strobe;
      if (strobe) begin
        delay1   <= integ3;
        delay2   <= comb1;
        delay3   <= comb2;
        word_out <= comb3 - Offset;
      end
    end
  end

endmodule

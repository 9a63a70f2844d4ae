// Hosta sinc3 decimator

module hosta_sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        bit_in,
  output logic [24:0] word_out,
  output logic        word_valid
);

  localparam int Width = 25;

  // Decimation ratios as the decoder stores them
  localparam logic [1:0] By128 = 2'd0;
  localparam logic [1:0] By64  = 2'd1;
  localparam logic [1:0] By256 = 2'd2;

  // The raw result of a sinc3 by R runs from 0 to R^3. Aligned to the top of the word, full
  // scale is 2^24 in every mode, which reads as -2^24 in two's complement, so the word is
  // the aligned result minus 2^23.
  localparam logic [Width-1:0] Offset = Width'(1) << 23;

  logic [1:0]       selected, ratio;
  logic             restart;
  logic [7:0]       phase, last;
  logic [Width-1:0] integ1, integ2, integ3;
  logic [Width-1:0] delay1, delay2, delay3;
  logic [Width-1:0] comb1, comb2, comb3;
  logic [Width-1:0] aligned;
  logic             strobe;

  // Decode the mode, reading the unused code as by 128
  always_comb begin
    case (mode)
      2'b01:   selected = By64;
      2'b10:   selected = By256;
      default: selected = By128;
    endcase
  end

  // Hold the ratio in use
  always_ff @(posedge clk) ratio <= selected;

  // An edge that sees a new ratio clears the decimator as a reset does, so the words after
  // a mode change are exactly those after a reset.
  assign restart = !rst_n || (selected != ratio);

  // Integrate at fs
  // The sums wrap modulo 2^25. The combs' differences undo the wrap, because the raw
  // result (0 .. 2^24 at most) fits in 25 bits.
  always_ff @(posedge clk) begin
    if (restart) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + Width'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // Count the decimation phase up to the ratio's last cycle
  always_comb begin
    case (ratio)
      By64:    last = 8'd63;
      By256:   last = 8'd255;
      default: last = 8'd127;
    endcase
  end

  assign strobe = (phase == last);

  always_ff @(posedge clk) begin
    if (restart || strobe) phase <= '0;
    else                   phase <= phase + 8'd1;
  end

  // Differentiate at fs / R
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // Align the result to the top of the word
  always_comb begin
    case (ratio)
      By64:    aligned = comb3 << 6;
      By256:   aligned = comb3;
      default: aligned = comb3 << 3;
    endcase
  end

  // Latch the word once a decimation period
  always_ff @(posedge clk) begin
    if (restart) begin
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
        word_out <= aligned - Offset;
      end
    end
  end

endmodule

// Correction table, 15 words of 7 bits with a scan chain
module trim_table (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         shift,
  input  logic         scan_in,
  input  logic         write_enable,
  input  logic [3:0]   write_index,
  input  logic [6:0]   write_word,
  output logic [104:0] words,
  output logic         scan_out
);

  logic [6:0] word [1:15];

  // Word 1 leaves first, MSB first, and scan_in enters behind the LSB of word 15
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 1; k <= 15; k++)
        word[k] <= 7'd64;
    end else if (write_enable) begin
      word[write_index] <= write_word;
    end else if (shift) begin
      for (int k = 1; k < 15; k++)
        word[k] <= {word[k][5:0], word[k + 1][6]};
      word[15] <= {word[15][5:0], scan_in};
    end

  assign scan_out = word[1][6];

  // Flat view, word k in bits 7k-7 to 7k-1
  always_comb
    for (int k = 1; k <= 15; k++)
      words[7*(k - 1) +: 7] = word[k];

endmodule

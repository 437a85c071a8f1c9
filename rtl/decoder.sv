// Thermometer decoder and calibration word select. The word of the present count is picked by
// an AND-OR of one-hot terms made from the thermometer bits, because a variable part-select of
// the table synthesises into a barrel shifter that misses the 4 ns clock.
module decoder (
  input  logic [9:0]   data,
  input  logic [104:0] table_words,
  output logic [14:0]  msb,
  output logic [5:0]   lsb,
  output logic [6:0]   cal
);

  logic [3:0]  count;
  logic [15:0] thermometer;
  logic [15:0] select;

  assign count = data[9:6];
  assign lsb = data[5:0];

  always_comb
    for (int i = 0; i < 15; i++)
      msb[i] = i < count;

  // One-hot count. There is no msb[15], so we read it as 0 and count 15 keeps its term.
  assign thermometer = {1'b0, msb};

  always_comb begin
    select[0] = ~thermometer[0];
    for (int i = 1; i < 16; i++)
      select[i] = thermometer[i - 1] & ~thermometer[i];
  end

  // Word select. Code 0 has no unit switched, so its term gives 64, no correction.
  always_comb begin
    cal = {7{select[0]}} & 7'd64;
    for (int i = 1; i < 16; i++)
      cal = cal | ({7{select[i]}} & table_words[7*(i - 1) +: 7]);
  end

endmodule

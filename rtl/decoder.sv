// Thermometer decoder and calibration word select
module decoder (
  input  logic [9:0]   data,
  input  logic [104:0] table_words,
  output logic [14:0]  msb,
  output logic [5:0]   lsb,
  output logic [6:0]   cal
);

  logic [3:0] count;

  assign count = data[9:6];
  assign lsb = data[5:0];

  always_comb
    for (int i = 0; i < 15; i++)
      msb[i] = i < count;

  // Code 0 has no unit switched, so no correction
  assign cal = count == 0 ? 7'd64 : table_words[7*(count - 1) +: 7];

endmodule

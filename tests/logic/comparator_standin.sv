// Behavioural trim comparator and current array for the logic testbenches
module comparator_standin (
  input  logic        clk,
  input  logic        cmp_en,
  input  logic        cmp_chop,
  input  logic [14:0] msb_t,
  input  logic        lsb_t,
  input  logic [6:0]  cal_t,
  output logic        cmp_out
);

  // Currents in I_u, offset in calibration words of 0.25 I_u
  real unit_current [1:15];
  real reference_current;
  real pedestal_current;
  real offset_words;

  real trimp_current;
  real trimn_current;
  real input_current;

  initial begin
    for (int i = 1; i <= 15; i++)
      unit_current[i] = 64.0;
    reference_current = 64.0;
    pedestal_current = 16.0;
    offset_words = 0.0;
    cmp_out = 1'b0;
  end

  // Decision at the falling edge. The plus node sits above the minus node when TRIMP carries
  // less current than TRIMN, and chopping crosses the inputs but not the offset. As in the
  // switch cell, t alone steers a source onto its trim node, whatever d says.
  always @(negedge clk) begin
    trimp_current = 0.0;
    for (int i = 1; i <= 15; i++)
      if (msb_t[i - 1])
        trimp_current += unit_current[i];
    for (int j = 0; j < 7; j++)
      if (cal_t[j])
        trimp_current += 0.25 * (1 << j);
    trimn_current = lsb_t ? reference_current + pedestal_current : 0.0;

    input_current = cmp_chop ? trimp_current - trimn_current : trimn_current - trimp_current;
    if (cmp_en)
      cmp_out <= input_current + 0.25 * offset_words > 0.0;
    else
      cmp_out <= 1'b0;
  end

  // The decision is only promised up to the next rising edge, so we spoil it shortly after
  // to catch a late sample.
  always @(posedge clk)
    cmp_out <= #1 1'bx;

endmodule

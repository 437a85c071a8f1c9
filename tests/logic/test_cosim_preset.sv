`timescale 1ns/1ps
// Table preset of the cosimulation wrapper, read back through the decoder
module test_cosim_preset;

  logic clk = 1'b0;

  always #25 clk = ~clk;

  logic        rst_n = 1'b0;
  logic [9:0]  data = '0;
  wire  [15:0] in_vec = {clk, rst_n, 1'b0, 1'b0, 1'b0, 1'b0, data};
  wire  [55:0] out_vec;
  wire  [6:0]  cal_d = out_vec[18:12];
  wire         trim_done = out_vec[2];

  nuncal_logic_cosim wrapper (
    .in_vec   (in_vec),
    .out_high (out_vec[55:32]),
    .out_low  (out_vec[31:0])
  );

  int failures = 0;
  int expected [1:15] = '{70, 58, 64, 127, 1, 99, 64, 63, 65, 12, 80, 64, 100, 33, 64};

  // A refused file leaves the reset table
  initial
    if ($test$plusargs("expect_reset"))
      for (int k = 1; k <= 15; k++)
        expected[k] = 64;

  task automatic check_words(input string when);
    for (int k = 1; k <= 15; k++) begin
      data = 10'(k << 6);
      repeat (3) @(negedge clk);
      if (cal_d !== 7'(expected[k])) begin
        failures++;
        $display("FAIL %s word %0d: got %0d, expected %0d", when, k, cal_d, expected[k]);
      end
    end
    data = '0;
    repeat (2) @(negedge clk);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_words("preset");

    // A second reset loads the same words again
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_words("after reset");

    if (trim_done !== 1'b0) begin
      failures++;
      $display("FAIL trim_done set without a trim");
    end
    $display("RESULT test_cosim_preset failures=%0d", failures);
    $finish;
  end

endmodule

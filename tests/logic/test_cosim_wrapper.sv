`timescale 1ns/1ps
// Cosimulation wrapper: vector order, output delay and a trim through the vectors
module test_cosim_wrapper;

  logic clk = 1'b0;

  always #25 clk = ~clk;

  logic        rst_n = 1'b0;
  logic        trim = 1'b0;
  logic        scan_en = 1'b0;
  logic        scan_in = 1'b0;
  logic [9:0]  data = '0;
  wire         cmp_out;
  wire  [15:0] in_vec = {clk, rst_n, trim, scan_en, scan_in, cmp_out, data};
  wire  [55:0] out_vec;

  nuncal_logic_cosim #(.CLK_TO_Q_PS(150)) wrapper (
    .in_vec   (in_vec),
    .out_high (out_vec[55:32]),
    .out_low  (out_vec[31:0])
  );

  // Output fields, MSB first
  wire [14:0] msb_d = out_vec[55:41];
  wire [14:0] msb_t = out_vec[40:26];
  wire [5:0]  lsb_d = out_vec[25:20];
  wire        lsb_t = out_vec[19];
  wire [6:0]  cal_d = out_vec[18:12];
  wire [6:0]  cal_t = out_vec[11:5];
  wire        cmp_en = out_vec[4];
  wire        cmp_chop = out_vec[3];
  wire        trim_done = out_vec[2];
  wire        trim_fault = out_vec[1];
  wire        scan_out = out_vec[0];

  comparator_standin standin (
    .clk      (clk),
    .cmp_en   (cmp_en),
    .cmp_chop (cmp_chop),
    .msb_t    (msb_t),
    .lsb_t    (lsb_t),
    .cal_t    (cal_t),
    .cmp_out  (cmp_out)
  );

  int failures = 0;

  task automatic check(input string what, input logic [63:0] got, input logic [63:0] expected);
    if (got !== expected) begin
      failures++;
      $display("FAIL %s: got %0h, expected %0h", what, got, expected);
    end
  endtask

  wire [55:0] core_outputs = {
    wrapper.core.msb_d, wrapper.core.msb_t, wrapper.core.lsb_d, wrapper.core.lsb_t,
    wrapper.core.cal_d, wrapper.core.cal_t, wrapper.core.cmp_en, wrapper.core.cmp_chop,
    wrapper.core.trim_done, wrapper.core.trim_fault, wrapper.core.scan_out};

  // Every output 100 ps after a rising edge still holds its old value, and at 200 ps the new one
  int delay_errors = 0;
  int order_errors = 0;
  logic [55:0] before_edge;

  always @(posedge clk) begin
    before_edge = out_vec;
    #0.1;
    if (out_vec !== before_edge)
      delay_errors++;
    #0.1;
    if (out_vec !== core_outputs)
      delay_errors++;
  end

  // Inputs reach the core ports in order
  always @(negedge clk)
    if ({wrapper.core.clk, wrapper.core.rst_n, wrapper.core.trim, wrapper.core.scan_en,
         wrapper.core.scan_in, wrapper.core.cmp_out, wrapper.core.data} !== in_vec)
      order_errors++;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // Field positions from a known decode: DATA = 4 units and LSB pattern 0b100101
    data = 10'b0100_100101;
    repeat (3) @(negedge clk);
    check("msb_d field", msb_d, 15'b000_0000_0000_1111);
    check("lsb_d field", lsb_d, 6'b100101);
    check("cal_d field", cal_d, 64);
    check("scan_out field", scan_out, 1);
    check("flags", {lsb_t, cal_t, cmp_en, cmp_chop, trim_done, trim_fault}, 0);

    // A trim with the trace on stdout
    for (int i = 1; i <= 15; i++)
      standin.unit_current[i] = 64.0 + 0.3 * ((i * 7) % 5 - 2);
    standin.offset_words = 2.6;
    trim = 1'b1;
    repeat (160) @(negedge clk);
    check("trim_done", trim_done, 1);
    check("trim_fault", trim_fault, 0);
    check("delay errors", delay_errors, 0);
    check("order errors", order_errors, 0);
    $display("RESULT test_cosim_wrapper failures=%0d", failures);
    $finish;
  end

endmodule

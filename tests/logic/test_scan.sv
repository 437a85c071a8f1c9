`timescale 1ns/1ps
// Scan order: word 1 first, MSB first, read back through the decoder and the chain
module test_scan;

  `include "bench.svh"

  logic [6:0] first [1:15];
  logic       stream [0:104];

  // Word k through the decoder, two cycles after DATA
  task automatic check_decoded(input string name);
    for (int k = 1; k <= 15; k++) begin
      data = 10'(k << 6);
      cycles(2);
      check($sformatf("%s decoded word %0d", name, k), cal_d, table_load[k]);
    end
    data = '0;
  endtask

  initial begin
    half_period_ns = 2.0;
    reset_dut();

    // Reset stream: 64 in every word, so a 1 every 7 bits from the first
    for (int bit_count = 0; bit_count < 105; bit_count++) begin
      stream[bit_count] = scan_out;
      scan_en = 1'b1;
      scan_in = 1'b0;
      @(negedge clk);
    end
    scan_en = 1'b0;
    for (int bit_count = 0; bit_count < 105; bit_count++)
      check($sformatf("reset stream bit %0d", bit_count), stream[bit_count], bit_count % 7 == 0);

    // Distinct words in
    for (int k = 1; k <= 15; k++)
      table_load[k] = 7'(k == 1 ? 7'b1010011 : 7 * k + 5);
    load_table();
    for (int k = 1; k <= 15; k++)
      first[k] = table_load[k];
    check("scan_out after load", scan_out, 1);
    check_decoded("first");

    // Second table in while the first comes out
    for (int k = 1; k <= 15; k++)
      table_load[k] = 7'(120 - 5 * k);
    for (int bit_count = 0; bit_count < 105; bit_count++) begin
      stream[bit_count] = scan_out;
      scan_in = table_load[bit_count / 7 + 1][6 - bit_count % 7];
      scan_en = 1'b1;
      @(negedge clk);
    end
    scan_en = 1'b0;
    for (int bit_count = 0; bit_count < 105; bit_count++)
      check($sformatf("stream bit %0d", bit_count), stream[bit_count],
            first[bit_count / 7 + 1][6 - bit_count % 7]);
    check_decoded("second");

    // scan_en low holds the table
    scan_in = 1'b1;
    cycles(20);
    read_table();
    for (int k = 1; k <= 15; k++)
      check($sformatf("held word %0d", k), table_read[k], table_load[k]);

    finish("test_scan");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_scan");
  end

endmodule

`timescale 1ns/1ps
// Reset: no unknown output after reset, and the reset values
module test_reset;

  `include "bench.svh"

  int unknown_outputs = 0;

  task automatic count_unknown();
    logic [55:0] outputs;
    outputs = {msb_d, msb_t, lsb_d, lsb_t, cal_d, cal_t, cmp_en, cmp_chop, trim_done, trim_fault, scan_out};
    for (int i = 0; i < 56; i++)
      if ($isunknown(outputs[i]))
        unknown_outputs++;
  endtask

  task automatic check_reset_values(input string name);
    check({name, " msb_d"}, msb_d, 0);
    check({name, " msb_t"}, msb_t, 0);
    check({name, " lsb_d"}, lsb_d, 0);
    check({name, " lsb_t"}, lsb_t, 0);
    check({name, " cal_d"}, cal_d, 64);
    check({name, " cal_t"}, cal_t, 0);
    check({name, " cmp_en"}, cmp_en, 0);
    check({name, " cmp_chop"}, cmp_chop, 0);
    check({name, " trim_done"}, trim_done, 0);
    check({name, " trim_fault"}, trim_fault, 0);
    // Word 1 resets to 64, and its MSB is on scan_out
    check({name, " scan_out"}, scan_out, 1);
  endtask

  initial begin
    // Reset is asserted from time zero, as the simulator starts every register at X
    half_period_ns = 2.0;
    cycles(4);
    count_unknown();
    check_reset_values("in reset");

    rst_n = 1'b1;
    for (int i = 0; i < 50; i++) begin
      @(negedge clk);
      count_unknown();
    end
    check_reset_values("after release");

    // Data through both register stages
    for (int i = 0; i < 200; i++) begin
      data = 10'($urandom);
      @(negedge clk);
      count_unknown();
    end

    // Reset again at the trim clock in the middle of a trim
    half_period_ns = 25.0;
    data = '0;
    cycles(2);
    trim = 1'b1;
    cycles(40);
    rst_n = 1'b0;
    cycles(2);
    count_unknown();
    check_reset_values("reset in trim");
    trim = 1'b0;
    rst_n = 1'b1;
    for (int i = 0; i < 50; i++) begin
      @(negedge clk);
      count_unknown();
    end
    check_reset_values("after trim reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    check("unknown outputs", unknown_outputs, 0);
    finish("test_reset");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_reset");
  end

endmodule

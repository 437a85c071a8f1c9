`timescale 1ns/1ps
// Normal mode at 250 MHz: decoder and table word two cycles after DATA
module test_normal;

  `include "bench.svh"

  logic [9:0] history [0:1];
  int checked = 0;

  // Outputs seen mid-cycle belong to the DATA driven two cycles earlier
  task automatic step(input logic [9:0] value, input bit compare);
    logic [9:0] old;
    logic [3:0] count;
    old = history[1];
    count = old[9:6];
    if (compare) begin
      check($sformatf("msb_d for %0d", old), msb_d, (32'd1 << count) - 1);
      check($sformatf("lsb_d for %0d", old), lsb_d, old[5:0]);
      check($sformatf("cal_d for %0d", old), cal_d, count == 0 ? 64 : table_load[count]);
      checked++;
    end
    history[1] = history[0];
    history[0] = value;
    data = value;
    @(negedge clk);
  endtask

  initial begin
    half_period_ns = 2.0;
    reset_dut();

    for (int k = 1; k <= 15; k++)
      table_load[k] = 7'($urandom_range(1, 127));
    load_table();

    // Exhaustive, then random
    step(10'd0, 1'b0);
    step(10'd0, 1'b0);
    for (int value = 0; value < 1024; value++)
      step(10'(value), 1'b1);
    for (int i = 0; i < 4000; i++)
      step(10'($urandom), 1'b1);

    // Extremes back to back
    for (int i = 0; i < 100; i++)
      step(i % 2 ? 10'd1023 : 10'd0, 1'b1);

    $display("normal mode codes checked = %0d", checked);
    check("drive rules", mode_errors, 0);
    finish("test_normal");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_normal");
  end

endmodule

`timescale 1ns/1ps
// Reset and scan during a trim
module test_trim_interrupts;

  `include "bench.svh"

  initial begin
    reset_dut();

    // A table loaded by scan, as from a previous trim
    for (int k = 1; k <= 15; k++)
      table_load[k] = 7'(100 - 3 * k);
    load_table();

    // Reset in the middle of a trim while TRIM stays high, as on a tester
    set_units(64.0, 0.5);
    @(negedge clk);
    trim = 1'b1;
    wait (searches_seen == 5);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    begin
      int starts;
      starts = 0;
      for (int i = 0; i < 400; i++) begin
        @(negedge clk);
        if (cmp_en !== 1'b0)
          starts++;
      end
      check("reset in trim, cycles in trim after reset", starts, 0);
    end
    check("reset in trim, trim_done", trim_done, 0);
    check("reset in trim, trim_fault", trim_fault, 0);
    read_table();
    for (int k = 1; k <= 15; k++)
      check($sformatf("reset in trim, word %0d", k), table_read[k], 64);

    // Only a new rising edge starts a trim
    trim = 1'b0;
    cycles(4);
    reference_codes();
    reference_words();
    run_trim();
    check_trim("trim after reset");

    // Scan pulses with data all through a trim leave the table and the trim alone
    set_units(64.2, 0.6);
    standin.offset_words = -5.4;
    reference_codes();
    reference_words();
    fork
      begin
        wait (cmp_en === 1'b1);
        while (cmp_en === 1'b1) begin
          scan_en = 1'($urandom);
          scan_in = 1'($urandom);
          @(negedge clk);
        end
        scan_en = 1'b0;
      end
    join_none
    run_trim();
    check_trim("scan in trim");

    // A scan started before TRIM rises stops once the trim runs
    reference_codes();
    reference_words();
    fork
      begin
        scan_en = 1'b1;
        scan_in = 1'b0;
        wait (cmp_en === 1'b1);
        cycles(30);
        scan_en = 1'b0;
      end
    join_none
    run_trim();
    check_trim("scan held into trim");

    finish("test_trim_interrupts");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_trim_interrupts");
  end

endmodule

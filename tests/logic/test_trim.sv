`timescale 1ns/1ps
// Trim against the comparator stand-in, words checked against a real-number reference
module test_trim;

  `include "bench.svh"

  task automatic trim_case(input string name);
    reference_codes();
    reference_words();
    run_trim();
    check_trim(name);
    check({name, " no fault expected"}, expected_fault, 0);
  endtask

  initial begin
    reset_dut();

    // Ideal array
    trim_case("ideal");

    // Unit mismatch of about 0.5 %, no offset
    set_units(64.0, 0.55);
    standin.offset_words = 0.0;
    trim_case("mismatch");

    // Comparator offset of +4.3 words
    set_units(64.0, 0.55);
    standin.offset_words = 4.3;
    trim_case("offset");

    // Carry step: mean unit 0.26 I_u above REF, and an offset of -6.7 words
    set_units(64.26, 0.55);
    standin.offset_words = -6.7;
    trim_case("carry step");

    // Carry step below REF, pedestal 0.1 I_u high and an offset of +11.2 words
    set_units(63.7, 0.55);
    standin.pedestal_current = 16.1;
    standin.reference_current = 63.9;
    standin.offset_words = 11.2;
    trim_case("carry step low");

    // A second trim without reset after a table loaded by scan
    for (int k = 1; k <= 15; k++)
      table_load[k] = 7'(8 * k);
    load_table();
    set_units(64.1, 0.4);
    standin.pedestal_current = 16.0;
    standin.reference_current = 64.0;
    standin.offset_words = -2.4;
    trim_case("retrim");

    // Random arrays, offsets and carry steps
    standin.pedestal_current = 16.0;
    for (int run = 0; run < 40; run++) begin
      set_units(64.0 + 0.4 * random_unit(), 0.6);
      standin.reference_current = 64.0 + 0.1 * random_unit();
      standin.pedestal_current = 16.0 + 0.05 * random_unit();
      standin.offset_words = 12.0 * random_unit();
      trim_case($sformatf("random %0d", run));
    end

    finish("test_trim");
  end

  initial begin
    #5ms;
    $display("FAIL watchdog");
    finish("test_trim");
  end

endmodule

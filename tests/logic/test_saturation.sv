`timescale 1ns/1ps
// Saturated searches and clamped words
module test_saturation;

  `include "bench.svh"

  function automatic int clamped_words();
    int clamped;
    clamped = 0;
    for (int k = 1; k <= 15; k++)
      clamped += expected_clamp[k];
    return clamped;
  endfunction

  task automatic saturation_case(input string name);
    reference_codes();
    reference_words();
    run_trim();
    check_trim(name);
    check({name, " fault expected"}, expected_fault, 1);
    $display("%s: clamped words %0d", name, clamped_words());
  endtask

  initial begin
    reset_dut();

    // Unit 5 far high, its search ends at 0 and word 5 clamps at 1
    set_units(64.0, 0.4);
    standin.unit_current[5] = 84.0;
    saturation_case("unit 5 high");
    check("unit 5 high code", seen_code[5], 0);
    check("unit 5 high word", table_read[5], 1);

    // Unit 9 far low, its search ends at 127
    set_units(64.0, 0.4);
    standin.unit_current[9] = 40.0;
    saturation_case("unit 9 low");
    check("unit 9 low code", seen_code[9], 127);

    // Searches that end at 127 or at 0 with every word inside its range
    set_units(64.0, 0.4);
    standin.unit_current[9] = 50.0;
    standin.offset_words = 10.0;
    saturation_case("unit 9 at 127 only");
    check("unit 9 at 127 only, code", seen_code[9], 127);
    check("unit 9 at 127 only, clamped words", clamped_words(), 0);

    set_units(64.0, 0.4);
    standin.unit_current[12] = 78.0;
    standin.offset_words = -10.0;
    saturation_case("unit 12 at 0 only");
    check("unit 12 at 0 only, code", seen_code[12], 0);
    check("unit 12 at 0 only, clamped words", clamped_words(), 0);
    standin.offset_words = 0.0;

    // No search saturates, but the running sum takes words 6 to 8 below 1
    for (int i = 1; i <= 15; i++)
      standin.unit_current[i] = i <= 7 ? 66.5 : 63.0 - 0.0625 * (i - 8);
    saturation_case("words low");
    check("words low word 7", table_read[7], 1);

    // The mirror image, words clamped at 127
    for (int i = 1; i <= 15; i++)
      standin.unit_current[i] = i <= 7 ? 61.5 : 65.0 + 0.0625 * (i - 8);
    saturation_case("words high");
    check("words high word 7", table_read[7], 127);

    // A clean trim afterwards clears the fault
    set_units(64.0, 0.4);
    reference_codes();
    reference_words();
    run_trim();
    check_trim("clean after fault");
    check("clean after fault, fault expected", expected_fault, 0);

    finish("test_saturation");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_saturation");
  end

endmodule

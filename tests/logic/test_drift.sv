`timescale 1ns/1ps
// Unit 1 moving during the trim, caught by its repeated search
module test_drift;

  `include "bench.svh"

  // Unit 1 moves once its straight search is over, so that its code moves by shift words
  task automatic drift_case(input string name, input real unit1, input int shift, input bit fault,
                            input real others = 64.0);
    reset_dut();
    set_units(others, 0.5);
    standin.unit_current[1] = unit1;
    standin.offset_words = 3.1;
    reference_codes();
    expected_code[16] = reference_code(standin.unit_current[1] - 0.25 * shift, 1'b0);
    reference_words();
    check({name, " expected repeat shift"}, expected_code[16] - expected_code[1], shift);
    check({name, " expected fault"}, expected_fault, fault);

    fork
      begin
        wait (searches_seen == 2);
        standin.unit_current[1] -= 0.25 * shift;
      end
    join_none
    run_trim();
    check_trim(name);
  endtask

  initial begin
    drift_case("up 3", 64.2, 3, 1'b1);
    drift_case("down 3", 64.2, -3, 1'b1);
    drift_case("up 1", 64.2, 1, 1'b0);
    drift_case("down 2", 64.2, -2, 1'b0);

    // Unit 1 near the top of the range, where a 7-bit compare would wrap. The other units sit
    // a little high so that the words, which start near 124, stay below the clamp.
    drift_case("top", 49.2, -1, 1'b0, 64.25);
    drift_case("top still", 49.2, 0, 1'b0, 64.25);
    finish("test_drift");
  end

  initial begin
    #1ms;
    $display("FAIL watchdog");
    finish("test_drift");
  end

endmodule

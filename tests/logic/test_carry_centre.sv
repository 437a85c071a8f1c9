`timescale 1ns/1ps
// Mean carry step after trim over random arrays, which must not carry the floor of the searches
module test_carry_centre;

  `include "bench.svh"

  localparam int  CASES = 200;
  localparam real LIMIT_LSB = 0.03;

  real step_sum = 0.0;
  int  steps = 0;

  // DNL at each carry in normal mode, in LSB cells of this array, from the table just read.
  // A unit switched in counts twice and a word steps 0.5 I_u, so both are halved here.
  task automatic add_carry_steps();
    real lsb_cell, step;
    int  previous;
    lsb_cell = standin.reference_current / 64.0;
    previous = 64;
    for (int k = 1; k <= 15; k++) begin
      step = standin.unit_current[k] - 64.0 * lsb_cell + 0.25 * (int'(table_read[k]) - previous);
      step_sum = step_sum + step / lsb_cell;
      steps++;
      previous = table_read[k];
    end
  endtask

  initial begin
    real mean_step;

    seed = 20261;
    reset_dut();

    for (int run = 0; run < CASES; run++) begin
      set_units(64.0 + 0.4 * random_unit(), 0.6);
      standin.reference_current = 64.0 + 0.1 * random_unit();
      standin.pedestal_current = 16.0 + 0.05 * random_unit();
      standin.offset_words = 12.0 * random_unit();
      reference_codes();
      reference_words();
      run_trim();
      check_trim($sformatf("case %0d", run));
      add_carry_steps();
    end

    mean_step = step_sum / steps;
    $display("mean carry step = %0.4f LSB over %0d cases", mean_step, CASES);
    if (mean_step > LIMIT_LSB || mean_step < -LIMIT_LSB) begin
      failures++;
      $display("FAIL mean carry step %0.4f LSB, limit %0.2f", mean_step, LIMIT_LSB);
    end
    finish("test_carry_centre");
  end

  initial begin
    #8ms;
    $display("FAIL watchdog");
    finish("test_carry_centre");
  end

endmodule

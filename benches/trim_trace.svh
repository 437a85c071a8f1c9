// Trim trace of a nuncal_logic instance named core, sampled at each rising edge
  integer cycles = 0;

  always @(posedge clk) begin
    if (core.start) begin
      cycles = 0;
      $display("nuncal_trim: start time_ps=%0d", $time);
    end else if (core.busy) begin
      cycles = cycles + 1;
    end

    if (core.engine.code_ready)
      $display("nuncal_trim: search unit=%0d chop=%0d code=%0d",
               core.engine.code_unit, core.engine.code_search == 0, core.engine.code);

    if (core.engine.read_active && core.engine.pointer[0])
      $display("nuncal_trim: offset_x2=%0d sum=%0d mean_x15=%0d carry_x30=%0d",
               core.engine.offset_x2, core.engine.code_sum, core.engine.code_sum,
               core.engine.carry_x30);

    if (core.engine.sum_ready)
      $display("nuncal_trim: word k=%0d value=%0d clamped=%0d",
               core.engine.sum_index, core.engine.word_value, core.engine.word_clamped);

    if (core.engine.done_next && !core.trim_done)
      $display("nuncal_trim: done time_ps=%0d cycles=%0d fault=%0d",
               $time, cycles, core.trim_fault);
  end

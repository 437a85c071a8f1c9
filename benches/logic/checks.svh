// Checks, misses, output monitors and the cycle limit

  localparam int MISSES_SHOWN = 6;
  localparam int CYCLE_LIMIT = 30000;

  string case_name = "power-up";
  int    failures = 0;
  int    checks = 0;
  int    case_checks = 0;
  int    case_misses = 0;

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_misses = 0;
  endtask

  task automatic end_case();
    if (case_misses > MISSES_SHOWN)
      $display("MISS %s: %0d more misses", case_name, case_misses - MISSES_SHOWN);
    if (case_misses == 0)
      $display("CASE %s: %0d checks, pass", case_name, case_checks);
    else
      $display("CASE %s: %0d checks, %0d misses", case_name, case_checks, case_misses);
  endtask

  task automatic miss(input string detail);
    failures++;
    case_misses++;
    if (case_misses <= MISSES_SHOWN)
      $display("MISS %s: %s", case_name, detail);
  endtask

  task automatic check(input string what, input logic signed [31:0] got, input logic signed [31:0] expected);
    checks++;
    case_checks++;
    if (got !== expected)
      miss($sformatf("%s is %0d, expected %0d", what, got, expected));
  endtask

  task automatic check_true(input string what, input bit condition);
    checks++;
    case_checks++;
    if (!condition)
      miss(what);
  endtask

  // Every output of nuncal_logic
  wire [55:0] outputs = {msb_d, msb_t, lsb_d, lsb_t, cal_d, cal_t,
                         cmp_en, cmp_chop, trim_done, trim_fault, scan_out};

  // Monitors, on from the first case after the reset test. Each cycle that breaks a rule is a miss.
  bit watch = 1'b0;

  always @(negedge clk)
    if (watch) begin
      if ($isunknown(outputs))
        miss($sformatf("unknown output bits %b", outputs));
      else if (rst_n === 1'b1 && cmp_en) begin
        // t overrides d in the switch cell, so cal_d stays 0 and cal_t carries the trial
        if (lsb_t !== 1'b1 || lsb_d !== '0 || msb_d !== '0 || cal_d !== '0
            || $countones(msb_t) != (cal_t != '0 ? 1 : 0) || (cmp_chop && msb_t !== 15'd1))
          miss("trim drive rule broken");
      end else if (rst_n === 1'b1) begin
        if (msb_t !== '0 || cal_t !== '0 || lsb_t !== 1'b0 || cmp_chop !== 1'b0)
          miss("normal drive rule broken");
      end
    end

  // Cycle limit, in place of a time-out
  int cycle_count = 0;

  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count == CYCLE_LIMIT) begin
      $display("TIMEOUT after %0d cycles in %s", CYCLE_LIMIT, case_name);
      $finish;
    end
  end

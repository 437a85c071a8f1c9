// Shared testbench body: clock, DUT, comparator stand-in, reference and checks

  // Clock, 20 MHz trim by default
  logic clk = 1'b0;
  real  half_period_ns = 25.0;

  always #(half_period_ns) clk = ~clk;

  // DUT
  logic        rst_n = 1'b0;
  logic        trim = 1'b0;
  logic [9:0]  data = '0;
  logic        scan_en = 1'b0;
  logic        scan_in = 1'b0;
  logic        cmp_out;
  logic [14:0] msb_d, msb_t;
  logic [5:0]  lsb_d;
  logic        lsb_t;
  logic [6:0]  cal_d, cal_t;
  logic        cmp_en, cmp_chop, trim_done, trim_fault, scan_out;

  nuncal_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .trim       (trim),
    .data       (data),
    .scan_en    (scan_en),
    .scan_in    (scan_in),
    .cmp_out    (cmp_out),
    .msb_d      (msb_d),
    .msb_t      (msb_t),
    .lsb_d      (lsb_d),
    .lsb_t      (lsb_t),
    .cal_d      (cal_d),
    .cal_t      (cal_t),
    .cmp_en     (cmp_en),
    .cmp_chop   (cmp_chop),
    .trim_done  (trim_done),
    .trim_fault (trim_fault),
    .scan_out   (scan_out)
  );

  comparator_standin standin (
    .clk      (clk),
    .cmp_en   (cmp_en),
    .cmp_chop (cmp_chop),
    .msb_t    (msb_t),
    .lsb_t    (lsb_t),
    .cal_t    (cal_t),
    .cmp_out  (cmp_out)
  );

  // Checks
  int failures = 0;

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] expected);
    if (got !== expected) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic finish(input string name);
    $display("RESULT %s failures=%0d", name, failures);
    $finish;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // The next input change after this meets the third rising edge after RST_N rises, the first
  // on which the logic runs
  task automatic reset_dut();
    @(negedge clk);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // Trim monitor, sampled mid-cycle. It counts cycles from cmp_en rising to trim_done rising
  // and records every search code as the engine registers it, one edge after the search ends.
  int trim_cycles = -1;
  int cycle_counter = 0;
  logic counting = 1'b0;
  logic cmp_en_last = 1'b0;
  int seen_code [0:16];
  int searches_seen = 0;
  int mode_errors = 0;

  always @(negedge clk) begin
    if (cmp_en === 1'b1 && cmp_en_last !== 1'b1) begin
      counting = 1'b1;
      cycle_counter = 0;
      searches_seen = 0;
    end else if (counting) begin
      cycle_counter++;
      if (trim_done === 1'b1) begin
        trim_cycles = cycle_counter;
        counting = 1'b0;
      end
    end
    cmp_en_last = cmp_en;
  end

  always @(posedge clk)
    if (dut.engine.code_ready === 1'b1) begin
      if (searches_seen <= 16)
        seen_code[searches_seen] = dut.engine.code;
      searches_seen++;
    end

  // Drive rules in both modes. In trim, t overrides d in the switch cell, so cal_d stays 0,
  // cal_t carries the trial, and one unit is under test while a trial is on.
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if (cmp_en === 1'b1) begin
        if (lsb_t !== 1'b1 || lsb_d !== '0 || msb_d !== '0 || cal_d !== '0
            || $countones(msb_t) !== (cal_t != '0 ? 1 : 0)
            || (cmp_chop === 1'b1 && msb_t !== 15'd1))
          mode_errors++;
      end else if (cmp_en === 1'b0) begin
        if (msb_t !== '0 || cal_t !== '0 || lsb_t !== 1'b0 || cmp_chop !== 1'b0)
          mode_errors++;
      end else begin
        mode_errors++;
      end
    end

  // Trim, with a limit of 200 cycles from TRIM rising
  task automatic run_trim();
    int waited;
    trim_cycles = -1;
    @(negedge clk);
    trim = 1'b1;
    waited = 0;
    while (trim_cycles < 0 && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    if (trim_cycles < 0)
      $display("FAIL trim did not finish within 200 cycles");
    trim = 1'b0;
    cycles(2);
  endtask

  // Table through scan. Reading feeds scan_out back to scan_in, so the table survives.
  logic [6:0] table_read [1:15];
  logic [6:0] table_load [1:15];

  task automatic read_table();
    for (int bit_count = 0; bit_count < 105; bit_count++) begin
      table_read[bit_count / 7 + 1][6 - bit_count % 7] = scan_out;
      scan_in = scan_out;
      scan_en = 1'b1;
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  task automatic load_table();
    for (int bit_count = 0; bit_count < 105; bit_count++) begin
      scan_in = table_load[bit_count / 7 + 1][6 - bit_count % 7];
      scan_en = 1'b1;
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  // Reference search code from the stand-in currents. Straight, a trial is kept while it is
  // strictly below the threshold; chopped, the comparator decision is inverted, so equality
  // keeps it.
  function automatic int reference_code(input real unit, input bit chopped);
    real threshold;
    int code;
    threshold = 4.0 * (standin.reference_current + standin.pedestal_current - unit);
    if (chopped)
      code = $rtoi($floor(threshold - standin.offset_words));
    else
      code = $rtoi($ceil(threshold + standin.offset_words)) - 1;
    if (code < 0)
      code = 0;
    if (code > 127)
      code = 127;
    return code;
  endfunction

  int  expected_code [0:16];
  int  expected_word [1:15];
  bit  expected_clamp [1:15];
  bit  expected_fault;
  real expected_mean;
  real expected_carry;

  task automatic reference_codes();
    expected_code[0] = reference_code(standin.unit_current[1], 1'b1);
    for (int i = 1; i <= 15; i++)
      expected_code[i] = reference_code(standin.unit_current[i], 1'b0);
    expected_code[16] = expected_code[1];
  endtask

  // Half away from zero. Values are multiples of 1/30 word, and the guard keeps a floating
  // sum that lands just below an exact half from rounding the wrong way.
  function automatic int round_away(input real value);
    if (value >= 0.0)
      return $rtoi($floor(value + 0.5 + 1.0e-9));
    else
      return -$rtoi($floor(-value + 0.5 + 1.0e-9));
  endfunction

  task automatic reference_words();
    real sum, offset, partial, value;
    int  word;
    sum = 0.0;
    for (int i = 1; i <= 15; i++)
      sum += expected_code[i];
    expected_mean = sum / 15.0;
    offset = (expected_code[1] - expected_code[0]) / 2.0;
    // Each code is the floor of its balance point, so the mean balance point is half a word up
    expected_carry = expected_mean + 0.5 - 64.0 - offset;

    expected_fault = 1'b0;
    for (int i = 0; i <= 16; i++)
      if (expected_code[i] == 0 || expected_code[i] == 127)
        expected_fault = 1'b1;
    if (expected_code[16] - expected_code[1] > 2 || expected_code[1] - expected_code[16] > 2)
      expected_fault = 1'b1;

    partial = 0.0;
    for (int k = 1; k <= 15; k++) begin
      partial += expected_code[k] - expected_mean;
      value = partial + k * expected_carry;
      word = 64 + round_away(value);
      expected_clamp[k] = word < 1 || word > 127;
      if (word < 1)
        word = 1;
      if (word > 127)
        word = 127;
      expected_word[k] = word;
      if (expected_clamp[k])
        expected_fault = 1'b1;
    end
  endtask

  // Codes, words, length and flags of the trim just run against the reference
  task automatic check_trim(input string name);
    check({name, " searches"}, searches_seen, 17);
    for (int i = 0; i <= 16; i++)
      check($sformatf("%s search %0d code", name, i), seen_code[i], expected_code[i]);
    read_table();
    for (int k = 1; k <= 15; k++)
      check($sformatf("%s word %0d", name, k), table_read[k], expected_word[k]);
    check({name, " trim cycles"}, trim_cycles, 142);
    check({name, " trim_done"}, trim_done, 1);
    check({name, " trim_fault"}, trim_fault, expected_fault);
    check({name, " drive rules"}, mode_errors, 0);
    $display("%s: mean %0.4f carry %0.4f words %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d fault %0d",
             name, expected_mean, expected_carry,
             table_read[1], table_read[2], table_read[3], table_read[4], table_read[5],
             table_read[6], table_read[7], table_read[8], table_read[9], table_read[10],
             table_read[11], table_read[12], table_read[13], table_read[14], table_read[15],
             trim_fault);
  endtask

  // Uniform in (-1, 1), from a fixed seed
  int seed = 7;

  function automatic real random_unit();
    return ($random(seed) % 100000) / 100000.0;
  endfunction

  task automatic set_units(input real mean, input real spread);
    for (int i = 1; i <= 15; i++)
      standin.unit_current[i] = mean + spread * random_unit();
  endtask

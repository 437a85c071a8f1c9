// Clock, reset, scan, trim and code sweeps. Every task starts and ends just after a falling edge.

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic clock_half_period(input real half_ns);
    half_period_ns = half_ns;
    cycles(2);
  endtask

  // RST_N rises at a falling edge, and the next input change meets the given rising edge after it
  task automatic release_reset(input int first_edge);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(first_edge - 1);
  endtask

  // The logic runs from the third rising edge after RST_N rises
  task automatic pulse_reset();
    release_reset(3);
  endtask

  // Scan streams: bit 104 goes first, so word k sits in bits 105-7k to 111-7k, MSB first
  function automatic logic [6:0] word_of(input logic [104:0] stream, input int k);
    return stream[105 - 7 * k +: 7];
  endfunction

  task automatic set_word(inout logic [104:0] stream, input int k, input int value);
    stream[105 - 7 * k +: 7] = value;
  endtask

  function automatic logic [104:0] uniform_table(input int value);
    logic [104:0] stream;
    for (int k = 1; k <= 15; k++)
      stream[105 - 7 * k +: 7] = value;
    return stream;
  endfunction

  function automatic logic [104:0] random_stream();
    return {$random(seed), $random(seed), $random(seed), $random(seed)};
  endfunction

  // One full shift: the stream goes in while the chain's old content comes out
  task automatic shift_chain(input logic [104:0] stream_in, output logic [104:0] stream_out);
    for (int i = 104; i >= 0; i--) begin
      stream_out[i] = scan_out;
      scan_en = 1'b1;
      scan_in = stream_in[i];
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  // Read by feeding SCAN_OUT back to SCAN_IN, which leaves the table as it was
  task automatic read_table(output logic [104:0] stream_out);
    for (int i = 104; i >= 0; i--) begin
      stream_out[i] = scan_out;
      scan_en = 1'b1;
      scan_in = scan_out;
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
  endtask

  task automatic check_table(input string what, input logic [104:0] expected);
    logic [104:0] stream;
    read_table(stream);
    for (int k = 1; k <= 15; k++)
      check($sformatf("%s word %0d", what, k), word_of(stream, k), word_of(expected, k));
  endtask

  // Search codes as the engine registers them, one edge after each search, as the trim trace
  // reads them
  int searches_seen = 0;
  int seen_code [0:16];

  always @(posedge clk)
    if (core.engine.code_ready === 1'b1) begin
      if (searches_seen <= 16)
        seen_code[searches_seen] = core.engine.code;
      searches_seen++;
    end

  // Trim from a rising TRIM to a rising TRIM_DONE, counted in clock cycles
  localparam int TRIM_LIMIT = 160;
  int trim_cycles;

  task automatic run_trim();
    bit done_low;
    searches_seen = 0;
    trim = 1'b1;
    done_low = 1'b0;
    trim_cycles = 0;
    while (trim_cycles < 2 * TRIM_LIMIT) begin
      @(negedge clk);
      trim_cycles++;
      if (trim_done === 1'b0)
        done_low = 1'b1;
      else if (done_low && trim_done === 1'b1)
        break;
    end
    trim = 1'b0;
    cycles(2);
  endtask

  // Codes, words, length and flags of the trim just run against the reference
  logic [104:0] trimmed;

  task automatic check_trim();
    check_true($sformatf("reference decision %.3g I_u from a tie", tie_margin), tie_margin > 1.0e-6);
    check("searches", searches_seen, 17);
    for (int i = 0; i <= 16; i++)
      check($sformatf("search %0d code", i), seen_code[i], expected_code[i]);
    read_table(trimmed);
    for (int k = 1; k <= 15; k++)
      check($sformatf("word %0d", k), word_of(trimmed, k), expected_word[k]);
    check_true($sformatf("TRIM_DONE after %0d cycles, limit %0d", trim_cycles, TRIM_LIMIT),
               trim_done === 1'b1 && trim_cycles <= TRIM_LIMIT);
    check("TRIM_FAULT", trim_fault, expected_fault);
    $display("trim %s: codes %0d %0d .. %0d %0d, words %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d, fault %0d, %0d cycles",
             case_name, seen_code[0], seen_code[1], seen_code[15], seen_code[16],
             word_of(trimmed, 1), word_of(trimmed, 2), word_of(trimmed, 3), word_of(trimmed, 4),
             word_of(trimmed, 5), word_of(trimmed, 6), word_of(trimmed, 7), word_of(trimmed, 8),
             word_of(trimmed, 9), word_of(trimmed, 10), word_of(trimmed, 11), word_of(trimmed, 12),
             word_of(trimmed, 13), word_of(trimmed, 14), word_of(trimmed, 15), trim_fault, trim_cycles);
  endtask

  // Normal-mode sweep, one code a cycle. The model holds a code from the third falling edge
  // after DATA changes: input register, output register, then the latch drivers.
  int  sweep_codes [0:4095];
  int  sweep_count;
  real level [0:1023];

  task automatic ascending_codes();
    sweep_count = 1024;
    for (int i = 0; i < 1024; i++)
      sweep_codes[i] = i;
  endtask

  task automatic shuffled_codes();
    int swap, other;
    ascending_codes();
    for (int i = 1023; i > 0; i--) begin
      other = ($random(seed) & 32'h7fffffff) % (i + 1);
      swap = sweep_codes[i];
      sweep_codes[i] = sweep_codes[other];
      sweep_codes[other] = swap;
    end
  endtask

  task automatic sweep(input logic [104:0] table_words);
    int code, word;
    for (int i = 0; i < sweep_count + 2; i++) begin
      if (i < sweep_count)
        data = sweep_codes[i];
      @(negedge clk);
      #0.01;
      if (i >= 2) begin
        code = sweep_codes[i - 2];
        word = code < 64 ? 64 : word_of(table_words, code >> 6);
        check($sformatf("held code for %0d", code), model.held_code, code);
        check($sformatf("held word for %0d", code), model.held_word, word);
        level[code] = model.late_average / LSB_VOLTS;
      end
    end
    data = '0;
    cycles(3);
  endtask

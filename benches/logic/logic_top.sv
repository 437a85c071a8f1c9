`timescale 1ns / 1fs

// Self-checking bench of nuncal_logic around the real-number model, with the reset test
module logic_top;

  localparam real TRIM_HALF_NS = 25.0;
  localparam real NORMAL_HALF_NS = 2.0;

  logic clk = 1'b0;
  real  half_period_ns = NORMAL_HALF_NS;

  always #(half_period_ns) clk = ~clk;

  // Inputs start unknown for the reset test
  logic        rst_n = 1'bx;
  logic        trim = 1'bx;
  logic [9:0]  data = 'x;
  logic        scan_en = 1'bx;
  logic        scan_in = 1'bx;
  logic        cmp_unknown = 1'b1;
  logic        cmp_model;
  wire         cmp_out = cmp_unknown ? 1'bx : cmp_model;

  logic [14:0] msb_d, msb_t;
  logic [5:0]  lsb_d;
  logic        lsb_t;
  logic [6:0]  cal_d, cal_t;
  logic        cmp_en, cmp_chop, trim_done, trim_fault, scan_out;

  nuncal_logic core (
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

  nuncal_model model (
    .clk      (clk),
    .msb_d    (msb_d),
    .msb_t    (msb_t),
    .lsb_d    (lsb_d),
    .lsb_t    (lsb_t),
    .cal_d    (cal_d),
    .cal_t    (cal_t),
    .cmp_en   (cmp_en),
    .cmp_chop (cmp_chop),
    .cmp_out  (cmp_model)
  );

  `include "checks.svh"
  `include "array.svh"
  `include "drive.svh"

  // Reset test: unknown output bits in reset and after it
  bit seen_unknown [0:55];
  int unknown_outputs = 0;

  task automatic mark_unknown();
    for (int i = 0; i < 56; i++)
      if ($isunknown(outputs[i]))
        seen_unknown[i] = 1'b1;
  endtask

  task automatic unknown_inputs();
    trim = 1'bx;
    data = 'x;
    scan_en = 1'bx;
    scan_in = 1'bx;
    cmp_unknown = 1'b1;
  endtask

  task automatic random_inputs(input bit trim_level);
    trim = trim_level;
    data = $random(seed);
    scan_en = 1'b0;
    scan_in = $random(seed);
    cmp_unknown = 1'b0;
  endtask

  task automatic check_reset_values(input string when);
    check({when, " msb_d"}, msb_d, 0);
    check({when, " msb_t"}, msb_t, 0);
    check({when, " lsb_d"}, lsb_d, 0);
    check({when, " lsb_t"}, lsb_t, 0);
    check({when, " cal_d"}, cal_d, 64);
    check({when, " cal_t"}, cal_t, 0);
    check({when, " cmp_en"}, cmp_en, 0);
    check({when, " cmp_chop"}, cmp_chop, 0);
    check({when, " trim_done"}, trim_done, 0);
    check({when, " trim_fault"}, trim_fault, 0);
    check({when, " scan_out"}, scan_out, 1);
  endtask

  task automatic reset_test();
    int trims;
    begin_case("reset");
    seed = 11;

    // Power-up: reset asserted with every other input unknown
    #1 rst_n = 1'b0;
    cycles(4);
    mark_unknown();
    check_reset_values("power-up reset");

    random_inputs(1'b1);
    @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < 50; i++) begin
      @(negedge clk);
      mark_unknown();
      data = $random(seed);
    end

    // Reset again 40 cycles into a trim, the inputs unknown while it lasts
    clock_half_period(TRIM_HALF_NS);
    random_inputs(1'b0);
    cycles(2);
    trim = 1'b1;
    cycles(40);
    check("cmp_en 40 cycles into the trim", cmp_en, 1);
    rst_n = 1'b0;
    unknown_inputs();
    cycles(3);
    mark_unknown();
    check_reset_values("reset in trim");

    random_inputs(1'b1);
    @(negedge clk);
    rst_n = 1'b1;
    trims = 0;
    for (int i = 0; i < 50; i++) begin
      @(negedge clk);
      mark_unknown();
      trims += cmp_en === 1'b1;
      data = $random(seed);
    end
    check("cycles in trim after the reset", trims, 0);

    foreach (seen_unknown[i])
      unknown_outputs += seen_unknown[i];
    $display("reset test: %0d of 56 output bits unknown in or after reset", unknown_outputs);
    data = '0;
    trim = 1'b0;
    end_case();
  endtask

  // Round trip: the reset table comes out as a random stream goes in, then that stream comes
  // out behind a second one, and the second reads back unchanged
  task automatic scan_round_trip();
    logic [104:0] first, second, out;
    begin_case("scan round trip");
    seed = 105;
    pulse_reset();
    first = random_stream();
    second = random_stream();

    shift_chain(first, out);
    check_true($sformatf("reset stream out %h", out), out === uniform_table(64));
    shift_chain(second, out);
    for (int i = 104; i >= 0; i--)
      check($sformatf("stream bit %0d", 104 - i), out[i], first[i]);
    read_table(out);
    check_true($sformatf("second stream read back as %h, sent %h", out, second), out === second);
    cycles(10);
    read_table(out);
    check_true("table held with SCAN_EN low", out === second);
    end_case();
  endtask

  // Levels of the last sweep on an ideal array
  task automatic check_ideal_levels(input logic [104:0] words);
    int  code;
    real expected;
    for (int i = 0; i < sweep_count; i++) begin
      code = sweep_codes[i];
      expected = ideal_level(code, code < 64 ? 64 : word_of(words, code >> 6));
      checks++;
      case_checks++;
      if ($abs(level[code] - expected) > 0.01)
        miss($sformatf("level of code %0d is %.4f LSB, expected %.4f", code, level[code], expected));
    end
  endtask

  // Every code at 250 MHz on an ideal array, with distinct words loaded by scan. Word k is
  // 64 - 4k for odd k and 64 + 4k for even k, so a word taken from its neighbour stands out.
  task automatic normal_codes();
    logic [104:0] words, out;
    begin_case("normal codes");
    seed = 250;
    ideal_array(0.0);
    load_array();
    for (int k = 1; k <= 15; k++)
      set_word(words, k, k % 2 ? 64 - 4 * k : 64 + 4 * k);
    shift_chain(words, out);

    clock_half_period(NORMAL_HALF_NS);
    ascending_codes();
    sweep(words);
    check_ideal_levels(words);
    shuffled_codes();
    sweep(words);
    check_ideal_levels(words);
    clock_half_period(TRIM_HALF_NS);
    end_case();
  endtask

  // Trim of the array set up, checked against the reference
  task automatic trim_case(input string name, input bit fault, input bit close = 1'b1);
    begin_case(name);
    load_array();
    reference_codes();
    reference_words();
    check("reference fault", expected_fault, fault);
    run_trim();
    check_trim();
    if (close)
      end_case();
  endtask

  // Unit 1 drifts by shift words over the searches of units 2 to 15, after its straight search
  // and before its repeat
  task automatic drift_case(input string name, input int draw, input int shift);
    real start;
    begin_case(name);
    random_array(draw, 0.1, 8.0, 1'b1);
    unit_current[1] = 64.03;
    load_array();
    reference_codes();
    start = unit_current[1];
    expected_code[16] = search_code(start - 0.25 * shift, 1'b0);
    reference_words();
    check("reference repeat shift", expected_code[16] - expected_code[1], shift);

    fork
      for (int searches = 3; searches <= 16; searches++) begin
        wait (searches_seen == searches);
        model.set_parameter("i_msb", 1, (start - 0.25 * shift * (searches - 2) / 14.0) * UNIT);
        model.sources_changed();
      end
    join_none
    run_trim();
    disable fork;
    check_trim();
    end_case();
  endtask

  // Reset half way through a trim with TRIM held high, over a table loaded by scan
  task automatic reset_in_trim();
    logic [104:0] words, out;
    int trims;
    begin_case("reset in trim");
    for (int k = 1; k <= 15; k++)
      set_word(words, k, 100 - 3 * k);
    shift_chain(words, out);
    random_array(31, 0.2, 8.0);
    load_array();

    searches_seen = 0;
    trim = 1'b1;
    wait (searches_seen == 5);
    #10 rst_n = 1'b0;
    cycles(2);
    #5 rst_n = 1'b1;
    cycles(2);
    check("cal_d", cal_d, 64);
    check_table("reset table", uniform_table(64));

    // A table shifted in after the reset must survive TRIM still high
    for (int k = 1; k <= 15; k++)
      set_word(words, k, 20 + 5 * k);
    shift_chain(words, out);
    trims = 0;
    for (int i = 0; i < 300; i++) begin
      @(negedge clk);
      trims += cmp_en !== 1'b0;
    end
    check("cycles in trim after the reset", trims, 0);
    check("trim_done", trim_done, 0);
    check("trim_fault", trim_fault, 0);
    check_table("table shifted in after the reset", words);
    end_case();

    // A rising TRIM after the reset still starts a trim
    trim = 1'b0;
    cycles(4);
    trim_case("trim after reset", 1'b0);
  endtask

  // Rising CLK edges since RST_N rose
  int edges_after_release = 0;

  always @(posedge clk)
    edges_after_release = rst_n === 1'b1 ? edges_after_release + 1 : 0;

  // A table loaded by scan straight after reset. The logic leaves reset on the third rising
  // edge, so a scan whose first bit meets the second edge shifts 104 times: word 1's MSB keeps
  // the reset table's last bit (0), every other bit lands in place, and SCAN_OUT gives word 1's
  // MSB twice. Word 1 has its top two bits set, so one bit lost more or less shows.
  task automatic scan_after_reset(input int first_edge);
    logic [104:0] words, reset_words, out;
    begin_case($sformatf("scan from edge %0d after reset", first_edge));
    seed = 300 + first_edge;
    data = '0;
    words = random_stream();
    set_word(words, 1, 7'b1101011);
    reset_words = uniform_table(64);
    release_reset(first_edge);
    shift_chain(words, out);
    if (first_edge == 2) begin
      check_true($sformatf("reset table out as %h", out), out === {reset_words[104], reset_words[104:1]});
      check_table("loaded", {reset_words[0], words[103:0]});
    end else begin
      check_true($sformatf("reset table out as %h", out), out === reset_words);
      check_table("loaded", words);
    end
    end_case();
  endtask

  // TRIM first sampled high at the second or third rising edge after RST_N rises. The TRIM
  // synchroniser resets to 1 and runs from the third edge, so it never sees TRIM low and the
  // edge is absorbed: no trim, and every output keeps its reset value.
  task automatic trim_absorbed(input int first_edge);
    int trims, moved;
    begin_case($sformatf("TRIM from edge %0d after reset", first_edge));
    data = '0;
    release_reset(first_edge);
    trim = 1'b1;
    trims = 0;
    moved = 0;
    for (int i = 0; i < 100; i++) begin
      @(negedge clk);
      trims += cmp_en !== 1'b0;
      moved += outputs !== {15'd0, 15'd0, 6'd0, 1'b0, 7'd64, 7'd0, 4'd0, 1'b1};
    end
    check("cycles in trim", trims, 0);
    check("cycles with an output off its reset value", moved, 0);
    trim = 1'b0;
    cycles(2);
    check_table("table", uniform_table(64));
    end_case();
  endtask

  // TRIM low at the third rising edge and high from the fourth: the earliest trim after reset.
  // The synchroniser takes two edges and the output register one more, so cmp_en rises on the
  // sixth edge.
  task automatic trim_after_reset();
    int start_edge;
    begin_case("TRIM from edge 4 after reset");
    data = '0;
    random_array(71, 0.1, 8.0);
    load_array();
    reference_codes();
    reference_words();
    check("reference fault", expected_fault, 0);
    release_reset(4);
    start_edge = -1;
    fork
      begin
        wait (cmp_en === 1'b1);
        start_edge = edges_after_release;
      end
    join_none
    run_trim();
    disable fork;
    check("edge after RST_N at which cmp_en rises", start_edge, 6);
    check_trim();
    end_case();
  endtask

  // Scan pulses with random data all through a trim, then SCAN_EN held from before TRIM rises
  task automatic scan_in_trim();
    begin_case("scan in trim");
    seed = 77;
    random_array(41, -0.15, 10.0);
    load_array();
    reference_codes();
    reference_words();
    fork
      begin
        wait (cmp_en === 1'b1);
        while (cmp_en === 1'b1) begin
          scan_en = $random(seed);
          scan_in = $random(seed);
          @(negedge clk);
        end
        scan_en = 1'b0;
      end
    join_none
    run_trim();
    check_trim();
    end_case();

    begin_case("scan held into trim");
    random_array(42, 0.3, 10.0);
    load_array();
    reference_codes();
    reference_words();
    fork
      begin
        scan_en = 1'b1;
        scan_in = 1'b1;
        wait (cmp_en === 1'b1);
        cycles(30);
        scan_en = 1'b0;
        scan_in = 1'b0;
      end
    join_none
    run_trim();
    check_trim();
    end_case();
  endtask

  // A trimmed table read out, lost in a reset and shifted back in, as at power-up
  task automatic reload();
    logic [104:0] words, out;
    real trimmed_level [0:1023];
    int  moved, worst;
    random_array(51, -0.26, 10.0);
    trim_case("reload trim", 1'b0, 1'b0);
    words = trimmed;
    check_true("trimmed words differ from 64", words !== uniform_table(64));
    end_case();

    begin_case("reload");
    clock_half_period(NORMAL_HALF_NS);
    ascending_codes();
    sweep(words);
    for (int code = 0; code < 1024; code++)
      trimmed_level[code] = level[code];
    clock_half_period(TRIM_HALF_NS);

    pulse_reset();
    check_table("after reset", uniform_table(64));
    shift_chain(words, out);
    check_true("table after reset shifted out as 64", out === uniform_table(64));
    check_table("reloaded", words);

    clock_half_period(NORMAL_HALF_NS);
    sweep(words);
    moved = 0;
    worst = 0;
    for (int code = 0; code < 1024; code++) begin
      if ($abs(level[code] - trimmed_level[code]) > 1.0e-6)
        moved++;
      if ($abs(level[code] - trimmed_level[code]) > $abs(level[worst] - trimmed_level[worst]))
        worst = code;
    end
    check_true($sformatf("%0d levels moved, code %0d by %.3g LSB", moved, worst, level[worst] - trimmed_level[worst]),
               moved == 0);
    clock_half_period(TRIM_HALF_NS);
    end_case();
  endtask

  // Word 5 of 0 by scan. The table takes any seven bits and only the trim clamps to 1 to 127,
  // so the decoder drives cal_d = 0 at count 5, a correction of -16 LSB, and no flag is raised.
  task automatic zero_word();
    logic [104:0] words, out;
    begin_case("scan word 0");
    ideal_array(0.0);
    load_array();
    words = uniform_table(64);
    set_word(words, 4, 90);
    set_word(words, 5, 0);
    set_word(words, 6, 20);
    shift_chain(words, out);
    check_table("loaded", words);

    clock_half_period(NORMAL_HALF_NS);
    sweep_count = 0;
    for (int code = 256; code < 448; code += 7)
      sweep_codes[sweep_count++] = code;
    sweep(words);
    check_ideal_levels(words);
    clock_half_period(TRIM_HALF_NS);
    check("trim_fault", trim_fault, 0);
    end_case();
  endtask

  // SCAN_EN low for four cycles in the middle of word 6, with SCAN_IN toggling and short
  // SCAN_EN pulses inside each low and each high clock phase. The chain must hold through the
  // gap and take no bit, so 105 enabled edges still load the stream and return the old table.
  task automatic scan_gap();
    logic [104:0] old_words, words, out;
    logic held;
    begin_case("scan gap");
    seed = 606;
    read_table(old_words);
    words = random_stream();
    for (int i = 104; i >= 0; i--) begin
      if (i == 104 - 38) begin
        scan_en = 1'b0;
        for (int gap = 0; gap < 4; gap++) begin
          held = scan_out;
          scan_in = ~scan_in;
          #(0.4 * half_period_ns) scan_en = 1'b1;
          #(0.2 * half_period_ns) scan_en = 1'b0;
          @(posedge clk);
          #(0.4 * half_period_ns) scan_en = 1'b1;
          scan_in = ~scan_in;
          #(0.2 * half_period_ns) scan_en = 1'b0;
          @(negedge clk);
          check($sformatf("scan_out in gap cycle %0d", gap), scan_out, held);
        end
      end
      out[i] = scan_out;
      scan_en = 1'b1;
      scan_in = words[i];
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
    check_true($sformatf("old table out as %h, was %h", out, old_words), out === old_words);
    check_table("loaded", words);
    end_case();
  endtask

  initial begin
    reset_test();
    watch = 1'b1;
    clock_half_period(TRIM_HALF_NS);
    scan_round_trip();
    normal_codes();

    ideal_array(0.1);
    trim_case("ideal, offset +0.1 word", 1'b0);
    ideal_array(-0.1);
    trim_case("ideal, offset -0.1 word", 1'b0);

    random_array(1, 0.26, 12.0);
    trim_case("random 1, carry +0.26 I_u", 1'b0);
    random_array(2, -0.26, 12.0);
    trim_case("random 2, carry -0.26 I_u", 1'b0);
    random_array(3, 0.4, 12.0);
    trim_case("random 3, carry +0.4 I_u", 1'b0);
    random_array(4, -0.4, 12.0);
    trim_case("random 4, carry -0.4 I_u", 1'b0);
    random_array(5, 0.0, 12.0);
    trim_case("random 5, no carry", 1'b0);
    random_array(6, 0.13, 12.0);
    trim_case("random 6, carry +0.13 I_u", 1'b0);

    random_array(7, 0.0, 4.0);
    unit_current[5] = 84.0;
    trim_case("unit 5 high by 20 I_u", 1'b1, 1'b0);
    check("unit 5 code", seen_code[5], 0);
    check("word 5", word_of(trimmed, 5), 1);
    end_case();
    random_array(8, 0.0, 4.0);
    unit_current[9] = 40.0;
    trim_case("unit 9 low by 24 I_u", 1'b1, 1'b0);
    check("unit 9 code", seen_code[9], 127);
    end_case();

    // No search saturates, but the running sum takes words 7 and 8 below 1
    ideal_array(0.3);
    for (int u = 1; u <= 15; u++)
      unit_current[u] = u <= 7 ? 66.5 : 63.0 - 0.0625 * (u - 8);
    trim_case("words clamped at 1", 1'b1, 1'b0);
    check("word 7", word_of(trimmed, 7), 1);
    end_case();

    drift_case("unit 1 code drifts by +3 words", 61, 3);
    drift_case("unit 1 code drifts by -3 words", 62, -3);
    drift_case("unit 1 code drifts by +2 words", 63, 2);
    drift_case("unit 1 code drifts by -1 word", 64, -1);

    reset_in_trim();
    scan_in_trim();
    scan_after_reset(2);
    scan_after_reset(3);
    trim_absorbed(2);
    trim_absorbed(3);
    trim_after_reset();
    reload();
    zero_word();
    scan_gap();

    $display("bench: %0d clock cycles of %0d", cycle_count, CYCLE_LIMIT);
    $display("RESULT failures=%0d unknown_outputs=%0d checks=%0d", failures, unknown_outputs, checks);
    $finish;
  end

endmodule

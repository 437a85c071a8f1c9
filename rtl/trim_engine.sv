// Foreground trim of the 15 MSB units against the LSB array. We run seventeen 7-step
// successive approximations on the calibration DAC back to back: unit 1 chopped, units 1 to
// 15 straight, then unit 1 again to catch a drifting reference. The codes of units 1 to 15 are
// parked in the table, and a three-stage pipeline (read, add, write) then overwrites them with
// the correction words. Every output is worked out from registered state, and the comparator,
// which decides half a cycle late, only picks between two trials computed ahead.
module trim_engine (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         cmp_out,
  input  logic [104:0] table_words,
  output logic         busy,
  output logic         drive_next,
  output logic [14:0]  select_next,
  (* keep *) output logic [6:0] cal_high,
  (* keep *) output logic [6:0] cal_low,
  output logic         chop_next,
  output logic         write_enable,
  output logic [3:0]   write_index,
  output logic [6:0]   write_word,
  output logic         trim_done,
  output logic         trim_fault
);

  typedef enum logic [2:0] {IDLE, START, SEARCH, ARITH, WORDS, DONE} phase_t;

  localparam logic [4:0] REPEAT_SEARCH = 5'd16;
  localparam logic [4:0] LAST_WRITE = 5'd17;

  // Sequence
  phase_t      phase, phase_next;
  logic [4:0]  count, count_next;
  logic        done_next, fault_next;

  // Search
  logic [6:0]  trial, trial_bit, trial_bit_next;
  logic [14:0] select;
  logic        chop;
  logic        search_start;
  logic        search_end;
  logic [6:0]  dropped;
  logic [6:0]  result_high, result_low;

  // Search result, one cycle on
  logic [6:0]  code;
  logic        code_ready;
  logic [4:0]  code_search;
  logic [3:0]  code_unit;
  logic [6:0]  code_unit1;
  logic        code_saturated;
  logic        unit1_moved;
  logic        park;

  // Offset and carry. code_sum and carry_x30 feed only the trim trace, and synthesis removes them.
  logic [6:0]         code_chopped;
  logic [10:0]        code_sum;
  logic signed [7:0]  offset_x2;
  logic signed [12:0] carry_x30;
  logic [7:0]         term_offset;

  // Word pipeline: R reads word k and forms its term, A adds it, W rounds, clamps and writes
  logic               read_active;
  logic [14:0]        pointer;
  logic [6:0]         word_code;
  logic signed [9:0]  term;
  logic               term_ready;
  logic [3:0]         term_index;
  logic signed [12:0] accumulator;
  logic               sum_ready;
  logic [3:0]         sum_index;
  logic signed [12:0] word_rounded;
  logic signed [12:0] word_raw;
  logic [6:0]         word_value;
  logic               word_clamped;

  assign busy = phase != IDLE;

  // Sequence
  always_comb begin
    phase_next = phase;
    count_next = count;
    case (phase)
      IDLE:
        if (start) begin
          phase_next = START;
          count_next = '0;
        end

      START:
        if (count == 5'd1) begin
          phase_next = SEARCH;
          count_next = '0;
        end else begin
          count_next = count + 5'd1;
        end

      SEARCH:
        if (search_end) begin
          if (count == REPEAT_SEARCH) begin
            phase_next = ARITH;
            count_next = '0;
          end else begin
            count_next = count + 5'd1;
          end
        end

      // Offset, carry step, clear
      ARITH:
        if (count == 5'd2) begin
          phase_next = WORDS;
          count_next = 5'd1;
        end else begin
          count_next = count + 5'd1;
        end

      WORDS:
        if (count == LAST_WRITE)
          phase_next = DONE;
        else
          count_next = count + 5'd1;

      DONE:
        phase_next = IDLE;

      default:
        phase_next = IDLE;
    endcase
  end

  assign search_end = phase == SEARCH && trial_bit[0];
  assign search_start = (phase == START && count == 5'd1) || (search_end && count != REPEAT_SEARCH);

  // Search step. A high cmp_out keeps the trial bit, or drops it while chopped.
  assign dropped = trial & ~trial_bit;
  assign result_high = chop ? dropped : trial;
  assign result_low = chop ? trial : dropped;

  // Next trial for either decision: the next bit down, a new search from 64, or nothing.
  // Both candidates are kept as nets, so that synthesis leaves the select by cmp_out as the
  // last gate rather than folding the late decision into the trial logic.
  always_comb begin
    if (phase == SEARCH && !search_end) begin
      cal_high = result_high | (trial_bit >> 1);
      cal_low = result_low | (trial_bit >> 1);
    end else begin
      cal_high = search_start ? 7'd64 : 7'd0;
      cal_low = cal_high;
    end
  end

  assign trial_bit_next = search_start ? 7'd64 : phase == SEARCH ? trial_bit >> 1 : 7'd0;

  // Drive for the coming cycle
  assign drive_next = start || (busy && phase != DONE);
  assign chop_next = (phase == START && count == 5'd1) || (chop && !search_end);

  always_comb begin
    select_next = '0;
    if (phase == START && count == 5'd1)
      select_next = 15'd1;
    else if (phase == SEARCH && !search_end)
      select_next = select;
    else if (search_end)
      case (count)
        5'd0, 5'd15: select_next = 15'd1;
        REPEAT_SEARCH: select_next = '0;
        default: select_next = select << 1;
      endcase
  end

  // Search result. The chopped code is kept, codes 1 to 15 are parked in the table, and the
  // repeat of unit 1 is compared with its parked code.
  assign code_unit = code_search == 5'd0 || code_search == REPEAT_SEARCH ? 4'd1 : code_search[3:0];
  assign code_unit1 = table_words[6:0];
  assign code_saturated = code == 7'd0 || code == 7'd127;
  assign unit1_moved = {1'b0, code} > {1'b0, code_unit1} + 8'd2 || {1'b0, code_unit1} > {1'b0, code} + 8'd2;
  assign park = code_ready && code_search != 5'd0 && code_search != REPEAT_SEARCH;

  // Words. A search keeps a trial while the unit side is still short, so each code is the
  // floor of its balance point and half a word low on average. The chopped pair cancels that
  // in o, so we put the half word back in every unit's term, d = m + 1/2 - 64 - o. The mean
  // cancels in every step, (c_k - m) + d = c_k + 1/2 - 64 - o, so we add
  // 2(c_k - 64) + 1 - (c_1 - c1x) = 2 c_k - term_offset to a sum kept exactly in half words
  // and round half away from zero on the way out.
  assign read_active = phase == WORDS && !count[4];

  always_comb begin
    word_code = '0;
    for (int k = 0; k < 15; k++)
      word_code = word_code | (table_words[7*k +: 7] & {7{pointer[k]}});
  end

  assign word_rounded = (accumulator >>> 1) + $signed({12'd0, accumulator[0] & ~accumulator[12]});
  assign word_raw = 13'sd64 + word_rounded;

  always_comb begin
    word_clamped = 1'b1;
    if (word_raw < 13'sd1)
      word_value = 7'd1;
    else if (word_raw > 13'sd127)
      word_value = 7'd127;
    else begin
      word_value = word_raw[6:0];
      word_clamped = 1'b0;
    end
  end

  // Table port, shared by the parked codes and the words
  assign write_enable = park || sum_ready;
  assign write_index = sum_ready ? sum_index : code_search[3:0];
  assign write_word = sum_ready ? word_value : code;

  // Flags
  always_comb begin
    done_next = trim_done;
    fault_next = trim_fault;
    if (start) begin
      done_next = 1'b0;
      fault_next = 1'b0;
    end
    if (phase == DONE)
      done_next = 1'b1;
    if (code_ready && code_saturated)
      fault_next = 1'b1;
    if (code_ready && code_search == REPEAT_SEARCH && unit1_moved)
      fault_next = 1'b1;
    if (sum_ready && word_clamped)
      fault_next = 1'b1;
  end

  // Search and flags
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      count <= '0;
      trial <= '0;
      trial_bit <= '0;
      select <= '0;
      chop <= 1'b0;
      code <= '0;
      code_ready <= 1'b0;
      code_search <= '0;
      trim_done <= 1'b0;
      trim_fault <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      trial <= cmp_out ? cal_high : cal_low;
      trial_bit <= trial_bit_next;
      select <= select_next;
      chop <= chop_next;
      // A search ends on bit 0, so its code is the trial with the last decision in bit 0.
      // code loads in every cycle, so that cmp_out meets no enable on its way, and it is
      // read only while code_ready is set.
      code <= {trial[6:1], cmp_out ? ~chop : chop};
      code_ready <= search_end;
      if (search_end)
        code_search <= count;
      trim_done <= done_next;
      trim_fault <= fault_next;
    end

  // Offset and carry
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_chopped <= '0;
      code_sum <= '0;
      offset_x2 <= '0;
      carry_x30 <= '0;
      term_offset <= '0;
    end else begin
      if (start)
        code_sum <= '0;
      else if (park)
        code_sum <= code_sum + 11'(code);
      if (code_ready && code_search == 5'd0)
        code_chopped <= code;
      if (phase == ARITH)
        case (count)
          5'd0: offset_x2 <= $signed({1'b0, code_unit1}) - $signed({1'b0, code_chopped});
          5'd1: begin
            carry_x30 <= 13'sd2 * $signed({2'b0, code_sum}) - 13'sd1905 - 13'sd15 * 13'(offset_x2);
            term_offset <= offset_x2 + 8'sd127;
          end
          default: ;
        endcase
    end

  // Word pipeline
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pointer <= '0;
      term <= '0;
      term_ready <= 1'b0;
      term_index <= '0;
      accumulator <= '0;
      sum_ready <= 1'b0;
      sum_index <= '0;
    end else begin
      if (phase == ARITH && count == 5'd2)
        pointer <= 15'd1;
      else if (phase == WORDS)
        pointer <= pointer << 1;

      term_ready <= read_active;
      if (read_active) begin
        term <= $signed({2'b0, word_code, 1'b0}) - $signed({2'b0, term_offset});
        term_index <= count[3:0];
      end

      sum_ready <= term_ready;
      if (phase == ARITH && count == 5'd2)
        accumulator <= '0;
      else if (term_ready) begin
        accumulator <= accumulator + 13'(term);
        sum_index <= term_index;
      end
    end

endmodule

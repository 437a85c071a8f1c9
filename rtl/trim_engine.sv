// Foreground trim of the 15 MSB units against the LSB array. We run seventeen 7-step
// successive approximations on the calibration DAC back to back: unit 1 chopped, units 1
// to 15 straight, then unit 1 again to catch a drifting reference. The codes of units 1 to
// 15 are parked in the table, and a second pass overwrites them with the correction words.
module trim_engine (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         cmp_out,
  input  logic [104:0] table_words,
  output logic         busy,
  output logic         drive_next,
  output logic [14:0]  select_next,
  output logic [6:0]   cal_next,
  output logic         chop_next,
  output logic         write_enable,
  output logic [3:0]   write_index,
  output logic [6:0]   write_word,
  output logic         trim_done,
  output logic         trim_fault
);

  typedef enum logic [2:0] {IDLE, START, SEARCH, ARITH, WORDS, DONE} phase_t;

  localparam logic [4:0] REPEAT_SEARCH = 5'd16;

  // State
  phase_t             phase, phase_next;
  logic [4:0]         count, count_next;
  logic [2:0]         bit_index, bit_next;
  logic [6:0]         trial, trial_next;
  logic [6:0]         code_chopped, code_chopped_next;
  logic [10:0]        code_sum, code_sum_next;
  logic signed [7:0]  offset_x2, offset_next;
  logic signed [12:0] carry_x30, carry_next;
  logic signed [12:0] accumulator, accumulator_next;
  logic               done_next, fault_next;

  // Current search
  logic       chop;
  logic       keep;
  logic [6:0] result;
  logic       search_end;
  logic [3:0] search_unit;
  logic [6:0] code_unit1;

  // Current word
  logic               word_step;
  logic [3:0]         word_index;
  logic signed [13:0] word_code;
  logic signed [13:0] word_offset;
  logic signed [13:0] word_sum;
  logic signed [13:0] word_rounded;
  logic signed [13:0] word_raw;
  logic [6:0]         word_value;
  logic               word_clamped;

  assign busy = phase != IDLE;
  assign code_unit1 = table_words[6:0];

  assign chop = phase == SEARCH && count == 0;
  assign search_unit = count == 0 || count == REPEAT_SEARCH ? 4'd1 : count[3:0];
  assign keep = cmp_out ^ chop;
  assign result = keep ? trial : trial & ~(7'd1 << bit_index);
  assign search_end = phase == SEARCH && bit_index == 0;

  // Words. A search keeps a trial while the unit side is still short, so each code is the
  // floor of its balance point and half a word low on average. The chopped pair cancels that
  // in o, so we put the half word back in every unit's term, d = m + 1/2 - 64 - o. The mean
  // cancels in every step, (c_k - m) + d = c_k + 1/2 - 64 - o, so we add
  // 2(c_k - 64) + 1 - (c_1 - c1x) to a sum kept exactly in half words and round half away
  // from zero on the way out. code_sum (15 m) and carry_x30 (30 d) therefore feed only the
  // trim trace, and synthesis removes them.
  assign word_step = phase == WORDS;
  assign word_index = count[3:0];
  assign word_code = $signed({7'd0, table_words[7*(word_index - 1) +: 7]});
  assign word_offset = $signed({{6{offset_x2[7]}}, offset_x2});
  assign word_sum = $signed({accumulator[12], accumulator}) + 14'sd2 * word_code - 14'sd127 - word_offset;
  assign word_rounded = (word_sum >>> 1) + $signed({13'd0, word_sum[0] & ~word_sum[13]});
  assign word_raw = 14'sd64 + word_rounded;

  always_comb begin
    word_clamped = 1'b1;
    if (word_raw < 14'sd1)
      word_value = 7'd1;
    else if (word_raw > 14'sd127)
      word_value = 7'd127;
    else begin
      word_value = word_raw[6:0];
      word_clamped = 1'b0;
    end
  end

  // Next state
  always_comb begin
    phase_next = phase;
    count_next = count;
    bit_next = bit_index;
    trial_next = trial;
    code_chopped_next = code_chopped;
    code_sum_next = code_sum;
    offset_next = offset_x2;
    carry_next = carry_x30;
    accumulator_next = accumulator;
    done_next = trim_done;
    fault_next = trim_fault;
    write_enable = 1'b0;
    write_index = count[3:0];
    write_word = result;

    case (phase)
      IDLE:
        if (start) begin
          phase_next = START;
          count_next = 5'd0;
          code_sum_next = 11'd0;
          done_next = 1'b0;
          fault_next = 1'b0;
        end

      START:
        if (count == 5'd1) begin
          phase_next = SEARCH;
          count_next = 5'd0;
          bit_next = 3'd6;
          trial_next = 7'd64;
        end else begin
          count_next = count + 5'd1;
        end

      SEARCH:
        if (!search_end) begin
          bit_next = bit_index - 3'd1;
          trial_next = result | (7'd1 << bit_next);
        end else begin
          if (result == 7'd0 || result == 7'd127)
            fault_next = 1'b1;

          if (count == 5'd0) begin
            code_chopped_next = result;
          end else if (count == REPEAT_SEARCH) begin
            if ({1'b0, result} > {1'b0, code_unit1} + 8'd2 || {1'b0, code_unit1} > {1'b0, result} + 8'd2)
              fault_next = 1'b1;
          end else begin
            write_enable = 1'b1;
            code_sum_next = code_sum + 11'(result);
          end

          if (count == REPEAT_SEARCH) begin
            phase_next = ARITH;
            count_next = 5'd0;
          end else begin
            count_next = count + 5'd1;
            bit_next = 3'd6;
            trial_next = 7'd64;
          end
        end

      // Offset, carry step, clear
      ARITH: begin
        count_next = count + 5'd1;
        case (count)
          5'd0: offset_next = $signed({1'b0, code_unit1}) - $signed({1'b0, code_chopped});
          5'd1: carry_next = 13'sd2 * $signed({2'b0, code_sum}) - 13'sd1905 - 13'sd15 * $signed(word_offset[12:0]);
          default: begin
            accumulator_next = 13'sd0;
            phase_next = WORDS;
            count_next = 5'd1;
          end
        endcase
      end

      WORDS: begin
        write_enable = 1'b1;
        write_word = word_value;
        accumulator_next = word_sum[12:0];
        if (word_clamped)
          fault_next = 1'b1;
        if (count == 5'd15)
          phase_next = DONE;
        else
          count_next = count + 5'd1;
      end

      DONE: begin
        phase_next = IDLE;
        done_next = 1'b1;
      end

      default:
        phase_next = IDLE;
    endcase
  end

  // Drive for the coming cycle, loaded into the output register
  assign drive_next = phase_next != IDLE;
  assign chop_next = phase_next == SEARCH && count_next == 5'd0;
  assign cal_next = phase_next == SEARCH ? trial_next : 7'd0;
  always_comb begin
    select_next = '0;
    if (phase_next == SEARCH)
      select_next = 15'd1 << (count_next == 5'd0 || count_next == REPEAT_SEARCH ? 4'd0 : count_next[3:0] - 4'd1);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      count <= '0;
      bit_index <= '0;
      trial <= '0;
      code_chopped <= '0;
      code_sum <= '0;
      offset_x2 <= '0;
      carry_x30 <= '0;
      accumulator <= '0;
      trim_done <= 1'b0;
      trim_fault <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      bit_index <= bit_next;
      trial <= trial_next;
      code_chopped <= code_chopped_next;
      code_sum <= code_sum_next;
      offset_x2 <= offset_next;
      carry_x30 <= carry_next;
      accumulator <= accumulator_next;
      trim_done <= done_next;
      trim_fault <= fault_next;
    end

endmodule

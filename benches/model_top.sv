`timescale 1ns / 1fs

// Nuncal on the model: the logic's RTL around nuncal_model, run by plusargs
//   +params+FILE   model parameters (nominal without it)
//   +noise+SEED    comparator noise on, seeded
//   +words+FILE    15 table words shifted in by scan after reset
//   +trim          a trim at 20 MHz after reset
//   +sweep+FILE    codes at 20 MHz, each held three cycles
//   +tone+FILE     codes at 250 MHz, the record played twice
//   +out+FILE      records: "level PHASE CODE WORD LATE PERIOD" at each falling edge
module model_top;

  localparam real TRIM_HALF_NS = 25.0;
  localparam real NORMAL_HALF_NS = 2.0;

  logic        clk = 1'b0;
  real         half_period_ns = TRIM_HALF_NS;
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

  always #(half_period_ns) clk = ~clk;

  nuncal_logic core (
    .clk(clk), .rst_n(rst_n), .trim(trim), .data(data), .scan_en(scan_en), .scan_in(scan_in),
    .cmp_out(cmp_out), .msb_d(msb_d), .msb_t(msb_t), .lsb_d(lsb_d), .lsb_t(lsb_t),
    .cal_d(cal_d), .cal_t(cal_t), .cmp_en(cmp_en), .cmp_chop(cmp_chop),
    .trim_done(trim_done), .trim_fault(trim_fault), .scan_out(scan_out)
  );

  nuncal_model model (
    .clk(clk), .msb_d(msb_d), .msb_t(msb_t), .lsb_d(lsb_d), .lsb_t(lsb_t),
    .cal_d(cal_d), .cal_t(cal_t), .cmp_en(cmp_en), .cmp_chop(cmp_chop), .cmp_out(cmp_out)
  );

  `include "trim_trace.svh"

  // Records
  integer out_file = 0;
  string  phase = "idle";

  always @(negedge clk)
    if (out_file != 0)
      #0.001 $fdisplay(out_file, "level %s %0d %0d %.9e %.9e", phase, model.held_code, model.held_word,
                       model.late_average, model.period_average);

  // Code lists
  integer codes [0:8191];
  integer code_count;

  task automatic read_codes(input string path);
    integer file, value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model_top: error: cannot open %s", path);
      $finish(1);
    end
    code_count = 0;
    while ($fscanf(file, "%d", value) == 1) begin
      if (value < 0 || value > 1023 || code_count == 8192) begin
        $display("model_top: error: bad code list %s", path);
        $finish(1);
      end
      codes[code_count] = value;
      code_count++;
    end
    $fclose(file);
    if (code_count == 0) begin
      $display("model_top: error: no codes in %s", path);
      $finish(1);
    end
  endtask

  // Scan: word 1 first, MSB first, one bit a clock
  task automatic load_words(input string path);
    integer file, value;
    logic [104:0] stream;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model_top: error: cannot open %s", path);
      $finish(1);
    end
    for (int k = 1; k <= 15; k++) begin
      if ($fscanf(file, "%d", value) != 1 || value < 1 || value > 127) begin
        $display("model_top: error: %s needs 15 words from 1 to 127", path);
        $finish(1);
      end
      stream[105 - 7 * k +: 7] = value;
    end
    $fclose(file);
    @(negedge clk);
    scan_en = 1'b1;
    for (int bit_index = 104; bit_index >= 0; bit_index--) begin
      scan_in = stream[bit_index];
      @(negedge clk);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
    for (int k = 1; k <= 15; k++)
      if (core.table_memory.word[k] !== stream[105 - 7 * k +: 7]) begin
        $display("model_top: error: scan loaded word %0d as %0d", k, core.table_memory.word[k]);
        $finish(1);
      end
  endtask

  initial begin
    string path;
    integer seed;

    if ($value$plusargs("params+%s", path))
      model.load_parameters(path);
    if ($value$plusargs("noise+%d", seed)) begin
      model.noise_on = 1'b1;
      model.noise_seed = seed;
    end
    if ($value$plusargs("out+%s", path)) begin
      out_file = $fopen(path, "w");
      if (out_file == 0) begin
        $display("model_top: error: cannot write %s", path);
        $finish(1);
      end
    end

    // Reset at the trim clock. The logic leaves reset on the third rising edge after RST_N
    // rises, and a TRIM edge counts only if that edge still samples TRIM low, so every action
    // below starts after it.
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    if ($value$plusargs("words+%s", path))
      load_words(path);

    if ($test$plusargs("trim")) begin
      phase = "trim";
      trim = 1'b1;
      fork
        @(posedge trim_done);
        begin
          repeat (200) @(negedge clk);
          $display("model_top: error: no TRIM_DONE within 200 cycles");
          $finish(1);
        end
      join_any
      disable fork;
      trim = 1'b0;
      repeat (2) @(negedge clk);
    end

    if ($value$plusargs("sweep+%s", path)) begin
      read_codes(path);
      phase = "sweep";
      for (int i = 0; i < code_count; i++) begin
        data = codes[i][9:0];
        repeat (3) @(negedge clk);
      end
      repeat (3) @(negedge clk);
    end

    if ($value$plusargs("tone+%s", path)) begin
      read_codes(path);
      phase = "tone";
      half_period_ns = NORMAL_HALF_NS;
      for (int pass = 0; pass < 2; pass++)
        for (int i = 0; i < code_count; i++) begin
          @(posedge clk);
          #0.1 data = codes[i][9:0];
        end
      repeat (4) @(posedge clk);
    end

    phase = "end";
    @(negedge clk);
    #1;
    if (out_file != 0)
      $fclose(out_file);
    $display("model_top: finished");
    $finish;
  end

endmodule

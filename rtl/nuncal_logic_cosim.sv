`timescale 1ps/1ps
// The wrapper is bench code, so synthesis reading rtl/*.sv skips it
`ifndef SYNTHESIS

// Cosimulation wrapper of nuncal_logic for ngspice d_cosim, with the trim trace on stdout
//
// d_cosim lists the vectors MSB first in the netlist:
//   in_vec  = {clk, rst_n, trim, scan_en, scan_in, cmp_out, data[9:0]}
//   out_vec = {msb_d, msb_t, lsb_d, lsb_t, cal_d, cal_t, cmp_en, cmp_chop, trim_done,
//              trim_fault, scan_out}
// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a wider one, so
// out_vec leaves as out_vec[55:32] on out_high and out_vec[31:0] on out_low. The shim places
// ports one after the other, so the netlist still lists 56 outputs from msb_d[14] to scan_out.
//
// Trace values are exact integers: offset_x2 is c_1 - c1x (twice the offset o), sum and
// mean_x15 are both the code sum S (m = S/15), and carry_x30 is 30 d = 2 S - 1905 - 15 offset_x2,
// all in calibration words. d holds the half word that the floor of each search leaves out.
// The benches leave CLK_TO_Q_PS at 0 and delay the clock bridge instead. A delay scheduled
// inside Icarus puts a breakpoint where ngspice may then reject the time step, and the Icarus
// bridge cannot go back in time ("time reversal in Icarus Shim VPI").
module nuncal_logic_cosim #(
  parameter int CLK_TO_Q_PS = 0
) (
  input  wire [15:0] in_vec,
  output wire [23:0] out_high,
  output wire [31:0] out_low
);

  wire        clk = in_vec[15];
  wire        rst_n = in_vec[14];
  wire        trim = in_vec[13];
  wire        scan_en = in_vec[12];
  wire        scan_in = in_vec[11];
  wire        cmp_out = in_vec[10];
  wire [9:0]  data = in_vec[9:0];

  wire [14:0] msb_d, msb_t;
  wire [5:0]  lsb_d;
  wire        lsb_t;
  wire [6:0]  cal_d, cal_t;
  wire        cmp_en, cmp_chop, trim_done, trim_fault, scan_out;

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

  // Clock to output delay. Icarus registers switch in zero time, so we delay every output
  // bit as a transport delay to keep pulses shorter than the delay.
  wire [55:0] out_now = {msb_d, msb_t, lsb_d, lsb_t, cal_d, cal_t,
                         cmp_en, cmp_chop, trim_done, trim_fault, scan_out};
  reg  [55:0] out_delayed;

  always @(out_now)
    out_delayed <= #(CLK_TO_Q_PS) out_now;

  assign {out_high, out_low} = out_delayed;

  // Table preset for a reload run: +table_words+FILE names a file of 15 decimal words, word 1
  // first, which are written into the table as the reset synchroniser releases it. A file that
  // can't be read loads nothing and prints an error line, and the bench compares the table line
  // with its words.
  string      words_file;
  logic [6:0] preset [1:15];
  bit         preset_valid = 1'b0;

  task automatic read_preset();
    integer file, found, value;
    file = $fopen(words_file, "r");
    if (file == 0) begin
      $display("nuncal_table: error cannot open %0s", words_file);
      return;
    end
    for (int k = 1; k <= 15; k++) begin
      found = $fscanf(file, "%d", value);
      if (found != 1 || value < 1 || value > 127) begin
        $display("nuncal_table: error word %0d of %0s is missing or outside 1 to 127", k, words_file);
        $fclose(file);
        return;
      end
      preset[k] = 7'(value);
    end
    found = $fscanf(file, "%d", value);
    $fclose(file);
    if (found == 1) begin
      $display("nuncal_table: error %0s holds more than 15 words", words_file);
      return;
    end
    preset_valid = 1'b1;
    $display("nuncal_table: preset from %0s", words_file);
  endtask

  initial
    if ($value$plusargs("table_words+%s", words_file))
      read_preset();

  always @(posedge core.rst_sync_n)
    if (preset_valid)
      for (int k = 1; k <= 15; k++)
        core.table_memory.word[k] = preset[k];

  // Table line at the first DATA change after reset, which is where a sweep starts
  bit table_reported = 1'b0;

  always @(negedge rst_n)
    table_reported = 1'b0;

  always @(posedge clk)
    if (core.rst_sync_n && !table_reported && data !== core.data_q) begin
      table_reported = 1'b1;
      $display("nuncal_table: sweep time_ps=%0d words %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               $time, core.table_memory.word[1], core.table_memory.word[2], core.table_memory.word[3],
               core.table_memory.word[4], core.table_memory.word[5], core.table_memory.word[6],
               core.table_memory.word[7], core.table_memory.word[8], core.table_memory.word[9],
               core.table_memory.word[10], core.table_memory.word[11], core.table_memory.word[12],
               core.table_memory.word[13], core.table_memory.word[14], core.table_memory.word[15]);
    end

  `include "trim_trace.svh"

endmodule

`endif

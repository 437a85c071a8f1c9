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

  // Trim trace, sampled at each rising edge before the registers move
  integer cycles = 0;

  always @(posedge clk) begin
    if (core.start) begin
      cycles = 0;
      $display("nuncal_trim: start time_ps=%0d", $time);
    end else if (core.busy) begin
      cycles = cycles + 1;
    end

    if (core.engine.search_end)
      $display("nuncal_trim: search unit=%0d chop=%0d code=%0d",
               core.engine.search_unit, core.engine.chop, core.engine.result);

    if (core.engine.word_step && core.engine.word_index == 1)
      $display("nuncal_trim: offset_x2=%0d sum=%0d mean_x15=%0d carry_x30=%0d",
               core.engine.offset_x2, core.engine.code_sum, core.engine.code_sum,
               core.engine.carry_x30);

    if (core.engine.word_step)
      $display("nuncal_trim: word k=%0d value=%0d clamped=%0d",
               core.engine.word_index, core.engine.word_value, core.engine.word_clamped);

    if (core.engine.done_next && !core.trim_done)
      $display("nuncal_trim: done time_ps=%0d cycles=%0d fault=%0d",
               $time, cycles, core.trim_fault);
  end

endmodule

`endif

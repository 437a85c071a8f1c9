// Nuncal digital top. DATA runs through an input register, the thermometer decoder and an
// output register at full rate. The table and the trim engine sit behind a clock gate that
// opens only for a trim or a scan shift, so they draw no clock power in normal mode.
module nuncal_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim,
  input  logic [9:0]  data,
  input  logic        scan_en,
  input  logic        scan_in,
  input  logic        cmp_out,
  output logic [14:0] msb_d,
  output logic [14:0] msb_t,
  output logic [5:0]  lsb_d,
  output logic        lsb_t,
  output logic [6:0]  cal_d,
  output logic [6:0]  cal_t,
  output logic        cmp_en,
  output logic        cmp_chop,
  output logic        trim_done,
  output logic        trim_fault,
  output logic        scan_out
);

  logic         rst_meta_n, rst_sync_n;
  logic         trim_meta, trim_sync, trim_last;
  logic         start;
  logic         shift;
  logic         gated_clk;
  logic [9:0]   data_q;
  logic [104:0] table_words;
  logic [14:0]  decoded_msb;
  logic [5:0]   decoded_lsb;
  logic [6:0]   decoded_cal;

  logic         busy;
  logic         drive_next;
  logic [14:0]  select_next;
  logic [6:0]   cal_high, cal_low;
  logic         chop_next;
  logic         write_enable;
  logic [3:0]   write_index;
  logic [6:0]   write_word;

  // Reset synchroniser. RST_N asserts at once but reaches every other flip-flop through these
  // two registers, so none of them sees an asynchronous release. The logic then leaves reset on
  // the third CLK rising edge after RST_N rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {rst_meta_n, rst_sync_n} <= 2'b00;
    else
      {rst_meta_n, rst_sync_n} <= {1'b1, rst_meta_n};

  // TRIM synchroniser and edge register. They reset to 1, so a TRIM held high through a
  // reset is not taken as a rising edge.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      {trim_meta, trim_sync, trim_last} <= 3'b111;
    else
      {trim_meta, trim_sync, trim_last} <= {trim, trim_meta, trim_sync};

  assign start = trim_sync & ~trim_last & ~busy;
  assign shift = scan_en & ~busy & ~start;

  clock_gate gate (
    .clk       (clk),
    .enable    (busy | start | scan_en),
    .gated_clk (gated_clk)
  );

  // Input register
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      data_q <= '0;
    else
      data_q <= data;

  decoder decode (
    .data        (data_q),
    .table_words (table_words),
    .msb         (decoded_msb),
    .lsb         (decoded_lsb),
    .cal         (decoded_cal)
  );

  trim_table table_memory (
    .clk          (gated_clk),
    .rst_n        (rst_sync_n),
    .shift        (shift),
    .scan_in      (scan_in),
    .write_enable (write_enable),
    .write_index  (write_index),
    .write_word   (write_word),
    .words        (table_words),
    .scan_out     (scan_out)
  );

  trim_engine engine (
    .clk          (gated_clk),
    .rst_n        (rst_sync_n),
    .start        (start),
    .cmp_out      (cmp_out),
    .table_words  (table_words),
    .busy         (busy),
    .drive_next   (drive_next),
    .select_next  (select_next),
    .cal_high     (cal_high),
    .cal_low      (cal_low),
    .chop_next    (chop_next),
    .write_enable (write_enable),
    .write_index  (write_index),
    .write_word   (write_word),
    .trim_done    (trim_done),
    .trim_fault   (trim_fault)
  );

  // Output register
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      msb_d <= '0;
      msb_t <= '0;
      lsb_d <= '0;
      lsb_t <= 1'b0;
      cal_d <= 7'd64;
      cal_t <= '0;
      cmp_en <= 1'b0;
      cmp_chop <= 1'b0;
    end else if (drive_next) begin
      // cmp_out arrives half a cycle late, so it only picks one of the two trials. cal_d
      // stays 0, because t overrides d in the switch cell.
      msb_d <= '0;
      msb_t <= select_next;
      lsb_d <= '0;
      lsb_t <= 1'b1;
      cal_d <= '0;
      cal_t <= cmp_out ? cal_high : cal_low;
      cmp_en <= 1'b1;
      cmp_chop <= chop_next;
    end else begin
      msb_d <= decoded_msb;
      msb_t <= '0;
      lsb_d <= decoded_lsb;
      lsb_t <= 1'b0;
      cal_d <= decoded_cal;
      cal_t <= '0;
      cmp_en <= 1'b0;
      cmp_chop <= 1'b0;
    end

endmodule

* Nuncal hard macro for the benches: analog core, the logic in Icarus through d_cosim, and the
* kit buffers that carry every logic output into the core
.subckt nuncal_macro OUTP OUTN IREF CLK RST_N TRIM SCAN_EN SCAN_IN
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0
+ SCAN_OUT TRIM_DONE TRIM_FAULT VDDA VDDD VSS

* logic inputs
* Equal thresholds at half VDDD: a band between them makes X pulses that Icarus takes as
* clock edges. 40 ps stands for the input buffers ahead of the flip-flops. The clock bridge
* carries the logic's clock-to-output delay, which ngspice handles better here than inside
* Icarus. It is 0.6 ns, inside the window that the interface rows leave the data lines at every
* corner (held 0.25 ns after the CLK edge, due 2.05 ns after it), as the routed logic's outputs
* are. Data that arrived 0.2 ns after the edge passed the small LSB cells early at the slow corner.
ACLKIN [CLK] [d_clk] nuncal_clock_in
.model nuncal_clock_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=600p fall_delay=600p)
AIN [RST_N TRIM SCAN_EN SCAN_IN CMP_OUT DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0] [d_rst_n d_trim d_scan_en d_scan_in d_cmp_out d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] nuncal_logic_in
.model nuncal_logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=40p fall_delay=40p)

* logic, one input and one output vector
ALOGIC [d_clk d_rst_n d_trim d_scan_en d_scan_in d_cmp_out d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] [d_msb_d15 d_msb_d14 d_msb_d13 d_msb_d12 d_msb_d11 d_msb_d10 d_msb_d9 d_msb_d8 d_msb_d7 d_msb_d6 d_msb_d5 d_msb_d4 d_msb_d3 d_msb_d2 d_msb_d1 d_msb_t15 d_msb_t14 d_msb_t13 d_msb_t12 d_msb_t11 d_msb_t10 d_msb_t9 d_msb_t8 d_msb_t7 d_msb_t6 d_msb_t5 d_msb_t4 d_msb_t3 d_msb_t2 d_msb_t1 d_lsb_d5 d_lsb_d4 d_lsb_d3 d_lsb_d2 d_lsb_d1 d_lsb_d0 d_lsb_t d_cal_d6 d_cal_d5 d_cal_d4 d_cal_d3 d_cal_d2 d_cal_d1 d_cal_d0 d_cal_t6 d_cal_t5 d_cal_t4 d_cal_t3 d_cal_t2 d_cal_t1 d_cal_t0 d_cmp_en d_cmp_chop d_trim_done d_trim_fault d_scan_out] nuncal_logic
.model nuncal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/nuncal_logic_cosim.vvp"] irreversible=1)

* flip-flop outputs as analog edges
* 80 ps edges stand for a flip-flop's own output stage; the kit buffer behind reshapes them
AOUT [d_msb_d15 d_msb_d14 d_msb_d13 d_msb_d12 d_msb_d11 d_msb_d10 d_msb_d9 d_msb_d8 d_msb_d7 d_msb_d6 d_msb_d5 d_msb_d4 d_msb_d3 d_msb_d2 d_msb_d1 d_msb_t15 d_msb_t14 d_msb_t13 d_msb_t12 d_msb_t11 d_msb_t10 d_msb_t9 d_msb_t8 d_msb_t7 d_msb_t6 d_msb_t5 d_msb_t4 d_msb_t3 d_msb_t2 d_msb_t1 d_lsb_d5 d_lsb_d4 d_lsb_d3 d_lsb_d2 d_lsb_d1 d_lsb_d0 d_lsb_t d_cal_d6 d_cal_d5 d_cal_d4 d_cal_d3 d_cal_d2 d_cal_d1 d_cal_d0 d_cal_t6 d_cal_t5 d_cal_t4 d_cal_t3 d_cal_t2 d_cal_t1 d_cal_t0 d_cmp_en d_cmp_chop d_trim_done d_trim_fault d_scan_out] [q_msb_d15 q_msb_d14 q_msb_d13 q_msb_d12 q_msb_d11 q_msb_d10 q_msb_d9 q_msb_d8 q_msb_d7 q_msb_d6 q_msb_d5 q_msb_d4 q_msb_d3 q_msb_d2 q_msb_d1 q_msb_t15 q_msb_t14 q_msb_t13 q_msb_t12 q_msb_t11 q_msb_t10 q_msb_t9 q_msb_t8 q_msb_t7 q_msb_t6 q_msb_t5 q_msb_t4 q_msb_t3 q_msb_t2 q_msb_t1 q_lsb_d5 q_lsb_d4 q_lsb_d3 q_lsb_d2 q_lsb_d1 q_lsb_d0 q_lsb_t q_cal_d6 q_cal_d5 q_cal_d4 q_cal_d3 q_cal_d2 q_cal_d1 q_cal_d0 q_cal_t6 q_cal_t5 q_cal_t4 q_cal_t3 q_cal_t2 q_cal_t1 q_cal_t0 q_cmp_en q_cmp_chop q_trim_done q_trim_fault q_scan_out] nuncal_logic_out
.model nuncal_logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=80p t_fall=80p)

* kit buffers into the core and onto the output pins
XBUF_MSB_D15 B_MSB_D15 q_msb_d15 VDDD VSS sg13g2_buf_1
XBUF_MSB_D14 B_MSB_D14 q_msb_d14 VDDD VSS sg13g2_buf_1
XBUF_MSB_D13 B_MSB_D13 q_msb_d13 VDDD VSS sg13g2_buf_1
XBUF_MSB_D12 B_MSB_D12 q_msb_d12 VDDD VSS sg13g2_buf_1
XBUF_MSB_D11 B_MSB_D11 q_msb_d11 VDDD VSS sg13g2_buf_1
XBUF_MSB_D10 B_MSB_D10 q_msb_d10 VDDD VSS sg13g2_buf_1
XBUF_MSB_D9 B_MSB_D9 q_msb_d9 VDDD VSS sg13g2_buf_1
XBUF_MSB_D8 B_MSB_D8 q_msb_d8 VDDD VSS sg13g2_buf_1
XBUF_MSB_D7 B_MSB_D7 q_msb_d7 VDDD VSS sg13g2_buf_1
XBUF_MSB_D6 B_MSB_D6 q_msb_d6 VDDD VSS sg13g2_buf_1
XBUF_MSB_D5 B_MSB_D5 q_msb_d5 VDDD VSS sg13g2_buf_1
XBUF_MSB_D4 B_MSB_D4 q_msb_d4 VDDD VSS sg13g2_buf_1
XBUF_MSB_D3 B_MSB_D3 q_msb_d3 VDDD VSS sg13g2_buf_1
XBUF_MSB_D2 B_MSB_D2 q_msb_d2 VDDD VSS sg13g2_buf_1
XBUF_MSB_D1 B_MSB_D1 q_msb_d1 VDDD VSS sg13g2_buf_1
XBUF_MSB_T15 B_MSB_T15 q_msb_t15 VDDD VSS sg13g2_buf_1
XBUF_MSB_T14 B_MSB_T14 q_msb_t14 VDDD VSS sg13g2_buf_1
XBUF_MSB_T13 B_MSB_T13 q_msb_t13 VDDD VSS sg13g2_buf_1
XBUF_MSB_T12 B_MSB_T12 q_msb_t12 VDDD VSS sg13g2_buf_1
XBUF_MSB_T11 B_MSB_T11 q_msb_t11 VDDD VSS sg13g2_buf_1
XBUF_MSB_T10 B_MSB_T10 q_msb_t10 VDDD VSS sg13g2_buf_1
XBUF_MSB_T9 B_MSB_T9 q_msb_t9 VDDD VSS sg13g2_buf_1
XBUF_MSB_T8 B_MSB_T8 q_msb_t8 VDDD VSS sg13g2_buf_1
XBUF_MSB_T7 B_MSB_T7 q_msb_t7 VDDD VSS sg13g2_buf_1
XBUF_MSB_T6 B_MSB_T6 q_msb_t6 VDDD VSS sg13g2_buf_1
XBUF_MSB_T5 B_MSB_T5 q_msb_t5 VDDD VSS sg13g2_buf_1
XBUF_MSB_T4 B_MSB_T4 q_msb_t4 VDDD VSS sg13g2_buf_1
XBUF_MSB_T3 B_MSB_T3 q_msb_t3 VDDD VSS sg13g2_buf_1
XBUF_MSB_T2 B_MSB_T2 q_msb_t2 VDDD VSS sg13g2_buf_1
XBUF_MSB_T1 B_MSB_T1 q_msb_t1 VDDD VSS sg13g2_buf_1
XBUF_LSB_D5 B_LSB_D5 q_lsb_d5 VDDD VSS sg13g2_buf_1
XBUF_LSB_D4 B_LSB_D4 q_lsb_d4 VDDD VSS sg13g2_buf_1
XBUF_LSB_D3 B_LSB_D3 q_lsb_d3 VDDD VSS sg13g2_buf_1
XBUF_LSB_D2 B_LSB_D2 q_lsb_d2 VDDD VSS sg13g2_buf_1
XBUF_LSB_D1 B_LSB_D1 q_lsb_d1 VDDD VSS sg13g2_buf_1
XBUF_LSB_D0 B_LSB_D0 q_lsb_d0 VDDD VSS sg13g2_buf_1
XBUF_LSB_T B_LSB_T q_lsb_t VDDD VSS sg13g2_buf_1
XBUF_CAL_D6 B_CAL_D6 q_cal_d6 VDDD VSS sg13g2_buf_1
XBUF_CAL_D5 B_CAL_D5 q_cal_d5 VDDD VSS sg13g2_buf_1
XBUF_CAL_D4 B_CAL_D4 q_cal_d4 VDDD VSS sg13g2_buf_1
XBUF_CAL_D3 B_CAL_D3 q_cal_d3 VDDD VSS sg13g2_buf_1
XBUF_CAL_D2 B_CAL_D2 q_cal_d2 VDDD VSS sg13g2_buf_1
XBUF_CAL_D1 B_CAL_D1 q_cal_d1 VDDD VSS sg13g2_buf_1
XBUF_CAL_D0 B_CAL_D0 q_cal_d0 VDDD VSS sg13g2_buf_1
XBUF_CAL_T6 B_CAL_T6 q_cal_t6 VDDD VSS sg13g2_buf_1
XBUF_CAL_T5 B_CAL_T5 q_cal_t5 VDDD VSS sg13g2_buf_1
XBUF_CAL_T4 B_CAL_T4 q_cal_t4 VDDD VSS sg13g2_buf_1
XBUF_CAL_T3 B_CAL_T3 q_cal_t3 VDDD VSS sg13g2_buf_1
XBUF_CAL_T2 B_CAL_T2 q_cal_t2 VDDD VSS sg13g2_buf_1
XBUF_CAL_T1 B_CAL_T1 q_cal_t1 VDDD VSS sg13g2_buf_1
XBUF_CAL_T0 B_CAL_T0 q_cal_t0 VDDD VSS sg13g2_buf_1
XBUF_CMP_EN B_CMP_EN q_cmp_en VDDD VSS sg13g2_buf_1
XBUF_CMP_CHOP B_CMP_CHOP q_cmp_chop VDDD VSS sg13g2_buf_1
XBUF_TRIM_DONE TRIM_DONE q_trim_done VDDD VSS sg13g2_buf_1
XBUF_TRIM_FAULT TRIM_FAULT q_trim_fault VDDD VSS sg13g2_buf_1
XBUF_SCAN_OUT SCAN_OUT q_scan_out VDDD VSS sg13g2_buf_1

* analog core
XCORE OUTP OUTN IREF CLK
+ B_MSB_D1 B_MSB_D2 B_MSB_D3 B_MSB_D4 B_MSB_D5 B_MSB_D6 B_MSB_D7 B_MSB_D8 B_MSB_D9 B_MSB_D10 B_MSB_D11 B_MSB_D12 B_MSB_D13 B_MSB_D14 B_MSB_D15
+ B_MSB_T1 B_MSB_T2 B_MSB_T3 B_MSB_T4 B_MSB_T5 B_MSB_T6 B_MSB_T7 B_MSB_T8 B_MSB_T9 B_MSB_T10 B_MSB_T11 B_MSB_T12 B_MSB_T13 B_MSB_T14 B_MSB_T15
+ B_LSB_D0 B_LSB_D1 B_LSB_D2 B_LSB_D3 B_LSB_D4 B_LSB_D5 B_LSB_T
+ B_CAL_D0 B_CAL_D1 B_CAL_D2 B_CAL_D3 B_CAL_D4 B_CAL_D5 B_CAL_D6
+ B_CAL_T0 B_CAL_T1 B_CAL_T2 B_CAL_T3 B_CAL_T4 B_CAL_T5 B_CAL_T6
+ B_CMP_EN B_CMP_CHOP CMP_OUT VDDA VDDD VSS nuncal_core
.ends nuncal_macro

* ---------------------------------------------------------------------------
* ctrl.spice  decoder in d_cosim with bridges and stdcell buffers
* ---------------------------------------------------------------------------

.subckt ctrl CLK RST_N UPD DC0 DC1 DC2 DC3 DC4 AC0 AC1 AC2 AC3 AC4 TC0 TC1
+ TC2 TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15
+ AT0 AT1 AT2 AT3 AT4 TS0 TS1 TS2 CODE_ERR VDDL VSS vddl_level={vddl}

* ---- input bridges ---------------------------------------------------------
ain [ CLK RST_N UPD DC4 DC3 DC2 DC1 DC0 AC4 AC3 AC2 AC1 AC0 TC2 TC1 TC0 ]
+ [ d_clk d_rst_n d_upd d_dc4 d_dc3 d_dc2 d_dc1 d_dc0 d_ac4 d_ac3 d_ac2
+ d_ac1 d_ac0 d_tc2 d_tc1 d_tc0 ] ctrl_in
.model ctrl_in adc_bridge (in_low={0.35 * vddl_level} in_high={0.65 * vddl_level}
+ rise_delay=100p fall_delay=100p)

* ---- decoder ---------------------------------------------------------------
* Nodes are listed most significant bit first, in the order of the vectors
* of ctrl_cosim. The .vvp is built by make rtl and copied into the folder
* that ngspice runs in by each bench: ngspice lowercases the model line, so
* an absolute path with capitals would not be found.
adecoder [ d_clk d_rst_n d_upd d_dc4 d_dc3 d_dc2 d_dc1 d_dc0 d_ac4 d_ac3
+ d_ac2 d_ac1 d_ac0 d_tc2 d_tc1 d_tc0 ]
+ [ q_code_err q_ts2 q_ts1 q_ts0 q_at4 q_at3 q_at2 q_at1 q_at0 q_th15 q_th14
+ q_th13 q_th12 q_th11 q_th10 q_th9 q_th8 q_th7 q_th6 q_th5 q_th4 q_th3
+ q_th2 q_th1 q_th0 ] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]

* ---- output bridges and buffers ---------------------------------------------
aout [ q_code_err q_ts2 q_ts1 q_ts0 q_at4 q_at3 q_at2 q_at1 q_at0 q_th15
+ q_th14 q_th13 q_th12 q_th11 q_th10 q_th9 q_th8 q_th7 q_th6 q_th5 q_th4
+ q_th3 q_th2 q_th1 q_th0 ]
+ [ b_code_err b_ts2 b_ts1 b_ts0 b_at4 b_at3 b_at2 b_at1 b_at0 b_th15 b_th14
+ b_th13 b_th12 b_th11 b_th10 b_th9 b_th8 b_th7 b_th6 b_th5 b_th4 b_th3
+ b_th2 b_th1 b_th0 ] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vddl_level} out_undef={0.5 * vddl_level}
+ input_load=1f t_rise=150p t_fall=150p)

xbuf_th0       TH0       b_th0       VDDL VSS sg13g2_buf_1
xbuf_th1       TH1       b_th1       VDDL VSS sg13g2_buf_1
xbuf_th2       TH2       b_th2       VDDL VSS sg13g2_buf_1
xbuf_th3       TH3       b_th3       VDDL VSS sg13g2_buf_1
xbuf_th4       TH4       b_th4       VDDL VSS sg13g2_buf_1
xbuf_th5       TH5       b_th5       VDDL VSS sg13g2_buf_1
xbuf_th6       TH6       b_th6       VDDL VSS sg13g2_buf_1
xbuf_th7       TH7       b_th7       VDDL VSS sg13g2_buf_1
xbuf_th8       TH8       b_th8       VDDL VSS sg13g2_buf_1
xbuf_th9       TH9       b_th9       VDDL VSS sg13g2_buf_1
xbuf_th10      TH10      b_th10      VDDL VSS sg13g2_buf_1
xbuf_th11      TH11      b_th11      VDDL VSS sg13g2_buf_1
xbuf_th12      TH12      b_th12      VDDL VSS sg13g2_buf_1
xbuf_th13      TH13      b_th13      VDDL VSS sg13g2_buf_1
xbuf_th14      TH14      b_th14      VDDL VSS sg13g2_buf_1
xbuf_th15      TH15      b_th15      VDDL VSS sg13g2_buf_1
xbuf_at0       AT0       b_at0       VDDL VSS sg13g2_buf_1
xbuf_at1       AT1       b_at1       VDDL VSS sg13g2_buf_1
xbuf_at2       AT2       b_at2       VDDL VSS sg13g2_buf_1
xbuf_at3       AT3       b_at3       VDDL VSS sg13g2_buf_1
xbuf_at4       AT4       b_at4       VDDL VSS sg13g2_buf_1
xbuf_ts0       TS0       b_ts0       VDDL VSS sg13g2_buf_1
xbuf_ts1       TS1       b_ts1       VDDL VSS sg13g2_buf_1
xbuf_ts2       TS2       b_ts2       VDDL VSS sg13g2_buf_1
xbuf_code_err  CODE_ERR  b_code_err  VDDL VSS sg13g2_buf_1
.ends ctrl

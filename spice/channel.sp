* Cocara channel: analog front end and its calibration logic

.subckt channel in out iref clk rst_n cal_done vdd vss

* BENCH LINES INTO THE LOGIC
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbrstn rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_2
abits [clk_b rst_n_b q] [clk_d rst_n_d q_d] logic_in

* CALIBRATION LOGIC
afsm [clk_d rst_n_d q_d] [c5 c4 c3 c2 c1 c0 rep_rst_d chop_d cmp_clk_d csa_rst_d csa_pre_d iu_start_d done_d] cal_logic
alevels [c5 c4 c3 c2 c1 c0 rep_rst_d chop_d cmp_clk_d csa_rst_d csa_pre_d iu_start_d done_d]
+ [d5 d4 d3 d2 d1 d0 rep_rst chop cmp_clk csa_rst csa_pre iu_start done] logic_out
xbdone done vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

xfront in out iref d0 d1 d2 d3 d4 d5 rep_rst chop cmp_clk csa_rst csa_pre iu_start q vdd vss frontend

* Bridge delays are set to a picosecond, so that the kit buffers alone give the edges their timing.
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model cal_logic d_cosim simulation="$ROOT/build/rtl/cal_fsm_cosim.so"

.ends channel

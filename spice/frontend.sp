* Cocara analog channel with its digital lines as logic-level nets

.subckt frontend in out iref d0 d1 d2 d3 d4 d5 rep_rst chop cmp_clk csa_rst csa_pre iu_start q vdd vss

* DIGITAL LINES INTO THE ANALOG BLOCKS
xbd0 d0 vss vss vdd vdd d0_b sky130_fd_sc_hd__buf_2
xbd1 d1 vss vss vdd vdd d1_b sky130_fd_sc_hd__buf_2
xbd2 d2 vss vss vdd vdd d2_b sky130_fd_sc_hd__buf_2
xbd3 d3 vss vss vdd vdd d3_b sky130_fd_sc_hd__buf_2
xbd4 d4 vss vss vdd vdd d4_b sky130_fd_sc_hd__buf_2
xbd5 d5 vss vss vdd vdd d5_b sky130_fd_sc_hd__buf_2
xbrep rep_rst vss vss vdd vdd rep_rst_b sky130_fd_sc_hd__buf_2
xbchop chop vss vss vdd vdd chop_b sky130_fd_sc_hd__buf_2
xbcmp cmp_clk vss vss vdd vdd cmp_clk_b sky130_fd_sc_hd__buf_2
xbrst csa_rst vss vss vdd vdd csa_rst_b sky130_fd_sc_hd__buf_2
xbpre csa_pre vss vss vdd vdd csa_pre_b sky130_fd_sc_hd__buf_2
xbstart iu_start vss vss vdd vdd iu_start_b sky130_fd_sc_hd__buf_2
xbq q_a vss vss vdd vdd q sky130_fd_sc_hd__buf_2

* SIGNAL PATH
xbias iref ib_csa irst iu vcm va vsp vsn vr vth csa_rst_b itune vdd vss bias
xcsa in x ib_csa irst csa_rst_b csa_pre_b vdd vss csa
xshaper x out va vcm itune csa_rst_b vdd vss shaper

* CALIBRATION
* The replica leg is on for as long as the preset, which ends with calibration.
xdac d0_b d1_b d2_b d3_b d4_b d5_b iu itune irep csa_rst_b iu_start_b vdd vss dac
xreplica vsp vsn vr vth rep_out rep_ref irep rep_rst_b chop_b vdd vss replica
xcomparator rep_out rep_ref cmp_clk_b q_a vdd vss comparator

.ends frontend

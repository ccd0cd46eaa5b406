Shaper step response at a fixed code for the channel model
.param cdet=5p
.param tstep=40u

* SUPPLY
vsupply vdd_source 0 pwl(0 0 2u {vdd})
rsupply vdd_source vdd 1

* REFERENCE
iref 0 iref 1u
rref iref 0 1g
cref iref 0 1p

* BIAS, WITH THE CSA LOADING IT AS IN THE CHANNEL
xbias iref ib_csa irst iu vcm va vsp vsn vr vth rst_b itune vdd 0 bias
xcsa det x_csa ib_csa irst rst_b pre_b vdd 0 csa
cdet det 0 {cdet}
rdet det 0 100g
XCa x_csa 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* CODE, PRESET AND DAC
vd0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
* Precharge and preset open when the search would open them, as in the fixed-code fixture.
vpre pre 0 dc 0 pwl(0 0 2.5u 0 2.502u {vdd} 21u {vdd} 21.002u 0)
vrst rst 0 dc 0 pwl(0 0 2.5u 0 2.502u {vdd} 30u {vdd} 30.002u 0)
* The DAC's reference pull-up has its own line, released early as the search releases it.
vstart start 0 dc 0 pwl(0 0 2.5u 0 2.502u {vdd} 4u {vdd} 4.002u 0)
xbd0 d0 0 0 vdd vdd d0_b sky130_fd_sc_hd__buf_2
xbd1 d1 0 0 vdd vdd d1_b sky130_fd_sc_hd__buf_2
xbd2 d2 0 0 vdd vdd d2_b sky130_fd_sc_hd__buf_2
xbd3 d3 0 0 vdd vdd d3_b sky130_fd_sc_hd__buf_2
xbd4 d4 0 0 vdd vdd d4_b sky130_fd_sc_hd__buf_2
xbd5 d5 0 0 vdd vdd d5_b sky130_fd_sc_hd__buf_2
xbpre pre 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbrst rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2
xbstart start 0 0 vdd vdd start_b sky130_fd_sc_hd__buf_2
xdac d0_b d1_b d2_b d3_b d4_b d5_b iu itune vdd rst_b start_b vdd 0 dac

* STEP AT X
* A 20 ns edge through 1 kOhm stands for the CSA's closed-loop output. The step comes
* 10 us after the preset, when the output has settled.
vx x_source 0 pwl(0 {xbase} {tstep} {xbase} {tstep+20n} {xbase+xstep})
rx x_source x 1k

xdut x out va vcm itune rst_b vdd 0 shaper
cload out 0 0.5p

.control
set num_threads=1
save x out xdut.a
tran 1n 48u 30u 5n
set wr_singlescale
set wr_vecnames
wrdata shaper.dat v(x) v(out) v(xdut.a)
.endc
.end

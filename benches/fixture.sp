* Channel testbench fixture: supply, reference, clock, reset and detector

.param cdet=5p
.param tclock_stop=36u

* SUPPLY
* VDD ramps in 2 us through 1 Ohm, and vsupply's current is the channel's supply current.
vsupply vdd_source 0 pwl(0 0 2u {vdd})
rsupply vdd_source vdd 1

* REFERENCE
iref 0 iref 1u
rref iref 0 1g
cref iref 0 1p

* CLOCK
* 2 MHz with 2 ns edges through 100 Ohm, stopped after calibration.
bclk clk_source 0 v = (time < tclock_stop) ? v(clk_free) : 0
vclk clk_free 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_source clk 100

* RESET
vrst rst_source 0 pwl(0 0 4u 0 4.002u {vdd})
rrst rst_source rst_n 100

* DETECTOR
cdet in 0 {cdet}
rdet in 0 100g
vq det_return 0 0

* Front end held at a fixed code: supply, reference, control levels and detector

.param cdet=5p

* SUPPLY
* DC and AC values serve .op, .noise and .ac; the ramp serves the transient.
vsupply vdd_source 0 dc {vdd} ac {vdd_ac} pwl(0 {supply_start} 2u {vdd})
rsupply vdd_source vdd 1

* REFERENCE
iref 0 iref 1u
rref iref 0 1g
cref iref 0 1p

* CODE AND CONTROL LINES
vd0 d0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vrep rep_rst 0 {vdd}
vchop chop 0 0
vcmp cmp_clk 0 0
* The precharge and preset open when the search would open them: the CSA's filtered
* bias lines need about 20 us, and the preset about 13 us after the precharge.
* A preset_level of 0 keeps every line released from the operating point on.
vpre csa_pre 0 dc 0 pwl(0 0 2.5u 0 2.502u {preset_level} 21u {preset_level} 21.002u 0)
vstart iu_start 0 dc 0 pwl(0 0 2.5u 0 2.502u {preset_level} 4u {preset_level} 4.002u 0)
vrst csa_rst 0 dc 0 pwl(0 0 2.5u 0 2.502u {preset_level} 33u {preset_level} 33.002u 0)

* DETECTOR
* 20 ns base, 5 ns edges, so the flat top of 15 ns carries the charge.
cdet in 0 {cdet}
rdet in 0 100g
iq in det_return dc 0 ac {iq_ac} pwl(0 0 {tpulse} 0 {tpulse+5n} {charge_fc*66.667n} {tpulse+15n} {charge_fc*66.667n} {tpulse+20n} 0)
vq det_return 0 0

xdut in out iref d0 d1 d2 d3 d4 d5 rep_rst chop cmp_clk csa_rst csa_pre iu_start q vdd 0 frontend

* The comparator's latch has been set by the search; without this the operating point can sit
* at its metastable balance, whose gain spoils .ac and .noise.
.nodeset v(xdut.q_a)=0 v(xdut.xcomparator.qb)={vdd}
cload out 0 0.5p

# Replica integrator

The replica is one unit `ota` that integrates vs = vsp - vsn onto Crep from vr. Its bias
comes from the DAC: the DAC draws irep out of the `ib` port, where an LVT PMOS diode
(W = 8 um, L = 2 um) mirrors it 1:1 into the ota's ib. The LVT device keeps the port
near 1.2 V so that the DAC has headroom at 1.62 V.

| port | direction | function |
|---|---|---|
| vsp, vsn | in | integration input, gates only |
| vr | in | reset level, one gate of the buffer |
| out | out | integrator node, drives the comparator's inp |
| ib | source | irep is drawn out by the DAC |
| rst | in | high holds out at vr, low integrates |
| vdd, vss | supply | |

## Crep

Crep is four cap_mim_m3_1 plates of 22.2 um by 22.2 um in parallel, 4.0 pF at nominal,
sized for gm = 4 uS. It follows Crep = 1.11 tau gm with tau = 0.9 us, so the plate count
is the ota's gm in microsiemens, one plate per microsiemens. The final ratio is set from a
channel run, and the plates should then take the shape of the shaper's own C_unit plates
so that the edge terms of the MIM track.

## Reset

The vr tap is a few hundred kOhm and the ota keeps pushing gm vs during reset, so out is
held through a 2/0.15 NMOS switch by a two-stage follower (PMOS LVT pair on twice irep,
NMOS common source on eight times irep, 1.3 pF Miller capacitor). The buffer's currents
follow irep, so everything in the replica is off when the DAC's `enable` is low.

## Results

replica testbench, schematic, DAC in the loop, out held at 0.825 V for the gm figures,
vs = 0.15 V, taps through 300 kOhm for the transient.

The bias voltages scale with vdd/1.8, as the poly string's do (vs = 0.135 V at 1.62 V
and 0.165 V at 1.98 V).

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| itune of the DAC at codes 0, 32, 63 (uA) | 2.003, 3.583, 5.116 | 1.976, 3.535, 5.046 | 2.035, 3.641, 5.198 |
| small-signal gm at codes 0, 32, 63 (uS) | 1.156, 2.001, 2.759 | 0.986, 1.737, 2.421 | 1.296, 2.197, 2.984 |
| gm ratio error at codes 0, 32, 63 (%) | 0.32, 0.03, 0.13 | 0.45, 0.15, 0.02 | 0.11, 0.15, 0.26 |
| gm_ratio_err_pct (limit 0.5) | 0.32 | 0.45 | 0.26 |
| swing in 3 us at code 32 | 0.223 V | 0.155 V | 0.304 V |
| reset settling in one cycle | 0.0006 mV | 0.0016 mV | below 0.001 mV |
| out during reset, above the vr tap | 0.22 mV | 0.31 mV | 0.19 mV |

All figures use ota.sch. Its gm is 2.0 uS at 3.6 uA rather than 4 uS, so with the four
plates the swing at code 32 is about half of vth - vr. For this ota two plates (2.0 pF)
would put the target near code 32. A stand-in ota was used only before ota.sch existed.

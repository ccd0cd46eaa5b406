# OTA output resistance

Symptom: gm ro of 100 to 700 at out = 0.8 V. A plain cascode at these currents and drain
margins gave 2 to 8 nS of output conductance.

Cause: the folding node carries the sink and the drains of the short pair devices. Both leak
(about 1 uS together), so the NMOS cascode had only about 1 MOhm under it. The PMOS mirror ran
within 0.1 V of its saturation voltage.

Fix: an LVT booster on each folding node (regulated cascode), which also sets fa and fb near
0.35 V, and a wider PMOS cascode with its gate bias set so that the mirror keeps about 0.3 V.
At tt gm ro is now about 2800 at out = 0.8 V. This is still short of 3000, and it falls to
about 500 at 0.5 V and 350 at 1.15 V with a 1.62 V supply.

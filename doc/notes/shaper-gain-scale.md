# Shaper gain above the ladder's value

Symptom: at tt the peak is 0.743 of the A step for 60 fC (0.755 for 10 fC) against the
ladder's 0.7027, and a fit of the whole step response gives an amplitude 5.4% high with the
right shape (0.5% residual).

Cause: not fully found. A state-space model of the same structure with ideal units accounts for
about 2% of it: the V2 node's own capacitance next to the capsim (+2%), and gm8 running at a lower
input common mode than gm9 (+1%), less the half units coming out slightly above half (-1%).

Fix: none in this cut. k stays at 0.39 as the interface asks. If the channel gain must be
centred, Cb can be enlarged (k = 0.370 would cancel it at tt).

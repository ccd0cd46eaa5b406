# OTA offset

Symptom: twenty instances of `ota` in one operating point with the kit's mismatch models
(`tt_mm`, seed 7, ib = 3.625 uA, inputs shorted, out held at 0.8 V) give an output current of
sigma 46 nA, which is 23 mV at the input for gm = 1.99 uS. The target is 1 mV sigma.

Cause: the linearisation itself. The well input reaches the channel divided by about
n/(n-1), roughly five, so the pair's threshold mismatch is multiplied by five at the input.
Every bias current that carries signal also appears at the input as its mismatch times I/gm,
which is about 1 V here, so a 1% error in a sink or in the top mirror is 10 mV. Making the pair
sixteen times larger only brought the sigma from 61 to 42 nA in the same run, so the mirrors
weigh as much as the pair.

Fix: none in this cut. Large devices cannot reach 1 mV, because the input capacitance and the
mirror poles set the sizes (see ota-input-capacitance.md and ota-mirror-pole.md). A replica built on this cell
needs offset cancellation, for example a calibration run with swapped inputs.

# Model: the pump characterisation ran 14 minutes as a DC sweep

**Seen.** The first pump deck of the model bench put a bias block on every pump's IREF (18
pumps, 21 bias blocks) and swept VCP from 0.5 to 1.2 V in 50 mV steps. At tt it ran 865 s
(scratch run of model/characterise.py, tt), far over the bench's 6 minute budget, with dynamic
gmin stepping at every sweep point.

**Cause.** Each bias block has a start-up path and a constant-gm loop with two DC solutions, so
every operating point needs gmin stepping, and the sweep repeats it 15 times for 21 copies. The
pumps themselves converge quickly: the same 18 pumps on 20 uA sources solved in 5 s.

**Fix.** The pumps run on 20 uA IREF sources and one more pump on its own bias block scales
them to the corner's IREF (1.030 at tt). Only ICP codes 0, 3 and 7 are run, at three control
voltages (0.5, 0.85 and 1.2 V), and the codes between are interpolated. The ICP DAC is linear
in its code: the full sweep gave 41.18 to 98.48 uA in steps of 8.19 to 8.21 uA at 0.5 V. The deck
now takes 37 to 62 s at tt, depending on the machine's load (scratch run and run model, tt).

# Bias starved after a supply step (open)

The steady bench starts with uic and the output precharged, so vdda steps from 0 to 3.4 to 3.56 V
within the first nanoseconds at 2.0 V peak. A scratch deck of easvdr_bias with the core's diode
loads and vdda stepped to 3.4 V in 10 ns (tt) shows what follows:

- The step drives about 500 uA through the loop, and start rises within 0.1 us, so the kick ends.
- The loop then falls to about 1 uA, with ng near 0.04 to 0.1 V and pg about 0.9 V under vdda.
  xmp_run still passes enough current to hold start high, so the kick does not return, and the
  loop grows back by itself only over about 7 us (about 95 cycles), with an overshoot near 40 uA.
- ready is high from about 0.5 us on, while the bias current is near zero.

At 2.67 V the loop settles within 1 us. A scratch copy of the coil bench at 2.0 V peak that starts
from an operating point, so that the bias is settled, ran with one gate rise per switch and
cycle and both turn-offs within 1.5 ns, while the steady bench from uic spends most of its
cycles on the starved bias and ends its search off target (the note on the limit cycle at 2.0 V
peak).

Not tried yet: a start detector that compares the run current with a current of its own, so the
kick returns while the loop is starved, and a ready that follows the bias current rather than
the start node. Whether the cold start from 0 V meets the same state was not checked.

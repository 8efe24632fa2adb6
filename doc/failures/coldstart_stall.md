# Cold start stalls below the passive output (open)

With the bias on, the cold start at 1.8 V peak holds vout at 0.88 V at tt and 1.13 V at ff_hot for
all 300 cycles, while the same core with ready held low (bench `passive`) reaches 1.86 V and
1.96 V. So the control blocks wake at a low vdda and switch at the wrong times, and the switching
takes more charge back than the start-up devices bring. The cause is the same late and
mistimed switching as in `late_switching.md`; one way to keep it from stalling is to hold ready low
until vdda has passed the level at which the comparators' early paths work, which the bias does
not check yet.

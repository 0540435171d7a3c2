Loop control script levels
==========================

The first transistor loop run stopped at the settling time, measured p0 and fb, and then printed
``vhalf: no such node`` on every time step until the end, so the reference was never placed and the loop never
closed (loop bench at tt, run stopped at 0.25 us). The script had put the logic threshold in a vector, ``vhalf``.
``meas ... when v(x)=vhalf`` accepts a vector, but ``stop when v(tracking) > vhalf`` and a ``meas`` whose ``td``
is itself substituted from a vector read it as a node name. The bench now writes VDD/2 into the control
script as a number.

The same run measured the DCO period between 35 and 47 ns and found 1.323 ns, 6 % slow. The DAC codes reach
the latches only at the first divider wrap, about 20 ns into the run, because the logic's outputs are not
valid at the operating point, and the starve node then needs about 40 ns. The first stop is now at 80 ns and
the period is taken over the 8 cycles before it.

The next run at tt closed the loop at 131 ns and reached the tracking gear at 1.031 us, and then wrote its
waveform at once instead of running a microsecond more. The stop on ``v(tracking)`` stays armed after it
fires, so the resume that should have run to the end stopped again on the next step. The script now deletes
its stops before it sets the last one.

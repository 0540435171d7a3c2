Duty cycle of the tdc bench's stand-in phases
=============================================

The ``tdc`` bench at the crossing ff_hot (ff, 125 °C, 1.71 V, schematic) read six of its fourteen edges
wrong, while tt, ss, ff and the other crossings read none. Every wrong edge lay at a position 1/32 of a cycle
before a falling edge of some phase, where the word lacked that phase. Edge 1 at position 23, for example,
read the phases 56 where 60 was due, with p2 already low.

The bench's phases are ideal pulses of 50 % duty, and each passed through a kit ``clkbuf_2`` before its
``phase_buf``. The kit buffer's rise and fall delays part at this corner, so the phases reached the flops
with their falling edges early, and positions close to a falling edge read it. The ring drives
``phase_buf`` directly and runs at 50.4 % there (``ring`` at ff_hot), so the fault was the bench's.

The pulses now drive ``phase_buf`` directly, and the bench prints the duty of p0. At ff_hot it read no error
with p0 at 50.8 % (``signoff sim benches/crossings.toml tdc --corner ff_hot``), and at tt, ss and ff no
error with 50.9, 51.2 and 51.0 %.

The ``tdc_sweep`` bench builds its phases the same way, through a kit ``clkbuf_2`` before each
``phase_buf``, and copies the ring's starve devices into its own deck. It read no error at tt, ss and ff,
and it is not run at ff_hot. The same change belongs there and has not been made yet.

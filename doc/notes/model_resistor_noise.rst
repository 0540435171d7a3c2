Resistor noise left out of the supply sources
=============================================

The model bench groups the devices of its .noise runs by path. It read only the transistors, whose vectors
ngspice names ``onoise.m.<path>.m<model>``. The kit's poly resistors are subcircuits of a body and a head
element, and ngspice names their vectors ``onoise_r.<path>.rbody`` and ``onoise_r.<path>.rhead``. Every
resistor of ``bias_bmult`` (the core's xr1, the output chain's xr2 and xr3, and the filter's xr4) was
therefore missing from the bias source.

In the tt run that wrote ``model/corners/tt.toml`` (``signoff sim signoff/plevane.toml model --corner tt``), the
resistors carry 14 % of the bias's noise power at istarve at 1 MHz and 11 % at 100 kHz, so the bias
source was 14 to 17 % low in power. The core's resistor xr1 is the largest of them. No other group holds a
resistor.

Fix: ``device_noise`` in ``benches/model.py`` now reads both forms, and sums a resistor's body and head in
power under the resistor's path. ``tests/test_model_bench.py`` has a case with a resistor of two elements
and a case where one element lacks its flicker vector, which must fail.

With the resistors in, the bias source of the same run agrees with the bias's own bench. See the check
in ``doc/model.rst``.

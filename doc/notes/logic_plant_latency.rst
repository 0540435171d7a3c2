Latency of the plant used to choose the gear shift
==================================================

The first closed-loop runs of ``model/logic.py`` that compared gear-shift rules used a plant that gave the
logic the TDC word of the same reference edge. The logic reads the word of the edge before, so the loop
had one cycle less latency than the chip and the runs were optimistic: rules that locked every run there
lost lock in some runs with the right latency. The plant in ``tests/test_logic.py`` and ``tb/tb_plant.sv``
returns each capture one edge later, and the rules were chosen again with it.

Ready seen a cycle early by the logic model
===========================================

The first comparison of ``model/logic.py`` with the RTL in ``tb/tb_vectors.sv``, on a closed-loop run,
differed from cycle 21 on: the model enabled the ring one cycle before the RTL and every output differed
after. The model shifted the ready and reset synchronizers before it evaluated the edge, so the
sequencer saw the new value of ``ready_s``. It now evaluates the edge first. The same comparison then
agreed on all 600 cycles at N = 16 and 12.

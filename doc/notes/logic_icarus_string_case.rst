String case statement in Icarus
===============================

``tb/tb_vectors.sv`` first read a letter at the start of each vector line and chose the action with a
``case`` on the string. Icarus 13 compiled it, but at run time every comparison printed ``%cmp/u operand
width mismatch`` and every line went to the first branch, so the fine map test of ``tests/test_logic.py``
got decode results back. Each line now starts with a number (0 decode, 1 fine map, 2 controller cycle),
and the test checks that each result line carries the kind of its vector.

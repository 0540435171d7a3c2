Forced fields released with the wrong values
============================================

``tests/test_logic.py`` compares the RTL with the model on a run that holds register fields through the
backdoor, as the loop bench's wrapper does, and then releases them. The RTL and the model differed from
the release on. ``tb/tb_vectors.sv`` loaded the vector's fields, zero on a release line, into the force
sources before it released them, so the released registers kept zeros, while the model kept the last
forced values as a released variable does. The sources now change only while the fields are forced.

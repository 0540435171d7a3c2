Floating vbn in the DC and charge variants of dco_core
======================================================

CI's run of 58946e5 failed the ``fine`` bench at every sample: the charge deck's operating point printed
"singular matrix: check node vbn" and gave up after gmin and source stepping.

Cause
-----

The ``dco`` and ``fine`` benches cut dco_core down to its DACs and the ring's starve diode
(``starve_load`` in ``benches/dco_cells.py``). The cells' wire estimates added ``cwire_vbn`` to
dco_core. vbn is driven only by the ring, so once the ring was cut away the capacitor kept vbn as a port
with nothing at DC on it.

Fix
---

``starve_load`` drops a wire capacitor whose net no remaining device uses, so vbn leaves the variants.
``signoff sim signoff/plevane.toml fine --corner tt`` then passed the charge deck's operating point, and CI's
run of b999e16 met every fine row at tt, ss and ff.

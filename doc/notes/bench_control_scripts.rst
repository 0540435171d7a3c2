Control scripts of the DCO benches
==================================

The ring runs stop on the divider's own signals instead of a fixed time, and the charge run changes the
window counts on a schedule set from the first load. Four faults of these scripts came up in the first
runs at tt (schematic).

- The run counted rises of ``d2`` in a vector that the first ``stop`` created. When that stop fell on the
  first time points, the vector was gone after ``resume`` and the count failed ("vector rises is not
  available"). The stops are now written out one by one, with no counter.
- The charge run's schedule named its change times ``c1`` to ``c7``, and the deck also saved the node
  ``c4``. ``$&c4`` then stood for the saved clock waveform, the PWM count stayed at 6 in every cycle, and
  ngspice printed "no such node" at every time step up to the run's limit. The times are now ``change1``
  and so on, and the clock nodes are ``clk0`` and ``clk4``.
- ``.save`` lines are ignored when the control section runs the transient, and a ``save`` inside it was
  ignored as well while the first ``stop`` named a node. Every vector was then kept, and each ring run
  wrote 50 to 200 MB. The decks now give ``save`` inside the control section and stop first on time.
- ``fb`` is held high while the operating point is solved. On its release it fell through VDD/2 at 59 ps
  and crossed back at 86 ps, and the same charge run took that crossing for the first load, 4 ns before
  the real one. The scripts now wait 0.3 ns before they look for the first load, and the loads are read
  back only where ``fb`` stays high for half a DCO cycle.

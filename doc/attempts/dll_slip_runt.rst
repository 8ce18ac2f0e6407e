=====================================================
Slip Cases, Attempt 2: a Runt that the Line Swallows
=====================================================

Copies of the ``dll_slip`` decks of the CI run of 06:30 were run by hand (schematic, 70 cycles, one ngspice thread each) with the whole pulse replaced by a runt, so that the PFD sees an edge on one input only. An added runt sits at 0.7 of the cycle; a dropped pulse is shrunk to the runt. The runt's width is the time from the start of its rising edge to the end of its falling edge, with 50 ps edges.

.. list-table::
   :header-rows: 1

   * - Case
     - Edges near the event (tap 0 / tap 4)
     - vctrl after the event (V)
     - End
   * - ss 500 MHz, 270 ps runt added
     - 5 / 4
     - 1.050 to 1.082
     - locked at 1.057 V
   * - ss 500 MHz, 340 ps runt added
     - 5 / 4
     - 1.049 to 1.080
     - locked at 1.057 V
   * - ss 500 MHz, pulse shrunk to 270 ps
     - 4 / 3
     - 1.050 to 1.150
     - locked at 1.057 V
   * - ff 500 MHz, 270 ps runt added
     - 5 / 4
     - 0.764 to 0.803
     - locked at 0.769 V
   * - ff 500 MHz, 340 ps runt added
     - 5 / 3
     - 0.754 to 0.931
     - locked at 0.770 V
   * - ff 500 MHz, pulse shrunk to 270 ps
     - 4 / 3
     - 0.757 to 0.898
     - locked at 0.770 V
   * - ss 250 MHz, pulse shrunk to 270 ps
     - 3 / 3
     - 0.701 to 0.920
     - locked at 0.880 V
   * - ff 250 MHz, pulse shrunk to 270 ps
     - 3 / 3
     - 0.489 to 0.722
     - locked at 0.716 V

At 250 MHz, and for 130 and 200 ps runts at every corner, the runt died before tap 0, so those cases were a whole pulse dropped or nothing at all. Where tap 0 saw an edge that tap 4 did not, the PFD took one kick of at most one period and the edges paired again. The flag never held after the event.

=======================================================
Slip Cases, Attempt 3: a Runt During Relock
=======================================================

The 270 ps runt of attempt 2 was placed eight cycles after a release from the preset (vctrl starting at vdd), while the loop still relocks, on copies of the ss and ff 500 MHz ``dll_slip`` decks of the CI run of 06:30 run by hand (schematic, 70 cycles).

.. list-table::
   :header-rows: 1

   * - Case
     - Edges near the event (tap 0 / tap 4)
     - vctrl after the event (V)
     - End
   * - ss 500 MHz, runt added
     - 5 / 5
     - 1.064 to 1.614
     - locked at 1.067 V
   * - ss 500 MHz, pulse shrunk to the runt
     - 4 / 4
     - 1.064 to 1.614
     - locked at 1.067 V
   * - ff 500 MHz, runt added
     - 5 / 5
     - 0.747 to 1.564
     - locked at 0.769 V
   * - ff 500 MHz, pulse shrunk to the runt
     - 4 / 4
     - 0.746 to 1.564
     - locked at 0.770 V

The line is fast so soon after the preset, so it carried the runt to tap 4 and the loop locked at one period. The longest the flag stayed high after the event was the top-window stretch of the relock itself (30 ns at ss, 11 ns at ff), short of its 32-cycle dwell.

The three attempts leave one cause. The PFD's flip-flops hold one state at most, and near lock the tap 0 and tap 4 edges arrive together and clear it, so one lost or extra edge costs one pump pulse of at most one period (107 mV at 500 MHz on the 1.5 pF filter) and the edges then pair as before. The pairing stays wrong only where that kick moves the delay more than half a period, as at ff and 250 MHz. A larger pump or a smaller filter capacitor would make one edge slip the loop everywhere, and would weaken it.

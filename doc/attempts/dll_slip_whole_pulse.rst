=====================================================
Slip Cases, Attempt 1: a Whole Reference Pulse
=====================================================

The ``dll_slip`` bench drops one reference pulse (cycle 8) or adds one (40% of the low time wide, in the middle of the low time) on a DLL locked at one period, with the slip detector and the lane's phase loads in the deck, at ss and ff and at 500 and 250 MHz (CI runs of 23:31 and 06:30, schematic).

Both taps of the line see the same pulse, so the PFD takes one kick and pairs the edges again. vctrl returned to lock in seven of the eight cases (1.057 V at ss 500 MHz after a dropped pulse, kicks to 0.49 to 1.18 V at 250 MHz) and the flag never held. The added pulse at ff 250 MHz slipped the loop and tripped the flag in 42.9 ns, with vctrl parked 132.8 mV inside the window.

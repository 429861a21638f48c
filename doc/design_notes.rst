Design notes
============

Each design failure met on the way, with its cause and fix. Figures are from the schematic unless stated.

Output buffer
-------------

- Open-loop gain was 52 to 55 dB with a plain NMOS mirror load at L = 1 to 2 um. At 0.3 V of drain voltage the NMOS gm/gds is held at 25 to 40 by DIBL, and L = 4 um gave only 58 dB. We added a wide cascode to the mirror, which gives 68 to 71 dB at typical and slow_cold (loop bench). At fast_hot the cascodes leave saturation and the gain falls to 61 to 64 dB, which raises the systematic offset to about 0.24 mV.
- At fast_hot_low and vin 0.25 V the output NMOS had 48 mV above Vdsat against the 50 mV headroom rule. Widening the mirror to 1.2 um, and the output device with it, gives 58 mV (buffer_headroom bench).
- GBW at slow_cold was 0.999 MHz with a 2 pF Miller capacitor. A 1.7 pF capacitor gives 1.11 MHz with a phase margin of 73 deg.
- The input pair at W = 4 um, L = 1 um drew 4.65 pA of gate current from the hold node at fast_hot in sleep. A 2 um pair draws 2.3 pA, inside its line of the leakage budget, at the cost of a 3.7 mV offset sigma.
- In an ngspice control block, ``let x = a > b`` redirects the output to a file named after b. The benches use ``gt``.

Bias
----

- The first cut leaked 3 nA at typical and 83 nA at fast_hot while disabled, through the K = 4 leg and the pbias pull-up. In this kit an NMOS at L = 0.5 to 2 um leaks about ten times more off current per um than at L = 0.13 um. A short series switch in the K = 4 leg and short disable devices give 0.36 nA at typical and 6 nA at fast_hot.
- Without its start-up capacitor the core stays at about 20 pA at slow_cold, and at typical it starts on leakage alone after 2 us. A bench that took the settled current from its own tail would pass both cases, so the startup bench compares every final current with a copy forced into its operating state and prints no start-up figure when they differ by more than 10%.
- The start-up capacitor pulls its node below vss when enable falls. The inverter that drives it has a weak pull-down (L = 2 um), which limits the undershoot to 41 mV.

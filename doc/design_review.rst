Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the
requirements and the plan only, and each finding below was shown with a
concrete failing case. Every finding was accepted and the plan changed. No
limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Off bits had their bottom plates tied to vreg by a PMOS. A strong tie
       leaves the capacitor in the load through the vreg decoupling, so the
       array never drops below about 20 pF. A weak tie lets the plate follow
       xi to about 1.76 V at fast_hot, above the lv rating, and forward-biases
       the PMOS drain.
     - Blocks the span and the trim
     - Off plates float at 40 MHz. Each bit's plates return to a bypassed
       vreg/2 node through rhigh of at least 100 times the bit's reactance.
       As built, every bit has the same 301 k, which is 10 times the LSB's
       reactance and over 300 times the MSB's (see the design notes).
     - core_ac and array_dnl over all 64 codes, and the off-plate extremes
       that xo_run prints at code 42
   * - 2
     - At slow_cold and code 63 an 8 mS amplifier gave 176 Ohm before losses,
       and 148 to 161 Ohm after switch loss, overlap capacitance and output
       conductance. A current-limit header would need about 70 pF of bypass.
     - Can block rneg
     - The gm floor is 9 mS at slow_cold, C0 is budgeted at 2.5 pF including
       the core's own xi-to-xo capacitance, switch loss is held to 4 Ohm a
       side, and no header is used.
     - rneg at every corner on the schematic. The extracted core is later
       work (core layout, listed as pending).
   * - 3
     - The filter corner reaches 17.8 kHz at fast_hot, so a noisy bandgap
       left the vreg noise sum at 29 nV/rtHz and the reference path at 35 dB
       of rejection.
     - No margin on ldo_noise and ldo_psrr
     - Bandgap noise is budgeted at 60 nV/rtHz and its rejection at 30 dB,
       both at fast_hot, and every noise term is budgeted at fast_hot.
     - ldo_noise, which prints its largest contributors, and ldo_psrr at
       every corner
   * - 4
     - The search kept the last code above target, so a crystal just below
       f(63) ended at code 62, 1.19 LSB off.
     - Fails the trim procedure
     - A gate of 2^20 reference cycles, then a count at the final code and
       the next, keeping the nearer.
     - Trim engine bench, later work (listed as pending)
   * - 5
     - code[5:0] fell back to the fuses at trim_done, before they were read
       again, so the part stepped by about 70 ppm.
     - Breaks the trim procedure
     - The searched code stays on code[5:0] until rst_n.
     - Trim engine bench and reset test, later work (listed as pending)
   * - 6
     - The npn13G2 open-base breakdown is near 1.3 V at 105 C, so a collector
       held near the 1.5 V that the row allows runs away hot.
     - Reliability and vref at fast_hot
     - Every npn13G2 is diode-connected, with a design target of 1.0 V.
     - bandgap_vce at every corner
   * - 7
     - An inductor's initial current needs uic, which skips the operating
       point, so the supply chain started from zero and was not up by the end
       of the run.
     - Blocks main_typical
     - xo_run starts from the operating point and moves 5 pC from the
       motional capacitor onto xi in 1 ns.
     - main_typical and main_corners
   * - 8
     - Two 10-minute transients at every corner made CI about 55 minutes on
       two cores.
     - CI time
     - xo_run is cut to 8 us and the phase-noise estimate to .noise and two
       short transients.
     - CI wall time, recorded in the README at each landing
   * - 9
     - Arrays, filter and vreg decoupling need 0.111 mm2 of MIM, above the
       macro's area budget.
     - Area
     - The vreg decoupling is lv MOS capacitance under the MIM.
     - Core area from the layout, later work (listed as pending)

Second review
-------------

A second reading of the plan and the specification, with no simulation,
gave four more cases. Each was run where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the crystal open in the socket, clk_xo never toggles, every count
       reads 0, the search ends at code 0, and the engine still programs the
       fuses. A wrong target or an out-of-range crystal fuses 0 or 63.
     - Fuses a good part wrongly
     - The trim engine must pulse fuse_prog only when the chosen count is
       within one LSB of target, must time out on a stopped clk_xo, and must
       report the failure.
     - Not built yet. The rule and the case stand in the trim engine's
       pending row.
   * - 2
     - A 1 us ramp can start the self-biased loop through gate capacitance
       alone, so a weak start-up branch passes bg_start and fails on a board
       with a 10 ms ramp.
     - No reference on slow ramps
     - bg_start also ramps vdd over 10 ms and starts from a forced
       zero-current state, and settle_us fails if either misses the normal
       vref.
     - bandgap_startup at every corner
   * - 3
     - vref may be 3% low, which puts vreg near 1.164 V and costs about 17%
       of gm at slow_cold, while core_ac at 1.20 V still passes.
     - Can miss rneg on a permitted part
     - The amplifier is sized for rneg at vreg of 1.14 V at slow_cold, and
       core_ac also runs the core with the reference at its lowest permitted
       value.
     - rneg_low_vreg and vreg_level, rows of the project's own, at every
       corner
   * - 4
     - sustain_ratio was not defined, and either simple reading passes a
       circuit with no gain or a stuck buffer.
     - Main rows can pass a broken circuit
     - sustain_ratio is the late over the early motional-current amplitude,
       from 1 us on, and 0 unless clk_out makes one rail-to-rail cycle for
       every crystal cycle in the last microsecond.
     - main_typical and main_corners, and the tests of the xo_run
       measurement

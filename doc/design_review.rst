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
     - rneg at every corner, on the schematic first and then on the
       extraction of the drawn core (.ci/run on commit c7f1566, and on
       commit 0be18a5 after the arrays were redrawn)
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
     - trim_bench and its planted offsets between codes next to 0 and 63,
       with the residual at the fuses within 1 LSB (.ci/run on commit
       0be18a5, 0 failures and 0 misses)
   * - 5
     - code[5:0] fell back to the fuses at trim_done, before they were read
       again, so the part stepped by about 70 ppm.
     - Breaks the trim procedure
     - The searched code stays on code[5:0] until rst_n.
     - trim_bench, which checks code[5:0] between trim_done and rst_n, and
       trim_reset (.ci/run on commit 0be18a5)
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
     - CI wall time, recorded in the README at each landing. The model and
       trim benches and the flow added later brought it to 53 minutes on
       eight cores (.ci/run on commit 0be18a5)
   * - 9
     - Arrays, filter and vreg decoupling need 0.111 mm2 of MIM, above the
       macro's area budget.
     - Area
     - The vreg decoupling is lv MOS capacitance under the MIM.
     - The drawn core, 49,565 um2 against the 50,000 um2 goal with the MIM
       arrays over the switches (xo_core's configuration, .ci/run on commit
       0be18a5)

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
     - trim_bench plants an open crystal, a wrong target_count and crystals
       beyond both ends, and checks that fuse_prog stays low and trim_fail
       (with trim_range at the ends) is set (.ci/run on commit 0be18a5)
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

Review of the first circuit
---------------------------

The first whole circuit, with every transistor row met on the schematic at
the three corners, was read as netlists and waveforms, and runs were made on
it. The parts of the plan still to be built (settled amplitude, trim engine,
model, core layout, faults, crossings) then went to a reviewer who had the
requirements and the plan only. A1 to A4 bear on the circuit and the core
layout. A5 to A7 bear on the model, the trim engine and the phase-noise
estimate, built later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - xo_run kicked the crystal with 5 pC, but at typical 15 pC neither
       grew nor decayed and 10 pC still grew by 4%. The main rows were
       judged at a third of the settled charge, and the drive level below
       200 uW that the README claimed was about 210 uW at the settled
       amplitude. An 8 us run gives a growth rate only, because the
       amplitude time constant is 211 us.
     - Main rows judged far from the final amplitude, and an untrue figure
     - ``make amplitude`` brackets the settled charge at each corner with
       two kicks and interpolates the zero-growth charge in ln Q. xo_run
       kicks at about 80% of the smallest settled charge. The drive level is
       stated as the circuit gives it, and a regulated mode is later work.
     - ``make amplitude`` on commit 0c2b25f (schematic) and again on commit
       7694233 (core extracted), with its table in the README, and
       main_typical and main_corners in CI on the extraction
   * - A2
     - At fast_hot with 10 pC the off plates reached -0.19 and 1.21 V, and
       xi swung 1.38 V peak to peak on a 1.2 V rail at the settled
       amplitude, so junctions forward-bias at the peaks.
     - Loss and reliability at the settled amplitude
     - A plate or pin that goes more than 0.3 V beyond a rail at any
       corner is mended by centring the plate bias or limiting the swing.
     - The extremes that ``make amplitude`` prints at every corner. The
       worst is xi at tt, 0.282 V above vreg on the schematic (commit
       0c2b25f) and 0.263 V on the extraction (commit 7694233), so no change
       was needed.
   * - A3
     - Mismatch of the untrimmed bandgap and of the LDO was run nowhere on
       vreg, while rneg_low_vreg assumes vreg within 3%.
     - Low, because the NMOS current is mirrored from the bandgap
     - An operating-point bench of the chain runs 20 fixed-seed samples at
       every corner, and core_ac_low runs at the lower of 1.164 V and the
       slow_cold mean less three sigma.
     - vreg_mismatch (20 samples at every corner) and rneg_low_vreg. The
       slow_cold mean less three sigma is 1.185 V (commit 08bb8c4), so
       core_ac_low stays at 1.164 V.
   * - A4
     - The corners were never crossed (slow and cold at the highest supply,
       fast and hot at the lowest, sf and fs, passives against transistors).
     - Closes the corners
     - Crossing corners in a configuration outside the sign-off set, each
       block's shortest bench run once and recorded. Slow and hot is kept as
       the project rows rneg_hot and bandgap_startup_hot at every corner.
     - ``make crossings`` on commit e4c35e2 (schematic), and its core benches
       again on commit da2de9f (extracted), with every row met
   * - A5
     - A model that takes each bit's capacitance from the netlist that it is
       compared with copies any weighting, so code bits 4 and 5 swapped give
       0% error, and the planted model fault could not be caught.
     - High for the model_agreement row
     - The model takes only C(0), the mean LSB and the xi to xo
       capacitance at each pin, and bit k is exactly 2^k LSB.
     - model_agreement, 0.52, 0.48 and 0.57% at tt, slow_cold and
       fast_hot, and its planted fault (bits 4 and 5 swapped in schematic
       and layout alike) caught (.ci/run on commit 0be18a5)
   * - A6
     - The trim was judged at the searched code and never at the fuses, so
       reversed fuse bits or a reset inside the fuse_prog pulse leave a part
       57 to 63 ppm off while bench and tester pass it.
     - High, every trimmed part takes this path
     - The procedure resets after trim_done and measures again at
       fuse_code. The bench models a fuse array and plants a reset inside
       the pulse, which must be rejected.
     - trim_bench, with its fuse array, the reset after trim_done and a
       reset inside the fuse_prog pulse rejected by the measurement after
       reset (.ci/run on commit 0be18a5, 0 failures and 0 misses)
   * - A7
     - Pushing from two 3 us transients is below the integrator's step
       error, and dividing a pushing by the 100 kHz offset understates phase
       modulation of the loop by 42 dB.
     - Medium, the only figure behind the noise-filtered supply
     - dphi/dV from one transient with a 100 mV supply step, and
       S_phi = (dphi/dV x v_n)^2, labelled an estimate.
     - pn_supply (stretch row supply_phase_noise), -170.0, -169.2 and
       -167.7 dBc/Hz at tt, slow_cold and fast_hot, labelled an estimate
       (.ci/run on commit 0be18a5)

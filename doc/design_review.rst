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

Review of the signed-off macro
------------------------------

The macro that met every row of the specification (both configurations
signed off, CI in 53 minutes on commit 0be18a5) was read again as netlists,
layout script, RTL, benches and datasheet, by three readers side by side
(circuits and benches, the drawn core, the trim engine and model), and runs
were made on copies. B1 to B7, B10, B11 and B17 are repaired. The others are
open and name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Both arrays' switch rails reach vss through one 0.3 um Metal1 spine,
       about 49 Ohm a side. Added by hand, that resistance cost about 20 Ohm
       of rneg at code 63 slow and cold and slow and hot, which the
       capacitance-only extraction cannot see.
     - High, hidden loss in a signed-off figure
     - Strap both switch rails and the amplifier's tap rail to the ring's
       upper metals with multi-cut stacks on both sides, and compute the
       metal resistance from every switch source to the vss pin from the
       drawn shapes, at most 2 Ohm.
     - Repaired. Both switch rails reach a Metal5 band on the dummy ring
       through Metal1 to Metal5 stacks on both sides, with straps from the
       amplifier's tap rail. The ground_return row (project, from the GDS)
       and rneg and rneg_hot on the new extraction
   * - B2
     - Each bit's xi and xo buses run 0.24 um apart, so bits 5, 4 and 3 add
       about 254, 107 and 38 fF across the pins, not binary. array_dnl grounds
       the other pin and cannot see it, and the crystal's load can be 0.3 to
       0.5 LSB off at the 31 to 32 step (estimate).
     - Medium, the DNL that the crystal sees is not judged
     - Space the two pins' buses by at least 1 um with a vss line between
       them, and judge the DNL of the series pair of the pins with their
       mutual capacitance to 0.5 LSB.
     - Repaired. Each bit's xi and xo buses lie at least 1.3 um apart edge
       to edge in the layout script's positions, with a vss line between
       them. The array_load_dnl rows (project, 20 samples and every corner)
   * - B3
     - The planted layout fault joins the plates of bits 4 and 5, so LVS
       fails on a short. A bit 1 site swapped with a bit 2 site keeps every
       count, passes every check and moves bit 1's centroid by 28.6 um.
     - Medium, placement errors that keep the netlist pass
     - Plant a unit given to the wrong bit without a short, so LVS fails on
       the bits' sizes, and check 2^k units and point symmetry for every pin
       and bit from the GDS, with a site swap as its planted case.
     - Repaired. The planted fault bit2_unit_on_bit1 (LVS), the
       array_placement row (project, from the GDS) and the planted fault
       swap_sites_1_2 that it catches
   * - B4
     - merge_fingers merges by nets, model and length but not finger width,
       so a 1 um and a 3 um device in parallel become two 2 um fingers.
       Latent in the core as drawn.
     - Low
     - Finger width in the key, and the per-net sums of w, as, ad, ps and pd
       compared between Magic's netlist and the merged one.
     - Repaired. ``make extract`` compares the per-net sums, and the unit
       tests of merge_fingers include unequal widths
   * - B5
     - The amplifier sits at fixed coordinates that do not follow its finger
       counts, and the 64:1 bias diode is one finger 80 um from the NMOS.
     - Medium, mirror gradient and a fragile script
     - Positions from the finger counts, the diode in the NMOS row between
       dummies, xi to the PMOS gates from both ends.
     - Repaired. LVS of xo_core and rneg on the new extraction
   * - B6
     - The routing is not mirrored: xi's whole-column buses are 12.1 um
       longer, and xi's LSB lies 21.0 um from the centre against 13.3 um for
       xo's.
     - Low
     - Both pins' buses end on the same row, and the stubs run from the
       axis outward for each pin.
     - Repaired. array_dnl and array_dnl_corners on the new extraction
   * - B7
     - At vdd 3.63 V the bandgap's start-up pull-up and the LDO's hold
       pull-up, PMOS with their gates on vss, had 3.63 V from gate to
       source, and xmp5 had 3.35 V from drain to source into the core's lv
       diode. The benches loaded that line with an hv diode, so none showed
       it.
     - High, reliability at the top of the supply range
     - Both pull-ups are rhigh resistors clamped by hv diodes, both bias
       outputs of the bandgap are cascoded, and every bench loads each bias
       line with its real next stage. hv_stress prints the largest
       gate-source, gate-drain and drain-source voltage of any hv device at
       vdd 3.63 V, and apart from it the largest junction reverse bias.
     - hv_stress and hv_junction (project rows) at every corner at vdd
       3.63 V, at most 2.68 V (slow_cold) and 3.63 V, and bandgap_startup
       from 1 us and 10 ms ramps and from the zero state (.ci/run on commit
       66d7a41, and every crossing)
   * - B8
     - The datasheet asks for a crystal rated 300 uW, while a bracketing run
       at code 63 gave 306 uW at slow_cold, 266 uW at tt and about 213 uW at
       fast_hot, and the advice to run at a low code cannot be followed,
       because the trim picks the code.
     - High, a user's crystal overdriven
     - ``make amplitude`` at codes 0, 42 and 63 at every corner, with the
       crystal's rating from the worst, and a regulated drive mode that holds
       it at 100 uW or less.
     - Open: the regulated drive mode and ``make amplitude`` in both modes
   * - B9
     - pn_supply timed xo's crossings, whose clipped shape moves with the
       rail, so dphi/dV read 0.255 rad/V where clk_out's edges move by
       0.056 rad/V. The estimate is about 13 dB pessimistic for the clock.
     - Medium, the supply's noise figure is for the wrong node
     - dphi/dV from clk_out's rising edges against the motional current,
       with a unit test in which the clipping level steps with the rail.
     - Open: pn_supply and its test, with the phase noise of clk_out
   * - B10
     - Many hv devices of the bandgap and the LDO lay outside the model's
       fitted range (L of 16 to 44 um, fingers of 20 to 80 um), so noise and
       mismatch figures near their limits rested on unfitted scaling.
     - Medium, figures outside the model's validity
     - Every hv device has L of 0.45 to 10 um and fingers of at most 10 um,
       long devices as series stacks. What each split moved is in the
       design notes.
     - bandgap_noise, bandgap_startup and bandgap_startup_hot,
       vreg_mismatch and ldo_noise at every corner: at most 54.4 nV/rtHz,
       17.66 us, 1.180 to 1.210 V and 22.6 nV/rtHz (.ci/run on commit
       66d7a41)
   * - B11
     - The drawn core's crossings ran on a superseded layout, and ff_wcs and
       ldo_ramp at ss_cold_high never ran on the signed-off circuit.
     - Low
     - Rerun the crossings on the current tree with ldo_ramp and hv_stress
       among the benches, and name the commit in every table.
     - ``make crossings`` on commits e305831 to af12adf, every row met at
       every crossing (see the crossings record)
   * - B12
     - trim_bench cannot see a wrong final code: an engine that skips the
       comparison of the last two codes ends 1.000 LSB off and passes.
     - High, the search's main slip unseen
     - A failure whenever the fused code is not the nearer of the last two
       codes, and that engine planted as a fault.
     - Open: trim_bench and its new fault
   * - B13
     - A second trim_start after trim_done programs the fuses again, and
       fuses that OR turn 31 then 32 into 63, about 36 ppm off.
     - High, a repeated tester step ruins a part
     - With fuse_code not zero the engine sets trim_fail and gives no
       pulse, and the datasheet says so.
     - Open: trim_bench with a second trim
   * - B14
     - The procedure's acceptance "within one step" gives no number, and
       with rst_n never asserted the code is unknown in Icarus.
     - Medium, the procedure cannot be followed as written
     - Acceptance windows in ppm and counts for each code from the model,
       and rst_n low at power-up in mission mode.
     - Open: the datasheet and trim_reset
   * - B15
     - No clk_ref range is given: at 5 MHz the count no longer fits 23 bits,
       and at 20 MHz one count is 0.48 ppm, so the residual reaches 0.98 LSB.
     - Medium
     - The datasheet states the clk_ref range and why.
     - Open: the datasheet
   * - B16
     - trim_bench accepts one cycle of fuse_data setup where the datasheet
       promises 16, never measures the hold, and bounds the open-crystal
       time only from above.
     - Low
     - Setup of exactly 16 cycles, hold of at least 16, and the open case
       bounded from below by settle, gate and time-out.
     - Open: trim_bench
   * - B17
     - CI took 53 minutes against its 30-minute aim, and on a loaded machine
       xo_run passed its 30-minute time-out at every corner and the run
       failed. xo_run took 17 to 19 minutes a corner and core_ac at 105 C
       21 minutes.
     - High, CI fails on a loaded machine, and every drawn block adds to it
     - xo_run's maximum step had been its 25 ps print step. It now runs the
       trapezoidal rule, which does not damp the crystal, at steps up to
       250 ps. The bandgap's npn13G2 run without self-heating, whose NaN at
       105 C sent every operating point through gmin stepping. Where the time
       went is in the design notes.
     - CI wall time and each bench's time in the README: 1281 s on eight
       cores, the longest bench run 543 s against its 30-minute time-out
       (.ci/run on commit 66d7a41)

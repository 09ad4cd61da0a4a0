Design notes
============

These notes keep each failure met while building the first cut, with its
cause and the fix that went in. A figure here is from ``signoff sim`` on the
bench named beside it, on the schematic until the core was drawn and on its
extraction after, unless another run is named.

Bandgap
-------

- The first core gave a flat reference near 1.04 V, not 1.20 V. The SiGe
  junction of npn13G2 has a lower extrapolated bandgap than a silicon diode, so
  the usual PTAT-plus-VBE sum is flat at a lower level. A VBE/Rc share
  was added to the core current, which scales the flat output up to 1.20 V.
- Output noise was about 180 nV/rtHz at 100 kHz (bg_noise), far above what the
  filter and the LDO could absorb. The mirror and the core devices were small.
  The mirror devices were made long and wide and the core current raised,
  which brought it to about 51 nV/rtHz before the noise capacitor.
- The self-biased loop stayed in its zero-current state when the cascode bias
  had no current of its own (bg_start). The start-up branch now also kicks the
  cascode bias node, and lets go once the mirror carries current.
- The reference filter drew up to 2 uA from the core while it charged, which
  pulled vref down and stretched the settling. vref is now driven by a follower
  whose load is a copy of the output branch, so its gate-source drop cancels.
- A noise capacitor across the whole output resistor slowed start-up beyond the
  limit. It now sits across R2 alone, where it charges by the PTAT drop only.
- A MIM noise capacitor spread too much over the corners for the settling
  limit, and was large. About 36 pF of accumulation-mode PMOS replaced it.
- At fast_hot with vdd at 2.97 V the mirror devices went into triode and vref
  fell. Their W/L was changed so that every mirror device keeps its saturation
  margin at the lowest supply.
- In the start-up bench the measure lines used ``>`` and ``<`` inside ``let``,
  which ngspice takes as output redirection, so the figure was written to a file
  named after the threshold. The comparisons now use ``gt`` and ``lt``.
- The zero-state start-up run first used a second copy of the bandgap with its
  own mismatch, so its settling did not belong to the cell under test. One copy
  is now held in the zero-current state by bench switches and released with vdd
  already up.
- The emitter area of npn13G2 has about 10% sigma in mismatch. The unit and
  ratioed transistors are now parallel instances of one device, so the ratio
  averages over the instances.
- The start-up pull-up was a PMOS with its gate on vss, so at vdd 3.63 V it
  held the whole supply from gate to source. xmp5 fed the core's lv bias diode
  (about 0.3 V) straight from vdd and had 3.35 V from drain to source at
  fast_hot. The benches loaded both bias lines with an hv stand-in diode, so
  neither showed. The benches now load each line with its real next stage
  (the LDO's hv diode, w=2u l=8u, and the core's lv diode, w=2u l=0.5u), both
  bias outputs are cascoded from the mirror's cascode bias, and the pull-up is
  an rhigh resistor of about 4 Mohm.
- A bare resistor pull-up would put the whole supply on the kick gates in the
  zero-current state. A divider of two equal rhigh resistors was tried first.
  It stalled in the 10 ms ramp of bg_start at tt with "timestep too small" in
  the npn13G2 model, at vdd near 1.0 V, where the kick starts the loop while
  the transistors carry nanoamperes. A clamp of two hv diodes instead stalled
  the same way at slow_cold near 0.77 V. The stall follows small changes of
  the trajectory (in a scratch copy of the deck even a longer save list moved
  it), so we treat it as a hazard of the kit's model at low current and cold,
  not as a circuit fault. With the pull-up raised from 3.4 to 4 Mohm every
  corner ran through.
- With the two-diode clamp vref settled in 19.31 us at slow_cold and 105 C,
  against 18.76 us before. The clamp held the kick gates near 1.5 V where the
  old pull-up gave them the supply, so the kick was weaker (0.35 us), and the
  splits below cost about 0.15 us each. A third clamp diode lets the kick
  reach 2.49 to 2.78 V at vdd 3.63 V and brought the figure to 19.06 us. Kick
  devices 2 um wide started faster but stalled again in the 10 ms ramp near
  2 ms, so they were kept at 0.5 um.
- Once cascoded, the bias outputs lost the gain that 2 to 3 V of drain-source
  voltage had given them, and both fell from 5.01 to 4.96 uA at tt. xmp4 and
  xmp5 were widened from 9.2 to 9.28 um, which gives 5.01 uA again.

At vdd 3.63 V the largest terminal voltages of any hv device at the operating
point, from a scratch transient of bg_start's circuit on the schematic, are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest abs(Vgs) (V)
     - Largest abs(Vgd) (V)
     - Largest abs(Vds) (V)
   * - tt
     - 1.55 (xmsd)
     - 2.16 (xmsc)
     - 2.61 (xmc5)
   * - slow_cold
     - 1.73 (xmsd)
     - 2.23 (xmsc)
     - 2.68 (xmc5)
   * - fast_hot
     - 1.56 (xmp1a)
     - 2.06 (xmsc)
     - 2.48 (xmc5)

Every hv device now lies in the model's fitted range. Long devices became
series stacks of two 8 um halves and wide ones got fingers of at most 10 um,
with junction areas from the kit's formulas for the finger count.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - xmp1, xmp2
     - w=16u l=16u
     - two in series, w=16u ng=2 l=8u
   * - xmp3
     - w=10u l=16u
     - two in series, w=10u l=8u
   * - xmp4, xmp5
     - w=9.2u l=16u
     - two in series, w=9.28u l=8u, cascode w=11.6u ng=2 l=1u
   * - xmpb
     - w=2u l=16u
     - two in series, w=2u l=8u
   * - xmc1, xmc2
     - w=20u l=1u
     - w=20u ng=2 l=1u
   * - xmn1, xmn2
     - w=80u l=4u
     - w=80u ng=8 l=4u
   * - xmnd, xmnf
     - w=40u l=2u
     - w=40u ng=4 l=2u
   * - noise capacitor
     - 4 of w=90u l=44u ng=4
     - 2 of w=800u l=9.9u ng=80, the same 15,840 um2 of gate (later cut
       by 10%, below)

The transistor splits and the output cascodes moved vref from 1.2000 to
1.1967 V at tt (about 3 mV lower at every corner), the core current falling
by about 0.9%. They moved settling from 14.91 to 15.06 us at tt, output noise
at 100 kHz from 51.24 to 51.11 nV/rtHz at fast_hot (bg_noise) and the lowest
supply rejection from 43.0 to 43.7 dB. The capacitor's many fingers add gate
overlap, so its capacitance rose from 37.9 to 38.3 pF at tt (36.7 at
slow_cold, 40.2 at fast_hot), which took noise at fast_hot to 50.74 nV/rtHz
and added about 0.15 us of settling. It was first drawn as ten devices of 16
fingers and is now two of 80, the same fingers in fewer model instances,
which left every bg_start and bg_noise figure within 0.04 us and
0.03 nV/rtHz.

- Every npn13G2 of the bandgap now runs without the model's self-heating
  (selft=0). The kit gives each transistor a thermal node with
  rth = 3.26 kK/W (4/Nx)^0.9, 11.4 kK/W for Nx = 1, and at a few microamperes
  and under 1 V a transistor dissipates a few microwatts, which warms it by
  under 0.1 K. At 105 C the model's temperature limiting received NaN in the
  first iterations of every operating point, and each code of core_ac then
  went through dynamic gmin stepping: three codes at tt and 105 C took 112 s
  with self-heating and 1.9 s without, and rneg moved by 0.01 Ohm. bg_start
  and bg_noise gave the same figures within 0.02 us and 0.03 nV/rtHz at
  every corner and at 105 C.
- After the repair, vref settled in 19.06 us at slow_cold and 105 C and in
  19.16 us at the ff_wcs crossing, a margin of under 1 us on the 20 us
  limit, with the noise capacitor charging across R2 as the longest part of
  the tail. The capacitor was cut by 10%, from 2 x 800 to 2 x 720 um of gate
  width (about 34 pF), which gives 17.66 us at slow_cold and 105 C and
  17.71 us at ff_wcs. The bandgap's output noise at 100 kHz rose from 50.7
  to 54.4 nV/rtHz at fast_hot against its 60 nV/rtHz budget, and the LDO's
  output noise from 22.35 to 22.61 nV/rtHz against 30, because the filter
  passes only 0.175 of it.
- With the clamped pull-up, the 10 ms ramp of bg_start stopped with a time
  step too small at vdd near 0.77 V at the fs_cold crossing (``make
  crossings`` on commit e305831), where the loop snaps on while the
  transistors carry nanoamperes. The trapezoidal rule ran through fs_cold but
  stopped the same way at slow_cold. Neither a larger gmin, a 1 TOhm rshunt
  nor self-heating made a difference. With abstol raised from 1 pA to 100 pA
  for that run alone, every corner and crossing starts. The run judges that
  vref reaches its level before the ramp ends and adds its collector
  voltages to bandgap_vce, and the node voltages keep their 1 uV tolerance.
  The fast ramp and the zero-state run keep 1 pA.

LDO
---

- The folding nodes of the error amplifier sat too low, and their current
  sources went into triode at slow_cold (ldo_loop). The folding cascode bias now
  comes from a long diode (l = 18 um) that places them with margin.
- The PMOS cascode bias likewise left too little headroom, and its diode was
  lengthened to l = 4 um.
- Output noise was 27 nV/rtHz at 100 kHz with a small input pair (ldo_noise),
  mostly the pair's flicker noise. A 160/1 um pair at 32 uA brought it to about
  13 to 22 nV/rtHz over the corners.
- With 1 mA of load the phase margin was 25 degrees, because the zero of Rc and
  Cc fell below the pass device's pole. Rc went from 10 k to 4.7 k and Cc from
  15.9 to 8.4 pF, giving 106 to 117 degrees at 1 mA and 62 to 70 degrees at no
  load.
- The MOS decoupling first had its ports in the wrong order, so the gate sat at
  vss and the capacitor did nothing. The kit's MOS takes d g s b, and the
  instances were rewritten in that order.
- ngspice returns the noise integrals as scalars in the noise1 plot, not as
  vectors of the noise2 plot. The noise bench now reads the spectral density
  from noise1 at 100 kHz.
- At vdd 3.63 V the weak pull-up of the start-up hold, a PMOS with its gate
  on vss, had 3.63 V from gate to source and 3.54 to 3.57 V from drain to
  source at every corner, above the 3.3 V rating of the hv devices. It is now
  an rhigh resistor of about 2.2 MOhm (l = 10 um, b = 63), which conducts with
  no bias current. A resistor alone would pull hold, and with it the
  pull-down's gate, to the whole supply while the hold is active, so a
  diode-connected hv NMOS of 1/4 um clamps hold near one threshold. With no
  bias current and vdd at 3.63 V, hold sits at 0.92 V at tt and 0.94 V at
  slow_cold and fast_hot. The LDO's own current at vdd 3.63 V, bleeder
  included, went from 91.2 to 91.4 uA at tt and from 126.0 to 127.3 uA at
  fast_hot.
- In a copy of the ldo_ramp deck that also saves the hold nodes, hold reaches
  at most 0.88 V during the 1 us ramp, the pass gate stays within 12 mV of vss
  while hold is up, and hold falls to 73 mV at tt and 132 mV at fast_hot once
  xhold_down mirrors ibias. ldo_ramp itself did not move (settling 76.5,
  120.2 and 44.8 us, peak 1.200, 1.199 and 1.197 V at tt, slow_cold and
  fast_hot).
- The largest terminal voltages of the LDO's hv devices at vdd 3.63 V are
  below. They come from the operating point of the vreg_op chain with the
  core enabled and nominal models, run with ``--at vdd=3.63`` at tt and
  slow_cold. The pass drain's junction to the substrate is judged apart.

  =========  ==============================  ==================  =============
  Corner     abs(Vgs)                        abs(Vgd)            abs(Vds)
  =========  ==============================  ==================  =============
  tt         1.56 V, xcascode_n_diode_lower  1.98 V, xpull_down  2.43 V, xpass
  slow_cold  1.47 V, xcascode_n_diode_lower  2.09 V, xpull_down  2.42 V, xpass
  fast_hot   1.72 V, xcascode_n_diode_lower  1.84 V, xpull_down  2.43 V, xpass
  =========  ==============================  ==================  =============

- Note that the rule is met at the operating point only. While the gate is
  held, the pass device has the whole supply from drain to source, and with
  no bias the idle mirror devices see up to 3.6 V as well. In the ramp at
  fast_hot the pass device's drain-source voltage stays above 3.3 V (at most
  3.62 V) from 0.9 to 4.2 us while vreg climbs, and its gate-drain voltage
  for 0.1 us. At tt and slow_cold it stays below 3.3 V.
- The input pair, the pass device and the folding cascode's bias diode lay
  outside the model's fitted range. They were split as below, with the
  junction areas and perimeters of each new finger count (the input pair's
  source side from 34 to 30.6 um2, the pass device's from 74.8 to 71.4 um2).
  Each split was also simulated alone. The figures are at tt unless a corner
  is named.

  =====================  ================  ===================  ===============================================
  Device                 Before            After                What moved
  =====================  ================  ===================  ===============================================
  xinput_ref, xinput_fb  160/1 um, 8       16 fingers of 10 um  noise 16.86 to 16.88 nV/rtHz (22.37 to 22.39 at
                         fingers of 20 um                       fast_hot), phase margins within 0.1 deg
  xpass                  400/0.45 um, 20   40 fingers of 10 um  phase margin at 1 mA 112.9 to 113.2 deg (116.7 to
                         fingers of 20 um                       117.1 at slow_cold), at no load 63.1 to 63.3 deg
  xcascode_n_diode       1/18 um           two of 1/9 um in     cascode_n 1.575 to 1.559 V and the fold nodes
                                           series               0.661 to 0.647 V, at vdd 3.63 V
  =====================  ================  ===================  ===============================================

  Supply rejection moved by under 0.1 dB in each case.
- The split diode and the clamp add mismatch draws, so the fixed-seed samples
  of vreg_op no longer fall on the same devices as before. The LDO's offset
  over 20 samples at tt with vdd at 3.63 V went from -1.1 to 1.5 mV to -2.1
  to 1.0 mV, within what 20 samples can resolve.

Oscillator core
---------------

- A plain self-biased inverter had too little gm for its current at slow_cold,
  so rneg at code 63 fell short (core_ac). The NMOS gate is now ac-coupled from
  xi and mirrors 64 times the bandgap's core bias, so the current is set by the
  reference rather than by the inverter's trip point.
- Plate resistors scaled to each bit's reactance put about 40 fF of rhigh
  capacitance on the LSB plate and gave 0.44 LSB of DNL (array_dnl). Every bit
  now has the same 301 k resistor. That is 10 times the LSB's reactance and
  over 300 times the MSB's, so bits 0 to 3 fall short of the plan's 100 times.
  An off LSB then keeps about 1% of its capacitance, and the six resistors
  draw about 20 uS from a pin at code 0, some 2 Ohm of loss, as the plan's
  scaled set would. array_dnl and core_ac measure the result.
- An on bit's plate drew current from the vreg/2 node through its hold
  resistor, which pulled that node down as more bits turned on. A PMOS in each
  bit's hold path now turns off while the bit is on.
- With the amplifier disabled, leakage through the bias resistor held xi away
  from vreg. A 5 M feedback resistor now sets both pins when the core is off.
- A weaker hold with a smaller rhigh was tried. It rectified the swing on the
  off plates and moved their mean, so it was dropped.
- The LSB switch was made of two fingers so that its drain area, and so its
  off-state capacitance, steps in proportion with the higher bits.

Whole circuit
-------------

- When clock edges fell close to the crystal's zero crossings, counting clock
  edges in each crystal cycle gave an ambiguous count, and sustain_ratio was
  set to 0 for a working circuit (xo_run). The measurement now checks each
  clock period against the crystal period, which must lie between 0.75 and 1.25
  of it.
- The bench crystal's kick first put its charge on the motional capacitor from
  xo. The ringing then carried a mean charge of the kick onto xi, which moved
  the mean of xi from 0.75 V to about 0.39 V and decayed only with the 5 M bias
  resistor. The kick now moves its charge onto xi, so the ringing takes it back
  and the pins keep their bias.
- The array bench first fed the core from an ideal 1.2 V rail and an ideal bias
  current. It now runs the whole chain from vdd, as every other bench does.
- Adding 30 and 40 fF of wiring to the two bias lines at the end of the top
  level doubled the time of xo_run at slow_cold, from 13 to 25 minutes, with
  the same timepoints and iterations. The sparse solver's ordering took 9765
  fill-ins instead of 3047, and factoring took six times as long. The KLU
  solver avoided this but failed the operating point at fast_hot. Each wire
  now stands just ahead of the block that it feeds, which gives 969, 1395 and
  2129 fill-ins at tt, slow_cold and fast_hot, against 1279, 3047 and 2121
  without the wiring (0.1 us runs with ``rusage``).

Settled amplitude
-----------------

- The 5 pC kick of xo_run was taken as about half the final amplitude without
  a settled run. ``make amplitude`` puts zero growth at 14.5 to 16.7 pC
  (schematic), so the kick started near a third of it. xo_run now kicks with
  11.5 pC, 80% of the smallest settled charge (fast_hot).
- The off-plate extremes were taken over the whole run, which includes the
  1 ns kick step on xi. They now come from the last microsecond, as the
  README describes them.
- xi's bias comes through the 5 M feedback resistor, with a time constant of
  about 90 us, so in an 8 us run xi stays near its small-signal level (0.70 to
  0.83 V) while the mean of xo falls to 0.60 V. This is not mended. xo_run
  prints both late means so that it can be seen, and the xi extremes of
  ``make amplitude`` are high by about the difference.
- The first pattern for signoff's run names in the amplitude script rejected
  names such as ``code_42.0``. It now reads them, and a test holds it.

Corner crossings and mismatch
-----------------------------

- ``signoff sim`` refused the clock-buffer bench because its deck never uses
  {vdd}. The buffer runs from vddd alone, and its rows now give that reason.
- The operating-point bench of the chain needs gmin stepping at every run. It
  turns off ngspice's fall-back to a transient operating point, so a failed
  operating point voids the run instead of leaving a wrong vreg.

Core layout and extraction
--------------------------

- Stacked vias with 0.29 um pads broke the minimum metal area (M2.d, M3.d).
  The pads are 0.38 um.
- The gate via of each hold PMOS sat 0.2 um from its source and drain vias on
  the 0.5 um finger (M2.b). The gate strap now runs 0.45 um out in Metal1
  before its via.
- Drain stubs came too close to the column buses' via pads (M3.b). Each stub
  is placed at least 0.6 um from every bus.
- A 0.2 um Metal1 stub between a 0.3 um pad and a 0.26 um strap left notches,
  and Via1 pads stacked at 0.45 um on 0.16 um finger strips left 848 more
  (M1.b). The stub is as wide as the pad, and one continuous 0.21 um Metal1
  column runs under the pads.
- The flat bias rhigh lay within 0.15 um of the PMOS gate-strap poly (Sal.d,
  pSD.b and the rhigh rules). The PMOS row was raised by 1 um.
- The vhalf bypass's bottom plate sat 0.2 um from the ring's (M5.b). Both are
  vss, so a Metal5 bridge joins them.
- A feedback resistor of l = 14.166 um put PCell shapes off the 5 nm grid.
  It is l = 14.17 um, which is 1543.4 um unbent.
- Large cap_cmim PCells draw their TopMetal1 to within 0.02 um of the MIM
  edge, against 0.215 um for the unit, so side pieces broke TM1.b. They moved
  out by 0.1 um, and the retuned pieces stand 2.0 um apart.
- Widening the grid left a vss vertical at a fixed coordinate running through
  a hold PMOS, which LVS found as vss shorted to code5. The vertical is now
  placed from the grid, and the bypass's vss via stack from the bypass, whose
  fixed height had left three plates off vss after the retune.
- The first extraction gave 0.69 LSB of DNL at typical. The small bits' buses
  ran under five others in the centre columns and out to resistors at the
  array's side, about 30 fF of residual a unit against 10 fF for bit 5. A bus
  channel on the axis with every plate resistor and hold in the middle cut it
  to about 13 fF, but DNL stayed at 0.65 LSB, because bit 5 then had the least
  residual a unit and bits 5 and 4 came out above their binary share. The big
  bits' buses were widened until the steps matched, which gives 0.13 LSB and
  costs about 0.16 pF of span.
- The planted layout fault first gave bit 5 31 units and bit 4 17. After the
  bus changes the same patch joins the plates of bits 4 and 5, and its text
  was rewritten to say so. LVS still catches it.
- Magic writes every finger as a transistor of its own, so the extracted core
  has 454 transistors where the schematic has 32 multi-finger ones, and xo_run
  ran past its 30 minute limit at tt and slow_cold. A 0.3 us run at tt took
  103 s on the extraction against 24 s on the schematic. ``make extract`` now
  merges the fingers that share all four nets, model and length into one
  instance of ng fingers with summed sizes, keeping every capacitor, and the
  benches simulate that netlist (27 s for the same run). signoff still matches
  it against the schematic and against Magic's capacitance.
- The arrays span 7.38 pF (xi) and 7.42 pF (xo) on Magic's netlist as
  written, against 7.93 pF on the schematic, because the extracted off-state
  residual and the widened buses take about 0.5 pF. The fixed load centres
  both pins at about 12.3 and 19.7 pF.
- The unit was then redrawn at 9.65 um (141 fF) on an 11.45 um site, because
  the span goes with the unit squared over the unit plus its off residual,
  and 9.55 um would have given only about 7.9 pF. The fixed pieces were cut
  by 0.25 pF (xi) and 0.19 pF (xo) a piece. The larger grid moved the
  coupling capacitor, which was stacked below the fixed pieces, off the NMOS
  gate line, and LVS found the gate open. It is now placed from the bottom.
  ``signoff sim signoff/luaxo.toml array_dnl --corner tt --samples 0`` on the
  extraction then gave 11.94 to 20.03 pF (xi) and 11.94 to 20.06 pF (xo),
  DNL 0.126 LSB, and core_ac at slow_cold 212.6 Ohm (189.4 Ohm at 105 C).
  The core grew to 49,565 um2.
- With the fingers merged, xi's load reads about 0.1 pF higher at both code
  ends (12.40 and 19.80 pF against 12.31 and 19.69 pF, array_dnl at tt), and
  xo's within 20 fF. Only xi carries the 120-finger PMOS gate, whose fringe
  and overlap capacitance the model computes for the merged instance as it
  does for the schematic's. rneg moved by under 0.1%.
- Two KLayout runs of the kit's PCells at once collided on a file that the
  PCell library writes in /tmp, and the second run drew no cells. The layout
  is drawn by one run at a time.
- On the core redrawn with the 9.65 um unit, core_ac's operating point failed
  at some codes at fast_hot (gmin and source stepping, then the transient
  operating point, at the bandgap's npn13G2 under self-heating at 105 C), in
  ``.ci/run`` on commit 5eda1de. The same deck run by hand on the same
  netlist converged to 267.4 Ohm. A 1 TOhm rshunt in the rneg sweep lets
  every code converge (267.4 Ohm with signoff sim at fast_hot), and moves
  rneg by 0.003 Ohm. ``.ci/run`` on commits 64dccfb and 0be18a5 judged rneg
  and rneg_hot met at fast_hot with it.
- At tt and 105 C, every code of core_ac needs ngspice's dynamic gmin
  stepping for its operating point (at some codes ngspice also warned of a
  singular matrix at the emitters of the bandgap's paralleled npn13G2; the
  cause was not traced), so the 64 codes took 21 minutes
  against half a minute at 27 C (``.ci/run`` on commit 0be18a5). With
  xo_run, it set the sign-off's wall time. The NaN came from the
  self-heating of the bandgap's npn13G2, which is now left out (see
  Bandgap and Simulation time).
- The drawn core's xi to xo capacitance falls with the code, from 0.85 pF at
  code 0 to about 0.33 pF at code 63, because the off plates of the two arrays
  couple through the alternate rows. The model takes its own mean step across
  the pins from codes 0 and 63.
- The first trim bench spent most of its time in per-cycle monitors and
  waits. One process on a vector of the slow outputs cut a case from 30 to
  16 s. The engine's first time-out was checked only while the returned gate
  was low, so a clk_xo that stopped with the gate open would have hung it.
  The time-out now has priority.

Core layout repairs
-------------------

The review of the signed-off macro (B1 to B6) led to a redrawn core. Figures
below are from ``signoff sim signoff/luaxo.toml array_dnl --corner tt
--samples 0`` or core_ac at slow_cold on the merged extraction, with the
commit named.

- The amplifier's positions now follow its finger counts. Its first LVS run
  failed because the gate-off device's source strip ended short of the
  shortened ptap rail, and the top cell had lost its vss label when the rail
  moved. The strip is extended to the rail, and vss is labelled on the
  ring's TopMetal1, the return's end point.
- A copy drawn without the ground-return straps, used to find their effect,
  failed LVS the same way on its missing vss label.
- Grouping each pin's channel buses in one half of the axis channel, with a
  vss shield between the halves, put each small bit's bus beside another
  bus of its own pin. That coupling is in the bit's weight when one bus is
  switched and the other is not, and a least-squares fit of the 64 codes
  gave bit 1 at 1.07 and bit 2 at 1.03 of their binary weight (about 1.00
  and 1.02 before). The nominal DNL rose from 0.129 to 0.234 LSB and the
  crystal's load DNL read 0.348 LSB. The channel lines are now ordered so
  that every bus has the other pin's buses or vss beside it, with a vss
  line on the axis between the two pins' bit 2 buses. The small bits then
  came out light instead (bit 0 at 0.95, bit 1 at 0.97), the pin DNL read
  0.349 LSB and the load DNL 0.233 LSB. Neither order brings back the
  0.13 LSB of the first layout, whose buses lay under the units, and the
  worst of the two figures stays at 0.35 LSB, inside the 0.5 LSB limits.
  Not mended further.
- The new channel order put bit 0's bus via 0.45 um from the plate
  resistor's via on the same collector line, and the two 0.38 um pads left
  a 0.07 um notch (M2.b). Vias closer than 0.8 um on a collector are now
  joined by a pad-wide strip.
- With the buses moved, the arrays spanned 8.10 pF (xi) and 8.14 pF (xo),
  more than the 8 pF between 12 and 20 pF. The unit is now 9.56 um and the
  fixed pieces 37.55 um (xi) and 45.68 um (xo) long, which gave 12.024 to
  19.979 pF (xi) and 12.009 to 19.994 pF (xo) at tt on commit 0d6df11.
- One mismatch sample of array_dnl failed its operating point at code 44
  (gmin and source stepping, then the transient operating point left vreg at
  0.68 V and 4 mA of supply current), and that code moved c_xi by 1.3 LSB,
  so the sample read a DNL of 2.35 LSB. The deck now sets ``rshunt`` to
  1 TOhm, which gives every node a path to ground, and the sample converges
  to the others' figures.
- At the fs_cold crossing one code's gmin and source stepping failed again,
  and the transient fallback left the filtered reference at 0.65 V, which
  read as a DNL of 2.71 LSB (``make crossings`` on commit 0d6df11). The
  operating points now start from a nodeset of 1.2 V on the filter output
  and vreg. The same deck then ran every code without stepping failures and
  gave 0.344 LSB in 44 s.
- The ground-return bench found the xi switches 45.7 to 52.9 Ohm from the vss
  pin, against 0.5 to 1.8 Ohm for xo's. The free spans for the rail's Metal1
  to Metal5 stacks were taken on one side and drawn mirrored, and the second
  side was searched after the first side's stacks had filled the window, so
  the xi rail had none and returned through about 100 um of Metal1. Each
  side now finds its own spans before either is drawn, and the switches lie
  0.41 to 1.79 Ohm from the pin at the kit's typical values and up to
  2.65 Ohm at its high ones (``python3 benches/ground_return.py`` on commit
  33b4446). Most of the worst switch's loss is in Metal1 near the axis.
- rneg on the redrawn core is 212.7 Ohm at slow_cold and 190.0 Ohm at
  slow_cold and 105 C (core_ac on commit 0d6df11), the same as before,
  because the extraction holds capacitance only. The ground-return row
  carries the metal resistance instead.

Reference filter layout
-----------------------

- The first drawing put the Via1 pads of the resistor's ends on the rhigh
  contacts off their centre, and LVS reported that port vin lacked one
  rhigh end. The pads now sit on the PCell's contact centres.
- The tap ring at first lay 0.08 um below the capacitor's bottom plate, and
  keeping it clear grew the cell. The resistor now lies under the array's bottom right unit with the ring's
  right side under the plates' Metal5 margin, 20,754 um2.

Bandgap layout and extraction
-----------------------------

- rppd segments 1.4 um apart left 0.2 um gaps in pSD and EXTBlock, against
  0.31 um (pSD.b, EXTB.b). At a pitch of 1.2 um (w = 1 um) and 0.8 um
  (w = 0.5 um) the layers overlap and merge.
- The sink row's thick-oxide box came 0.2 um from the tie rail's Activ, against
  0.27 um (TGO.b). The box now ends at the PCells' own oxide edge, 0.28 um
  away.
- A thick-oxide box cut below the PCells' oxide left 0.12 um notches between
  devices, against 0.86 um (TGO.e). The box edge now sits on the PCells' edge.
- Mirror-row devices of different finger widths, 0.6 um apart, left 0.24 um
  pSD notches (pSD.b). One pSD box now covers the row and the bias stack.
- Single-finger gate straps of 0.078 um2 were under the 0.09 um2 minimum
  (M1.d). Straps are joined across neighbours, and dummy straps are linked to
  their strips.
- Two overlapping Via1 sat at a dummy resistor's head (V1.a). It has one via
  stack now.
- The ring ties' contact rows met at the ring's corners, and the emitter bars
  ended at their via centres (CntB.a, CntB.a1, CntB.b2, M1.c1, M2.c1). The
  contact rows stop short of the corners, and the bars run past the via.
- LVS split a branch because xmn2's source bus and the run to R1 started at
  strips 0.6 um apart. The run now starts at xmn2's last strip.
- LVS found the right-hand NMOS dummies' outer strips floating, past the end
  of their tie rails. The rails were extended.
- Magic writes no selft on the npn13G2, so the extraction ran the kit's
  self-heating against the schematic's selft=0. ``make extract`` adds it
  back. Without it bandgap_startup barely moved (14.76 against 14.71 us at
  fast_hot, 14.16 us at slow_cold either way).
- On the extraction bandgap_startup read 14.71, 14.16 and 14.71 us at tt,
  slow_cold and fast_hot (``signoff run signoff/bandgap.toml``), and
  bandgap_startup_hot 18.41 us at slow_cold and 105 C, against 17.66 us on
  the schematic (``signoff sim``, single corner).
- The cell came to 34,477 um2, and the supply chain to 70,289 um2 against its
  60,000 um2 budget. The two hv PMOS noise capacitors take about 17,200 um2.
- The lv capacitor rows pair about a shared gate strap 0.66 um wide, and each
  PCell's pSD ends 0.3 um past its active, which left 0.06 um between the two
  rows' implants against 0.31 um (pSD.b, three places). One pSD box now covers
  each pair.
- The top plates of the three MIM units were joined 0.07 um inside the MIM,
  while the PCell draws its own 0.02 um inside at l = 58 um, which left
  0.05 um TopMetal1 notches (TM1.b, four places). The join now sits at
  0.02 um.
- The bipolar array is now five columns of eight Q2 about the Q1 row, with
  the capacitor rows beside it, and the resistor array moved 15.3 um right so
  that R2's and R4's feet pass the last nc2 strap. nc1 climbs in Metal3
  between the column straps, since the MIM's Metal5 plate covers the array.
  The cell is 200.25 by 117.22 um, 23,473 um2, and the supply chain
  59,285 um2 against 60,000 (``signoff run signoff/bandgap.toml``, SIGNOFF
  PASS).
- The hv PMOS noise capacitor took about 17,200 of the first cell's
  34,477 um2. A thin-oxide PMOS (toxo 1.97 nm against 6.95 nm in the kit's
  model cards) was tried in its place. Across R2 it sits 0.42 to 0.60 V below
  flat band, so it is depleted and gives 3.38, 2.89 and 4.49 fF/um2 at tt,
  slow_cold and fast_hot, against 2.28, 2.09 and 2.57 for the hv device (an
  .ac probe at each corner's operating point). The hv capacitance then needs
  8,200 to 10,300 um2 of gate, and the cell could not come under 24,000 um2.
  Turned round (gate on nc3, well on bandgap) it inverts and gives
  10.8 fF/um2 at tt but 6.2 at slow_cold, where 3,000 um2 gave 63.5 nV/rtHz
  (bg_noise), and its gate current moved vref by 0.5 mV at tt and 4.7 mV at
  fast_hot.
- The noise capacitor is now 4,200 um2 of lv PMOS with its well on nc3 and
  11,461 um2 of cap_cmim above it and the bipolar array: 31.4, 31.1 and
  34.3 pF at tt, slow_cold and fast_hot and 37.3 pF at slow_cold and 105 C,
  against 32.5, 29.8, 36.6 and 35.5 pF before. The MIM is 10% larger with wcs
  and smaller with bcs, against what the noise at fast_hot and the settling
  at slow_cold and 105 C need, so the MOS keeps the larger share. Over gate
  and MIM area the two figures moved along one curve (57.4 nV/rtHz with
  18.0 us, 54.6 with 18.9 us on the schematic). On the extraction a MIM
  length of 56 um gave 56.6 nV/rtHz and 18.31 us, 60 um gave 55.5 and
  18.81 us, and 58 um was kept.
- On the extraction (``signoff sim signoff/luaxo.toml bg_start`` and
  ``bg_noise``, tt, slow_cold and fast_hot, nominal devices)
  bandgap_startup is 14.11, 14.41 and 13.71 us, bandgap_startup_hot 16.16,
  18.56 and 13.71 us, the output noise at 100 kHz 52.3, 45.8 and
  56.1 nV/rtHz and the supply rejection 43.8, 42.9 and 44.6 dB. The
  schematic with the hv capacitor gave 14.06, 13.46 and 14.16 us, 16.01,
  17.66 and 14.16 us, 51.8, 47.6 and 54.4 nV/rtHz and 44.7, 43.4 and
  45.6 dB. bg_start at the ff_wcs crossing, run by hand on the extraction,
  gave 18.46 us.
- Over every time point of bg_start at vdd 3.63 V (tt, ss_cold_high and
  fast_hot, on the extraction) the lv capacitor's gate sits at most 0.604 V
  from its source, drain and bulk (fast_hot), and its well at most 0.812 V
  (ss_cold_high). The kit's process specification (SG13G2 Process
  Specification, section 2.2) allows 1.65 V from gate to source at 125 C, and
  we keep lv devices within vddd's top of 1.32 V. Its gate current is
  0.15 nA at tt and 1.4 nA at fast_hot, and moves vref by 0.013 mV at tt
  (1.198252 to 1.198239 V, operating point), 0.002 mV at slow_cold and
  0.109 mV at fast_hot.

LDO layout and extraction
-------------------------

- Single-finger gate straps were under the minimum Metal1 area (M1.d, seven
  places). Each lone strap is now carried past its finger or joined to its
  neighbour's.
- The ring's ptap bars put pSD 0.19 um from the gates of the NMOS band and the
  pass device, against 0.4 um inside thick oxide (pSD.j1). The band was raised
  by 0.3 um and the pass row by 0.2 um.
- The ring's side ptap PCells abutted the bars, so their contacts stood 0.16 um
  from the bars' (Cnt.b), and Metal1 notched at the corners (M1.b). The sides
  stop 0.3 um short of each bar, and plain active and Metal1 fill the gap.
- The thick oxide reached only 0.2 um past the ring's active (TGO.a). The ring
  moved in and the oxide out.
- The well ties sat 0.32 um inside their wells, against 0.62 um for a tie in
  thick oxide (NW.e1). The ties moved in and the pair's well grew, with 2.3 um
  between the two wells.
- Metal2 drops 0.3 um wide between 0.38 um via pads left notches (M2.b). The
  drops are drawn as wide as the pads.
- The cascode_p drops from the sink and from the PMOS cascodes' strap bridge
  met their track 0.16 um apart (V2.b). One Metal2 line now runs from the
  sink's drain to the bridge, with a single via to the track.
- hold_clamp's drain via left a 0.05 um notch under its gate link (M1.b). The
  via was raised to overlap the link.
- The sinks became two fingers each so that they interdigitate ABBA, and the
  decoupling is written as the eight drawn rows, so schematic and layout have
  the same fingers. The schematic lost its wire loads.
- A short of Rc in the schematic alone is refused before simulation once the
  LDO is drawn, because the extraction no longer matches the schematic. The
  planted fault therefore shorts Rc in both, which LVS matches and
  ldo_phase_margin catches (33.8 to 37.5 deg at no load over the three
  corners, on a scratch configuration).
- On the extraction ldo_loop gave 61.7, 68.7 and 60.6 deg at no load and
  110.6, 115.0 and 103.7 deg at 1 mA (tt, slow_cold, fast_hot), against
  63.2, 70.2 and 62.2 deg and 113.2, 117.1 and 106.5 deg on the schematic
  (``signoff run signoff/ldo.toml``).

Simulation time
---------------

- xo_run took 17 to 19 minutes a corner on the extraction and about 22.5
  minutes on the schematic with two runs side by side, so the extraction did
  not set its time. The maximum step did. ``tran 25p 8u`` gives no maximum
  step, so ngspice takes the print step, 25 ps, as the largest step: 1,000
  steps a period, 320,000 for the run. On the extraction at tt a 0.4 us run
  took 16,346 time points and 40 s with 25 ps, and 3,414 time points and 9 s
  with 250 ps, where the truncation error then set the step (about 200 a
  period). Device evaluation took 38 of the 40 s and the matrix solution
  1.6 s, and reltol of 1e-3 instead of 1e-4 saved only 12% at 25 ps.
- Gear integration at the longer step damps the crystal. In 2.5 us runs at
  tt the motional current grew by 0.434%/us with gear at 25 ps and fell by
  0.675%/us with gear at steps up to 250 ps, a numerical loss of several
  times Rm. The trapezoidal rule does not damp a lossless resonator, and it
  gave 0.4355, 0.4360 and 0.4362%/us at steps up to 250 ps, up to 100 ps,
  and up to 250 ps with reltol of 1e-3. xo_run now runs trapezoidal at steps
  up to 250 ps:
  the three corners side by side took 3.1 minutes, with sustain_ratio of
  1.0248, 1.0301 and 1.0176 against 1.025, 1.030 and 1.018 before
  (``signoff sim signoff/luaxo.toml xo_run --corner tt,slow_cold,fast_hot -j 3``
  on commit 07b5615).
- The trapezoidal rule's period error grows with the square of the step. At
  250 ps xo_run reads the frequency about 290 ppm low, and at 100 ps about
  40 ppm, so ``make model-fit``, which takes the amplitude's frequency term
  from xo_run, runs it at 25 ps (``--at max_step=25p``). pn_supply's step run
  is trapezoidal at 100 ps, which gave dphi/dV of 0.2667 rad/V against
  0.2666 with gear at 25 ps, in 70 s against about 400 s on a loaded machine
  (at 250 ps it gave 0.2639).
- array_dnl and the model bench drove one pin at a time, so each code took
  two .ac runs and two operating points. Both now take the whole admittance
  matrix at 40 MHz from one S-parameter analysis with a port on each pin,
  which is the same small-signal solution: at tt the pin capacitances agreed
  within 0.4 fF at codes 0 to 3, and a sweep takes 65 operating points
  instead of 129. The nominal DNL at tt moved from 0.1269 to 0.1292 LSB,
  which was not traced further.
- With ``--schematic`` xo_run stopped at its end on the off-plate vector
  plate_in0, because only the extraction named the net xarray_in_plate0. The
  arrays now bring their bottom plates out as ports under the extraction's
  names, so the bench probes them alike on either netlist.
- The slow operating point of core_ac at tt and 105 C came from the
  self-heating of the bandgap's npn13G2 (see Bandgap).
- Every operating point of the whole macro still needs dynamic gmin stepping,
  about 790 Newton iterations, because the bandgap's and the LDO's internal
  nodes start far from their solution. Nodesets on every bandgap and LDO node
  from the tt solution brought an array_dnl operating point to about 35
  iterations at tt and fast_hot, but not at slow_cold, and nodesets on fewer
  nodes did not help. itl1 of 300 or 1000, a larger gmin, noopiter and source
  stepping first were tried, and none was faster. array_dnl, whose 20 samples
  take 129 operating points each, therefore remains the largest part of the
  sign-off's CPU time. Not mended.

Tool runs
---------

- The sign-off's planted faults build their copies of the tree at the same
  time, and once the build of short_ldo_rc stopped in ``make layout`` with the
  kit's PCell library unable to find ``bondpad_code_pre.py`` in the temporary
  folder, so KLayout knew no cmim and the fault counted as not caught. The
  library writes each preprocessed module to that one name and deletes it
  after loading, so KLayouts that start together in one temporary folder
  remove each other's file. Six KLayouts started at once, ten times, with the
  kit's PCells loaded and nothing else to do: 6 of 60 failed so in a shared
  ``/tmp`` and none of 60 with a folder each. The Makefile now gives KLayout a
  temporary folder in each tree's ``build``.

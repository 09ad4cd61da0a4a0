Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives
together. A part can sit at any mix of them, so each block's
shortest bench also runs once at nine crossings of the specification's ranges. Every row
that these benches feed was met at every crossing. The least margins are the
core's negative resistance slow and hot, the bandgap's settling hot with wcs
passives, and the array's step DNL with bcs capacitors.

Corners
-------

The crossings are corners of their own configuration, which includes the
sign-off configuration with its benches and rows. It lies outside ``signoff/``,
so CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - vddd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - ss_cold_high
     - ss
     - 3.63
     - 1.32
     - -40
     - wcs
   * - ss_hot_low
     - ss
     - 2.97
     - 1.08
     - 105
     - wcs
   * - ff_hot_low
     - ff
     - 2.97
     - 1.08
     - 105
     - bcs
   * - sf_cold
     - sf
     - 2.97
     - 1.08
     - -40
     - typical
   * - sf_hot
     - sf
     - 2.97
     - 1.08
     - 105
     - typical
   * - fs_cold
     - fs
     - 2.97
     - 1.08
     - -40
     - typical
   * - fs_hot
     - fs
     - 2.97
     - 1.08
     - 105
     - typical
   * - ss_bcs
     - ss
     - 2.97
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 3.63
     - 1.32
     - 105
     - wcs

The first letter of sf and fs is the NMOS. The skewed corners have both rails
low, because the skew moves the amplifier's and the slicer's trip points most
where the overdrive is least. In ss_bcs and ff_wcs the temperature and the
supplies stay with the MOS corner, and only the passives and bipolars are
crossed.

Results
-------

Every figure below comes from ``make crossings``, which runs, for each
bench,
``signoff sim tests/crossings/crossings.toml BENCH --corner <the nine> --samples 0 -j JOBS``.
They are from ``make crossings CROSSING_BENCHES="bg_start ldo_loop ldo_noise
ldo_ramp vreg_op hv_stress core_ac array_dnl buffer_check" JOBS=6`` on the
tree of commit 1f99627 (about 10 minutes with six runs side by side). With
``--samples 0`` the mismatch rows are left out, so every figure is for
nominal devices. "extracted" marks the benches that simulate the drawn
bandgap, filter, LDO and core from their extractions (capacitance only,
fingers merged), with the clock buffer as a schematic.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_bcs
     - ff_wcs
     - Netlist
   * - bandgap_startup (bg_start), us
     - at most 20
     - 14.26
     - 18.56
     - 13.81
     - 12.81
     - 16.26
     - 12.71
     - 16.16
     - 11.21
     - 18.46
     - extracted
   * - bandgap_startup at 105 C (bg_start), us
     - at most 20
     - 18.46
     - 18.56
     - 13.81
     - 16.26
     - 16.26
     - 16.16
     - 16.16
     - 13.81
     - 18.46
     - extracted
   * - bandgap_vce (bg_start), V
     - at most 1.5
     - 0.822
     - 0.633
     - 0.615
     - 0.813
     - 0.623
     - 0.813
     - 0.622
     - 0.808
     - 0.636
     - extracted
   * - ldo_phase_margin, no load (ldo_loop), deg
     - at least 50
     - 68.9
     - 60.9
     - 60.5
     - 64.7
     - 57.6
     - 65.9
     - 61.7
     - 61.8
     - 69.6
     - extracted
   * - ldo_phase_margin, 1 mA (ldo_loop), deg
     - at least 50
     - 114.3
     - 114.4
     - 103.8
     - 110.5
     - 109.3
     - 111.0
     - 109.7
     - 107.8
     - 112.8
     - extracted
   * - ldo_noise at 100 kHz (ldo_noise), nV/rtHz
     - at most 30
     - 13.6
     - 19.1
     - 22.7
     - 14.1
     - 20.1
     - 14.3
     - 20.3
     - 16.0
     - 18.7
     - extracted
   * - ldo_settle (ldo_ramp), us
     - at most 200
     - 120.6
     - 88.4
     - 44.7
     - 88.4
     - 65.0
     - 88.3
     - 65.0
     - 60.2
     - 88.2
     - extracted
   * - ldo_peak (ldo_ramp), V
     - at most 1.32
     - 1.203
     - 1.201
     - 1.189
     - 1.193
     - 1.193
     - 1.193
     - 1.194
     - 1.189
     - 1.209
     - extracted
   * - vreg at the operating point (vreg_op), V
     - 1.164 to 1.236
     - 1.2034
     - 1.2007
     - 1.1893
     - 1.1933
     - 1.1934
     - 1.1934
     - 1.1936
     - 1.1890
     - 1.2087
     - extracted
   * - hv_stress at vdd 3.63 V (hv_stress), V
     - at most 3.3
     - 2.681
     - 2.448
     - 2.483
     - 2.691
     - 2.453
     - 2.730
     - 2.486
     - 2.623
     - 2.572
     - extracted
   * - hv_junction at vdd 3.63 V (hv_stress), V
     - at most 12
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - 3.630
     - extracted
   * - rneg, worst of 64 codes (core_ac), Ohm
     - at least 150
     - 214.7
     - 190.6
     - 264.3
     - 251.7
     - 223.3
     - 255.2
     - 227.6
     - 282.1
     - 202.8
     - extracted
   * - rneg at 105 C (core_ac), Ohm
     - at least 150
     - 191.5
     - 190.6
     - 264.3
     - 223.3
     - 223.3
     - 227.6
     - 227.6
     - 254.7
     - 202.8
     - extracted
   * - array_dnl_corners (array_dnl), LSB
     - at most 0.5
     - 0.311
     - 0.316
     - 0.414
     - 0.345
     - 0.356
     - 0.344
     - 0.354
     - 0.390
     - 0.316
     - extracted
   * - array_load_dnl_corners (array_dnl), LSB
     - at most 0.5
     - 0.212
     - 0.215
     - 0.270
     - 0.233
     - 0.238
     - 0.232
     - 0.236
     - 0.259
     - 0.212
     - extracted
   * - buffer_duty_cycle, farthest from 50 of three swings (buffer_check), %
     - 45 to 55
     - 49.48
     - 49.12
     - 47.72
     - 50.36
     - 49.68
     - 47.56
     - 47.12
     - 49.48
     - 48.16
     - schematic
   * - buffer_swing, least of three swings (buffer_check), % of vddd
     - at least 95
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - schematic

The rows rneg_hot and bandgap_startup_hot run their benches at 105 C too, so
the same run gave the cold crossings hot as well (the second and the
thirteenth rows).

At the code ends the load follows the MIM corner. With typical capacitors
(the sf and fs crossings) both pins span about 12.0 to 20.0 pF, with wcs
capacitors about 12.8 to 21.8 pF, and with bcs about 11.1 to 18.5 pF.

vreg under mismatch was run at three crossings, 20 fixed-seed samples each,
with ``signoff sim tests/crossings/crossings.toml vreg_op --corner ff_wcs,ff_hot_low,ss_bcs --samples 20 -j 6``
on the same tree (24 s).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (V)
     - Highest (V)
     - Mean (V)
     - Sigma (mV)
     - Netlist
   * - ff_wcs
     - 1.1970
     - 1.2240
     - 1.2113
     - 7.3
     - extracted
   * - ff_hot_low
     - 1.1777
     - 1.2042
     - 1.1918
     - 7.2
     - extracted
   * - ss_bcs
     - 1.1805
     - 1.1993
     - 1.1908
     - 4.6
     - extracted

Every sample lies within the 1.164 to 1.236 V of the vreg_mismatch row.

Findings
--------

- The core's negative resistance is least at ss_hot_low, 190.6 Ohm, which is
  slow_cold's setting at 105 C. At ff_wcs it is 202.8 Ohm, because the
  amplifier's current is mirrored from the bandgap, whose bias current
  follows its rppd resistors, and the MIM capacitors are 22% larger than
  with bcs.
- Bandgap settling is 18.56 us at ss_hot_low and 18.46 us at ff_wcs against
  20 us, both hot with wcs resistors and bipolars, against 17.66 and
  17.71 us with the hv noise capacitor on the schematic (commit af12adf).
  The drawn noise capacitor's MIM share grows with wcs capacitors (design
  notes, section Bandgap layout and extraction).
- The LDO's least phase margin is 57.6 degrees at sf_hot with no load, and
  its noise at 100 kHz is at most 22.7 nV/rtHz (ff_hot_low).
- No hv device sees more than 2.73 V between gate, source and drain at vdd
  3.63 V (fs_cold, the bandgap's output cascode from drain to source).
- The array's step DNL is largest with bcs capacitors, 0.414 LSB at
  ff_hot_low and 0.390 LSB at ss_bcs, where the unit is smallest against the
  fixed wiring. The crystal's load DNL is at most 0.270 LSB.
- Under mismatch the spread of vreg is set by the npn13G2 emitter areas,
  which the kit draws with 10% sigma for each instance. On the drawn
  supply chain the mean plus three sigma is 1.2332 V at ff_wcs and the mean
  less three sigma 1.1702 V at ff_hot_low, both inside the row's window. With
  the schematic supply chain the sigma at ff_wcs was 9.3 mV and both reached
  about 1.5 mV beyond it (commit 3c10c9c).
- The clock buffer's duty cycle moves furthest at fs_hot, 47.1% from a sine
  of 0.1 V peak to peak at the source. Its output reaches both rails at every
  crossing.

Not run
-------

- The LDO's rejection bench, the bandgap's noise bench, core_ac_low and the
  whole circuit (xo_run) were not run at the crossings.
- Mismatch was run at the crossings on vreg_op alone, at the three corners
  above.

Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives
together. A part can sit at any mix of them, so each block's
shortest bench also runs once at nine crossings of the specification's ranges. Every row
that these benches feed was met at every crossing. The least margins are the
core's negative resistance slow and hot, the bandgap's settling hot with wcs
passives, and vreg under mismatch with fast transistors.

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
bg_start and ldo_ramp are from
``make crossings CROSSING_BENCHES="bg_start ldo_ramp" JOBS=4`` on commit
af12adf. The other benches are from ``make crossings JOBS=6`` on the tree of
commit e305831 (about 8 minutes with six runs side by side), with
array_dnl's deck as on commit 3c10c9c. For each of those benches every file
that it reads is the same on af12adf. That first pass's bg_start stopped at
fs_cold (see the findings). With ``--samples 0`` the mismatch rows are left out, so
every figure is for nominal devices. "core extracted" marks the benches that
simulate the drawn core from its extraction (capacitance only, fingers
merged), with the other blocks as schematics.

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
     - 13.31
     - 17.66
     - 14.26
     - 12.66
     - 16.16
     - 12.51
     - 15.96
     - 11.46
     - 17.71
     - schematic
   * - bandgap_startup at 105 C (bg_start), us
     - at most 20
     - 17.56
     - 17.66
     - 14.26
     - 16.16
     - 16.16
     - 15.96
     - 15.96
     - 14.11
     - 17.71
     - schematic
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
     - 0.635
     - schematic
   * - ldo_phase_margin, no load (ldo_loop), deg
     - at least 50
     - 70.3
     - 62.1
     - 62.0
     - 66.1
     - 58.9
     - 67.4
     - 63.0
     - 63.4
     - 71.0
     - core extracted
   * - ldo_phase_margin, 1 mA (ldo_loop), deg
     - at least 50
     - 116.2
     - 117.1
     - 106.7
     - 112.7
     - 112.1
     - 113.3
     - 112.4
     - 110.5
     - 115.4
     - core extracted
   * - ldo_settle (ldo_ramp), us
     - at most 200
     - 120.2
     - 88.0
     - 44.8
     - 88.2
     - 64.9
     - 88.1
     - 64.8
     - 60.2
     - 87.9
     - core extracted
   * - ldo_peak (ldo_ramp), V
     - at most 1.32
     - 1.202
     - 1.200
     - 1.188
     - 1.192
     - 1.192
     - 1.192
     - 1.192
     - 1.188
     - 1.208
     - core extracted
   * - vreg at the operating point (vreg_op), V
     - 1.164 to 1.236
     - 1.2024
     - 1.1995
     - 1.1878
     - 1.1920
     - 1.1921
     - 1.1922
     - 1.1923
     - 1.1876
     - 1.2076
     - core extracted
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
     - core extracted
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
     - core extracted
   * - rneg, worst of 64 codes (core_ac), Ohm
     - at least 150
     - 213.1
     - 189.3
     - 263.1
     - 250.1
     - 222.0
     - 253.6
     - 226.2
     - 280.6
     - 201.4
     - core extracted
   * - rneg at 105 C (core_ac), Ohm
     - at least 150
     - 190.2
     - 189.3
     - 263.1
     - 222.0
     - 222.0
     - 226.2
     - 226.2
     - 253.3
     - 201.4
     - core extracted
   * - array_dnl_corners (array_dnl), LSB
     - at most 0.5
     - 0.112
     - 0.115
     - 0.169
     - 0.126
     - 0.135
     - 0.125
     - 0.133
     - 0.149
     - 0.115
     - core extracted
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
twelfth rows).

At the code ends the load follows the MIM corner. With typical capacitors
(the sf and fs crossings) both pins span about 11.9 to 20.0 pF, with wcs
capacitors about 12.6 to 21.9 pF, and with bcs about 11.0 to 18.5 pF.

vreg under mismatch was run at three crossings, 20 fixed-seed samples each,
with ``signoff sim tests/crossings/crossings.toml vreg_op --corner ff_wcs,ff_hot_low,ss_bcs --samples 20 -j 6``
on commit 3c10c9c, whose circuit differs from af12adf's only in the
bandgap's noise capacitor, which does not enter the operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (V)
     - Highest (V)
     - Mean (V)
     - Sigma (mV)
     - Netlist
   * - ff_wcs
     - 1.1939
     - 1.2238
     - 1.2095
     - 9.3
     - core extracted
   * - ff_hot_low
     - 1.1743
     - 1.2039
     - 1.1897
     - 9.2
     - core extracted
   * - ss_bcs
     - 1.1793
     - 1.1973
     - 1.1887
     - 5.5
     - core extracted

Every sample lies within the 1.164 to 1.236 V of the vreg_mismatch row.

Findings
--------

- The core's negative resistance is least at ss_hot_low, 189.3 Ohm, which is
  slow_cold's setting at 105 C and the figure of rneg_hot at slow_cold. At
  ff_wcs it is 201.4 Ohm, because the amplifier's current is mirrored from
  the bandgap, whose bias current follows its rppd resistors, and the MIM
  capacitors are 22% larger than with bcs.
- Bandgap settling is 17.71 us at ff_wcs and 17.66 us at ss_hot_low against
  20 us, both hot with wcs resistors and bipolars. After the stress and
  fitted-range repair they were 19.16 and 19.06 us, against 18.81 and
  18.76 us on commit e4c35e2, so the noise capacitor was cut by 10% (design
  notes, section Bandgap). The tail after the start is the noise capacitor
  charging across R2, about 3 us, and then a slower part of a few tenths of
  a percent, whose time constant is near the reference filter's 25 us (not
  traced further).
- bg_start's 10 ms ramp first stopped at fs_cold with a time step too small
  at vdd near 0.77 V, where the loop snaps on from nanoamperes. It now runs
  at a current tolerance of 100 pA (design notes, section Bandgap), and every
  crossing starts from every ramp and from the zero state.
- No hv device sees more than 2.73 V between gate, source and drain at vdd
  3.63 V (fs_cold, the bandgap's output cascode from drain to source).
- The LDO's least phase margin is 58.9 degrees at sf_hot with no load, 3.3
  degrees below fast_hot.
- Under mismatch the spread of vreg is set by the npn13G2 emitter areas,
  which the kit draws with 10% sigma for each instance. At ff_wcs, 20
  samples with the bipolars' mismatch alone switched off (mm_ok=0 on a copy)
  gave 2.3 mV of sigma against 9.3 mV. The mean plus three sigma is then
  1.2374 V at ff_wcs, and the mean less three sigma 1.1622 V at ff_hot_low,
  each about 1.5 mV beyond the row's window, while the highest and lowest of
  the 20 samples are 1.2238 and 1.1743 V. Before the fitted-range repair the
  sigma at ff_wcs was 8.2 mV (commit e4c35e2).
- The clock buffer's duty cycle moves furthest at fs_hot, 47.1% from a sine
  of 0.1 V peak to peak at the source. Its output reaches both rails at every
  crossing.

Not run
-------

- The LDO's noise and rejection benches, the bandgap's noise bench,
  core_ac_low and the whole circuit (xo_run) were not run at the crossings.
- Mismatch was run at the crossings on vreg_op alone, at the three corners
  above.

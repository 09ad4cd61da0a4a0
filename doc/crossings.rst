Corner crossings
================

The three sign-off corners move process, supply, temperature and the passives
together. A part can sit at any mix of them, so each block's
shortest bench also runs once at nine crossings of the specification's ranges. Every row
that these benches feed was met at every crossing, and no block was changed.
The least margins are the core's negative resistance slow and hot, the
bandgap's settling hot with wcs passives, and vreg under mismatch with fast
transistors and wcs passives.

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

Every figure below is from the schematic netlists of every block (the core is
not drawn yet). They come from one run of ``make crossings`` on commit
e4c35e2, which runs, for each bench,
``signoff sim tests/crossings/crossings.toml BENCH --corner <the nine> --samples 0 -j 2``.
It took 14 minutes on two cores. With ``--samples 0`` the mismatch rows are
left out, so every figure is for nominal devices.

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
     - 14.06
     - 18.76
     - 15.16
     - 13.36
     - 17.16
     - 13.21
     - 16.96
     - 12.11
     - 18.81
     - schematic
   * - bandgap_vce (bg_start), V
     - at most 1.5
     - 0.828
     - 0.641
     - 0.627
     - 0.816
     - 0.632
     - 0.816
     - 0.633
     - 0.810
     - 0.658
     - schematic
   * - ldo_phase_margin, no load (ldo_loop), deg
     - at least 50
     - 70.1
     - 62.1
     - 62.0
     - 65.9
     - 58.9
     - 67.2
     - 63.1
     - 63.1
     - 71.1
     - schematic
   * - ldo_phase_margin, 1 mA (ldo_loop), deg
     - at least 50
     - 115.8
     - 117.0
     - 106.5
     - 112.4
     - 111.9
     - 112.9
     - 112.3
     - 110.0
     - 115.3
     - schematic
   * - vreg at the operating point (vreg_op), V
     - 1.164 to 1.236
     - 1.2055
     - 1.2023
     - 1.1907
     - 1.1951
     - 1.1949
     - 1.1953
     - 1.1951
     - 1.1906
     - 1.2107
     - schematic
   * - rneg, worst of 64 codes (core_ac), Ohm
     - at least 150
     - 220.3
     - 195.3
     - 273.2
     - 259.5
     - 229.6
     - 263.1
     - 234.1
     - 292.3
     - 207.7
     - schematic
   * - array_dnl_corners (array_dnl), LSB
     - at most 0.5
     - 0.145
     - 0.159
     - 0.238
     - 0.167
     - 0.186
     - 0.169
     - 0.184
     - 0.208
     - 0.150
     - schematic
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

The rows rneg_hot and bandgap_startup_hot also run their benches at 105 C, so
the same run gave the cold crossings hot as well. The worst of those is
ss_cold_high at 105 C, with 196.2 Ohm and 18.66 us. ss_bcs at 105 C gave
263.3 Ohm and 15.01 us.

vreg under mismatch was run at three crossings, 20 fixed-seed samples each,
with ``signoff sim tests/crossings/crossings.toml vreg_op --corner NAME --samples 20 -j 2``
on the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest (V)
     - Highest (V)
     - Mean (V)
     - Sigma (mV)
     - Netlist
   * - ff_wcs
     - 1.2003
     - 1.2269
     - 1.2114
     - 8.2
     - schematic
   * - ff_hot_low
     - 1.1803
     - 1.2067
     - 1.1913
     - 8.1
     - schematic
   * - ss_bcs
     - 1.1840
     - 1.2014
     - 1.1915
     - 5.0
     - schematic

Every sample lies within the 1.164 to 1.236 V of the vreg_mismatch row.

Drawn core
----------

The core's benches were run again on its extraction (Magic, capacitance only,
each transistor's fingers merged into one instance) with
``make crossings CROSSING_BENCHES="core_ac array_dnl" JOBS=3`` on commit
da2de9f. The other blocks are schematics in these runs. Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - rneg, Ohm (at least 150)
     - rneg at 105 C, Ohm
     - array_dnl, LSB (at most 0.5)
     - xi code 0 to 63, pF
     - xo code 0 to 63, pF
   * - ss_cold_high
     - 218.1
     - 194.4
     - 0.118
     - 13.16 to 21.36
     - 13.24 to 21.48
   * - ss_hot_low
     - 193.6
     - 193.6
     - 0.121
     - 13.16 to 21.35
     - 13.25 to 21.49
   * - ff_hot_low
     - 267.4
     - 267.4
     - 0.183
     - 11.68 to 18.28
     - 11.29 to 17.93
   * - sf_cold
     - 255.4
     - 226.4
     - 0.131
     - 12.39 to 19.78
     - 12.28 to 19.71
   * - sf_hot
     - 226.4
     - 226.4
     - 0.144
     - 12.42 to 19.81
     - 12.27 to 19.71
   * - fs_cold
     - 258.9
     - 230.7
     - 0.133
     - 12.37 to 19.77
     - 12.27 to 19.71
   * - fs_hot
     - 230.7
     - 230.7
     - 0.142
     - 12.40 to 19.80
     - 12.27 to 19.71
   * - ss_bcs
     - 285.8
     - 257.9
     - 0.156
     - 11.49 to 18.09
     - 11.28 to 17.92
   * - ff_wcs
     - 205.8
     - 205.8
     - 0.121
     - 13.31 to 21.50
     - 13.27 to 21.51

The least negative resistance on the extraction is 193.6 Ohm at ss_hot_low,
against 195.3 Ohm on the schematic before the core was drawn. The load at the
code ends follows the MIM corner, from 11.3 pF with bcs capacitors to 21.5 pF
with wcs.

Findings
--------

- The core's negative resistance is least at ss_hot_low, 195.3 Ohm. That is
  slow_cold's setting at 105 C, which rneg_hot covers at every corner. At
  ss_cold_high it is 220.3 Ohm against 219.2 at slow_cold, so the higher vdd
  does not reach the core through the LDO.
- ff_wcs gives 207.7 Ohm, far below fast_hot's 277.8. The amplifier's current
  is mirrored from the bandgap, whose bias current follows its rppd resistors.
  With wcs resistors the core bias is 5.40 uA at ff_wcs against 6.57 uA at
  fast_hot (bg_start), and the MIM capacitors are 22% larger than with bcs.
- Bandgap settling is 18.81 us at ff_wcs and 18.76 us at ss_hot_low, against
  20 us. Both are hot with wcs resistors and bipolars, and the MOS corner and
  the supply between them move it by only 0.05 us. The margin is 1.2 us.
- The LDO's least phase margin is 58.9 degrees at sf_hot with no load, 3.3
  degrees below fast_hot.
- Without mismatch, vreg spans 1.1906 V (ss_bcs) to 1.2107 V (ff_wcs). With
  the 8.2 mV sigma of mismatch at ff_wcs, the mean plus three sigma is
  1.2360 V, at the upper limit. The highest of the 20 samples is 1.2269 V.
- The clock buffer's duty cycle moves furthest at fs_hot, 47.1% from a sine of
  0.1 V peak to peak at the source. Its output reaches both rails at every
  crossing.

Not run
-------

- The LDO's ramp, noise and rejection benches, the bandgap's noise bench,
  core_ac_low and the whole circuit (xo_run) were not run at the crossings.
- Mismatch was run at the crossings on vreg_op alone, at the three corners
  above.
- The supply-chain and buffer figures above are from the schematic. The core's
  two benches were run again on the drawn core (below). The other benches do
  not simulate the core's layout, except vreg_op, whose figures above are from
  the core's schematic load.


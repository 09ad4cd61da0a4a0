# Luaxo

Luaxo is a 40 MHz Pierce crystal-oscillator hard macro on IHP SG13G2, made
as the reference clock of a SerDes PLL. The core runs from a quiet 1.2 V rail.
A self-biased bandgap on npn13G2 sets 1.2 V, an rhigh and MIM filter with a
10 kHz corner removes its noise above the loop bandwidth, and a unity-feedback
LDO with an NMOS source follower supplies the amplifier and the load arrays.
The noise that reaches the crystal loop is then that of the filtered reference
and of the LDO's error amplifier alone.

The amplifier is a complementary inverter on sg13_lv whose NMOS gate is
ac-coupled from xi and biased from the bandgap, so its current follows the
reference at every corner. Two 6-bit binary-weighted cap_cmim arrays span
12 to 20 pF a side, and a self-biased slicer on vddd squares xi into clk_out.
The amplifier and both arrays are drawn as one common-centroid core, and every
bench of the macro simulates its extraction.

## Bench crystal

Every bench uses one crystal model, placed outside the macro.

| Parameter | Value |
|---|---|
| Series frequency | 40.000 MHz |
| Motional resistance Rm | 30 Ohm |
| Motional capacitance Cm | 5 fF |
| Motional inductance Lm | 3.1663 mH |
| Shunt capacitance C0 | 2 pF |
| Package and ESD, pin to pin | 0.2 pF |
| Pin to vss, each pin | 1 pF |
| Q | about 26,500 |

With 12 to 20 pF a side this pulls the crystal by about 100 ppm, so one LSB
is between 1 and 2.5 ppm.

The core's swing is limited by the 1.2 V rail, not by its bias, so the drive
level follows the load. At the settled amplitude the crystal dissipates 203 to
264 uW at code 42 (3.7 to 4.2 mA of motional current in 30 Ohm), and more at
higher codes (see Settled amplitude). A mode that regulates the drive is not
built.

## Blocks

```
 vdd 2.97-3.63 V                                          vddd 1.08-1.32 V
   |                                                         |
 bandgap --vref--> ref_filter --vfilt--> ldo --vreg--+   clock_buffer --> clk_out
   |ibias_ldo ---------------------------^           |       ^ (ac coupled)
   |ibias_core --------------------------------> xo_core ----+
                                              xi o--|crystal|--o xo
```

| Block | File | Function |
|---|---|---|
| bandgap | spice/bandgap.spice | Self-biased ΔVBE cell on npn13G2 with a low-voltage cascode mirror, start-up branch and follower output, two PTAT bias currents |
| ref_filter | spice/ref_filter.spice | rhigh and cap_cmim, 10 kHz |
| ldo | spice/ldo.spice | Folded-cascode error amplifier, NMOS source follower, series RC compensation, vreg decoupling |
| xo_amp | spice/xo_amp.spice | Complementary Pierce inverter with feedback resistor and enable |
| xo_cap_array | spice/xo_cap_array.spice | 6-bit binary cap_cmim load array with switches and floating off plates |
| xo_core | spice/xo_core.spice, layout/xo_core.py | Amplifier, both arrays and the plate-bias divider, drawn |
| clock_buffer | spice/clock_buffer.spice | Ac-coupled self-biased slicer, enable gate and output driver |
| luaxo | spice/luaxo.spice | Top level |

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| vdd | supply | 2.97 to 3.63 V | bandgap, filter and LDO |
| vddd | supply | 1.08 to 1.32 V | clock buffer, code and enable inputs |
| vss | ground | | common ground and substrate |
| xi, xo | analog | vreg | crystal pins |
| en | input | vddd | 1 runs the amplifier and the buffer |
| code[5:0] | input | vddd | load code, 0 is 12 pF and 63 is 20 pF a side |
| clk_out | output | vddd | 40 MHz square wave |

## Core layout

![Drawn oscillator core](doc/layout.png)

layout/xo_core.py draws xo_core from the kit's PCells into
build/gds/xo_core.gds (`make layout`), and `make extract` takes Magic's
extraction of it, capacitance only. The core measures 349.9 by 134.8 um
(47,167 um2).

- The 126 array units sit in a grid of 16 columns by 8 rows on an 11.05 um
  pitch, inside a ring of 52 dummy units with both plates on vss. The rows run
  xi, xo, xi, xo, xo, xi, xo, xi from the bottom, so the point reflection about
  the grid centre maps each array onto itself and both share one centroid.
- Bits 5, 4 and 3 take whole columns (8, 4 and 2 per array) in pairs placed
  symmetrically about the axis. Bits 2, 1 and 0 share the two centre columns,
  with bit 0 and the grounded unit opposite it on the sites nearest the centre.
- Top plates are joined by TopMetal1 row strips and TopMetal2 feeders to a
  trunk on each side, xi on the left and xo mirrored on the right. The fixed
  load is two equal pieces a side outside the trunks, with the 5 pF coupling
  capacitor under xi's and the vhalf bypass under xo's.
- Bottom plates drop to Metal4 column buses, drawn wider for bits 5, 4 and 3
  (1.96, 1.86 and 1.5 um) so that the off-state residual of every bit keeps
  its binary share. The switches sit in a row below the array, ordered by bit
  from the axis outward, with the plate resistors and holds in the middle.
- The amplifier lies on the axis below, the 120-finger PMOS over the 64-finger
  NMOS with their drains joined in Metal3, between a ptap rail and an ntap
  rail. The bent rhigh feedback resistor is to its left, and the bias
  resistor, bias diode, enable inverter and divider to its right.

Magic writes each finger as a transistor of its own, 454 in all, which made
the whole-circuit transient about four times slower than the schematic.
`make extract` therefore merges the fingers that share all four nets, model
and length into one instance of ng fingers, as the schematic has them, and
keeps every capacitor. signoff matches that netlist against the schematic and
against Magic's capacitance. On core_ac the merged netlist gave 245.2, 217.1
and 271.8 Ohm at tt, slow_cold and fast_hot, against 245.4, 217.3 and 272.1
Ohm from Magic's netlist as written (`signoff sim signoff/xo_core.toml
core_ac`, commits da2de9f and 4fee7aa).

## Results

The latest run is `.ci/run` in a clean clone of commit 5eda1de, after the arrays were redrawn with a 9.65 um unit and the model, trim engine, flow and phase-noise estimate were added. Its figures are in doc/datasheet.md, section Electrical characteristics. xo_core and the macro ended `SIGNOFF FAIL` in that run, only because the operating point of core_ac failed at some codes at fast_hot, which voids rneg and rneg_hot there. Those rows stand in `signoff/pending`, every other row was met, and the three planted faults (shorted LDO compensation, bits 4 and 5 swapped, inverted search) were caught. The run took about 47 minutes on eight cores. At typical the supply current was 0.696 mA, and the trim engine adds 0.072 mA when idle (clk_ref stopped, clk_xo running; the flow's power report at the typical Liberty), about 0.77 mA in all against 1.5 mA. The tables below are those of the earlier run on commit c7f1566, with the 9.25 um unit.


All figures below come from one run of `.ci/run` in a clean clone of commit
c7f1566 with an empty HOME, which ran `signoff run` on signoff/xo_core.toml and
signoff/luaxo.toml. The drawn core's configuration ended `SIGNOFF PASS`: zero
DRC errors in the kit's deck (density and antenna rules not run), an LVS match,
47,167 um2 against the 50,000 um2 goal, the planted layout fault caught by
LVS, and rneg on the extraction at every corner as in the table. The macro's
configuration ended `SIGNOFF OPEN`, with every row on transistors met and the
rows of the parts not yet built in `signoff/pending`.

"core extracted" marks the benches that simulate the drawn core from its
extraction (Magic, capacitance only, fingers merged), with the other blocks as
schematics. "schematic" marks those that do not contain the core. Rows marked
"project" are the project's own, from the plan's budgets and its reviews.
array_dnl takes the worst of 20 fixed-seed mismatch samples at typical,
array_dnl_corners runs nominal devices, and vreg_mismatch runs 20 samples at
every corner. The idd_total figure is the current of the bandgap, filter, LDO,
core and clock buffer, without the trim engine. The specification holds it at
typical only, and the other corners are printed for information.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| main_typical (sustain_ratio) | at least 1 | 1.025 |  |  |  | core extracted |
| main_corners (sustain_ratio) | at least 1 | 1.025 | 1.030 | 1.017 |  | core extracted |
| rneg, worst of 64 codes | at least 150 | 245.2 | 217.1 | 271.8 | Ohm | core extracted |
| idd_total, trim engine not in the circuit yet | at most 1.5 at tt | 0.691 | 0.702 | 0.720 | mA | core extracted |
| bandgap_startup | at most 20 | 14.91 | 14.21 | 15.06 | us | schematic |
| bandgap_vce | at most 1.5 | 0.741 | 0.820 | 0.640 | V | schematic |
| ldo_phase_margin, no load | at least 50 | 63.2 | 70.0 | 62.2 | deg | core extracted |
| ldo_phase_margin, 1 mA | at least 50 | 112.9 | 116.7 | 106.4 | deg | core extracted |
| ldo_settle | at most 200 | 76.5 | 120.2 | 44.8 | us | core extracted |
| ldo_peak | at most 1.32 | 1.200 | 1.199 | 1.197 | V | core extracted |
| ldo_noise | at most 30 | 16.9 | 13.6 | 22.4 | nV/rtHz | core extracted |
| ldo_psrr | at least 30 | 72.7 | 66.0 | 73.3 | dB | core extracted |
| array_dnl, worst of 20 samples | at most 0.5 | 0.146 |  |  | LSB | core extracted |
| array_dnl_corners (project) | at most 0.5 | 0.139 | 0.118 | 0.183 | LSB | core extracted |
| rneg_low_vreg, vreg at 1.164 V (project) | at least 150 | 242.9 | 214.5 | 270.0 | Ohm | core extracted |
| rneg_hot, 105 C (project) | at least 150 | 230.2 | 193.6 | 271.8 | Ohm | core extracted |
| vreg_level (project) | 1.164 to 1.236 | 1.200 | 1.199 | 1.197 | V | core extracted |
| vreg_mismatch, 20 samples (project) | 1.164 to 1.236 | 1.192 to 1.213 | 1.193 to 1.210 | 1.187 to 1.213 | V | core extracted |
| bandgap_startup_hot, 105 C (project) | at most 20 | 17.01 | 18.76 | 15.06 | us | schematic |
| bandgap_noise (project) | at most 60 | 48.8 | 44.9 | 51.2 | nV/rtHz | schematic |
| bandgap_psrr (project) | at least 30 | 44.3 | 43.0 | 45.2 | dB | schematic |
| buffer_duty_cycle, worst of three swings (project) | 45 to 55 | 48.5 | 49.4 | 48.1 | % | schematic |
| buffer_swing, worst of three swings (project) | at least 95 | 100.0 | 100.0 | 100.0 | % | schematic |

At typical, on the extraction, the load spans 12.40 to 19.80 pF on xi and
12.27 to 19.71 pF on xo, each with its 1 pF pin (array_dnl). That is 7.40 and
7.44 pF, short of the 8 pF that 12 to 20 pF needs, and stands in
`signoff/pending`. The least margins are rneg slow and hot (193.6 Ohm against
150) and bandgap settling slow and hot (18.76 us against 20).

The same run of xo_run, at code 42 with the crystal kicked with 11.5 pC, also
printed these figures (core extracted). The amplitude still grows slowly at
8 us, so the swings are those of 70 to 80% of the settled charge.

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Frequency | 40.0093 | 40.0089 | 40.0097 | MHz |
| clk_out duty cycle | 0.494 | 0.498 | 0.495 | |
| Motional current amplitude, late window | 2.97 | 2.99 | 2.95 | mA |
| xi, lowest to highest | 0.236 to 1.264 | 0.212 to 1.189 | 0.266 to 1.347 | V |
| xo, lowest to highest | -0.022 to 1.186 | -0.019 to 1.175 | -0.028 to 1.193 | V |
| Off plates, lowest to highest, last microsecond | 0.085 to 1.173 | 0.099 to 1.169 | 0.047 to 1.159 | V |

The whole CI took 874 s on eight cores and ended with exit status 0. A
second run in a clean clone of commit 3d745f2, which changed only documents
and a bench comment, gave the same figures in 865 s. The
crossings of the specification's ranges are recorded in doc/crossings.rst.

## Settled amplitude

An 8 us run gives the growth rate of the amplitude, not its settled value,
because the crystal's amplitude time constant is about 211 us. `make
amplitude` therefore kicks the crystal with 12 and 18 pC at each corner, reads
the growth of each run, and interpolates the charge of zero growth in ln Q.
Every figure below is interpolated there, at code 42, from `make amplitude
JOBS=6` on commit 7694233 with the core extracted.

| Corner | Settled charge (pC) | Motional current (mA) | Drive level (uW) | xi min to max (V) | xo min to max (V) | Off plates min to max (V) |
|---|---|---|---|---|---|---|
| tt | 15.7 | 4.00 | 240 | 0.034 to 1.463 | -0.038 to 1.209 | 0.005 to 1.301 |
| slow_cold | 16.6 | 4.20 | 264 | 0.003 to 1.421 | -0.032 to 1.204 | 0.017 to 1.301 |
| fast_hot | 14.4 | 3.68 | 203 | 0.074 to 1.459 | -0.043 to 1.207 | -0.013 to 1.256 |

No pin or off plate goes more than 0.3 V beyond vss or vreg. The closest is xi
at tt, 0.263 V above vreg. On the schematic of the core before it was drawn
(commit 0c2b25f) the same run gave 14.5 to 16.7 pC, 204 to 268 uW and off
plates from -0.086 to 1.389 V. The extracted bus capacitance divides the
plates' swing. xi's bias comes through the 5 MOhm feedback resistor with a
time constant of about 90 us, so within the run it stays near its
small-signal level (0.70 to 0.75 V late in the run) while the mean of xo
settles at 0.60 V. Centred like xo, xi would reach about 0.14 V beyond either
rail (an estimate). xo_run kicks with 11.5 pC, 80% of the smallest settled
charge.

The swing is held by the rail, so the motional current grows with the load. At
code 63 the drive level is expected to be about 1.3 times that at code 42,
near 350 uW at slow_cold (an estimate, not run).

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the
kit's OSDI models, KLayout with the kit's PCells (0.30.8 was used), Python 3
with NumPy, and `signoff`, the sign-off command
that judges every row of the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which lists every row not yet met and every part
not yet built.

Two commands do all the set-up and the work:

```
make run        # the whole circuit at typical (CORNER=slow_cold or fast_hot for the others)
.ci/run         # installs what is missing, then the tests, the drawn core and the whole sign-off (make test)
```

`make test` runs the unit tests, draws and extracts the core (`make layout`,
`make extract`) and runs `signoff run` on signoff/luaxo.toml and
signoff/xo_core.toml. One bench at one corner runs with
`make bench BENCH=ldo_loop CORNER=fast_hot`. Two longer sweeps stay outside
CI, and their results are recorded here and in doc/crossings.rst:

```
make amplitude  # two kicks a corner that bracket the settled amplitude
make crossings  # each block's shortest bench at the nine crossing corners
make layout-png # doc/layout.png from the drawn core
```

## Documents

- doc/design_review.rst keeps the findings of the plan's reviews and the run
  that covers each.
- doc/design_notes.rst keeps each design failure met so far, with its cause
  and fix.
- doc/crossings.rst keeps the runs at the crossings of the specification's
  ranges.

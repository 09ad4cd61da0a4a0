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
bench of the macro simulates its extraction. A trim engine on the digital
supply sets the load code against a tester reference and programs it into
fuses, and a real-number model stands in for the macro in digital benches.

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

Codes 0 to 63 pull the crystal over about 90 ppm (89.6 to 90.3 ppm by corner),
so one LSB is 1.0 to 2.1 ppm, the larger steps at the low codes (model bench
on the extracted core, .ci/run on commit 40dadff). The bench crystal runs 189
to 307 ppm above its 40.000 MHz series frequency at the .ac load over every
code and corner, so a product crystal is ordered at the load capacitance that
the datasheet gives.

The core's swing is limited by the 1.2 V rail, not by its bias, so the drive
level follows the load. At the settled amplitude the crystal dissipates 204 to
265 uW at code 42 (3.7 to 4.2 mA of motional current in 30 Ohm), and more at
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
| bandgap | spice/bandgap.spice, layout/bandgap.py | Self-biased ΔVBE cell on npn13G2 with a low-voltage cascode mirror, clamped start-up branch and follower output, two cascoded PTAT bias currents, drawn |
| ref_filter | spice/ref_filter.spice, layout/ref_filter.py | rhigh and cap_cmim, 10 kHz, drawn |
| ldo | spice/ldo.spice, layout/ldo.py | Folded-cascode error amplifier, NMOS source follower, series RC compensation, start-up hold, vreg decoupling, drawn |
| xo_amp | spice/xo_amp.spice | Complementary Pierce inverter with feedback resistor and enable |
| xo_cap_array | spice/xo_cap_array.spice | 6-bit binary cap_cmim load array with switches and floating off plates |
| xo_core | spice/xo_core.spice, layout/xo_core.py | Amplifier, both arrays and the plate-bias divider, drawn |
| clock_buffer | spice/clock_buffer.spice | Ac-coupled self-biased slicer, enable gate and output driver |
| luaxo | spice/luaxo.spice | Top level |
| trim_engine | rtl/trim_engine.sv, flow/ | Frequency-count trim of the load code with fuse programming, on vddd, a separate digital block |
| luaxo_model | model/luaxo_model.sv | Real-number model: clk_xo against code and supply |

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

## Device stress

The hv devices are rated to 3.3 V between gate, source and drain, while vdd
reaches 3.63 V. No weak pull-up is a PMOS with its gate on vss. The
bandgap's start-up pull-up and the LDO's hold pull-up are rhigh resistors
clamped by hv diodes, and both bias outputs of the bandgap are cascoded, so
the core's low lv diode never puts the supply across one device. hv_stress
takes the operating point of the whole supply chain with the core enabled at
vdd 3.63 V and every corner, and prints the largest gate-source, gate-drain
and drain-source voltage of any hv device (hv_stress) and, apart from it,
the largest reverse bias of a junction to the bulk (hv_junction). The pass
device's drain and every PMOS well sit 3.63 V above the substrate, against a
junction breakdown of 12 V in the kit's process specification.

Every hv device lies in the model's fitted range, L of 0.45 to 10 um and at
most 10 um a finger, with longer devices drawn as series stacks of 8 or 9 um.
The rule holds at the operating point. While the LDO holds its pass gate
during a ramp at fast_hot, the pass device has more than 3.3 V from drain to
source for about 3 us (design notes, section LDO).

## Layout

![Drawn cells: xo_core, ref_filter, bandgap and ldo](doc/layout.png)

Each drawn block has a short KLayout script in layout/ that places the kit's
PCells into build/gds/CELL.gds (`make layout`), with a few shared functions in
layout/draw.py. `make extract` takes Magic's extraction of the core, the LDO
and the bandgap, capacitance only, and the filter uses Magic's own. Every
bench of the macro simulates the four extractions. Each block also has its own
configuration (signoff/NAME.toml) with DRC, LVS and its locked row on its
extraction. `make layout` prints each cell's area and fails if the supply
chain exceeds its 60,000 um2 budget.

| Cell | Size (um) | Area (um2) | Budget (um2) |
|---|---|---|---|
| xo_core | 357.10 by 138.95 | 49,619 | 50,000 |
| bandgap | 200.25 by 117.22 | 23,473 | supply chain 60,000 |
| ref_filter | 144.93 by 143.20 | 20,754 | |
| ldo | 113.36 by 132.83 | 15,058 | |
| supply chain | | 59,285 | 60,000 |

- bandgap: the two Q1 sit at the centre of the 40 Q2 with a ring of dummy
  transistors, R1, R2 and R4 are equal segments interleaved in one
  orientation, and the mirror is an ABBA row with end dummies. The noise
  capacitor is thin-oxide PMOS with MIM above it and the bipolar array.
- ref_filter: the bent rhigh resistor lies in its own tap ring under the
  corner of the 30 pF MIM array.
- ldo: the input pair is a common-centroid ABBA row with dummies, the
  folded-cascode sinks and loads are interdigitated, Rc and Cc lie beside the
  pass gate, the pass device is fed from both ends, and the decoupling lies
  under Cc.

### Core

- The 126 array units, 9.56 um cap_cmim squares, sit in a grid of 16
  columns by 8 rows on an 11.45 um pitch, inside a ring of 52 dummy units
  with both plates on vss. The rows run xi, xo, xi, xo, xo, xi, xo, xi from
  the bottom, so the point reflection about the grid centre maps each array onto itself and both share one centroid.
- Bits 5, 4 and 3 take whole columns (8, 4 and 2 per array) in pairs placed
  symmetrically about the axis. Bits 2, 1 and 0 share the two centre columns,
  with bit 0 and the grounded unit opposite it on the sites nearest the centre.
- Top plates are joined by TopMetal1 row strips and TopMetal2 feeders to a
  trunk on each side, xi on the left and xo mirrored on the right. The fixed
  load is two equal pieces a side outside the trunks, with the 5 pF coupling
  capacitor under xi's and the vhalf bypass under xo's.
- Bottom plates drop to Metal4 column buses, drawn wider for bits 5, 4 and 3
  (1.96, 1.86 and 1.5 um) so that the off-state residual of every bit keeps
  its binary share. Bits 2, 1 and 0 run in a channel on the axis, where every
  bus has the other pin's buses or vss beside it. Each bit's xi and xo buses
  have a vss line between them, and both pins' buses end on the same row.
  The switches sit in a row below the array, ordered by bit from the axis
  outward for each pin, with the plate resistors and holds in the middle.
- Both switch rails reach a Metal5 band on the dummy ring through Metal1 to
  Metal5 stacks, and the ring's TopMetal1 is the vss pin. The ground_return
  bench computes each switch's metal resistance to the pin from the GDS with
  the kit's sheet and via values.
- array_placement reads the GDS back and counts the units off their binary
  count or their point symmetry about the grid centre, for both pins.
- The amplifier lies on the axis below, the 120-finger PMOS over the 64-finger
  NMOS with their drains joined in Metal3, between a ptap rail and an ntap
  rail. Its positions follow the finger counts, the bias diode sits in the
  NMOS row between dummies, and xi feeds the PMOS gates from both ends. The bent rhigh feedback resistor is to its left, and the bias
  resistor, bias diode, enable inverter and divider to its right.

Magic writes each finger of the core as a transistor of its own, 456 in all, which made
the whole-circuit transient about four times slower than the schematic.
`make extract` therefore merges the fingers that share all four nets, model
and length into one instance of ng fingers, as the schematic has them, and
keeps every capacitor. signoff matches that netlist against the schematic and
against Magic's capacitance. On core_ac the merged netlist gave 245.2, 217.1
and 271.8 Ohm at tt, slow_cold and fast_hot, against 245.4, 217.3 and 272.1
Ohm from Magic's netlist as written (`signoff sim signoff/xo_core.toml
core_ac`, commits da2de9f and 4fee7aa).

## Trim engine

rtl/trim_engine.sv is a synthesisable SystemVerilog block on vddd that sets
the load code against a tester reference and programs it into fuses. It
counts clk_xo over a gate of 2^20 clk_ref cycles, waits 2^14 cycles after each
code change, searches the code MSB first (keeping a bit while the count is
above target), then counts at the final code and the next and keeps the
nearer. The gate crosses into the clk_xo domain through two flops, and the
count is read only after the closed gate has come back. It pulses fuse_prog
only when the chosen count lies within one step of target_count; otherwise it
sets trim_fail (and trim_range at a range end), leaves the fuse pins at rest
and ends with trim_done. Every wait on clk_xo times out after 2^21 clk_ref
cycles. The searched code stays on code[5:0] until rst_n. The datasheet gives
the ports and the production trim procedure.

- trim_bench (tb/trim_tb.sv, benches/trim_run.py) runs the engine around the
  model in Verilator with a fuse array that latches fuse_data on fuse_prog.
  It plants 24 crystal offsets across the pulling range, from 0.2 LSB below
  code 0 to 0.2 LSB above code 63 and between codes next to both ends, and
  the cases of an open crystal, a wrong target_count, crystals beyond both
  ends, trim_start while busy, a reset mid-search, a reset inside the
  fuse_prog pulse (which the measurement after reset must reject) and a
  drifting crystal. It prints failures (broken checks) and misses (offsets
  that end outside 1 LSB at the fuses).
- trim_reset (tb/trim_reset_tb.sv) runs the engine in Icarus after reset and
  counts outputs that are X or Z at any sampled time.
- trim_flow takes the engine from the RTL through the kit's stock OpenROAD
  flow (flow/, ihp-sg13g2, clk_ref at 100 ns and clk_xo at 25 ns, slow and
  fast Liberty, 5% on-chip derate) at 75% utilization, and prints routing
  and DRC violations, the worst slack at each corner and the derate read
  back from the timing report. The engine is a block 259.4 um square
  (trim_flow in the run below), with 3,132 cells and 37,767 um2 of them
  (`signoff sim signoff/luaxo.toml trim_flow` on commit c5487cf).

## Model

model/luaxo_model.sv is a real-number model of the oscillator for the SerDes
PLL's and the trim engine's benches. It places each clk_xo edge from
accumulated real time at the frequency of the crystal equation,
fs (1 + Cm / (2 (C0 + CL))), with CL the series pair of the pin loads plus
the core's own xi to xo capacitance. Each pin's load is C(0) plus code times
the mean LSB, (C(63) - C(0)) / 63, so bit k is exactly 2^k LSB and a broken
weighting in the circuit shows against the model. The settled amplitude
moves the frequency by -17.7 ppm against the .ac load, and static pushing
comes from .ac at two vreg values. The model bench (`model`) takes these
parameters from .ac of the extracted core at its corner, compares the model's
load with the .ac of all 64 codes, and runs the trim engine on the model over
the planted offsets.

## Supply phase noise

pn_supply is an estimate, because ngspice has no periodic noise analysis. It
multiplies the vreg noise at 100 kHz, from .noise of the supply chain, by
dphi/dV, the change of xo's phase against the motional current across a
100 mV step of the core's rail in one transient: S_phi = (dphi/dV x v_n)^2
and L = S_phi / 2.

## Results

All figures below come from one run of `.ci/run` in a clean clone of commit
b1ac728 with an empty HOME, which ran the unit tests, drew and extracted the
four cells and ran `signoff run` on every configuration in signoff/. All five
configurations ended `SIGNOFF PASS`. signoff/pending lists no unmet row. It
holds the parts that wait for layouts not drawn yet (the assembled macro) and
the amplitude regulator.

- bandgap, ldo, ref_filter and xo_core: zero DRC errors in the kit's deck
  (density and antenna rules not run), an LVS match, and the locked row of
  each on its extraction at every corner (bandgap_startup, ldo_phase_margin,
  ldo_noise, rneg). xo_core's planted fault, a bit 2 unit given to bit 1,
  was caught by LVS. The areas are in the Layout section.
- The macro's configuration: every row met at every corner, the three
  stretch rows (trim_residual, supply_phase_noise, trim_misses) included.
- The four planted faults of the macro were caught: Rc shorted in the LDO's
  schematic and layout (ldo_phase_margin), code bits 4 and 5 swapped in
  schematic and layout alike (model_agreement), the inverted search
  (trim_bench), and a bit 1 and a bit 2 site swapped (array_placement).
- The whole CI took 1681 s (28 minutes) on eight cores and ended with exit
  status 0. The macro's rows took 1084 s and its faults 464 s. The run on
  commit 69960a9, of the same circuit and benches, took 1594 s and gave the
  same figure for every row.

"extracted" marks the benches that simulate the drawn bandgap, filter, LDO
and core from their extractions (Magic, capacitance only, fingers merged),
with the clock buffer as a schematic. "schematic" marks the clock buffer's
own bench, "GDS" a figure read from the drawn layout, "model" the
real-number model with its parameters from the same corner's .ac of the
extracted core, and "logic" and "flow" the trim engine in Verilator or Icarus
and through the kit's stock OpenROAD flow. Rows marked "project" are the
project's own, from the plan's budgets and its reviews. array_dnl and
array_load_dnl take the worst of 20 fixed-seed mismatch samples at typical,
their corner rows run nominal devices, and vreg_mismatch runs 20 samples at
every corner. hv_stress and hv_junction run at vdd 3.63 V at every corner.
The idd_total figure is the current of the bandgap, filter, LDO, core and
clock buffer, at typical as the specification holds it.

| Row | Limit | tt | slow_cold | fast_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| main_typical (sustain_ratio) | at least 1 | 1.025 |  |  |  | extracted |
| main_corners (sustain_ratio) | at least 1 | 1.025 | 1.030 | 1.018 |  | extracted |
| rneg, worst of 64 codes | at least 150 | 241.8 | 213.6 | 268.6 | Ohm | extracted |
| idd_total | at most 1.5 at tt | 0.693 |  |  | mA | extracted |
| bandgap_startup | at most 20 | 14.11 | 14.41 | 13.71 | us | extracted |
| bandgap_vce | at most 1.5 | 0.733 | 0.818 | 0.622 | V | extracted |
| ldo_phase_margin, no load | at least 50 | 61.8 | 68.8 | 60.7 | deg | extracted |
| ldo_phase_margin, 1 mA | at least 50 | 110.6 | 115.0 | 103.7 | deg | extracted |
| ldo_settle | at most 200 | 76.6 | 120.7 | 44.6 | us | extracted |
| ldo_peak | at most 1.32 | 1.198 | 1.197 | 1.196 | V | extracted |
| ldo_noise | at most 30 | 16.9 | 13.6 | 22.7 | nV/rtHz | extracted |
| ldo_psrr | at least 30 | 70.6 | 64.8 | 72.1 | dB | extracted |
| array_dnl, worst of 20 samples | at most 0.5 | 0.359 |  |  | LSB | extracted |
| model_agreement, worst code and pin | at most 2 | 0.52 | 0.49 | 0.56 | % | model against extracted |
| trim_residual (stretch), worst planted offset | at most 1 | 0.50 | 0.50 | 0.50 | LSB | model |
| supply_phase_noise (stretch), estimate | at most -150 | -170.0 | -169.2 | -167.6 | dBc/Hz | extracted |
| trim_bench, failed checks | 0 | 0 |  |  |  | logic, around the model |
| trim_misses (stretch), offsets outside 1 LSB | 0 | 0 |  |  |  | logic, around the model |
| trim_reset, unknown outputs | 0 | 0 |  |  |  | logic, Icarus |
| trim_routed, routing and DRC violations | 0 | 0 |  |  |  | flow |
| trim_slack_slow | at least 0 | 0.382 |  |  | ns | flow, slow Liberty |
| trim_slack_fast | at least 0 | 0.089 |  |  | ns | flow, fast Liberty |
| trim_derate | at least 5 | 5 |  |  | % | flow |
| array_dnl_corners (project) | at most 0.5 | 0.348 | 0.311 | 0.414 | LSB | extracted |
| array_load_dnl, worst of 20 samples (project) | at most 0.5 | 0.248 |  |  | LSB | extracted |
| array_load_dnl_corners (project) | at most 0.5 | 0.234 | 0.212 | 0.270 | LSB | extracted |
| ground_return, worst switch (project) | at most 2 | 1.790 |  |  | Ohm | GDS, typical sheet and via values |
| array_placement, units off count or symmetry (project) | 0 | 0 |  |  |  | GDS |
| rneg_low_vreg, vreg at 1.164 V (project) | at least 150 | 239.6 | 211.2 | 266.9 | Ohm | extracted |
| rneg_hot, 105 C (project) | at least 150 | 227.1 | 190.6 | 268.6 | Ohm | extracted |
| vreg_level (project) | 1.164 to 1.236 | 1.198 | 1.197 | 1.196 | V | extracted |
| vreg_mismatch, 20 samples (project) | 1.164 to 1.236 | 1.188 to 1.211 | 1.189 to 1.208 | 1.184 to 1.211 | V | extracted |
| hv_stress, vdd 3.63 V (project) | at most 3.3 | 2.607 | 2.681 | 2.483 | V | extracted |
| hv_junction, vdd 3.63 V (project) | at most 12 | 3.630 | 3.630 | 3.630 | V | extracted |
| bandgap_startup_hot, 105 C (project) | at most 20 | 16.16 | 18.56 | 13.71 | us | extracted |
| bandgap_noise (project) | at most 60 | 52.3 | 45.8 | 56.1 | nV/rtHz | extracted |
| bandgap_psrr (project) | at least 30 | 43.8 | 42.9 | 44.6 | dB | extracted |
| buffer_duty_cycle, worst of three swings (project) | 45 to 55 | 48.5 | 49.4 | 48.1 | % | schematic |
| buffer_swing, worst of three swings (project) | at least 95 | 100.0 | 100.0 | 100.0 | % | schematic |

The trim engine, idle with clk_ref stopped and clk_xo running, draws
0.0711 mA more (trim_flow's power report at the typical Liberty, 0.42 uA of
it leakage), so the macro and the engine draw about 0.76 mA at typical
against the 1.5 mA of idd_total.

At typical, on the extraction, the load spans 12.041 to 19.993 pF on xi and
12.011 to 19.995 pF on xo (array_dnl at tt in the same run, each with its
1 pF pin and the core's own xi to xo capacitance). The least margins are the
bandgap's settling slow and hot (18.56 us against 20), its noise at fast_hot
(56.1 against 60 nV/rtHz), the array's step DNL at fast_hot (0.414 against
0.5 LSB) and the ground return (1.79 against 2 Ohm). At the crossings of the
specification's ranges (the crossings record) the least figures are
190.6 Ohm, 18.56 us and 0.414 LSB.

### Bench times

Each bench's longest run in the same run, from its run folder's first and
last file, with the macro's rows side by side on eight cores, and its
time-out. A bench without a time-out of its own runs under signoff's
default. signoff ran ground_return and array_placement, which have no
corners, once at each of the three corners.

| Bench | Runs | Longest run (s) | Time-out (min) |
|---|---|---|---|
| model | 3 | 693 | 30 |
| trim_bench | 1 | 608 | 20 |
| trim_flow | 1 | 562 | 30 |
| xo_run | 3 | 425 | 30 |
| ground_return | 3 | 117 | 10 |
| array_dnl | 23 | 98 | |
| core_ac | 6 | 92 | |
| core_ac_low | 3 | 91 | |
| pn_supply | 3 | 78 | 15 |
| trim_reset | 1 | 64 | 10 |
| ldo_ramp | 3 | 43 | |
| buffer_check | 9 | 21 | |
| bg_start | 6 | 19 | |
| ldo_noise | 3 | 7 | |
| ldo_loop | 6 | 6 | |
| ldo_psrr, vreg_op, hv_stress, array_placement, bg_noise | 3 to 60 | 4 or less | |

The trim cases of model and trim_bench run at a lower priority than the
transistor benches and the flow, so their runs lengthen while the machine is
full. xo_run integrates with the trapezoidal rule at steps up to 250 ps,
which holds the crystal's growth rate within 0.002%/us of gear at 25 ps but
reads its frequency about 290 ppm low (design notes, section Simulation
time). `make model-fit`, which needs that frequency, runs xo_run at 25 ps.

## Settled amplitude

An 8 us run gives the growth rate of the amplitude, not its settled value,
because the crystal's amplitude time constant is about 211 us. `make
amplitude` therefore kicks the crystal with 12 and 18 pC at each corner, reads
the growth of each run, and interpolates the charge of zero growth in ln Q.
Every figure below is interpolated there, at code 42, from `make amplitude
JOBS=3` on the circuit of commit bf41c00, with the four drawn blocks
extracted.

| Corner | Settled charge (pC) | Motional current (mA) | Drive level (uW) |
|---|---|---|---|
| tt | 15.76 | 4.008 | 241.0 |
| slow_cold | 16.60 | 4.203 | 265.0 |
| fast_hot | 14.48 | 3.692 | 204.5 |

No pin or off plate went more than 0.3 V beyond vss or vreg in that run; the
largest excursion was 0.267 V, at tt. The core before its layout repairs
(commit 8ecca6f, schematic supply chain) gave 14.46 to 16.59 pC and 204.1 to
264.6 uW. xi's bias comes through the 5 MOhm feedback resistor with a time
constant of about 90 us, so within the run it stays near its small-signal
level while the mean of xo settles at 0.60 V. xo_run kicks with 11.5 pC,
under 80% of the smallest settled charge (11.58 pC).

The swing is held by the rail, so the motional current grows with the load. At
code 63 the drive level is expected to be about 1.3 times that at code 42,
near 350 uW at slow_cold (an estimate, not run).

## Use

The project needs:

- the IHP SG13G2 kit under `PDK_ROOT`;
- ngspice 45 with the kit's OSDI models;
- KLayout with the kit's PCells (0.30.8 was used);
- Python 3 with NumPy and the klayout module, and matplotlib for `make plots` only;
- Verilator (trim bench and the model's trims) and Icarus Verilog (reset test
  and the model bench's probe);
- Yosys, OpenROAD and the OpenROAD flow scripts at `FLOW_HOME` (trim_flow);
- `signoff`, the sign-off command that judges every row of the
  specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending`, which lists every row not yet met and every part not
  yet built.

Two commands do all the set-up and the work:

```
make run        # the whole circuit at typical, about 3 minutes (CORNER=slow_cold or fast_hot for the others)
.ci/run         # installs what is missing, then the tests, the drawn cells and the whole sign-off (make test)
```

`make test` runs the unit tests, draws every cell and extracts them (`make
layout`, `make extract`) and runs `signoff run` on every configuration in
signoff/. One bench at one corner runs with
`make bench BENCH=ldo_loop CORNER=fast_hot`. The other targets:

```
make trim       # trim_bench around the model at its default parameters, into build/trim
make trim-reset # the reset test in Icarus, into build/trim_reset
make flow       # the trim engine through the OpenROAD flow, with KLayout's DRC, into build/flow
make amplitude  # two kicks a corner that bracket the settled amplitude (outside CI)
make model-fit  # the model's amplitude terms from xo_run at tt (outside CI)
make crossings  # each block's shortest bench at the nine crossing corners (outside CI)
make layout-png # doc/layout.png from every drawn cell
make plots RUN=build/signoff/luaxo  # the datasheet's curves from a finished sign-off run
```

## Documents

- doc/datasheet.md is the engineering datasheet, with the production trim
  procedure.
- doc/design_review.rst keeps the findings of the plan's reviews and the run
  that covers each.
- doc/design_notes.rst keeps each design failure met so far, with its cause
  and fix.
- doc/crossings.rst keeps the runs at the crossings of the specification's
  ranges.

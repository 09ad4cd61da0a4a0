# Luaxo 40 MHz crystal oscillator

Luaxo is a 40 MHz Pierce crystal-oscillator hard macro on IHP SG13G2 for the reference clock of a SerDes PLL. The crystal loop runs from a 1.2 V rail that a bandgap, a 10 kHz RC filter and a unity-feedback LDO derive from the 3.3 V supply, so the supply noise that reaches the loop is that of the filtered reference and the LDO's error amplifier. Two 6-bit binary-weighted load arrays of 12 to 20 pF a side pull the crystal by about 90 ppm, and a trim engine on the digital supply searches the load code against a tester reference and programs it into fuses.

Figures in this datasheet come from the run named beside each table. "Extracted" means the drawn bandgap, filter, LDO and core from their extractions (capacitance only) with the clock buffer as a schematic, "schematic" the clock buffer's own bench, and "model" the real-number SystemVerilog model.

## Block diagram

```
 vdd 2.97-3.63 V                                          vddd 1.08-1.32 V
   |                                                         |
 bandgap --vref--> ref_filter --vfilt--> ldo --vreg--+   clock_buffer --> clk_out
   |ibias_ldo ---------------------------^           |       ^ (ac coupled)
   |ibias_core --------------------------------> xo_core ----+
                                              xi o--|crystal|--o xo
                                                                     |
 clk_ref, trim_start, target_count --> trim_engine (vddd) <-- clk_out
                                        | code[5:0], fuse_data, fuse_prog
```

## Ports

The oscillator macro:

| Port | Direction | Domain | Use |
|---|---|---|---|
| vdd | supply | 2.97 to 3.63 V | bandgap, filter and LDO |
| vddd | supply | 1.08 to 1.32 V | clock buffer, code and enable inputs, trim engine |
| vss | ground | | common ground and substrate |
| xi, xo | analog | vreg | crystal pins |
| en | input | vddd | 1 runs the amplifier and the buffer |
| code[5:0] | input | vddd | load code, 0 is 12 pF and 63 is 20 pF a side |
| clk_out | output | vddd | 40 MHz square wave |

The trim engine (rtl/trim_engine.sv), a separate block on vddd:

| Port | Direction | Width | Use |
|---|---|---|---|
| clk_ref | input | 1 | tester reference, 10 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| trim_start | input | 1 | starts a trim, ignored while trim_busy |
| target_count | input | 23 | wanted clk_xo count over 2^20 clk_ref cycles |
| clk_xo | input | 1 | clk_out of the macro |
| fuse_code | input | 6 | code read from the fuses |
| code | output | 6 | to the macro's code[5:0]: the searched code from trim_start until rst_n, fuse_code otherwise |
| fuse_data | output | 6 | code to program |
| fuse_prog | output | 1 | program pulse |
| trim_busy | output | 1 | trim running |
| trim_done | output | 1 | trim ended, held until rst_n |
| trim_range | output | 1 | search ended at code 0 or 63 with the target beyond it |
| trim_fail | output | 1 | no fuse pulse was given |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 2.97 | 3.3 | 3.63 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| clk_out load | | 100 | | fF, plus one standard-cell input |
| clk_ref (trim only) | | 10 | | MHz |

The corners of every run are tt (3.3 V, 27 C, vddd 1.2 V), slow_cold (ss, 2.97 V, -40 C, wcs passives and HBT, vddd 1.08 V) and fast_hot (ff, 3.63 V, 105 C, bcs passives and HBT, vddd 1.32 V).

## Electrical characteristics

Every figure below is from `.ci/run` in a clean clone of commit b1ac728 (`signoff run` on signoff/luaxo.toml, which ended `SIGNOFF PASS`), at tt, slow_cold and fast_hot. "Extracted" is the four drawn blocks from their extractions with the clock buffer as a schematic, "schematic" the clock buffer's own bench, and "model" the real-number model with its parameters from the same corner's .ac of the extracted core.

| Parameter | Limit | tt | slow_cold | fast_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| Negative resistance, worst code | at least 150 | 241.8 | 213.6 | 268.6 | Ohm | extracted |
| Negative resistance at 105 C, worst code | at least 150 | 227.1 | 190.6 | 268.6 | Ohm | extracted |
| Sustain ratio, whole circuit, code 42 | at least 1 | 1.025 | 1.030 | 1.018 | | extracted |
| Supply current, trim engine not included | at most 1.5 at tt | 0.693 | | | mA | extracted |
| Trim engine idle current, clk_ref stopped, clk_xo running | | 0.0711 | | | mA | Liberty power report (typ_1p20V_25C) |
| vreg after a 1 us supply ramp | 1.164 to 1.236 | 1.198 | 1.197 | 1.196 | V | extracted |
| vreg, 20 mismatch samples | 1.164 to 1.236 | 1.188 to 1.211 | 1.189 to 1.208 | 1.184 to 1.211 | V | extracted |
| LDO phase margin, no load / 1 mA | at least 50 | 61.8 / 110.6 | 68.8 / 115.0 | 60.7 / 103.7 | deg | extracted |
| LDO settling after the ramp | at most 200 | 76.6 | 120.7 | 44.6 | us | extracted |
| vreg noise at 100 kHz | at most 30 | 16.9 | 13.6 | 22.7 | nV/rtHz | extracted |
| Supply rejection at 100 kHz | at least 30 | 70.6 | 64.8 | 72.1 | dB | extracted |
| Bandgap settling | at most 20 | 14.1 | 14.4 | 13.7 | us | extracted |
| Bandgap settling at 105 C | at most 20 | 16.2 | 18.6 | 13.7 | us | extracted |
| Largest hv terminal voltage, vdd 3.63 V | at most 3.3 | 2.61 | 2.68 | 2.48 | V | extracted |
| Load step DNL, worst of 20 samples at tt | at most 0.5 | 0.359 | | | LSB | extracted |
| Load step DNL, nominal | at most 0.5 | 0.348 | 0.311 | 0.414 | LSB | extracted |
| Crystal load step DNL (pins in series with their mutual capacitance), worst of 20 samples at tt | at most 0.5 | 0.248 | | | LSB | extracted |
| Crystal load step DNL, nominal | at most 0.5 | 0.234 | 0.212 | 0.270 | LSB | extracted |
| Switch ground return, worst switch | at most 2 | 1.79 | | | Ohm | drawn GDS, typical sheet and via values |
| Model load against .ac, worst code and pin | at most 2 | 0.52 | 0.49 | 0.56 | % | model against extracted |
| Residual trim error, worst planted offset | at most 1 (stretch) | 0.50 | 0.50 | 0.50 | LSB | model |
| Supply phase noise at 100 kHz (estimate) | at most -150 (stretch) | -170.0 | -169.2 | -167.6 | dBc/Hz | extracted |
| clk_out duty cycle, worst of three swings | 45 to 55 | 48.5 | 49.4 | 48.1 | % | schematic |

At fast_hot the operating point that ngspice recomputes for each code's .ac needs a 1 TOhm shunt from every node to ground (.option rshunt in the .ac bench), which moves rneg by 0.003 Ohm; without it some codes failed to converge (.ci/run on commit 5eda1de).

The trim engine through the kit's stock OpenROAD flow (trim_flow, same run) routed with no violation (density and coverage rules, which only the chip's fill can meet, are printed apart), with a worst slack of 0.382 ns at the slow corner and 0.089 ns at the fast corner under a 5% derate. Its bench around the model planted 24 crystal offsets and eight special cases, with no failure and no miss, and the reset test in Icarus found no unknown output.

## Crystal requirements

The core was designed and signed off with the motional values below. The crystal must be ordered by its frequency at a load capacitance, because a Pierce oscillator runs above the crystal's series frequency at every load. A crystal with other values can be used if its motional resistance leaves the margin of five that the specification asks for at the worst code and corner.

| Parameter | Value |
|---|---|
| Load frequency | 40 MHz at a load capacitance of 8.45 pF, fundamental. Codes 0 to 63 run the crystal from +53.4 to -36.9 ppm of this frequency at tt, from +39.9 to -49.7 ppm at slow_cold and from +67.7 to -22.5 ppm at fast_hot |
| Motional capacitance Cm | 5 fF (pulling range about 90 ppm from code 0 to 63) |
| Shunt capacitance C0 | 2 pF, with 0.2 pF of package across the pins and 1 pF from each pin to vss |
| ESR | at most 38 Ohm, one fifth of the least rneg at any code and corner (190.6 Ohm, slow_cold at 105 C, .ci/run on commit b1ac728) |
| Drive level rating | at least 300 uW |

The load capacitance is that of code 31.5, halfway between codes 0 and 63: 15.50 pF from each pin to vss (with its 1 pF of package) in series, and 0.71 pF across the pins (0.2 pF of package and 0.51 pF of the core). It follows from the model bench's C(0), mean LSB and xi to xo capacitance at tt, and the ranges from the same run's frequency against code at each corner (.ci/run on commit 40dadff, model and extracted .ac, which are equal at codes 0 and 63 because the model's load is taken there). The ranges are at the .ac load. The model's settled amplitude lowers every code by a further 17.7 ppm (its amplitude term, from `make model-fit` on the core of commit a75a335).

A crystal ordered by its series frequency fails the trim. With a series frequency of 40.000 MHz, as in the benches, the oscillator runs 189 to 307 ppm above 40 MHz at the .ac load over every code and corner, and still over 170 ppm above it at the settled amplitude, so the search ends at code 63 with trim_range and trim_fail, no fuse is programmed, and the part is rejected.

The core's swing is limited by the 1.2 V rail, not by its bias, so the drive level follows the load. `make amplitude` on the circuit of commit bf41c00 (extracted) gave 204.5 to 265.0 uW at code 42 at the settled amplitude (3.69 to 4.20 mA of motional current in 30 Ohm). At code 63 the drive level is expected to be about 1.3 times as high, near 350 uW at slow_cold (an estimate, not run). A crystal rated below that should be run at a low code or wait for a drive-regulating mode, which is not built.

## Start-up

Start-up is an estimate from the small-signal rneg and the model's settled amplitude. The motional charge grows from its thermal level, sqrt(k T Cm) or about 4.5e-18 C, with the time constant 2 Lm / (rneg - Rm), until it reaches the settled charge of about 15 pC. That is ln(15 pC / 4.5e-18 C), about 15 time constants.

| Corner | rneg at the worst code (Ohm) | Growth time constant (us) | Start-up (ms) |
|---|---|---|---|
| tt | 241.8 | 29.9 | 0.45 |
| slow_cold | 213.6 | 34.5 | 0.52 |
| fast_hot | 268.6 | 26.5 | 0.40 |

The last part of the growth is slower, because the rail limits the gain, and the amplitude then settles with the crystal's own time constant of 211 us. The production trim waits 2^14 reference cycles (1.6 ms) after every code change for this reason. Fast-start energy injection is later work.

## Production trim

The trim engine counts clk_out over a gate of 2^20 cycles of a 10 MHz tester reference, so one count is 0.24 ppm. It searches the 6-bit code MSB first, keeping each bit while the count is above target (more load lowers the frequency), then counts at the final code and the next and keeps the nearer one. It waits 2^14 reference cycles after every code change. A trim takes 8,523,845 reference cycles (0.852 s). The engine programs the fuses only when the chosen code's count lies within one step of target_count, the step being the difference of the last two counts. It pulses fuse_prog for 2^12 cycles (410 us), with fuse_data held 16 cycles before and after, so an array that blows its six bits one after another has up to 64 us a bit.

1. Compute target_count = round(f_wanted x 2^20 / f_ref). For 40.000000 MHz against a 10.000000 MHz reference this is 4,194,304.
2. Power the macro with en high and the crystal fitted, release rst_n, and let the crystal run for at least 5 ms.
3. Hold target_count and raise trim_start for at least two clk_ref cycles. trim_busy rises and code[5:0] follows the search.
4. Wait for trim_done. A normal trim ends after 0.852 s, and no trim takes more than 8 x (2^14 + 2^20 + 2^21) cycles (2.53 s), because every wait on clk_xo times out after 2^21 cycles.
5. Read trim_fail and trim_range. trim_fail with trim_range means the crystal lies more than about half a step beyond code 0 or 63 (or target_count is wrong); each count is resolved to one count (0.24 ppm), so a crystal near that boundary can end either way, and trim_fail alone means a stopped crystal or a count more than one step from target. In both cases the fuses are untouched, and the part is rejected.
6. With trim_fail low, the searched code is still on code[5:0], and the frequency can be measured there.
7. Assert rst_n low only after trim_busy has fallen, never while it is high. After the reset, code[5:0] comes from fuse_code.
8. Measure the frequency again over the same gate and accept the part only when it lies within one step (1 LSB) of the wanted frequency. This step rejects a part whose fuses were programmed partly, for example by a reset inside the fuse_prog pulse.

## Supply phase noise

The figure is an estimate. ngspice has no periodic noise analysis, so the vreg noise at 100 kHz from .noise of the whole chain is multiplied by dphi/dV, the change of xo's phase against the crystal's motional current across a 100 mV step of the core's rail in one transient. The offset is far above the crystal's half bandwidth of 755 Hz, so the loop passes the rail's phase modulation straight to the output. S_phi = (dphi/dV x v_n)^2 and L = S_phi / 2. dphi/dV was 0.26 to 0.36 rad/V (pn_supply, same run), which gives -170.0 to -167.6 dBc/Hz.

## Curves

Made by doc/plots.py from the run folders of the same run (`make plots`).

![Frequency against code, model and extracted .ac](curve_frequency.png)

![Negative resistance against code](curve_rneg.png)

![LDO loop gain and phase](curve_ldo_loop.png)

![vreg noise spectrum](curve_vreg_noise.png)

![Drawn cells: xo_core, ref_filter, bandgap and ldo](layout.png)

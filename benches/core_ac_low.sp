Luaxo core negative resistance at 40 MHz over the load codes, at the lowest permitted vreg

* The bandgap may be 3% low, which puts vreg at 1.164 V. This bench feeds the LDO's
* reference from a bench source at 1.164 V in place of the filtered bandgap, so that
* vreg sits at that level less the LDO's own error. The bandgap still supplies the
* bias currents of the LDO and the core, as it does in the macro.
*
* The level is the lower of 1.164 V and the mismatch spread's mean less three sigma at
* slow_cold. `signoff sim signoff/luaxo.toml vreg_op --corner slow_cold --samples 20`
* on commit 08bb8c4 gave a mean of 1.2003 V and a sigma of 5.0 mV over the 20 samples,
* which is 1.185 V, so 1.164 V is kept.

* SUPPLIES
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* MACRO, BLOCK BY BLOCK, WITH THE REFERENCE FROM THE BENCH
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
vreference vlow 0 1.164
xldo vdd 0 vlow vreg vreg ibias_ldo ldo
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd 0 clock_buffer
cload clk_out 0 100f

* BIAS LINES
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f

.control
op
let vd = v(vddd)
set vdigital = "$&vd"
let vreg = v(vreg)
echo "vreg_v = $&vreg"
.endc

.include benches/rneg_sweep.inc
.end

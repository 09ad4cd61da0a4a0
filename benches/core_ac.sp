Luaxo core negative resistance at 40 MHz over the load codes

* The other blocks come from their files, because a configuration that supplies the
* core alone still needs them.
.include spice/bandgap.spice
.include spice/ref_filter.spice
.include spice/ldo.spice
.include spice/clock_buffer.spice
.include spice/luaxo.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* MACRO
xluaxo vdd vddd 0 xi xo en code0 code1 code2 code3 code4 code5 clk_out luaxo
cload clk_out 0 100f

.control
op
let vd = v(vddd)
set vdigital = "$&vd"
let vreg = v(xluaxo.vreg)
echo "vreg_v = $&vreg"
.endc

.include benches/rneg_sweep.inc
.end

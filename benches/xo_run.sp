Luaxo whole circuit oscillating from its operating point
.include spice/luaxo.spice
.include benches/crystal.spice

.param code=42                   ; bits 1, 3 and 5 on, so on and off plates both swing
* The kick is 80% of the smallest settled charge, 14.45 pC at fast_hot in make amplitude
* on commit 3fb05bc (schematic) and 14.43 pC on commit 7694233 (core extracted), so every
* corner starts just below its settled amplitude and grows.
.param kick=11.5p
.param max_step=250p
.csparam max_step={max_step}
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* SUPPLIES
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5

* CONTROLS
ven en_source 0 {vddd}
ren en_source en 1k
vcode0 code0_source 0 {vddd*bit0}
rcode0 code0_source code0 1k
vcode1 code1_source 0 {vddd*bit1}
rcode1 code1_source code1 1k
vcode2 code2_source 0 {vddd*bit2}
rcode2 code2_source code2 1k
vcode3 code3_source 0 {vddd*bit3}
rcode3 code3_source code3 1k
vcode4 code4_source 0 {vddd*bit4}
rcode4 code4_source code4 1k
vcode5 code5_source 0 {vddd*bit5}
rcode5 code5_source code5 1k

* CRYSTAL, MACRO AND LOAD
xcrystal xi xo 0 crystal kick={kick}
xluaxo vdd vddd 0 xi xo en code0 code1 code2 code3 code4 code5 clk_out luaxo
cload clk_out 0 100f
* input stage of one sg13g2_buf_1 from the kit's standard cells
xload_p load_mid clk_out vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xload_n load_mid clk_out 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

.control
set wr_singlescale
set wr_vecnames
save i(v.xcrystal.vmotional) clk_out vddd xi xo xluaxo.vreg i(vvdd) i(vvddd)
+ xluaxo.xcore.xarray_in_plate0 xluaxo.xcore.xarray_in_plate2 xluaxo.xcore.xarray_in_plate4
+ xluaxo.xcore.xarray_out_plate0 xluaxo.xcore.xarray_out_plate2 xluaxo.xcore.xarray_out_plate4
* Gear damps the crystal numerically once the step grows past about 1/1000 of a period,
* which cost 1.1%/us of growth at steps up to 250 ps. The trapezoidal rule does not
* damp it, and its growth agrees with gear at 25 ps within 0.002%/us at 1/5 of the time.
* Its period error grows with the square of the step, so at 250 ps frequency_mhz reads
* about 290 ppm low. make model-fit, which needs the frequency, runs at 25 ps.
option method=trap
tran $&max_step 8u
let motional = i(v.xcrystal.vmotional)
let vddd_rail = v(vddd)
let vreg_rail = v(xluaxo.vreg)
let idd_vdd = -i(vvdd)
let idd_vddd = -i(vvddd)
* off plates at code 42, by the extraction's net names
let plate_in0 = v(xluaxo.xcore.xarray_in_plate0)
let plate_in2 = v(xluaxo.xcore.xarray_in_plate2)
let plate_in4 = v(xluaxo.xcore.xarray_in_plate4)
let plate_out0 = v(xluaxo.xcore.xarray_out_plate0)
let plate_out2 = v(xluaxo.xcore.xarray_out_plate2)
let plate_out4 = v(xluaxo.xcore.xarray_out_plate4)
wrdata xo_run.txt motional clk_out vddd_rail vreg_rail xi xo idd_vdd idd_vddd
+ plate_in0 plate_in2 plate_in4 plate_out0 plate_out2 plate_out4
.endc
.end

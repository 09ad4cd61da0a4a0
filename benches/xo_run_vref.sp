Luaxo oscillating from its operating point, LDO reference from the bench
* The other blocks come from their files, because a configuration that supplies the
* core alone still needs them.
.include spice/bandgap.spice
.include spice/ref_filter.spice
.include spice/ldo.spice
.include spice/clock_buffer.spice
.include benches/crystal.spice

.param code=42
* The swing is held by the rail, so the kick scales with the reference from the settled
* 15.7 pC at tt and 1.2 V (make amplitude on commit 7694233).
.param reference=1.2
.param kick={15.7p*reference/1.2}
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
* The bandgap still supplies the bias currents of the LDO and the core. Each bias line
* stands ahead of its block, as in the macro, to keep the sparse fill-in low.
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
vreference vbench 0 {reference}
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xldo vdd 0 vbench vreg vreg ibias_ldo ldo
xwire_bias_core ibias_core 0 cparasitic c=40f
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd 0 clock_buffer
cload clk_out 0 100f
* input stage of one sg13g2_buf_1 from the kit's standard cells
xload_p load_mid clk_out vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xload_n load_mid clk_out 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

.control
set wr_singlescale
set wr_vecnames
save i(v.xcrystal.vmotional) clk_out vddd xi xo vreg i(vvdd) i(vvddd)
+ xcore.xarray_in_plate0 xcore.xarray_in_plate2 xcore.xarray_in_plate4
+ xcore.xarray_out_plate0 xcore.xarray_out_plate2 xcore.xarray_out_plate4
tran 25p 8u
let motional = i(v.xcrystal.vmotional)
let vddd_rail = v(vddd)
let vreg_rail = v(vreg)
let idd_vdd = -i(vvdd)
let idd_vddd = -i(vvddd)
* off plates at code 42, by the extraction's net names
let plate_in0 = v(xcore.xarray_in_plate0)
let plate_in2 = v(xcore.xarray_in_plate2)
let plate_in4 = v(xcore.xarray_in_plate4)
let plate_out0 = v(xcore.xarray_out_plate0)
let plate_out2 = v(xcore.xarray_out_plate2)
let plate_out4 = v(xcore.xarray_out_plate4)
wrdata xo_run.txt motional clk_out vddd_rail vreg_rail xi xo idd_vdd idd_vddd
+ plate_in0 plate_in2 plate_in4 plate_out0 plate_out2 plate_out4
.endc
.end

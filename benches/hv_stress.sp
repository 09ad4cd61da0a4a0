hv_stress: terminal voltages of every hv device at the operating point, chain from the bandgap, core enabled

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* SUPPLY CHAIN
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xldo vdd 0 vfilt vreg vreg ibias_ldo ldo

* ENABLED CORE WITHOUT CRYSTAL
* The bandgap's core output works into the core's own lv bias diode.
ren vddd en 1k
vcode code_drive 0 0
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
xwire_bias_core ibias_core 0 cparasitic c=40f
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core

.control
set num_threads=1
* A failed operating point must void the run, not fall back to a transient one.
optran 1 1 1 0 10u 0
op
* The expanded deck names every device with its four nodes, on either netlist.
listing expand > expanded.txt
set filetype=ascii
write hv_stress.raw
let vreg_v = v(vreg)
print vreg_v
.endc
.end

vreg_op: regulated core rail at its operating point, chain from the bandgap, core enabled

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* SUPPLY CHAIN
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
xldo vdd 0 vfilt vreg vreg ibias_ldo ldo

* ENABLED CORE WITHOUT CRYSTAL
ren vddd en 1k
vcode code_drive 0 0
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core

* BIAS LINES
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f

.control
set num_threads=1
* A failed operating point must void the run. ngspice would otherwise fall back to a
* transient operating point and report the state at its end.
optran 1 1 1 0 10u 0
op
let vreg_v = v(vreg)
let vref_v = v(vref)
let ldo_offset_mv = 1e3*(v(vreg) - v(vfilt))
let idd_ua = -1e6*i(vsupply)
print vreg_v vref_v ldo_offset_mv idd_ua
.endc
.end

LDO output after a 1 us supply ramp, chain from the bandgap, core enabled

* SUPPLIES
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* SUPPLY CHAIN
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
xldo vdd 0 vfilt vreg vreg ibias_ldo ldo

* ENABLED CORE WITHOUT CRYSTAL
* With no crystal the amplifier sits at its bias point, so its DC current is the load.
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
save vreg
tran 50n 400u
meas tran highest_v max v(vreg)
meas tran final_v find v(vreg) at=400u
let error_v = abs(v(vreg) - final_v) - 0.01*final_v
meas tran settle_s when error_v=0 cross=LAST
let settle_us = settle_s*1e6
let peak_v = highest_v
print settle_us peak_v
.endc
.end

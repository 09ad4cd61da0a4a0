LDO loop gain and phase margin at one load current

.include benches/crystal.spice
.include spice/bandgap.spice
.include spice/ref_filter.spice
.include spice/xo_core.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* REFERENCE CHAIN
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter

* REGULATOR WITH ITS LOOP BROKEN
* vfb is a MOS gate, so the voltage injection alone gives the loop gain.
xldo vdd 0 vfilt vfb vreg ibias_ldo ldo
vprobe vfb vreg dc 0 ac 1

* LOAD
iload vreg 0 {iload}

* DISABLED CORE
ven en_drive 0 0
ren en_drive en 1k
vcode code_drive 0 0
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
rcode3 code_drive code3 1k
rcode4 code_drive code4 1k
rcode5 code_drive code5 1k
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xcrystal xi xo 0 crystal

* BIAS LINES
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f

.control
op
ac dec 50 1 1g
let loop_gain = -v(vreg)/v(vfb)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_gain_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_gain_hz
meas ac dc_loop_gain_db find gain_db at=1
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg

* CURVE FOR THE DATASHEET
wrdata loop_gain.txt gain_db phase_deg
.endc
.end

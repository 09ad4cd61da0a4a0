LDO output noise at 100 kHz, chain from the bandgap, core enabled

* The other blocks come from their files, because a configuration that supplies the
* filter alone still needs them.
.include spice/bandgap.spice
.include spice/ref_filter.spice
.include spice/ldo.spice
.include spice/xo_core.spice

* SUPPLIES
vsupply vdd_source 0 dc {vdd} ac 1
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
op

* REGULATOR OUTPUT
noise v(vreg) vsupply lin 1 100k 100k
setplot noise1
let total = onoise_spectrum
let vn_100k_nv = 1e9*total
print vn_100k_nv

* REFERENCE CHAIN AT VFILT
* The closed loop passes vfilt to vreg with a gain near 1 at 100 kHz.
noise v(vfilt) vsupply lin 1 100k 100k
let chain = onoise_spectrum^2

* SHARES
* The LDO's own share is the total less the reference chain, not a sum over named
* devices, because the LDO's extraction renumbers its devices and a missing vector is
* an ngspice error. On the schematic the error amplifier made nearly all of it, with
* 0.1 to 0.2% left for the pass device, the bleeder and the core.
let total = noise1.total
let own = total^2 - chain
let reference_chain_nv = 1e9*sqrt(chain)
let reference_chain_pct = 100*chain/total^2
let ldo_own_nv = 1e9*sqrt(own)
let ldo_own_pct = 100*own/total^2
print reference_chain_nv reference_chain_pct ldo_own_nv ldo_own_pct

* SPECTRUM FOR THE DATASHEET
noise v(vreg) vsupply dec 10 10 10meg
setplot previous
wrdata vreg_noise.txt onoise_spectrum
.endc
.end

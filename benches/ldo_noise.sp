LDO output noise at 100 kHz, chain from the bandgap, core enabled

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
noise v(vreg) vsupply lin 1 100k 100k 1
setplot noise1
let total = onoise_spectrum
let pair = onoise_n.xldo.xinput_fb.nsg13_hv_pmos^2 + onoise_n.xldo.xinput_ref.nsg13_hv_pmos^2
let sinks = onoise_n.xldo.xsink_fb.nsg13_hv_nmos^2 + onoise_n.xldo.xsink_ref.nsg13_hv_nmos^2
let loads = onoise_n.xldo.xload_fb.nsg13_hv_pmos^2 + onoise_n.xldo.xload_ref.nsg13_hv_pmos^2
let vn_100k_nv = 1e9*total
print vn_100k_nv

* REFERENCE CHAIN AT VFILT
* The closed loop passes vfilt to vreg with a gain near 1 at 100 kHz.
noise v(vfilt) vsupply lin 1 100k 100k
let chain = onoise_spectrum^2

* LARGEST CONTRIBUTORS
let total = noise1.total
let rest = total^2 - chain - noise1.pair - noise1.sinks - noise1.loads
let reference_chain_nv = 1e9*sqrt(chain)
let reference_chain_pct = 100*chain/total^2
let input_pair_nv = 1e9*sqrt(noise1.pair)
let input_pair_pct = 100*noise1.pair/total^2
let folding_sinks_nv = 1e9*sqrt(noise1.sinks)
let folding_sinks_pct = 100*noise1.sinks/total^2
let mirror_loads_nv = 1e9*sqrt(noise1.loads)
let mirror_loads_pct = 100*noise1.loads/total^2
let rest_pct = 100*rest/total^2
print reference_chain_nv reference_chain_pct input_pair_nv input_pair_pct folding_sinks_nv folding_sinks_pct mirror_loads_nv mirror_loads_pct rest_pct

* SPECTRUM FOR THE DATASHEET
noise v(vreg) vsupply dec 10 10 10meg
setplot previous
wrdata vreg_noise.txt onoise_spectrum
.endc
.end

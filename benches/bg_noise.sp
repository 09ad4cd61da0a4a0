bg_noise: bandgap output noise and supply rejection at 100 kHz

* SUPPLY AND LOADS
vsupply vdd 0 {vdd} ac 1
xbg vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
xldo ibias_ldo ibias_ldo 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the LDO's bias diode
xcore ibias_core ibias_core 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the core's bias diode

* BIAS LINES
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f

.control
set num_threads=1
op

* NOISE
noise v(vref) vsupply lin 3 99k 101k
setplot noise1
let vn = onoise_spectrum[1]
set vn = "$&vn"
noise v(vfilt) vsupply lin 3 99k 101k
setplot noise3
let vfilt = onoise_spectrum[1]
set vfilt = "$&vfilt"

* SUPPLY REJECTION
ac lin 3 99k 101k
let psrr = -db(v(vref)[1])
let gain = mag(v(vfilt)[1]/v(vref)[1])

* The filter's own noise is what remains at vfilt once the filtered bandgap
* noise is taken out. It is the thermal noise of the rhigh segments.
let own = sqrt($vfilt^2 - ($vn*gain)^2)*1e9
let vn = $vn*1e9
let vfilt = $vfilt*1e9

echo "vn_100k_nv = $&vn"
echo "psrr_100k_db = $&psrr"
echo "vfilt_noise_100k_nv = $&vfilt"
echo "filter_noise_100k_nv = $&own"
.endc
.end

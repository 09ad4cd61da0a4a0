bg_start: bandgap start-up, settling and collector-emitter voltage

.param tramp=1u hold=0

* SUPPLY
vramp rampsrc 0 pwl(0 0 {tramp} {vdd})
rramp rampsrc vdd 1
vmeter vdd vddbg 0

* BANDGAP AND FILTER
xbg vddbg 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
xwire vfilt 0 cparasitic c=50f

* BIAS LINES
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f

* BIAS LOADS
vldo ibias_ldo ldo_diode 0
xldo ldo_diode ldo_diode 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the LDO's bias diode
vcore ibias_core core_diode 0
xcore core_diode core_diode 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the core's bias diode

* ZERO-STATE HOLD
* With hold=1 the mirror gate is tied to vdd and the NMOS gate to vss until
* 10 us, which is the zero-current state. The start-up branch is left free, so
* after the release only it can start the loop. The switches are open otherwise.
vhold holdctl 0 pwl(0 {hold} 10u {hold} 10.01u 0)
shold1 xbg.pgate vddbg holdctl 0 holdswitch
shold2 xbg.ngate 0 holdctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save vref vmeter#branch vldo#branch vcore#branch xbg.nc1 xbg.nc2 xbg.nc3 xbg.nc4

* FAST RAMP
tran 20n 100u 0 50n
let last = length(time) - 1
let run = time[last]*1e6
let final = v(vref)[last]
let outside = abs(v(vref) - final) gt 0.01*final
let settle = vecmax(outside*time)*1e6
* Every npn13G2 has its emitter on vss: xq1_0 and xq1_1 on nc1, xq2_0 to xq2_39
* on nc2, xq3_0 and xq3_1 on nc3, xq4_0 and xq4_1 on nc4.
let vce = vecmax(v(xbg.nc1))
let vce = vecmax(v(xbg.nc2)) gt vce ? vecmax(v(xbg.nc2)) : vce
let vce = vecmax(v(xbg.nc3)) gt vce ? vecmax(v(xbg.nc3)) : vce
let vce = vecmax(v(xbg.nc4)) gt vce ? vecmax(v(xbg.nc4)) : vce
* supply current, with both bias outputs
let idd = i(vmeter)[last]*1e6
let ildo = i(vldo)[last]*1e6
let icore = i(vcore)[last]*1e6
* below 1 V the fast ramp has not started
let miss_fast = final lt 1
set run = "$&run"
set final = "$&final"
set settle = "$&settle"
set vce = "$&vce"
set idd = "$&idd"
set ildo = "$&ildo"
set icore = "$&icore"
set miss_fast = "$&miss_fast"

* SLOW RAMP
* The loop snaps on from nanoamperes at vdd near 0.77 V. There ngspice stopped with a
* time step too small at fs_cold and slow_cold, with gear and with the trapezoidal rule
* alike, while the branch currents were judged against the default abstol of 1 pA. At
* 100 pA it runs through, and the node voltages keep their 1 uV tolerance.
alterparam tramp=10m
reset
option abstol=1e-10
tran 1u 10.1m 0 5u
option abstol=1e-12
let last = length(time) - 1
let outside = abs(v(vref) - $final) gt 0.01*$final
* zero when vref is inside the band before the ramp ends
let settle_slow = vecmax(outside*time)*1e6 - 10000
let settle_slow = settle_slow lt 0 ? 0 : settle_slow
let miss_slow = abs(v(vref)[last] - $final) gt 0.01*$final
let vce = vecmax(v(xbg.nc1)) gt $vce ? vecmax(v(xbg.nc1)) : $vce
let vce = vecmax(v(xbg.nc2)) gt vce ? vecmax(v(xbg.nc2)) : vce
let vce = vecmax(v(xbg.nc3)) gt vce ? vecmax(v(xbg.nc3)) : vce
let vce = vecmax(v(xbg.nc4)) gt vce ? vecmax(v(xbg.nc4)) : vce
set settle_slow = "$&settle_slow"
set miss_slow = "$&miss_slow"
set vce = "$&vce"

* ZERO STATE
alterparam tramp=1u
alterparam hold=1
reset
tran 20n 110u 0 50n
let last = length(time) - 1
let outside = abs(v(vref) - $final) gt 0.01*$final
let settle_zero = vecmax(outside*time)*1e6 - 10
let miss_zero = abs(v(vref)[last] - $final) gt 0.01*$final
let vce = vecmax(v(xbg.nc1)) gt $vce ? vecmax(v(xbg.nc1)) : $vce
let vce = vecmax(v(xbg.nc2)) gt vce ? vecmax(v(xbg.nc2)) : vce
let vce = vecmax(v(xbg.nc3)) gt vce ? vecmax(v(xbg.nc3)) : vce
let vce = vecmax(v(xbg.nc4)) gt vce ? vecmax(v(xbg.nc4)) : vce

* A start that misses the normal reference fails the fast-ramp figure too.
let settle = ($miss_fast + $miss_slow + miss_zero) gt 0 ? $run : $settle

echo "settle_us = $&settle"
echo "settle_slow_ramp_us = $settle_slow"
echo "settle_zero_state_us = $&settle_zero"
echo "vce_max_v = $&vce"
echo "vref_v = $final"
echo "idd_ua = $idd"
echo "ibias_ldo_ua = $ildo"
echo "ibias_core_ua = $icore"
.endc
.end

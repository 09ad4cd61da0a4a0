* The rail steps by 100 mV across 1.2 V, so dphi/dV is the slope at the working point.
* The step waits 2 us, because at fast_hot xo's mean still settles after the kick, and
* at 1 us the phase drifted by 1.2 mrad in 100 ns against a step of about 26 mrad.
.param code=42
.param kick=15p                  ; near the settled charge of 14.4 to 16.6 pC at code 42
.param rail_low=1.15 rail_high=1.25 step_start=2u step_edge=10n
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
vrail rail_source 0 pwl(0 {rail_low} {step_start} {rail_low} {step_start+step_edge} {rail_high})
rrail rail_source vreg 0.5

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

* CORE BIAS
* The LDO's bias input is replaced by its diode, so the bandgap runs at its own currents.
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xldo_bias ibias_ldo ibias_ldo 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_bias_core ibias_core 0 cparasitic c=40f

* CRYSTAL, CORE AND LOAD
xcrystal xi xo 0 crystal kick={kick}
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd 0 clock_buffer
cload clk_out 0 100f

.control
set wr_singlescale
set wr_vecnames
save i(v.xcrystal.vmotional) xo vreg
* The trapezoidal rule at steps up to 100 ps gives dphi/dV within 0.05% of gear at 25 ps
* in under a fifth of the time. At 250 ps its period error moved dphi/dV by 1%.
option method=trap
tran 100p 2.5u
let motional = i(v.xcrystal.vmotional)
wrdata step.txt motional xo vreg
.endc

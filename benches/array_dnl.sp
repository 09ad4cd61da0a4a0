Luaxo load array capacitance and step DNL at 40 MHz

.include spice/luaxo.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* ENABLE AND CODE
ven en_drive 0 {vddd}
ren en_drive en 1k
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vcode3 code3_drive 0 0
vcode4 code4_drive 0 0
vcode5 code5_drive 0 0
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k

* MACRO
xluaxo vdd vddd 0 xi xo en code0 code1 code2 code3 code4 code5 clk_out luaxo
cload clk_out 0 100f

* CRYSTAL PINS
* The bench crystal's pin strays count in the load. Its shunt capacitance does not,
* because it sits between the two sides.
cpin_xi xi 0 1p
cpin_xo xo 0 1p

* TEST PORTS
* Each side is a port of one S-parameter analysis, coupled through 1 F, so the amplifier
* keeps its own operating point and one operating point gives both sides' admittance.
vtest_xi drive_xi 0 dc 0 ac 1 portnum 1 z0 50
vtest_xo drive_xo 0 dc 0 ac 1 portnum 2 z0 50
ccouple_xi drive_xi xi 1
ccouple_xo drive_xo xo 1

* CONVERGENCE
* Every code's analysis finds its own operating point. In one mismatch sample the chain's
* gmin and source stepping both failed at one code, and the transient fallback left vreg
* at 0.68 V, which moved c_xi by 1.3 LSB. 1 TOhm from every node to ground lets the
* stepping converge and draws 1 pA a volt.
.option rshunt=1e12

* At fs_cold one code's gmin and source stepping failed too, and the transient fallback
* left the filtered reference at 0.65 V. A nodeset at the regulated level on the filter
* output and vreg starts every operating point in the right state.
.nodeset v(xluaxo.vfilt)=1.2 v(xluaxo.vreg)=1.2

.control
op
let vd = v(vddd)
set vdigital = "$&vd"
let omega = 2*pi*40e6
set w = "$&omega"

set code = 0
repeat 64
  let b = $code
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode0 dc = $&level
  let b = floor(b/2)
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode1 dc = $&level
  let b = floor(b/2)
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode2 dc = $&level
  let b = floor(b/2)
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode3 dc = $&level
  let b = floor(b/2)
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode4 dc = $&level
  let b = floor(b/2)
  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode5 dc = $&level

  sp lin 1 40meg 40meg
  let c = imag(y_1_1)/$w
  set c_xi = "$&c"
  let c = imag(y_2_2)/$w
  set c_xo = "$&c"
  let c_pin_xi = imag(y_1_1 + y_1_2)/$w
  let c_pin_xo = imag(y_2_2 + y_1_2)/$w
  let c = c_pin_xi*c_pin_xo/(c_pin_xi + c_pin_xo) - imag(y_1_2)/$w
  set c_load = "$&c"

  if $code = 0
    set first_xi = $c_xi
    set first_xo = $c_xo
    set high_xi = -1
    set low_xi = 1
    set high_xo = -1
    set low_xo = 1
    set first_load = $c_load
    set high_load = -1
    set low_load = 1
  else
    let step = $c_xi - $last_xi
    if step > $high_xi
      set high_xi = "$&step"
    end
    if step < $low_xi
      set low_xi = "$&step"
    end
    let step = $c_xo - $last_xo
    if step > $high_xo
      set high_xo = "$&step"
    end
    if step < $low_xo
      set low_xo = "$&step"
    end
    let step = $c_load - $last_load
    if step > $high_load
      set high_load = "$&step"
    end
    if step < $low_load
      set low_load = "$&step"
    end
  end
  set last_xi = $c_xi
  set last_xo = $c_xo
  set last_load = $c_load
  let next = $code + 1
  set code = "$&next"
end

* WORST STEP AGAINST EACH SIDE'S MEAN STEP
let lsb_xi = ($last_xi - $first_xi)/63
let lsb_xo = ($last_xo - $first_xo)/63
let dnl = vector(4)
let dnl[0] = abs($high_xi/lsb_xi - 1)
let dnl[1] = abs($low_xi/lsb_xi - 1)
let dnl[2] = abs($high_xo/lsb_xo - 1)
let dnl[3] = abs($low_xo/lsb_xo - 1)
let worst = vecmax(dnl)

* LOAD THAT THE CRYSTAL SEES
* Each pin's capacitance to vss in series, plus the mutual capacitance between the pins.
* The amplifier's transconductance stands only in y_2_1, so y_1_2 gives the mutual part.
let lsb_load = ($last_load - $first_load)/63
let dnl_load = vector(2)
let dnl_load[0] = abs($high_load/lsb_load - 1)
let dnl_load[1] = abs($low_load/lsb_load - 1)
let worst_load = vecmax(dnl_load)
let c0_load = $first_load*1e12
let c63_load = $last_load*1e12
let c0_xi = $first_xi*1e12
let c63_xi = $last_xi*1e12
let c0_xo = $first_xo*1e12
let c63_xo = $last_xo*1e12
let lsb_xi_ff = lsb_xi*1e15
let lsb_xo_ff = lsb_xo*1e15
echo "dnl_max_lsb = $&worst"
echo "dnl_load_max_lsb = $&worst_load"
echo "c_code0_pf_load = $&c0_load"
echo "c_code63_pf_load = $&c63_load"
echo "c_code0_pf_xi = $&c0_xi"
echo "c_code63_pf_xi = $&c63_xi"
echo "c_code0_pf_xo = $&c0_xo"
echo "c_code63_pf_xo = $&c63_xo"
echo "lsb_ff_xi = $&lsb_xi_ff"
echo "lsb_ff_xo = $&lsb_xo_ff"
.endc
.end

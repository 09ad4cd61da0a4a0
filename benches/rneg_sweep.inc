* RNEG OVER THE 64 LOAD CODES
* The deck feeds vdd and vddd, places the macro on xi, xo, en and code[5:0], runs the
* operating point and sets vdigital to the level of a code bit.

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

* CRYSTAL WITHOUT ITS MOTIONAL ARM
cshunt xi xo 2p
cpackage xi xo 0.2p
cpin_xi xi 0 1p
cpin_xo xo 0 1p

* OPERATING POINT AID
* At fast_hot the operating point recomputed for some codes failed at the bandgap's
* npn13G2 under self-heating. A 1 TOhm shunt on every node lets it converge and moves
* rneg by 0.003 Ohm.
.option rshunt=1e12

* TEST CURRENT
* The ac current enters xi and leaves xo, so v(xi) - v(xo) is the impedance that the
* motional arm sees.
itest xo xi dc 0 ac 1

.control
set lowest = 1e9
set lowest_code = -1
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

  ac lin 1 40meg 40meg
  let rneg = -real(v(xi) - v(xo))
  echo "curve rneg_ohm $code $&rneg"
  if $code = 0
    set rneg_zero = "$&rneg"
  end
  if rneg < $lowest
    set lowest = "$&rneg"
    set lowest_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

echo "rneg_min_ohm = $lowest"
echo "rneg_min_code = $lowest_code"
echo "rneg_code0_ohm = $rneg_zero"
.endc

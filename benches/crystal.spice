* 40 MHZ BENCH CRYSTAL
* fs = 1 / (2 pi sqrt(Lm Cm)) = 40.000 MHz, Q = 2 pi fs Lm / Rm = 26,500.
* kick is a charge in coulombs moved from the motional capacitor onto xi in about 1 ns,
* well inside a quarter period, which starts the motional arm at an amplitude of kick
* (a current of 2 pi fs kick). The ringing then carries a mean charge of kick back out
* of xi, so the pins keep their bias.
.subckt crystal xi xo vss kick=0

* MOTIONAL ARM
vmotional xi motional_r dc 0
rmotional motional_r motional_l 30
lmotional motional_l motional_c 3.1663m
cmotional motional_c xo 5f
ikick motional_c xi pulse(0 {kick/1n} 0.5n 0.1n 0.1n 0.9n 1)

* SHUNT, PACKAGE AND PINS
cshunt xi xo 2p
cpackage xi xo 0.2p
cpin_xi xi vss 1p
cpin_xo xo vss 1p
.ends crystal

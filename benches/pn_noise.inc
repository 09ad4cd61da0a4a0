* SUPPLIES
vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd 0.5
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* CONTROLS
ven en_source 0 {vddd}
ren en_source en 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k
vcode1 code1_source 0 {vddd}
rcode1 code1_source code1 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode3 code3_source 0 {vddd}
rcode3 code3_source code3 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode5 code5_source 0 {vddd}
rcode5 code5_source code5 1k

* CRYSTAL, MACRO AND LOAD
xcrystal xi xo 0 crystal
xluaxo vdd vddd 0 xi xo en code0 code1 code2 code3 code4 code5 clk_out luaxo
cload clk_out 0 100f

.control
op
noise v(xluaxo.vreg) vsupply lin 1 100k 100k 1
setplot noise1
let vn_100k_nv = 1e9*onoise_spectrum
print vn_100k_nv
.endc

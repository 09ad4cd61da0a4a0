* PIERCE AMPLIFIER
.subckt xo_amp xi xo vreg vss en en_b ibias

* INVERTER
* The NMOS gate is ac-coupled from xi and mirrors ibias, so the current follows the
* bandgap at every corner instead of the inverter's trip point.
xn xo gate vss vss sg13_lv_nmos w=128u l=0.5u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u ; 64 x the bias diode
xp xo xi vreg vreg sg13_lv_pmos w=480u l=0.5u ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u ; wide for gm near weak inversion
xfeedback xo xi vss rhigh w=0.5u l=14.17u b=103 ; 5 Mohm, sets xi to the PMOS's own bias

* NMOS GATE BIAS
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias ibias gate vss rhigh w=0.5u l=4.03u b=65 ; 1 Mohm
xcouple xi gate cap_cmim w=67.5u l=49.33u ; 5 pF, passes 92% to the gate

* ENABLE
* With en low the NMOS gate goes to vss and xi to vreg, so neither device conducts.
xgate_off gate en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinput_off xi en vreg vreg sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends xo_amp

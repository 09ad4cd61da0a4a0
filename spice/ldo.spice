.subckt ldo vdd vss vref vfb vreg ibias

* BIAS
xbias ibias ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the bandgap's 5 uA
xbias_p_sink bias_p ibias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias_p_diode bias_p bias_p vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascode_n_source cascode_n bias_p vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascode_n_diode_upper cascode_n cascode_n cascode_n_stack vss sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 18 um in two, puts the fold nodes near 0.65 V
xcascode_n_diode_lower cascode_n_stack cascode_n vss vss sg13_hv_nmos w=1u l=9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode_p_sink cascode_p ibias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode_p_diode cascode_p cascode_p vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; loads sit about 0.45 V below vdd

* INPUT PAIR
xtail tail bias_p vdd vdd sg13_hv_pmos w=28u l=4u ng=4 as=7.14p ad=4.76p ps=44.04u pd=29.36u ; 32 uA
xinput_ref fold_ref vref tail tail sg13_hv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u ; near weak inversion for noise
xinput_fb fold_fb vfb tail tail sg13_hv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u

* FOLDED CASCODE
xsink_ref fold_ref ibias vss vss sg13_hv_nmos w=8u l=8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; long for low gm and noise
xsink_fb fold_fb ibias vss vss sg13_hv_nmos w=8u l=8u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcascode_ref mirror cascode_n fold_ref vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_fb gate cascode_n fold_fb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ref top_ref mirror vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xload_fb top_fb mirror vdd vdd sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcascode_p_ref mirror cascode_p top_ref vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcascode_p_fb gate cascode_p top_fb vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* COMPENSATION
xrc gate zero vss rppd w=1u l=18u ; 4.7 kOhm, zero near the unity-gain frequency
xcc zero vss cap_cmim w=75u l=75u ; 8.4 pF

* START-UP HOLD
* The pull-down keeps the pass gate at vss until the bandgap current flows, so a fast
* vdd ramp cannot lift vreg above its reference. The diode clamps hold near one
* threshold, because a bare pull-up would put all of vdd on the pull-down's gate.
xhold_up vdd hold vss rhigh w=0.5u l=10u b=63 ; 2.2 MOhm, loses to xhold_down
xhold_clamp hold hold vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_down hold ibias vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull_down gate hold vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PASS DEVICE AND BLEEDER
xpass vdd gate vreg vss sg13_hv_nmos w=400u l=0.45u ng=40 as=71.4p ad=68p ps=434.28u pd=413.6u ; near weak inversion at 1 mA
xbleed vreg vss vss rppd w=0.5u l=65u ; 33 kOhm, 36 uA keeps the output pole up at no load

* DECOUPLING
xdecouple0 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u ; 12.5 pF a row
xdecouple1 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple2 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple3 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple4 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple5 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple6 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
xdecouple7 vss vreg vss vss sg13_lv_nmos w=100u l=10u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u
.ends ldo

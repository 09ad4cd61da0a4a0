.subckt bandgap vdd vss vref ibias_ldo ibias_core

* PMOS MIRROR
* Every 16 um device is a stack of two 8 um halves, which keeps it inside the
* model's fitted length.
xmp1a stack1 pgate vdd vdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; long, for low current noise
xmp1b drain1 pgate stack1 vdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp2a stack2 pgate vdd vdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmp2b drain2 pgate stack2 vdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmc1 ngate cascode drain1 drain1 sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc2 pgate cascode drain2 drain2 sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* FOLLOWER SOURCE
xmp3a stack3 pgate vdd vdd sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; no cascode, the follower gate needs the headroom
xmp3b follow pgate stack3 vdd sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* BIAS OUTPUTS
* Both outputs are cascoded, so the low diode at each line never puts the
* supply across one device.
xmp4a stack4 pgate vdd vdd sg13_hv_pmos w=9.28u l=8u as=3.155p ad=3.155p ps=19.24u pd=19.24u   ; 5 uA at 27 C
xmp4b drain4 pgate stack4 vdd sg13_hv_pmos w=9.28u l=8u as=3.155p ad=3.155p ps=19.24u pd=19.24u
xmc4 ibias_ldo cascode drain4 drain4 sg13_hv_pmos w=11.6u l=1u ng=2 as=3.944p ad=2.204p ps=24.56u pd=12.36u   ; current density of xmc1
xmp5a stack5 pgate vdd vdd sg13_hv_pmos w=9.28u l=8u as=3.155p ad=3.155p ps=19.24u pd=19.24u
xmp5b drain5 pgate stack5 vdd sg13_hv_pmos w=9.28u l=8u as=3.155p ad=3.155p ps=19.24u pd=19.24u
xmc5 ibias_core cascode drain5 drain5 sg13_hv_pmos w=11.6u l=1u ng=2 as=3.944p ad=2.204p ps=24.56u pd=12.36u

* CASCODE BIAS
xmpba stackb cascode vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpbb cascode cascode stackb vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb cascode ngate nc1 vss sg13_hv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DELTA VBE CORE
* Every npn13G2 runs without the model's self-heating (selft=0). Each carries a few
* microamperes at under 1 V, which warms it by under 0.1 K, while the thermal node
* stalled the operating point at 105 C and the slow ramp near zero current.
xmn1 ngate ngate nc1 vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; weak inversion for low input noise
xmn2 pgate ngate branch vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xq1_0 nc1 nc1 vss vss npn13G2 Nx=1 selft=0
xq1_1 nc1 nc1 vss vss npn13G2 Nx=1 selft=0
xr1a branch ptat vss rppd w=1u l=40u
xr1b ptat nc2 vss rppd w=1u l=40u
xq2_0 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_1 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_2 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_3 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_4 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_5 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_6 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_7 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_8 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_9 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_10 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_11 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_12 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_13 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_14 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_15 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_16 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_17 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_18 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_19 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_20 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_21 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_22 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_23 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_24 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_25 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_26 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_27 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_28 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_29 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_30 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_31 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_32 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_33 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_34 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_35 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_36 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_37 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_38 nc2 nc2 vss vss npn13G2 Nx=10 selft=0
xq2_39 nc2 nc2 vss vss npn13G2 Nx=10 selft=0

* CTAT SHARE
* The SiGe junction of npn13G2 gives a flat output near 1.04 V only. A VBE/Rc
* share in the core current scales the reference up to 1.20 V.
xrc1 branch ctat1 vss rppd w=0.5u l=120u
xrc2 ctat1 ctat2 vss rppd w=0.5u l=120u
xrc3 ctat2 ctat3 vss rppd w=0.5u l=120u
xrc4 ctat3 ctat4 vss rppd w=0.5u l=120u
xrc5 ctat4 ctat5 vss rppd w=0.5u l=120u
xrc6 ctat5 ctat6 vss rppd w=0.5u l=120u
xrc7 ctat6 ctat7 vss rppd w=0.5u l=120u
xrc8 ctat7 vss vss rppd w=0.5u l=120u

* OUTPUT BRANCH
xmnd follow follow bandgap vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xr2a bandgap out1 vss rppd w=1u l=40u
xr2b out1 out2 vss rppd w=1u l=40u
xr2c out2 out3 vss rppd w=1u l=40u
xr2d out3 out4 vss rppd w=1u l=40u
xr2e out4 out5 vss rppd w=1u l=40u
xr2f out5 out6 vss rppd w=1u l=40u
xr2g out6 out7 vss rppd w=1u l=40u
xr2h out7 out8 vss rppd w=1u l=40u
xr2i out8 nc3 vss rppd w=1u l=40u
xq3_0 nc3 nc3 vss vss npn13G2 Nx=1 selft=0
xq3_1 nc3 nc3 vss vss npn13G2 Nx=1 selft=0

* NOISE CAPACITOR
* About 31 pF across R2 make a 3 us pole that lowers the output noise at 100 kHz.
* It charges by R2's PTAT drop alone (0.42 to 0.60 V), far inside the thin oxide's
* rating, and its well sits on nc3. At that bias the PMOS is depleted and gives
* 3.4 fF/um2 at 27 C, not its oxide's 17.5, so a MIM above it and the bipolars adds
* the rest. The MIM is 10% larger with wcs and 10% smaller with bcs, so the MOS keeps
* the larger share: the noise needs the capacitance at fast_hot, and the start-up at
* slow_cold and 105 C allows no more.
xcnoise1 nc3 bandgap nc3 nc3 sg13_lv_pmos w=210u l=10u ng=21 as=44.4p ad=44.4p ps=248.88u pd=248.88u   ; 18.8 of 34.3 pF at fast_hot, the larger share
xcnoise2 nc3 bandgap nc3 nc3 sg13_lv_pmos w=210u l=10u ng=21 as=44.4p ad=44.4p ps=248.88u pd=248.88u
xcmim1 bandgap nc3 cap_cmim w=73.4u l=58u   ; over the MOS rows
xcmim2 bandgap nc3 cap_cmim w=62.1u l=58u   ; over the bipolar array
xcmim3 bandgap nc3 cap_cmim w=62.1u l=58u

* BUFFER
* The filter draws up to 2 uA while it charges, so vref is driven by a follower.
* Its load is a copy of the output branch. It then carries the current of xmnd
* and cancels the gate-source voltage of xmnd.
xmnf vdd follow vref vss sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xr4a vref copy1 vss rppd w=1u l=40u
xr4b copy1 copy2 vss rppd w=1u l=40u
xr4c copy2 copy3 vss rppd w=1u l=40u
xr4d copy3 copy4 vss rppd w=1u l=40u
xr4e copy4 copy5 vss rppd w=1u l=40u
xr4f copy5 copy6 vss rppd w=1u l=40u
xr4g copy6 copy7 vss rppd w=1u l=40u
xr4h copy7 copy8 vss rppd w=1u l=40u
xr4i copy8 nc4 vss rppd w=1u l=40u
xq4_0 nc4 nc4 vss vss npn13G2 Nx=1 selft=0
xq4_1 nc4 nc4 vss vss npn13G2 Nx=1 selft=0

* START-UP
* The weak pull-up is clamped by three diodes, so that the kick gates see about
* three thresholds in the zero-current state and never the whole supply.
xrsu vdd kick vss rhigh w=0.5u l=20u b=59   ; 4 Mohm at tt
xmsl1 kick kick clamp1 vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsl2 clamp1 clamp1 clamp2 vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsl3 clamp2 clamp2 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd kick ngate vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsk pgate kick vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsc cascode kick vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; the cascode bias has no current of its own at zero state
.ends bandgap

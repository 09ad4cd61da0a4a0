* CLOCK BUFFER
.subckt clock_buffer xi clk_out en vddd vss

* AC COUPLING
xcouple xi slice_in cap_cmim w=13u l=13u                   ; 0.25 pF, keeps xi load under 0.3 pF
xwire_in slice_in vss cparasitic c=5f

* SELF-BIASED SLICER
* The bias resistor returns the input to the inverter's own trip point, so the
* sine is cut at its mean and the duty cycle follows the slicer, not vreg.
xbias slice_in slice_out vss rhigh w=0.5u l=40u b=3        ; about 600 kOhm, corner 1 MHz with the coupling cap
xp_slice slice_out slice_in vddd vddd sg13_lv_pmos w=1.5u l=0.25u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn_slice slice_out slice_in slice_foot vss sg13_lv_nmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_enable slice_foot en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; off with en low, cuts the trip-point current

* GATE AND DRIVE
* clk_out is slice_out and en, so it is held low while the slicer idles high.
xp_nand_a gated slice_out vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_nand_b gated en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_nand_a gated slice_out nand_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_nand_b nand_mid en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_drive clk_out gated vddd vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 100 fF plus a buffer input in under 100 ps
xn_drive clk_out gated vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_out clk_out vss cparasitic c=20f
.ends clock_buffer

.include spice/xo_amp.spice
.include spice/xo_cap_array.spice

* CRYSTAL OSCILLATOR CORE
.subckt xo_core xi xo vreg vss en code0 code1 code2 code3 code4 code5 ibias

* ENABLE
xinvert_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p en_b en vreg vreg sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* AMPLIFIER
xamp xi xo vreg vss en en_b ibias xo_amp

* LOAD ARRAYS
* The bottom plates are brought out under the names that the extraction gives them, so
* a bench probes them alike on either netlist.
xarray_in xi code0 code1 code2 code3 code4 code5 vhalf vss
+ xarray_in_plate0 xarray_in_plate1 xarray_in_plate2 xarray_in_plate3 xarray_in_plate4 xarray_in_plate5 xo_cap_array
xarray_out xo code0 code1 code2 code3 code4 code5 vhalf vss
+ xarray_out_plate0 xarray_out_plate1 xarray_out_plate2 xarray_out_plate3 xarray_out_plate4 xarray_out_plate5 xo_cap_array

* FIXED LOAD
xfixed_in0 xi vss cap_cmim w=68u l=37.55u ; with the pin and the drawn wiring, 12.0 pF at code 0
xfixed_in1 xi vss cap_cmim w=68u l=37.55u
xfixed_out0 xo vss cap_cmim w=68u l=45.68u
xfixed_out1 xo vss cap_cmim w=68u l=45.68u

* PLATE BIAS
xheader divider_top en_b vreg vreg sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off with en low
xdivider_top divider_top vhalf vss rhigh w=0.5u l=9.92u b=3 ; vhalf at 0.55 vreg, the centre of the plate swing
xdivider_bottom vhalf vss vss rhigh w=0.5u l=12.22u b=3
xbypass vhalf vss cap_cmim w=68u l=19.06u
.ends xo_core

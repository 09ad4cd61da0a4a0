* LOAD ARRAY
.subckt xo_cap_array x code0 code1 code2 code3 code4 code5 vhalf vss plate0 plate1 plate2 plate3 plate4 plate5

* An off bit's plates float at 40 MHz and are held at vhalf through rhigh. Every bit
* gets the same resistor, because one scaled to the bit's reactance would hang about
* 40 fF of rhigh capacitance on the LSB plate. The hold PMOS is off while the bit is on,
* so on bits draw no current from vhalf.

* CENTRE
* The site opposite bit 0 holds a unit with its bottom plate on vss, so it is part of the
* fixed load and both arrays keep one centroid.
xcentre x vss cap_cmim w=9.56u l=9.56u

* BIT 0
xc0_0 x plate0 cap_cmim w=9.56u l=9.56u ; unit, 138 fF
xs0 plate0 code0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u ; 3.5u a unit, array 4 ohm at code 63
xr0 plate0 hold0 vss rhigh w=0.5u l=46.16u b=1 ; 301 kohm, 10 x the LSB's reactance
xh0 hold0 code0 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 1
xc1_0 x plate1 cap_cmim w=9.56u l=9.56u
xc1_1 x plate1 cap_cmim w=9.56u l=9.56u
xs1 plate1 code1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
xr1 plate1 hold1 vss rhigh w=0.5u l=46.16u b=1
xh1 hold1 code1 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 2
xc2_0 x plate2 cap_cmim w=9.56u l=9.56u
xc2_1 x plate2 cap_cmim w=9.56u l=9.56u
xc2_2 x plate2 cap_cmim w=9.56u l=9.56u
xc2_3 x plate2 cap_cmim w=9.56u l=9.56u
xs2 plate2 code2 vss vss sg13_lv_nmos w=14u l=0.13u ng=8 as=3.185p ad=2.66p ps=21.14u pd=17.04u
xr2 plate2 hold2 vss rhigh w=0.5u l=46.16u b=1
xh2 hold2 code2 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 3
xc3_0 x plate3 cap_cmim w=9.56u l=9.56u
xc3_1 x plate3 cap_cmim w=9.56u l=9.56u
xc3_2 x plate3 cap_cmim w=9.56u l=9.56u
xc3_3 x plate3 cap_cmim w=9.56u l=9.56u
xc3_4 x plate3 cap_cmim w=9.56u l=9.56u
xc3_5 x plate3 cap_cmim w=9.56u l=9.56u
xc3_6 x plate3 cap_cmim w=9.56u l=9.56u
xc3_7 x plate3 cap_cmim w=9.56u l=9.56u
xs3 plate3 code3 vss vss sg13_lv_nmos w=28u l=0.13u ng=16 as=5.845p ad=5.32p ps=38.18u pd=34.08u
xr3 plate3 hold3 vss rhigh w=0.5u l=46.16u b=1
xh3 hold3 code3 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 4
xc4_0 x plate4 cap_cmim w=9.56u l=9.56u
xc4_1 x plate4 cap_cmim w=9.56u l=9.56u
xc4_2 x plate4 cap_cmim w=9.56u l=9.56u
xc4_3 x plate4 cap_cmim w=9.56u l=9.56u
xc4_4 x plate4 cap_cmim w=9.56u l=9.56u
xc4_5 x plate4 cap_cmim w=9.56u l=9.56u
xc4_6 x plate4 cap_cmim w=9.56u l=9.56u
xc4_7 x plate4 cap_cmim w=9.56u l=9.56u
xc4_8 x plate4 cap_cmim w=9.56u l=9.56u
xc4_9 x plate4 cap_cmim w=9.56u l=9.56u
xc4_10 x plate4 cap_cmim w=9.56u l=9.56u
xc4_11 x plate4 cap_cmim w=9.56u l=9.56u
xc4_12 x plate4 cap_cmim w=9.56u l=9.56u
xc4_13 x plate4 cap_cmim w=9.56u l=9.56u
xc4_14 x plate4 cap_cmim w=9.56u l=9.56u
xc4_15 x plate4 cap_cmim w=9.56u l=9.56u
xs4 plate4 code4 vss vss sg13_lv_nmos w=56u l=0.13u ng=32 as=11.16p ad=10.64p ps=72.26u pd=68.16u
xr4 plate4 hold4 vss rhigh w=0.5u l=46.16u b=1
xh4 hold4 code4 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 5
xc5_0 x plate5 cap_cmim w=9.56u l=9.56u
xc5_1 x plate5 cap_cmim w=9.56u l=9.56u
xc5_2 x plate5 cap_cmim w=9.56u l=9.56u
xc5_3 x plate5 cap_cmim w=9.56u l=9.56u
xc5_4 x plate5 cap_cmim w=9.56u l=9.56u
xc5_5 x plate5 cap_cmim w=9.56u l=9.56u
xc5_6 x plate5 cap_cmim w=9.56u l=9.56u
xc5_7 x plate5 cap_cmim w=9.56u l=9.56u
xc5_8 x plate5 cap_cmim w=9.56u l=9.56u
xc5_9 x plate5 cap_cmim w=9.56u l=9.56u
xc5_10 x plate5 cap_cmim w=9.56u l=9.56u
xc5_11 x plate5 cap_cmim w=9.56u l=9.56u
xc5_12 x plate5 cap_cmim w=9.56u l=9.56u
xc5_13 x plate5 cap_cmim w=9.56u l=9.56u
xc5_14 x plate5 cap_cmim w=9.56u l=9.56u
xc5_15 x plate5 cap_cmim w=9.56u l=9.56u
xc5_16 x plate5 cap_cmim w=9.56u l=9.56u
xc5_17 x plate5 cap_cmim w=9.56u l=9.56u
xc5_18 x plate5 cap_cmim w=9.56u l=9.56u
xc5_19 x plate5 cap_cmim w=9.56u l=9.56u
xc5_20 x plate5 cap_cmim w=9.56u l=9.56u
xc5_21 x plate5 cap_cmim w=9.56u l=9.56u
xc5_22 x plate5 cap_cmim w=9.56u l=9.56u
xc5_23 x plate5 cap_cmim w=9.56u l=9.56u
xc5_24 x plate5 cap_cmim w=9.56u l=9.56u
xc5_25 x plate5 cap_cmim w=9.56u l=9.56u
xc5_26 x plate5 cap_cmim w=9.56u l=9.56u
xc5_27 x plate5 cap_cmim w=9.56u l=9.56u
xc5_28 x plate5 cap_cmim w=9.56u l=9.56u
xc5_29 x plate5 cap_cmim w=9.56u l=9.56u
xc5_30 x plate5 cap_cmim w=9.56u l=9.56u
xc5_31 x plate5 cap_cmim w=9.56u l=9.56u
xs5 plate5 code5 vss vss sg13_lv_nmos w=112u l=0.13u ng=64 as=21.8p ad=21.28p ps=140.4u pd=136.3u
xr5 plate5 hold5 vss rhigh w=0.5u l=46.16u b=1
xh5 hold5 code5 vhalf vhalf sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends xo_cap_array

.subckt ref_filter vin vout vss

* RESISTOR
xr1 vin mid1 vss rhigh w=0.5u l=27.2u   ; six segments, 530 kOhm at 27 C
xr2 mid1 mid2 vss rhigh w=0.5u l=27.2u
xr3 mid2 mid3 vss rhigh w=0.5u l=27.2u
xr4 mid3 mid4 vss rhigh w=0.5u l=27.2u
xr5 mid4 mid5 vss rhigh w=0.5u l=27.2u
xr6 mid5 vout vss rhigh w=0.5u l=27.2u

* CAPACITOR
xc1 vout vss cap_cmim w=70.7u l=70.7u   ; four units, 30 pF for a 10 kHz corner
xc2 vout vss cap_cmim w=70.7u l=70.7u
xc3 vout vss cap_cmim w=70.7u l=70.7u
xc4 vout vss cap_cmim w=70.7u l=70.7u
.ends ref_filter

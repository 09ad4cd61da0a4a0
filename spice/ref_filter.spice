.subckt ref_filter vin vout vss

* RESISTOR
xr vin vout vss rhigh w=0.5u l=19.87u b=7   ; the PCell's l and b, 530 kOhm at 27 C

* CAPACITOR
xc1 vout vss cap_cmim w=70.7u l=70.7u   ; four units, 30 pF for a 10 kHz corner
xc2 vout vss cap_cmim w=70.7u l=70.7u
xc3 vout vss cap_cmim w=70.7u l=70.7u
xc4 vout vss cap_cmim w=70.7u l=70.7u
.ends ref_filter

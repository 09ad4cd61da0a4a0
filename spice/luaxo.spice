* LUAXO TOP LEVEL
.subckt luaxo vdd vddd vss xi xo en code0 code1 code2 code3 code4 code5 clk_out

* SUPPLY CHAIN
xbandgap vdd vss vref ibias_ldo ibias_core bandgap
xfilter vref vfilt vss ref_filter
xldo vdd vss vfilt vreg vreg ibias_ldo ldo

* CORE AND OUTPUT
xcore xi xo vreg vss en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd vss clock_buffer

* WIRING
* The bias lines cross the macro from the bandgap to the LDO and the core.
xwire_bias_ldo ibias_ldo vss cparasitic c=30f
xwire_bias_core ibias_core vss cparasitic c=40f
.ends luaxo

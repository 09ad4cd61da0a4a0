* LUAXO TOP LEVEL
.subckt luaxo vdd vddd vss xi xo en code0 code1 code2 code3 code4 code5 clk_out

* SUPPLY CHAIN
* Each bias line's wiring stands just ahead of the block that it feeds. In this order
* ngspice's sparse ordering keeps the fill-in at or below that of the bare circuit at
* every corner. With both lines at the end, xo_run took twice as long at slow_cold.
xbandgap vdd vss vref ibias_ldo ibias_core bandgap
xfilter vref vfilt vss ref_filter
xwire_bias_ldo ibias_ldo vss cparasitic c=30f ; bandgap to LDO
xldo vdd vss vfilt vreg vreg ibias_ldo ldo

* CORE AND OUTPUT
xwire_bias_core ibias_core vss cparasitic c=40f ; bandgap across the macro to the core
xcore xi xo vreg vss en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd vss clock_buffer
.ends luaxo

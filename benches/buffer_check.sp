buffer_check: clock buffer duty cycle and output levels from a 40 MHz sine on xi

.param amplitude=0.69            ; peak, the settled swing of xi is about 1.38 V peak to peak
.param bias=0.75                 ; mean of xi in the macro

* SUPPLY
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* CRYSTAL PIN
* The source's 300 Ohm is about the reactance of the 12 pF load at 40 MHz, and the
* crystal's 1 pF pin capacitance sits on xi.
vxi xi_source 0 dc {bias} sin({bias} {amplitude} 40meg)
rxi xi_source xi 300
cpin_xi xi 0 1p

* ENABLE
ren vddd en 1k

* BUFFER AND LOAD
xbuffer xi clk_out en vddd 0 clock_buffer
cload clk_out 0 100f
* input stage of one sg13g2_buf_1 from the kit's standard cells
xload_p load_mid clk_out vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xload_n load_mid clk_out 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

.control
set num_threads=1
save clk_out vddd
tran 10p 1.2u
let rail = v(vddd)
let half = 0.5*v(vddd)
let high = v(clk_out) gt half

* TEN CYCLES AFTER 900 NS
meas tran first_rise when v(clk_out)=half rise=1 td=900n
meas tran last_rise when v(clk_out)=half rise=11 td=900n
meas tran high_time integ high from=first_rise to=last_rise
let period_ns = 1e8*(last_rise - first_rise)
let duty_cycle_pct = 100*high_time/(last_rise - first_rise)

* A missed or extra edge in the window is no clock at all.
let duty_cycle_pct = abs(period_ns/25 - 1) gt 0.01 ? 0 : duty_cycle_pct

* LEVELS AT THE MIDDLE OF EACH PHASE
meas tran last_fall when v(clk_out)=half fall=1 td=$&first_rise
meas tran next_rise when v(clk_out)=half rise=2 td=900n
let middle_high = 0.5*(first_rise + last_fall)
let middle_low = 0.5*(last_fall + next_rise)
meas tran high_v find v(clk_out) at=$&middle_high
meas tran low_v find v(clk_out) at=$&middle_low
meas tran vddd_v find v(vddd) at=$&middle_high
let swing_pct = 100*(high_v - low_v)/vddd_v
let high_drop_mv = 1e3*(vddd_v - high_v)
let low_level_mv = 1e3*low_v
print duty_cycle_pct period_ns swing_pct high_drop_mv low_level_mv
.endc
.end

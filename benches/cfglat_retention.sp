* cfglat_retention : tl_cfglat_1 holds a 1 and a 0 for 1 ms each while D toggles
*
* GATE writes a 1 (0.2 to 0.4 us) and a 0 (1000.7 to 1000.9 us). Each value is
* then held 1 ms with GATE low while D toggles at 1 MHz. The excursion of Q
* from its rail is taken over each hold, from 0.2 us after GATE has fallen to
* the end of the hold.

xdut d gate q vdd vss tl_cfglat_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cq   q   0 5f

* inputs
vd    d    0 pulse(0 {vdd} 0.1u 50p 50p 0.5u 1u)
vgate gate 0 pwl(0 0  0.2u 0  0.20005u {vdd}  0.4u {vdd}  0.40005u 0
+                1000.7u 0  1000.70005u {vdd}  1000.9u {vdd}  1000.90005u 0)

* With the feedback cut, the floating store node makes trapezoidal integration
* stop on a time step too small, so Gear integration is used
.options method=gear

.tran 10n 2000.95u 0 10n

* excursion from the rail over each hold
.meas tran hold1_min MIN v(q) FROM=0.60005u    TO=1000.40005u
.meas tran hold1_max MAX v(q) FROM=0.60005u    TO=1000.40005u
.meas tran hold0_min MIN v(q) FROM=1001.10005u TO=2000.90005u
.meas tran hold0_max MAX v(q) FROM=1001.10005u TO=2000.90005u
.meas tran hold0_end FIND v(q) AT=2000.90005u

* a run cut short has no hold0_end, so no droop_pct either
.meas tran droop_pct PARAM='100 * max(max(vdd - hold1_min, hold1_max - vdd), max(hold0_max, -hold0_min)) / vdd + 0 * hold0_end'

.end

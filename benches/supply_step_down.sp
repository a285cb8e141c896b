caber-read supply step down: the code searched at 1.98 V, the reference sensed at 1.62 V

* the search from 1.98 V, then 0.5 us from 1.98 to 1.62 V while the host idles
Vdd vdd 0 pwl(0 1.98 11.5u 1.98 12u 1.62)

.include supply_step.spice
.end

caber-read supply step up: the code searched at 1.62 V, the reference sensed at 1.98 V

* the search from 1.62 V, then 0.5 us from 1.62 to 1.98 V while the host idles
Vdd vdd 0 pwl(0 1.62 11.5u 1.62 12u 1.98)

.include supply_step.spice
.end

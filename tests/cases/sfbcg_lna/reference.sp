reference: the ac bench's reference current into a 0 V source
* ------------------------------------------------------------------------------------------------
* tests/cases/sfbcg_lna/reference.sp
* The bench's reference law at the run's temperature
* ------------------------------------------------------------------------------------------------

.param iref27 = 20u

* the ac bench's reference lines

Vdd    vdd  0 {vdd}
Vsense iref 0 0

.control
op
let iref_ua = i(vsense) * 1e6
print iref_ua
.endc

.end

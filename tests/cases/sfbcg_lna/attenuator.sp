attenuator: a matched differential T of loss L between the ac bench's two ports
* ------------------------------------------------------------------------------------------------
* tests/cases/sfbcg_lna/attenuator.sp
* Resistive T attenuator for the NF lines of the ac bench
* ------------------------------------------------------------------------------------------------

* power loss L; series arms split between the lines, the shunt split about ground
.param loss = 2
.param k    = {sqrt(loss)}
.param rser = {100 * (k - 1) / (k + 1)}
.param rsh  = {200 * k / (k * k - 1)}

Rin_p   inp   mid_p {rser / 2}
Rin_n   inn   mid_n {rser / 2}
Rsh_p   mid_p 0     {rsh / 2}
Rsh_n   mid_n 0     {rsh / 2}
Rout_p  mid_p outp  {rser / 2}
Rout_n  mid_n outn  {rser / 2}

* the attenuator's own termination, so that the input sees 100 ohm; noiseless, since a two-port's
* F leaves out its load's noise
Rterm   outp  outn  100 noisy=0

* the ac bench's ports
Vp1 inp  inn  dc 0 ac 1 portnum 1 z0 100
Vp2 outp outn dc 0 ac 0 portnum 2 z0 1meg

.control
* match and loss, ohm and dB
ac lin 1 400e6 400e6
let zin_ohm = mag(v(inp, inn) / i(vp1))
let loss_db = -db(v(outp, outn) / v(inp, inn))
print zin_ohm
print loss_db

* the ac bench's NF lines
.endc

.end

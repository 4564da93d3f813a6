* Supply, bias, enable and reference clock as the host chip provides them.
* The deck sets vhost, drives en_source and places vigmet on VDD, EN, IBIAS,
* REF_CLK, FOUT and READY.

* SUPPLY
vvdd vdd_source 0 {vhost}
rvdd vdd_source VDD 1
cdecouple VDD 0 200p

* BIAS
* 2 uA with 20 Mohm of output resistance
ibias VDD IBIAS 2u
ribias VDD IBIAS 20meg

* ENABLE AND REFERENCE CLOCK
ren en_source EN 1k
cen EN 0 1p
vref ref_source 0 pulse(0 {vhost} 5n 0.5n 0.5n 20.333n 41.667n)
rref ref_source REF_CLK 100
cref REF_CLK 0 5f

* PIN LOADS
cfout FOUT 0 20f
cready READY 0 10f

frontend measurement check on a real ngspice wrdata record
* Ideal sources stand in for the circuit so every figure is known exactly:
* ready_us 17.455, hold_us 992.1875, residual 3 mV (1 mV of it at the summing
* node), droop 0, tone 20 mV, iactive 180 uA, p from -0.1 V to 1.2 V.

Vvdd vdd 0 DC 1.8
Rload vdd 0 10k

Vpd pd 0 PWL(0 1.8 10u 1.8 10.1u 0)
Vsample sample 0 PWL(0 1.8 23.59375u 1.8 23.60375u 0 1019.6875u 0 1019.6975u 1.8)
Vready ready 0 PWL(0 0 27.5u 0 27.51u 1.8)
Vbgood bgood 0 PWL(0 0 12u 0 12.01u 1.8)
Vemit emit 0 PWL(0 0 27.5u 0 27.51u 1.8 1019.6875u 1.8 1019.6975u 0)

Vvref vref 0 DC 0.9
Vtone out vref SIN(3m 20m 4k)

* summing node inside the top, as in the bench
.subckt top vref
Vinput sum vref DC 1m
.ends top
Xtop vref top

Vp p 0 PWL(0 0.6 500u 0.6 500.1u -0.1 500.2u 0.6 800u 0.6 800.1u 1.2 800.2u 0.6)

.control
tran 0.5u 1.06m 0 1u
set wr_singlescale
set wr_vecnames
wrdata frontend.dat v(out) v(vref) v(xtop.sum) v(ready) v(sample) v(emit) v(pd) v(p) i(vvdd) v(bgood)
.endc
.end

* bench parts: photodiode model, loop probe, hold servo

* photodiode: current from P to vss, junction capacitance and shunt resistance
.subckt photodiode p vss idc=20u cpd=20p rsh=100meg
Iph p vss DC {idc} AC 0
Cj p vss {cpd}
Rsh p vss {rsh}
.ends photodiode

* Tian probe: series 0 V source from l to r and a 0 A source into r
.subckt tian_probe l r
Vi r l DC 0 AC 0
Ii 0 r DC 0 AC 0
.ends tian_probe

* hold servo: 1 nS from OUT - VREF out of Y, a loop corner near 50 Hz that
* leaves 4 kHz alone; a weak current cannot hold Y where T1 would conduct.
* Y up lowers A and the held current, which lifts OUT, so the servo draws
* current from Y when OUT is above VREF to keep its loop negative
.subckt hold_servo y out vref gservo=1e-9
Gsrv y 0 out vref {gservo}
.ends hold_servo

* reference current: 10 uA behind 10 MOhm, not drawn from vdd
.subckt iref_source iref vss ion=10u
Iref vss iref DC {ion}
Rref iref vss 10meg
.ends iref_source

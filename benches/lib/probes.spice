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

* hold servo: 0.5 nS from OUT - VREF into held, for the ramped transients of the
* hold benches, which switch it off for their op, ac and noise runs and pin held
* instead. With C_H of 1 pF and a loop gain Gm R_f near 10 its corner is near
* 800 Hz. A weaker servo loses to the junctions' gmin on held and leaves OUT
* several mV off VREF. held up raises the held current, which lowers OUT, so the
* servo feeds held while OUT is above VREF
.subckt hold_servo held out vref gservo=5e-10
Gsrv 0 held out vref {gservo}
.ends hold_servo

* follow servo: 1 nS from A - held into Y, a corner near 8 Hz on C_SH, so that
* U1 holds A at the held value instead of on a rail. Y up lowers A
.subckt follow_servo y a held gservo=1e-9
Gfol 0 y a held {gservo}
.ends follow_servo

* reset servo: 1 nS from heldb to VREF, where T4 left it; noiseless, unlike a resistor
.subckt reset_servo heldb vref gservo=1e-9
Grst heldb vref heldb vref {gservo}
.ends reset_servo

* reference current: 10 uA behind 10 MOhm, not drawn from vdd
.subckt iref_source iref vss ion=10u
Iref vss iref DC {ion}
Rref iref vss 10meg
.ends iref_source

sampled: noise that each window freezes on held and heldb, and the held current it gives, estimate from .noise while sampling
.include benches/lib/probes.spice
.include benches/lib/frontend_open.spice

* supplies and controls: sampling, T1, T3 and T4 closed, T2 open
* vdd rises over 1 ms for the ramped start, and op, ac and noise take its DC value
Vvdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vsample samplesrc 0 {vdd}
Rsample samplesrc sample 1k
Xiref iref 0 iref_source

* circuit: the top's blocks, U3's output straight on P
Xfe vdd 0 iref pd sample p p sum sum out vref y a a held heldb frontend_open
Xpd p 0 photodiode idc=0
.param light_ramp=20u
Ilight p 0 DC 20u AC 0 PWL(0 0 1.5m 0 3m {light_ramp})
Cload out 0 2p

* ramped start, as in memloop
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0
.nodeset v(a)={seed1} v(y)={seed2} v(p)={seed3} v(sum)={seed4} v(out)={seed5} v(vref)={seed6} v(iref)={seed7} v(xfe.ib_tia)={seed8} v(xfe.ib_int)={seed9} v(xfe.ib_gm)={seed10} v(xfe.bgood)={seed11} v(xfe.s1)={seed12} v(xfe.s1b)={seed13} v(xfe.s2)={seed14} v(xfe.s2b)={seed15} v(held)={seed16} v(heldb)={seed17} v(xfe.xtia.rfm)={seed18} v(xfe.xtia.d4)={seed19}
Bguard xfe.xtia.rfm 0 I = 1e-2*(max(v(xfe.xtia.rfm) - 2.2, 0) - max(-0.4 - v(xfe.xtia.rfm), 0))

.control
set num_threads=1
set seed_nets = ( a y p sum out vref iref xfe.ib_tia xfe.ib_int xfe.ib_gm xfe.bgood xfe.s1 xfe.s1b xfe.s2 xfe.s2b held heldb xfe.xtia.rfm xfe.xtia.d4 )
tran 10u 5m 0 20u
let last = length(time) - 1
let k = 0
foreach net $seed_nets
  let k = k + 1
  let seed = v($net)[last]
  alterparam seed$&k = $&seed
end
reset
op
let bgood_v = v(xfe.bgood)
let vdd_half = 0.5*v(vdd)
print bgood_v
if bgood_v < vdd_half
  echo "operating point: bgood is low, so the clamps hold A and P"
  echo "operating point check failed, no figures"
  quit 1
end

* Gm at 20 uA: the loop sets the held current to the light, so below its
* crossover held - heldb moves by the light over Gm
alter ilight acmag = 1
ac lin 1 100 100
let gm_us = 1e6/abs(v(held) - v(heldb))
print gm_us
set gm = "$&gm_us"

* everything that each window freezes on the two hold capacitors, from the
* autozero rate up to well past T3's pole
noise v(held, heldb) ilight dec 20 1k 10g 1
setplot noise2
let held_uv = 1e6*onoise_total
let held_na = held_uv*$gm*1e-3
print held_uv held_na

* density of the held sequence, 2 sigma^2 Ts sinc^2(f Ts) at Ts = 1 ms: nil at
* multiples of the autozero rate, 500 Hz away from one at 4.5 kHz, and the
* average over 10 Hz at 4 kHz
let sigma_a = held_na*1e-9
let ts = 1m
let off_x = pi*4.5k*ts
let off_pa = 1e12*sqrt(2*sigma_a^2*ts)*abs(sin(off_x)/off_x)
let band_f = 3995 + vector(101)*0.1
let band_x = pi*band_f*ts
let band_sinc2 = (sin(band_x)/band_x)^2
let band10_pa = 1e12*sqrt(2*sigma_a^2*ts*mean(band_sinc2))
print off_pa band10_pa
.endc
.end

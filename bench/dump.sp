emejit dump bench: the int1 dump's residue on Co, int1 alone
* int1 with its bias, CMFB clocks and R2 load, and Co of bank a charged by a track gate to
* vcm +- vheld/2 (alternating in sign from one dump to the next, so that v1 stays centred) and
* dumped by d1a for 6.2 ns, the shortest d1 window of the first cut's whole-circuit runs
* (6.25 ns at ff). residue_pct = Co's differential voltage after d1 opens over the held one,
* averaged over the last four dumps; residue_large_pct the same at twice the held value, whose
* difference from residue_pct shows how far the transfer is from linear.
.include spice/int1.spice

.param tper=50n win=6.2n vheld=0.25
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrs vrs 0 {vdd}
Iref vrs iref 10u
Vipg ipg 0 {vdd/2}
Xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias
Vib2 ib2 0 0.35

* CMFB clocks; d1a closes 0.5 ns after each even rising edge
Vp1 p1 0 dc {vdd} pulse({vdd} 0 {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp1b p1b 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp2 p2 0 dc 0 pulse(0 {vdd} {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vd1a d1a 0 pulse(0 {vdd} 0.5n 100p 100p {win} {2*tper})
Vd1ab d1ab 0 pulse({vdd} 0 0.5n 100p 100p {win} {2*tper})
Vd1b d1b 0 0
Vd1bb d1bb 0 {vdd}
Vri ri 0 0
Vrib rib 0 {vdd}

* Co a charged from 20 to 45 ns of each 100 ns through a track gate; the held value
* alternates in sign
Vpr pr 0 pulse(0 {vdd} 20n 100p 100p 25n {2*tper})
Vprb prb 0 pulse({vdd} 0 20n 100p 100p 25n {2*tper})
Vhp hp 0 pulse({vcm+vheld/2} {vcm-vheld/2} 50n 100p 100p {2*tper} {4*tper})
Vhn hn 0 pulse({vcm-vheld/2} {vcm+vheld/2} 50n 100p 100p {2*tper} {4*tper})
xpp hp coap pr prb vdd 0 tgate wn=20u wp=60u l=0.3u nf=6
xpn hn coan pr prb vdd 0 tgate wn=20u wp=60u l=0.3u nf=6

* Co of both banks, bottom plates at vss as in the sampler
XCoap coap 0 cap_cmim w=51.58u l=51.58u
XCoan coan 0 cap_cmim w=51.58u l=51.58u
XCobp cobp 0 cap_cmim w=51.58u l=51.58u
XCobn cobn 0 cap_cmim w=51.58u l=51.58u
* int2's R2 into its virtual ground
XR2p v1p vcm 0 rppd w=1u l=38.2u m=1 b=0
XR2n v1n vcm 0 rppd w=1u l=38.2u m=1 b=0

Xint1 vcm vcm v1p v1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb ri rib p1 p1b p2 p2b
+ vcm ib1 vb1 vdd 0 int1

.control
save coap coan
let vh = 0.25
let k = 0
while k < 2
  if k = 1
    let vh = 0.5
    alter @vhp[pulse] = [ 0.85 0.35 50n 100p 100p 100n 200n ]
    alter @vhn[pulse] = [ 0.35 0.85 50n 100p 100p 100n 200n ]
  end
  tran 0.05n 1.3u 0 0.1n
  let co = v(coap) - v(coan)
  let sum = 0
  let j = 9
  while j < 13
    let th = j*100n - 56n
    let tr = j*100n + 0.5n + 6.2n + 1n
    meas tran held find co at=$&th
    meas tran left find co at=$&tr
    let sum = sum + left/held
    let j = j + 1
  end
  let r = 25*sum
  if k = 0
    echo "residue_pct = $&r"
  else
    echo "residue_large_pct = $&r"
  end
  let k = k + 1
end
.endc
.end

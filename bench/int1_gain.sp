* int1_gain: OTA1's DC gain and the integrator's unity-gain frequency, on int1 alone
*
* int1 is biased by the bench alone: 10 uA into ib, and for the CMFB reference vb a replica of
* one OTA1 sink unit (an NMOS diode, 2.5u/1u, fed 10 uA), as the bias cell makes it. The OTA
* output and the C1 net are joined, v1 drives int2's R2 into a virtual ground, the inputs sit at
* vcm through 100 Ohm. Track phase: the d1 and reset gates are open.
* The CMFB settles in a transient with its clocks running; an inductor (a DC short, open at
* 1 kHz and above) then holds vcmfb at the settled value for the .op and .ac (design review R7).
* Figures: dc_gain_db = (o1p - o1n)/(g1p - g1n) at 1 kHz; ugf_mhz, where |v1/vin| falls to 1
* (1/(2 pi R1 C1) by design); op_dev_mv, the larger of the vcmfb and output common-mode moves
* from the settled transient to the held .op.

.include spice/int1.spice

.param tper=50n
* convergence: 1 Gohm from every node to ground, nothing in the band
.option rshunt=1e9

Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 dc {vdd} pwl(0 0 20n {vdd})
Iib vrs ib 10u
Ivb vrs vb 10u
XMr vb vb 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* CMFB clocks through 100 Ohm: p1 while clk is high, p2 while low, 0.5 ns apart; their DC values
* (p1 closed) are the frozen state of .op and .ac
Vp1 p1s 0 dc {vdd} pulse({vdd} 0 {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp1b p1bs 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp2 p2s 0 dc 0 pulse(0 {vdd} {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vp2b p2bs 0 dc {vdd} pulse({vdd} 0 {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Rp1 p1s p1 100
Rp1b p1bs p1b 100
Rp2 p2s p2 100
Rp2b p2bs p2b 100

* d1 and reset gates open; the dump gates' outer terminals at vcm, where Co's top plates sit
Vd1a d1a 0 0
Vd1ab d1ab 0 {vdd}
Vd1b d1b 0 0
Vd1bb d1bb 0 {vdd}
Vri ri 0 0
Vrib rib 0 {vdd}
Vcoap coap vcm 0
Vcoan coan vcm 0
Vcobp cobp vcm 0
Vcobn cobn vcm 0

* differential input, 1 V in all, through 100 Ohm
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac 0.5 180
Rip sp vinp 100
Rin sn vinn 100

Xint1 vinp vinn o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb ri rib p1 p1b p2 p2b
+ vcm ib vb vdd 0 int1

Vjp v1p o1p 0
Vjn v1n o1n 0
XR2p v1p vcm 0 rppd w=1u l=38.2u m=1 b=0
XR2n v1n vcm 0 rppd w=1u l=38.2u m=1 b=0

Lhold xint1.vcmfb hold 1e6
Vhold hold 0 {vdd/3}

.control
set width=250
save v(o1p) v(o1n) v(xint1.vcmfb) v(vb)
op
let vbv = v(vb)
alter vhold dc = vbv

* Settle the CMFB, then hold it there. The transient starts from zero with the supplies ramped
* over 20 ns (uic), as pm1's does: started from the .op, it stopped within its first
* picoseconds at tt on the extracted int1 with OTA1's 70u/0.5u pair.
tran 0.25n 2u 0 uic
let ocm = v(o1p)/2+v(o1n)/2
meas tran vcmfb_tr avg v(xint1.vcmfb) from=1.9u to=1.95u
meas tran ocm_tr avg ocm from=1.9u to=1.95u
set vcmfb_s = "$&vcmfb_tr"
set ocm_s = "$&ocm_tr"
alter vhold dc = $vcmfb_s
op
let dev = 1000*abs(v(xint1.vcmfb)-$vcmfb_s)
let dev2 = 1000*abs(v(o1p)/2+v(o1n)/2-$ocm_s)
if dev2 > dev
  let dev = dev2
end
let vcmfb_v = v(xint1.vcmfb)
let ocm_v = v(o1p)/2+v(o1n)/2
set dev_s = "$&dev"
set vcmfb_v_s = "$&vcmfb_v"
set ocm_v_s = "$&ocm_v"

* the gains
save all
ac dec 40 1e3 1e9
let aota = (v(o1p)-v(o1n))/(v(xint1.g1p)-v(xint1.g1n))
let a0 = db(aota[0])
let hint = db((v(v1p)-v(v1n))/(v(sp)-v(sn)))
meas ac fu when hint=0 cross=1
let ugf = fu/1e6
echo "dc_gain_db = $&a0"
echo "ugf_mhz = $&ugf"
echo "op_dev_mv = $dev_s"
echo "vcmfb_v = $vcmfb_v_s"
echo "ocm_v = $ocm_v_s"
.endc
.end

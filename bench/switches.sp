emejit switches: Ron against signal of every gate use, and the sampler's held output

* Part 1. Ron of each switch use against signal, 0.3 to 0.9 V (0.6 V +- 0.3 V; index 6 is
* 0.6 V, the virtual-ground and common-mode level), from the current through a 1 mV source
* across a fully-on switch, each sized and fingered as in its cell. The boosted NMOS gates
* (trk, d1) sit at the level that their gboost reached in part 2 at this corner; smp is the
* NMOS to vss at 0 V.
vrs rs 0 0.6
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
venk enk 0 {vdd}
vend end 0 {vdd}
xrtrk rs ntrk enk 0 vdd 0 tgate wn=16.5u wp=50u l=0.3u nf=5
xrsmp nsmp 0 vdd 0 nswitch wn=60u l=0.13u nf=6
xrout rs nout vdd 0 vdd 0 tgate wn=1.5u wp=4.5u l=0.3u
xrd1 rs nd1 end 0 vdd 0 tgate wn=25u wp=50u l=0.3u nf=5
xrd2 rs nd2 vdd 0 vdd 0 tgate wn=9.9u wp=30u l=0.3u nf=3
xrrst rs nrst vdd 0 vdd 0 tgate wn=1.5u wp=4.5u l=0.3u
xrcm rs ncm vdd 0 vdd 0 tgate wn=1u wp=3u l=0.3u
vmtrk ntrk rs 1m
vmsmp nsmp 0 1m
vmout nout rs 1m
vmd1 nd1 rs 1m
vmd2 nd2 rs 1m
vmrst nrst rs 1m
vmcm ncm rs 1m

.include spice/sampler.spice

* Part 2. The sampler with ideal phases (design notes, section "Phases"), T = 50 ns,
* Ds = 10 ns, tn = 0.75 ns, 0.1 ns edges. Bank a samples at 10 ns + 2kT, bank b
* at 60 ns + 2kT. v2 is a 1 MHz sine of 0.25 V peak per side (0.5 V peak
* differential), coherent with 20 samples a period.
.param fsig=1meg
vv2p v2p 0 sin({vcm} 0.25 {fsig})
vv2n v2n 0 sin({vcm} -0.25 {fsig})
* bank a: smp low 10..10.75 ns; trk high 60.75..110.3 ns; out, d2 high 10.75..50.3 ns; d1 high 50.75..59.25 ns
vsmpa  smpa  0 pulse({vdd} 0 10n 0.1n 0.1n 0.65n 100n)
vsmpab smpab 0 pulse(0 {vdd} 10n 0.1n 0.1n 0.65n 100n)
vtrka  trka  0 pulse({vdd} 0 10.3n 0.1n 0.1n 50.35n 100n)
vtrkab trkab 0 pulse(0 {vdd} 10.3n 0.1n 0.1n 50.35n 100n)
vouta  outa  0 pulse(0 {vdd} 10.75n 0.1n 0.1n 39.45n 100n)
voutab outab 0 pulse({vdd} 0 10.75n 0.1n 0.1n 39.45n 100n)
vd1a   d1a   0 pulse(0 {vdd} 50.75n 0.1n 0.1n 8.4n 100n)
vd1ab  d1ab  0 pulse({vdd} 0 50.75n 0.1n 0.1n 8.4n 100n)
* bank b: the same, 50 ns later (trk b is high 10.75..60.3 ns, d1 b 0.75..9.25 ns)
vsmpb  smpb  0 pulse({vdd} 0 60n 0.1n 0.1n 0.65n 100n)
vsmpbb smpbb 0 pulse(0 {vdd} 60n 0.1n 0.1n 0.65n 100n)
vtrkb  trkb  0 pulse(0 {vdd} 10.75n 0.1n 0.1n 49.45n 100n)
vtrkbb trkbb 0 pulse({vdd} 0 10.75n 0.1n 0.1n 49.45n 100n)
voutb  outb  0 pulse(0 {vdd} 60.75n 0.1n 0.1n 39.45n 100n)
voutbb outbb 0 pulse({vdd} 0 60.75n 0.1n 0.1n 39.45n 100n)
vd1b   d1b   0 pulse(0 {vdd} 0.75n 0.1n 0.1n 8.4n 100n)
vd1bb  d1bb  0 pulse({vdd} 0 0.75n 0.1n 0.1n 8.4n 100n)

xdut v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd 0 sampler

* int1 and int2 summing nodes as ideal 0.6 V sources, reached through the d1 and
* d2 gates that int1 and int2 hold (the d1 gate crosses over: coXn onto g1p, but
* with ideal sources the crossing does not matter here)
vg1 g1 0 0.6
vg2 g2 0 0.6
xbd1a d1a d1ab d1ah vdd 0 gboost cb=9u
xbd1b d1b d1bb d1bh vdd 0 gboost cb=9u
cwd1a d1ah 0 20f
cwd1b d1bh 0 20f
xd1ap coap g1 d1ah d1ab vdd 0 tgate wn=25u wp=50u l=0.3u nf=5
xd1an coan g1 d1ah d1ab vdd 0 tgate wn=25u wp=50u l=0.3u nf=5
xd1bp cobp g1 d1bh d1bb vdd 0 tgate wn=25u wp=50u l=0.3u nf=5
xd1bn cobn g1 d1bh d1bb vdd 0 tgate wn=25u wp=50u l=0.3u nf=5
xd2ap cfap g2 outa outab vdd 0 tgate wn=9.9u wp=30u l=0.3u nf=3
xd2an cfan g2 outa outab vdd 0 tgate wn=9.9u wp=30u l=0.3u nf=3
xd2bp cfbp g2 outb outbb vdd 0 tgate wn=9.9u wp=30u l=0.3u nf=3
xd2bn cfbn g2 outb outbb vdd 0 tgate wn=9.9u wp=30u l=0.3u nf=3

* 1 Gohm from each top plate to vcm gives the DC sweep of part 1 a defined
* operating point (tops float while their gates are off); over a 40 ns hold it
* moves a held value by 1e-5 of itself.
rlcoap coap vcm 1g
rlcoan coan vcm 1g
rlcobp cobp vcm 1g
rlcobn cobn vcm 1g
rlcfap cfap vcm 1g
rlcfan cfan vcm 1g
rlcfbp cfbp vcm 1g
rlcfbn cfbn vcm 1g
* and 10 Gohm on each output (2 uV of droop over a hold)
rlvp voutp vcm 10g
rlvn voutn vcm 10g

* next stage: 0.5 pF cap_cmim per side (18.21 um square), reset to vcm by an
* ideal switch from 2 to 6 ns after each rising edge, while no bank drives vout
xclp voutp 0 cap_cmim w=18.21u l=18.21u m=1
xcln voutn 0 cap_cmim w=18.21u l=18.21u m=1
vrst rst 0 pulse(0 1 2n 0.1n 0.1n 3.9n 50n)
srstp voutp vcm rst 0 swrst
srstn voutn vcm rst 0 swrst
.model swrst sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.control
* ---- part 2: held output against v2
save vdd voutp voutn vcm xdut.trkah xdut.trkbh d1ah d1bh xdut.xbta.pg xdut.xbtb.pg xbd1a.pg xbd1b.pg
tran 0.05n 2.15u 0 0.1n
meas tran vcmv find v(vcm) at=10n
* samples k = 2 .. 41 (two whole periods): taken at kT + Ds, read at (k+1)T - 0.1 ns
let n = 40
let sy = 0
let ss = 0
let sc = 0
let scm = 0
let k = 2
while k < n + 2
  let ts = k*50n + 10.05n
  let tr = (k+1)*50n - 0.1n
  meas tran yp find v(voutp) at=$&tr
  meas tran yn find v(voutn) at=$&tr
  let y = yp - yn
  let th = 2*pi*1meg*ts
  let sy = sy + y
  let ss = ss + y*sin(th)
  let sc = sc + y*cos(th)
  let scm = scm + (yp + yn)/2 - vcmv
  let k = k + 1
end
let a = 2*ss/n
let b = 2*sc/n
let c = sy/n
let amp = sqrt(a*a + b*b)
let held_gain = amp/0.5
let held_gain_err_pct = (held_gain/(4/4.5) - 1)*100
let held_delay_ns = -atan(b/a)/(2*pi*1meg)/1n
let held_offset_mv = c*1000
let held_cm_mv = scm/n*1000
* largest deviation of the held samples from the fitted sine (a straight line
* against v2 taken held_delay_ns earlier): the sampler's non-linearity
let emax = 0
let k = 2
while k < n + 2
  let ts = k*50n + 10.05n
  let tr = (k+1)*50n - 0.1n
  meas tran yp find v(voutp) at=$&tr
  meas tran yn find v(voutn) at=$&tr
  let th = 2*pi*1meg*ts
  let e = abs(yp - yn - a*sin(th) - b*cos(th) - c)
  if e > emax
    let emax = e
  end
  let k = k + 1
end
let held_err_mv = emax*1000
echo "held_gain = $&held_gain"
echo "held_gain_err_pct = $&held_gain_err_pct"
echo "held_delay_ns = $&held_delay_ns"
echo "held_offset_mv = $&held_offset_mv"
echo "held_cm_mv = $&held_cm_mv"
echo "held_err_mv = $&held_err_mv"

* boosted gate levels, in the second period (steady state): trk a is high from 160.75 to
* 210.3 ns, d1 a from 150.75 to 159.25 ns
meas tran vtrk_h find v(xdut.trkah) at=205n
meas tran vd1_h find v(d1ah) at=158.5n
echo "boost_trk_v = $&vtrk_h"
echo "boost_d1_v = $&vd1_h"
* largest voltage across any gate oxide of the boosted switches and their gboost cells: a
* boosted line or the gate of its precharge device against vss (the switch NMOS bulk, the
* pull-down's gate), and vdd against a line's undershoot
let ox = 0
foreach node xdut.trkah xdut.trkbh d1ah d1bh xdut.xbta.pg xdut.xbtb.pg xbd1a.pg xbd1b.pg
  let ox = max(ox, vecmax(v($node)))
  let ox = max(ox, v(vdd)[0] - vecmin(v($node)))
end
echo "gate_oxide_max_v = $&ox"

* ---- part 1: Ron against signal
save all
alter venk dc = vtrk_h
alter vend dc = vd1_h
dc vrs 0.3 0.9 0.05
let r_trk = 1m/abs(i(vmtrk))
let r_smp = 1m/abs(i(vmsmp))
let r_out = 1m/abs(i(vmout))
let r_d1 = 1m/abs(i(vmd1))
let r_d2 = 1m/abs(i(vmd2))
let r_rst = 1m/abs(i(vmrst))
let r_cm = 1m/abs(i(vmcm))
let rmax = vecmax(r_trk)
let rmin = vecmin(r_trk)
let rmid = r_trk[6]
let rratio = rmax/rmin
echo "ron_trk_max_ohm = $&rmax"
echo "ron_trk_min_ohm = $&rmin"
echo "ron_trk_vcm_ohm = $&rmid"
echo "ron_trk_ratio = $&rratio"
let rmax = vecmax(r_out)
let rmin = vecmin(r_out)
let rmid = r_out[6]
let rratio = rmax/rmin
echo "ron_out_max_ohm = $&rmax"
echo "ron_out_min_ohm = $&rmin"
echo "ron_out_vcm_ohm = $&rmid"
echo "ron_out_ratio = $&rratio"
let rmax = vecmax(r_d1)
let rmin = vecmin(r_d1)
let rmid = r_d1[6]
let rratio = rmax/rmin
echo "ron_d1_max_ohm = $&rmax"
echo "ron_d1_min_ohm = $&rmin"
echo "ron_d1_vcm_ohm = $&rmid"
echo "ron_d1_ratio = $&rratio"
let rmax = vecmax(r_d2)
let rmin = vecmin(r_d2)
let rmid = r_d2[6]
let rratio = rmax/rmin
echo "ron_d2_max_ohm = $&rmax"
echo "ron_d2_min_ohm = $&rmin"
echo "ron_d2_vcm_ohm = $&rmid"
echo "ron_d2_ratio = $&rratio"
let rmax = vecmax(r_rst)
let rmin = vecmin(r_rst)
let rmid = r_rst[6]
let rratio = rmax/rmin
echo "ron_rst_max_ohm = $&rmax"
echo "ron_rst_min_ohm = $&rmin"
echo "ron_rst_vcm_ohm = $&rmid"
echo "ron_rst_ratio = $&rratio"
let rmax = vecmax(r_cm)
let rmin = vecmin(r_cm)
let rmid = r_cm[6]
let rratio = rmax/rmin
echo "ron_cm_max_ohm = $&rmax"
echo "ron_cm_min_ohm = $&rmin"
echo "ron_cm_vcm_ohm = $&rmid"
echo "ron_cm_ratio = $&rratio"
let rsmp = r_smp[0]
* the curves, for the plot that doc/plots.py draws (switch-ron.png)
set wr_singlescale
wrdata ron.txt r_trk r_smp r_out r_d1 r_d2 r_rst r_cm
echo "ron_smp_ohm = $&rsmp"
* time constants with nominal capacitors: track (Co or Cf through trk, the
* shared bottom through smp with both), d1 (Co through d1 and smp), d2, out
* (Co in series with CL), reset (C1 = 8.9 pF, C2 = 2 pF), cmfb (0.5 pF)
let tau_trk = (vecmax(r_trk)*4p + rsmp*8p)/1n
let tau_trk_ratio = (vecmax(r_trk)*4 + rsmp*8)/(vecmin(r_trk)*4 + rsmp*8)
let tau_d1 = (r_d1[6] + rsmp)*4p/1n
let tau_d1_max = (vecmax(r_d1) + rsmp)*4p/1n
let tau_d2 = (vecmax(r_d2) + rsmp)*4p/1n
let tau_out = (vecmax(r_out) + rsmp)*(4p*0.5p/4.5p)/1n
let tau_rst1 = vecmax(r_rst)*8.9p/1n
let tau_cm = vecmax(r_cm)*0.5p/1n
echo "tau_trk_ns = $&tau_trk"
echo "tau_trk_ratio = $&tau_trk_ratio"
echo "tau_d1_ns = $&tau_d1"
echo "tau_d1_max_ns = $&tau_d1_max"
echo "tau_d2_ns = $&tau_d2"
echo "tau_out_ns = $&tau_out"
echo "tau_rst1_ns = $&tau_rst1"
echo "tau_cmfb_ns = $&tau_cm"

.endc
.end

emejit switches: Ron against signal of every gate use, and the sampler's held output

* Part 1. Ron of each switch use against signal, 0.3 to 0.9 V (0.6 V +- 0.3 V; index 6 is
* 0.6 V, the virtual-ground and common-mode level), from the current through a 1 mV source
* across a fully-on switch, each sized and fingered as in its cell. The boosted NMOS gates
* (trk, d1) sit at the level that their gboost reached in part 2 at this corner; smp is the
* NMOS to vss at 0 V. bench/switches_post.py picks the worst of each curve (ron.txt) and
* forms the time constants.
vrs rs 0 0.6
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vcm vcm 0 {vcm}
venk enk 0 {vdd}
vend end 0 {vdd}
xrtrk rs ntrk enk 0 vdd 0 tgate wn=20u wp=60u l=0.3u nf=6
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
.include spice/int1.spice
.include spice/int2.spice
.include bench/nextstage.spice

* convergence: 1 Gohm from every node to ground (the switched-capacitor CMFBs have no DC path, and
* off gates leave the held top plates almost floating); on the 0.5 pF load it takes 8e-5 of a held
* value over a 40 ns hold, the same fraction at every level (a gain, which the sine fit absorbs)
.option rshunt=1e9

* Part 2. The sampler among its real neighbours, with ideal phases (design notes, section
* "Phases"), T = 50 ns, Ds = 10 ns, tn = 0.75 ns, 0.1 ns edges. Bank a samples at 10 ns + 2kT,
* bank b at 60 ns + 2kT.
*  - v2 is int2's output (spice/int2.spice: OTA2, its CMFB, R2, C2, the d2 gates): int2's input
*    v1 is driven from a source through a resistor (below), so that v2 at the sampling instants
*    is a 1 MHz sine of about 0.25 V peak per side, coherent with 20 samples a period.
*  - The d2 gates (inside int2) dump Cf into OTA2's summing nodes, as in the loop, so v2 steps by
*    -2 x its held value after each sample and int2's input ramps it to the next one.
*  - The d1 gates (inside int1, the extracted int1 as in every bench) dump Co into OTA1's summing
*    nodes. int1's input is a sine of about the held output's amplitude and phase, as in the loop
*    (where int1 integrates the input less the held output), so that v1 of int1 stays within its
*    loop swing instead of integrating the whole held sine.
*  - The load is the next stage (bench/nextstage.spice), reset by its own gates: rh a pulse to
*    1.5 V and rlb its PMOS complement, from 2 to 6 ns after each rising edge, as in the fixture.
* Bias: the bias cell from iref = 10 uA. The transient starts from zero (uic) with vdd ramped over
* 20 ns, as in the pm benches, and the CMFBs settle in the first microsecond, before the sine.
.param tper=50n fsig=1meg
.param tsig0=1u tramp=1u
* int2's input (per side, around vcm): a sine whose amplitude grows over tramp (a raised cosine,
* which keeps a step at Nyquist out of int2's dump loop, below), reaching v(av1); with the d2 dumps
* (a2 = 2) the held samples of v2 follow v1 as v2(k+1) + v2(k) = (1/(R2 C2)) x integral of v1 over
* the period, so v2's amplitude goes with 1/((R2 + rsrc2) C2). The control block sets v(av1) to
* 0.214 V x (R2 + rsrc2) C2 / 20.21 ns (its value at tt, where 0.214 V gives v2 0.25 V peak a side
* at the samples) from the R2 replica below and int2's C2 at this corner, so that v2 is the same
* 0.25 V peak a side at every corner (the post script prints v2_amp_v). The source resistance
* rsrc2 = 200 ohm stands for OTA1's output, about its open-loop output resistance at the loop's
* crossover.
* int2's dump loop alone has its pole at z = 1 - a2 = -1 (in the loop, int1 closes the loop that
* moves it inside), and the parasitic capacitance on Cf's top plate puts it just outside: a
* Nyquist-rate error grows by about 3.5 % a period at tt. From the smooth start it stays below
* 0.05 mV over this run; the post script prints it (held_alt_mv, the bank-alternating part of the
* held samples' deviation).
.param rsrc2=200
Vav1 av1 0 0.214
Bv1p v1s_p 0 v = {vcm} + v(av1)*(time < {tsig0} ? 0 : (time < {tsig0+tramp} ? 0.5*(1-cos(pi*(time-{tsig0})/{tramp})) : 1))*sin(2*pi*{fsig}*time)
Bv1n v1s_n 0 v = {vcm} - v(av1)*(time < {tsig0} ? 0 : (time < {tsig0+tramp} ? 0.5*(1-cos(pi*(time-{tsig0})/{tramp})) : 1))*sin(2*pi*{fsig}*time)
Rs2p v1s_p v1p {rsrc2}
Rs2n v1s_n v1n {rsrc2}
* int1's input: the held output's amplitude x Co R1 / T (int1's dump against its input) a side,
* 0.245 V at tt, scaled with R1 Co like v(av1), and 0.116 rad behind v2 (the held sample's delay
* to the middle of the period)
.param xph=-0.116
Vax ax 0 0.245
Bxp xps 0 v = {vcm} + v(ax)*(time < {tsig0} ? 0 : (time < {tsig0+tramp} ? 0.5*(1-cos(pi*(time-{tsig0})/{tramp})) : 1))*sin(2*pi*{fsig}*time+{xph})
Bxn xns 0 v = {vcm} - v(ax)*(time < {tsig0} ? 0 : (time < {tsig0+tramp} ? 0.5*(1-cos(pi*(time-{tsig0})/{tramp})) : 1))*sin(2*pi*{fsig}*time+{xph})
* through the signal source's 50 ohm a side, as in bench/fixture.spice
Rsxp xps xp 50
Rsxn xns xn 50
* lone rppd replicas of R1 and R2 (int1, int2 geometry), to read their resistance at this corner
Vr1 r1a 0 dc 0.1
XRr1 r1a r1b 0 rppd w=1u l=53.6u m=1 b=0
Vr1b r1b 0 0
Vr2 r2a 0 dc 0.1
XRr2 r2a r2b 0 rppd w=1u l=38.2u m=1 b=0
Vr2b r2b 0 0

Iref vdd iref 10u
Vipg ipg 0 {vdd/2}
xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias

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
* CMFB clocks (design notes): p1 from kT + tn to kT + Ds - tn, p2 from kT + Ds + 2tn to (k+1)T
vp1  p1  0 pulse(0 {vdd} 0.75n 0.1n 0.1n 8.4n 50n)
vp1b p1b 0 pulse({vdd} 0 0.75n 0.1n 0.1n 8.4n 50n)
vp2  p2  0 pulse(0 {vdd} 11.5n 0.1n 0.1n 38.3n 50n)
vp2b p2b 0 pulse({vdd} 0 11.5n 0.1n 0.1n 38.3n 50n)
* integrator reset open
vri  ri  0 0
vrib rib 0 {vdd}

xdut v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd 0 sampler
* int2: v2 = its C2 net joined to OTA2's output; d2X closes with outX
xint2 v1p v1n v2p v2n v2p v2n cfap cfan cfbp cfbn outa outab outb outbb
+ ri rib p1 p1b p2 p2b vcm ib2 vb2 vdd 0 int2
* int1: its OTA output joined to its C1 net (w1)
xint1 xp xn w1p w1n w1p w1n coap coan cobp cobn d1a d1ab d1b d1bb
+ ri rib p1 p1b p2 p2b vcm ib1 vb1 vdd 0 int1

* next stage (bench/nextstage.spice): reset to vcm from 2 to 6 ns after each rising edge, while
* no bank drives vout, by its own gates (rh to a fixed 1.5 V, rlb the PMOS complement)
.param vrh=1.5
vrh  rh  0 pulse(0 {vrh} 2n 100p 100p 3.9n 50n)
vrlb rlb 0 pulse({vdd} 0 2n 100p 100p 3.9n 50n)
xload voutp voutn vcm rh rlb vdd 0 nextstage

.control
set wr_singlescale
set wr_vecnames
* ---- the sources' amplitudes at this corner, from R1, R2, Co and C2 (a DC solution of the bench)
save i(vr1b) i(vr2b)
dc vr1 0.1 0.1 0.1
let res_1 = 0.1/abs(i(vr1b))
let res_2 = 0.1/abs(i(vr2b))
let cap_2 = @c.xint2.xc2p.c1[capacitance]
let cap_o = @c.xdut.xcoap.c1[capacitance]
let av1v = 0.214*(res_2 + 200)*cap_2/20.21n
let axv = 0.245*res_1*cap_o/55.35n
alter vav1 dc = av1v
alter vax dc = axv
let res_1_k = res_1/1000
let res_2_k = res_2/1000
echo "res_1_kohm = $&res_1_k"
echo "res_2_kohm = $&res_2_k"
echo "src_v2_v = $&av1v"
echo "src_int1_v = $&axv"
* ---- part 2: held output against v2, from a transient that settles the CMFBs for 1 us, grows the
* sine over the next 1 us and takes its 40 samples (two whole periods of the sine) after that:
* bench/switches_post.py reads switches.dat (held samples at edges 60 .. 99)
save vdd vcm voutp voutn v2p v2n w1p w1n v1p v1n xdut.trkah xdut.trkbh xint1.d1ah xint1.d1bh
+ xdut.xbta.pg xdut.xbtb.pg xint1.xbd1a.pg xint1.xbd1b.pg
tran 0.05n 5.05u 0 0.1n uic
wrdata switches.dat v(vdd) v(vcm) v(voutp) v(voutn) v(v2p) v(v2n) v(w1p) v(w1n) v(v1p) v(v1n)
wrdata boost.dat v(vdd) v(xdut.trkah) v(xdut.trkbh) v(xint1.d1ah) v(xint1.d1bh) v(xdut.xbta.pg) v(xdut.xbtb.pg) v(xint1.xbd1a.pg) v(xint1.xbd1b.pg)

* boosted gate levels in the last sine period, for part 1: trk a is high from 4060.75 to 4110.3 ns,
* d1 a from 4050.75 to 4059.25 ns
meas tran vtrk_h find v(xdut.trkah) at=4105n
meas tran vd1_h find v(xint1.d1ah) at=4058.5n
echo "boost_trk_v = $&vtrk_h"
echo "boost_d1_v = $&vd1_h"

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
* the curves: for bench/switches_post.py and the plot that doc/plots.py draws (switch-ron.png);
* no header line, which doc/plots.py does not expect
unset wr_vecnames
wrdata ron.txt r_trk r_smp r_out r_d1 r_d2 r_rst r_cm
.endc
.end

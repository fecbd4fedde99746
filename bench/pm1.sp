* pm1: loop gain of OTA1 in the first integrator, track and dump phases, CMFB settled first
*
* int1 with its own R1, C1, switches and CMFB, fed by the bias cell (iref = 10 uA from vdd).
* Loads: v1 drives int2 (spice/int2.spice: R2 into OTA2's summing node, with OTA2 in its C2
* feedback and its CMFB), whose v2 drives the sampler (spice/sampler.spice) with bank b tracking
* (Co_b + Cf_b = 8 pF a side through its track gates) and the next stage on vout
* (bench/nextstage.spice, its reset gates held off). In the dump phase bank a's d1 gates are
* closed and hang bank a's Co (4 pF, its bottom plate at vss through the closed smp gate) on each
* summing node; bank a's track, out and d2 gates are open. The inputs sit at vcm (the input source
* is an AC ground).
* Method: Middlebrook's double injection at the join of the OTA output (o1) and the C1 net (v1),
* which int1 brings out as two ports: a series voltage source and a shunt current source on each
* side, driven in antiphase for the differential loop and in phase for the common-mode loop (the
* CMFB senses v1, so the common-mode loop also passes the break). The sources carry no DC, so the
* bias does not move.
* Bias (design review R7): the switched-capacitor CMFB has no DC path once the switches are frozen.
* A transient with the CMFB clocks running settles it; an inductor (a DC short, open in the AC
* band) then holds its node at the settled value for the frozen .op and .ac; int2's CMFB likewise.
* op_dev_mv = the largest of the |vcmfb| and |output common mode| differences of int1 and int2,
* .op against transient, in mV, over both phases (bench/pm_post.py).
* Frozen CMFB phase: p1 (Ct on vcm/vbias); the dump happens while clk is high (p1).
* Figures: pm_deg = the lower of the two phases' margins; ugf_mhz, dc_gain_db (OTA1's differential
* gain at 1 kHz with its integrator load) of the phase with the lower margin; cm_pm_deg, the lower
* common-mode margin of the two; op_dev_mv, the larger of the two phases'. The deck prints each
* phase's figures with the suffix _track or _dump, and bench/pm_post.py picks these from them.

.include spice/int1.spice
.include spice/int2.spice
.include spice/sampler.spice
.include bench/nextstage.spice

.param tper=50n
* convergence: a shunt from every node to ground (the off switches leave Co's top plates and the
* frozen CMFB plates almost floating), nothing in the AC band. gmin 1e-11 S (ten
* times ngspice's default) across each junction: with int2 frozen behind int1 (two integrators
* with no DC feedback in a row) the .op at the default stopped in source stepping at tt and fell
* back to a transient op that left every output at 0 V; 1e-11 S is nothing in the AC band either.
* With C2 at 2.05 pF the dump phase's .op failed that way again at tt, so the shunts are 100 Mohm
* (10 nA at most): the margins stay within 0.4 degree, and the 1 kHz gain reads 1.2 dB lower.
.option rshunt=1e8 gmin=1e-11

Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 dc {vdd} pwl(0 0 20n {vdd})
Iref vrs iref 10u
Vipg ipg 0 {vdd/2}
Xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias

* CMFB clocks: p1 while clk is high, p2 while low, 0.5 ns non-overlap; the DC values (p1 closed)
* are the frozen state of .op and .ac
Vp1 p1 0 dc {vdd} pulse({vdd} 0 {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp1b p1b 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp2 p2 0 dc 0 pulse(0 {vdd} {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
* bank a's dump gates: set per phase in the control block; bank b's open; reset open
Vd1a d1a 0 dc 0 pulse(0 0 30n 100p 100p 10u 20u)
Vd1ab d1ab 0 dc {vdd} pulse({vdd} {vdd} 30n 100p 100p 10u 20u)
* Bank a's boosted d1 line and bank b's boosted track line (gboost) float while their phases are
* high: their charge sits on each cell's own boost capacitor CB (from the line to the kick node,
* which the cell drives to vdd) and on the gate capacitance of their switches. In the transient the
* phases run as in the loop, so that each gboost kicks its line every other period: in the dump
* phase d1a is high from 70 to 78.4 ns of every 100 ns, and its line is read 7 ns after its last
* rise before the CMFB's averaging window (near the end of its window); trkb is high from 30 to
* 79.5 ns of every 100 ns, read 45 ns after its last rise (near the end of a track window). The frozen
* runs hold each line at its level, or 0 V, through an inductor: a DC short that sets the level
* for the .op, open in the AC band, so that in the .ac the line moves through CB and the gates as
* it does in the loop. The series resistors are 1e15 ohm during each transient and 1 ohm after.
Lhd1 xint1.d1ah nhd1 1e6
Rhd1 nhd1 vhd1 1e15
Vhd1 vhd1 0 0
Vd1b d1b 0 0
Vd1bb d1bb 0 {vdd}
Vri ri 0 0
Vrib rib 0 {vdd}
* the sampler: bank a's bottom plates at vss (smp closed), its track and out gates open; bank b
* tracking v2; int2's d2 gates open
Vsmpa smpa 0 {vdd}
Vsmpab smpab 0 0
Vtrka trka 0 0
Vtrkab trkab 0 {vdd}
Vouta outa 0 0
Voutab outab 0 {vdd}
Vsmpb smpb 0 {vdd}
Vsmpbb smpbb 0 0
Vtrkb trkb 0 dc {vdd} pulse(0 {vdd} 30n 100p 100p 49.4n 100n)
Vtrkbb trkbb 0 dc 0 pulse({vdd} 0 30n 100p 100p 49.4n 100n)
Voutb outb 0 0
Voutbb outbb 0 {vdd}
Vd2 d2 0 0
Vd2b d2b 0 {vdd}
Lhtb xsmp.trkbh nhtb 1e6
Rhtb nhtb vhtb 1e15
Vhtb vhtb 0 0

Xint1 vcm vcm o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb ri rib p1 p1b p2 p2b
+ vcm ib1 vb1 vdd 0 int1

* int2 on v1 (its OTA output joined to its C2 net: v2), the sampler on v2, the next stage on vout
Xint2 v1p v1n v2p v2n v2p v2n cfap cfan cfbp cfbn d2 d2b d2 d2b ri rib p1 p1b p2 p2b
+ vcm ib2 vb2 vdd 0 int2
Xsmp v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd 0 sampler
Vrh rh 0 0
Vrlb rlb 0 {vdd}
Xload voutp voutn vcm rh rlb vdd 0 nextstage

* loop break at the o1/v1 join: V(v1) - V(o1) = vx, ix injected into o1
Vxp v1p o1p dc 0 ac 0
Vxn v1n o1n dc 0 ac 0 180
Ixp 0 o1p dc 0 ac 0
Ixn 0 o1n dc 0 ac 0 180
* CMFB node hold: DC short to a source set to the transient's settled value
Lhold xint1.vcmfb hold 1e6
Vhold hold 0 {vdd/3}
Lhold2 xint2.vcmfb hold2 1e6
Vhold2 hold2 0 {vdd/3}

.control
set width=250
op
let vddv = v(vdd)
set vdd_s = "$&vddv"
foreach ph 0 1
  if $ph = 1
    set phname = dump
    alter vd1a dc = $vdd_s
    alter vd1ab dc = 0
    alter @vd1a[pulse] = [ 0 $vdd_s 70n 100p 100p 8.3n 100n ]
    alter @vd1ab[pulse] = [ $vdd_s 0 70n 100p 100p 8.3n 100n ]
  else
    set phname = track
    alter vd1a dc = 0
    alter vd1ab dc = $vdd_s
    alter @vd1a[pulse] = [ 0 0 30n 100p 100p 10u 20u ]
    alter @vd1ab[pulse] = [ $vdd_s $vdd_s 30n 100p 100p 10u 20u ]
    alter vhd1 dc = 0
  end
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vxn[acphase] = 180
  alter @ixn[acphase] = 180
  * ---- 1. start the hold at the bias cell's reference, then let the CMFB settle
  save v(o1p) v(o1n) v(xint1.vcmfb) v(vb1) v(xint1.d1ah) v(v2p) v(v2n) v(xint2.vcmfb) v(vb2) v(xsmp.trkbh)
  alter rhd1 = 1e15
  alter rhtb = 1e15
  op
  let vbv = v(vb1)
  alter vhold dc = vbv
  let vbv2 = v(vb2)
  alter vhold2 dc = vbv2
  * The settling transient starts from zero with the supplies ramped over 20 ns (uic), as in pm2:
  * started from the .op, it stopped within its first picoseconds at ss.
  tran 0.25n 2u 0 uic
  let ocm = v(o1p)/2+v(o1n)/2
  let ocm2 = v(v2p)/2+v(v2n)/2
  meas tran vcmfb_tr avg v(xint1.vcmfb) from=1.9u to=1.95u
  meas tran ocm_tr avg ocm from=1.9u to=1.95u
  meas tran vcmfb2_tr avg v(xint2.vcmfb) from=1.9u to=1.95u
  meas tran ocm2_tr avg ocm2 from=1.9u to=1.95u
  if $ph = 1
    meas tran boost_d1 find v(xint1.d1ah) at=1877n
    set d1_s = "$&boost_d1"
    alter vhd1 dc = $d1_s
    echo "boost_d1_v = $d1_s"
  end
  meas tran boost_trk find v(xsmp.trkbh) at=1875n
  set trk_s = "$&boost_trk"
  echo "boost_trk_v_$phname = $trk_s"
  alter vhtb dc = $trk_s
  set vcmfb_s = "$&vcmfb_tr"
  set ocm_s = "$&ocm_tr"
  set vcmfb2_s = "$&vcmfb2_tr"
  set ocm2_s = "$&ocm2_tr"
  * ---- 2. frozen .op from the settled CMFB nodes, the boosted lines held at their levels
  alter rhd1 = 1
  alter rhtb = 1
  alter vhold dc = $vcmfb_s
  alter vhold2 dc = $vcmfb2_s
  op
  let vcmfb_v = v(xint1.vcmfb)
  let ocm_v = v(o1p)/2+v(o1n)/2
  * each deviation, .op against transient, in mV: bench/pm_post.py takes the largest
  let dev_vcmfb = 1000*abs(vcmfb_v-$vcmfb_s)
  let dev_ocm = 1000*abs(ocm_v-$ocm_s)
  let dev_vcmfb2 = 1000*abs(v(xint2.vcmfb)-$vcmfb2_s)
  let dev_ocm2 = 1000*abs(v(v2p)/2+v(v2n)/2-$ocm2_s)
  echo "dev_vcmfb_mv_$phname = $&dev_vcmfb"
  echo "dev_ocm_mv_$phname = $&dev_ocm"
  echo "dev_vcmfb2_mv_$phname = $&dev_vcmfb2"
  echo "dev_ocm2_mv_$phname = $&dev_ocm2"
  set vcmfb_v_s = "$&vcmfb_v"
  set ocm_v_s = "$&ocm_v"
  echo "vcmfb_v_$phname = $vcmfb_v_s"
  echo "ocm_v_$phname = $ocm_v_s"
  * ---- 3. differential loop gain: voltage injection, then current injection
  save all
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = 1
  ac dec 40 1e3 2e9
  let tv = -(v(o1p)-v(o1n))/(v(v1p)-v(v1n))
  let aota = (v(o1p)-v(o1n))/(v(xint1.g1p)-v(xint1.g1n))
  set pv = $curplot
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @ixn[acmag] = 1
  ac dec 40 1e3 2e9
  let iv = (-i(vxp)+i(vxn))/2
  let ti = (1-iv)/iv
  let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=last
  meas ac phu find tph at=ugf
  let pmd = 180+phu
  let ugfm = ugf/1e6
  let a0 = db({$pv}.aota[0])
  set pm_s = "$&pmd"
  set ugf_s = "$&ugfm"
  set a0_s = "$&a0"
  * ---- 4. common-mode loop gain: the same injections in phase
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vxn[acphase] = 0
  alter @ixn[acphase] = 0
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = 1
  ac dec 40 1e3 2e9
  let tvc = -(v(o1p)+v(o1n))/(v(v1p)+v(v1n))
  set pc = $curplot
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 1
  alter @ixn[acmag] = 1
  ac dec 40 1e3 2e9
  let ivc = (-i(vxp)-i(vxn))/2
  let tic = (1-ivc)/ivc
  let tc = ({$pc}.tvc*tic-1)/({$pc}.tvc+tic+2)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  meas ac ugfc when tcdb=0 cross=last
  meas ac phuc find tcph at=ugfc
  let cpm = 180+phuc
  set cpm_s = "$&cpm"
  echo "pm_deg_$phname = $pm_s"
  echo "ugf_mhz_$phname = $ugf_s"
  echo "dc_gain_db_$phname = $a0_s"
  echo "cm_pm_deg_$phname = $cpm_s"
end
.endc
.end

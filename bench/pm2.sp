* pm2: loop gain of OTA2 in the second integrator, track and dump phases, CMFB settled first
*
* int2 with its own R2, C2, switches and CMFB, fed by the bias cell (iref = 10 uA from vdd), and
* its real load: the sampler (spice/sampler.spice) with bank b tracking v2 (trkb and smpb closed:
* Co_b + Cf_b = 8 pF a side through the track gates) and the next stage (bench/nextstage.spice:
* 0.5 pF a side with its reset gates, held off) on vout. In the
* dump phase bank a's d2 and out gates are closed with smpa: Cf_a (4 pF, bottom plate at vss) hangs
* on each summing node and Co_a drives vout. In the track phase bank a's d2 and out are open.
* int1's output drives R2 from a low impedance: here a source at vcm.
* Method: Middlebrook's double injection at the join of the OTA output (o2) and the C2 net (v2),
* which int2 brings out as two ports: a series voltage source and a shunt current source on each
* side, driven in antiphase for the differential loop and in phase for the common-mode loop (the
* CMFB senses v2, so the common-mode loop also passes the break). The sources carry no DC.
* Bias (design review R7): the switched-capacitor CMFB has no DC path once the switches are frozen.
* A transient with the CMFB clocks running settles it; an inductor (a DC short, open in the AC
* band) then holds its node at the settled value for the frozen .op and .ac. op_dev_mv = the larger
* of |vcmfb| and |output common mode| differences, .op against transient, in mV, over both phases
* (bench/pm_post.py).
* Frozen CMFB phase: p1 (Ct on vcm/vbias).
* Figures: pm_deg = the lower of the two phases' margins; ugf_mhz, dc_gain_db (OTA2's differential
* gain at 1 kHz with its integrator load) of the phase with the lower margin; cm_pm_deg, the lower
* common-mode margin of the two; op_dev_mv, the larger of the two phases'. The deck prints each
* phase's figures with the suffix _track or _dump, and bench/pm_post.py picks these from them.

.include spice/int2.spice
.include spice/sampler.spice
.include bench/nextstage.spice

.param tper=50n
* convergence: 1 Gohm from every node to ground (the off switches leave the held capacitors'
* top plates and the frozen CMFB plates almost floating); 0.6 nA at most, nothing in the AC band
.option rshunt=1e9

Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 dc {vdd} pwl(0 0 20n {vdd})
Iref vrs iref 10u
Vipg ipg 0 {vdd/2}
Xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias
* int1's bias input, as in the running circuit
Vib1 ib1 0 0.35

* CMFB clocks: p1 while clk is high, p2 while low, 0.5 ns non-overlap; the DC values (p1 closed)
* are the frozen state of .op and .ac
Vp1 p1 0 dc {vdd} pulse({vdd} 0 {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp1b p1b 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp2 p2 0 dc 0 pulse(0 {vdd} {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
* bank a: d2 and out set per phase in the control block, smp closed, trk open
Vd2a d2a 0 0
Vd2ab d2ab 0 {vdd}
Vouta outa 0 0
Voutab outab 0 {vdd}
Vsmpa smpa 0 {vdd}
Vsmpab smpab 0 0
Vtrka trka 0 0
Vtrkab trkab 0 {vdd}
* bank b: tracking v2
Vd2b d2b 0 0
Vd2bb d2bb 0 {vdd}
Voutb outb 0 0
Voutbb outbb 0 {vdd}
Vsmpb smpb 0 {vdd}
Vsmpbb smpbb 0 0
* In the transient trkb runs as in the loop (high for 49.5 ns of every 100 ns), so that its gboost
* kicks the line every other period; the frozen runs keep it high
Vtrkb trkb 0 dc {vdd} pulse(0 {vdd} 30n 100p 100p 49.4n 100n)
Vtrkbb trkbb 0 dc 0 pulse({vdd} 0 30n 100p 100p 49.4n 100n)
* Bank b's boosted track line (gboost) floats while trkb is high: its charge sits on the cell's own
* boost capacitor CB (from the line to the kick node, which the cell drives to vdd) and on the gate
* capacitance of the four track gates. The transient reads the level that gboost reaches on this
* load 45 ns after trkb's last rise before the CMFB's averaging window (near the end of a track
* window, with v2's common mode settled: at the first kick, v2 had not settled and the line read
* 1.55 V at tt), and the frozen runs hold the line
* there through an inductor: a DC short that sets its level for the .op, open in the AC band, so
* that in the .ac the line moves through CB and the gates as it does in the loop. The series
* resistor is 1e15 ohm during each transient and 1 ohm after.
Lhtb xsmp.trkbh nhtb 1e6
Rhtb nhtb vhtb 1e15
Vhtb vhtb 0 0
Vri ri 0 0
Vrib rib 0 {vdd}

Xint2 vcm vcm o2p o2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb ri rib p1 p1b p2 p2b
+ vcm ib2 vb2 vdd 0 int2
Xsmp v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd 0 sampler
* next stage (bench/nextstage.spice): 0.5 pF a side, its reset gates held off
Vrh rh 0 0
Vrlb rlb 0 {vdd}
Xload voutp voutn vcm rh rlb vdd 0 nextstage

* loop break at the o2/v2 join: V(v2) - V(o2) = vx, ix injected into o2
Vxp v2p o2p dc 0 ac 0
Vxn v2n o2n dc 0 ac 0 180
Ixp 0 o2p dc 0 ac 0
Ixn 0 o2n dc 0 ac 0 180
* CMFB node hold: DC short to a source set to the transient's settled value
Lhold xint2.vcmfb hold 1e6
Vhold hold 0 {vdd/3}

.control
set width=250
op
let vddv = v(vdd)
set vdd_s = "$&vddv"
foreach ph 0 1
  if $ph = 1
    set phname = dump
    alter vd2a dc = $vdd_s
    alter vd2ab dc = 0
    alter vouta dc = $vdd_s
    alter voutab dc = 0
  else
    set phname = track
    alter vd2a dc = 0
    alter vd2ab dc = $vdd_s
    alter vouta dc = 0
    alter voutab dc = $vdd_s
  end
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vxn[acphase] = 180
  alter @ixn[acphase] = 180
  * ---- 1. start the hold at the bias cell's reference, then let the CMFB settle
  save v(o2p) v(o2n) v(xint2.vcmfb) v(vb2) v(xsmp.trkbh)
  alter rhtb = 1e15
  op
  let vbv = v(vb2)
  alter vhold dc = vbv
  * The settling transient starts from zero with the supplies ramped over 20 ns (uic), as in the
  * sndr bench. Started from the .op, it stopped within its first picosecond at ss and ff.
  tran 0.25n 2u 0 uic
  let ocm = v(o2p)/2+v(o2n)/2
  meas tran vcmfb_tr avg v(xint2.vcmfb) from=1.9u to=1.95u
  meas tran ocm_tr avg ocm from=1.9u to=1.95u
  meas tran boost_trk find v(xsmp.trkbh) at=1875n
  set trk_s = "$&boost_trk"
  echo "boost_trk_v_$phname = $trk_s"
  set vcmfb_s = "$&vcmfb_tr"
  set ocm_s = "$&ocm_tr"
  * ---- 2. frozen .op from the settled CMFB node, the track line held at its level
  alter vhtb dc = $trk_s
  alter rhtb = 1
  alter vhold dc = $vcmfb_s
  op
  let vcmfb_v = v(xint2.vcmfb)
  let ocm_v = v(o2p)/2+v(o2n)/2
  * each deviation, .op against transient, in mV: bench/pm_post.py takes the largest
  let dev_vcmfb = 1000*abs(vcmfb_v-$vcmfb_s)
  let dev_ocm = 1000*abs(ocm_v-$ocm_s)
  echo "dev_vcmfb_mv_$phname = $&dev_vcmfb"
  echo "dev_ocm_mv_$phname = $&dev_ocm"
  set vcmfb_v_s = "$&vcmfb_v"
  set ocm_v_s = "$&ocm_v"
  echo "vcmfb_v_$phname = $vcmfb_v_s"
  echo "ocm_v_$phname = $ocm_v_s"
  * ---- 3. differential loop gain: voltage injection, then current injection
  save all
  alter @vxp[acmag] = 1
  alter @vxn[acmag] = 1
  ac dec 40 1e3 2e9
  let tv = -(v(o2p)-v(o2n))/(v(v2p)-v(v2n))
  let aota = (v(o2p)-v(o2n))/(v(xint2.g2p)-v(xint2.g2n))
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
  let tvc = -(v(o2p)+v(o2n))/(v(v2p)+v(v2n))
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

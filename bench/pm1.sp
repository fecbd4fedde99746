* pm1: loop gain of OTA1 in the first integrator, track and dump phases, CMFB settled first
*
* int1 with its own R1, C1, switches and CMFB, fed by the bias cell (iref = 10 uA from vdd).
* Loads: v1 drives int2's R2 (an equal rppd) into int2's virtual ground (vcm); in the dump
* phase bank a's d1 gates are closed and hang a 4 pF Co (bottom plate at vss) on each summing
* node. The inputs sit at vcm (the input source is an AC ground).
* Method: Middlebrook's double injection at the join of the OTA output (o1) and the C1 net (v1),
* which int1 brings out as two ports: a series voltage source and a shunt current source on each
* side, driven in antiphase for the differential loop and in phase for the common-mode loop (the
* CMFB senses v1, so the common-mode loop also passes the break). The sources carry no DC, so the
* bias does not move.
* Bias (design review R7): the switched-capacitor CMFB has no DC path once the switches are frozen.
* A transient with the CMFB clocks running settles it; an inductor (a DC short, open in the AC
* band) then holds its node at the settled value for the frozen .op and .ac. op_dev_mv = the larger
* of |vcmfb| and |output common mode| differences, .op against transient, in mV.
* Frozen CMFB phase: p1 (Ct on vcm/vbias); the dump happens while clk is high (p1).
* Figures: pm_deg = the lower of the two phases' margins; ugf_mhz, dc_gain_db (OTA1's differential
* gain at 1 kHz with its integrator load) of the phase with the lower margin; cm_pm_deg, the lower
* common-mode margin of the two; each
* phase's own figures are printed with the suffix _track or _dump.

.include spice/int1.spice

.param tper=50n
* convergence: 1 Gohm from every node to ground (the off switches leave Co's top plates and the
* frozen CMFB plates almost floating); 0.6 nA at most, nothing in the AC band
.option rshunt=1e9

Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 dc {vdd} pwl(0 0 20n {vdd})
Iref vrs iref 10u
Vipg ipg 0 {vdd/2}
Xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias
* int2's bias input, as in the running circuit
Vib2 ib2 0 0.35

* CMFB clocks: p1 while clk is high, p2 while low, 0.5 ns non-overlap; the DC values (p1 closed)
* are the frozen state of .op and .ac
Vp1 p1 0 dc {vdd} pulse({vdd} 0 {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp1b p1b 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-1.1n} {tper})
Vp2 p2 0 dc 0 pulse(0 {vdd} {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 {tper/2+0.5n} 100p 100p {tper/2-1.1n} {tper})
* bank a's dump gates: set per phase in the control block; bank b's open; reset open
Vd1a d1a 0 dc 0 pulse(0 0 30n 100p 100p 10u 20u)
Vd1ab d1ab 0 dc {vdd} pulse({vdd} {vdd} 30n 100p 100p 10u 20u)
* bank a's boosted d1 line (gboost): in the dump phase the transient raises d1a at 30 ns and
* reads the level. A hold then keeps it, or 0 V, in the frozen runs: 1 ohm to a source, altered
* to 1e15 ohm during each transient. An inductor hold made the transient stall here.
Rhd1 xint1.d1ah vhd1 1e15
Vhd1 vhd1 0 0
Vd1b d1b 0 0
Vd1bb d1bb 0 {vdd}
Vri ri 0 0
Vrib rib 0 {vdd}

Xint1 vcm vcm o1p o1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb ri rib p1 p1b p2 p2b
+ vcm ib1 vb1 vdd 0 int1

* Co of both banks (sampler geometry, 4 pF), bottom plates at vss through the closed smp gates
XCoap coap 0 cap_cmim w=51.58u l=51.58u
XCoan coan 0 cap_cmim w=51.58u l=51.58u
XCobp cobp 0 cap_cmim w=51.58u l=51.58u
XCobn cobn 0 cap_cmim w=51.58u l=51.58u
* int2's R2 into its virtual ground
XR2p v1p vcm 0 rppd w=1u l=38.2u m=1 b=0
XR2n v1n vcm 0 rppd w=1u l=38.2u m=1 b=0

* loop break at the o1/v1 join: V(v1) - V(o1) = vx, ix injected into o1
Vxp v1p o1p dc 0 ac 0
Vxn v1n o1n dc 0 ac 0 180
Ixp 0 o1p dc 0 ac 0
Ixn 0 o1n dc 0 ac 0 180
* CMFB node hold: DC short to a source set to the transient's settled value
Lhold xint1.vcmfb hold 1e6
Vhold hold 0 {vdd/3}

.control
set width=250
op
let vddv = v(vdd)
set vdd_s = "$&vddv"
set pm_min = 1000
set cpm_min = 1000
set opdev_max = 0
foreach ph 0 1
  if $ph = 1
    set phname = dump
    alter vd1a dc = $vdd_s
    alter vd1ab dc = 0
    alter @vd1a[pulse] = [ 0 $vdd_s 30n 100p 100p 10u 20u ]
    alter @vd1ab[pulse] = [ $vdd_s 0 30n 100p 100p 10u 20u ]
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
  save v(o1p) v(o1n) v(xint1.vcmfb) v(vb1) v(xint1.d1ah)
  op
  let vbv = v(vb1)
  alter vhold dc = vbv
  alter rhd1 = 1e15
  * The settling transient starts from zero with the supplies ramped over 20 ns (uic), as in pm2:
  * started from the .op, it stopped within its first picoseconds at ss.
  tran 0.25n 2u 0 uic
  let ocm = v(o1p)/2+v(o1n)/2
  meas tran vcmfb_tr avg v(xint1.vcmfb) from=1.9u to=1.95u
  meas tran ocm_tr avg ocm from=1.9u to=1.95u
  if $ph = 1
    meas tran boost_d1 find v(xint1.d1ah) at=37n
    set d1_s = "$&boost_d1"
    alter vhd1 dc = $d1_s
  end
  set vcmfb_s = "$&vcmfb_tr"
  set ocm_s = "$&ocm_tr"
  * ---- 2. frozen .op from the settled CMFB node
  alter rhd1 = 1
  alter vhold dc = $vcmfb_s
  op
  let vcmfb_v = v(xint1.vcmfb)
  let ocm_v = v(o1p)/2+v(o1n)/2
  let dev = 1000*abs(vcmfb_v-$vcmfb_s)
  let dev2 = 1000*abs(ocm_v-$ocm_s)
  if dev2 > dev
    let dev = dev2
  end
  set vcmfb_v_s = "$&vcmfb_v"
  set ocm_v_s = "$&ocm_v"
  set dev_s = "$&dev"
  echo "vcmfb_v_$phname = $vcmfb_v_s"
  echo "ocm_v_$phname = $ocm_v_s"
  echo "op_dev_mv_$phname = $dev_s"
  if dev > $opdev_max
    set opdev_max = "$dev_s"
  end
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
  let cpmx = $cpm_s
  if cpmx < $cpm_min
    set cpm_min = "$cpm_s"
  end
  let pmx = $pm_s
  if pmx < $pm_min
    set pm_min = "$pm_s"
    set ugf_min = "$ugf_s"
    set a0_min = "$a0_s"
    set vcmfb_min = "$vcmfb_v_s"
    set ocm_min = "$ocm_v_s"
  end
end
echo "pm_deg = $pm_min"
echo "ugf_mhz = $ugf_min"
echo "dc_gain_db = $a0_min"
echo "cm_pm_deg = $cpm_min"
echo "vcmfb_v = $vcmfb_min"
echo "ocm_v = $ocm_min"
echo "op_dev_mv = $opdev_max"
.endc
.end

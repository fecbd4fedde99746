emejit noise bench: input-referred noise, 0.1 to 2 MHz, switches frozen
* Specification, section 5, row noise; design review R5 and R7; second review of the plan, cases
* 2 to 4. The analog part of emejit (bias, int1, int2, sampler, the 0.5 pF next-stage load) with
* its switch phases from bench sources, frozen:
*  track  bank a tracking (smpa, trka), bank b holding (smpb, outb), no dump: the stated phase of
*         the .noise run whose input-referred density is integrated from 0.1 to 2 MHz;
*  d1     bank a dumping Co into int1 (smpa, d1a), bank b tracking;
*  hold   bank a holding (smpa, outa, d2a: Cf into int2 and Co on the load), bank b tracking.
* The d1 and hold runs give the noise voltages that the dumps and the output gate leave on Co, Cf
* and the load (integrated over all frequencies: the sampled variance, wideband OTA noise folded
* in); bench/noise_post.py refers each sampled term to the input through the loop's transfer for
* its injection point (bench/loop.py), with the capacitances and resistances printed by this run.
* Bias (R7): as in bench/pm1.sp, a transient with the CMFB clocks running settles each CMFB; an
* inductor (a DC short, open in the band) then holds its node at the settled value for the frozen
* .op and .noise runs, and the bench prints how far each .op's vcmfb and output common mode lie from
* the transient's (op_dev_mv). The nominal circuit is symmetric, so the integrators, which have no
* DC path with the switches frozen, sit at a zero differential operating point.
.include spice/int1.spice
.include spice/int2.spice
.include spice/sampler.spice

* The settling transient starts from zero with the supplies ramped over 20 ns (uic): from the
* .op, it stopped in its first picoseconds at three of the four crossing corners.
Vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 dc {vdd} pwl(0 0 20n {vdd})
Iref vrs iref 10u
* phase generator's reference input stands here as a fixed 0.5 V node (its diode)
Vpg ipg 0 0.5

* convergence: 1 Gohm from every node to ground (off switches leave top plates almost floating)
.option rshunt=1e9

* differential input around vcm from one source (the .noise input); E sources are noiseless
Vd vd 0 dc 0 ac 1
Ep vinp vcm vd 0 0.5
En vinn vcm vd 0 -0.5

xbias iref ib1 ib2 ipg vb1 vb2 vdd 0 bias
xint1 vinp vinn v1p v1n v1p v1n coap coan cobp cobn d1a d1ab d1b d1bb
+ ri rib p1 p1b p2 p2b vcm ib1 vb1 vdd 0 int1
xint2 v1p v1n v2p v2n v2p v2n cfap cfan cfbp cfbn d2a d2ab d2b d2bb
+ ri rib p1 p1b p2 p2b vcm ib2 vb2 vdd 0 int2
xsmp v2p v2n voutp voutn coap coan cobp cobn cfap cfan cfbp cfbn
+ smpa smpab trka trkab outa outab smpb smpbb trkb trkbb outb outbb vcm vdd 0 sampler
* the voltage across each bank-a capacitor, top plate less its shared bottom plate, differential:
* the charge that a dump leaves on Co or Cf. The bottom plates' own noise moves both plates of a
* capacitor together and leaves its charge alone, so the top plates alone would overstate it.
Eqo1 qo1 0 coap xsmp.bap 1
Eqo qo qo1 xsmp.ban coan 1
Eqf1 qf1 0 cfap xsmp.bap 1
Eqf qf qf1 xsmp.ban cfan 1

* next stage: 0.5 pF per side, not reset while frozen
XCLp voutp 0 cap_cmim w=18.2u l=18.2u
XCLn voutn 0 cap_cmim w=18.2u l=18.2u

* frozen phases (track): a source per phase and one per complement
.param st_smpa=1 st_trka=1 st_outa=0 st_d2a=0 st_d1a=0
.param st_smpb=1 st_trkb=0 st_outb=1 st_d2b=0 st_d1b=0
Vsmpa smpa 0 {st_smpa*vdd}
Vsmpab smpab 0 {(1-st_smpa)*vdd}
Vtrka trka 0 dc {st_trka*vdd} pulse(0 {vdd} 45n 100p 100p 10u 20u)
Vtrkab trkab 0 dc {(1-st_trka)*vdd} pulse({vdd} 0 45n 100p 100p 10u 20u)
Vouta outa 0 {st_outa*vdd}
Voutab outab 0 {(1-st_outa)*vdd}
Vd2a d2a 0 {st_d2a*vdd}
Vd2ab d2ab 0 {(1-st_d2a)*vdd}
Vd1a d1a 0 dc {st_d1a*vdd} pulse(0 {vdd} 30n 100p 100p 8n 20u)
Vd1ab d1ab 0 dc {(1-st_d1a)*vdd} pulse({vdd} 0 30n 100p 100p 8n 20u)
Vsmpb smpb 0 {st_smpb*vdd}
Vsmpbb smpbb 0 {(1-st_smpb)*vdd}
Vtrkb trkb 0 {st_trkb*vdd}
Vtrkbb trkbb 0 {(1-st_trkb)*vdd}
Voutb outb 0 {st_outb*vdd}
Voutbb outbb 0 {(1-st_outb)*vdd}
Vd2b d2b 0 {st_d2b*vdd}
Vd2bb d2bb 0 {(1-st_d2b)*vdd}
Vd1b d1b 0 {st_d1b*vdd}
Vd1bb d1bb 0 {(1-st_d1b)*vdd}
Vri ri 0 0
Vrib rib 0 {vdd}
* CMFB clocks: running in the transient, frozen in p1 for the .op and .noise runs
Vp1 p1 0 dc {vdd} pulse(0 {vdd} 0.5n 100p 100p 23.8n 50n)
Vp1b p1b 0 dc 0 pulse({vdd} 0 0.5n 100p 100p 23.8n 50n)
Vp2 p2 0 dc 0 pulse(0 {vdd} 25.5n 100p 100p 23.8n 50n)
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 25.5n 100p 100p 23.8n 50n)

* Boosted gate lines (gboost) for the frozen runs: a boosted level exists only after a clock
* edge, so the transient raises d1a at 30 ns and trka at 45 ns and reads the level each gboost
* reaches. These holds then keep it, or 0 V, in each frozen phase: 1 ohm to a source, 1e15 ohm
* during the transient.
Rhta xsmp.trkah vhta 1e15
Vhta vhta 0 0
Rhtb xsmp.trkbh vhtb 1e15
Vhtb vhtb 0 0
Rhd1 xint1.d1ah vhd1 1e15
Vhd1 vhd1 0 0

* CMFB holds for the frozen runs (R7), set from the transient in the control block
Lh1 xint1.vcmfb vh1 1e6
Vh1 vh1 0 0.4
Lh2 xint2.vcmfb vh2 1e6
Vh2 vh2 0 0.4

* lone rppd replicas of R1 and R2 (int1, int2 geometry), to read their resistance at this corner;
* a third R1 replica's .noise shows in this run that the poly resistors make thermal noise
Vr1 r1a 0 dc 0.1
XRr1 r1a r1b 0 rppd w=1u l=53.6u m=1 b=0
Vr1b r1b 0 0
Vr2 r2a 0 dc 0.1
XRr2 r2a r2b 0 rppd w=1u l=38.2u m=1 b=0
Vr2b r2b 0 0
* one unit of C1's drawn array (eight a side in layout/int1.tcl), to read C1 at this corner:
* the extracted int1 names its units by Magic's numbering
XC1u c1u 0 cap_cmim w=27.23u l=27.23u
Vrt rt 0 dc 0 ac 1
XRt rt rto 0 rppd w=1u l=53.6u m=1 b=0
Crt rto 0 1f

.control
set wr_singlescale
set wr_vecnames
* 1. settle the CMFBs with their clocks running (the holds start at the bias references)
op
let vddv = v(vdd)
set vdd_s = "$&vddv"
let vb1v = v(vb1)
let vb2v = v(vb2)
alter vh1 dc = vb1v
alter vh2 dc = vb2v
tran 0.25n 2u 0 uic
let ocm1 = (v(v1p)+v(v1n))/2
let ocm2 = (v(v2p)+v(v2n))/2
meas tran vcmfb1_tr avg v(xint1.vcmfb) from=1.9u to=2u
meas tran vcmfb2_tr avg v(xint2.vcmfb) from=1.9u to=2u
meas tran ocm1_tr avg ocm1 from=1.9u to=2u
meas tran ocm2_tr avg ocm2 from=1.9u to=2u
meas tran boost_trk find v(xsmp.trkah) at=55n
meas tran boost_d1 find v(xint1.d1ah) at=37.5n
echo "boost_trk_v = $&boost_trk"
echo "boost_d1_v = $&boost_d1"
set trk_s = "$&boost_trk"
set d1_s = "$&boost_d1"
alter vhta dc = $trk_s
alter rhta = 1
alter rhtb = 1
alter rhd1 = 1
set vcmfb1_s = "$&vcmfb1_tr"
set vcmfb2_s = "$&vcmfb2_tr"
set ocm1_s = "$&ocm1_tr"
set ocm2_s = "$&ocm2_tr"
alter vh1 dc = $vcmfb1_s
alter vh2 dc = $vcmfb2_s
* 2. frozen op in the track phase, checked against the transient (R7)
op
let dev_vcmfb1 = 1000*abs(v(xint1.vcmfb) - $vcmfb1_s)
let dev_vcmfb2 = 1000*abs(v(xint2.vcmfb) - $vcmfb2_s)
let dev_ocm1 = 1000*abs((v(v1p)+v(v1n))/2 - $ocm1_s)
let dev_ocm2 = 1000*abs((v(v2p)+v(v2n))/2 - $ocm2_s)
let vcmfb1 = v(xint1.vcmfb)
let vcmfb2 = v(xint2.vcmfb)
echo "vcmfb1_v = $&vcmfb1"
echo "vcmfb2_v = $&vcmfb2"
echo "dev_vcmfb1_mv = $&dev_vcmfb1"
echo "dev_vcmfb2_mv = $&dev_vcmfb2"
echo "dev_ocm1_mv = $&dev_ocm1"
echo "dev_ocm2_mv = $&dev_ocm2"
* capacitances and resistances as simulated at this corner (for the sampled terms)
let c_o_pf = 1e12*@c.xsmp.xcoap.c1[capacitance]
let c_f_pf = 1e12*@c.xsmp.xcfap.c1[capacitance]
let c_l_pf = 1e12*@c.xclp.c1[capacitance]
let c_1_pf = 8e12*@c.xc1u.c1[capacitance]
let c_2_pf = 1e12*@c.xint2.xc2p.c1[capacitance]
let r_1_k = 0.1/abs(i(vr1b))/1000
let r_2_k = 0.1/abs(i(vr2b))/1000
echo "cap_o_pf = $&c_o_pf"
echo "cap_f_pf = $&c_f_pf"
echo "cap_l_pf = $&c_l_pf"
echo "cap_1_pf = $&c_1_pf"
echo "cap_2_pf = $&c_2_pf"
echo "res_1_kohm = $&r_1_k"
echo "res_2_kohm = $&r_2_k"
* 3. track phase: input-referred density (after each .noise, the spectra are the previous plot)
noise v(v2p,v2n) vd dec 40 1k 100meg
setplot previous
wrdata noise_track.dat inoise_spectrum
* 4. d1 phase: bank a dumps Co into int1, bank b tracks
alter vtrka dc = 0
alter vtrkab dc = $vdd_s
alter vd1a dc = $vdd_s
alter vd1ab dc = 0
alter vhta dc = 0
alter vhd1 dc = $d1_s
alter vhtb dc = $trk_s
alter voutb dc = 0
alter voutbb dc = $vdd_s
alter vtrkb dc = $vdd_s
alter vtrkbb dc = 0
noise v(qo) vd dec 40 1k 20g
setplot previous
wrdata noise_d1.dat onoise_spectrum
* 5. hold phase: bank a holds (Co on the load, Cf into int2), bank b tracks
alter vd1a dc = 0
alter vd1ab dc = $vdd_s
alter vhd1 dc = 0
alter vouta dc = $vdd_s
alter voutab dc = 0
alter vd2a dc = $vdd_s
alter vd2ab dc = 0
noise v(qf) vd dec 40 1k 20g
setplot previous
wrdata noise_d2.dat onoise_spectrum
noise v(voutp,voutn) vd dec 40 1k 20g
setplot previous
wrdata noise_out.dat onoise_spectrum
* 6. the lone rppd's noise
noise v(rto) vrt dec 10 1e5 1e7
setplot previous
wrdata noise_rppd.dat onoise_spectrum
.endc
.end

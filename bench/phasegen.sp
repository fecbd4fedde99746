phasegen bench: phase generator and emejit_ctrl logic at 20 MHz, every window, Ds, non-overlap, glitches, power
* The logic (emejit_ctrl, sg13g2 standard cells) makes bank and irst_n from clk and rst_n; the
* phase generator makes every phase and its complement. Its reference current comes from the bias
* cell, fed as in the whole sampler (10 uA from the bench into iref); the bias cell and the clock
* buffer have supplies of their own, so pg_power_uw is the phase generator's and the logic's.
* Each phase line is loaded by the gate capacitance of the switches it drives in the sampler, int1,
* int2 and the CMFB (1.5 fF per um of gate width at l = 0.3u) plus 50 fF of estimated wire.
* Figures (at the 50 % point of vdd, over a window of 7 clock periods in steady state):
*   ds_a_ns, ds_b_ns, ds_ns  rising clk edge to the sampling instant (smp opening), per bank, and the mean
*   smp_a_ns, smp_b_ns       how long smp is open at the sample (the designed gap, about tn)
*   trk_a_ns ... d1_b_ns     each bank phase's closed window; p1_ns, p2_ns the CMFB clocks
*   tn_out_d1_ns, tn_trk_ns, tn_smp_trk_ns, tn_out_ab_ns, tn_p12_ns: tn_min by kind (out or d2 with d1;
*                            trk with its bank's out, d2, d1; smp closing after trk opens; out a/b and
*                            d2 a/b; p1/p2); d1_to_smp_ns: the end of d1 to the next sampling instant
*   trk_after_smp_ns         trk opens after smp opens (bottom-plate sampling): must be > 0
*   tn_min_ns                smallest gap between two switches that must never conduct together,
*                            each switch taken as its phase OR its complement (either device of the
*                            transmission gate conducts): out/d1 and d2/d1 of both banks, trk with
*                            out, d2 and d1 of its bank, out a/out b, d2 a/d2 b, p1/p2, and smp
*                            closing only after trk has opened (trk vs smp order)
*   glitches                 active pulses shorter than 1 ns, or inactive gaps shorter than 0.3 ns,
*                            on every phase and complement from the first clock edge on
*   edge_min_ns, edge_max_ns fastest and slowest 10-90 % edge on any phase or complement output
*   pg_power_uw              phase generator + logic supply power over 6 periods
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- circuit
xlog clk rst_n bank irst_n valid held_bank vdd vss emejit_ctrl
xbias iref ib1 ib2 ipg vb1 vb2 vbs vss bias
xpg clk bank irst_n ipg smpa smpab trka trkab outa outab d2a d2ab d1a d1ab
+ smpb smpbb trkb trkbb outb outbb d2b d2bb d1b d1bb p1 p1b p2 p2b ri rib vdd vss phasegen

* ---- sources: 20 MHz, 50 % duty, 100 ps edges (rising edges at 25 ns + k*50 ns) through a kit buffer
vdd vdd 0 {vdd}
vss vss 0 0
vbs vbs 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
vck vck 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclk clk clkin vck vss sg13g2_buf_2
* rst_n low for the first two clock periods
vrst rst_n 0 pwl(0 0 110n 0 110.1n {vdd})

* ---- OTA bias loads: the OTAs' input diodes, as the bias cell sees them in the sampler
xl1 ib1 ib1 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xl2 ib2 ib2 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- the next stage's inputs for the logic's strobe and bank, on the clock buffer's supply
xvalid validin valid vck vss sg13g2_buf_1
xbank bankin held_bank vck vss sg13g2_buf_1

* ---- loads: switch gates plus 50 fF of wire on each phase and complement
* smp 2 x 60u, trk 4 x 20u / 4 x 60u (CB 12u), out 2 x 1.5u / 2 x 4.5u, d2 2 x 6.6u / 2 x 20u,
* d1 2 x 25u / 2 x 50u, p1 and p2 8 x 1u / 8 x 2.5u, ri 4 x 1.5u / 4 x 4.5u
cl1 smpa 0 0.23p
cl2 smpab 0 0.23p
cl3 trka 0 0.18p
cl4 trkab 0 0.42p
cl5 outa 0 0.055p
cl6 outab 0 0.065p
cl7 d2a 0 0.07p
cl8 d2ab 0 0.11p
cl9 d1a 0 0.125p
cl10 d1ab 0 0.2p
cl11 smpb 0 0.23p
cl12 smpbb 0 0.23p
cl13 trkb 0 0.18p
cl14 trkbb 0 0.42p
cl15 outb 0 0.055p
cl16 outbb 0 0.065p
cl17 d2b 0 0.07p
cl18 d2bb 0 0.11p
cl19 d1b 0 0.125p
cl20 d1bb 0 0.2p
cl21 p1 0 0.062p
cl22 p1b 0 0.08p
cl23 p2 0 0.062p
cl24 p2b 0 0.08p
cl25 ri 0 0.06p
cl26 rib 0 0.077p

.control
save clk bank irst_n vdd vdd#branch smpa smpab trka trkab outa outab d2a d2ab d1a d1ab
+ smpb smpbb trkb trkbb outb outbb d2b d2bb d1b d1bb p1 p1b p2 p2b ri rib
tran 100p 650n

let vsup = v(vdd)
let half = vsup[0] / 2
let v10 = vsup[0] * 0.1
let v90 = vsup[0] * 0.9
let tper = 50n
* the rising edge at the cell's clk pin, after the bench's buffer
meas tran tclk0 when v(clk)=$&half rise=1 > /dev/null
* steady-state window: bank toggles from 225 ns (irst_n released at 175 ns)
let tw = 295n
let tend = 650n
* glitch window: from the first clock edge on
let tg = 20n
let n = length(time)
let tsl = time[1,n-1]
let gatew = tsl gt tw
let gateg = tsl gt tg

set hi = ( smpa trka outa d2a d1a smpb trkb outb d2b d1b p1 p2 ri )
set lo = ( smpab trkab outab d2ab d1ab smpbb trkbb outbb d2bb d1bb p1b p2b rib )

* ---- active pulses of every output in [tw, tend]: starts ps_X, ends pe_X, truncated flags pt_X.
* Phases are active high, complements active low. Crossings are counted on the samples first,
* so that every meas below asks only for a crossing that exists. (Vectors are built under fixed
* names and copied: ngspice would read "name_$s[i]" as an index into the variable s.)
let glitches = 0
let edge_max = 0
let edge_min = 1
foreach pol 1 0
  let pv = $pol
  if pv gt 0
    set sigs = ( $hi )
    set up = rise
    set dn = fall
  else
    set sigs = ( $lo )
    set up = fall
    set dn = rise
  end
  foreach s $sigs
    if pv gt 0
      let dd = v($s) gt half
    else
      let dd = v($s) lt half
    end
    let dn1 = dd[1,n-1]
    let dp1 = dd[0,n-2]
    let nu = floor(mean(((dn1 - dp1) gt 0) * gatew) * (n - 1) + 0.5)
    let nd = floor(mean(((dp1 - dn1) gt 0) * gatew) * (n - 1) + 0.5)
    meas tran a0v find v($s) at=$&tw > /dev/null
    let a0 = a0v gt half
    if pv eq 0
      let a0 = a0v lt half
    end
    let np = nu + a0
    let ps = unitvec(np + 1) * tw
    let pe = unitvec(np + 1) * tend
    let pt = unitvec(np + 1) * 0
    if a0 gt 0
      let pt[0] = 1
    end
    let k = 1
    while k le nu
      meas tran tx when v($s)=$&half $up=$&k from=$&tw > /dev/null
      let j = k - 1 + a0
      let ps[j] = tx
      let k = k + 1
    end
    let k = 1
    while k le nd
      meas tran tx when v($s)=$&half $dn=$&k from=$&tw > /dev/null
      let j = k - 1
      let pe[j] = tx
      let k = k + 1
    end
    if nd lt np
      let j = np - 1
      let pt[j] = 1
    end
    let ps_$s = ps
    let pe_$s = pe
    let pt_$s = pt
    let np_$s = np
    * 10-90 % edges: the first of each direction in the window
    let nrise = nu
    let nfall = nd
    if pv eq 0
      let nrise = nd
      let nfall = nu
    end
    if nrise ge 1
      meas tran e1 when v($s)=$&v10 rise=1 from=$&tw > /dev/null
      meas tran e2 when v($s)=$&v90 rise=1 from=$&tw > /dev/null
      let e = e2 - e1
      if e gt edge_max
        let edge_max = e
      end
      if e lt edge_min
        let edge_min = e
      end
    end
    if nfall ge 1
      meas tran e1 when v($s)=$&v90 fall=1 from=$&tw > /dev/null
      meas tran e2 when v($s)=$&v10 fall=1 from=$&tw > /dev/null
      let e = e2 - e1
      if e gt edge_max
        let edge_max = e
      end
      if e lt edge_min
        let edge_min = e
      end
    end
    * glitches from the first clock edge on: active pulses < 1 ns, inactive gaps < 0.3 ns
    let gu = floor(mean(((dn1 - dp1) gt 0) * gateg) * (n - 1) + 0.5)
    let gd = floor(mean(((dp1 - dn1) gt 0) * gateg) * (n - 1) + 0.5)
    meas tran g0v find v($s) at=$&tg > /dev/null
    let state = g0v gt half
    if pv eq 0
      let state = g0v lt half
    end
    * active starts and ends alternate: walk them in time order
    let nev = gu + gd
    let k = 1
    let tprev = 0
    let ku = 1
    let kd = 1
    while k le nev
      if state gt 0
        meas tran tx when v($s)=$&half $dn=$&kd from=$&tg > /dev/null
        let kd = kd + 1
        if tprev gt 0
          if (tx - tprev) lt 1e-9
            let glitches = glitches + 1
          end
        end
        let state = 0
      else
        meas tran tx when v($s)=$&half $up=$&ku from=$&tg > /dev/null
        let ku = ku + 1
        if tprev gt 0
          if (tx - tprev) lt 0.3e-9
            let glitches = glitches + 1
          end
        end
        let state = 1
      end
      let tprev = tx
      let k = k + 1
    end
  end
end

* ---- windows: the first complete active pulse of each phase in the window
foreach s trka outa d2a d1a trkb outb d2b d1b p1 p2
  let ps = ps_$s
  let pe = pe_$s
  let pt = pt_$s
  let np = np_$s
  let w = 0
  let i = 0
  while i lt np
    if w eq 0
      if pt[i] eq 0
        let w = pe[i] - ps[i]
      end
    end
    let i = i + 1
  end
  let w_$s = w
end

* ---- Ds, smp open time and trk after smp, per bank: at the first sample in the window
let tn_min = 1
let tn_smp = 1
let d1_smp = 1
let trk_after_smp = 1
foreach x a b
  let ps = ps_smp$x
  let pe = pe_smp$x
  let np = np_smp$x
  * the sampling instant is the end of the first smp pulse that ends inside the window
  let tsmp = 0
  let tre = 0
  let i = 0
  while i lt np
    if tsmp eq 0
      if pe[i] lt tend
        let tsmp = pe[i]
        let j = i + 1
        if j lt np
          let tre = ps[j]
        end
      end
    end
    let i = i + 1
  end
  let kk = floor((tsmp - tclk0) / tper)
  let ds_$x = tsmp - tclk0 - kk * tper
  let open_$x = tre - tsmp
  * trk of this bank opens after the sample: the first trk pulse end after tsmp
  let pe = pe_trk$x
  let np = np_trk$x
  let ttrk = 0
  let i = 0
  while i lt np
    if ttrk eq 0
      if pe[i] gt tsmp
        let ttrk = pe[i]
      end
    end
    let i = i + 1
  end
  let lag = ttrk - tsmp
  if lag lt trk_after_smp
    let trk_after_smp = lag
  end
  * smp closes again only after trk has opened
  let g = tre - ttrk
  if g lt tn_min
    let tn_min = g
  end
  if g lt tn_smp
    let tn_smp = g
  end
  * d1 (of the other bank) ends before this sample: the last d1 end before tsmp
  foreach y d1a d1ab d1b d1bb
    let pe = pe_$y
    let np = np_$y
    let i = 0
    while i lt np
      let g = tsmp - pe[i]
      if g gt 0
        if g lt d1_smp
          let d1_smp = g
        end
      end
      let i = i + 1
    end
  end
end

* ---- non-overlap: each switch = phase OR complement, so all four combinations are checked
set pa = ( outa outb outa outb d2a d2b trka trka trka trkb trkb trkb outa d2a p1 )
set pac = ( outab outbb outab outbb d2ab d2bb trkab trkab trkab trkbb trkbb trkbb outab d2ab p1b )
set pb = ( d1a d1b d1b d1a d1a d1b outa d2a d1a outb d2b d1b outb d2b p2 )
set pbc = ( d1ab d1bb d1bb d1ab d1ab d1bb outab d2ab d1ab outbb d2bb d1bb outbb d2bb p2b )
* category of each pair: 1 out/d1 and d2/d1, 2 trk with out/d2/d1, 3 out a/out b and d2 a/d2 b, 4 p1/p2
set pcat = ( 1 1 1 1 1 1 2 2 2 2 2 2 3 3 4 )
let tn_cat = unitvec(5)
let npair = 15
let ip = 1
while ip le npair
  set ipv = "$&ip"
  let ic = $pcat[$ipv]
  let tn_pair = 1
  foreach s1 $pa[$ipv] $pac[$ipv]
    foreach s2 $pb[$ipv] $pbc[$ipv]
      let ps1 = ps_$s1
      let pe1 = pe_$s1
      let np1 = np_$s1
      let ps2 = ps_$s2
      let pe2 = pe_$s2
      let np2 = np_$s2
      let i = 0
      while i lt np1
        let j = 0
        while j lt np2
          let g1 = ps2[j] - pe1[i]
          let g2 = ps1[i] - pe2[j]
          let g = g1
          if g2 gt g1
            let g = g2
          end
          if g lt tn_pair
            let tn_pair = g
          end
          let j = j + 1
        end
        let i = i + 1
      end
    end
  end
  if tn_pair lt tn_cat[ic]
    let tn_cat[ic] = tn_pair
  end
  if tn_pair lt tn_min
    let tn_min = tn_pair
  end
  let ip = ip + 1
end

* ---- power over 6 periods (3 cycles of each bank)
let tp2 = tw + 6 * tper
meas tran ivdd avg vdd#branch from=$&tw to=$&tp2 > /dev/null
let pg_power_uw = -ivdd * vsup[0] * 1e6

* ---- figures
let ds_a_ns = ds_a * 1e9
let ds_b_ns = ds_b * 1e9
let ds_ns = (ds_a_ns + ds_b_ns) / 2
let smp_a_ns = open_a * 1e9
let smp_b_ns = open_b * 1e9
let trk_a_ns = w_trka * 1e9
let out_a_ns = w_outa * 1e9
let d2_a_ns = w_d2a * 1e9
let d1_a_ns = w_d1a * 1e9
let trk_b_ns = w_trkb * 1e9
let out_b_ns = w_outb * 1e9
let d2_b_ns = w_d2b * 1e9
let d1_b_ns = w_d1b * 1e9
let p1_ns = w_p1 * 1e9
let p2_ns = w_p2 * 1e9
let tn_min_ns = tn_min * 1e9
let trk_after_smp_ns = trk_after_smp * 1e9
let edge_max_ns = edge_max * 1e9
let edge_min_ns = edge_min * 1e9
let tn_out_d1_ns = tn_cat[1] * 1e9
let tn_trk_ns = tn_cat[2] * 1e9
let tn_out_ab_ns = tn_cat[3] * 1e9
let tn_p12_ns = tn_cat[4] * 1e9
let tn_smp_trk_ns = tn_smp * 1e9
let d1_to_smp_ns = d1_smp * 1e9
echo "ds_ns = $&ds_ns"
echo "ds_a_ns = $&ds_a_ns"
echo "ds_b_ns = $&ds_b_ns"
echo "smp_a_ns = $&smp_a_ns"
echo "smp_b_ns = $&smp_b_ns"
echo "trk_a_ns = $&trk_a_ns"
echo "out_a_ns = $&out_a_ns"
echo "d2_a_ns = $&d2_a_ns"
echo "d1_a_ns = $&d1_a_ns"
echo "trk_b_ns = $&trk_b_ns"
echo "out_b_ns = $&out_b_ns"
echo "d2_b_ns = $&d2_b_ns"
echo "d1_b_ns = $&d1_b_ns"
echo "p1_ns = $&p1_ns"
echo "p2_ns = $&p2_ns"
echo "tn_min_ns = $&tn_min_ns"
echo "tn_out_d1_ns = $&tn_out_d1_ns"
echo "tn_trk_ns = $&tn_trk_ns"
echo "tn_smp_trk_ns = $&tn_smp_trk_ns"
echo "tn_out_ab_ns = $&tn_out_ab_ns"
echo "tn_p12_ns = $&tn_p12_ns"
echo "d1_to_smp_ns = $&d1_to_smp_ns"
echo "trk_after_smp_ns = $&trk_after_smp_ns"
echo "glitches = $&glitches"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "pg_power_uw = $&pg_power_uw"
.endc
.end

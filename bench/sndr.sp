emejit sndr bench: coherent 1.09375 MHz tone (bin 7 of 128) at -6 dBFS, jitter-free clock
* Fixture: bench/fixture.spice. 164 rising edges: reset, 32 settling cycles after the integrators'
* release at edge 4, then 128 recorded periods (samples of edges 36..163). bench/sndr_post.py
* computes the figures, with the timing of every phase line and the int1 dump's residue on Co.
.include bench/fixture.spice
.param fin={7/128*20e6}  $ bin 7 of 128: 1.09375 MHz
.param apk=0.125         $ -6 dBFS: 0.25 V peak differential, 0.125 V on each side
Vinp vsp 0 sin({vcm} {apk} {fin} 0 0 0)
Vinn vsn 0 sin({vcm} {-apk} {fin} 0 0 0)

.save v(voutp) v(voutn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(Vdd) i(Vrs) v(clk)
+ v(xdut.smpa) v(xdut.smpab) v(xdut.trka) v(xdut.trkab) v(xdut.outa) v(xdut.outab)
+ v(xdut.d2a) v(xdut.d2ab) v(xdut.d1a) v(xdut.d1ab) v(xdut.smpb) v(xdut.smpbb) v(xdut.trkb)
+ v(xdut.trkbb) v(xdut.outb) v(xdut.outbb) v(xdut.d2b) v(xdut.d2bb) v(xdut.d1b) v(xdut.d1bb)
+ v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
+ v(xdut.coap) v(xdut.coan) v(xdut.cobp) v(xdut.cobn)
+ v(xdut.xsmp.bap) v(xdut.xsmp.ban) v(xdut.xsmp.bbp) v(xdut.xsmp.bbn)
* loop coefficients: the integrators' inputs and summing nodes; gate oxide: every terminal of
* the boosted lines' devices and of the four gboost cells
.save v(vinp) v(vinn) v(xdut.xint2.g2p) v(xdut.xint2.g2n) v(xdut.xsmp.trkah) v(xdut.xsmp.trkbh)
+ v(xdut.xint1.d1ah) v(xdut.xint1.d1bh) v(xdut.cfap) v(xdut.cfan) v(xdut.cfbp) v(xdut.cfbn)
+ v(xdut.xint1.g1p) v(xdut.xint1.g1n) v(vdd) v(xdut.xsmp.xbta.n1) v(xdut.xsmp.xbta.n2)
+ v(xdut.xsmp.xbta.n3) v(xdut.xsmp.xbta.n4) v(xdut.xsmp.xbta.pa) v(xdut.xsmp.xbta.pre)
+ v(xdut.xsmp.xbta.pg) v(xdut.xsmp.xbta.kick) v(xdut.xsmp.xbta.kickb) v(xdut.xsmp.xbta.nc)
+ v(xdut.xsmp.xbtb.n1) v(xdut.xsmp.xbtb.n2) v(xdut.xsmp.xbtb.n3) v(xdut.xsmp.xbtb.n4)
+ v(xdut.xsmp.xbtb.pa) v(xdut.xsmp.xbtb.pre) v(xdut.xsmp.xbtb.pg) v(xdut.xsmp.xbtb.kick)
+ v(xdut.xsmp.xbtb.kickb) v(xdut.xsmp.xbtb.nc) v(xdut.xint1.xbd1a_n1) v(xdut.xint1.xbd1a_n2)
+ v(xdut.xint1.xbd1a_n3) v(xdut.xint1.xbd1a_n4) v(xdut.xint1.xbd1a_pa) v(xdut.xint1.xbd1a_pre)
+ v(xdut.xint1.xbd1a_pg) v(xdut.xint1.xbd1a_kick) v(xdut.xint1.xbd1a_kickb)
+ v(xdut.xint1.xbd1a_nc) v(xdut.xint1.xbd1b_n1) v(xdut.xint1.xbd1b_n2) v(xdut.xint1.xbd1b_n3)
+ v(xdut.xint1.xbd1b_n4) v(xdut.xint1.xbd1b_pa) v(xdut.xint1.xbd1b_pre) v(xdut.xint1.xbd1b_pg)
+ v(xdut.xint1.xbd1b_kick) v(xdut.xint1.xbd1b_kickb) v(xdut.xint1.xbd1b_nc)
* The step is capped at 0.2 ns: in a longer step that holds a whole latch transition (the Ds
* trip and the edges after it) Newton could diverge until the device model returned NaN, and
* ngspice could not step on from there (design failures; 2 of 30 mismatch samples stopped at 0.3 ns).
.control
set wr_singlescale
set wr_vecnames
tran 1n 8210n 0 0.2n uic
rusage time tranpoints traniter
wrdata sndr.dat v(voutp)-v(voutn) v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n) i(Vdd) i(Vrs)
wrdata phases.dat v(clk) v(xdut.smpa) v(xdut.smpab) v(xdut.trka) v(xdut.trkab) v(xdut.outa)
+ v(xdut.outab) v(xdut.d2a) v(xdut.d2ab) v(xdut.d1a) v(xdut.d1ab) v(xdut.smpb) v(xdut.smpbb)
+ v(xdut.trkb) v(xdut.trkbb) v(xdut.outb) v(xdut.outbb) v(xdut.d2b) v(xdut.d2bb) v(xdut.d1b)
+ v(xdut.d1bb) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
+ v(xdut.coap)-v(xdut.xsmp.bap)-v(xdut.coan)+v(xdut.xsmp.ban)
+ v(xdut.cobp)-v(xdut.xsmp.bbp)-v(xdut.cobn)+v(xdut.xsmp.bbn)
wrdata loop.dat v(vinp)-v(vinn) v(xdut.xint1.g1p)-v(xdut.xint1.g1n)
+ v(xdut.xint2.g2p)-v(xdut.xint2.g2n)
wrdata oxide.dat v(xdut.xsmp.trkah) v(xdut.xsmp.trkbh) v(xdut.xint1.d1ah)
+ v(xdut.xint1.d1bh) v(xdut.trka) v(xdut.trkab) v(xdut.trkb) v(xdut.trkbb) v(xdut.d1a)
+ v(xdut.d1ab) v(xdut.d1b) v(xdut.d1bb) v(xdut.v2p) v(xdut.v2n) v(xdut.coap) v(xdut.coan)
+ v(xdut.cobp) v(xdut.cobn) v(xdut.cfap) v(xdut.cfan) v(xdut.cfbp) v(xdut.cfbn)
+ v(xdut.xint1.g1p) v(xdut.xint1.g1n) v(vdd) v(xdut.xsmp.xbta.n1) v(xdut.xsmp.xbta.n2)
+ v(xdut.xsmp.xbta.n3) v(xdut.xsmp.xbta.n4) v(xdut.xsmp.xbta.pa) v(xdut.xsmp.xbta.pre)
+ v(xdut.xsmp.xbta.pg) v(xdut.xsmp.xbta.kick) v(xdut.xsmp.xbta.kickb) v(xdut.xsmp.xbta.nc)
+ v(xdut.xsmp.xbtb.n1) v(xdut.xsmp.xbtb.n2) v(xdut.xsmp.xbtb.n3) v(xdut.xsmp.xbtb.n4)
+ v(xdut.xsmp.xbtb.pa) v(xdut.xsmp.xbtb.pre) v(xdut.xsmp.xbtb.pg) v(xdut.xsmp.xbtb.kick)
+ v(xdut.xsmp.xbtb.kickb) v(xdut.xsmp.xbtb.nc) v(xdut.xint1.xbd1a_n1) v(xdut.xint1.xbd1a_n2)
+ v(xdut.xint1.xbd1a_n3) v(xdut.xint1.xbd1a_n4) v(xdut.xint1.xbd1a_pa) v(xdut.xint1.xbd1a_pre)
+ v(xdut.xint1.xbd1a_pg) v(xdut.xint1.xbd1a_kick) v(xdut.xint1.xbd1a_kickb)
+ v(xdut.xint1.xbd1a_nc) v(xdut.xint1.xbd1b_n1) v(xdut.xint1.xbd1b_n2) v(xdut.xint1.xbd1b_n3)
+ v(xdut.xint1.xbd1b_n4) v(xdut.xint1.xbd1b_pa) v(xdut.xint1.xbd1b_pre) v(xdut.xint1.xbd1b_pg)
+ v(xdut.xint1.xbd1b_kick) v(xdut.xint1.xbd1b_kickb) v(xdut.xint1.xbd1b_nc)
.endc
.end

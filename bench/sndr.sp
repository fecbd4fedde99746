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
.endc
.end

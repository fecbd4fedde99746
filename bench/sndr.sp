emejit sndr bench: coherent 1.09375 MHz tone (bin 7 of 128) at -6 dBFS, jitter-free clock
* Specification, section 5, rows sndr and power (same run). Fixture: bench/fixture.spice.
* 164 rising edges: reset, 32 settling cycles after the integrators' release at edge 4, then 128
* recorded periods (samples of edges 36..163); bench/sndr_post.py computes the figures.
.include bench/fixture.spice
.param fin={7/128*20e6}  $ bin 7 of 128: 1.09375 MHz
.param apk=0.125         $ -6 dBFS: 0.25 V peak differential, 0.125 V on each side
Vinp vinp 0 sin({vcm} {apk} {fin} 0 0 0)
Vinn vinn 0 sin({vcm} {-apk} {fin} 0 0 0)

.save v(voutp) v(voutn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(Vdd) i(Vrs)
.control
set wr_singlescale
set wr_vecnames
tran 1n 8210n uic
wrdata sndr.dat v(voutp)-v(voutn) v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n) i(Vdd) i(Vrs)
.endc
.end

emejit offset bench: input-referred offset and gain, one mismatch sample a run
* Fixture: bench/fixture.spice. Both inputs at vcm: 6 settling cycles after the integrators'
* release at edge 4, then the mean held output over 4 periods (samples of edges 10..13); then a
* 50 mV differential DC input from just before edge 14: 6 settling periods, then the mean over
* 4 periods (samples of edges 20..23). bench/offset_post.py prints the offset, the gain and the
* drift of the held output across each averaging window. The loop settles in about 4 periods
* at zero input and leaves about 1 % of the step after 4, so 6 keep the drift row's margin.
.include bench/fixture.spice
.param tstep={tclk0+14*tper-5n}
Vinp vsp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm+25m})
Vinn vsn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm-25m})

.save v(voutp) v(voutn)
* The step is capped at 0.2 ns: in a longer step that holds a whole latch transition (the Ds
* trip and the edges after it) Newton could diverge until the device model returned NaN, and
* ngspice could not step on from there (design failures; 2 of 30 mismatch samples stopped at 0.3 ns).
.control
set wr_singlescale
set wr_vecnames
tran 1n 1210n 0 0.2n uic
rusage time tranpoints traniter
wrdata offset.dat v(voutp)-v(voutn)
.endc
.end

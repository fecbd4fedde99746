emejit offset bench: input-referred offset and gain, one mismatch sample a run
* Specification, section 5, row offset. Fixture: bench/fixture.spice.
* Both inputs at vcm: 32 settling cycles after the integrators' release at edge 4, then the mean
* held output over 64 periods (samples of edges 36..99); then a 50 mV differential DC input from
* just before edge 100: 8 settling periods, then the mean over 16 periods (samples of 108..123).
* bench/offset_post.py: gain = (mean at 50 mV - mean at 0) / 50 mV, offset_mv = mean at 0 / gain.
.include bench/fixture.spice
.param tstep={tclk0+100*tper-5n}
Vinp vinp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm+25m})
Vinn vinn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm-25m})

.save v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 6210n uic
wrdata offset.dat v(voutp)-v(voutn)
.endc
.end

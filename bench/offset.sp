emejit offset bench: input-referred offset and gain, one mismatch sample a run
* Fixture: bench/fixture.spice. Both inputs at vcm: 4 settling cycles after the integrators'
* release at edge 4, then the mean held output over 4 periods (samples of edges 8..11); then a
* 50 mV differential DC input from just before edge 12: 5 settling periods, then the mean over
* 4 periods (samples of edges 17..20). bench/offset_post.py prints the offset, the gain and the
* drift of the held output across each averaging window. Mismatch sample 1 at tt (its own deck
* run with ngspice to 1210 ns, 2026-12-22): at zero input the bank-pair means of the held output
* settle to 0.02 mV from the fourth period after the release; after the step, a window
* that starts four periods after it still moves by 0.39 mV input-referred, one that starts five
* periods after by 0.1 mV, against the drift row's 0.5 mV.
.include bench/fixture.spice
.param tstep={tclk0+12*tper-5n}
Vinp vsp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm+25m})
Vinn vsn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+100p} {vcm-25m})

.save v(voutp) v(voutn)
* The step is capped at 0.2 ns: in a longer step that holds a whole latch transition (the Ds
* trip and the edges after it) Newton could diverge until the device model returned NaN, and
* ngspice could not step on from there (design failures; 2 of 30 mismatch samples stopped at 0.3 ns).
.control
set wr_singlescale
set wr_vecnames
tran 1n 1060n 0 0.2n uic
rusage time tranpoints traniter
wrdata offset.dat v(voutp)-v(voutn)
.endc
.end

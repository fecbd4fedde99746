emejit two-tone bench: bins 5 and 7 of 128 at -12 dBFS each, in-band SNDR with the third-order products
* Third-order products fall in bins 3 and 9, in band, where the single-tone sndr run cannot see
* distortion (its harmonics fold out of band). Same record as the sndr bench: 32 settling cycles
* after the integrators' release, then 128 held samples.
.include bench/fixture.spice
.param f1={5/128*20e6} f2={7/128*20e6}
.param apk=0.0625         $ -12 dBFS: 0.125 V peak differential per tone
Vinp vtp 0 sin({vcm} {apk} {f1} 0 0 0)
Vinn vtn 0 sin({vcm} {-apk} {f1} 0 0 0)
Vinp2 vsp vtp sin(0 {apk} {f2} 0 0 0)
Vinn2 vsn vtn sin(0 {-apk} {f2} 0 0 0)

* The step is capped at 0.2 ns for the Ds timer's trip, as in the sndr deck.
.save v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 8210n 0 0.2n uic
rusage time tranpoints traniter
wrdata twotone.dat v(voutp)-v(voutn)
.endc
.end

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

* The step is capped at 0.3 ns for the Ds timer's trip, as in the sndr deck.
.save v(voutp) v(voutn)
* A run that ngspice stops ("timestep too small": a Newton iterate turned to NaN inside the Ds
* timer's trip, and ngspice does not recover from it; doc/failures.md) is run once more from the
* start with the step cap at 0.25 ns, which moves every time point; tran_retries says so.
.control
set wr_singlescale
set wr_vecnames
set tran_retries = 0
tran 1n 8210n 0 0.3n uic
let t_last = time[length(time) - 1]
if t_last < 8209.9n
  set tran_retries = 1
  echo "the transient stopped at $&t_last s: run again with the step cap at 0.25 ns"
  tran 1n 8210n 0 0.25n uic
end
echo "tran_retries = $tran_retries"
rusage time tranpoints traniter
wrdata twotone.dat v(voutp)-v(voutn)
.endc
.end

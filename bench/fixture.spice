* emejit bench fixture: the sources, clock buffer and next stage around the whole sampler.
* The supplies ramp over the first 20 ns because the transient starts from zero (uic): the
* switched-capacitor CMFB has no DC operating point. The deck adds the input sources vsp, vsn.
.include spice/emejit.spice
* Trapezoidal integration for the whole-loop runs (this line comes after signoff's method=gear
* line, and the later .option wins): the offset deck that ran to its end both ways took 12,703
* time points with trap against 17,648 with gear at tighter tolerances (doc/failures.md, "The whole
* loop stopped at the Ds trip").
.option method=trap
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper=50n          $ 20 MHz clock
.param tclk0=5n          $ first rising edge of the clock source
.param iref_a=10u        $ reference current
.param rsrc=50           $ output impedance of the signal source, per side

* supplies: the sampler's, the reference current's and the bench drivers' apart, so that
* the power figure counts the sampler and the reference current only
Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 pwl(0 0 20n {vdd})
Iref vrs iref {iref_a}
Vbd vbd 0 pwl(0 0 20n {vdd})

* clock: 50 % duty, 100 ps edges, through a kit buffer
Vclk clkin 0 pulse(0 {vdd} {tclk0} 100p 100p {tper/2-100p} {tper})
Xclk clk clkin vbd 0 sg13g2_buf_4

* rst_n low for the first 2.5 periods; the logic releases the integrators two rising edges later
Vrst rst_n 0 pwl(0 0 {tclk0+2.5*tper} 0 {tclk0+2.5*tper+100p} {vdd})

* Step control only: these sources drive nothing. Their corners are breakpoints, after which
* ngspice restarts with a short step, so the Ds trip (8 to 12 ns after a rising edge) and the
* phase edges after the falling edge are crossed in steps of tens of ps. In one 0.3 ns step a
* Newton iteration there could diverge until the kit's PSP model returned NaN, and ngspice
* started every shorter retry from that iterate and stopped ("timestep too small").
Vbk1 bk1 0 pulse(0 1 {tclk0+8n} 1n 1n 1n {tper})
Vbk2 bk2 0 pulse(0 1 {tclk0+10.5n} 1n 1n 0.5n {tper})
Vbk3 bk3 0 pulse(0 1 {tclk0+tper/2+1n} 1n 1n 1n {tper})

* inputs through the source impedance
Rsp vsp vinp {rsrc}
Rsn vsn vinn {rsrc}

Xdut vinp vinn voutp voutn vcm iref clk rst_n valid held_bank vdd 0 emejit

* the next stage's inputs for the strobe and the bank, on the bench drivers' supply
Xvalid validin valid vbd 0 sg13g2_buf_1
Xbank bankin held_bank vbd 0 sg13g2_buf_1

* next stage (bench/nextstage.spice): reset to vcm from 2 ns to 6 ns after each rising edge,
* while no bank drives vout, and read just before the next rising edge
.include bench/nextstage.spice
.param vrh=1.5           $ level of the next stage's boosted reset clock
Vrh rh 0 pulse(0 {vrh} {tclk0+2n} 100p 100p {4n-100p} {tper})
Vrlb rlb 0 pulse({vdd} 0 {tclk0+2n} 100p 100p {4n-100p} {tper})
Xload voutp voutn vcm rh rlb vbd 0 nextstage

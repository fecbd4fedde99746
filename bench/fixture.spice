* emejit bench fixture: what the specification lets a bench supply around the whole sampler.
* Supply ramped over the first 20 ns (the transient starts from zero, uic: the switched-capacitor
* CMFB has no DC operating point); clock 20 MHz, 50 % duty, 100 ps edges; rst_n low for the first 2.5 periods (the logic releases
* the integrators two rising edges later, at edge 4); vcm; iref = 10 uA from its own bench supply
* (so that its power is counted apart); the next stage: a 0.5 pF cap_cmim per output, reset to vcm
* from 2 ns to 6 ns after each rising edge by an ideal switch (no bank drives vout then: the
* holding bank's out gate opens at the edge, the next one closes at Ds + tn, 8 to 12 ns), and read
* just before each rising edge (the end of the hold window). The deck adds the inputs vinp, vinn.
.include spice/emejit.spice

.param tper=50n          $ 20 MHz clock
.param tclk0=5n          $ first rising edge starts here (50 % point at tclk0 + 50 ps)
.param iref_a=10u        $ reference current

Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm vcm 0 {vcm}
Vrs vrs 0 pwl(0 0 20n {vdd})
Iref vrs iref {iref_a}
Vclk clk 0 pulse(0 {vdd} {tclk0} 100p 100p {tper/2-100p} {tper})
Vrst rst_n 0 pwl(0 0 {tclk0+2.5*tper} 0 {tclk0+2.5*tper+100p} {vdd})

Xdut vinp vinn voutp voutn vcm iref clk rst_n vdd 0 emejit

* next stage: 0.5 pF per side (18.2 um square cap_cmim) and its reset to vcm
XCLp voutp 0 cap_cmim w=18.2u l=18.2u
XCLn voutn 0 cap_cmim w=18.2u l=18.2u
Vrl rl 0 pulse(0 1 {tclk0+2n} 100p 100p {4n-100p} {tper})
Srlp voutp vcm rl 0 swrl
Srln voutn vcm rl 0 swrl
.model swrl sw vt=0.5 vh=0.1 ron=100 roff=1e13

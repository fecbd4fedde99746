* Next stage of the benches: the 0.5 pF load on each output and the gate that resets it to vcm.
*
* rh drives the NMOS gates to a fixed 1.5 V at every corner (the next stage's own boosted reset
* clock), because at 1.08 V and -20 C a gate driven to vdd had about 0.5 V of drive at vcm and
* left 27 % of a sample on the load after its 4 ns window (design failures, "The next stage
* kept a quarter of each sample at ss"). 1.5 V on a gate whose bulk is at vss stays within the
* kit's 1.65 V oxide limit. The PMOS on rlb halves the NMOS's injection onto the load.
.subckt nextstage outp outn vcm rh rlb vdd vss
* 0.5 pF per side: 18.2 um square cap_cmim
xclp outp vss cap_cmim w=18.2u l=18.2u
xcln outn vss cap_cmim w=18.2u l=18.2u
* reset gates: NMOS 20u in two fingers at 0.13u (about 0.1 ns with 0.5 pF at ss), PMOS 12u
xmrnp outp rh vcm vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=21.36u pd=10.68u
xmrpp outp rlb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmrnn outn rh vcm vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=21.36u pd=10.68u
xmrpn outn rlb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends nextstage

# emejit: layout of the first integrator

The first integrator (int1: OTA1, its CMFB, R1, C1, the four d1 dump gates with their two gate
boosters, and the two reset gates) is drawn by `layout/int1.tcl`, a Magic script run in batch
by `make layout`. Every device comes from Magic's generators for the kit (`sg13_lv_nmos`,
`sg13_lv_pmos`, `rppd`, `cap_cmim`); the script draws the wires. Magic writes rppd without the EXTBlock layer, so
`layout/extblock.py` copies each resistor's pSD shape to EXTBlock, as the kit's PCell draws it.

![int1 layout](int1-layout.png)

## Floorplan

The cell has two rows of blocks on either side of one routing channel. The channel holds a
horizontal metal4 line for every net that leaves a block, and each block pin is a metal3 wire
from the block's edge to its line with a via3 there. Because lines only run horizontally and
pins only vertically, two wires cross without touching. The script refuses to draw two pins of
different nets closer than 0.85 um in x, and places each gate and OTA1 at the first position
where none of its pins lands on a column in use.

- Upper row, left to right: the gate boosters of banks b and a, the four d1 gates and the two
  reset gates next to OTA1's inputs, so that the summing nodes g1p and g1n stay short, then
  OTA1, then the eight CMFB gates.
- Lower row: R1, C1, the CMFB capacitors (Cs and Ct). The row starts under the d1 gates, past
  the boosters, so the g1 and v1 lines span only the gates and OTA1.
- The boosted lines d1ah and d1bh are the top two lines of the channel. Only the upper row's
  pins cross them there, and the inverse enables d1ab and d1bb, which fall while the lines
  rise, are not their neighbours.
- The ports of int1 are labelled on their channel lines (metal4).

## Blocks

**OTA1** is a stack of device rows. Each row is one generated multi-finger device, whose
sources go down to a metal1 rail, whose drains meet on a metal2 bus across the diffusion and
whose gates are joined by the generator's metal1 bar. The supply rails lie on substrate or
n-well taps, so every row ties its own body. From the bottom: the sinks M7 and M8, the tail M9
with the reference diode M10, the input pair, the loads M3 and M4 with the cross-coupled Mxa and
Mxb, and the drivers M5 and M6. Metal3 tracks at both sides of the rows join them. Ra and Rb
are eight series segments each (23.75 um), Cc is one 30 um capacitor a side, Rz sits above Cc
and reaches its top plate through TopMetal1.

The input pair is cross-coupled over two rows. Each unit is two 2.5 um fingers (L = 0.5 um)
round a shared drain, and each row holds seven units of each device, alternating, with the order
reversed in the second row, so both devices have the same centroid in x and y. A dummy unit at each end of
both rows has its gate, drain and sources on the tail, so it is off and LVS drops it.

**C1** is sixteen units of 27.225 um (741 um^2, eight a side), in four columns A B B A of four
units each, where A is the g1p over v1n side and B the g1n over v1p side. The columns of one
side share a centroid with the other's. Both units of a column are joined by a metal5 strap
(bottom plates) and a TopMetal1 strap (top plates); A columns leave the array below and B
columns above, so the two sides never cross.

**R1** is four 13.4 um segments a side in one row, ordered A B B A A B B A, with the ends of
both chains on top. A join that passes over the other side's heads runs on metal2.

**Gates** are one cell for each size: an NMOS row and a PMOS row in its own well, a
substrate tap below and a well tap above, with all six pins leaving the bottom edge on metal3.

**gboost** (86.4 by 26.2 um) is one row of single-finger devices, the NMOS on a substrate tap
at the left and the PMOS in one well at the right. Every device has three metal3 columns of its
own (source, gate, drain), 0.9 um apart, down to a channel of fifteen metal4 lines inside the
cell, the same scheme as int1's. CB (9 by 5 um) sits right of the PMOS with its bottom plate
(kick) and top plate (h) brought down on tabs, and the cell's five pins leave its bottom edge
right of CB. h is the lowest line inside the cell, with vss above it, and its pin is the last
one, beside vss.

## Changing a size

The sizes are Tcl variables at the top of `layout/int1.tcl`. The gate booster's devices are
two lists there (gb_nmos, gb_pmos: name, w, l, drain, gate, source), and CB is cb_w by cb_l.
When a schematic changes, the matching variable is set to the new value and `make layout drc lvs pex` is run; LVS fails
until the two agree. The input pair must stay an even number of units a row, and the C1 unit
times eight must stay within 1 % of the C1 area.

    make layout       # build/layout/int1.gds
    make drc lvs pex  # signoff run signoff/int1.toml --only drc (lvs, pex)
    INT1_PART=ota magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
                      # OTA1 alone, as build/layout/ota.gds
    klayout -zz -r layout/snapshot.py -rd gds=build/layout/int1.gds -rd png=doc/int1-layout.png -rd width=1000 -rd height=720

## Results

`signoff run signoff/int1.toml -j 1` on commit 858853b ended SIGNOFF PASS, with OTA1's 70u/0.5u
pair, 4.4u cross-coupled devices, 320u/160u stage 2 and 2u Rz drawn (design notes, "OTA1 and
the int1 dump"). Its figures, and those of `make pex`, are below; the extracted netlist is
capacitance only.

| check | figure |
|---|---|
| DRC, the kit's KLayout deck (`make drc`) | 0 errors |
| LVS against spice/int1.spice with its leaf cells (`make lvs`) | match, 104 devices and 25 ports |
| area of the bounding box (int1.area_um2), 467 by 245 um | 114513 um^2 |
| wiring capacitance (int1.wiring_fF, `make pex`) | 1573 fF |
| wiring on the summing nodes g1p, g1n | 138, 118 fF |
| wiring on the C1 nets v1p, v1n and the OTA outputs o1p, o1n | 125, 151, 72, 76 fF |
| wiring on the boosted lines d1ah, d1bh | 42, 50 fF |
| wiring on vcmfb | 112 fF |
| the uncrossed-dump fault (tests/faults) | caught by LVS |

The wiring of single nets is the sum of the capacitors on that net in the netlist of
`make pex` (build/extracted/int1.spice). The schematic carried 20 fF on each boosted line as an
estimate. The largest parts are to the supplies (24 fF on d1ah, 31 fF on d1bh, whose line
passes bank a's booster), and the inverse enables add 3.5 and 3.7 fF.

The configuration's rows run bench/int1_gain.sp on the extracted int1, biased by the bench
alone (10 uA into ib, an NMOS replica of one sink unit for vb). The figures are those of the
run above at each corner (its folders under build/signoff/int1/spec/int1_gain).

| figure | tt | ss | ff |
|---|---|---|---|
| OTA1 DC gain in int1, track phase (row int1_ota_gain: at least 60 dB) | 62.5 | 62.4 | 62.8 |
| integrator unity-gain frequency (MHz, 1/(2 pi R1 C1) by design) | 1.25 | 1.04 | 1.52 |
| held .op against the settled transient (row int1_bias_settled: at most 10 mV) | 0.05 | 0.01 | 0.01 |
| run time (s) | 232 | 127 | 97 |

The gain is about 2 to 3 dB below that of the 35u/1u pair with 2.6u cross-coupled devices
(65.7, 64.6 and 65.9 dB on commit 0d026bc): the short pair's output conductance is higher, and
the wider cross-coupled devices win back most of it. The settling transient now starts from
zero with the supplies ramped (design failures, "int1_gain stopped at its start at tt with the
new OTA1").

## The extracted int1 in the loop

These runs use the project's decks with int1's layout given to signoff in a configuration that
differs from signoff/emejit.toml by that one cell (not committed), through `signoff sim CONFIG
BENCH --corner C`. The pm1 and dump decks need the bias cell, so they cannot stand in the int1
configuration, whose cells are all drawn or are int1's own. The figures below come from the
layout of commit 0d026bc, with the earlier OTA1 (35u/1u pair, 240u/120u stage 2, 3u Rz), and
have not been rerun with the present one; the schematic's are from the same commit, without
wire loads.

| figure | tt | ss | ff | schematic tt, ss, ff |
|---|---|---|---|---|
| pm1 pm_deg, the lower of track and dump (pm_int1: at least 60 deg) | 77.9 | stalls | 74.3 | 79.9, stalls, 76.9 |
| pm1 phase margin while tracking, in the dump (deg) | 84.1, 77.9 | | 84.4, 74.3 | 89.4, 79.9 at tt; 91.3, 76.9 at ff |
| pm1 common-mode loop margin (deg, no row) | 57.2 | | 54.9 | 61.5, 59.2 at tt, ff |
| boosted d1 line in the dump, boost_d1 (V) | 1.36 | | 1.48 | 1.44, 1.52 at tt, ff |
| pm1 run time (s) | 254 | 23 | 293 | 67, 27, 58 |
| dump residue_pct (dump_residue_block: within 2 %) | | -0.94 | -0.68 | -0.46 at ss |
| dump residue_large_pct (dump_residue_block_large: within 2 %) | | -0.67 | -0.73 | -0.34 at ss |
| dump run time (s) | | 340 | 370 | 83 at ss |

At ss the pm1 deck stops with 'timestep too small' in its first transient, on the extracted
int1 and on the schematic alike, since the four estimated wire loads were dropped. With them
back (a copy of spice/int1.spice, not committed) the schematic gives 81.4 degrees and a
boosted line of 1.34 V at ss, and either pair alone (50 fF on g1, or 20 fF on the boosted
lines) is enough, so the stall is numerical and belongs to the deck. The boosted line reaches
80 mV less at tt on the extracted int1 than on the schematic, and 40 mV less at ff, where its
wiring is about twice the estimate (see Results). The dump still settles well within its
rows at ss and ff.

The figures below come from the layout before the gate boosters and OTA1's wider stage 2:
pm1 from commit 6f89030, sndr at ss and ff from commit ea2c00d (the same layout), and sndr
at tt from commit 0857286, whose layout differs only in where OTA1's vcmfb track runs. They
have not been rerun on the current layout.

| figure | tt | ss | ff | schematic tt, ss, ff |
|---|---|---|---|---|
| pm1 pm_deg, the lower of track and dump (pm_int1: at least 60 deg) | 67.9 | 79.0 | 63.2 | 71.1, 86.0, 66.2 |
| pm1 phase margin while tracking, in the dump (deg) | 75.8, 67.9 | 79.0, 83.3 | 72.2, 63.2 | |
| pm1 loop crossover of the lower margin (MHz) | 80.6 | 134.7 | 84.3 | |
| pm1 dc_gain_db, which reads high (see below) (dB) | 69.3 | 67.6 | 70.7 | |
| pm1 common-mode loop margin (deg, no row) | 57.7 | 58.5 | 55.5 | 61.9, 64.8, 59.6 |
| pm1 run time (s) | 188 | 162 | 163 | 25 to 42 |
| sndr sndr_db (at least 58 dB) | 76.7 | 71.2 | 72.9 | 79.7, 60.6, 79.2 |
| sndr THD, SFDR (dB), power (mW) | -53.6, 54.0, 3.68 | -42.0, 42.7, 2.65 | -54.2, 55.1, 4.82 | at tt -54.7, 55.2, 3.69 |
| sndr run time (s) | 1835 | 2512 | 2558 | 1280, 1444, 1472 |

The extracted wiring costs about 3 degrees of differential margin at tt and ff, and 4 to 6
degrees of common-mode margin, which was already under 60 degrees at ff on the schematic.
The common-mode loop runs through vcmfb. Of its 87 fF of wiring, 50 fF lie inside OTA1 (the
gate bars of the sinks M7 and M8 and their lanes), as OTA1 extracted alone (`INT1_PART=ota`)
shows; the summing nodes carry 30 to 33 fF of their wiring inside OTA1. The sndr figures move
both ways against the schematic's (3 dB down at tt and 6 dB at ff, 11 dB up at ss), and the
README records moves of 5 and 6 dB between earlier runs of nearly the same circuit, so they
show that the loop works with the extracted int1 at every corner, not yet what the layout costs. OTA1's gain reads
about 5 dB higher in pm1 than in int1_gain. On the schematic at tt, int1_gain gives 63.2 dB
with its input driven and 68.0 dB with the input at rest and the excitation put at the o1/v1
join, as pm1 does; without the R2 load both read 67.5 dB (copies of the deck, not committed).
So int1_gain reads OTA1's gain with its load, while in pm1 the injected voltage also drives
R2's current and the ratio of o1 to g1 reads high. pm1's loop gain and margins are not
affected, as the voltage and current injections together account for the load.

## In the loop

Every bench of signoff/emejit.toml simulates int1 from its extraction. Magic writes each finger
as a device of its own (337 for int1), which made the whole-loop run far slower than the
schematic's handful of multi-finger devices, so `make` passes Magic's netlist through
`layout/pexmerge.py`. It joins the fingers that share model, width, length, gate, bulk and the
two channel nets into one device with ng fingers, adds their junction areas and perimeters, and
keeps every other line (wiring capacitors, resistor segments, MIM units) as Magic wrote it. The
result, build/layout/int1.pex.spice (89 devices), is what signoff/int1.toml signs off on (its
extracted key: the match against the schematic and at least half of Magic's capacitance) and
what signoff/emejit.toml gives int1. pm1 at tt on the first layout read 78.3 degrees with the
merged netlist and 77.2 with Magic's own (common-mode margin 57.8 and 57.2), in 61 s against
205 s (`signoff sim ... pm1 --corner tt`, 2026-12-21).

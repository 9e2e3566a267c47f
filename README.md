# naplayout-primitives

A library of matched layout primitives for 3.3 V analog design on the SkyWater SKY130 process, written as Magic Tcl generators, and the blocks built from them. The first block is nap_bioamp, a fully differential neural-recording front end with active DC-offset suppression after Zhao et al., "A Low-Noise Integrated Bioamplifier with Active DC Offset Suppression". A charge pump, nap_pump, follows.

Every cell is drawn by a Tcl procedure from a parameter dict, in the style of the PDK's device generators. It places PDK devices through the PDK's own generators and labels its ports on metal. A wrong parameter stops the build with a message that names it, and no GDS is written.

## Cells

| Cell | Generator | Schematic | State |
|---|---|---|---|
| nap_caparray | layout/caparray.tcl | netlist/nap_caparray.spice | drc, lvs, pex and both ratio rows pass at every corner |
| nap_pair | layout/pair.tcl | netlist/nap_pair.spice | drc, lvs, pex and the offset row pass |
| nap_ringn, nap_ringp | layout/guardring.tcl | netlist/nap_ringn.spice, netlist/nap_ringp.spice | drc and pex pass; lvs is open (see signoff/pending) |
| nap_mirror, nap_mirror_n | layout/mirror.tcl | netlist/nap_mirror.spice, netlist/nap_mirror_n.spice | drc, lvs, pex and their ratio rows pass |
| nap_pseudores | layout/pseudores.tcl | netlist/nap_pseudores.spice | drc, lvs, pex and its resistance, capacitance and recovery rows pass |
| nap_bias, nap_ota1, nap_ota2 | | netlist/nap_bias.spice, netlist/nap_ota1.spice, netlist/nap_ota2.spice | schematics held to their benches at every corner; no layout yet |
| nap_bioamp, nap_pump | | | not built yet |

What is not built or not met yet is listed in signoff/pending, one row each with its reason. The list is printed at the end of every sign-off run.

### nap_caparray

The array holds the front end's eight capacitors in 50 fF MIM units (cap_mim_m3_1, 4.85 um square, which the PDK's model reads as 50 fF). Each side has C1 = 2, C2 = 25, C3 = 32 and C4 = 2 units. The top plates (metal 4) are on the summing nets and the bottom plates (metal 3) on the driven nets.

| Port | Layer | Connects |
|---|---|---|
| XP, XN | metal 5, north (P ports left of the centre line, N ports at their mirror images) | top plates of C3 and C4 (A1 summing nodes) |
| YP, YN | metal 5, north (P ports left of the centre line, N ports at their mirror images) | top plates of C1 and C2 (A2 summing nodes) |
| INP, INN | metal 2, south | bottom plates of C3 |
| OUTP, OUTN | metal 2, south | bottom plates of C1 |
| V2P, V2N | metal 2, south | bottom plates of C2 on the same side, and of C4 on the other side |
| VSS | metal 3 | dummy units and the substrate ring |

The units sit in four bands of two rows, with the summing bus of each band between its rows. Each band is split at the vertical centre line into a P half and an N half that are mirror images, and the upper two bands are the point images of the lower two. Every capacitor's centroid therefore lies at the array centre, except for one unpaired unit of C2, which moves its centroid 0.031 pitch. A ring of dummy units tied to VSS surrounds the array, and a substrate tap ring surrounds everything.

The summing buses leave each half through the ring column to metal 4 columns beside it, and metal 5 tracks above the array join the two halves of each net. Every shape on the summing nets is drawn on the left half and mirrored with P and N exchanged, so XP and XN see the same neighbours, and YP and YN likewise. Only the two track swaps on the centre line are not mirrored. There each net of a pair comes down to metal 4 and passes one metal 3 jumper. VSS separates the X and Y groups everywhere, with a line in the row gap between the bands, a shield column between the X and Y columns, a metal 4 bar under the X track where the Y columns pass beneath it on metal 3, and a metal 5 track between the X and Y tracks. The driven trunks run outside the summing columns, and metal 3 on VSS covers their exit tracks where they pass under the columns.

The caps bench also reads the total capacitance of each summing net with every other terminal at AC ground. It prints both totals of each pair, their differences (`caps.dcx_ff`, `caps.dcy_ff`), the four couplings from OUTP and OUTN to XP and XN, and the largest of them (`caps.cf_out_ff`), which adds to Cf. A net that reads open leaves its figure at 1e6 fF. The project's row caps_dcx holds `caps.dcx_ff` to 0.5 fF, because the front end reaches its 60 dB CMRR row at 1.7 fF.

| Figure | Earlier layout | This layout |
|---|---|---|
| caps.dcx_ff | 1.598 fF | 0.033 fF |
| caps.dcy_ff | 1.128 fF | 0.036 fF |
| caps.cf_out_ff | 0.158 fF | 0.017 fF |
| XP–YP, extracted | 20.74 fF | 0.11 fF |
| Area | 16850 um² | 17893 um² |

The figures come from `signoff sim signoff/primitives.toml caps` at all eleven corners for this layout, and at tt_27, ff_0 and ss_70 for the earlier one with the same bench. They do not change with the corner. Note that XP–XN is 12.4 fF, because the X tracks run side by side. It loads the summing nodes differentially and adds about 1 % to the noise gain.

The parameters are `w` and `l` (unit plate in um, 2 to 30, on a 0.01 um grid) and the unit counts `C1` to `C4` per side. A count whose centroid would lie more than 0.1 pitch from the centre stops the build.

### nap_pair

The input pair of A1 is two pfet_g5v0d10v5 devices of 100/4 um, the size that `make sizing` chose. Each device is split into 8 units of two 6.25/4 um fingers, placed in two rows with a dummy unit at each row end. Row 0 reads A B B A B A A B and row 1 is the same with A and B swapped, so both devices share one centroid and the two halves of the pair are mirror images. An n-tap strip runs between every two columns, so that every device has the same surroundings and lies within the latch-up distance of a tap. The pair sits inside a closed n-tap ring on B, which is inside a substrate ring on VSS.

| Port | Layer | Connects |
|---|---|---|
| G1, D1 | metal 3, west | gate and drain of device 1 (A) |
| G2, D2 | metal 3, east | gate and drain of device 2 (B) |
| S | metal 3, both sides | common source |
| B | metal 1 | n-well, body ring, dummy units |
| VSS | metal 1 | substrate ring |

The parameters are `w` and `l` (finger, um), `nf` (fingers per unit, even) and `units` (per device, even).

The pair bench (bench/pair.sp) biases the pair with 1.2 uA from the supply and holds both drains at 0.6 V. A loop moves gate 2 until the drain currents are equal and prints the gate difference as `pair.vos_mv`. The bench stops with an ngspice error unless both drain currents are at least a quarter of the tail, or when the loop sits at its bound. Over 30 mismatch samples at tt, 27 C (row pair_offset_sigma of `signoff run signoff/primitives.toml`) its sigma was 0.918 mV, and over 200 samples (`signoff sim signoff/primitives.toml pair --samples 200`) it was 0.847 mV. The hand value is sqrt(2) x 12 mV um / sqrt(100 x 4 um2) = 0.849 mV, from the PDK's threshold mismatch of one pfet_g5v0d10v5. The 200-sample figure agrees with it within 0.3 %, and the 30-sample figure lies within one standard error (about 13 %) of a 30-sample estimate. The pair covers 3887 um² (`signoff run signoff/primitives.toml`), against 3600 um² for the 200/2 um pair it replaces.

### nap_ringn and nap_ringp

Each is a closed, contacted tap ring around a box (`width`, `height`, ring width `ring`, thick-oxide taps with `mv 1`). nap_ringn is an n+ tap in n-well on VDD and nap_ringp a p+ tap on VSS. The same drawing routine draws the rings of nap_pair and nap_caparray.

### nap_mirror and nap_mirror_n

A wide-swing cascode mirror. The mirror devices (M1 at the input, M2 at the output) sit in one row and the cascodes (M3, M4) in the row above, in the same columns. The input units are in the middle of the row with the output units split evenly on both sides, and a dummy unit closes each row end. The cascode row is mirrored so that each mirror drain meets its cascode source in a straight line. Every device is a pfet_g5v0d10v5 (nap_mirror) or nfet_g5v0d10v5 (nap_mirror_n) of 4/4 um, inside a body ring on S.

| Port | Connects |
|---|---|
| IN | input current, the mirror gates and the input cascode drain |
| OUT | output cascode drains |
| BIAS | cascode gates |
| S | sources and bodies (VDD for nap_mirror, VSS for nap_mirror_n) |
| VSS | substrate ring (nap_mirror only) |

nap_mirror is the tail source of A1, with 1 input and 12 output units, a 1.2 uA tail from the 100 nA reference. `make sizing` asks for 13 units at the chosen pair, and 12 is the even count under it (section Sizing). nap_mirror_n has 2 input and 2 output units (one to one). The parameters are `type` (n or p), `w` and `l` (um), `in` and `out` (units, `out` even).

The mirror bench draws 100 nA from IN, holds BIAS 0.2 V beyond IN and sweeps OUT from ground to 0.4 V under the supply (nap_mirror_n from 0.4 V to the supply). It prints each point and the worst error against the set ratio. In the run of `signoff run signoff/primitives.toml` the worst errors over the eleven corners were 0.17 % (nap_mirror, ff, 70 C) and 0.64 % (nap_mirror_n, ff, 70 C), against a limit of 1 %. The NMOS form is held to that limit by a row of the project's own.

### nap_pseudores

Two pseudo-resistors (P and N). Each is two diode-connected pfet_g5v0d10v5 of 0.42/1.2 um in series, gates and drains on the middle node. Each device sits in its own n-well with a tap strip beside its source, both on its outer terminal. The gate leaves the well and is contacted over the substrate, where it also meets the drain. This keeps the middle node's wiring off the wells, which are the outer terminals, so the wiring loads the middle node to ground instead of adding to the capacitance across the element.

| Port | Connects |
|---|---|
| AP, BP | outer terminals of the P element (BP faces the summing node) |
| AN, BN | outer terminals of the N element (BN faces the summing node) |
| VSS | substrate ring |

The pseudores bench holds every terminal at VDD/2 and reads each element by AC at 1 mHz (resistance from the in-phase current) and at 1 kHz (capacitance across). The element carries the output signal, because its other end is a virtual ground, so the bench reads the resistance again with 0.25 V and 0.5 V across each element, both signs (A above B for a positive value). It prints every reading with the lowest at each voltage (`pseudores.r_250mv_tohm`, `pseudores.r_500mv_tohm`), and each element's currents at plus and minus 0.1 V and 1 V. Every worst-of figure starts at a value that fails its row and is set only when every reading it picks from was made, and the bench names the element it can't read. An operating point that does not converge stops the run with an ngspice error and no figure.

The extraction holds no n-well-to-substrate diode. The bench therefore places the PDK's ps2nw diode at one drawn well on the B side (3.44 × 1.16 um, 3.9904 um² and 9.2 um) and prints its leakage (`pseudores.well_leak_fa`). It then steps B below A until each element carries that leakage and prints the voltage across it (`pseudores.well_offset_mv`, the larger of the pair). The element's current is the integral of its 1 mHz conductance, because ngspice leaves tens of aA of round-off in the DC current of the PDK's device.

The table gives the figures of `signoff sim signoff/primitives.toml pseudores --corner NAME` at gmin 1e-18 S, with P and N equal to three figures except where two values are given.

| Corner | r_tohm (Tohm) | r_250mv (Tohm) | r_500mv (Tohm) | cf (fF) | i_1v_min (pA) | well_leak (fA) | well_offset (mV) |
|---|---|---|---|---|---|---|---|
| tt_27 | 674.9 / 675.5 | 124.1 | 6.51 | 0.337 / 0.342 | 6.123 | 0.0382 | 24.62 |
| tt_0 | 15385 | 2519 | 108.3 | 0.350 / 0.351 | 0.6085 | 0.00030 | 3.385 / 3.323 |
| tt_70 | 12.03 | 2.452 | 0.1736 | 0.322 / 0.323 | 119.0 | 19.88 | 173.4 |
| ss_0 | no operating point | | | | | | |
| ss_70 | 29.25 | 4.689 | 0.3098 | 0.348 / 0.349 | 70.43 | 19.88 | 247.3 |
| ff_0 | 4249 / 4218 | 880.8 | 48.71 | 0.333 / 0.331 | 1.188 | 0.00030 | 1.151 / 1.150 |
| ff_70 | 4.546 | 1.246 | 0.0971 | 0.324 | 201.0 | 19.88 | 86.08 |
| sf_0 | no operating point | | | | | | |
| sf_70 | 45.12 | 7.381 | 0.4883 | 0.359 | 43.79 | 19.88 | 291.2 |
| fs_0 | 1602 / 1609 | 357.6 | 23.52 | 0.318 | 2.234 | 0.00030 | 0.463 / 0.462 |
| fs_70 | 2.179 | 0.7007 | 0.0593 | 0.297 / 0.316 | 322.4 | 19.88 | 41.52 |

At ss, 0 C and sf, 0 C ngspice finds no operating point at gmin 1e-18 or 1e-17 S, so signoff/primitives.toml sets 1e-16 S, the lowest value at which every corner converges. At 1e-16 S those two corners read 14889 and 17323 Tohm, 4941 and 7555 Tohm at 0.25 V, 0.37 and 0.39 fF, and 0.31 and 0.17 pA at 1 V. The drawn element, the only one run, meets the project's row pseudores_offset with 0.70 Tohm at fs, 70 C, its lowest corner, so it was kept. There the high-pass corner is 8.8 Hz at zero bias, 27 Hz at 0.25 V and 323 Hz at 0.5 V. Note that at 70 C the well leakage (19.9 fA) alone sets 42 to 291 mV across the element, and the row at 0.25 V does not include that offset. The settling after a step follows Req (C1 C4 / C2 + Cf), from 0.018 s at fs, 70 C to 128 s at tt, 0 C.

The element was chosen over the gate-to-outer-terminal element of the plan's Req table, which has less capacitance but is two diodes that meet at their anodes. That element passes no more than a few aA at any voltage, so after a large input step the front end would stay saturated for hours. The project's row pseudores_recovery therefore holds the smallest current at 1 V across either element to at least 0.1 pA, which removes the 80 fC of a 50 mV input step in under a second. That ends only the saturated phase. The output then settles with the time constant Req (C1 C4 / C2 + Cf), which the block's step row judges. The drawn element gave 0.61 pA at tt, 0 C at gmin 1e-18 S, and 0.17 pA at sf, 0 C at 1e-16 S.

### nap_bias

The bias network takes the 100 nA reference IBIAS and gives every gate voltage of A1 and A2. An NMOS reference of two stacked diode-connected 4/4 um units sets the mirror gate NG and, at the IBIAS pin, the gate of the NMOS cascodes, so the network starts from IBIAS alone. Every NMOS and PMOS output is a 4/4 um mirror unit with its cascode, so a ratio is a count of units. The PMOS cascode gate BT comes from a diode-connected 1/20 um pfet, the NMOS cascode gate CN from a 0.42/20 um nfet diode on a unit diode, and CP from two unit pfet diodes, the upper one in its own well. BN1 is the gate of A1's degenerated sinks, drawn from one sink unit on seven times the sinks' resistor and cascoded like the sinks. BN2 is the gate of A2's plain sinks, drawn from two sink units as a diode.

| Port | Connects |
|---|---|
| IBIAS | 100 nA reference, sourced into the pin from VDD outside the block |
| ITAIL1 | 100 nA drawn out of A1's tail mirror input |
| BN1, BN2 | sink gates of A1 and A2 |
| PG, BT | PMOS mirror and cascode gates (A2's tail; BT also A1's tail cascode) |
| CN, CP | NMOS and PMOS cascode gates of both amplifiers |
| NG | NMOS mirror gate, for the common-mode pairs' tails |
| VDD, VSS | supply |

### nap_ota1

A1 is a fully differential folded cascode. Its PMOS input pair is nap_pair and its tail is nap_mirror (12 units, 1.2 uA). Each side has seven nfet_g5v0d10v5 sink units of 1/8 um on one res_xhigh_po resistor of 0.35 x 125 um, an NMOS cascode of 2/4 um, and a PMOS cascode load of 2/8 um under a 2/4 um cascode. The folded branch carries 100 nA, the difference of the 700 nA sink and the 600 nA from the pair. Each input inverts to the output it folds to (INP to OUTN), so the gain from INP − INN to OUTP − OUTN is positive.

The common-mode feedback has two parts. Two triode pfet devices of 1/20 um, gated by OUTP and OUTN, are the shared source degeneration of the loads, and a replica half load with its triode device gated by VCM sets the load gate. Because the branch current is a small difference of large currents, mismatch alone would move the outputs by hundreds of mV (a first version without the second part read −975 to +538 mV over 30 samples). Two NMOS pairs therefore compare each output with VCM, and their VCM sides draw the replica's current, so that the replica follows the outputs' common mode with the gain of a differential pair. The triode loop still holds the common mode when a large differential signal saturates the pairs.

| Port | Connects |
|---|---|
| INP, INN | inputs |
| OUTP, OUTN | outputs |
| VCM | reference of the common-mode feedback, gate only |
| ITAIL | tail mirror input, 100 nA drawn by nap_bias ITAIL1 |
| BT, BN, CN, CP, NG | gates from nap_bias (BN from BN1) |
| VDD, VSS | supply |

The ota1 bench (bench/ota1.sp) runs A1 with nap_bias, VCM at VDD/2 and 100 nA into IBIAS from VDD, with 1.15 pF on each output. A 1e12 H inductor closes unity DC feedback from each output to the input that folds to it, and the differential drive goes through 1 mF capacitors. The DC gain is read at 1 Hz from the in-phase part of 1/A. The bench stops with an error if the inductor there is under 100 times the output resistance, if the in-phase gain is negative, if the gain does not fall through unity below 1 GHz, or if it rises through unity again. Noise is referred to the differential input and integrated by the bench from 10 Hz to 10 kHz.

| Figure | tt_27 | Worst corner |
|---|---|---|
| ota1.gain_db | 106.6 dB | 99.6 dB (ss_70) |
| ota1.ugf_hz | 1.50 MHz | 1.28 MHz (ss_70) |
| ota1.pm_deg | 68.6° | 62.6° (sf_70) |
| ota1.vn_uvrms | 3.96 uVrms | 4.46 uVrms (sf_70) |
| ota1.idd_ua | 2.40 uA | 2.40 uA |
| ota1.vocm_mv | −1.3 mV | −1.8 mV (ss_0) |
| ota1.cin_ff | 597 fF | 603 fF (ss_70) |

The figures come from `signoff sim signoff/bioamp.toml ota1` on the schematics at all eleven corners, and the a1_gain row is met at every corner. The supply figure includes nap_bias. The sizing report's estimate of A1's input noise is 4.86 uVrms at ss, 70 C, against 4.46 uVrms simulated there.

Over 30 mismatch samples at tt, 27 C (`signoff sim signoff/bioamp.toml ota1 --samples 30`) the bench refused one sample, whose output resistance of about 1.9 Tohm leaves the 1e12 H inductor only 3.3 times above it at 1 Hz. In the other 29 the differential output at the operating point, which is the input offset, has a sigma of 0.96 mV (the pair alone gives 0.85 mV). The output common mode lies within ±100 mV of VCM in 27 of them and the DC gain is 103 to 109 dB. One sample sits 591 mV low with 54.8 dB of gain, because its branch mismatch exceeds the range of the common-mode pairs (see signoff/pending), and one sits 145 mV high with 33° of margin.

### nap_ota2

A2 has A1's topology with plain sinks (three 1/8 um units a side), a two-unit PMOS tail of 200 nA on PG and BT, a folded branch of 50 nA, and its own common-mode pairs. Its input pair is 12.5/4 um. The sizing script's noise rule picks 2/4 um, but that pair's higher source-gate voltage leaves A2's tail cascode only 15 mV from saturation at ss, 0 C, so the wider pair is drawn. A2's noise reaches the input attenuated by about 0.07.

| Port | Connects |
|---|---|
| INP, INN | inputs |
| OUTP, OUTN | outputs |
| VCM | reference of the common-mode feedback, gate only |
| PG, BT | tail mirror and cascode gates, from nap_bias |
| BN, CN, CP, NG | gates from nap_bias (BN from BN2) |
| VDD, VSS | supply |

The ota2 bench works like the ota1 bench but reads the DC gain at 10 Hz. It first reads A2's input capacitance Cin2 at 100 kHz. It then loads each output with C4 plus C2 in series with C1 + Cin2, and prints the margin of A2's loop in the block at β = C2/(C1 + C2 + Cin2). A1's tail sink is left open.

| Figure | tt_27 | Worst corner |
|---|---|---|
| ota2.gain_db | 103.1 dB | 99.4 dB (ss_70) |
| ota2.ugf_hz | 0.95 MHz | 0.85 MHz (ss_70) |
| ota2.pm_deg | 80.8° | 80.6° (ff_70) |
| ota2.loop_pm_deg | 81.8° | 81.7° (ff_70) |
| ota2.vn_uvrms | 28.2 uVrms | 31.1 uVrms (ss_70) |
| ota2.idd_ua | 1.20 uA | 1.20 uA |
| ota2.vocm_mv | −1.7 mV | −2.2 mV (ss_0) |
| ota2.cin_ff | 67.3 fF | 68.3 fF (ss_70) |

The figures come from `signoff sim signoff/bioamp.toml ota2` on the schematics at all eleven corners. Over 30 mismatch samples at tt, 27 C the output common mode lies from −46 to +40 mV of VCM (sigma 21 mV) and the DC gain from 101.5 to 104.4 dB.

### Saturation margins

bench/headroom.sp runs A1 and A2 with nap_bias as the ota benches do and prints |Vds| − |Vdsat| of one device of each kind. The triode devices of the common-mode feedback are left out, because they are meant to be in triode. The table comes from `signoff sim signoff/bioamp.toml headroom` at ss_0 (3.0 V), ff_70 (3.6 V) and tt_27, in volts. The sizing report's headroom rows give the same budget from single-device runs.

| Device | ss_0 | ff_70 | tt_27 |
|---|---|---|---|
| a1 tail | 0.098 | 0.115 | 0.105 |
| a1 tail cascode | 0.075 | 0.430 | 0.244 |
| a1 pair | 1.557 | 1.892 | 1.731 |
| a1 sink | 0.195 | 0.226 | 0.221 |
| a1 ncascode | 0.369 | 0.802 | 0.580 |
| a1 pcascode | 0.528 | 0.971 | 0.740 |
| a1 load | 0.590 | 0.477 | 0.562 |
| a1 replica load | 0.590 | 0.475 | 0.561 |
| a1 replica cascode | 0.409 | 0.289 | 0.332 |
| a1 cm pair | 1.064 | 1.571 | 1.337 |
| a1 cm tail | 0.452 | 0.783 | 0.609 |
| a2 tail | 0.098 | 0.115 | 0.105 |
| a2 tail cascode | 0.064 | 0.418 | 0.233 |
| a2 pair | 1.538 | 1.869 | 1.710 |
| a2 sink | 0.999 | 0.846 | 0.931 |
| a2 ncascode | 0.356 | 0.785 | 0.565 |
| a2 pcascode | 0.521 | 0.962 | 0.733 |
| a2 load | 0.732 | 0.589 | 0.678 |
| a2 replica load | 0.732 | 0.587 | 0.677 |
| a2 replica cascode | 0.253 | 0.174 | 0.209 |
| a2 cm pair | 1.213 | 1.678 | 1.452 |
| a2 cm tail | 0.452 | 0.783 | 0.608 |
| bias nmos mirror | 0.781 | 0.620 | 0.713 |
| bias bt cascode | 0.744 | 1.641 | 1.173 |
| bias pg cascode | 0.979 | 1.913 | 1.422 |
| bias tail cascode | 0.979 | 1.913 | 1.422 |
| bias cp sink | 0.693 | 1.673 | 1.158 |
| bias pmos mirror | 0.099 | 0.117 | 0.107 |
| bias cn cascode | 0.451 | 1.334 | 0.877 |
| bias bn1 cascode | 0.763 | 1.704 | 1.229 |
| bias bn2 cascode | 1.817 | 2.517 | 2.162 |
| bias pmos reference | 0.100 | 0.116 | 0.106 |
| bias pmos ref cascode | 0.871 | 0.631 | 0.769 |
| bias bn1 replica cascode | 0.848 | 0.596 | 0.726 |
| bias bn1 replica sink | 0.196 | 0.226 | 0.221 |
| min margin | 0.064 | 0.115 | 0.105 |

## Tools

The project needs Magic, netgen, KLayout and ngspice with the sky130A PDK under `$PDK_ROOT`, tclsh, GNU make and Python 3 with venv. `make` installs numpy, scipy and pytest from requirements.txt into build/venv.

The project's sign-off is the machine's `signoff` command. It runs DRC, LVS, extraction and every row of the specification on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine.

    make signoff    # builds every layout and netlist from source, runs every sign-off configuration, prints signoff/pending
    make test       # the project's own tests

`make` alone builds every GDS under build/gds/ from layout/*.tcl, with Magic in batch and the PDK's magicrc. Each cell builds in its own folder under build/run/, so `make -j` is safe. `make check` runs the layout checks on the built cells.

The specification is locked. signoff/primitives.limits.toml, signoff/bioamp.limits.toml and signoff/pump.limits.toml are equal copies of the locked files, and each is included by the configuration of its name. Every configuration sets gmin to 1e-18 S in its `[spice]` options, or the lowest value at which its benches converge. ngspice's default of 1e-12 S caps a pseudo-resistor at about 1.5 Tohm, and 1e-15 S still holds the element at its own floor at the cold corners (1934 Tohm at ss, 0 C) and lowers it by a quarter at tt, 27 C. signoff/primitives.toml keeps 1e-16 S, because the pseudores bench finds no operating point at ss, 0 C and sf, 0 C below it. The element's DC current there is under ngspice's round-off of about 1e-17 A.

## Sizing

`make sizing` runs sizing/device.sp, a set of single-device ngspice runs at the ss corner and 3.0 V. The input pair candidates (pfet_g5v0d10v5, W from 2 to 200 um, L of 2, 4 and 6 um) are read hot and cold from 0.08 to 1.2 uA, and the 4/4 um mirror and cascode units (pfet and nfet_g5v0d10v5) are read cold for their saturation voltage. The same deck reads each pair candidate again at the ff corner and 3.6 V, at 70 C and 0 C, for its substrate current. sizing/bioamp.tcl then evaluates the front end's relations after Zhao et al., Section II, with the architecture's corrections, picks the input pairs of A1 and A2 and writes doc/sizing.rst. The script stops on any table value that is not a finite number, and on a candidate without its ff rows. The NEF routine is sizing/nef.tcl (`tclsh sizing/nef.tcl VN_RMS ITOT F_LOW F_HIGH TEMP_K`).

The kit's pfet_g5v0d10v5 model gives an impact-ionisation substrate current (isub) that leaves the drain on top of the channel current. In A1 it adds to the current into each folding node, which carries only a sixth of the device current, and moves the output common mode. The deck feeds each candidate's source with its current, holds the gate at half the supply and the drain 1.6 V below the source, about the largest source-drain voltage of A1's pair. A candidate whose isub exceeds 1 % of its drain current at ff, 0 C or ff, 70 C is chosen for neither A1 nor A2. In the run that wrote doc/sizing.rst every L = 2 um candidate from 5 um wide read 3.2 to 3.7 % at ff, 0 C, and every L = 4 or 6 um candidate under 1e-7 %. tests/test_sizing.py compares the deck's isub with the drain current less the source current of a separate run.

The pair of A1 is the quietest candidate that passes the substrate-current screen and whose offset sigma, from the PDK's threshold mismatch of 12 mV um, is at most 0.85 mV. This leaves room under the 1 mV row for a sigma estimated from 30 samples. The run that wrote doc/sizing.rst chose 100/4 um at 0.669 uA per device, with 7.04 uVrms without the Req term. The only quieter pair under 0.85 mV, 200/2 um at 6.67 uVrms, fails the screen. That current asks for a tail of 13 units of 100 nA, but nap_mirror draws an even number of output units, so A1's tail is 12 units (1.20 uA). At that tail the sizing relation puts the low-pass corner at 4965 Hz at ss, 70 C, 1 % under the gm floor without its margin. The schematic of the block reads higher (section nap_bioamp).

A2 runs at a fifth of the A1 device current. Its noise reaches the input through (C1 + C2 + Cin2)·C4/(C2·C3), so its pair is the candidate with the least gate capacitance that passes the same screen and whose own noise raises the front-end noise without Req by at most 0.1 uVrms. The run chose 2/4 um (Cin2 0.013 pF, a rise of 0.094 uVrms). The noise of A2's plain sinks is counted as white noise only. With 4/4 um nfet sinks, a single-device run gives about twice that mirror noise, and tests/test_sizing.py keeps this as a listed miss.

A saturation voltage is the |Vds| at which a unit carries 95 % of its saturated current, taken as the straight line through its readings at 1.0 V and 1.5 V. At ss, 0 C the 4/4 um pfet at 100 nA has a source-gate voltage of 1.13 V and a saturation voltage of 0.10 V.

## Layout checks

`make check` runs the layout checks on the built cells. Each exits 0 on a pass, 1 on a failure and 2 when its input can't be read.

check/symmetry.tcl reads a flat Magic extraction of the built cell (check/extract.tcl). For the array (`centre` mode) it groups the devices by their first two terminal nets. Each group must have its specified unit count, and its centroid must lie within 0.1 pitch of the centre of all units. The pitch is the most frequent step between unit positions in the extracted layout. For the pair (`pair` mode) it groups the devices by drain net, and the two centroids must lie within one 5 nm grid step of each other with equal counts.

check/guardring.tcl reads the flattened layout and floods outwards from the transistors through everything that is not a tap. The taps that stop the flood form the innermost ring. They must all be n-tap, contacted on all four sides over at least half the ring's length, and on the expected net (B in nap_pair, which A1 ties to VDD). The net is read for every connected piece of the ring at a cell on its outer edge, so a tap strip inside the ring can't stand in for the ring. A substrate ring alone therefore fails, and a layout with no tap ring at all fails with its own message. The GDS is walked record by record before Magic reads it. A file that ends early, has bytes after ENDLIB or makes Magic report an error while reading stops the check with exit 2.

Two faults in tests/faults/ are planted by `signoff run` and must fail these checks: two units of the pair swapped (symmetry check) and the pair's n-tap ring removed, with its n-well and the substrate ring kept (ring check).

## Continuous integration

.ci/run installs any missing system package, then runs `make`, `make test` and `make signoff`, and fails on any SIGNOFF FAIL or ERROR. It passes with an empty HOME.

The run was timed on two cores with the command below, from a fresh clone and an empty HOME. It must stay under 60 minutes, and it is timed again when the block benches are added.

    git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

| Project state when timed | Wall time |
|---|---|
| nap_caparray only, the other configurations without cells | 26 s |
| every primitive, with the sizing run and the two layout faults | 115 s |

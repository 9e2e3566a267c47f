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

The input pair of A1 is two pfet_g5v0d10v5 devices of 200/2 um, the size that `make sizing` chose. Each device is split into 8 units of two 12.5/2 um fingers, placed in two rows with a dummy unit at each row end. Row 0 reads A B B A B A A B and row 1 is the same with A and B swapped, so both devices share one centroid and the two halves of the pair are mirror images. An n-tap strip runs between every two columns, so that every device has the same surroundings and lies within the latch-up distance of a tap. The pair sits inside a closed n-tap ring on B, which is inside a substrate ring on VSS.

| Port | Layer | Connects |
|---|---|---|
| G1, D1 | metal 3, west | gate and drain of device 1 (A) |
| G2, D2 | metal 3, east | gate and drain of device 2 (B) |
| S | metal 3, both sides | common source |
| B | metal 1 | n-well, body ring, dummy units |
| VSS | metal 1 | substrate ring |

The parameters are `w` and `l` (finger, um), `nf` (fingers per unit, even) and `units` (per device, even).

The pair bench (bench/pair.sp) biases the pair with 1.2 uA from the supply and holds both drains at 0.6 V. A loop moves gate 2 until the drain currents are equal and prints the gate difference as `pair.vos_mv`. The bench stops with an ngspice error unless both drain currents are at least a quarter of the tail, or when the loop sits at its bound. Over 30 mismatch samples at tt, 27 C (`signoff sim signoff/primitives.toml pair --samples 30`) its sigma was 0.827 mV. The hand value is sqrt(2) x 12 mV um / sqrt(200 x 2 um2) = 0.849 mV, from the PDK's threshold mismatch of one pfet_g5v0d10v5, so the two agree within 3 %.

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

nap_mirror is the tail source of A1, with 1 input and 12 output units. The ratio of 12 is the one `make sizing` gives for a 1.2 uA tail from the 100 nA reference. nap_mirror_n has 2 input and 2 output units (one to one). The parameters are `type` (n or p), `w` and `l` (um), `in` and `out` (units, `out` even).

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

`make sizing` runs sizing/device.sp, a set of single-device ngspice runs at the ss corner and 3.0 V. The input pair candidates (pfet_g5v0d10v5, W from 2 to 200 um, L of 2, 4 and 6 um) are read hot and cold from 0.08 to 1.2 uA, and the 4/4 um mirror and cascode units (pfet and nfet_g5v0d10v5) are read cold for their saturation voltage. sizing/bioamp.tcl then evaluates the front end's relations after Zhao et al., Section II, with the architecture's corrections, picks the input pairs of A1 and A2 and writes doc/sizing.rst. The script stops on any table value that is not a finite number. The NEF routine is sizing/nef.tcl (`tclsh sizing/nef.tcl VN_RMS ITOT F_LOW F_HIGH TEMP_K`).

The pair of A1 is the quietest candidate whose offset sigma, from the PDK's threshold mismatch of 12 mV um, is at most 0.85 mV. This leaves room under the 1 mV row for a sigma estimated from 30 samples. The run that wrote doc/sizing.rst chose 200/2 um at 0.58 uA per device, with 6.54 uVrms without the Req term.

A2 runs at a fifth of the A1 device current, 0.117 uA per device. Its noise reaches the input through (C1 + C2 + Cin2)·C4/(C2·C3), so its pair is the candidate with the least gate capacitance whose own noise raises the front-end noise without Req by at most 0.1 uVrms. The run chose 5/2 um (Cin2 0.014 pF, a rise of 0.070 uVrms). The noise of A2's plain sinks is counted as white noise only. With 4/4 um nfet sinks, a single-device run gives about twice that mirror noise, and tests/test_sizing.py keeps this as a listed miss.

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

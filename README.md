# naplayout-primitives

A library of matched layout primitives for 3.3 V analog design on the SkyWater SKY130 process, written as Magic Tcl generators, and the blocks built from them. The first block is nap_bioamp, a fully differential neural-recording front end with active DC-offset suppression after Zhao et al., "A Low-Noise Integrated Bioamplifier with Active DC Offset Suppression". A charge pump, nap_pump, follows.

Every cell is drawn by a Tcl procedure from a parameter dict, in the style of the PDK's device generators. It places PDK devices through the PDK's own generators and labels its ports on metal. A wrong parameter stops the build with a message that names it, and no GDS is written.

## Cells

| Cell | Generator | Schematic | State | Notes |
|---|---|---|---|---|
| nap_caparray | layout/caparray.tcl | netlist/nap_caparray.spice | drc, lvs, pex and both ratio rows pass at every corner | doc/primitives.rst |
| nap_pair | layout/pair.tcl | netlist/nap_pair.spice | drc, lvs, pex and the offset row pass | doc/primitives.rst |
| nap_ringn, nap_ringp | layout/guardring.tcl | netlist/nap_ringn.spice, netlist/nap_ringp.spice | drc and pex pass; lvs is open (see signoff/pending) | doc/primitives.rst |
| nap_mirror, nap_mirror_n | layout/mirror.tcl | netlist/nap_mirror.spice, netlist/nap_mirror_n.spice | drc, lvs, pex and their ratio rows pass | doc/primitives.rst |
| nap_pseudores | layout/pseudores.tcl | netlist/nap_pseudores.spice, typed out by netlist/pseudores.tcl | drc, lvs, pex and its rows at every corner pass on the extraction, biased by the extracted nap_bias and nap_prbias; the row at 0.25 V across is missed in 4 of 30 mismatch samples at ff_0 (signoff/pending) | doc/primitives.rst, doc/pseudores_study.rst |
| nap_prbias | layout/bias.tcl | netlist/nap_prbias.spice, typed out by netlist/pseudores.tcl | the pseudo-resistors' bias chain, 100 nA down to 10 pA a unit; drc, lvs and pex pass | doc/primitives.rst, doc/amplifiers.rst |
| nap_ota1, nap_ota2 | layout/ota.tcl | netlist/nap_ota1.spice, netlist/nap_ota2.spice | drc, lvs and pex pass; the ota benches run on the extraction (capacitance) at every corner and over their samples; A1's tail is 14 units since the block was laid out | doc/amplifiers.rst |
| nap_bias | layout/bias.tcl | netlist/nap_bias.spice | drc, lvs and pex pass; held to its benches at every corner | doc/amplifiers.rst |
| nap_bioamp | layout/bioamp.tcl | netlist/nap_bioamp.spice | laid out whole from its cells' generators; drc, lvs and pex pass, and every row runs on its extraction (capacitance) at every corner and over its samples; f_lp_mc (2 of 30 samples) and step_recovery_mc (24 of 30) are missed (signoff/pending) | doc/nap_bioamp.rst |
| nap_pump | | | not built yet | |

What is not built or not met yet is listed in signoff/pending, one row each with its reason. The list is printed at the end of every sign-off run.

## The front end on its extraction

Every row of signoff/bioamp.toml runs on the block's extraction with capacitance (plan:bioamp:block_rc says why not resistance). The extraction column comes from ``signoff run signoff/bioamp.toml`` of the committed design, and the schematic column from ``signoff sim signoff/bioamp.toml ac noise cmrr psrr loop step powerup --schematic`` of the same design; both read every corner and the samples that each row asks for. A sampled row gives its worst sample.

| Row | Limit | Schematic, tt_27 | Extraction, tt_27 | Schematic, worst | Extraction, worst |
|---|---|---|---|---|---|
| gain | 44 to 48 dB | 45.61 dB | 45.60 dB | 45.38 dB (ff_70) | 45.51 dB (sf_70) |
| f_hp | ≤ 100 Hz | 5.22 Hz | 5.18 Hz | 11.77 Hz (ff_0) | 11.79 Hz (ff_0) |
| f_lp | ≥ 5000 Hz | 7335 Hz | 5927 Hz | 6696 Hz (tt_70) | 5236 Hz (ff_70) |
| noise | ≤ 10 uVrms | 6.42 uVrms | 6.83 uVrms | 8.01 uVrms (ff_70) | 8.47 uVrms (ff_70) |
| supply | ≤ 4 uA | 3.605 uA | 3.606 uA | 3.608 uA (ff_70) | 3.609 uA (ff_70) |
| cmrr | ≥ 60 dB | 120 dB (the bench's cap) | 72.6 dB | 84.3 dB (ss_70) | 71.3 dB (fs_70) |
| polarity | −30 to 30° | −7.5° | −9.2° | −8.4° (sf_70) | −10.1° (tt_70) |
| loop_pm | ≥ 45° | 76.3° | 73.1° | 74.96° (sf_0) | 67.5° (ss_0) |
| step_recovery | ≤ 1000 ms | 122.0 ms | 75.0 ms | 140.3 ms (ss_70) | 102.4 ms (fs_70) |
| power_up, 1 ms ramp | ≤ 1000 ms | 1500 ms, missed | 0.994 ms | 1500 ms at every corner, missed | 0.995 ms (ff_70) |
| req_agree | −10 to 10 % | 1.34 % | 8.35 % | 4.34 % (ff_70) | 9.35 % (ff_70) |
| a2_loop_pm | ≥ 45° | | 70.7° | | 70.3° (fs_70) |
| f_hp_mc, 30 samples at ff_0 | ≤ 100 Hz | | | 28.95 Hz | 46.26 Hz |
| f_lp_mc, 30 samples at ff_70 | ≥ 5000 Hz | | | 6285 Hz | 4878 Hz, missed in 2 |
| supply_mc, 30 samples at ff_70 | ≤ 4 uA | | | 3.754 uA | 3.801 uA |
| cmrr_mc, 30 samples at tt_27 | ≥ 60 dB | | | 74.6 dB | 67.0 dB |
| step_recovery_mc, 30 samples at ss_70 | ≤ 1000 ms | | | 1500 ms, missed in 19 | 1500 ms, missed in 24 |
| power_up_mc, 30 samples at tt_27, 1 ms ramp | ≤ 1000 ms | | | 1500 ms, missed in 30 | 101.2 ms |
| nef (stretch) | ≤ 5 | 4.70 | 5.00 | 5.57 (ff_0) | 5.87 (ff_0) |
| psrr_mc (stretch), 30 samples at tt_27 | ≥ 50 dB | | | 82.4 dB | 59.0 dB |
| area (stretch) | ≤ 60000 um² | | 216376 um² | | |

The extraction lowers f_lp by about a fifth: the layout adds about 180 fF on each output and 200 fF on each summing node, and A1's own wiring 125 fF on each input. A1's tail went from 12 to 14 units for it (doc/amplifiers.rst). The power_up figures are for the bench's 1 ms ramp of VDD and IBIAS. On the extraction the summing nodes XP, XN, YP and YN come within 10 mV of their operating points at 0.993 to 0.995 ms, as the ramp ends, at every corner and in every sample at tt_27, and stay there, so nothing is left to settle through the pseudo-resistors; OUTP − OUTN settles by 0.88 ms at the corners and, from each sample's own offset, by 101.2 ms over the samples. On the schematic, after the same ramp, XP and XN still sit 166 to 265 mV above their operating points at the end of the run, because they settle only through the pseudo-resistors, in seconds (doc/pseudores_study.rst, Power-up), so the row is missed there. The runs do not show what in the extraction makes the difference, and no design change made it. With a 10 ms ramp the extraction misses as well: one run of the power-up bench at ss_0 read the bench's 1500 ms, with XP and XN 209 mV and YP and YN 9.6 mV above their operating points at the end, while OUTP − OUTN settled in 22.5 ms and the tone read the ac gain within 0.03 dB. doc/nap_bioamp.rst, section Layout, gives the summing nets' capacitances on the block beside the array's own.

## Documents

The design notes of each cell and the project's reports are kept under doc/ as reStructuredText.

| Document | Contents |
|---|---|
| doc/primitives.rst | The layout, ports, parameters and bench figures of each primitive, and what the layout checks test. |
| doc/amplifiers.rst | The bias network and the two amplifiers with their bench figures and saturation margins, and how `make sizing` picks the input pairs. |
| doc/nap_bioamp.rst | The front end, its benches, its layout, and its figures at every corner and over mismatch on the schematic and on the extraction. |
| doc/sizing.rst | The sizing report, which `make sizing` generates and which must never be edited by hand. |
| doc/crossings.rst | The front end's ac bench at the crossings of the specification's ranges, generated by `make crossings`. |
| doc/design_review.rst | The findings of the design reviews, each with its fix and the test or run that covers it. |

## Tools

The project needs Magic, netgen, KLayout and ngspice with the sky130A PDK under `$PDK_ROOT`, tclsh, GNU make and Python 3 with venv. `make` installs numpy, scipy and pytest from requirements.txt into build/venv.

The project's sign-off is the machine's `signoff` command. It runs DRC, LVS, extraction and every row of the specification on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine.

    make signoff    # builds every layout and netlist from source, runs every sign-off configuration, prints signoff/pending
    make test       # the project's own tests

`make crossings` runs outside CI. It takes the front end's ac bench on the block's extraction to the three crossings of the ranges that no corner of the specification holds (ss at 0 C and 3.0 V with low passives, ff at 70 C and 3.0 V with high and with low passives), through crossings/bioamp_crossings.toml, and writes doc/crossings.rst with crossings/report.tcl. The three runs take about 100 s on one core. tests/fixtures/crossings holds the outputs of the run that wrote the committed report, and tests/fixtures/crossings_schematic those of the earlier run on the schematic, whose rows each name their netlist.

`make` alone builds every GDS under build/gds/ from layout/*.tcl, with Magic in batch and the PDK's magicrc. Each cell builds in its own folder under build/run/, so `make -j` is safe. `make check` runs the layout checks on the built cells (doc/primitives.rst, section Layout checks). Each check exits 0 on a pass, 1 on a failure and 2 when its input can't be read.

The specification is locked. signoff/primitives.limits.toml, signoff/bioamp.limits.toml and signoff/pump.limits.toml are equal copies of the locked files, and each is included by the configuration of its name. Every configuration sets gmin to 1e-18 S in its `[spice]` options, or the lowest value at which its benches converge. ngspice's default of 1e-12 S caps a pseudo-resistor at about 1.5 Tohm. signoff/primitives.toml and signoff/bioamp.toml both set 1e-18 S, at which the pseudores bench and every bench of the block find their operating points at all eleven corners and in every sample with the biased pseudo-resistor (``signoff run``, doc/pseudores_study.rst). With the first element, gate on the middle node, the configurations had to keep 1e-16 S and 1e-14 S, and doc/nap_bioamp.rst (section Operating point and gmin) says what that floor did to the block's figures.

## Continuous integration

.ci/run installs any missing system package, then runs `make` and `make sizing`, then `make test` beside `make signoff`, and fails on a failed test or on any SIGNOFF FAIL or ERROR. It passes with an empty HOME. pytest keeps to one core, so the tests run beside the sign-off runs, and their output is printed when they end.

The run was timed on two cores with the command below, from a fresh clone and an empty HOME. It must stay under 60 minutes, and it is timed again whenever benches are added. The last run of the table and the run of the commit before it, made side by side on one machine, both took over 60 minutes, so the two-core budget stands open in signoff/pending (plan:ci:two_core_time).

    git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

| Project state when timed | Wall time |
|---|---|
| nap_caparray only, the other configurations without cells | 26 s |
| every primitive, with the sizing run and the two layout faults | 115 s |
| the front end's schematic added, with its ac, noise, cmrr and psrr benches over every corner and 30 samples | 147 s |
| the loop, step and power-up benches added at every corner | 239 s |
| A1's and A2's branch and common-mode rows over 30 samples at three corners, f_lp and supply over 30 samples at ff_70 | 581 s |
| the power-up bench read on the summing nodes with a test tone, 1 ms time steps in the step and power-up benches | 992 s |
| the biased pseudo-resistor with nap_prbias, gmin 1e-18 S, f_hp and step recovery over 30 samples, the element's rows over 30 samples | 2750 s |
| nap_ota1 and nap_ota2 laid out, their benches on the extraction at every corner and over 30 samples at three corners (timed while other runs shared the machine) | 3115 s |
| nap_bias and nap_prbias laid out, the ac bench reading their extraction | 2858 s |
| nap_bioamp laid out and every row run on its extraction, step and power-up benches 1.5 s long (timed while other runs used the machine's other cores) | 3385 s |
| the front end's three faults on their own extractions, the power-up tone 10 ms long, and the tests run beside the sign-off runs | 3097 s |
| breakpoint trains over the step and the power-up ramp; timed beside a run of the commit before them on two other cores, which took 4636 s | 4880 s |

Amplifiers and bias
===================

The front end has two amplifiers, A1 (nap_ota1) and A2 (nap_ota2), and the bias network nap_bias
gives every gate voltage of both. All three are laid out (layout/ota.tcl and layout/bias.tcl), pass
drc, lvs and pex, and their benches run on their extractions at every corner.

nap_bias
--------

The bias network takes the 100 nA reference IBIAS and gives every gate voltage of A1 and A2. An NMOS
reference of a diode-connected 8/16 um unit under a 4/4 um diode sets the mirror gate NG and, at the
IBIAS pin, the gate of the NMOS cascodes, so the network starts from IBIAS alone. One NMOS unit feeds
the shared PMOS reference, an 8/8 um pfet diode under a 4/4 um cascode, whose gate PG sets every tail
and every sink of both amplifiers. Each NMOS mirror unit is 8/16 um and each PMOS mirror unit 8/8 um,
both at 100 nA, with 4/4 um cascodes, so a ratio is a count of units.

.. list-table:: Ports of nap_bias
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Connects
   * - IBIAS
     - 100 nA reference, sourced into the pin from VDD outside the block
   * - BN1, BN2
     - sink gates of A1 and A2
   * - PG, BT
     - shared PMOS reference and cascode gates (both tails)
   * - CN, CP
     - NMOS and PMOS cascode gates of both amplifiers
   * - NG
     - NMOS mirror gate, for the common-mode pairs' tails
   * - VDD, VSS
     - supply

.. list-table:: Branches of nap_bias
   :header-rows: 1
   :widths: 26 30 44

   * - Branch
     - Feeds
     - Units
   * - A1 tail (in nap_ota1)
     - the pair of A1, 1.4 uA
     - 14 PMOS units on PG
   * - BN1 replica
     - A1's sinks, 900 nA a side
     - 2 PMOS units on PG into 2 sink units (1/8 um) on a 400 um resistor, cascoded like the sinks
   * - A2 tail (in nap_ota2)
     - the pair of A2, 200 nA
     - 2 PMOS units on PG
   * - BN2 replica
     - A2's sinks, 150 nA a side
     - 1 PMOS unit on PG into 2 sink units (1/16 um) as a diode
   * - BT, CN, CP
     - cascode gates
     - 1 NMOS or PMOS unit each
   * - CM tails (in the amplifiers)
     - the common-mode pairs
     - 2 NMOS units on NG a pair in A1, 1 in A2

A folded branch is the difference of its sink and half its tail. Both now copy PG through groups of
several units (12 tail units against 2 feed units in A1), so the reference's own error scales the
tail and the sink alike and leaves the branch's share unchanged. The remaining error is that of the
groups, which the 8/8 um PMOS units hold to about 2.5 % per unit at 100 nA (gm/Id of 16.5 /V and
12 mV um over 8 um), and the degenerated NMOS sinks to under 1 %. The PMOS units have the saturation
voltage of the 4/4 um units they replace (0.082 against 0.083 V at 100 nA, tt_27), so the tails keep
their margins. The PMOS cascode gate BT comes from a diode-connected 1/20 um pfet, the NMOS cascode
gate CN from a 0.42/20 um nfet diode on a 4/4 um diode, and CP from two 4/4 um pfet diodes, the upper
one in its own well.

The resistor node BNR of the BN1 replica has a 0.42/1 um pfet clamp to VDD, with its gate, drain and
well on VDD, and A1's two resistor nodes have the same. The clamp is off in operation (10 fA at 0.5 V
and 70 C). The PDK's xhigh_po model has a second DC solution with kilovolts on a resistor node, where
the body resistance turns negative. Without the clamps the ota1 bench reached it from a fresh start in
the AC analyses of some samples and corners (19.6 dB of DC gain at ff_0), although the op command
before it had found the right point, and the block's power-up bench read its 3000 ms at ff_70.

The layout (layout/bias.tcl, nap::bias) uses the amplifiers' rows, tracks and columns. Every device is
drawn as one unit at its schematic size, because the PDK's models depend on the drawn width: with the
8/16 and 8/8 um references drawn as two 4 um halves, which LVS merges, A1's branch read 323 nA instead
of 200 nA on the extraction. The 8/16 um row holds ``D O1 R1 O2 O4 D`` and the 8/8 um row
``D O5 O3 R1 O8 O5 D``, with R1 the diode and D a dummy, so the diode sits on the centroid of A1's two
sink-reference units (O5). The 400 um resistor is one PDK device folded five times, with its folds
shortened by the 0.43 um that Magic extracts for each bend, so it extracts at 400.02 um. The upper CP
diode sits in its own well on CPM. The cell covers 19612 um² and passes drc, lvs and pex in both
configurations. With the extracted bias and amplifiers, ``signoff sim signoff/bioamp.toml ota1 ota2
--corner tt_27 --samples 0`` read A1's branch at 203.4 nA before the resistor's folds were shortened,
and 200.35 nA with the folds shortened (output common mode −1.07 mV), against 200.2 nA on the
schematics.

nap_prbias (same file, nap::prbias) is drawn in rows of 0.42 um units: each stage's diode units with
their output units interleaved in the middle row and dummies at the row ends. It covers 18489 um².

nap_ota1
--------

A1 is a fully differential folded cascode. Its PMOS input pair is nap_pair and its tail is 14 PMOS
units of 8/8 um on PG, under 4/4 um cascodes on BT (1.4 uA). Each side has nine nfet_g5v0d10v5 sink
units of 1/8 um on one res_xhigh_po resistor of 0.35 x 88.89 um (two ninths of nap_bias's 400 um,
which carries two units), an NMOS cascode of 2/4 um, and a PMOS cascode load of 2/8 um under a
2/4 um cascode. The folded branch carries 200 nA, the difference of the 900 nA sink and the 700 nA
from the pair. The tail was 12 units and the sinks eight until the block was laid out: on the
block's extraction f_lp read 4660 to 4811 Hz at the five 70 C corners with that tail, and 5110 to
5405 Hz with 14 units and nine sinks (``signoff sim signoff/bioamp.toml ac``, doc/nap_bioamp.rst,
section Layout, and the README). Each input inverts to the output it folds to (INP to
OUTN), so the gain from INP − INN to OUTP − OUTN is positive.

.. list-table:: Ports of nap_ota1
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Connects
   * - INP, INN
     - inputs
   * - OUTP, OUTN
     - outputs
   * - VCM
     - reference of the common-mode feedback, gate only
   * - PG, BT
     - tail mirror and cascode gates, from nap_bias
   * - BN, CN, CP, NG
     - gates from nap_bias (BN from BN1)
   * - VDD, VSS
     - supply

The common-mode feedback has two parts. Two triode pfet devices of 1/10 um, gated by OUTP and OUTN,
are the shared source degeneration of the loads, and a replica half load with its triode device gated
by VCM sets the load gate. Because the branch current is a small difference of large currents,
mismatch alone would move the outputs by hundreds of mV (a first version without the second part read
−975 to +538 mV over 30 samples). Two NMOS pairs therefore compare each output with VCM, and their
VCM sides draw the replica's current, so that the replica follows the outputs' common mode with the
gain of a differential pair. Each pair has a tail of two NMOS mirror units. The triode loop still
holds the common mode when a large differential signal saturates the pairs.

The branch was 100 nA (700 nA sinks, triode devices of 1/20 um, one-unit pair tails) until the
block's mismatch run. There the block's CMRR bench stopped on one sample of 30, whose operating point
was read as A1's outputs latched out of the pairs' range. That sample was not run again on the old
design with the operating-point method below, so a false solution of the resistor model is not ruled
out as its cause. At 200 nA the same run reads every sample (doc/nap_bioamp.rst). The degeneration
resistor was then shortened from 125 to 100 um, because the larger sink current left the sinks 38 mV
inside the triode region at ss, 70 C. The resistor now drops about 0.46 V, against the sizing
report's 0.5 V. Each resistor node has the clamp described under `nap_bias`_.

The ota1 bench (bench/ota1.sp) runs A1 with nap_bias, VCM at VDD/2 and 100 nA into IBIAS from VDD,
with 1.15 pF on each output. A 1e12 H inductor closes unity DC feedback from each output to the input
that folds to it, and the differential drive goes through 1 mF capacitors. The DC gain is read at
1 Hz from the in-phase part of 1/A. The bench stops with an error if the inductor there is under 100
times the output resistance, if the in-phase gain is negative, if the gain does not fall through
unity below 1 GHz, or if it rises through unity again. Noise is referred to the differential input
and integrated by the bench from 10 Hz to 10 kHz.

The bench also prints the folded branch currents, the drain currents of the two NMOS cascodes
(``branch_outp_na``, ``branch_outn_na``), and the lesser of them as ``ota1.branch_na``. The output
common-mode figure ``ota1.vocm_mv`` is the output farther from VCM, against VCM, with both outputs
printed (``vop_mv``, ``von_mv``). bench/ota_branch.py finds the cascodes in the cell's netlist as the
nfets with the drain on OUTP or OUTN and the gate on CN, on any piece of a split net, and reads their
currents from the operating point. A netlist without such a device on either output, or a current
that the operating point lacks, stops the bench with an ngspice error and no figure.

The operating point is found by a direct Newton step, then by gmin stepping and source stepping, with
no transient fallback. bench/op_range.py reads it, and the bench stops with an ngspice error when any
node lies outside −0.5 V to VDD + 0.5 V. Device currents are saved for the operating point only,
because ngspice can't save a resistor's current in an AC analysis. A search that tried a second method
after a refused or failed first one was dropped: ngspice prints an error for the failed method, and
signoff voids a run on any ngspice error, although the bench had recovered. With the clamps on the
resistor nodes the second solution no longer exists, and every corner and sample converges at the
configuration's gmin of 1e-18 S.

.. list-table:: Ota1 bench figures on the schematic, with the 12-unit tail
   :header-rows: 1
   :widths: 22 18 24 36

   * - Figure
     - tt_27
     - Worst corner
     - 30 samples at tt_27, sf_70 and ss_0
   * - ota1.gain_db
     - 105.6 dB
     - 99.4 dB (ss_70)
     - 98.8 to 106.3 dB
   * - ota1.ugf_hz
     - 1.57 MHz
     - 1.37 MHz (ss_70)
     - 1.32 to 1.76 MHz
   * - ota1.pm_deg
     - 74.6°
     - 70.3° (sf_70)
     - 68.9 to 75.8°
   * - ota1.vn_uvrms
     - 4.22 uVrms
     - 4.75 uVrms (sf_70)
     - 3.78 to 4.90 uVrms
   * - ota1.idd_ua
     - 2.80 uA
     - 2.80 uA
     - 2.64 to 2.96 uA
   * - ota1.vocm_mv
     - −1.0 mV
     - −1.3 mV (ss_0)
     - −20.7 to +13.5 mV
   * - ota1.branch_na
     - 200.2 nA
     - 199.9 nA (ss_70)
     - 165.1 to 242.0 nA
   * - ota1.cin_ff
     - 552 fF
     - 560 fF (ss_70)
     - 543 to 570 fF

The corner figures come from ``signoff sim signoff/bioamp.toml ota1 --samples 0`` on the schematics
at all eleven corners, and the a1_gain row is met at every corner. The sample figures come from the
rows a1_branch_mc and a1_vocm_mc of ``signoff run signoff/bioamp.toml``, 30 samples at each of tt_27,
sf_70 and ss_0. The table is that of the 12-unit tail. With the 14-unit tail and nine sinks, the same
90 samples on the schematic read the branch from 159.9 to 245.2 nA and the output common mode from
−27.7 to +18.4 mV, and the a1_gain row 99.70 dB at worst (ss_70) (``signoff sim signoff/bioamp.toml
ota1 ota2 --schematic``); section Layout of the amplifiers gives the 14-unit figures on the
extraction. The supply figure includes nap_bias. The sizing report's estimate of A1's input noise
is 4.86 uVrms at ss, 70 C, against 4.75 uVrms simulated there.

Over the same 90 samples with the 12-unit tail the branch current has a sigma of 17 nA (8.5 %), and its
least value, 165 nA in sample 25 at ss_0, is 83 % of the nominal 200 nA. Before the shared reference the tail copied one
input unit fed by one NMOS unit, and the sinks one replica unit fed by one PMOS unit. The branch then
ran from 50 to 437 nA over 30 samples at tt_27 (sigma 72 nA), and in sample 9 the common-mode pairs
were fully steered and the output common mode sat 236 mV low. The input offset of A1, the
differential output at the operating point, has a sigma of 1.18 mV over the 90 samples. The pair
alone gives 0.85 mV, and the two 100 um degeneration resistors, 0.78 % each from the PDK's mismatch
of 4.64 % um, move the sinks apart by about 0.88 mV referred to the input.

nap_ota2
--------

A2 has A1's topology with plain sinks (three 1/16 um units a side), a tail of two 8/8 um PMOS units
on PG and BT (200 nA), a folded branch of 50 nA, and its own common-mode pairs. Its input pair is
12.5/4 um. The sizing script's noise rule picks 2/4 um, but that pair's higher source-gate voltage
leaves A2's tail cascode only 15 mV from saturation at ss, 0 C, so the wider pair is drawn. A2's noise
reaches the input attenuated by about 0.07.

.. list-table:: Ports of nap_ota2
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Connects
   * - INP, INN
     - inputs
   * - OUTP, OUTN
     - outputs
   * - VCM
     - reference of the common-mode feedback, gate only
   * - PG, BT
     - tail mirror and cascode gates, from nap_bias
   * - BN, CN, CP, NG
     - gates from nap_bias (BN from BN2)
   * - VDD, VSS
     - supply

The ota2 bench works like the ota1 bench, with the same operating point and range check, but reads the
DC gain at 10 Hz. It first reads A2's input capacitance Cin2 at 100 kHz. It then loads each output
with C4 plus C2 in series with C1 + Cin2, and prints the margin of A2's loop in the block at
β = C2/(C1 + C2 + Cin2). It prints the branch and common-mode figures as the ota1 bench does.

.. list-table:: Ota2 bench figures
   :header-rows: 1
   :widths: 22 18 24 36

   * - Figure
     - tt_27
     - Worst corner
     - 30 samples at tt_27, sf_70 and ss_0
   * - ota2.gain_db
     - 103.9 dB
     - 100.4 dB (ss_70)
     - 99.6 to 104.6 dB
   * - ota2.ugf_hz
     - 0.95 MHz
     - 0.85 MHz (ss_70)
     -
   * - ota2.pm_deg
     - 80.7°
     - 80.5° (ff_70)
     -
   * - ota2.loop_pm_deg
     - 81.8°
     - 81.6° (ff_70)
     -
   * - ota2.vn_uvrms
     - 21.7 uVrms
     - 24.1 uVrms (ss_70)
     -
   * - ota2.idd_ua
     - 1.30 uA
     - 1.30 uA
     -
   * - ota2.vocm_mv
     - −1.2 mV
     - −1.5 mV (ss_0)
     - −33.8 to +16.5 mV
   * - ota2.branch_na
     - 50.2 nA
     - 50.2 nA
     - 39.1 to 67.0 nA
   * - ota2.cin_ff
     - 67.3 fF
     - 68.4 fF (ss_70)
     -

The corner figures come from ``signoff sim signoff/bioamp.toml ota2 --samples 0`` at all eleven
corners and the sample figures from the rows a2_branch_mc and a2_vocm_mc of
``signoff run signoff/bioamp.toml`` (30 samples at each of tt_27, sf_70 and ss_0). The supply figure
includes nap_bias, which now draws 0.8 uA. The branch current's least value, 39.1 nA in sample 8 at
ss_0, is 78 % of its nominal 50 nA. Before the shared reference A2's output common mode lay from −46
to +40 mV of VCM over 30 samples at tt_27 (sigma 21 mV), and now from −33.8 to +16.5 mV (sigma
13 mV). The longer sinks (1/16 against 1/8 um) lower A2's input noise from 28.1 to 21.7 uVrms at
tt_27.

Layout of the amplifiers
------------------------

layout/ota.tcl draws both amplifiers with one procedure, nap::ota, from a parameter dict, and nap::ota1
and nap::ota2 hold the two sets. Every group is a row of unit devices with a dummy at each end and a
tap between units, and the P and N halves are mirror images about one vertical axis, the F1 and OUTN
side on the left. Sources and drains run down to metal 2 tracks under each row and gates up to tracks
over it, and the tracks reach metal 3 columns beside the rows. A p-tap ring surrounds the NMOS rows,
an n-well with its n-tap ring holds the PMOS rows, and a substrate ring surrounds the amplifier. INP
and INN leave through the top edge on metal 3, INP left of the axis, so the top edge must face the
capacitor array when you place the amplifier. The other ports are labelled on metal 3 at the top of
their columns.

.. list-table:: Rows of the amplifiers, from the bottom
   :header-rows: 1
   :widths: 30 35 35

   * - Group
     - nap_ota1
     - nap_ota2
   * - common-mode pairs' tails
     - two rows, crossed
     - one unit a side
   * - common-mode pairs
     - one unit each, mirrored
     - one unit each, mirrored
   * - degeneration resistors
     - R1 and R2 stacked between two dummies
     - none
   * - sinks
     - two rows, common centroid
     - ABA over BAB
   * - NMOS cascodes, triode devices, loads, PMOS cascodes
     - mirrored pairs, the replica's devices on the axis
     - the same, with a two-unit replica
   * - resistor clamps
     - mirrored pair
     - none
   * - tail and its cascodes
     - 14 units each
     - 2 units each
   * - input pair
     - nap_pair with its guard ring
     - two rows, crossed, in the n-well

The groups with one unit a side (cascodes, loads, triode devices, common-mode pairs and clamps) are
mirror pairs, not common centroid, because splitting them would change the schematic's devices. A2's
three sink units a side are matched in x but lie a third of a row apart in y. Dummies have gate,
source and drain on their rail and are not in the schematics.

.. list-table:: Area, from ``signoff run signoff/bioamp.toml --only drc,lvs,pex``
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Area
     - Outline
   * - nap_ota1
     - 41752 um² (37764 um² with the 12-unit tail)
     - 218.6 × 191.0 um
   * - nap_ota2
     - 26514 um²
     - 186.2 × 142.4 um

Both pass drc, lvs and pex there. The amplifiers are extracted with capacitance only in
signoff/bioamp.toml. With resistance as well, the extraction of A1 holds 10345 resistors, 9771 of them
on VDD and VSS, and one run of the ota1 bench takes 75 s instead of 3 s.
``signoff sim -D amplifier_parasitics=rc signoff/bioamp.toml ota1 ota2 --samples 0`` read every figure
of both benches at all eleven corners within 0.06 % of the capacitance-only extraction, and the output
common mode within 0.05 mV.

.. list-table:: Amplifier figures on the schematic and on the extraction (capacitance)
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Figure
     - Schematic, tt_27
     - Extraction, tt_27
     - Schematic, worst corner
     - Extraction, worst corner
   * - ota1.gain_db
     - 105.9 dB
     - 105.9 dB
     - 99.70 dB (ss_70)
     - 99.69 dB (ss_70)
   * - ota1.ugf_hz
     - 1.81 MHz
     - 1.56 MHz
     - 1.57 MHz (ss_70)
     - 1.34 MHz (ss_70)
   * - ota1.pm_deg
     - 72.9°
     - 56.7°
     - 67.5° (sf_70)
     - 53.7° (sf_70)
   * - ota1.vn_uvrms
     - 3.93 uVrms
     - 3.93 uVrms
     - 4.42 uVrms (sf_70)
     - 4.42 uVrms (sf_70)
   * - ota1.cin_ff
     - 568 fF
     - 693 fF
     - 575 fF (ss_70)
     - 700 fF (ss_70)
   * - ota1.branch_na, 90 samples
     - 
     - 
     - 159.9 nA (ss_0)
     - 159.0 nA (ss_0)
   * - ota1.vocm_mv, 90 samples
     - 
     - 
     - −27.7 mV (tt_27)
     - −29.2 mV (tt_27)
   * - ota2.gain_db
     - 103.9 dB
     - 103.9 dB
     - 100.4 dB (ss_70)
     - 100.4 dB (ss_70)
   * - ota2.pm_deg
     - 80.7°
     - 68.2°
     - 80.5° (ff_70)
     - 67.8° (fs_70)
   * - ota2.loop_pm_deg
     - 81.8°
     - 70.7°
     - 81.6° (ff_70)
     - 70.3° (fs_70)
   * - ota2.cin_ff
     - 67.3 fF
     - 88.6 fF
     - 68.3 fF (ss_70)
     - 89.6 fF (ss_70)
   * - ota2.branch_na, 90 samples
     - 
     - 
     - 39.1 nA (ss_0)
     - 40.7 nA (ss_0)
   * - ota2.vocm_mv, 90 samples
     - 
     - 
     - −33.8 mV (tt_27)
     - −24.3 mV (sf_70)

The A1 rows are those of the 14-unit tail: ``signoff sim signoff/bioamp.toml ota1 --samples 0``
on the extraction and with ``--schematic``. The A2 corner figures on the extraction come from
``signoff sim signoff/bioamp.toml ota1 ota2`` with the amplifiers' layouts and nap_bias's schematic.
The 90-sample figures of both amplifiers on the extraction come from ``signoff run
signoff/bioamp.toml`` of the laid-out block, with nap_bias extracted, and those on the schematic from
``signoff sim signoff/bioamp.toml ota1 ota2 --schematic``, 30 samples at each of tt_27, sf_70 and
ss_0. The a1_gain
row (72 dB) is met at every corner on the extraction, 99.69 dB at worst, and the new a2_loop_pm row
(45°) at 70.3° at worst.

The extraction adds capacitance to A1's inputs. With the 12-unit tail Cin1 was 673 fF at tt_27 against 552 fF on the schematic (693 against 568 fF with 14 units),
of which about 70 fF on each input is the pair's own wiring (nap_pair alone reads 71.5 fF on G1 and
67.2 fF on G2). The low-pass relation of nap_bioamp uses Cin1, and with 673 fF it puts f_lp about 5 %
lower than with the schematic's value, C3/(C3 + C4 + Cin1) falling from 0.71 to 0.67. The two inputs differ by
3.9 fF (72.5 fF of wiring on INP against 68.6 fF on INN), almost all from nap_pair, and that
difference adds to the summing nodes' balance, which the block's extraction reads. The wiring on the
folding nodes (112 fF on each of F1 and F2 in A1) lowers the second pole, so A1's margin in the ota1
bench's load falls from 74.6° to 60.1° and A2's loop margin from 81.8° to 70.7°. The block's loop
margins are read again when the block is extracted.

Saturation margins
------------------

bench/headroom.sp runs A1 and A2 with nap_bias as the ota benches do, with the same method for the
operating point, and prints ``|Vds| − |Vdsat|`` of one device of each kind. The triode devices of the
common-mode feedback are left out, because they are meant to be in triode. The table comes from
``signoff sim signoff/bioamp.toml headroom --samples 0`` at all eleven corners, in volts, with ss_0
(3.0 V), ff_70 (3.6 V), tt_27 and the least margin with its corner. The sizing report's headroom rows
give the same budget from single-device runs. The tail cascodes of A2 and A1 at ss, 0 C have the
least margin, 64 and 74 mV. ``bias nmos mirror`` is the NMOS unit that feeds the shared reference,
and ``bias bt mirror`` the one that feeds BT.

.. list-table:: Saturation margins in volts
   :header-rows: 1
   :widths: 32 15 15 15 23

   * - Device
     - ss_0
     - ff_70
     - tt_27
     - Least, at
   * - a1 tail
     - 0.099
     - 0.116
     - 0.106
     - 0.094 (sf_0)
   * - a1 tail cascode
     - 0.074
     - 0.430
     - 0.244
     - 0.074 (ss_0)
   * - a1 pair
     - 1.585
     - 1.926
     - 1.761
     - 1.543 (ss_70)
   * - a1 sink
     - 0.232
     - 0.240
     - 0.246
     - 0.123 (sf_70)
   * - a1 ncascode
     - 0.378
     - 0.814
     - 0.590
     - 0.378 (ss_0)
   * - a1 pcascode
     - 0.531
     - 0.975
     - 0.744
     - 0.531 (ss_0)
   * - a1 load
     - 0.501
     - 0.377
     - 0.468
     - 0.329 (fs_70)
   * - a1 replica load
     - 0.501
     - 0.376
     - 0.467
     - 0.328 (fs_70)
   * - a1 replica cascode
     - 0.479
     - 0.367
     - 0.406
     - 0.366 (ff_0)
   * - a1 cm pair
     - 1.014
     - 1.519
     - 1.286
     - 1.010 (ss_70)
   * - a1 cm tail
     - 0.416
     - 0.739
     - 0.570
     - 0.416 (ss_0)
   * - a2 tail
     - 0.099
     - 0.116
     - 0.106
     - 0.094 (sf_0)
   * - a2 tail cascode
     - 0.064
     - 0.417
     - 0.233
     - 0.064 (ss_0)
   * - a2 pair
     - 1.539
     - 1.869
     - 1.711
     - 1.486 (ss_70)
   * - a2 sink
     - 0.972
     - 0.815
     - 0.902
     - 0.788 (sf_70)
   * - a2 ncascode
     - 0.357
     - 0.785
     - 0.566
     - 0.357 (ss_0)
   * - a2 pcascode
     - 0.520
     - 0.962
     - 0.733
     - 0.520 (ss_0)
   * - a2 load
     - 0.733
     - 0.589
     - 0.678
     - 0.549 (fs_70)
   * - a2 replica load
     - 0.733
     - 0.587
     - 0.677
     - 0.548 (fs_70)
   * - a2 replica cascode
     - 0.252
     - 0.174
     - 0.209
     - 0.174 (ff_70)
   * - a2 cm pair
     - 1.214
     - 1.679
     - 1.453
     - 1.214 (ss_0)
   * - a2 cm tail
     - 0.441
     - 0.770
     - 0.597
     - 0.441 (ss_0)
   * - bias nmos mirror
     - 0.794
     - 0.647
     - 0.733
     - 0.623 (sf_70)
   * - bias bt cascode
     - 0.719
     - 1.600
     - 1.141
     - 0.719 (ss_0)
   * - bias pg cascode
     - 0.933
     - 1.852
     - 1.370
     - 0.933 (ss_0)
   * - bias bt mirror
     - 0.794
     - 0.647
     - 0.733
     - 0.623 (sf_70)
   * - bias cp sink
     - 0.682
     - 1.660
     - 1.147
     - 0.682 (ss_0)
   * - bias pmos mirror
     - 0.100
     - 0.118
     - 0.107
     - 0.096 (sf_0)
   * - bias cn cascode
     - 0.451
     - 1.334
     - 0.877
     - 0.451 (ss_0)
   * - bias bn1 cascode
     - 0.846
     - 1.767
     - 1.302
     - 0.846 (ss_0)
   * - bias bn2 cascode
     - 1.768
     - 2.456
     - 2.108
     - 1.768 (ss_0)
   * - bias pmos reference
     - 0.101
     - 0.116
     - 0.107
     - 0.096 (sf_0)
   * - bias pmos ref cascode
     - 0.891
     - 0.651
     - 0.789
     - 0.604 (fs_70)
   * - bias bn1 replica cascode
     - 0.765
     - 0.533
     - 0.653
     - 0.533 (ff_70)
   * - bias bn1 replica sink
     - 0.260
     - 0.274
     - 0.277
     - 0.157 (sf_70)
   * - min margin
     - 0.064
     - 0.116
     - 0.106
     - 0.064 (ss_0)

Sizing
------

You run the sizing with ``make sizing``. It runs sizing/device.sp, a set of single-device ngspice runs
at the ss corner and 3.0 V. The input pair candidates (pfet_g5v0d10v5, W from 2 to 200 um, L of 2, 4
and 6 um) are read hot and cold from 0.08 to 1.2 uA, and the 4/4 um mirror and cascode units (pfet
and nfet_g5v0d10v5) are read cold for their saturation voltage. The same deck reads each pair
candidate again at the ff corner and 3.6 V, at 70 C and 0 C, for its substrate current.
sizing/bioamp.tcl then evaluates the front end's relations after Zhao et al., Section II, with the
architecture's corrections, picks the input pairs of A1 and A2 and writes doc/sizing.rst. The script
stops on any table value that is not a finite number, and on a candidate without its ff rows. You can
call the NEF routine, sizing/nef.tcl, on its own as
``tclsh sizing/nef.tcl VN_RMS ITOT F_LOW F_HIGH TEMP_K``.

The kit's pfet_g5v0d10v5 model gives an impact-ionisation substrate current (isub) that leaves the
drain on top of the channel current. In A1 it adds to the current into each folding node, which
carries only a sixth of the device current, and moves the output common mode. The deck feeds each
candidate's source with its current, holds the gate at half the supply and the drain 1.6 V below the
source, about the largest source-drain voltage of A1's pair. A candidate whose isub exceeds 1 % of its
drain current at ff, 0 C or ff, 70 C is chosen for neither A1 nor A2. In the run that wrote
doc/sizing.rst every L = 2 um candidate from 5 um wide read 3.2 to 3.7 % at ff, 0 C, and every L = 4
or 6 um candidate under 1e-7 %. tests/test_sizing.py compares the deck's isub with the drain current
less the source current of a separate run.

The pair of A1 is the quietest candidate that passes the substrate-current screen and whose offset
sigma, from the PDK's threshold mismatch of 12 mV um, is at most 0.85 mV. This leaves room under the
1 mV row for a sigma estimated from 30 samples. The run that wrote doc/sizing.rst chose 100/4 um at
0.669 uA per device, with 7.04 uVrms without the Req term. The only quieter pair under 0.85 mV,
200/2 um at 6.67 uVrms, fails the screen. That current asks for a tail of 13 units of 100 nA, and
the tail is a common-centroid group with an even unit count, so A1's tail is 14 units (1.40 uA), the
even count above the ratio. At that tail the sizing relation puts the low-pass corner at 5744 Hz at
ss, 70 C. Until the block was laid out the tail was 12 units, the even count under the ratio, at
which the relation read 4965 Hz; the extracted block adds about 180 fF to each output and 200 fF
to each summing node, which the relation's load leaves out, and read f_lp under 5000 Hz at every
70 C corner with that tail.

A2 runs at a fifth of the A1 device current. Its noise reaches the input through
(C1 + C2 + Cin2)·C4/(C2·C3), so its pair is the candidate with the least gate capacitance that passes
the same screen and whose own noise raises the front-end noise without Req by at most 0.1 uVrms. The
run chose 2/4 um (Cin2 0.013 pF, a rise of 0.094 uVrms). The noise of A2's plain sinks is counted as
white noise only. With 4/4 um nfet sinks, a single-device run gives about twice that mirror noise,
and tests/test_sizing.py keeps this as a listed miss.

A saturation voltage is the ``|Vds|`` at which a unit carries 95 % of its saturated current, taken as
the straight line through its readings at 1.0 V and 1.5 V. At ss, 0 C the 4/4 um pfet at 100 nA has
a source-gate voltage of 1.13 V and a saturation voltage of 0.10 V.

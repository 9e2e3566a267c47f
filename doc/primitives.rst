Layout primitives
=================

Each primitive is drawn by its generator under layout/ and is listed in signoff/primitives.toml,
the sign-off configuration of the primitives. The front end is built from these cells.

nap_caparray
------------

The array holds the front end's eight capacitors in 50 fF MIM units (cap_mim_m3_1, 4.85 um square,
which the PDK's model reads as 50 fF). Each side has C1 = 2, C2 = 25, C3 = 32 and C4 = 2 units. The
top plates (metal 4) are on the summing nets and the bottom plates (metal 3) on the driven nets.

.. list-table:: Ports of nap_caparray
   :header-rows: 1
   :widths: 16 44 40

   * - Port
     - Layer
     - Connects
   * - XP, XN
     - metal 5, north (P ports left of the centre line, N ports at their mirror images)
     - top plates of C3 and C4 (A1 summing nodes)
   * - YP, YN
     - metal 5, north (P ports left of the centre line, N ports at their mirror images)
     - top plates of C1 and C2 (A2 summing nodes)
   * - INP, INN
     - metal 2, south
     - bottom plates of C3
   * - OUTP, OUTN
     - metal 2, south
     - bottom plates of C1
   * - V2P, V2N
     - metal 2, south
     - bottom plates of C2 on the same side, and of C4 on the other side
   * - VSS
     - metal 3
     - dummy units and the substrate ring

The units sit in four bands of two rows, with the summing bus of each band between its rows. Each
band is split at the vertical centre line into a P half and an N half that are mirror images, and the
upper two bands are the point images of the lower two. Every capacitor's centroid therefore lies at
the array centre, except for one unpaired unit of C2, which moves its centroid 0.031 pitch. A ring of
dummy units tied to VSS surrounds the array, and a substrate tap ring surrounds everything.

The summing buses leave each half through the ring column to metal 4 columns beside it, and metal 5
tracks above the array join the two halves of each net. Every shape on the summing nets is drawn on
the left half and mirrored with P and N exchanged, so XP and XN see the same neighbours, and YP and YN
likewise. Only the two track swaps on the centre line are not mirrored. There each net of a pair
comes down to metal 4 and passes one metal 3 jumper. VSS separates the X and Y groups everywhere,
with a line in the row gap between the bands, a shield column between the X and Y columns, a metal 4
bar under the X track where the Y columns pass beneath it on metal 3, and a metal 5 track between the
X and Y tracks. The driven trunks run outside the summing columns, and metal 3 on VSS covers their
exit tracks where they pass under the columns.

You set the unit plate with ``w`` and ``l`` (in um, 2 to 30, on a 0.01 um grid) and the unit counts
per side with ``C1`` to ``C4``. A count whose centroid would lie more than 0.1 pitch from the centre
stops the build.

The caps bench also reads the total capacitance of each summing net with every other terminal at AC
ground. It prints both totals of each pair, their differences (``caps.dcx_ff``, ``caps.dcy_ff``), the
four couplings from OUTP and OUTN to XP and XN, and the largest of them (``caps.cf_out_ff``), which
adds to Cf. A net that reads open leaves its figure at 1e6 fF. The project's row caps_dcx holds
``caps.dcx_ff`` to 0.5 fF, because the front end reaches its 60 dB CMRR row at 1.7 fF.

.. list-table:: Caps bench figures of nap_caparray
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Earlier layout
     - This layout
   * - caps.dcx_ff
     - 1.598 fF
     - 0.033 fF
   * - caps.dcy_ff
     - 1.128 fF
     - 0.036 fF
   * - caps.cf_out_ff
     - 0.158 fF
     - 0.017 fF
   * - XP–YP, extracted
     - 20.74 fF
     - 0.11 fF
   * - Area
     - 16850 um²
     - 17893 um²

The figures come from ``signoff sim signoff/primitives.toml caps`` at all eleven corners for this
layout, and at tt_27, ff_0 and ss_70 for the earlier one with the same bench. They do not change with
the corner. Note that XP–XN is 12.4 fF, because the X tracks run side by side. It loads the summing
nodes differentially and adds about 1 % to the noise gain.

nap_pair
--------

The input pair of A1 is two pfet_g5v0d10v5 devices of 100/4 um, the size that ``make sizing`` chose.
Each device is split into 8 units of two 6.25/4 um fingers, placed in two rows with a dummy unit at
each row end. Row 0 reads A B B A B A A B and row 1 is the same with A and B swapped, so both devices
share one centroid and the two halves of the pair are mirror images. An n-tap strip runs between
every two columns, so that every device has the same surroundings and lies within the latch-up
distance of a tap. The pair sits inside a closed n-tap ring on B, which is inside a substrate ring
on VSS.

.. list-table:: Ports of nap_pair
   :header-rows: 1
   :widths: 16 30 54

   * - Port
     - Layer
     - Connects
   * - G1, D1
     - metal 3, west
     - gate and drain of device 1 (A)
   * - G2, D2
     - metal 3, east
     - gate and drain of device 2 (B)
   * - S
     - metal 3, both sides
     - common source
   * - B
     - metal 1
     - n-well, body ring, dummy units
   * - VSS
     - metal 1
     - substrate ring

You set ``w`` and ``l`` (finger, um), ``nf`` (fingers per unit, even) and ``units`` (per device,
even).

The pair bench (bench/pair.sp) biases the pair with 1.2 uA from the supply and holds both drains at
0.6 V. A loop moves gate 2 until the drain currents are equal and prints the gate difference as
``pair.vos_mv``. The bench stops with an ngspice error unless both drain currents are at least a
quarter of the tail, or when the loop sits at its bound. Over 30 mismatch samples at tt, 27 C (row
pair_offset_sigma of ``signoff run signoff/primitives.toml``) its sigma was 0.918 mV, and over 200
samples (``signoff sim signoff/primitives.toml pair --samples 200``) it was 0.847 mV. The hand value
is sqrt(2) x 12 mV um / sqrt(100 x 4 um2) = 0.849 mV, from the PDK's threshold mismatch of one
pfet_g5v0d10v5. The 200-sample figure agrees with it within 0.3 %, and the 30-sample figure lies
within one standard error (about 13 %) of a 30-sample estimate. The pair covers 3887 um²
(``signoff run signoff/primitives.toml``), against 3600 um² for the 200/2 um pair it replaces.

nap_ringn and nap_ringp
-----------------------

Each is a closed, contacted tap ring around a box (``width``, ``height``, ring width ``ring``,
thick-oxide taps with ``mv 1``). nap_ringn is an n+ tap in n-well on VDD and nap_ringp a p+ tap on
VSS. The same drawing routine draws the rings of nap_pair and nap_caparray.

nap_mirror and nap_mirror_n
---------------------------

Both are wide-swing cascode mirrors. The mirror devices (M1 at the input, M2 at the output) sit in
one row and the cascodes (M3, M4) in the row above, in the same columns. The input units are in the
middle of the row with the output units split evenly on both sides, and a dummy unit closes each row
end. The cascode row is mirrored so that each mirror drain meets its cascode source in a straight
line. Every device is a pfet_g5v0d10v5 (nap_mirror) or nfet_g5v0d10v5 (nap_mirror_n) of 4/4 um,
inside a body ring on S.

.. list-table:: Ports of nap_mirror and nap_mirror_n
   :header-rows: 1
   :widths: 16 84

   * - Port
     - Connects
   * - IN
     - input current, the mirror gates and the input cascode drain
   * - OUT
     - output cascode drains
   * - BIAS
     - cascode gates
   * - S
     - sources and bodies (VDD for nap_mirror, VSS for nap_mirror_n)
   * - VSS
     - substrate ring (nap_mirror only)

nap_mirror has 1 input and 12 output units, the ratio of A1's tail, and nap_mirror_n 2 input and 2
output units (one to one). A1's tail itself is drawn as 12 output units on the bias network's shared
PMOS reference (doc/amplifiers.rst, section nap_bias), so the block no longer places nap_mirror with
its own input unit. You set ``type`` (n or p), ``w`` and ``l`` (um), ``in`` and ``out`` (units,
``out`` even).

The mirror bench draws 100 nA from IN, holds BIAS 0.2 V beyond IN and sweeps OUT from ground to
0.4 V under the supply (nap_mirror_n from 0.4 V to the supply). It prints each point and the worst
error against the set ratio. In the run of ``signoff run signoff/primitives.toml`` the worst errors
over the eleven corners were 0.17 % (nap_mirror, ff, 70 C) and 0.64 % (nap_mirror_n, ff, 70 C),
against a limit of 1 %. The NMOS form is held to that limit by a row of the project's own.

nap_pseudores
-------------

The cell holds two pseudo-resistors (P and N) with their level shifts. Each element is two
pfet_g5v0d10v5 units of 0.42/1.2 um in series through a middle node M, with their gates on a node G
below M. G is set by a follower of one unit on M and two diodes of 32 units each from the follower's
source S down to G. Three pfet sources of 0.42/8 um on RP feed S with 30 pA, and one nfet sink of
0.42/16 um on RN takes 10 pA from G, so the follower carries 20 pA and each diode unit 10/32 pA. In
weak inversion each element unit then carries (10/32 pA)² / 20 pA, about 4.9 fA, at zero bias, so the
pair reads about 2·UT/4.9 fA, and the ratio of unit counts holds that value over process. Every pfet
of this loop is the same unit. Each element unit sits in its own n-well with a tap on its outer
terminal, so a large voltage across the element forward-biases a junction and the element recovers
from a step quickly. The design and the three elements tried before it are in
doc/pseudores_study.rst.

Each element is one column: the sink (nfet 0.42/16 um on RN) under the second diode, the second diode
in its own well on D, the two element units in minimal wells, the first diode and the follower in the
well on S, and the three sources, one finger each in rows that share their gate bars and taps, in a
well on VDD that both elements share. The gates of the element units leave their wells downward and
the drains upward, so G and M are joined over the substrate, where their wiring loads them to ground
instead of adding to the capacitance across the element. The N element is the P element mirrored, and
a substrate ring surrounds both. The cell covers 999.85 um² (``signoff run signoff/primitives.toml``),
and passes drc, lvs and pex there.

.. list-table:: Ports of nap_pseudores
   :header-rows: 1
   :widths: 16 84

   * - Port
     - Connects
   * - AP, BP
     - outer terminals of the P element (BP faces the summing node)
   * - AN, BN
     - outer terminals of the N element (BN faces the summing node)
   * - RP, RN
     - gates of the bias sources and sinks, from nap_prbias
   * - VDD
     - supply of the bias sources
   * - VSS
     - substrate ring and the sinks' sources

nap_prbias divides the NMOS reference's 100 nA down to 10 pA a unit. The reference, through a
cascode (nfet 8/16 um under 4/4 um), feeds a diode of 25 pfet units (0.42/8 um), and each stage copies
one unit into the next diode: 4 nA into 20 nfet units (0.42/16 um), 200 pA into 20 pfet units
(0.42/8 um), which set RP, and 40 pA from four of those into 4 nfet units (0.42/16 um), which set RN.
The mirror units are longer than the element's, because their outputs sit at other drain voltages than
their diodes. Its netlist and nap_pseudores's are typed out by netlist/pseudores.tcl. It has no layout
yet.

The pseudores bench biases the elements with the front end's bias network, nap_bias and nap_prbias,
from 100 nA into IBIAS. It feeds the first copy's VDD through a sense source and stops with an ngspice
error and no figure when the elements draw under 1 pA of bias current, or prints it
(``pseudores.bias_pa``). It holds every terminal at VDD/2 and reads each element by AC at 1 mHz
(resistance from the in-phase current) and at 1 kHz (capacitance across). The element carries the
output signal, because its other end is a virtual ground, so the bench reads the resistance again with
0.25 V and 0.5 V across each element, both signs (A above B for a positive value), with both elements
of a copy driven at once. It prints every reading with the lowest at each voltage
(``pseudores.r_250mv_tohm``, ``pseudores.r_500mv_tohm``), and each element's currents at plus and minus
0.1 V and 1 V from four operating points. Every worst-of figure starts at a value that fails its row
and is set only when every reading it picks from was made, and the bench names the element it can't
read.

The extraction holds no n-well-to-substrate diode. The bench therefore places the PDK's ps2nw diode
at one drawn well on the B side (2.88 × 1.08 um, 3.1104 um² and 7.92 um) and prints its leakage
(``pseudores.well_leak_fa``). It then steps B below A until each element carries that leakage and
prints the voltage across it (``pseudores.well_offset_mv``, the larger of the pair). The element's
current is the integral of its 1 mHz conductance, because ngspice leaves tens of aA of round-off in
the DC current of the PDK's device.

The table gives the figures of ``signoff sim signoff/primitives.toml pseudores --samples 0`` at gmin
1e-18 S, at which every corner converges, with the element extracted and the bias network on its
schematic, before nap_bias and nap_prbias were laid out. r is the lower of the pair and cf the larger.
With both bias cells laid out, ``signoff run signoff/primitives.toml`` reads every row on the
extraction and meets it at every corner: r 1.782 to 4.092 Tohm, r_250mv 0.520 Tohm at least, cf
0.139 fF at most and i_1v_min 108.5 pA at least.

.. list-table:: Pseudores bench figures, element extracted
   :header-rows: 1
   :widths: 9 11 11 11 10 11 11 12 10

   * - Corner
     - r_tohm (Tohm)
     - r_250mv (Tohm)
     - r_500mv (Tohm)
     - cf (fF)
     - i_1v_min (pA)
     - well_leak (fA)
     - well_offset (mV)
     - bias (pA)
   * - tt_27
     - 3.493
     - 1.11
     - 0.126
     - 0.11
     - 115.5
     - 0.032
     - 0.112
     - 79.2
   * - tt_0
     - 3.167
     - 0.871
     - 0.09
     - 0.13
     - 109.4
     - 0.00025
     - 0.000789
     - 77.6
   * - tt_70
     - 3.805
     - 1
     - 0.0775
     - 0.11
     - 212
     - 17
     - 61.3
     - 81.4
   * - ss_0
     - 3.428
     - 0.883
     - 0.0882
     - 0.13
     - 110.3
     - 0.00025
     - 0.000855
     - 72.2
   * - ss_70
     - 4.085
     - 1.01
     - 0.0762
     - 0.14
     - 217.2
     - 17
     - 65
     - 77.2
   * - ff_0
     - 1.783
     - 0.52
     - 0.056
     - 0.11
     - 156
     - 0.00025
     - 0.000445
     - 91.9
   * - ff_70
     - 2.013
     - 0.628
     - 0.0536
     - 0.077
     - 286.2
     - 17
     - 32.9
     - 96.9
   * - sf_0
     - 3.077
     - 0.846
     - 0.0874
     - 0.14
     - 110.6
     - 0.00025
     - 0.000768
     - 75.1
   * - sf_70
     - 3.745
     - 0.989
     - 0.0766
     - 0.14
     - 213.2
     - 17
     - 60.4
     - 79.3
   * - fs_0
     - 3.239
     - 0.891
     - 0.0921
     - 0.12
     - 108.5
     - 0.00025
     - 0.000808
     - 80.2
   * - fs_70
     - 3.808
     - 1
     - 0.0776
     - 0.12
     - 212.5
     - 17
     - 61.4
     - 83.6

On the element's schematic (``signoff sim signoff/primitives.toml pseudores --schematic --samples 0``)
the bench reads 3.615 Tohm and 0.33 fF at tt_27. The extraction reads 3.4 % less resistance and a third
of the capacitance, because there the wiring of M and G loads them to the substrate (with attempt 3's
element a run of the bench on the extraction with the wiring capacitors removed read 0.327 fF). At
70 C the well leakage alone sets 33 to 65 mV across the element, and the row at 0.25 V does not include
that offset. Over 30 mismatch samples at ff_0 (rows pseudores_mc and pseudores_offset_mc of ``signoff run
signoff/primitives.toml``, everything extracted) the resistance reads 0.613 to 3.62 Tohm and with
0.25 V across 0.178 to 0.687 Tohm, under 0.2 Tohm in 3 samples. That row stays in signoff/pending with
its figure.

Operating-point check
---------------------

The pair, mirror, mirror_n, caps and pseudores benches stop with an ngspice error when their first
operating point has a node outside −0.5 V to VDD + 0.5 V. Each writes the operating point to a raw file,
and bench/op_range.py counts the nodes outside that window. The caps bench biases its terminals at
VDD/2 and has no supply node, so it gains a VDD source for the check. A pair with no devices, only
1 Gohm from S to B, now stops at this check, because the 1.2 uA tail holds S at 1203.3 V. Each bench
refuses a case with a node held at 10 V and one at −1 V (tests/cases/\*_op_outside.spice), and the
checked benches printed the same figures as before at tt_27 (``signoff sim ... --schematic --corner
tt_27``), before the pseudores bench took its new element.

Layout checks
-------------

You run the layout checks on the built cells with ``make check``. The README (section Use) gives
their exit codes.

check/symmetry.tcl reads a flat Magic extraction of the built cell (check/extract.tcl). For the array
(``centre`` mode) it groups the devices by their first two terminal nets. Each group must have its
specified unit count, and its centroid must lie within 0.1 pitch of the centre of all units. The
pitch is the most frequent step between unit positions in the extracted layout. For the pair
(``pair`` mode) it groups the devices by drain net, and the two centroids must lie within one 5 nm
grid step of each other with equal counts.

check/guardring.tcl reads the flattened layout and floods outwards from the transistors through
everything that is not a tap. The taps that stop the flood form the innermost ring. They must all be
n-tap, contacted on all four sides over at least half the ring's length, and on the expected net (B
in nap_pair, which A1 ties to VDD). The net is read for every connected piece of the ring at a cell
on its outer edge, so a tap strip inside the ring can't stand in for the ring. A substrate ring alone
therefore fails, and a layout with no tap ring at all fails with its own message. The GDS is walked
record by record before Magic reads it. A file that ends early, has bytes after ENDLIB or makes Magic
report an error while reading stops the check with exit 2.

Two faults in tests/faults/ are planted by ``signoff run`` and must fail these checks. In one, two
units of the pair are swapped (symmetry check). In the other, the pair's n-tap ring is removed, with
its n-well and the substrate ring kept (ring check).

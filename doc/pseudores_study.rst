Pseudo-resistor study
=====================

The front end's pseudo-resistor (Req) sets two rows from opposite sides. After a large input step the
block settles with the time constant Req·(C1·C4/C2 + Cf), about Req times 8.3 fF, and five time
constants bring the output from about 1.5 V to within 10 mV, so the step_recovery row (1000 ms at every
corner) needs Req under about 24 Tohm everywhere. The high-pass corner 1/(2π·Req·8.3 fF) needs Req over
0.2 Tohm for the binding 100 Hz row and over 1 Tohm for the 20 Hz stretch row. The element must
therefore hold its small-signal resistance inside a window of 25 to 1 over process and temperature,
keep its capacitance at or under 0.5 fF, keep at least 0.2 Tohm with 0.25 V across it, and pass at least
0.1 pA with 1 V across it, so that the saturated phase after a step ends quickly.

Four elements were tried. The third and the fourth meet every row above at every corner; the fourth,
whose bias holds with more margin over mismatch, is the one drawn.

Attempt 1: gate tied to the middle node
---------------------------------------

The element is two pfet_g5v0d10v5 units of 0.42/1.2 um in series, gates and drains on the middle node,
each source and n-well on its own outer terminal (Harrison's MOS-bipolar element). It needs no bias.
Its resistance is the off-state leakage of the units and of their junctions, which follows
exp(−Vt/(n·UT)) and the junctions' saturation currents, so it spreads about 8000 to 1 over the corners.

The element's figures come from ``signoff sim signoff/primitives.toml pseudores`` at gmin 1e-18 S
(1e-16 S at ss_0 and sf_0, where no operating point was found lower). The block's figures come from
``signoff run signoff/bioamp.toml`` on the schematic with the bias network of the shared reference, at
gmin 1e-14 S, the lowest at which the block converged with this element. That gmin holds Req near
200 Tohm below 70 C, so the block's cold figures are gmin's, not the element's.

.. list-table:: Attempt 1 at every corner
   :header-rows: 1

   * - Corner
     - Req (Tohm)
     - f_hp (Hz)
     - noise (uVrms)
     - step.settle_ms
     - powerup.settle_ms
   * - tt_27
     - 675
     - 0.119
     - 6.05
     - 3000
     - 3000
   * - tt_0
     - 15385
     - 0.093
     - 5.59
     - 3000
     - 3000
   * - tt_70
     - 12.0
     - 1.61
     - 7.00
     - 341.5
     - 3000
   * - ss_0
     - 14889
     - 0.080
     - 5.45
     - 3000
     - 3000
   * - ss_70
     - 29.3
     - 0.62
     - 6.69
     - 867.2
     - 3000
   * - ff_0
     - 4218
     - 0.111
     - 5.78
     - 3000
     - 3000
   * - ff_70
     - 4.55
     - 4.75
     - 7.63
     - 125.2
     - 3000
   * - sf_0
     - 17323
     - 0.091
     - 5.60
     - 3000
     - 3000
   * - sf_70
     - 45.1
     - 0.49
     - 6.87
     - 1102
     - 3000
   * - fs_0
     - 1602
     - 0.103
     - 5.56
     - 3000
     - 3000
   * - fs_70
     - 2.18
     - 8.48
     - 7.84
     - 61.5
     - 3000

The supply current was 3.30 uA at every corner. The element was dropped, because step_recovery is
missed at seven corners and its resistance can't be held in the window without a bias.

Attempt 2: gate biased from the middle node through a scaled replica
--------------------------------------------------------------------

The gates of the two 0.42/1.2 um units were moved from the middle node M to a node G below it, set by
a follower and two diodes: a pfet follower with its gate on M and its source on S, fed with 20 pA,
and two diode-connected pfets from S down to G, which carry 10 pA into a sink. The follower and both
diodes are 42/2 um, so G sits one diode's voltage below M, and each unit at zero bias was meant to
carry its share of the replica's current by the ratio of W/L, about 1/1000. No current flows through
the element itself. The bias currents were ideal sources in this attempt.

The units of 0.42 um do not follow their width in weak inversion: at the same source-gate voltage each
carried far more than 1/1000 of the replica's current. The element's resistance was 0.006 to 0.014 Tohm
(the ac bench's copy of the pair at every corner), and its capacitance read −2.7 fF at 1 kHz, because
the large replica left G too soft to hold the gates. Scans outside the project's benches, with
the units lengthened to 4 and 8 um and with narrower replicas, moved the resistance only to 0.03 to
1 Tohm, and a replica with 0.1 pA instead of 10 pA reached 0.4 to 1 Tohm with a spread of only 2.5 to 1
over the corners, which showed that the topology holds its value once the ratio is right.

.. list-table:: Attempt 2 in the front end, at every corner
   :header-rows: 1

   * - Corner
     - Req (Tohm)
     - gain (dB)
     - f_hp (Hz)
     - noise (uVrms)
     - step.settle_ms
     - powerup.settle_ms
   * - tt_27
     - 0.0092
     - 39.71
     - 726
     - 43.7
     - 0.66
     - 69.3
   * - tt_0
     - 0.0077
     - 38.00
     - 722
     - 44.8
     - 0.54
     - 58.2
   * - tt_70
     - 0.0118
     - 41.93
     - 730
     - 43.6
     - 0.81
     - 87.4
   * - ss_0
     - 0.0085
     - 40.08
     - 717
     - 40.5
     - 0.44
     - 70.2
   * - ss_70
     - 0.0140
     - 44.25
     - 711
     - 40.5
     - 0.62
     - 113.8
   * - ff_0
     - 0.0065
     - 35.29
     - 722
     - 52.8
     - 0.65
     - 44.4
   * - ff_70
     - 0.0097
     - 39.01
     - 734
     - 48.9
     - 1.01
     - 63.6
   * - sf_0
     - 0.0095
     - 39.92
     - 724
     - 41.1
     - 0.64
     - 71.8
   * - sf_70
     - 0.0141
     - 43.48
     - 730
     - 41.9
     - 0.90
     - 104.5
   * - fs_0
     - 0.0061
     - 36.06
     - 719
     - 49.9
     - 0.60
     - 46.9
   * - fs_70
     - 0.0098
     - 40.33
     - 728
     - 45.8
     - 0.77
     - 72.4

The figures come from ``signoff sim`` of the ac, noise, step and powerup benches at every corner, on a
copy of the schematics with this element and ideal 10 pA and 20 pA sources (build/proto2, not kept).
The supply current was 3.40 to 3.41 uA. The attempt was dropped, because its resistance sits two decades
under the window and the block fails the gain, high-pass and noise rows. It is kept here because its
power-up settles in 44 to 114 ms at every corner (see Power-up below).

Attempt 3: the same level shift, with ratios set by unit counts
---------------------------------------------------------------

Every pfet of the element's loop is now the same 0.42/1.2 um unit: the element's two units, the
follower (one unit) and the two diodes (32 units each). The follower carries 10 pA in one unit and each
diode 10 pA spread over 32 units, so in weak inversion G sits below M by twice the diode's voltage at
10/32 pA a unit less the follower's at 10 pA. Each element unit at zero bias then carries
10 pA / 32², about 10 fA, and the pair reads 2·UT/10 fA, about 5 Tohm. A ratio of counts of one
unit holds over process, and UT gives the resistance a temperature slope of only T/300. A single unit
measured 102 to 110 mV a decade from 10 fA to 1 nA at 27 C, so the exponential holds over the range
used.

The bias is a cell of its own, nap_prbias. The NMOS reference's 100 nA feeds a diode of 25 pfet units
(0.42/4 um), and each stage copies one unit into the next diode: 4 nA into 20 nfet units (0.42/8 um),
200 pA into 20 pfet units, which set RP at 10 pA a unit, and 40 pA from four of those into 4 nfet
units, which set RN. Each element has two pfet units on RP that feed S (20 pA) and one nfet unit on RN
that sinks 10 pA from G. The mirror units are longer than the element's, because their outputs sit at
other drain voltages than their diodes. With units of 1.2 and 4 um the three stages read 22 % high
each, and the block's f_hp rose from 6.3 to 10.6 Hz at tt_27. The chain takes 104 nA, and every
element's bias 20 pA more.

The element keeps the junction paths of attempt 1: each unit's n-well is on its outer terminal, so a
large voltage across the element forward-biases one junction and the element passes 124 to 250 pA at
1 V, which ends the saturated phase of a step within milliseconds. The B well, on the summing node,
is drawn 2.88 × 1.08 um. Its leakage, 16.8 fA at 70 C, sets 44 to 52 mV across the element there.

.. list-table:: Attempt 3 at every corner
   :header-rows: 1

   * - Corner
     - Req (Tohm)
     - f_hp (Hz)
     - noise (uVrms)
     - step.settle_ms
     - powerup.settle_ms
     - XP at 2.98 s (mV)
     - req_err_pct
   * - tt_27
     - 2.875
     - 6.23
     - 6.89
     - 100.9
     - 3000
     - 175
     - 1.83
   * - tt_0
     - 2.691
     - 6.55
     - 6.45
     - 77.2
     - 3000
     - 171
     - 3.49
   * - tt_70
     - 3.000
     - 5.79
     - 7.61
     - 100.2
     - 3000
     - 131
     - 4.82
   * - ss_0
     - 2.922
     - 5.21
     - 6.16
     - 87.2
     - 3000
     - 176
     - 3.62
   * - ss_70
     - 3.240
     - 4.65
     - 7.29
     - 37.5
     - 3000
     - 174
     - 4.86
   * - ff_0
     - 2.466
     - 8.31
     - 6.83
     - 74.8
     - 3000
     - 145
     - 3.52
   * - ff_70
     - 2.741
     - 7.35
     - 8.05
     - 78.5
     - 3000
     - 536
     - 4.96
   * - sf_0
     - 2.677
     - 6.57
     - 6.47
     - 93.6
     - 3000
     - 169
     - 3.51
   * - sf_70
     - 2.980
     - 5.88
     - 7.65
     - 84.9
     - 3000
     - 163
     - 3.65
   * - fs_0
     - 2.691
     - 6.56
     - 6.43
     - 94.7
     - 3000
     - 149
     - 3.46
   * - fs_70
     - 2.941
     - 5.90
     - 7.61
     - 98.5
     - 3000
     - 63
     - 4.92

Req is the lower of the pair on the element's extraction with the bias network's schematic,
``signoff run signoff/primitives.toml`` (the pseudores bench at gmin 1e-18 S). The element's schematic
reads 3.01 Tohm at tt_27, 4.4 % above its extraction, and its capacitance 0.33 fF, against 0.082 fF on
the extraction, where the middle node's and the gate's wiring load them to the substrate. The other
columns come from ``signoff run signoff/bioamp.toml`` on the schematics at gmin 1e-18 S, which every
bench of the block now reaches. req_err_pct compares the Req that the ac bench infers from f_hp, with
the corner's MIM unit and the element's Cf, against a copy of the pair read in the same run. The supply
current is 3.402 to 3.407 uA, 0.10 uA more than in attempt 1, and 3.26 to 3.57 uA over 30 samples at
ff_70. The noise row is met, with the Req term now 2.3 to 3.0 uVrms. The NEF stretch row reads 4.54 to
5.34 and is missed at five corners, because of that term.

At the corners the element met step_recovery, 37.5 to 100.9 ms, and kept f_hp at 4.7 to 8.3 Hz, under
the 20 Hz stretch row; its resistance spanned 1.3 to 1 over the corners. Over mismatch it did not hold.
``signoff sim signoff/primitives.toml pseudores --schematic --corner tt_27 --samples 30`` read one
sample whose level shift collapsed, 2e-7 Tohm, because the sink's single 0.42/8 nfet unit and the two
0.42/4 pfet sources left the follower only 10 pA, which a few percent of mismatch in either takes away.
The 30-sample draw of the ac bench at ff_0 read f_hp from 1.40 to 37.4 Hz, and of the step bench at
tt_27 50 ms to the bench's 3000 ms. The attempt was dropped for that margin.

Attempt 4: three sources, longer bias units
-------------------------------------------

The element and its level shift are those of attempt 3: two 0.42/1.2 um units in series, a follower of
one unit and two diodes of 32 units each, every n-well of the element on its outer terminal, the B well
2.88 × 1.08 um. The bias devices change. Three pfet units of 0.42/8 um on RP feed S with 30 pA, and one
nfet unit of 0.42/16 um on RN sinks 10 pA from G, so the follower carries 20 pA and the diodes 10 pA,
10/32 pA a unit. Mismatch of the 30 pA or of the sink now moves the follower's current by a fraction of
its 20 pA, not of the 10 pA of attempt 3. In weak inversion each element unit carries
(10/32 pA)² / 20 pA, about 4.9 fA, and the pair reads 2·UT/4.9 fA, about 10.6 Tohm at 27 C.

nap_prbias keeps its stages with longer units: the NMOS reference's 100 nA, through a cascode
(nfet 8/16 um under 4/4 um), into 25 pfet units of 0.42/8 um, 4 nA copied into 20 nfet units of
0.42/16 um, 200 pA copied into 20 pfet units of 0.42/8 um on RP (10 pA a unit), and 40 pA from four of
those into 4 nfet units of 0.42/16 um on RN. Every element takes 30 pA from VDD.

The schematic reads 3.6 Tohm at tt_27, not the hand value of 10.6 Tohm. Part of the difference is the
chain: the pair's bias draw reads 79 pA against the nominal 60 pA, about 32 % high, which lowers the
resistance by the same factor through the follower's and the diodes' currents. The remaining factor of
about 2.2 was not traced; the slope of a single unit (102 to 110 mV a decade) and the body effect of
the follower, whose well is on S, are the likely terms, and no run separates them.

.. list-table:: Attempt 4 at every corner
   :header-rows: 1

   * - Corner
     - Req (Tohm)
     - f_hp (Hz)
     - noise (uVrms)
     - NEF
     - step.settle_ms
     - powerup.settle_ms
     - XP at 2.98 s (mV)
     - req_err_pct
   * - tt_27
     - 3.61
     - 5.19
     - 6.74
     - 4.80
     - 121.6
     - 3000
     - 199
     - 1.95
   * - tt_0
     - 3.28
     - 5.63
     - 6.32
     - 4.94
     - 106.4
     - 3000
     - 185
     - 3.51
   * - tt_70
     - 3.94
     - 4.68
     - 7.44
     - 4.63
     - 124.4
     - 3000
     - 173
     - 3.55
   * - ss_0
     - 3.56
     - 4.50
     - 6.06
     - 4.73
     - 116.7
     - 3000
     - 186
     - 3.53
   * - ss_70
     - 4.24
     - 3.72
     - 7.15
     - 4.45
     - 131.9
     - 3000
     - 195
     - 4.86
   * - ff_0
     - 1.83
     - 11.71
     - 7.19
     - 5.62
     - 53.7
     - 3000
     - 111
     - 3.55
   * - ff_70
     - 2.06
     - 10.38
     - 8.39
     - 5.23
     - 57.5
     - 3000
     - 107
     - 3.48
   * - sf_0
     - 3.19
     - 5.79
     - 6.36
     - 4.97
     - 105.6
     - 3000
     - 179
     - 3.46
   * - sf_70
     - 3.88
     - 4.74
     - 7.48
     - 4.65
     - 118.9
     - 3000
     - 188
     - 3.58
   * - fs_0
     - 3.36
     - 5.52
     - 6.29
     - 4.91
     - 112.4
     - 3000
     - 177
     - 3.49
   * - fs_70
     - 3.93
     - 4.69
     - 7.42
     - 4.62
     - 123.0
     - 3000
     - 146
     - 3.53

Req is the lower of the pair on the element's schematic with the bias network's schematic,
``signoff sim signoff/primitives.toml pseudores --schematic --samples 0`` (the pseudores bench at gmin
1e-18 S). On the element's layout, with the bias network's
schematic (``signoff sim signoff/primitives.toml pseudores --samples 0``, which runs the extraction where
there is one), it reads 1.78 (ff_0) to 4.09 Tohm (ss_70) and 3.49 Tohm at tt_27, 3.4 % under its
schematic, 0.52 Tohm at least with 0.25 V across, 108 pA at least at 1 V, and 0.077 to 0.139 fF across
it against 0.31 to 0.36 fF on the schematic. The layout passes drc, lvs and pex in
``signoff run signoff/primitives.toml``; its rows there stay open until nap_bias and nap_prbias are laid
out, because signoff reads a row on the extraction only when every cell of the bench has a layout. The other columns come from ``signoff sim`` of the ac, noise, step and powerup
benches of signoff/bioamp.toml on the schematics at every corner at gmin 1e-18 S. The supply current
is 3.4025 to 3.4083 uA. The gain reads 45.44 to 45.58 dB and f_lp at least 5777 Hz (ff_70).

The element's own rows hold at every corner: resistance 1.83 (ff_0) to 4.24 Tohm (ss_70), 0.53 Tohm at
least with 0.25 V across (ff_0), 0.31 to 0.36 fF across it, and 106 to 282 pA at 1 V. The leakage of
the B well, 16.8 fA at 70 C, sets 63 mV across the element there. Over the corners the resistance
spans 2.3 to 1, inside the 25 to 1 window. step_recovery is met at every corner, 53.7 to 131.9 ms
(ss_70), and f_hp lies at 3.7 to 11.7 Hz (ff_0), under the 20 Hz stretch row. The noise row is met,
6.06 to 8.39 uVrms (ff_70). The NEF stretch row reads 4.45 to 5.62 and is missed at ff_0 (5.62) and
ff_70 (5.23), where the resistance is lowest and the Req term of the noise is 4.2 to 4.5 uVrms.

Over mismatch, with 30 samples at the corners where each row has least margin:

- rows pseudores_mc and pseudores_offset_mc of ``signoff run signoff/primitives.toml`` (the element's
  extraction with the bias network's schematic, 30 samples at ff_0): resistance 0.706 to 5.63 Tohm,
  met; with 0.25 V across 0.116 to 0.962 Tohm, under the 0.2 Tohm of the offset row in 4 of 30 samples
  (0.116 Tohm in sample 30). An earlier draw on the schematic alone,
  ``signoff sim signoff/primitives.toml pseudores --schematic --corner ff_0 --samples 30``, read
  0.359 to 3.80 Tohm and 0.128 to 0.923 Tohm, 3 of 30 under 0.2 Tohm.
- the same rows once nap_bias and nap_prbias were laid out, everything extracted: 0.613 to 3.62 Tohm
  and 0.178 to 0.687 Tohm, 3 of 30 under 0.2 Tohm (0.178 Tohm in sample 23).
- ``signoff sim signoff/bioamp.toml ac --schematic --corner ff_0 --samples 30``: f_hp 2.98 to 28.44 Hz,
  met; f_lp at least 6517 Hz and the supply current at most 3.597 uA.
- ``signoff sim signoff/bioamp.toml step --schematic --corner ss_70 --samples 30``: 90 ms to the
  bench's 3000 ms, over 1000 ms in 20 of 30 samples (3000 ms in sample 2).

The element was kept: no sample collapses, and every row holds at every corner. The step row over
mismatch is missed for the reason in the next section, which no element of the window can remove.

Step recovery over mismatch
---------------------------

Sample 2 of the step draw at ss_70 was run again on its own, with signoff's ngspice settings (the
``.spiceinit`` that ``signoff sim`` writes into its run folder; plain ngspice reads other figures). At
the step the common mode of the summing nodes XP and XN jumps from 1.500 to 1.543 V, and it decays only
through the pseudo-resistors, with Req·(C3 + C4 + Cin1), several seconds. With matched elements that
common mode does not reach the outputs. With mismatched elements it charges XP and XN at different
rates, and 28 to 35 mV stay between the outputs long after the differential transient has settled,
so the output does not come within 10 mV inside the bench. The cause is the same slow common mode as
for the power-up row below. A path that holds the summing nodes' common mode, for example a
common-mode loop that senses A1's input common mode and drives XP and XN through matched capacitors
from one node, so that its noise stays common mode, would remove both; it is not drawn.

Power-up
--------

The power_up row is missed by every attempt that meets the high-pass rows. The block's outputs carry
no common mode, so the common mode of the summing nodes XP and XN settles only through the
pseudo-resistors, with the time constant Req·(C3 + C4 + Cin1), about Req times 2.25 pF. With attempt 4
that is 4 to 10 s, and 3 s after the ramp XP still sits 107 to 199 mV above its operating point (63 to
536 mV with attempt 3), while OUTP − OUTN settles and the test tone reads within 0.11 dB of the ac
gain. To
come within 10 mV of it within 1000 ms from a few hundred millivolts, the time constant must be about
0.2 s, so Req must be under about 0.1 Tohm, which puts the high-pass corner over 190 Hz, against the
100 Hz row. Attempt 2, at 0.006 to 0.014 Tohm, settles in 44 to 114 ms and fails the high-pass row by
the same relation. The two rows can be met together only with a path that holds the summing nodes'
common mode without loading their difference, or with a bias that lowers Req for the first fraction
of a second after power-up. Neither is drawn, and the row stays open in signoff/pending.

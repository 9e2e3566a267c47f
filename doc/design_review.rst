Design review
=============

nap_bioamp and nap_pump are built from this library's primitives to the plan set out in the architecture.
The design review of the plan found nine cases where the plan, followed as written, would fail a sound design,
pass a broken one, or overrun its limits. Each fix is now part of the architecture, and no limit was changed.
The table gives every case in the project's terms, with its severity, the fix, and the test or run that covers it.
Where that test or run is not built yet, the table names what is planned, so you can see which findings are still open.
The table Findings 1 to 23 at the end gives every numbered finding with the test or run that answers it now, or
the row of signoff/pending that still holds it.

.. list-table:: Findings of the design review of the plan
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A probe that breaks only V2P of a fully differential loop reads a loop gain that never reaches unity,
       so the bench errors on a sound block. With C4 uncrossed, the same probe reads about 180° of margin and passes.
     - high
     - Both halves are broken at once at the C4 plates, found by the nets they join. The differential loop gets
       antiphase injection and the common-mode loops in-phase injection. The polarity row (phase at 1 kHz within
       30° of 0°) guards the loop's sign.
     - ``bench/loop.py`` breaks both nets of every loop at once. ``tests/test_loop_bench.py`` runs it on a
       behavioural fully differential band-pass loop against hand values that the test solves from the case's
       elements: the signal loop reads 90.57° and 56.96° at its two crossings (hand 90.57° and 56.96°), with
       common-mode margins of 66.69° and 80.17°, and the same loop with A1 turned over reads −89.43°. A
       netlist in which only V2P's C4 plate can be found is refused with a message. On the hand model a probe
       on V2P alone peaks at −0.11 dB on the negative loop and reads 168.6° of margin on the positive one,
       the two failures of this finding. ``signoff sim signoff/bioamp.toml loop`` meets the ``loop_pm`` row
       on the schematic at every corner, 75.0° at worst (sf_0), and ``ac`` meets ``polarity`` (−9.9° at
       worst). On the block's extraction (``signoff run signoff/bioamp.toml``) ``loop_pm`` reads 67.5° at
       worst (ss_0) and ``polarity`` −10.1° (tt_70).
   * - 2
     - Sizing gm1 to the low-pass relation of Zhao et al., "A Low-Noise Integrated Bioamplifier with Active DC
       Offset Suppression", Section II, leaves out the noise gain (C3 + C4 + Cin1)/C3. The block then lands at
       about 3.6 kHz at tt, 27 C, under the 5 kHz row.
     - high
     - fL = gm1·C3/(2π·CL·AM·(C3 + C4 + Cin1)) is used instead. It asks for gm1/CL of at least 8.7·10^6 /s,
       and that floor sets the input pair's current.
     - ``sizing/bioamp.tcl`` prints both relations. ``tests/test_sizing.py`` compares the corrected relation
       with a nodal AC solution of an ideal-amplifier model of the block (gm1 = 10 uS, CL = 1.15 pF,
       Cin1 = 0.5 pF): 5033 Hz against 5226 Hz, where the paper's relation gives 6920 Hz and fails the test.
       ``tests/test_block_ac.py`` (``test_low_pass_relation_against_nodal_value``) runs the ac bench on the
       ideal model of the block (``tests/cases/bioamp_ac_lowpass.spice``): relation 24533 Hz, nodal solution
       24526 Hz, the bench within 1 % of both, and the paper's relation 36799 Hz, which the test holds to be
       over 1.4 times too high. ``signoff sim signoff/bioamp.toml ac`` meets the ``f_lp`` row on the
       schematic at every corner, 5819 Hz at worst (ff_70), where the corrected relation with the block's own
       gm1 gives 5812 Hz (doc/nap_bioamp.rst, section Sizing and schematic). On the block's extraction
       the row reads 5236 Hz at worst (ff_70) (``signoff run signoff/bioamp.toml``), and
       ``f_lp_mc`` misses in 2 of 30 samples there (``bioamp:spec:f_lp_mc`` in signoff/pending).
   * - 3
     - Two diode-connected pfet_g5v0d10v5 of W/L = 1/4 in series put 2.5 to 3.1 fF across the pseudo-resistor.
       This adds to the 8.5 fF of C1·C4/C2 and pulls the gain to 43.2 to 43.8 dB at every corner,
       under the 44 dB row.
     - high
     - The gain relation is AM = α·C3/(C1·C4/C2 + Cf). The element is sized from measured data to hold Cf at
       0.5 fF or less.
     - nap_pseudores draws the gate-to-middle element at 0.42/1.2 um and contacts each gate over the
       substrate, off the n-well of the outer terminal. The locked ``pseudores_cf`` row measured at most
       0.39 fF over the eleven corners (``signoff run signoff/primitives.toml``). ``signoff sim
       signoff/bioamp.toml ac`` reads the block's schematic at 45.35 to 45.45 dB over the corners and 45.31
       to 45.44 dB over 30 samples, against 45.49 dB in the sizing report at Cf = 0.5 fF. The ``gain`` row on
       the block's extraction reads 45.51 to 45.60 dB, and the ``c1_four_units`` fault (C1 drawn as four
       units) takes it to 39.78 dB, which the row catches (``signoff run signoff/bioamp.toml``).
   * - 4
     - With drawn junction areas the pseudo-resistor reads 900 to 2000 Tohm at 27 C and below, which puts fH at
       0.007 to 0.016 Hz. A sweep from 0.1 Hz finds no corner and fails a sound design at six corners.
     - high
     - The ac and loop benches sweep from 1 uHz, and f_hp reads 1e6 only when the 1 kHz gain is under 20 dB or
       the gain never falls by 3 dB down to 1 uHz. The step bench runs for a fixed time and gmin stays at 1e-18
       where the benches converge, else at the lowest value that converges, with the reason in
       doc/primitives.rst (section nap_pseudores) and doc/nap_bioamp.rst (section Operating point and gmin).
     - gmin is 1e-18 S in every configuration, or the lowest value at which its benches converge (1e-16 S for
       the primitives). ``tests/test_primitive_benches.py``
       reads the drawn element at tt, 27 C with gmin at 1e-18, 1e-15 and 1e-12 S (675, 505 and 2.0 Tohm) and
       holds the last two to the channel in parallel with half of gmin. The pseudores bench reads 2.18 Tohm at fs, 70 C, its lowest corner.
       ``tests/test_block_ac.py`` runs the ac bench from 1 uHz on ideal models of the block: a 10 mHz
       band-pass reads its corner, a model whose corner lies under 1 uHz (``bioamp_ac_hp_far``) and a flat
       attenuator read 1e6, and cases just inside and past each limit read their hand values. The block
       converges only from 1e-14 S, which holds the element near 200 Tohm, so the schematic's cold corners
       (0.08 to 0.12 Hz) are gmin's, against about 0.03 Hz for the element alone at tt, 27 C
       (doc/nap_bioamp.rst, section Operating point and gmin). ``signoff sim signoff/bioamp.toml ac`` meets
       the ``f_hp`` row on the schematic at every corner, 8.48 Hz at worst (fs_70). With the biased element
       and gmin at 1e-18 S, the block's extraction reads f_hp 3.8 to 11.8 Hz and the step recovery 102.4 ms
       at worst (fs_70) (``signoff run signoff/bioamp.toml``).
   * - 5
     - The kit's junctions carry no noise, so at fs, 70 C the element across 1.6 pF gives 0.6 uVrms in .noise
       against 53 uVrms for an equal resistor. An Req at the row's floor would add about 14 uVrms that the
       bench never sees.
     - medium
     - The noise bench adds 4kT/(Req·(2πf·C3)²) for each side before it integrates, with Req taken from the fH
       of its own AC run.
     - ``tests/test_block_noise.py``: at Req 1.017 Tohm in the ideal model the term reads 5.68 uVrms
       against a hand value of 5.72 uVrms and 5.73 uVrms from a second .noise run with noisy resistors in
       place of Req, and it follows the corner's temperature. The term leaves Cf out of the feedback
       capacitance from which Req is inferred, and the case with 1 fF across Req stays as a listed miss
       (``test_req_term_with_capacitance_across``). On the schematic the term reads 0.35 to 4.0 uVrms over
       the corners (``signoff sim signoff/bioamp.toml noise``).
   * - 6
     - Near 6 to 7 uVrms, a pair at a quarter of its width raises flicker noise but lowers the noise gain.
       It adds under 1 uVrms, so the noise row still passes.
     - medium
     - None that the noise row can catch, because the fault barely moves the noise. The pair is sized on its
       own merits, and the sizing script prints the fault case's noise beside the design's.
     - ``make sizing`` prints the fault case beside the design at ss, 70 C: 7.47 uVrms against 7.04 uVrms
       without the Req term, and the note beside them is computed against the 10 uVrms row
       (``doc/sizing.rst``). On a copy of the block's schematic with every pair unit at a quarter of its
       width, ``signoff sim signoff/bioamp.toml noise`` read 8.50 uVrms at fs_70 against 7.96 uVrms for the
       design, and 7.59 against 6.83 uVrms at ss_70, so the row still passes. The fault entry in
       ``tests/faults/`` (quarter_width_pair) runs in CI on the block's extraction and reads 8.96 uVrms at
       worst (ff_70) against 8.47 uVrms for the design, so it is missed as expected and stands in
       ``signoff/pending`` (``bioamp:faults:quarter_width_pair``).
   * - 7
     - At tt, 27 C and 3.3 V the first clock edge lifts one flying node to about 5.6 V while the other sits near
       −0.6 V. About 6.2 V then lies across a cross-coupled gate, over the 5.5 V row.
     - medium
     - The stress figures are maxima over the whole transient from power-up with every node at zero. The
       switches and buffers are sized for those first edges.
     - Planned: the ``gate_stress`` and ``drain_stress`` rows of the pump bench, taken over the whole transient
       from power-up. Not built yet.
   * - 8
     - With the n-tap ring deleted, the substrate ring still closes around the input pair. A check that asks
       only for a closed ring passes the fault.
     - medium
     - The innermost ring around the pair must be a closed, contacted n-tap ring on B, the pair's body port,
       which A1 ties to VDD.
     - ``check/guardring.tcl`` requires the innermost ring to be a closed n-tap ring, contacted on all four
       sides, with every connected piece on the body net. ``tests/test_guardring.py`` holds the case of this
       finding (n-tap ring removed, substrate ring kept), which fails, among other cases. The ``ring_deleted``
       fault of ``signoff/primitives.toml`` removes the n-tap ring from nap_pair and is caught by
       ``make check-rings``.
   * - 9
     - Each ngspice start spends about 7 s loading the kit's models, and the locked rows and faults need some
       270 starts. That is about 33 minutes on one core before DRC, LVS, extraction and the transients.
     - medium
     - All loop probes of a corner run in one deck and the transients have fixed lengths. ``.ci/run`` is timed
       on two cores when written and again after the block benches.
     - The wall time of one whole ``.ci/run`` under ``taskset -c 0,1`` is recorded in the README (section
       "Continuous integration"), again after the block's four benches.

Cases from the second review
----------------------------

Cases found later by reading the plan are entered below in the same way as the table above.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gate-to-outer element, best on Cf and R in the plan's Req table, is two diodes joined at their
       anodes, so its current saturates near 2 UT/Req. After a 50 mV input step the 80 fC on a summing node
       would take hours to clear, and the benches that start from a solved operating point would not notice.
       The case held: at tt, 27 C the element passes 0.9 fA at 1 V, which is the gmin floor
       (``tests/test_primitive_benches.py``).
     - high
     - nap_pseudores uses the gate-to-middle element (0.17 pA at 1 V at its worst corner, sf, 0 C, in
       ``signoff run signoff/primitives.toml``). The
       project's row ``pseudores_recovery`` holds that current to at least 0.1 pA at every corner. The block
       configuration holds its own rows ``step_recovery`` and ``power_up``, each at most 1 s at every corner.
     - ``tests/test_primitive_benches.py`` runs both elements at tt, 27 C. The gate-to-outer element passes
       0.0009 pA at 1 V against 6.1 pA for the drawn one, and the test holds it under a thousandth of the
       drawn element. The ``pseudores_recovery`` row judges the drawn element at every corner.
       ``signoff sim signoff/bioamp.toml step`` and ``powerup`` run the block's schematic for 3000 ms at
       every corner. The outputs leave saturation within about 1 ms of the step, and power-up meets its row
       at every corner (0.98 ms at worst), but the step_recovery row is missed at the six corners at 0 and
       27 C, which read the bench's length, and at sf, 70 C (1080 ms), because the recovery then follows
       Req·(C1·C4/C2 + Cf) with Req near 200 Tohm. Both rows stay in ``signoff/pending``.
       ``tests/test_block_transient.py`` holds both benches to hand values on first-order models.

Review of the landed primitives
-------------------------------

The landed benches, the ring check and the sizing script were read in full, and the worst cases that could be
found were run on copies. Each case below passed where it should fail, or left a figure untested. Each is now a
case in ``tests/cases/`` or in the test that builds it, and every test holds the figure to the hand value of its
case. The real cells read as before: pair sigma 0.827 mV over 30 samples at tt, 27 C, 2.18 Tohm at fs, 70 C, and
mirror errors of 0.17 % and 0.64 % at ff, 70 C (``signoff sim`` on each bench).

.. list-table:: Repairs after the review of the landed primitives
   :header-rows: 1
   :widths: 32 32 36

   * - Case
     - Fix
     - Covered by
   * - The extracted array had 160.5 fF of wiring on XP and 162.1 fF on XN, mostly XP–YP 20.74 fF against
       XN–YN 21.78 fF and 32.59 fF against 33.13 fF to VSS. ΔCx was 1.6 fF, against the 1.7 fF at which the
       front end reaches its 60 dB CMRR row. OUTP–XP was 0.158 fF, which adds to Cf. The caps bench printed
       neither figure.
     - The summing buses, columns, vias, tracks and ports are drawn on the left half and mirrored with P and
       N exchanged. Each pair changes tracks on the centre line, each net through one metal 3 jumper. VSS
       lines, shield columns, a bar and a track separate the X and Y groups. The driven trunks run outside the
       summing columns, and metal 3 on VSS covers their exit tracks. The caps bench prints the totals of each
       pair, ``dcx_ff``, ``dcy_ff``, the four output-to-X couplings and ``cf_out_ff``. The row caps_dcx holds
       ``dcx_ff`` to 0.5 fF.
     - ``signoff sim signoff/primitives.toml caps`` at all eleven corners reads ``dcx_ff`` 0.033 fF,
       ``dcy_ff`` 0.036 fF and ``cf_out_ff`` 0.017 fF, against 1.598, 1.128 and 0.158 fF for the earlier
       layout with the same bench. ``tests/test_caps_bench.py``: caps_x_p_heavier and caps_x_n_heavier read
       0.6 and 0.4 fF, the cf cases put the largest coupling in each of the four places, caps_no_xn,
       caps_no_yp and caps_no_outn read 1e6 fF, and caps_garbled and caps_wrong_cell give an error and no figure.
   * - At fs, 70 C the element read 2.18 Tohm at 0 V, 0.70 Tohm at 0.25 V and 0.059 Tohm at 0.5 V
       across it, so a large low-frequency input lifts the high-pass corner to about 300 Hz. Every row read
       the element at zero bias.
     - The pseudores bench reads each element at 1 mHz with 0.25 V and 0.5 V across it, both signs, and
       prints every reading with the lowest at each voltage. The row pseudores_offset holds
       ``r_250mv_tohm`` to 0.2 Tohm. The drawn element reads 0.70 Tohm at fs, 70 C, its lowest corner,
       and was kept.
     - ``tests/test_primitive_benches.py``: the four pseudores_offset cases put the lowest reading at each
       sign of each element, with all four unequal at each voltage. pseudores_p_flat_plus leaves two readings
       unmade and both figures at 0, and the inside and past cases read 0.21 and 0.19 Tohm.
       ``signoff sim signoff/primitives.toml pseudores`` at the nine corners that converge at 1e-18 S
       (doc/primitives.rst, section nap_pseudores).
   * - At tt, 27 C gmin 1e-15 lowered the element from 675 to 505 Tohm, and at ss, 0 C the bench read
       1934 Tohm, the floor of gmin itself. The n-well-to-substrate diode is not extracted, so its leakage
       into the summing node was not simulated. At 1e-18 the bench's operating point did not converge at
       ss, 0 C and sf, 0 C, and ngspice's 10 us transient fallback printed figures there, some passing.
     - gmin 1e-18 S in every configuration, or the lowest value at which its benches converge (1e-16 S for
       the primitives). The pseudores bench stops when an operating point does not converge. It places the
       PDK's ps2nw diode at one drawn well on the summing-node side and prints the leakage and the voltage at
       which the element carries it.
     - pseudores_no_op stops with no figure. The leakage matches the diode equation at 27 C (0.0382 fA).
       Linear and curved cases hold the offset to hand values, and on PDK devices at tt, 27 C it reads
       24.6 mV against 25.8 mV for leakage times resistance. A test measures the four wells of the built
       GDS (3.9904 um², 9.2 um). ss, 0 C and sf, 0 C converge only from 1e-16 S.
   * - A pair with no device (1 Gohm from S to B) or with its gates and drains exchanged printed
       ``vos_mv = 0`` with no error, so every sample read 0 mV and the sigma row passed. A pair that lost
       0.62 uA of its tail also printed its offset.
     - The pair bench stops with an ngspice error unless both drain currents are at least a quarter of the
       tail (0.3 uA). The stop at the loop's bound (400 mV) stays behind it.
     - ``tests/test_primitive_benches.py``: pair_no_devices, pair_ports_swapped, pair_open_device,
       pair_open_first and pair_leak_past stop with no figure. pair_leak_inside reads 1 mV at 0.31 uA a
       side, and pair_offset_390mv reads 389.48 mV. pair_offset_410mv stops at the bound. A pair with its
       drains exchanged reads its true offset (pair_drains_swapped, 1 mV), because the balance point is the same.
   * - With one pseudo-resistor open, ``r_tohm`` and ``cf_ff`` printed the other element's value.
     - Every figure starts at a value that fails its row (0 Tohm, 1e6 fF, 0 pA). An element's own figures
       are set only when it passes in-phase current at 1 mHz, and the worst of the pair only when both do.
       The bench names the element that can't be read.
     - pseudores_open and pseudores_p_open: ``r_tohm``, ``cf_ff`` and ``i_1v_min_pa`` must be absent or at
       their start values, and the element that is read keeps its own 1 Tohm and 0.3 fF.
   * - The smallest current at 1 V was tested only on linear elements, whose two signs are equal.
     - None needed. The bench already takes the minimum of all four ends.
     - pseudores_p_weak_plus, pseudores_p_weak_minus, pseudores_n_weak_plus and pseudores_n_weak_minus put
       0.08 pA at each of the four ends in turn, with 0.125 pA at the opposite sign of the other element.
   * - A missing cell, and an NMOS mirror with no output device, had no case.
     - None needed. ngspice stops on the unknown subcircuit before any figure is printed. An open mirror
       output reads 100 %, which fails its row, because a bench prints a number whenever the circuit runs.
     - pair_wrong_cell, mirror_wrong_cell, mirror_n_wrong_cell and pseudores_wrong_cell give an error and
       no figure. mirror_open and mirror_n_open read 100 %.
   * - Tests compared figures with the specification's limits, which is the sign-off's task.
     - Tests compare with the hand value of each case. The inside and past cases are placed either side
       of the limit by construction.
     - ``tests/test_primitive_benches.py`` and ``tests/test_caps_bench.py``.
   * - On the built nap_pair the ring check read the net on a tap strip inside the enclosed region, at
       (32.82, 3.39) um. A ring on another net, in its own well, around strips on B would pass.
     - The net of every connected piece of the innermost ring is read at a cell on the ring's outer edge.
       A GDS that is cut, has bytes after ENDLIB or makes Magic report a read error stops the check.
     - ``tests/test_guardring.py``: a ring on VDD around strips on B fails and the same on B passes, a ring
       in two pieces with one on VDD fails in both orders, a layout with no ring fails with its own message,
       and three damaged copies of a good layout exit 2.
   * - A device table with inf in a noise column gave a report with "inf uVrms" and exit 0. The front-end
       noise routine, which picks the input pair, had no hand test, so a factor of 2 in it passed every test.
       The note on the quarter-width fault was a fixed string.
     - The sizing script refuses every value that is not a finite number. The noise routine is tested
       against a hand sum and against the 1/100 of Zhao et al., equation (10). The fault note is computed from
       the two figures against the 10 uVrms row.
     - ``tests/test_sizing.py``: the inf and nan tables stop the script with exit 2, the noise routine
       matches a hand sum of 7.061 uVrms term by term, and the fault note is tested in each outcome, just past
       and just inside the row. ``make sizing`` prints 6.79 uVrms for the fault against 6.54 uVrms for the design.
   * - A2's unity-gain crossing left out C2 in series with C1 + Cin2, Cin2 was taken equal to A1's Cin1, and
       the headroom rows took 4 UT for every saturated device.
     - The sizing script picks A2's own pair, adds the series load, and takes saturation voltages from
       single-device runs of the 4/4 um units.
     - ``tests/test_sizing.py`` compares the crossing with a nodal solution and the saturation voltage with a
       second reading of the same unit. The noise of A2's plain sinks is counted as white noise only, which
       a single-device run shows to be low, and that test stays as a listed miss.

Amplifier design
----------------

These cases were found while A1, A2 and their bias were drawn as schematics and held to their benches.

.. list-table:: Cases found in the amplifier design
   :header-rows: 1
   :widths: 32 32 36

   * - Case
     - Fix
     - Covered by
   * - The kit's pfet_g5v0d10v5 model gives an impact-ionisation substrate current (isub) that depends
       strongly on the length bin and the corner, and it leaves the drain on top of the channel current.
       The 200/2 um pair read 3.64 % of its drain current at ff, 0 C with 1.6 V from source to drain
       (``make sizing``). A1's folding node carries only a sixth of the device current, and in a design
       study outside the repository, with the first common-mode feedback, A1's output common mode sat at
       2.43 V instead of 1.8 V at ff, 0 C with that pair.
     - ``sizing/device.sp`` reads isub of every candidate at ff, 3.6 V, 0 C and 70 C, and the sizing script
       takes neither pair from a candidate whose isub exceeds 1 % of its drain current. A1's pair is now
       100/4 um, with the same W·L and so the same 0.849 mV hand sigma.
     - ``tests/test_sizing.py``: candidates just past and just inside 1 % in both orders, the worse corner in
       both orders, and missing or garbled rows. The deck's isub matches the drain current less the source
       current of a separate run within 1 %. ``signoff run signoff/primitives.toml``: nap_pair at 100/4 um
       passes drc, lvs, pex and pair_offset_sigma (0.918 mV over 30 samples, 0.847 mV over 200 with
       ``signoff sim``).
   * - A1's folded branch (100 nA) is the difference of the sinks' 700 nA and the pair's 600 nA, and the
       tail mirror multiplies the mismatch of its single input unit by 12. With only the triode devices
       as common-mode feedback, the output common mode moved from −975 to +538 mV over 30 samples and 12 of
       them fell under 72 dB of DC gain (``signoff sim signoff/bioamp.toml ota1 --samples 30`` on that
       version). A2 moved from −1198 to +358 mV.
     - Two NMOS pairs in each amplifier compare each output with VCM, and their VCM sides draw the replica
       load's current, so the replica follows the outputs' common mode with the gain of a differential pair.
     - ``signoff sim signoff/bioamp.toml ota1 --samples 30`` on that version: 27 of 29 readable samples
       within ±100 mV, one at −591 mV with 54.8 dB. With the 200 nA branch of the next case all 30 samples
       were read, 29 within −46 to +98 mV and one at −236 mV with 92.6 dB, and A2 stayed within −46 to
       +40 mV. Finding 17 below takes both branches from a shared reference.
   * - The plan gives the differential gain as negative at DC. INP folds to OUTN, so each input inverts to
       its own output, and the inductor loop of the benches is negative only when the gain is positive
       (A1 read +2.08·10^5 at 1 Hz, tt, 27 C).
     - The benches require a positive in-phase gain at their reading and measure the margin from a DC phase
       of 0°.
     - ota_a1_inverted and ota_a2_inverted give an error and no figure.
   * - ngspice's inoise_total scales each step by the gain at its upper end, and read 13.17 uVrms for a
       1 Mohm resistor whose noise is 12.87 uVrms.
     - The benches integrate the input noise density themselves.
     - The noise cases of ``tests/test_ota_benches.py`` hold 12.868 uVrms to 1 %.
   * - With gmin stepping and the default pivrel, a 1e12 H inductor with 1 F of coupling read garbage phase
       above a few kHz and 0.45 mV of false common mode on a behavioural amplifier. A direct Newton step
       ended ngspice in 2 of 30 A1 mismatch samples. At 1 Hz the inductor is only 72 times A2's output
       resistance.
     - 1 mF coupling, pivrel 0.1, operating points started with gmin stepping, A2 read at 10 Hz, and each
       bench stops when the inductor is under 100 times the output resistance.
     - The behavioural cases read within 0.01°, and the inductor_inside and inductor_past cases (ratios
       101 and 99) pass and stop.
   * - The schematic of nap_pseudores had no junction areas, and the element conducts through its
       junctions. Without them it reads 7 Tohm at tt, 27 C at gmin 1e-18 S instead of 675 Tohm, so a block
       simulated on the schematic would show a high-pass corner near 3 Hz instead of 0.03 Hz.
     - netlist/nap_pseudores.spice gives the drawn areas (0.1218 um², 1.42 um), and LVS still matches.
     - ``signoff run signoff/primitives.toml --only lvs`` with the areas in place.
   * - In the block's first mismatch run, with A1's branch at 100 nA, the cmrr bench stopped on one sample
       of 30, whose operating point was read as A1's outputs latched out of the common-mode pairs' range.
       That sample was not run again with the operating-point search of the next cases, so a false solution
       of the kit's resistor model is not ruled out as its cause.
     - A1's sinks carry 800 nA, so the branch is 200 nA, the triode devices are 1/10 um and each
       common-mode pair has a tail of two units. The bias gate BN1 follows with one unit on eight times the
       sinks' resistor.
     - ``signoff sim signoff/bioamp.toml cmrr --samples 30`` and ``ac --samples 30`` read every sample
       (CMRR 74.7 dB at worst, gain 45.31 to 45.44 dB).
   * - With 800 nA in A1's sinks and the 125 um resistor, the sinks sat 38 mV inside the triode region at
       ss, 70 C and 31 mV at sf, 70 C (``signoff sim signoff/bioamp.toml headroom``), and A1's gain at
       ss, 70 C fell to 84.7 dB.
     - The resistor is 100 um, 0.46 V at 800 nA, and the bias replica's 800 um.
     - The headroom bench reads the sink's margin at 0.123 V at worst (sf_70) and A1's gain is 99.4 dB at
       ss, 70 C (doc/amplifiers.rst, sections nap_ota1 and Saturation margins).
   * - The kit's xhigh_po resistor model turns negative some hundreds of volts across it. With gmin stepping
       from zero the ota1 bench found such a solution at fs, 70 C, 95 kV on A1's degeneration node, and
       stopped. Source stepping alone read 23.7 dB in one mismatch sample, whose AC analysis found another
       solution than its op command.
     - The ota1, ota2 and headroom benches search the operating point from a fresh start by a direct Newton
       step with source stepping and then by gmin stepping, with no transient fallback, and refuse a solution
       with any node outside −0.5 V to VDD + 0.5 V (``bench/op_range.py``). Each resistor node of A1 and of
       the BN1 replica has a pfet clamp to VDD that removes the second solution (finding 17 below).
     - ``signoff run signoff/bioamp.toml`` reads every corner and every sample of the ota1 and ota2 rows.
       ``tests/test_ota_benches.py`` refuses cases with a node held at 10 V and at −1 V, and
       ``tests/test_bench_tools.py`` holds the range check to nodes 10 mV inside and past each end.
   * - The block's summing nodes are held only by the pseudo-resistors. No operating point was found at
       every corner below 1e-14 S, and with source stepping the ac bench read f_hp 14.3 Hz instead of
       0.119 Hz at tt, 27 C, with the same operating point of every device, and the cmrr bench found none in
       19 of 30 samples.
     - The block's configuration keeps gmin at 1e-14 S with pivrel 0.1 and itl1 500, and its benches start
       the summing nodes, A2's outputs and the block's outputs at VDD/2 by .nodeset and search with gmin
       stepping. The layout must label those eight nets.
     - No test holds the choice. The gmin floor and the source-stepping reading are written down in
       doc/nap_bioamp.rst (section Operating point and gmin). The configuration now sets gmin to 1e-18 S
       (finding 23), and the step and power-up benches, which settle the nodes in time, meet their rows at
       every corner on the block's extraction (102.4 and 0.995 ms at worst, the latter with the bench's
       1 ms ramp).
   * - Read at the C2 plates with the signal loop closed, A2's loop gives no usable margin, because the
       circuit left behind is not stable by itself. The behavioural block of the loop tests read −57° with
       every closed-loop pole in the left half-plane, and on the schematic the phase stepped by 110 to 136°
       between adjacent points at tt, 27 C, ss, 0 C and fs, 70 C.
     - The loop bench opens the signal loop for A2's loop: two more AC runs drive the C1 plates, and the bench
       combines them so that those plates sit at AC ground. A2's loop then has four runs.
     - ``tests/test_loop_bench.py`` (``test_a2_loop_needs_the_signal_loop_open``) finds a negative margin on
       the hand model with the signal loop closed and a positive one with the C1 plates held, and the bench's
       readings are held to the hand values. On the schematic the bench reads 81.8° at tt, 27 C, as the ota2
       bench's loop_pm_deg does.
   * - With 1 ms steps and no breakpoint over the step or the ramp, the step and power-up benches read
       29.8 and 14.0 ms at tt_27, against 75.0 and 0.994 ms.
     - Breakpoint trains over both.
     - Half spacing: +1.0 % at tt_27.

Review of the amplifier and block schematics
--------------------------------------------

After A1, A2, the bias network and the block landed as schematics, they were read again and measured with
short runs of the project's own benches on copies. The findings are numbered as in that review.

.. list-table:: Findings of the review of the amplifier and block schematics
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 17
     - A1's folded branch is the 800 nA sink less the 600 nA from the pair, and the two came from unrelated
       single reference units. Over 30 samples at tt, 27 C the branch ran from 50 to 437 nA (sigma 72 nA).
       In sample 9 the common-mode pairs were fully steered and A1's output common mode sat 236 mV low, and
       at sf, 70 C the same sample put the sinks 29 mV into triode and A1's gain fell to 83.0 dB.
     - nap_bias holds one shared PMOS reference (PG), and every tail and sink of A1 and A2 copies it through
       groups of several units: A1's tail is 12 PMOS units on PG, and its sink gate BN1 comes from 2 PMOS
       units on PG into 2 sink units on a quarter of the sinks' resistor. The PMOS units are 8/8 um and the
       NMOS mirror units 8/16 um. A2 takes its tail (2 units) and its sink gate (1 unit into 2 sinks of
       1/16 um) from the same reference. The ota benches print ``branch_na`` and ``vocm_mv``, and own rows
       hold both in each amplifier over 30 samples at tt_27, sf_70 and ss_0. Each resistor node carries a
       pfet clamp to VDD that removes the xhigh_po model's second DC solution, which the new bias network
       reached in the ota1 bench's AC analyses at ff_0.
     - ``signoff run signoff/bioamp.toml`` on the schematics: A1's branch 165.1 to 242.0 nA and output
       common mode −20.7 to +13.5 mV over the 90 samples, A2's 39.1 to 67.0 nA and −33.8 to +16.5 mV
       (rows a1_branch_mc, a1_vocm_mc, a2_branch_mc, a2_vocm_mc). A1's gain over the same samples is 98.8
       to 106.3 dB. ``tests/test_ota_benches.py`` holds the branch reading to the hand values of cases with
       ideal sources of known difference (200, 150 and 35 nA, the lesser side in both places), the
       common-mode figure with OUTP and with OUTN farther from VCM, and refuses a netlist without a cascode.
       ``tests/test_bench_tools.py`` reads split nets and refuses garbled and missing inputs. On the
       amplifiers' extractions, with A1's 14-unit tail, A1's branch reads 159.0 to 244.8 nA and its output
       common mode −29.2 to +19.2 mV, A2's 40.7 to 61.9 nA and −24.3 to +16.4 mV
       (``signoff run signoff/bioamp.toml``).
   * - 18
     - Over 300 samples at ff, 70 C the ac bench read f_lp from 4998 to 6998 Hz (sigma 345 Hz), and sample
       48 read 4998.3 Hz, under the 5 kHz row. The supply current over the same draw ran from 2.88 to
       3.83 uA. The rows were judged at the corners only.
     - The shared reference of finding 17 narrows the tail spread that sets gm1. Own rows f_lp_mc and
       supply_mc hold both figures over 30 samples at ff_70.
     - ``signoff sim signoff/bioamp.toml ac --corner ff_70 --samples 300`` on the new schematic: f_lp 5420.9
       to 6168.5 Hz (sigma 142 Hz, least in sample 292) and supply 3.10 to 3.52 uA, every sample within both
       rows. ``signoff run signoff/bioamp.toml``: f_lp_mc 5536 Hz and supply_mc 3.46 uA at worst. On the
       block's extraction f_lp_mc reads 4877.9 Hz in sample 21, under the row, and 2 of 30 samples miss
       (``bioamp:spec:f_lp_mc`` in signoff/pending); supply_mc reads 3.801 uA at worst.
   * - 19
     - The noise bench integrated the input noise from 10 Hz to 10 kHz but divided by the measured −3 dB
       band, f_lp − f_hp, so the NEF read high by the square root of the two bands' ratio, about 1.24
       (5.36 at tt, 27 C against about 4.33).
     - ``noise.nef`` takes its noise and its bandwidth from 10 Hz to 10 kHz, the noise row's band and the
       one in which Zhao et al. give their 3.1 (Table I). A second .noise run integrates the same density
       over f_hp to f_lp, and ``noise.nef_3db_band`` takes that noise and band, gating nothing.
     - ``tests/test_block_noise.py``: the routine gives 3.109 on the paper's figures over 10 Hz to 10 kHz
       (hand value 3.109) and 3.297 over 13 Hz to 8.9 kHz. A made-up run log with 5.7 uVrms over the noise
       band and 6.0 uVrms over the −3 dB band reads each NEF from its own band, and a resistor case holds
       the −3 dB-band noise to a hand value. ``signoff run signoff/bioamp.toml``: ``nef`` 4.10 to 4.80 over
       the corners, against 4.99 to 6.25 with the earlier definition, so the stretch row is met on the
       schematic. The locked row's description still names the measured −3 dB bandwidth.
   * - 20
     - The power-up figure waited only for each output to come within 10 mV of VCM. At ss, 0 C it read
       0.98 ms while, 3 s after the ramp, XP and XN still sat 242 mV above VCM, and in mismatch samples it
       read the bench's length because A1's output common mode sat 21 to 55 mV from VCM.
     - ``powerup.settle_ms`` is the later of the last exits of OUTP − OUTN and of each summing node from a
       10 mV window about its own operating-point value, and the bench's length when a trace has not
       settled or a 1 kHz tone over the run's last 10 ms reads a gain more than 1 dB off the AC gain. An
       own row holds it over 30 samples at tt_27.
     - ``signoff run signoff/bioamp.toml``: the power_up row reads 3000 ms at every corner and power_up_mc
       in every sample, because the summing nodes' common mode settles with Req·(C3 + C4 + Cin1) (XP 150 to
       636 mV off 3 s after the ramp), and at ss, 0 C the tone reads 22.5 dB under the AC gain. Both rows
       stay in ``signoff/pending``. ``tests/test_block_transient.py`` holds the figures to hand values on
       linear stand-ins of the block.
   * - 21
     - The kit's xhigh_po model has a DC solution with tens of kilovolts on a resistor node. The headroom
       bench at sf, 70 C, sample 18, converged there with 95.3 kV on A1's degeneration resistor and printed
       a margin of −0.386 V as a result.
     - Every bench that starts from an operating point (the block's, ota1, ota2, headroom and the
       primitives') stops with an ngspice error when a node lies outside −0.5 V to VDD + 0.5 V, checked by
       ``bench/op_range.py`` on the operating point that the bench writes. The ota and headroom benches,
       like the block's, start from gmin stepping with no transient fallback and try no second method. A
       pfet clamp on each resistor node removes the solution from
       the circuit (finding 17).
     - ``tests/test_bench_tools.py`` holds the check to nodes 10 mV inside and past each end of the window
       and refuses garbled and missing input. Every bench family refuses a case with a node at 10 V and one
       at −1 V with no figure (``tests/test_ota_benches.py``, ``test_block_ac.py``, ``test_block_cmrr.py``,
       ``test_block_noise.py``, ``test_block_transient.py``, ``test_loop_bench.py``,
       ``test_primitive_benches.py``, ``test_caps_bench.py``). ``signoff run`` of both configurations read
       every corner and sample with no node outside.
   * - 22
     - The drawn element, gate on its middle node, read 2.18 Tohm at fs, 70 C and 17300 Tohm at sf, 0 C, a
       spread of about 8000 to 1 where the step_recovery row (Req under about 24 Tohm) and the high-pass
       rows (over 0.2 and 1 Tohm) leave 25 to 1. The step bench read its 3000 ms length at six corners.
     - Four elements were tried (doc/pseudores_study.rst). The one drawn biases the gates of two 0.42/1.2 um
       units below their middle node through a follower and two 32-unit diodes, fed by three 0.42/8 um
       sources and one 0.42/16 um sink from nap_prbias, which divides the shared 100 nA reference down to
       10 pA a unit, so each unit carries a ratio of unit counts of the reference current. Both pairs of
       the block use it. Own rows hold the element's resistance at zero bias and at 0.25 V over 30 samples
       at ff_0, f_hp over 30 samples at ff_0 and the step recovery over 30 samples at ss_70.
     - ``signoff run signoff/primitives.toml``: 1.78 to 4.09 Tohm over the eleven corners on the element's
       extraction with the bias network's schematic, 0.52 Tohm at least with 0.25 V across; drc, lvs and pex
       of the new layout pass. ``signoff run signoff/bioamp.toml`` on the schematics: step_recovery 53.7 to
       132.0 ms at every corner, f_hp 3.72 to 11.71 Hz, noise 8.39 uVrms at worst. Still open in
       ``signoff/pending``: step_recovery_mc (20 of 30 samples over 1000 ms at ss_70, through the summing
       nodes' slow common mode), pseudores_offset_mc (3 of 30 samples under 0.2 Tohm at ff_0 with the bias cells laid out), power_up and
       power_up_mc, and the nef stretch row at ff_0 and ff_70. ``tests/test_primitive_benches.py`` refuses
       the pseudores bench's case with no bias (tests/cases/pseudores_no_bias.spice) with no figure.
   * - 23
     - The block converged only from gmin 1e-14 S, which held Req near 200 Tohm below 70 C: the noise bench
       inferred 168 Tohm at tt, 27 C where the element read 675 Tohm, so the cold high-pass corners and the
       cold step recovery were gmin's.
     - The ac bench reads a copy of the pseudo-resistor pair with its own bias at 1 mHz, and its unit
       capacitance and Cf at 1 kHz, and prints the Req inferred from f_hp beside it (``ac.req_err_pct``).
       An own row (req_agree) holds the two within 10 % at every corner. Both configurations now set gmin
       to 1e-18 S, which every bench reaches with the new element, and the block's rshunt is gone.
     - ``signoff run signoff/bioamp.toml``: req_agree 1.95 to 4.86 % over the eleven corners.
       ``tests/test_block_ac.py`` holds the inferred Req and the error to hand values on behavioural
       blocks with a copy equal to the block's Req, with one of double the value, and refuses an open copy
       with an error of 1e6 % (tests/cases/bioamp_ac_copy_equal.spice, bioamp_ac_copy_double.spice,
       bioamp_ac_copy_open.spice).

Findings 1 to 23
----------------

Every numbered finding of the reviews, with the test or run that answers it on the laid-out design, or
the row of signoff/pending that still holds it. Runs are ``signoff run`` of the named configuration on
the extracted cells, as CI runs them.

.. list-table:: Findings and where they stand
   :header-rows: 1
   :widths: 4 26 46 24

   * - No.
     - Finding
     - Answered by
     - Still open
   * - 1
     - The loop probe breaks one net of a differential loop
     - ``tests/test_loop_bench.py``; ``loop_pm`` 67.5° (ss_0) and ``polarity`` −10.1° (tt_70) on the
       block's extraction (bioamp)
     - none
   * - 2
     - The low-pass relation leaves out the noise gain
     - ``tests/test_sizing.py``, ``tests/test_block_ac.py``; ``f_lp`` 5236 Hz at worst (ff_70) (bioamp)
     - ``bioamp:spec:f_lp_mc``, 2 of 30 samples at ff_70 under 5000 Hz
   * - 3
     - Capacitance across the pseudo-resistor pulls the gain under 44 dB
     - ``pseudores_cf`` 0.139 fF at worst (primitives); ``gain`` 45.51 dB at worst (bioamp); the
       c1_four_units fault is caught by the gain row (39.78 dB)
     - none
   * - 4
     - The high-pass corner lies far below the sweep when cold
     - ``tests/test_block_ac.py`` (10 mHz band-pass, corner under 1 uHz, flat attenuator); ``f_hp``
       3.8 to 11.8 Hz over the corners with gmin at 1e-18 S (bioamp)
     - none
   * - 5
     - The noise bench can't see the pseudo-resistor's noise
     - ``tests/test_block_noise.py`` against a second .noise run with resistors; ``noise`` 8.47 uVrms at
       worst (bioamp)
     - the listed miss ``test_req_term_with_capacitance_across`` (Cf left out of the inferred Req)
   * - 6
     - The quarter-width pair will not fail the noise row
     - the quarter_width_pair fault, run in CI: 8.96 uVrms at worst (ff_70), so the row holds as expected;
       ``make sizing`` prints the fault case beside the design
     - ``bioamp:faults:quarter_width_pair``, kept as a listed miss
   * - 7
     - The pump's gates are overstressed at the first clock edges
     - not answered: no nap_pump cell and no pump bench
     - ``pump:spec:gate_stress``, ``pump:spec:drain_stress``, ``plan:cell:nap_pump``
   * - 8
     - The ring check can accept the substrate ring instead
     - ``tests/test_guardring.py`` (n-tap ring removed, substrate ring kept); the ring_deleted fault
       (primitives)
     - none
   * - 9
     - The CI time is not shown to close on two cores
     - the timing runs recorded in the README, section Continuous integration
     - none
   * - 10
     - The array's summing nets differ by 1.6 fF
     - ``caps_dcx`` 0.033 fF (primitives); on the block's extraction XP and XN differ by 0.064 fF
       (bench/netcaps.py, doc/nap_bioamp.rst, section Layout), ``cmrr`` 71.3 dB and ``cmrr_mc`` 67.0 dB
       at worst (bioamp)
     - none
   * - 11
     - The pseudo-resistor collapses under offset
     - ``pseudores_offset`` 0.52 Tohm at worst (primitives), ``tests/test_primitive_benches.py``
     - ``primitives:spec:pseudores_offset_mc``, 3 of 30 samples at ff_0 under 0.2 Tohm
   * - 12
     - gmin 1e-15 still sets the cold-corner Req
     - gmin 1e-18 S in both configurations; the pseudores bench's well-leakage reading and its tests
     - none
   * - 13
     - The pair bench reads a dead pair as a perfect one
     - the pair cases of ``tests/test_primitive_benches.py``; ``pair_offset_sigma`` 0.918 mV (primitives)
     - none
   * - 14
     - The pseudores bench prints one element's value when the other can't be read
     - the pseudores_open and one-sided cases of ``tests/test_primitive_benches.py``
     - none
   * - 15
     - The ring check reads the net of an inner strip
     - ``tests/test_guardring.py`` (ring on another net, two pieces in both orders, no ring, damaged GDS)
     - none
   * - 16
     - The sizing script accepts Inf, and its noise routine has no hand test
     - ``tests/test_sizing.py`` (inf and nan tables, hand sum of the noise routine, fault note)
     - the listed miss on A2's plain sinks, counted as white noise only
   * - 17
     - A1's folded branch is the difference of two unmatched currents
     - ``a1_branch_mc`` 159.0 nA, ``a1_vocm_mc`` −29.2 mV, ``a2_branch_mc`` 40.7 nA, ``a2_vocm_mc``
       −24.3 mV at worst on the amplifiers' extractions (bioamp); ``tests/test_ota_benches.py``
     - none
   * - 18
     - Mismatch takes the low-pass corner under its row at ff, 70 C
     - ``supply_mc`` 3.801 uA at worst (bioamp)
     - ``bioamp:spec:f_lp_mc``, 4877.9 Hz in sample 21
   * - 19
     - The NEF takes its noise and its bandwidth from different bands
     - ``tests/test_block_noise.py`` (3.109 on the paper's figures); ``nef`` 4.61 to 5.87 (bioamp)
     - ``plan:bioamp:nef``, the stretch row missed at 6 corners
   * - 20
     - The power-up figure is judged on the outputs alone
     - ``tests/test_block_transient.py``; ``power_up`` 0.995 ms at worst and ``power_up_mc`` 101.2 ms
       (bioamp) with the bench's 1 ms ramp, where the extraction's summing nodes are in their windows as
       the ramp ends; a 10 ms ramp at ss_0 misses (README, section The front end on its extraction)
     - none
   * - 21
     - A bench prints figures from a false operating point
     - ``bench/op_range.py`` in every bench, ``tests/test_bench_tools.py`` and the 10 V and −1 V cases of
       every bench family; no node outside the window in either run
     - none
   * - 22
     - The element's Req spreads 8000 to 1 where the rows leave 25 to 1
     - the biased element of doc/pseudores_study.rst; ``step_recovery`` 102.4 ms at worst and
       ``f_hp_mc`` 46.26 Hz at worst (bioamp)
     - ``bioamp:spec:step_recovery_mc``, 24 of 30 samples at ss_70 read the bench's 1500 ms
   * - 23
     - gmin sets the block's cold figures
     - ``req_agree`` 7.7 to 9.35 % over the corners on the extraction (bioamp), and 8.5 to 9.9 % at the
       crossings (doc/crossings.rst); ``tests/test_block_ac.py``
     - none

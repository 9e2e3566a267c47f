Neural-recording front end
==========================

The front end after Zhao et al., "A Low-Noise Integrated Bioamplifier with Active DC Offset
Suppression", Section II and Fig. 1, is netlist/nap_bioamp.spice, a hand-written schematic of
nap_bias, nap_ota1 (A1), nap_ota2 (A2), nap_caparray and two nap_pseudores. The first pseudo-resistor
pair runs from each A1 output to its summing node (Req), and the second lies across C2 and gives A2's
summing nodes their DC path. C4 is crossed in nap_caparray, so the loop through A1 and A2 is
negative. The block's INN pin drives the array's INP terminal, whose C3 ends on XP, so OUTP − OUTN is
+200·(INP − INN) and in phase with it at 1 kHz.

.. list-table:: Ports of nap_bioamp
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Connects
   * - VDD, VSS
     - supply, 3.0 to 3.6 V (VSS is also the substrate)
   * - INP, INN
     - electrode inputs, AC coupled through C3
   * - OUTP, OUTN
     - outputs, OUTP − OUTN = +200·(INP − INN) at midband, common mode at VCM. The rows hold with 1 pF
       from each output to VSS. A larger load lowers f_lp, and a lighter one lowers the phase margin of
       A1's common-mode loop, 67.5° at worst (ss_0) with 1 pF on the extraction (`Post-layout
       figures`_).
   * - VCM
     - mid-rail reference, VDD/2, gate only
   * - IBIAS
     - 100 nA reference, sourced into the pin from VDD outside the block. The rows hold at 100 nA. A
       lower current lowers f_lp, whose margin is least at ff_70, 5236 Hz on the extraction against the
       5000 Hz limit (`Post-layout figures`_).

Benches
-------

Every block bench runs at the architecture's conditions: VCM at VDD/2 from the bench's supply,
100 nA into IBIAS from the same supply, 1 pF on each output, and inputs from ideal sources about VCM.
The summing nodes XP, XN, YP and YN, A2's outputs V2P and V2N, and OUTP and OUTN start at VDD/2 by
.nodeset, because only the pseudo-resistors hold the summing nodes at DC. ngspice stops on a nodeset
of a net that does not exist, so when you lay out the block you must label those eight nets. Each
bench starts its operating point with gmin stepping and no transient fallback, and stops when it does
not converge.

- bench/ac.sp runs op, then AC from 1 uHz to 1 MHz at 100 points a decade. It prints ac.gain_db at
  1 kHz, ac.f_hp_hz and ac.f_lp_hz, the 3 dB falls nearest 1 kHz on either side, interpolated on log
  frequency, ac.idd_ua with IBIAS included, and ac.phase_deg at 1 kHz. f_hp reads 1e6 when the 1 kHz
  gain is under 20 dB or the gain never falls by 3 dB down to 1 uHz, and f_lp reads 0 when the block
  does not amplify and 1e6 when the corner lies above the sweep.

- bench/noise.sp runs .noise from 10 Hz to 10 kHz on the differential input, integrated by the bench,
  plus the term 4kT/(Req·(2πf·C3)²) for each side. The kit's junctions carry no noise, so the
  pseudo-resistor's noise is added by hand, with Req taken from the high-pass corner of the bench's
  own AC run, Req = 1/(2π·f_hp·C1·C4/C2). It prints noise.vn_uvrms, the .noise part
  (vn_circuit_uvrms) and the Req part (vn_req_uvrms) apart. A second .noise run integrates the same
  density, Req term included, over the measured −3 dB band, f_hp to f_lp (vn_3db_uvrms).
  bench/noise_nef.tcl then calls the one NEF routine, sizing/nef.tcl, with the supply current of the
  same run. noise.nef, the row's figure, takes its noise and its bandwidth from the same band, 10 Hz
  to 10 kHz, which the bench prints as band_low_hz and band_high_hz. That is the noise row's band and
  the one in which Zhao et al. (Table I) give their NEF of 3.1, and the routine gives 3.11 on the
  paper's figures there (doc/sizing.rst). noise.nef_3db_band takes vn_3db_uvrms over f_hp to f_lp and
  gates nothing. The locked row's description still reads "with the measured −3 dB bandwidth", which
  the earlier definition used. That definition divided the 10 Hz to 10 kHz noise by the −3 dB band and
  read high by the square root of the two bands' ratio, about 1.24.

- bench/cmrr.sp runs AC at 1 kHz, once with a differential drive and once with a common-mode drive on
  the same operating point. cmrr.cmrr_db is 20·log10 of the differential gain over the differential
  output per volt of common mode. A common-mode gain under 1e-6 of the differential gain reads 120 dB
  and the bench says so, and a block that does not amplify reads 0 dB.

- bench/psrr.sp runs AC at 1 kHz on VDD, with VCM following VDD/2 and IBIAS an ideal source.
  psrr.psrr_db is the differential gain over the differential output per volt of VDD, capped at
  120 dB when that output is under 1e-6 of the differential gain, with a message.

- bench/loop.py is a command bench in Python that reads the block's four feedback loops by Tian's
  method and prints loop.pm_deg, the least phase margin over every loop and every unity crossing,
  beside each loop's least margin and each crossing. It copies $SIGNOFF_NETLIST into its run folder
  and flattens it, so it reads the hierarchical schematic and a flat extraction whose nets are split
  into ``NET__n`` pieces. Each loop is broken on its P and N sides at once. The terminals listed under
  `Feedback loops`_ are moved onto a new net, joined to the old one by a series voltage source with a
  shunt current source. One deck holds every probe and runs on one ngspice thread, with the ac
  bench's conditions, nodesets and search for the operating point. Each loop has a voltage run and a
  current run from 1 uHz to 1 GHz at 100 points a decade, with every other probe at zero.

- bench/step.sp and bench/powerup.sp are fixed-length transients for the step_recovery and power_up
  rows (see `Step recovery and power-up`_).

Figures
-------

.. list-table:: Block figures on the schematic
   :header-rows: 1
   :widths: 24 22 26 28

   * - Figure
     - tt_27
     - Worst corner
     - 30 samples (corner)
   * - ac.gain_db
     - 45.58 dB
     - 45.44 dB (ff_70)
     - not run
   * - ac.f_hp_hz
     - 5.19 Hz
     - 11.71 Hz (ff_0)
     - 2.98 to 28.44 Hz (ff_0)
   * - ac.f_lp_hz
     - 6407 Hz
     - 5777 Hz (ff_70)
     - 5589 to 6131 Hz (ff_70)
   * - ac.idd_ua
     - 3.405 uA
     - 3.408 uA (ff_70)
     - 3.245 to 3.566 uA (ff_70)
   * - ac.phase_deg
     - −8.7°
     - −9.8° (sf_70)
     - not run
   * - ac.req_err_pct
     - 1.95 %
     - 4.86 % (ss_70)
     - not run
   * - noise.vn_uvrms
     - 6.74 uVrms
     - 8.39 uVrms (ff_70)
     - not run
   * - noise.vn_req_uvrms
     - 2.92 uVrms
     - 4.46 uVrms (ff_70)
     - not run
   * - noise.nef
     - 4.80
     - 5.62 (ff_0)
     - not run
   * - noise.nef_3db_band
     - 5.85
     - 5.99 (ff_0)
     - not run
   * - cmrr.cmrr_db
     - 120 dB (capped)
     - 82.8 dB (sf_70)
     - 68.6 to 92.0 dB (tt_27)
   * - psrr.psrr_db
     - not run
     - not run
     - 76.7 to 103.0 dB (tt_27)

The figures come from ``signoff run signoff/bioamp.toml`` on the schematics at all eleven corners, with
the pseudo-resistor of doc/pseudores_study.rst (attempt 4) and its bias cell nap_prbias, and the sample
figures from the rows f_hp_mc (ff_0), f_lp_mc and supply_mc (ff_70), cmrr_mc and psrr_mc (tt_27) of the
same run. Every corner and every sample was read. The gain, f_hp, f_hp_mc, f_lp, supply, polarity,
noise, cmrr, cmrr_mc, loop_pm, step_recovery, req_agree, f_lp_mc and supply_mc rows are met on the
schematic, and f_hp_stretch (20 Hz) and psrr_mc (50 dB) as well. They stay in signoff/pending, because
a row is signed off only on the extracted layout. The nef stretch row reads 4.45 (ss_70) to 5.62 and is
missed at ff_0 and ff_70, where the pseudo-resistor is lowest and its noise term is largest. The CMRR at
the corners fell from 111.3 to 82.8 dB at worst with this element, and over the samples from 72.8 to
68.6 dB, both still over the 60 dB row; no run traced the cause.

Once nap_bias and nap_prbias were laid out, ``signoff run signoff/bioamp.toml`` read the ac bench's
rows with the block's bias cells extracted, because the bench's own copy of the pseudo-resistor bias
brings their extractions into its netlist ahead of the block's schematic copies, and ngspice keeps the
first definition (a plan row, plan:bioamp:ac_bias_copy, until the block was extracted whole). The other benches read the block on its
schematics. In that run the gain is 45.35 to 45.58 dB, f_hp 3.75 to 11.72 Hz, f_lp at least 5781 Hz
(tt_70) and req_agree 5.10 % at worst (ff_70). Over 30 samples at ff_0 f_hp reads 3.20 to 53.0 Hz,
against 2.98 to 28.44 Hz with the schematics, and over 30 samples at ff_70 f_lp reads 5603 Hz and the
supply 3.566 uA at worst.

The figures above are those of the schematic before the block was laid out, with A1's 12-unit tail.
The block's figures on its extraction, beside those of the schematic of the laid-out design (14-unit
tail), stand in the README, section The front end on its extraction, and the layout in section
Layout below.

Mismatch at the low-pass corner's worst corner
----------------------------------------------

The low-pass corner follows gm1 and so the tail current, and ff_70 is the corner with the least f_lp
and the largest supply current. The rows f_lp_mc and supply_mc hold both over 30 samples there. A
wider draw of the ac bench, ``signoff sim signoff/bioamp.toml ac --corner ff_70 --samples 300``, was
run before and after the bias network took every tail and sink from the shared reference.

.. list-table:: Wider draws of the ac bench
   :header-rows: 1
   :widths: 34 26 16 24

   * - Draw of 300 samples at ff_70
     - Least f_lp
     - f_lp sigma
     - Supply current
   * - Before: tail and sinks from single reference units
     - 4998.3 Hz (sample 48), under the 5 kHz row
     - 345 Hz
     - 2.88 to 3.83 uA
   * - After: shared reference
     - 5420.9 Hz (sample 292)
     - 142 Hz
     - 3.10 to 3.52 uA

Every sample of the second draw meets the f_lp and supply rows. The rows over 30 samples read
5536 Hz and 3.46 uA at worst.

Operating point and gmin
------------------------

signoff/bioamp.toml sets gmin to 1e-18 S, with pivrel 0.1 and itl1 500, and no rshunt. With the
biased pseudo-resistors of doc/pseudores_study.rst the summing nodes are held at 1.8 to 4.2 Tohm at
every corner, and every bench of the block finds its operating point at that gmin at all eleven
corners and in every sample (``signoff run signoff/bioamp.toml``). The larger pivot ratio and iteration
count were needed at sf, 0 C with the first element and are kept. 1e-18 S is under a thousandth of the
element's conductance, and the ac bench holds the Req that it infers from f_hp to a copy of the pair
read in the same run within 2.0 to 4.9 % (row req_agree), so no figure reads gmin in place of the
element. With the first element, the drawn pair with its gate on the middle node, the block converged
only down to 1e-14 S, which held Req near 200 Tohm below 70 C and set the cold figures of that design.

The ac bench's last part reads that copy: a second nap_pseudores pair at zero bias, with its own
nap_bias and nap_prbias on a supply of its own so that it adds nothing to the supply figure, driven at
1 mHz on one terminal of each element, gives the mean in-phase conductance of the two elements, and
at 1 kHz their capacitance Cf and the capacitance of one MIM unit of the array. req_inferred_tohm is
1/(2π·f_hp·(0.16·unit + Cf)), from C1·C4/C2 = 0.16 units, and req_err_pct compares it with the copy.
A copy that passes no in-phase current on a side reads 0 Tohm and an error of 1e6 %.
tests/cases/bioamp_ac_copy_equal.spice, bioamp_ac_copy_double.spice and bioamp_ac_copy_open.spice hold
the reading to hand values on a behavioural block of known Req and capacitances.

With the first element and gmin at 1e-14 S, source stepping in place of gmin stepping read the same
operating point of every device at tt, 27 C in the ac bench but f_hp 14.3 Hz instead of 0.119 Hz and f_lp 6813 Hz instead of 6537 Hz, and the
cmrr bench found no operating point in 19 of 30 samples. A gmin of 1e-12 S with gmin stepping reads
9.2 Hz there, so source stepping appears to leave a conductance of that order on the nodes for the AC
analysis. The block benches therefore keep gmin stepping, with which every corner and sample
converges.

Every bench of the block stops with an ngspice error when its operating point has a node outside
−0.5 V to VDD + 0.5 V. The bench writes the operating point to a raw file, and bench/op_range.py counts
the nodes outside that window. The PDK's xhigh_po model has a second DC solution with kilovolts on a
resistor node, where its body resistance turns negative, and a figure read from that solution would
look like a result. The loop bench checks the operating point of its own deck in Python with the same
routine. tests/cases/bioamp_op_outside.spice, bioamp_noise_node_outside.spice and
loop_op_outside.spice hold a node at 10 V and one at −1 V, and each bench refuses them with no figure.

Step recovery and power-up
--------------------------

bench/step.sp starts from the operating point as the ac bench does. At 10 ms it raises INP by 50 mV
and lowers INN by 50 mV with a 1 us edge, and it runs for 1500 ms at every corner, half as long
again as the step_recovery row's limit. step.settle_ms is the time from the step until OUTP − OUTN
stays within 10 mV of its value at the step. The bench finds the last point outside the window and
interpolates linearly to the next one. A run that ends outside the window reads the bench's length,
and so does an output that never leaves the window, because no recovery was seen. The bench also
prints OUTP − OUTN before the step (pre_mv), at the end (end_mv) and at its largest excursion
(peak_mv).

bench/powerup.sp first finds the block's operating point as the ac bench does, with every source at its
DC value, and reads the gain at 1 kHz (ac_gain_db). It keeps the operating-point values of OUTP − OUTN
and of the summing nodes XP, XN, YP and YN. It then ramps VDD and IBIAS linearly from zero in 1 ms, with
VCM at VDD/2 and both inputs at VCM, from every node at zero, and runs for 1500 ms. Over the run's last
10 ms a differential tone of 100 uV at 1 kHz is applied, and a pulse source puts a breakpoint every
25 us so that the tone is sampled at 40 points a cycle.

.. list-table:: Power-up figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - powerup.diff_settle_ms
     - last exit of OUTP − OUTN, before the tone, from a 10 mV window about its operating-point value
   * - powerup.sum_settle_ms
     - the latest last exit of XP, XN, YP and YN from their own 10 mV windows (each also printed)
   * - powerup.tone_gain_db
     - gain of the tone, from the projection of OUTP − OUTN on the tone's sine and cosine over its
       last 5 cycles
   * - powerup.tone_err_db
     - tone_gain_db less ac_gain_db
   * - powerup.settle_ms
     - the later of diff_settle_ms and sum_settle_ms, or the run's length when a trace is outside its
       window as the tone starts or when the tone's gain is more than 1 dB off

A trace that never leaves its window reads 0. The bench also prints each trace's error at the last point
before the tone (diff_end_mv, xp_end_mv and so on). A block whose gain at 1 kHz is under 20 dB, the ac
bench's floor, reads the run's length, so one whose outputs only follow VCM can't pass.

Both benches limit the time step to 1 ms and set trtol to 1, and both put breakpoints over the event
that sets their figure, because the charge that the pseudo-resistors and the ramp leave on the floating
summing nodes is not watched by ngspice's step control. After the step the outputs ring through about a
volt for up to about 250 us (142 to 251 us over the corners, read from ``signoff sim
signoff/bioamp.toml step --samples 0`` on a copy with a breakpoint every 0.5 us over 2 ms), and the
step bench breaks the steps every 0.5 us over the first 0.1 ms, every 2 us to 0.5 ms and every 25 us to
2 ms. The power-up bench breaks them every 20 us over the ramp and the 2 ms after it. Halving every
spacing moved step.settle_ms by 1.0 % at tt_27, by 1.6 % or less at the nine other corners and by 3.6 %
at ss_70 (65.5 to 67.9 ms), and moved powerup.settle_ms by under 0.001 ms at every corner (``signoff
sim signoff/bioamp.toml step powerup --samples 0`` on copies with the spacings halved). Halving the 1
ms limit does not change the steps inside the trains, so it is no check of them.

.. list-table:: Step recovery and power-up, 1 ms ramp
   :header-rows: 1
   :widths: 10 12 12 12 12 14 14 14

   * - Corner
     - step.settle_ms, extraction
     - step.settle_ms, schematic
     - step peak_mv, extraction
     - powerup.settle_ms, extraction
     - powerup.diff_settle_ms, extraction
     - XP before the tone, schematic (mV from its op)
     - YP before the tone, schematic (mV from its op)
   * - tt_27
     - 75.0
     - 122.0
     - 1799
     - 0.994
     - 0.70
     - 265
     - 37
   * - tt_0
     - 58.1
     - 108.6
     - 1689
     - 0.994
     - 0.74
     - 256
     - 36
   * - tt_70
     - 55.7
     - 124.2
     - 1957
     - 0.994
     - 0.65
     - 220
     - 37
   * - ss_0
     - 89.3
     - 129.7
     - 1560
     - 0.993
     - 0.88
     - 241
     - 33
   * - ss_70
     - 65.5
     - 140.3
     - 1786
     - 0.994
     - 0.77
     - 243
     - 33
   * - ff_0
     - 42.6
     - 53.9
     - 1696
     - 0.995
     - 0.63
     - 185
     - 30
   * - ff_70
     - 46.8
     - 58.2
     - 1993
     - 0.995
     - 0.55
     - 166
     - 31
   * - sf_0
     - 72.1
     - 103.9
     - 1686
     - 0.994
     - 0.79
     - 246
     - 38
   * - sf_70
     - 90.8
     - 120.8
     - 1960
     - 0.994
     - 0.66
     - 246
     - 38
   * - fs_0
     - 100.1
     - 112.9
     - 1689
     - 0.994
     - 0.66
     - 238
     - 35
   * - fs_70
     - 102.4
     - 125.0
     - 1953
     - 0.994
     - 0.60
     - 180
     - 36

The extraction figures come from ``signoff run signoff/bioamp.toml`` of the committed design, and the
schematic figures from ``signoff sim signoff/bioamp.toml step powerup --schematic`` of the same
design, with every corner and the samples that each row asks for. The step swings the outputs 1.56 to
1.99 V apart on the extraction (2.13 to 2.64 V on the schematic), and the residual left when the
ringing ends decays with Req·(C1·C4/C2 + Cf). The step_recovery row is met at every corner, 42.6 ms
(ff_0) to 102.4 ms (fs_70) on the extraction and 53.9 to 140.3 ms on the schematic.

Over 30 mismatch samples at ss_70 (row step_recovery_mc) 24 samples read the bench's 1500 ms on the
extraction, sample 2 first, and the other six 25.5 to 353.3 ms; on the schematic 19 samples read
1500 ms. At the step the summing nodes' common mode jumps and decays only through the
pseudo-resistors, with Req·(C3 + C4 + Cin1), and mismatched elements turn it into a difference between
the outputs, up to 146 mV at the end of the run on the extraction (doc/pseudores_study.rst, Step
recovery over mismatch). The row stays in signoff/pending with that figure.

On the extraction the power_up row is met at every corner: XP, XN, YP and YN enter their windows at
0.993 to 0.995 ms, as the ramp ends, and stay in them (0.2 to 0.5 mV from their operating points before
the tone), OUTP − OUTN settles by 0.88 ms, and the tone reads within 0.032 dB of the ac gain. Over 30
samples at tt_27 (row power_up_mc) the summing nodes do the same, and OUTP − OUTN, which starts from
each sample's own offset, settles by 101.2 ms at worst (sample 5). On the schematic the row is missed
at every corner and in every sample. OUTP − OUTN never leaves its window at the corners, because the
schematic is symmetric and the ramp moves XP and XN only in common mode, but XP and XN still sit 166 to
265 mV and YP and YN 30 to 38 mV above their operating points at the end of the run, because they
settle only through the pseudo-resistors, with Req·(C3 + C4 + Cin1), in seconds. The runs do not show
what in the extraction makes the difference, and no design change made it.

These power-up figures hold for the 1 ms ramp. One run of the power-up bench with a 10 ms ramp at ss_0
on the extraction (``signoff sim signoff/bioamp.toml powerup --corner ss_0 --samples 0`` on a copy
with ``ramp=10m``) read the bench's 1500 ms: XP and XN ended 209 mV and YP and YN 9.6 mV above their
operating points, while OUTP − OUTN settled in 22.5 ms and the tone read the ac gain within 0.03 dB. A
path that holds the summing nodes' common mode without loading their difference, which
doc/pseudores_study.rst proposes for the step_recovery_mc row, is not drawn.

Feedback loops
--------------

.. list-table:: Loops read by the loop bench
   :header-rows: 1
   :widths: 20 44 12 24

   * - Loop
     - Broken at
     - Injection
     - Figure
   * - Signal loop (A1, C1, A2, C4)
     - C4 plates on V2P and V2N (capacitors joining V2P to XN and V2N to XP)
     - differential
     - loop.signal_pm_deg
   * - A2 with C1 and C2
     - C2 plates on V2P and V2N, with the C1 plates on OUTP and OUTN held at AC ground
     - differential
     - loop.a2_pm_deg
   * - A1 common mode
     - every MOS gate and E or G controlling input on OUTP and OUTN
     - common
     - loop.a1_cm_pm_deg
   * - A2 common mode
     - the same on V2P and V2N
     - common
     - loop.a2_cm_pm_deg

A capacitor is a MIM instance or a C element, found on whichever piece of each net its plates land
on. When a side's terminals lie on several pieces, the probe joins them to the piece that holds most
of them. Every unity crossing counts, rising and falling. Each band above unity is read on its own
branch of the phase, with the phase at the band's largest gain in (−180°, 180°], and the margin is
180° less the magnitude of the phase at the crossing. A loop above unity at 1 uHz whose gain changes
by less than 1 dB over the first decade is DC-coupled, and that end counts as a crossing of its own,
so a common-mode loop of the wrong sign reads about 0°.

A2's loop is read with the signal loop opened. Two more runs drive the C1 plates, and the bench
combines them so that those plates sit at AC ground. Read at the C2 plates with the signal loop
closed, the remaining circuit is not stable by itself. The hand model of the tests then reads −57° on
a block whose closed-loop poles all lie in the left half-plane, and on the schematic the phase jumped
by 110 to 136° between adjacent points. This takes four AC runs for A2's loop, where the architecture
plans two for each loop.

The bench stops with a message, and prints no margin, when a nodeset net, a plate or a sense input of
either side is missing, when a netlist line can't be read or ngspice reports an error, when a loop
never reaches unity, is above unity at 1 GHz, or is above unity and still changing at 1 uHz, and when
the phase steps by more than 90° between two points of a band. The last rule refuses peaks sharper
than a Q of about 30, even on a sound block.

.. list-table:: Loop margins on the schematic
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - tt_27
     - Worst corner
   * - loop.pm_deg
     - 76.3°
     - 75.0° (sf_0)
   * - loop.signal_pm_deg
     - 90.6°
     - 90.6° (tt_27)
   * - loop.a2_pm_deg
     - 81.8°
     - 81.0° (ff_70)
   * - loop.a1_cm_pm_deg
     - 82.3°
     - 80.1° (ss_0)
   * - loop.a2_cm_pm_deg
     - 76.3°
     - 75.0° (sf_0)

The table comes from ``signoff run signoff/bioamp.toml`` with the pseudo-resistor of attempt 4, at all
eleven corners. The text below, with the crossing frequencies, was read with the first element.

The loop figures come from ``signoff sim signoff/bioamp.toml loop`` at all eleven corners, about 3 s a
corner, and no mismatch samples were run. The signal loop crosses unity at the block's corners, rising
at 0.086 to 9.2 Hz and falling at 5.2 to 6.3 kHz, with 91 to 94° at each. A2's loop also rises
through unity at 0.5 to 59 mHz with 90°, and falls at 0.70 to 1.0 MHz. Its 81.8° at tt_27 equals the
ota2 bench's loop_pm_deg. The common-mode loops cross near 250 to 360 kHz. The loop_pm row is met on
the schematic and stays in signoff/pending until the block is extracted.

Sizing and schematic
--------------------

The sizing script (``make sizing``, doc/sizing.rst) predicts the front end from single-device runs
and the relations of the architecture. Its figures stand beside the schematic's here, at tt_27 and at
the schematic's worst corner. The corrected relation's row and the noise at ss, 70 C without the Req
term were read before the bias network took its currents from the shared reference. The block's gm1,
Cin1 and gain are unchanged by that to three figures.

.. list-table:: Sizing report against the schematic
   :header-rows: 1
   :widths: 22 30 22 26

   * - Figure
     - Sizing report
     - Schematic, tt_27
     - Schematic, worst corner
   * - Midband gain
     - 45.49 dB (Cf = 0.5 fF, α = 1)
     - 45.41 dB
     - 45.35 dB (ff_70)
   * - Low-pass corner
     - 4965 Hz at the drawn tail, ss 70 C
     - 6538 Hz
     - 5819 Hz (ff_70)
   * - Corrected relation with the schematic's gm1 and Cin1
     -
     - 6337 Hz (gm1 12.02 uS, Cin1 552 fF)
     - 5812 Hz (gm1 10.94 uS, Cin1 550 fF)
   * - Zhao et al. equation (8), same gm1
     - 7704 Hz at the sizing's gm1
     - 8922 Hz
     - 8174 Hz
   * - High-pass corner
     - 19.2 Hz at fs_70 (0.42/1 element of the architecture's table)
     - 0.119 Hz
     - 8.48 Hz (fs_70)
   * - Noise, 10 Hz to 10 kHz
     - 7.04 uVrms without Req, ss 70 C; 7.28 uVrms with 11 Tohm
     - 6.05 uVrms
     - 7.84 uVrms (fs_70)
   * - Supply current
     - 2.17 uA
     - 3.30 uA
     - 3.30 uA (ff_70)

The corrected low-pass relation, fL = gm1·C3/(2π·CL·AM·(C3 + C4 + Cin1)), is evaluated with
CL = 1.15 pF, AM the schematic's gain, gm1 read from the block's operating point (sum of one device's
eight units, tt_27 and ff_70 runs of the ac bench) and Cin1 from the ota1 bench. It lands within 3 %
of the schematic's corner at tt, 27 C and within 0.2 % at ff, 70 C, where the paper's relation is 37
to 41 % high. The sizing report's low-pass corner is lower, because its single device at ss, 70 C
reads 10.03 uS where the block's pair device reads 10.66 uS. At ss, 70 C the relation with the
block's own gm1 reads 6 % under the schematic (5594 against 5924 Hz). Without the Req term the
schematic's noise at ss, 70 C is 6.75 uVrms (noise.vn_circuit_uvrms) against the sizing's
7.04 uVrms. The 4 % between them was not traced further. The supply current is higher mainly by the
common-mode pairs' tails (0.6 uA in all), A1's 200 nA branches against the sizing's 67 nA, and the
bias network's branches for the cascode and sink gates.

Layout
------

layout/bioamp.tcl draws nap_bioamp whole as one cell (``nap::bioamp``). It builds every cell under it
in the same Magic session with their own generators, places them, and wires them in the top cell. The
cells are stacked on the block's vertical axis, each centred on it, from the bottom: nap_prbias,
nap_bias, A1 (nap_ota1) with its input pair at its centre, the channel of the X summing nets with
the Req pair (nap_pseudores), nap_caparray turned by 180° so that its summing tracks face A1's
inputs, the channel of the Y summing nets with the pair across C2, and A2 (nap_ota2) upside down so
that its inputs face that channel. The P and N halves are mirror images about the axis, and a
substrate ring surrounds the block. The outline is 284.0 × 761.9 um, 216376 um², which misses the
60000 um² stretch row; A1 alone takes 41752 um².

.. list-table:: Layers of the top cell's wiring
   :header-rows: 1
   :widths: 14 86

   * - Layer
     - Carries
   * - metal 1
     - rings only
   * - metal 2
     - driven and bias nets across the two channels, and each driven net where it passes under a shield
   * - metal 3
     - driven and bias nets along the flanks, and the VSS shields under the summing nets
   * - metal 4
     - the summing nets over their metal 3 VSS shields, and the feeds from each cell's port columns to
       the bias buses
   * - metal 5
     - the summing nets' exits from the array's tracks, over metal 4 VSS patches

The summing nets leave the array at its sides on the outer ends of its upper metal 5 tracks (XP and
YP on the right, XN and YN on the left), drop to metal 4 on the flanks, and run to A1's and A2's
inputs and to the pseudo-resistor pairs as mirror images, over a 3.6 um VSS shield everywhere except
at the vias. A driven net crosses a summing net only under its shield. X and Y cross once on each
side, where Y's metal 5 exit passes over X's metal 4 run: the extraction reads 0.69 fF between XP and
YP and 0.64 fF between XN and YN. The array's outputs are tapped from its joins at its far edge, so
OUTP and OUTN reach it along a driven lane on each flank. The bias buses run on metal 3 outside the
left flank (RP and RN on the right) and enter each cell on metal 4 over it. The nets that the benches
nodeset (XP, XN, YP, YN, V2P, V2N) are labelled in the top cell, OUTP and OUTN are ports.

A1's input pair gives its G1 terminal (on XN) about 4 fF more than G2 (on XP), 72.5 against
68.6 fF in A1's own extraction. On the block's first extraction that left XN 3.9 fF over XP and the
CMRR at 55.3 dB at every corner, against 82.8 dB on the schematic: the input common mode reaches the
summing nodes through C3, and the unequal nodes turn it into a differential signal that the gain
C3/(C4 C1/C2) carries to the outputs, CMRR ≈ C3/(0.7 ΔC). XP's run is therefore widened to 2 um over
its shield for 36 um beside its tooth to A1 (parameter trim). On the extraction that brings XP to
289.2 fF against 289.3 fF on XN and the CMRR to 71.3 dB at worst (fs_70).

Two further changes came from the first extraction. The metal 2 line of OUTP in the X channel ran
beside RP, the pseudo-resistors' high-impedance gate bias, and coupled 2.3 fF into it; the lines are
now ordered so that VSS lies between the output and the bias, which leaves 0.24 fF. The array's joins
put OUTP beside V2P; they are now ordered V2N, V2P, INP, INN, OUTP, OUTN, so that no output runs beside
an A2 output (layout/caparray.tcl). The outputs still couple 16.5 fF into the A2 outputs through the
array's rows, where C1 and C2 units lie side by side.

The caps bench's figures that matter inside the block, read on the block's extraction with
bench/netcaps.py, which sums the extraction's capacitors between nets (the MIM units are devices and
are not counted). On the array's own extraction the script reads the same couplings as the caps
bench's AC run at tt_27 (0.01725 fF from each output to each X net, and 0.033 fF between XP and XN).

.. list-table:: Summing nets: the array alone and inside the block (parasitic capacitance)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - nap_caparray
     - nap_bioamp
   * - XP, XN
     - 170.2, 170.2 fF
     - 289.2, 289.3 fF
   * - XP − XN
     - 0.033 fF
     - 0.064 fF
   * - YP, YN
     - 154.5, 154.6 fF
     - 237.2, 237.1 fF
   * - YP − YN
     - 0.036 fF
     - 0.15 fF
   * - OUTP to XP, OUTN to XN, which adds to Cf
     - 0.017 fF
     - 0.134 fF
   * - OUTP to XN, OUTN to XP
     - 0.017 fF
     - 0.017 fF

The block's figures come from the capacitance extraction of the CMRR run
(``signoff sim signoff/bioamp.toml cmrr --samples 0``) and the array's from
``signoff extract signoff/primitives.toml nap_caparray``. The extra output coupling of 0.12 fF adds to
the element's own 0.31 to 0.36 fF that the ac bench reads (ac.cf_ff), 0.44 to 0.49 fF in all against
the architecture's 0.5 fF.

On the extraction req_agree reads 7.7 to 9.3 % (ff_70), against 1.3 to 4.3 % on the schematic. The ac
bench infers Req with the drawn feedback, 0.16 unit + Cf, 8.33 fF at tt_27. On the extraction the
array's C1, C4 and C2 read 106.1, 106.2 and 1327 fF (caps bench, tt_27), which makes C1·C4/C2 8.49 fF
against the drawn 8.0 fF, and the block adds 0.12 fF from each output to its summing node; with
those the feedback is about 8.94 fF, 7.3 % over the bench's, which accounts for most of the
difference. The row still holds; a bench that read the feedback from the extraction would read it
nearer zero, and none was written.

Post-layout figures
-------------------

The table gives every row of the front end at its worst corner on the schematic and on the block's
extraction, with the extraction's margin to its limit and, for a sampled row, the spread of its 30
samples on the extraction. The extraction figures come from ``signoff run signoff/bioamp.toml`` of
the committed design (capacitance extraction of the whole block, all eleven corners and every sample
that each row asks for), the schematic figures from ``signoff sim signoff/bioamp.toml ac noise cmrr
psrr loop step powerup --schematic`` of the same design. The amplifiers' own rows were read on their
extractions in the same run; their schematic column is empty, because that run was not repeated for
A1's 14-unit tail.

.. list-table:: Rows at their worst corner, schematic and extraction
   :header-rows: 1
   :widths: 18 14 17 17 16 18

   * - Row
     - Limit
     - Schematic
     - Extraction
     - Margin
     - 30 samples
   * - gain
     - 44 to 48 dB
     - 45.38 dB (ff_70)
     - 45.51 dB (sf_70)
     - 1.51 dB
     - not sampled
   * - f_hp
     - ≤ 100 Hz
     - 11.77 Hz (ff_0)
     - 11.79 Hz (ff_0)
     - 88.2 Hz
     - 3.66 to 46.26 Hz (ff_0)
   * - f_lp
     - ≥ 5000 Hz
     - 6696 Hz (tt_70)
     - 5236 Hz (ff_70)
     - 236 Hz
     - 4878 to 5535 Hz (ff_70), 2 missed
   * - noise
     - ≤ 10 uVrms
     - 8.01 uVrms (ff_70)
     - 8.47 uVrms (ff_70)
     - 1.53 uVrms
     - not sampled
   * - supply
     - ≤ 4 uA
     - 3.608 uA (ff_70)
     - 3.609 uA (ff_70)
     - 0.391 uA
     - 3.341 to 3.801 uA (ff_70)
   * - cmrr
     - ≥ 60 dB
     - 84.3 dB (ss_70)
     - 71.3 dB (fs_70)
     - 11.3 dB
     - 67.0 to 87.2 dB (tt_27)
   * - polarity
     - −30 to 30°
     - −8.4° (sf_70)
     - −10.1° (tt_70)
     - 19.9°
     - not sampled
   * - loop_pm
     - ≥ 45°
     - 75.0° (sf_0)
     - 67.5° (ss_0)
     - 22.5°
     - not sampled
   * - step_recovery
     - ≤ 1000 ms
     - 140.3 ms (ss_70)
     - 102.4 ms (fs_70)
     - 898 ms
     - 25.5 to 1500 ms (ss_70), 24 missed
   * - power_up, 1 ms ramp
     - ≤ 1000 ms
     - 1500 ms at every corner, missed
     - 0.995 ms (ff_70)
     - 999 ms
     - 0.994 to 101.2 ms (tt_27)
   * - req_agree
     - −10 to 10 %
     - 4.34 % (ff_70)
     - 9.35 % (ff_70)
     - 0.65 %
     - not sampled
   * - a2_loop_pm
     - ≥ 45°
     -
     - 70.3° (fs_70)
     - 25.3°
     - not sampled
   * - a1_branch_mc, a2_branch_mc
     - ≥ 100, ≥ 25 nA
     -
     - 159.0, 40.7 nA (ss_0)
     - 59.0, 15.7 nA
     - 159.0 to 244.8, 40.7 to 61.9 nA
   * - a1_vocm_mc, a2_vocm_mc
     - −100 to 100 mV
     -
     - −29.2 (tt_27), −24.3 mV (sf_70)
     - 70.8, 75.7 mV
     - −29.2 to 19.2, −24.3 to 16.4 mV
   * - a1_gain (stretch)
     - ≥ 72 dB
     -
     - 99.7 dB (ss_70)
     - 27.7 dB
     - not sampled
   * - nef (stretch)
     - ≤ 5
     - 5.57 (ff_0)
     - 5.87 (ff_0), missed at 6 corners
     - −0.87
     - not sampled
   * - psrr_mc (stretch)
     - ≥ 50 dB
     -
     - 58.95 dB (tt_27)
     - 8.95 dB
     - 58.95 to 60.85 dB (tt_27)
   * - area (stretch)
     - ≤ 60000 um²
     -
     - 216376 um²
     - missed
     - not sampled

The model rows (model_gain, model_phase) have no bench yet and stand in signoff/pending. Two sampled
rows are missed on the extraction and stand there too. f_lp_mc misses in 2 of 30 samples at ff_70,
where the layout's capacitance on the outputs and summing nodes has taken a fifth off the corner, and
step_recovery_mc in 24 of 30 samples at ss_70, where mismatched pseudo-resistors turn the summing
nodes' common-mode decay into a differential error. Of the rows met at every corner, f_lp lies
nearest its limit (4.7 % over 5000 Hz at ff_70), and then req_agree (9.35 % against 10 %), whose
figure on the extraction carries the array's extracted C1·C4/C2 (section Layout). At the crossings of
the ranges the same two rows read 5163 Hz and 9.94 % (ff_70_3v0_low, doc/crossings.rst).

The block's rows run on its capacitance extraction. One ac run at tt_27 with resistance as well
(``signoff sim -D block_parasitics=rc signoff/bioamp.toml ac --corner tt_27 --samples 0``, 58831
resistors, 13m55 on one core) read the gain at 45.58 dB, f_hp at 5.45 Hz, f_lp at 5957 Hz and
req_agree at 3.0 %, against 45.60 dB, 5.18 Hz, 5927 Hz and 8.3 % with capacitance only. The 5 % move
of f_hp was not traced to its cause, and no other corner or bench was run with resistance
(plan:bioamp:block_rc).

The same run plants three faults in copies of the project (tests/faults/), each judged on its own
extraction by the one row named for it.

.. list-table:: Faults of the front end
   :header-rows: 1
   :widths: 20 34 12 34

   * - Fault
     - Planted as
     - Row
     - Reading
   * - c1_four_units
     - C1 of four units a side in the array's layout and netlist
     - gain
     - 39.78 dB at worst (sf_70), caught
   * - shorted_pseudores
     - a metal 5 strap across Req's P element in the block's layout, OUTP to XP
     - f_hp
     - 1e6 Hz at every corner, caught, because the 1 kHz gain falls to −2.2 dB
   * - quarter_width_pair
     - A1's pair of two units a device instead of eight, in layout and netlist
     - noise
     - 8.96 uVrms at worst (ff_70), under the 10 uVrms limit, so not caught and listed in
       signoff/pending

The quarter-width pair is not expected to fail the noise row. The thermal floor dominates the band,
and the smaller pair lowers the noise gain while it raises the flicker noise. Its copy is clean in LVS (``signoff run signoff/bioamp.toml --only lvs`` on the
patched copy), so the figure is that of a working block.

.. list-table:: Against Zhao et al., Table I ("This work")
   :header-rows: 1
   :widths: 22 26 52

   * - Figure
     - Zhao et al.
     - nap_bioamp on its extraction
   * - Gain
     - 46 dB
     - 45.51 to 45.60 dB over the corners. The drawn ratio (C2/C1)(C3/C4) is the paper's 200
       (46.02 dB), and Cf, the outputs' coupling into the summing nodes and A1's finite gain take 0.4 to
       0.5 dB off it.
   * - Noise, 10 Hz to 10 kHz
     - 5.7 uVrms
     - 6.83 uVrms at tt_27, 6.12 to 8.47 uVrms over the corners, the pseudo-resistor's noise term
       included
   * - Bandwidth
     - 13 Hz to 8.9 kHz
     - 5.18 Hz to 5927 Hz at tt_27; f_hp 3.8 to 11.8 Hz and f_lp 5236 to 6508 Hz over the corners
   * - NEF
     - 3.1
     - 5.00 at tt_27, 4.61 to 5.87 over the corners
   * - Supply current
     - 2 uA at ±1.5 V
     - 3.61 uA at 3.3 V, with the bias network and the pseudo-resistors' bias
   * - Area
     - 0.022 mm² (120 × 184 um)
     - 0.216 mm² (284.0 × 761.9 um)
   * - Capacitors
     - C3 1.6 pF, C2 1.25 pF, C1 and C4 100 fF, 6.1 pF in all, poly-poly
     - the same values in 50 fF MIM units (32, 25, 2 and 2 a side), 6.1 pF in all

The gain and the capacitors follow the paper. The noise and NEF are higher mainly because the block
draws 1.8 times the paper's current for a similar noise floor: A1's pair is a thick-oxide
pfet_g5v0d10v5 with the current that the low-pass row sets through the noise gain
(C3 + C4 + Cin1)/C3, and the reference, A2 and the pseudo-resistors' bias are counted in the supply
row. The band is narrower, because this specification asks for 5 kHz, and A1 is sized to meet it with
the layout's load and no more. The area is ten times the paper's. A1 alone takes 41752 um², about
twice the paper's whole amplifier, because its 5 V devices and their mirror groups are drawn common
centroid with dummies and guard rings, and the MIM array (about 2 fF/um²) and the pseudo-resistor and
bias cells are stacked with shielded lanes beside them (plan:bioamp:area).

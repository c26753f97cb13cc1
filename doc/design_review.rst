Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, its locked
rows and the plan. Each finding below was shown with a failing case, and each has a test or run in
this project that covers it, or is marked open. DR-7 came from a second reading of the plan and was
checked against the first-cut circuit. DR-8 to DR-12 came from the review of the split of stage 1 into the matched core
and the boosters, and were checked against that schematic. R-1 to R-5 came from a review of the first
cut as a whole, read from its netlists, a clean-clone CI run and the settling waveforms at ss_hot.
BR-1 to BR-4 came from a review of the regulated folding cascodes, which were added
to stage 1 after the plain cascodes left the open-loop gain at 48 to 55 dB (``doc/failures.md``). That
reviewer had the specification, the plan and the changed block, and simulated the cases below on the
schematic with the project's benches, outside CI. The fixes were checked the same way at the cases
named, and the lock corners are checked by every CI run. DR-13 to DR-17 came from a third review of
the plan, and DR-18 to DR-21 from a fourth, of the plan to draw the folded cascode whole, simulate the
sequencer as routed and refit the model's stage 1. Where a finding is open, its last column names the
work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - TRK gated by RDY kept the old row's level on the sample until 210 to 220 ns after PD_REQ
       fell, and a bench that drives PD directly with the switch closed hid it.
     - Breaks a function
     - TRK is TRK_REQ and not PD. RDY is status only and rises 16 clocks after PD falls. Wake-up
       is measured on kd_top from PD_REQ with TRK_REQ high and the sample preset to the far end.
     - ``wake`` bench (kd_top with kd_seq as kit cells, both directions), row ``wake_up`` at every
       corner
   * - DR-2
     - At ff_hot with OUT = 0.10 V the folding node has no room between the sink's saturation
       voltage, the cascode under O1 and the composite's upper device, so stage 1 loses gain.
     - Blocks a row
     - Sinks and NMOS cascodes in weak inversion, VCASN placing F near 0.18 V, stage-2 NMOS at
       short length. The window still does not close with 30 mV (see ``doc/failures.md``).
     - ``loop`` bench prints ``margin_bottom_mv`` and ``margin_top_mv`` at every corner, project
       rows ``headroom_bottom`` and ``headroom_top``, row ``dc_gain``
   * - DR-3
     - Crossover budgeted as gm1/(2 pi Cc) ignored stage 2's low gain at OUT = 0.10 V and gave
       35 to 41 MHz at ss_hot.
     - Blocks a row
     - gm1 of at least 0.75 mS (tail 100 uA, composites at gm/Id near 15), crossover taken from
       the loop-break at OUT = 0.10 V.
     - ``loop`` bench at five output levels, row ``ugb`` (worst level and corner)
   * - DR-4
     - The bias wake was one 60 ns charge, while VBP carried 7 to 22 pF and VBN had to charge from
       IREF first, so the wake took 160 ns to 1.1 us.
     - Blocks a row
     - Tail at an inversion coefficient of at least 3, the stage-2 load on its own bias VBP2, the
       IREF diode conducting in power-down so VBN is ready, and a start-up that kicks VCASN and
       VBP on every wake.
     - ``wake`` bench at ss_cold and every other corner, row ``wake_up``; ``startup`` bench
   * - DR-5
     - Weak-inversion PMOS sources with their gates at VDD leaked 1 to 13 uA at ff, 1.32 V, 85 C.
     - Blocks a row
     - PMOS sources at an inversion coefficient of at least 3, minimum-length series switches in
       the bias branches, and stage 1's mirror gate parked at VSS so the parked cascodes hold
       no drain voltage.
     - ``pd`` bench at 85 C at every process corner, row ``pd_current``
   * - DR-6
     - PD_REQ rising (or RST_N falling) during a track parked O1 with the switch closed and moved
       the sample by 0.14 to 0.23 V through Cc.
     - Breaks a function
     - kd_seq defers PD while TRK_REQ is high, and TRK falls before PD rises. An asynchronous
       RST_N during a track still spoils that row's sample, which the datasheet states.
     - ``top_pd`` bench, whose row raises PD_REQ mid-track, project row ``main_pd_request`` at
       every corner; ``logic`` bench, which raises PD_REQ and asserts RST_N during tracks (row
       ``logic_bench``), and the planted fault ``park_not_deferred``, which it catches
   * - DR-7
     - With PD raised one clock after TRK fell, OUT is parked at VSS while the sample is held,
       and the switch's NMOS at Vgs = 0 leaks the 2 pF by 15 to 50 mV/us during the conversion.
       A reading taken early in the hold misses it.
     - Breaks a function
     - kd_seq keeps PD low until TRK has been low for 16 full clocks (the conversion hold, 160 ns
       at 100 MHz), so the driver holds OUT at the sample's level until the conversion ends.
     - ``top`` and ``top_pd`` benches read every held sample 155 ns after TRK falls, and check
       that PD is still low then and high at the end; ``logic`` bench checks the 16-clock hold,
       and that a held sample moves by less than 0.5 mV, across a park too
   * - DR-8
     - A phase margin of 56.0 degrees at ff_hot with OUT = 0.40 V left about 1 degree for the
       capacitance that the drawn core adds on F1, F2, CG1, CG2, the mirror gate G and O1.
     - Blocks a row
     - Cc raised by 24 % with Rz kept, so the zero stays at its place relative to the crossover.
       The schematic kept 60 degrees or more at every lock corner and crossing before the core was
       drawn. The drawn core carries 44 to 46 fF on F1 and F2, 7 fF on CG1 and CG2 and 21 fF on G,
       above the schematic's 5 fF each, so the margin is budgeted from the extracted loop-break:
       60.7 degrees at ff_hot and 56.3 degrees at the worst crossing (ff, 1.32 V, 85 C, wcs), with the
       booster compensation included (``doc/failures.md``). With kd_boost drawn as well and its loops
       made faster, it is 65.2 degrees at ff_hot (``make test`` on commit aabdd80) and 62.2 degrees at
       that crossing (``make crossings`` on commit b94dbc9, ``doc/crossings.md``).
     - ``loop`` bench at every corner with kd_core and kd_boost extracted, row ``phase_margin``; ``make
       crossings``; ``make wiring`` (run by ``.ci/run``) prints the extracted wiring of F1, F2,
       CG1, CG2, G and O1 against the schematic's wire loads
   * - DR-9
     - O1 falls as OUT rises while the folding node stays at REF, so the cascode under O1 leaves
       saturation at ff_hot for OUT of 0.25 V and more, and the loop bench read stage 1 at 0.10 V
       only.
     - Degrades a margin
     - The loop bench prints the margins of the sinks, cascodes, upper composite devices, tail and
       booster inputs at all five output levels. REF was lowered to share the bottom window between
       the sinks and the cascode. The cascode still reads -12 mV at OUT = 0.40 V at ff_hot, and the
       loop-break shows that it costs no row there.
     - ``loop`` bench margins at five levels at every corner, rows ``headroom_bottom``,
       ``dc_gain`` and ``phase_margin``
   * - DR-10
     - A booster's input offset moves its folding node one for one, and no sampled run looked at
       the gain.
     - Degrades a margin
     - Booster input devices of 8 um2 each and mirror loads of 4 um2 each (shortened to 1 um to keep
       their pole above the booster crossover). A row holds every one of 30 fixed-seed mismatch samples
       of the loop gain to 66 dB at ss_hot and ff_hot (67.9 dB worst, ``make test`` on commit aabdd80).
     - Row ``dc_gain_mismatch`` (30 samples, ss_hot and ff_hot)
   * - DR-11
     - The whole-circuit bench took 9 to 12 minutes a corner against 6, with two wake-ups, a 500 ns
       reference track and a 160 ns hold at 100 MHz in one deck.
     - Degrades a margin (CI time)
     - One deck per case (``top``, ``top_pd``, ``wake``, ``wake_rise``), 200 ns reference tracks,
       and KLU in the decks that carry kd_seq, which cut the matrix factoring of a ``top_pd`` run
       at ss_cold from 121 s to 7 s. Each case that moved keeps its limit as a project row at every corner.
     - ``.ci/run`` prints the time of each configuration's run; rows ``main_pd_request`` and
       ``wake_up_rising``
   * - DR-12
     - kd_core alone leaves CG1 and CG2 undriven, and fixed sources on them would measure another
       circuit.
     - Blocks a row
     - The core's own row is taken on the extracted kd_core with kd_boost attached (its schematic at
       first, its extracted layout once drawn), and its bias is made in the bench from current sources
       into kit diode devices.
     - ``core`` bench of ``signoff/kudzu_core.toml``, row ``core_gm1``, now with kd_boost drawn and
       extracted as well (SIGNOFF PASS)
   * - R-1
     - The first cut kept 56.0 degrees of phase margin at ff_hot (OUT = 0.40 V) before any layout
       parasitic, while UGB and settling had 60 % and 54 % to spare.
     - Blocks a row
     - As DR-8. Cc raised by 24 %. The CI run with kd_core extracted gives 60.7 degrees or more at
       every lock corner.
     - ``loop`` bench with kd_core extracted at every corner, row ``phase_margin``;
       ``doc/crossings.md``
   * - R-2
     - The 0.40 to 0.10 V step kicked VIN 52 mV under the source at ss_hot, and the sample followed
       it, which no figure showed.
     - Degrades a margin
     - The settle bench prints the overshoot of the sample (``os_STEP_mv``) and the excursion of
       VIN beyond the source in the direction of the step (``kick_STEP_mv``) for every step, and the
       datasheet gives the worst.
     - ``settle`` bench at every corner, figures ``overshoot_mv`` and ``kick_mv``
   * - R-3
     - The cascode under O1 ran 14 and 26 mV out of saturation at ff_hot for OUT = 0.25 and 0.40 V,
       where the phase margin was worst, and the loop bench looked at OUT = 0.10 V only.
     - Degrades a margin
     - As DR-9. Margins of every stage-1 device and the booster inputs at five output levels,
       read through bench replicas so that they hold with the core extracted. The remaining loss
       (-12 mV at OUT = 0.40 V, ff_hot) costs no row there.
     - ``loop`` bench figures ``sat_DEVICE_pLEVEL_mv``; rows ``dc_gain``, ``phase_margin``,
       ``headroom_bottom`` (pending)
   * - R-4
     - The whole-circuit bench took about 10 minutes a corner (879 s for the spec group), which
       left no room for the extracted core.
     - Degrades a margin (CI time)
     - As DR-11.
     - ``.ci/run`` prints the time of each configuration's run
   * - R-5
     - The README's block diagram returned INN past OUT and named the old stage-1 block.
     - Documentation
     - Diagram redrawn with kd_core and kd_boost, INN returned from OUT.
     - README
   * - BR-1
     - At ff, 1.32 V, 85 C with res and cap wcs (a crossing, not a lock corner) the booster
       reference follows VCASN, which an rppd sets, so F rises to 0.27 V, the cascode under O1 leaves
       saturation by 64 mV and the loop gain at OUT = 0.10 V falls to 56.4 dB.
     - Blocks a row at a crossing
     - REF is made from transistors alone (a short dense diode driving a long follower over a sink
       unit). The crossing gives 70.7 dB.
     - ``make crossings`` at ``ff_hot_wcs`` (ff, 1.32 V, 85 C, wcs passives), row ``dc_gain``,
       71.3 dB with kd_core extracted (``doc/crossings.md``). The headroom windows that still fall
       short at three crossings are listed in ``signoff/pending`` (``crossing_headroom``)
   * - BR-2
     - At ff, 1.08 V, 85 C the loop gain is 66.5 dB, and a 3-sigma booster offset (7 mV) takes it to
       65.8 dB.
     - Blocks a row under mismatch
     - Booster loads lengthened to 2 um, REF lowered and the VCASP resistor lengthened. The
       crossing gives 69.3 dB nominal and 68.6 dB or more in each of 30 mismatch samples.
     - ``make crossings`` (``doc/crossings.md``), row ``dc_gain_mismatch`` at that crossing
   * - BR-3
     - Mismatch at ss_hot, OUT = 0.10 V: 2 of 72 samples give 65.94 and 65.98 dB against 66 dB.
     - Degrades a margin
     - The least gain at ss_hot is now 69.5 dB, and every one of 30 mismatch samples gives
       68.6 dB or more (CI run of commit bbcdd9f, kd_core extracted).
     - Row ``dc_gain_mismatch`` (30 samples, ss_hot and ff_hot)
   * - BR-4
     - The cascode under O1 leaves saturation at ff_hot for OUT of 0.25 V and more (-32 mV at 0.40 V,
       where stage 2 still gives the gain), and the booster input device keeps only 7 mV at ss_hot.
       The loop bench took stage 1's margins at OUT = 0.10 V only.
     - Degrades a margin
     - Cascodes widened to 45 um and REF lowered. The booster inputs keep 26 mV or more at every
       lock corner and level. The cascode under O1 still reads -12 mV at ff_hot for OUT = 0.40 V,
       where the gain is 87.3 dB and the phase margin 60.7 degrees (``loop`` bench at ff_hot with
       kd_core extracted), so it costs no row.
     - ``loop`` bench margins at five levels (``sat_cn1_p400_mv``), rows ``dc_gain``,
       ``phase_margin`` and ``dc_gain_mismatch``
   * - DR-13
     - A clock gate that stops every flop but the synchroniser while parked also stops ``run``, so
       the driver never wakes. With the gate opened on the synchronised request instead,
       ``settle_count`` and ``ready`` are cleared only on the edge after ``run`` falls, which is
       gated off. ``ready`` then stays high through the park, and RDY rises with PD on the next wake,
       16 clocks early. The logic bench compiles the RTL without ``SYNTHESIS``, so a gate made of a
       kit cell would be absent there. A later reading of the RTL as built showed that kd_seq clears
       ``ready`` on the edge that sets ``run`` again, so without the ``ready`` term RDY would not rise
       early in the RTL. The term guards against a glitch on RDY at gate level, where ``run`` can
       rise before ``ready`` falls, which the logic bench cannot tell apart.
     - Breaks a function
     - The gate is open while ``run``, the synchronised release request, a counting hold or
       ``ready`` is high, and the logic bench runs the gate. The ``ready`` term stays.
     - ``logic`` bench (row logic_bench) over park, wake, park, wake and a release parked again
       before RDY, with RDY checked 16 clocks after every release and within 200 ns of PD_REQ
       falling; ``pd`` bench, row pd_logic_current
   * - DR-14
     - Both planted circuit faults (``no_nulling_resistor``, ``miller_cap_doubled``) patch the
       schematic of kd_stage2. Once kd_stage2 is keyed with its layout, every bench simulates the
       extracted GDS, so the patch reaches no simulation or breaks the match, and both fault checks
       fail.
     - Breaks a gate
     - Before kd_stage2 is keyed, each fault is planted again as a slip that reaches the extracted
       netlist, with the layout script and the schematic patched together and LVS still matching.
     - Open. The work that draws kd_stage2 replants both faults, and the fault run of
       ``signoff/kudzu.toml`` with kd_stage2 keyed covers it
   * - DR-15
     - kd_bias alone stays in its zero-current state (VBP parked at VDD, VCASN at VSS, only the
       IREF diode conducting), so a row of bias currents on kd_bias alone reads 0 against 20 to
       30 uA. A start-up drawn inside kd_bias fails LVS against ``kd_bias.spice``, or appears twice
       in kd_opamp.
     - Blocks a row
     - kd_startup is a cell of its own with its own layout and LVS. The bias row is taken on the
       drawn kd_bias and kd_startup together, by a transient after a release.
     - Open. The work that draws kd_bias and kd_startup adds the row of ``signoff/kudzu_bias.toml``
       at every corner of that file and the LVS of both cells, which cover it
   * - DR-16
     - The two-stage model as first planned had stage 1 as one pole (gm1 into R1 and C1), which
       leaves out the folding, mirror and booster poles (about 10 and 5 degrees at the 79 MHz
       crossover at tt). It also took C1 from stage 1 alone, without the gate of stage 2 (about
       0.2 pF against 0.06 pF), which moves the pole of Rz and C1 from about 0.4 to 1.6 GHz. The
       model's margin would come out about 20 degrees high, and the earlier card missed by 23 to 26 %
       with its crossover and margin matched.
     - Blocks a row
     - Stage 1 gets its own poles, fitted to its measured transconductance near the crossover (a
       pole pair, because one pole left the crossover 10 % low). C1 includes the gate of stage 2, Cgd2 and C_out from an AC run of kd_stage2. The
       card stands only if the model's loop is within 3 degrees and 5 % of the transistors' loop at
       OUT = 0.10, 0.25 and 0.40 V.
     - ``model`` bench printing both loops at the three levels at every corner, before the steps,
       and row model_card_loop
   * - DR-17
     - An hv level shifter whose NMOS pull-down is driven from DVDD = 1.08 V has only 0.33 to
       0.43 V above its 10 uA point, against a cross-coupled hv PMOS that sees VDDH as its Vsg.
       DVDD and VDDH are separate pins, so DVDD at 1.08 V with VDDH at 3.6 V at sf and -40 C (which
       no corner runs) can leave the shifter unflipped, and PD or TRK sticks. Separate shifters for
       TRK and TRK_N rise through the weak PMOS and fall through the NMOS, which gives several ns of
       skew against 0.2 ns.
     - Breaks a function
     - One shifter for TRK drives both sampler gates through matched hv stages. The shifters are
       sized at DVDD 1.08 V, VDDH 3.6 V, sf and -40 C, and rows ``ls_flip`` and ``ls_delay`` (fs,
       DVDD 1.32 V, VDDH 3.0 V, 85 C) are added to ``signoff/kudzu_hv.toml``.
     - ``ls`` bench of ``signoff/kudzu_hv.toml`` (kdh_ls into the sampler's gates), which prints
       flip, delay and skew at both crossings; rows ``ls_flip`` (4 of 4 edges at sf, DVDD 1.08 V,
       VDDH 3.6 V, -40 C), ``ls_delay`` (0.611 ns at fs, DVDD 1.32 V, VDDH 3.0 V, 85 C) and
       ``sampler_skew`` (0.046 ns or less at the four corners and both crossings), schematic, signoff
       run of ``signoff/kudzu_hv.toml`` on commit bc863ab
   * - DR-18
     - The routed kd_seq in every whole-circuit bench. The pd bench on it took about four times as
       long, and ``top`` and ``top_pd`` take 4 to 5.3 minutes a corner already, so CI would reach 27 to
       37 minutes against 25.
     - Breaks a gate (CI time)
     - Only the pd bench holds the routed netlist, because only its parked DVDD row depends on the
       clock tree. The other whole-circuit benches keep the synthesised netlist of the same RTL.
     - ``pd`` bench rows ``pd_current`` and ``pd_logic_current`` on the routed netlist;
       ``.ci/run`` prints the time of each configuration's run
   * - DR-19
     - The parked DVDD row on the routed sequencer at ff_hot and 85 C: the flow's clock tree costs
       32.6 uA. A smaller buffer cell scales only the cells' share (about 14 uA left), one gate
       driving the 12 gated flops breaks the library's fanout limit of 8, and dropping the
       synchroniser's buffers moves its launch against run's hold slack of 0.098 ns.
     - Blocks a row
     - Two clock gates of six flops each, the CLK port net kept out of clock-tree synthesis (it drives
       the two synchroniser flops and the two gates), and hold repair on the synchroniser's path.
     - Row ``pd_logic_current`` on the routed netlist after a release, track, hold and park; rows
       ``logic_route`` and ``logic_hold_slack``
   * - DR-20
     - Fitting the pole pair of the model's stage 1 over 0.5 to 3 times the crossover moves the
       magnitude at the crossover, where the model already stands 3.5 to 3.8 % off the transistors'
       against a 5 % window, so model_card_loop would fail. model_agreement had 13.2 % against 15 %
       at ff_hot, so slews that speed the model break a locked row.
     - Breaks a met row
     - The band fit keeps the pair's magnitude and phase at the crossover and fits only its quality
       factor over the band. Every refit runs at ff_hot first, and a refit that misses the loop check
       or model_agreement is recorded and not kept. The band fit missed model_agreement at ff_hot
       (``doc/failures.md``), so the card keeps the fit at the crossover. The pair's input
       capacitances, later fitted over the crossover to twice it, met both at every corner and are kept.
     - ``model`` bench at every corner (rows ``model_card_loop`` and ``model_agreement``), which
       prints both fits and the replay errors of stage 1
   * - DR-21
     - The plan dropped the project's own measure of LU.b and the wide-metal spacing because the
       kit's main deck runs them, but the specification asks for both to be measured by a script of
       the project's own as well.
     - Drops a requirement
     - ``layout/rules.py`` measures both rules on every drawn GDS, kd_boost's included, before the GDS
       takes its place.
     - ``make layout``, which ``.ci/run`` runs and which prints each measure
   * - DR-22
     - Released with IREF off, the start-up's kick trips its own latch; the bias stays off until
       the next park and release.
     - Breaks a function
     - Datasheet requires IREF before release.
     - Datasheet pins and Release; no bench releases without IREF

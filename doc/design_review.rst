Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. They worked concrete cases through it by hand and reported each fault with its failing case. A second reading of the plan and the specification added two cases (R1 and R2), also worked by hand. A review of the first cut, from its netlists and from runs of the divide and band benches on the schematic, added three more (R3 to R5). R6 came from the mismatch runs on the extracted core, R7 and R8 from the model and the noise bench, and R9 from the LO figures of the divide bench. R10 to R16 came from a review of the whole built design, from its netlists, a CI run and runs at further corners, supplies and seeds, and R17 to R21 from one reviewer who worked the plan's second revision by hand. R22 to R26 came from a review of the rebalanced divider, from its netlists, a CI run and runs made outside the project, and R27 to R33 from one reviewer who worked the plan's third revision (the drawn top cell) by hand. R27 to R30 are entered with the drawing of the buffer and the converters. R31 to R33 belong to the top cell's drawing and are not entered yet. The table keeps the findings, the fix taken into the design, and the test or run that now covers each. Where a covering run is not built yet, the table says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A latch pair sized for 0.3 mA in a load set for a 300 mV tracked swing holds only I_L R = 75 mV with a loop gain gm_L R of 0.4 to 0.7, so the held state decays and the divider turns dynamic.
     - Hold budgeted as gm_L R >= 1.5 and I_L R >= 200 mV with the tail gates at their hold extremes. In the first cut the latch pair had to grow to 12 um, wider than the tracking pair, and the latch tail to 9 fingers against 7 for the tracking tail (see ``doc/failures/saldiv_latch.md``).
     - ``latch_hold`` row of ``signoff/saldiv.toml`` at every corner; band row at 4.80 GHz; ``make sweep`` from 3 to 6 GHz at tt and ss 1.62 V 85 C (at 3.00 GHz, the low end, the extracted core divides on 85.9 mVpp at tt and 80.5 mVpp at ss 1.62 V 85 C).
   * - DR2
     - serious
     - The clock sets the tail current. At nominal drive the peak tail current is 2.8 to 4 times the quiescent one, so loads sized at the sensitivity drive push the tracking device out of saturation and the core current grows to 5 to 8 mA.
     - A limiting buffer holds the tail-gate amplitude within +-100 to +-300 mV over the whole drive range. Supply current is judged on the clocked mean.
     - ``supply_current`` row; the ``*_1v2`` rows (ratio, phase, duty, current at 1.2 Vpp); the buffer's block bench.
   * - DR3
     - serious
     - With every bias line pulled to VSS and the buffer and c2c tails on the 10 uA line, the bias slews for about 18 ns, then the tail-gate networks recover from the buffer's turn-on step, for 22 to 30 ns in all.
     - The IREF leg stays on while EN is low, every line has its own diode leg of at least 50 uA, and every coupling network has a time constant of 1 ns or less.
     - ``settle`` row at every corner and ``settle_300mv``; the bias block bench prints each line's settling time.
   * - DR4
     - serious
     - A mismatch sigma of 1.2 degrees fails the 20-sample row with 22 to 83% chance, depending on the systematic error.
     - Systematic error at most 0.5 degree at tt and 1.0 elsewhere, sigma at most 0.8 degree, split over buffer offset, tail offset and c2c delay. Phase is taken on the fundamental, as the mean of rising and falling edge delays.
     - ``phase_error_mismatch`` (20 samples at tt) and ``phase_error_mismatch_300mv``; ``phase_error`` at every corner. The model's sigma from the kit's threshold mismatch of the core's tails and pairs is 0.47 degree at 600 mVpp at tt (``model_phase_sigma``, at most 0.8); the converters are not in the model.
   * - DR5
     - serious
     - A cascoded reference diode cannot copy the tail's drain voltage, so DIBL moves the tail current by a factor of 1.7 to 3 with VDD.
     - No mirror ratio is claimed. The tails are 0.25 um long, and the clocked mean tail current is measured at both supply ends.
     - ``tail_current_supply`` row (``benches/tails.sp``), within +-20% at every corner.
   * - DR6
     - minor
     - EN starts the core from its balanced point, which a noiseless transient never leaves.
     - Every bench that starts from EN adds a seeded random differential current at the master outputs, sized to the kT/C level of the output node.
     - ``settle`` row; the measurement tests on a stuck output and on outputs that never lock.
   * - DR7
     - minor
     - A DC-coupled c2c pair cannot pull an inverter's input below its threshold, because its gates sit near VDD.
     - MIM coupling into self-biased first inverters, parked at a rail while EN is low.
     - ``duty_i`` and ``duty_q`` rows; the c2c block bench.
   * - DR8
     - minor
     - The sensitivity aim counted the clock differentially, which put only +-64 mV on each tail gate.
     - Tail-gate amplitudes are stated single-ended. A buffer gain of 2 gives +-128 mV at 300 mVpp.
     - ``sensitivity`` row; the buffer's block bench; ``model_clock_amplitude_300mv``, the tracking-tail clock that the model fits with the core as load (118.9 mV at tt and 110.4 mV at ss 1.62 V 85 C at 300 mVpp).
   * - DR9
     - minor
     - The note on pin amplitude had the inequality reversed.
     - Wording fixed.
     - None needed.
   * - DR10
     - minor
     - The CPU budget was low, because every run loads the kit and the model bench runs its own transistor bisection.
     - Budgets restated, and the CPU time of each bench is recorded.
     - CPU times of each bench at tt in the README.
   * - R1
     - serious
     - Phase, duty and settling were checked only at 600 mVpp and 1.2 Vpp. At 300 mVpp the tail-gate clock slope falls from 7.5 to 4.0 mV/ps, so the tail and buffer offset terms grow to about 0.86 and 0.92 degree and sigma to about 1.3 degrees, and growth from the balanced state is slowest.
     - Rows at 300 mVpp for phase error (every corner, and 20 mismatch samples at tt), duty and settling. The case held: in a ``signoff sim`` run of the divide bench at tt with 20 samples (schematic) the worst phase error was 2.01 degrees at 300 mVpp against 1.57 at 600 mVpp. Settling is measured, not budgeted, so the growth from the balanced state is inside the figure.
     - ``phase_error_300mv``, ``phase_error_mismatch_300mv``, ``duty_i_300mv``, ``duty_q_300mv``, ``settle_300mv``.
   * - R2
     - serious
     - Hold and gain are budgeted at ss 1.62 V 85 C with high resistors, which help both. A slow, hot die with low resistors loses about a quarter of gm_L R, I_L R and the buffer's gain, and no locked corner holds that case.
     - A project configuration at ss 1.62 V 85 C with low resistors runs the latch hold, sensitivity and band benches. The case held: a hold run there with an ideal stand-in bias lost the stored state with a 12 um latch pair and equal tails, which is why the latch tail became the larger one. With the final sizes the hold bench gives 315 mV there (``signoff sim``, schematic).
     - ``signoff/saldiv_lowres.toml``: ``latch_hold``, ``sensitivity``, ``band``.
   * - R3
     - serious
     - The buffer loads the VCO. In the divide bench at tt, 600 mVpp, 4.96 GHz, the source saw 288 ohm in parallel with 162 fF on each pin (577 ohm differential), fitted from the source currents. The 371 ohm input bias resistors took most of it, the Miller conductance of the 104 um pair the rest. An LC tank at 5 GHz has a differential loss of a few hundred ohm, so the divider would take a large share of it.
     - The input bias resistors went from 371 ohm to 30 kohm and the coupling capacitors from 1.37 pF to 0.98 pF. Two cross-coupled 19 fF MIMs (input of one side to the output of the other) cancel most of the pair's Miller conductance. They are sized just under the pair's Cgd at ss, so the input resistance stays positive at every corner. The buffer bench now gives 2.7 to 22 kohm and 74 to 77 fF differential at 4.96 GHz over the four corners (CI run, schematic buffer). VCM is up while EN is low, so the 35 ns input time constant does not enter the settling.
     - ``input_resistance`` and ``input_capacitance`` rows of the buffer bench at every corner; ``settle`` and ``settle_300mv``, ``sensitivity``.
   * - R4
     - minor
     - The buffer's tail mirror sat about 2 mV from saturation at ss 1.62 V 85 C.
     - The buffer bench held VCM at 1.10 V from a stand-in, 70 mV below what the bias block gives at ss, and that made most of the shortfall. The bench now takes VCM and every line from ``saldiv_bias``, and the tail keeps 104 mV or more at the four corners and both ends of the drive (CI run, schematic buffer), and 57 mV at the worst crossed corner, ss 1.62 V 85 C with low resistors.
     - ``buffer_tail_headroom`` row of the buffer bench at every corner, at 300 mVpp and 1.2 Vpp.
   * - R5
     - minor
     - The latch pair is wider than the tracking pair (12 um against 8 um) and its tail carries more (546 uA mean against 435 uA in the tt divide run), the opposite of the small, low-biased latch pair of the technique. At 300 mVpp the tracking tail still carries about 0.26 mA at the hold extreme, so the latch must out-pull it.
     - In the first cut the pair was kept as drawn, because the model's least width (5.5 um at tt, 12.9 um on the slow, hot die with low resistors) left no room. In the second revision the latch pair is 10 um against a 12 um tracking pair, and the latch tail 14 um against 16 um, so its clocked mean current is 0.88 of the tracking tail's at worst (CI run of fae70d8, tails bench, extracted core). The model's least width on the low-resistor die is 11.1 um against the drawn 10 um, where the transistors hold 282 mV, so the model's row there stays on ``signoff/pending``.
     - ``latch_over_tracking`` at every corner; ``model_latch_width`` in ``signoff/saldiv.toml`` and ``signoff/saldiv_lowres.toml``; ``latch_hold`` in every configuration, on the extracted core.
   * - R6
     - serious
     - With the core extracted, the worst of the 20 mismatch samples at 300 mVpp was 3.42 degrees (tt). Removing the mismatch of one group at a time from that sample showed the core's tails and the converters each worth about 1.8 degrees. A tail biased near threshold turns its threshold offset into a current offset, so master and slave switch at different times. The plan counted only the shift against the clock slope.
     - Open in the first cut. Tails at L = 0.4 um met the row (2.92 degrees) but lost the latch hold on a hot die with low resistors (89 mV at sf 1.62 V 85 C), so they were not kept. The tails stay at L = 0.25 um, and the tail-gate MIMs grew (6.0 and 6.3 um squares), which steepens the clock a little. The three attempts are in the latch's design-failure notes (phase error over mismatch after extraction). The 300 mVpp row is on ``signoff/pending`` with its figure. In the second revision (R10, R12) the row is met: 2.12 degrees worst of 20 (CI run of fae70d8).
     - ``phase_error_mismatch`` and ``phase_error_mismatch_300mv``, extracted core.
   * - R7
     - serious
     - The model, fitted from block benches on the extracted core, meets the 2 dB of ``model_agreement`` at tt (2.0 dB) and ff 1.98 V -40 C (1.0 dB) but not at ss 1.62 V 85 C (3.5 dB) or ss 1.62 V -40 C (4.5 dB), where it asks for less drive than the transistors (CI run). Driven by ideal sine sources on its four tail gates, the extracted core locks at 4 mV and not 3 mV of tail-gate amplitude at tt, where the model needs 3.2 mV, so the latch model holds. In the whole divider the core's own switching moves its tail gates by 36 to 51 mV peak to peak through the buffer's outputs and the bias resistors, ten times the drive at the threshold. With only 400 ohm in series with each ideal source the core needed 6 mV.
     - The fifth attempt gives each tail gate its network in the model (the buffer output with its fitted output impedance, the coupling MIM, the bias resistor, the gate's capacitance and the tail's gate-drain coupling, which is not reciprocal in saturation) and each pair's common source as a state, all fitted from AC runs of the extracted core at its balanced point. The kick then comes from modelled voltages: at tt the model's gates move 3.4 and 3.2 mV at twice the output frequency in the free run, against 3.3 and 3.1 mV in the transistors (on the present sizes the kick is 6.9 and 6.3 mV peak to peak, not the 36 to 51 mV of the earlier design). In the CI run of fe04751 the model is 0.5 dB off at tt and ss 1.62 V -40 C and 1.0 dB at ff 1.98 V -40 C, and 3.0 dB off at ss 1.62 V 85 C (2.98 against 4.21 mVpp), where 4.96 GHz lies at the dip's bottom and the transistors' phase settles slowly. The five attempts are in the model's design-failure notes. With the buffer and the converters drawn the free run there fell to 2.334 GHz, and in the CI run of f2a2eb9 the model is within 0.5 to 1.5 dB at every corner (1.5 dB at ss 1.62 V 85 C).
     - ``model_agreement`` at every corner; ``make sweep`` sets the model's curve beside the transistors' from 3 to 6 GHz (run before the buffer and the converters were drawn).
   * - R8
     - minor
     - The noise bench's floor is an estimate from ``.noise`` at the frozen master crossing, which counts the band from 3 MHz up as white. Its own spectra show the density at 3 MHz about four times the white level, from MOS flicker noise. Taken at that density, the floor would be about -148 dBc/Hz at tt and -147 dBc/Hz at ss 1.62 V 85 C, worked out from the spectra that the bench saves, not printed by it.
     - None for the stretch row, which gates nothing; R34 finds it missed. The datasheet gives both readings, with the parts of the circuit that the estimate leaves out.
     - ``noise_floor`` (stretch) and ``noise_load_resistors``, which shows that the poly loads make noise in that run.
   * - R9
     - serious
     - The LO lines' single-ended duty at VDD/2, which is what each mixer switch sees, was 38 % at ss 1.62 V -40 C (CI run), so both switches of a pair were off together for a quarter of the period, while the differential duty rows read 50 %. The converter's first stage swings only about 0.6 V there, and a balanced second inverter pulls down harder than it pulls up on so small a swing.
     - The second inverter's pull-up grew from 8.8 to 11.2 um and the converter's loads from 1.5 to 1.9 kohm, with the later stages rebalanced. At 600 mVpp every line is within 50.0 to 51.6 % at all four corners (CI run). At 300 mVpp the same corner was at 55.7 %, over the row. The second revision's two-stage converters (R13) bring every line within 48.8 to 51.6 % at the four corners and the three drives (CI run of fae70d8).
     - ``lo_duty_single_ended_low`` and ``_high`` at 600 mVpp and their ``_ends`` rows at 300 mVpp and 1.2 Vpp; ``lo_rise`` and ``lo_fall``.

   * - R10
     - serious
     - The buffer did not limit. At tt the tail gates carried +-114 mV at 300 mVpp and +-223 mV at 1.2 Vpp (divide bench, extracted core), so the clock slope at 300 mVpp was half the plan's and every row that failed was a 300 mVpp row.
     - Two stages: a linear input pair, 11 um MIMs that block its offset, and a limiting pair onto 8 um tail-gate MIMs. The fundamental on the tail gates at 300 mVpp rose to 154 to 194 mV over the four corners and 131 mV on the slow, hot die with low resistors, and lies within 211 to 253 mV at 600 mVpp and 1.2 Vpp (``signoff sim signoff/saldiv.toml buffer`` at each corner and drive, and the CI run of fae70d8, schematic buffer). The 200 mV floor at 300 mVpp is still missed. Three recorded attempts and the analysis (the limiting pair's output is mostly capacitance, and about 3.5 mA would be needed) are in the buffer's design-failure notes.
     - ``clock_amplitude_tracking``, ``clock_amplitude_latch`` and their ``_slave`` rows (200 to 300 mV) in ``signoff/saldiv.toml`` and ``signoff/saldiv_lowres.toml``, on ``signoff/pending`` with the best figure.
   * - R11
     - serious
     - The divider ran free at 2.57 GHz at tt and 2.17 GHz at ss 1.62 V 85 C, so the sensitivity dip sat at 5.14 and 4.34 GHz of input, and the band lay on its steep flanks.
     - Latch pair 10 um against a 12 um tracking pair, tails of 14 um (latch) and 16 um (tracking), loads of 970 ohm. The free run is now 2.97 GHz at tt, 2.74 at ss 1.62 V -40 C, 2.50 at ss 1.62 V 85 C, 3.61 at ff 1.98 V -40 C and 3.10 on the low-resistor die (CI run of fae70d8, model_fit on the extracted core). Both ss corners stay under 2.75 GHz, because the hold row asks the same core to stop 100 mV of tail-gate bias away from where it must run free fast. About forty sizings are recorded in the latch's design-failure notes.
     - ``free_run`` row in ``signoff/saldiv.toml`` (on ``signoff/pending``) and ``signoff/saldiv_lowres.toml``.
   * - R12
     - serious
     - In 60 samples with another seed set the phase error had an rms of 0.96 degree at 600 mVpp and 1.20 degrees at 300 mVpp, with worst samples of 2.56 and 2.95 degrees, so a fresh seed set would pass the 300 mVpp row with about 78 % chance.
     - The limiting clock, converters with one-piece input pairs and two CMOS stages, and the buffer's offset blocked by the interstage MIMs. Over the 20 fixed-seed samples of the CI run the worst phase error is 2.12 degrees and the rms 1.02 degree at 300 mVpp, and 1.85 and 0.88 at 600 mVpp (CI run of fae70d8, extracted core). The rms is still above the plan's 0.7 degree, and the tails take most of it (the model's core sigma is 0.50 degree at 300 mVpp at tt).
     - ``phase_error_mismatch`` and ``phase_error_mismatch_300mv``; ``model_phase_sigma``.
   * - R13
     - serious
     - The LO I edge moved by -168 ps/V at tt (divide runs at 1.75, 1.80 and 1.85 V), 7 ps/V of it in the core and the rest in the converters' four CMOS stages, so 1 mV of supply ripple put sidebands at -58 dBc on the LO.
     - The converters pass two CMOS stages (a self-biased first stage and a driver), and the gain they lost is made up in the CML pair, whose delay does not move with the supply. A pushing bench runs two dividers on one VCO at two supplies. The edge now moves by -98.5 ps/V at tt (-62.3 dBc for 1 mV of ripple), -253.7 at ss 1.62 V -40 C, -164.5 at ss 1.62 V 85 C and -63.8 at ff 1.98 V -40 C (CI run of fae70d8, extracted core).
     - ``supply_pushing`` (tt) and the stretch row ``supply_pushing_corners``.
   * - R14
     - serious
     - With EN low the divider drew 3.8 uA at ff 1.98 V 85 C, from the converters' inverters, against the project's own 1 uA, which no locked corner checks.
     - The drivers' PMOS take their supply through one PMOS switch for each converter, off while EN is low, so two off devices stand in series. The divider now draws 206 nA there (CI run of fae70d8, extracted core).
     - ``supply_current_en_low`` in ``signoff/saldiv_leak.toml`` (ff, 1.98 V, 85 C, low resistors and capacitors) and at every corner of ``signoff/saldiv.toml``.
   * - R15
     - minor
     - The divider drew 7.61 mA at tt, 3.56 mA of it in the converters.
     - Not met. The divider now draws 8.71 mA at tt (CI run of fae70d8, extracted core): the buffer's two stages take 2.53 mA, each converter about 2.0 mA and the latches about 2.0 mA. Each attempt at less current lost another row, as ``signoff/pending`` records.
     - ``supply_current_budget`` (at most 7.2 mA at tt), on ``signoff/pending``.
   * - R16
     - minor
     - The footers of the committed PNGs gave the absolute path of the run they came from.
     - ``make plots`` takes the runs as ``RUN`` and ``SWEEP_RUN`` ("make test at COMMIT"), and the footers name them. A plot without its run named, or with a path in its place, is refused.
     - ``tests/test_plots.py``; the PNGs in ``doc/``, regenerated from the CI run.
   * - R17
     - serious
     - A pushing row of 60 ps/V at every corner cannot be met: the core and the converter's first stage give about 61 ps/V at tt, a driver about 36 more, and CMOS delay per volt about doubles at ss 1.62 V -40 C.
     - The row holds 100 ps/V at tt, and the other corners are printed against it.
     - ``supply_pushing`` and ``supply_pushing_corners`` (stretch).
   * - R18
     - serious
     - Two dividers can settle one input period apart, so a plain edge difference reads 4 ns/V, and a supply 50 mV above 1.98 V lies outside the range.
     - The edge delay of each divider is taken against the VCO's rising zero crossings, folded modulo one input period, and their difference folded again into half a period either side. The second supply is 50 mV below the corner's at 1.98 V.
     - ``tests/test_pushing.py`` (a known shift, a shift of one whole input period that reads zero, both signs, a free-running output and garbled files).
   * - R19
     - serious
     - CI took 33 minutes, and the revision adds a pushing bench, a free run and a leakage configuration.
     - The pushing bench starts from an enabled operating point and runs 10 ns, and the leakage configuration runs 5.2 ns with EN low. Runs whose rows judge only a locked divider were shortened: the tails bench to 14 ns, the band runs to 18 ns and the 300 mVpp mismatch samples to 16 ns (each the least that leaves the lock test its 16 locked output cycles), and the divide bench's own runs to 26 ns with EN at 2 ns. The divide bench therefore judges a settle of up to about 14 ns, stricter than the row's 20 ns, because a run that settles later leaves fewer than 16 locked cycles and fails its measurement. The configurations run side by side over the eight cores. The CI run of fae70d8 took 31.1 minutes, 68 s over the aim: the spec check of ``signoff/saldiv.toml`` alone took 25.7 minutes on eight cores and its two faults 4.8 more.
     - CPU time of each bench at tt in the datasheet. The CI run of fe04751 took 29.95 minutes, with the lock test's longer band (18 ns) and 300 mVpp mismatch runs (16 ns), after the model's own rows moved onto the model bench (so the fit runs once a corner), the planted MIM fault moved onto a clock-only bench, and the sensitivity search tried its floor first.
   * - R20
     - minor
     - Two converters cannot run on 2.4 mA: their pairs, the LO lines' C V^2 f and the drivers come to about 3 mA.
     - Budget of 3.0 mA for both. Not met: each converter draws 2.03 mA at tt in its own bench (converter schematic), because the extra gain in the CML pair was needed for the 80 ps edges at ss 1.62 V -40 C.
     - ``supply_current_budget``, on ``signoff/pending``.
   * - R21
     - minor
     - A buffer share of 0.25 degree needs an input pair so large that the pins see more than 150 fF.
     - The MIMs between the linear input pair and the limiting pair block the input pair's offset. Over 20 samples at 300 mVpp the duty of the clock past the tail-gate MIMs has a sigma of 0.042 % (buffer bench, schematic buffer), about 0.08 degree, and the input capacitance is 26 to 29 fF.
     - ``buffer_input_capacitance``; ``phase_error_mismatch_300mv``.
   * - R22
     - minor
     - The sensitivity bench bisects down to 40 mVpp and printed 40.0 at tt and both ss corners, where the model bench's own search found 32.6, 13.1 and 3.8 mVpp, and the README tabled 40 as a figure.
     - The tables print a figure at the search's floor as "40 or less (the search's floor)" (``saldiv/tables.py``), and the search now tries the floor first, so one run settles it where the divider divides there.
     - ``tests/test_tables.py`` and ``tests/test_sim.py``; the model bench's own search gives the figure below the floor at each corner (``model_agreement``).
   * - R23
     - minor
     - At ss 1.62 V -40 C the converter's first CMOS stage runs nearly linear, so its driver is fed a sine, the LO lines rose in 74.8 ps against 80 and the edge moved 254 ps/V with the supply.
     - The converter's delay mismatch showed the same cause (its delay followed the first stage's swing steeply at that corner). Its input pair's tail and the cross pair's tail became 1 um long at the same total current, its loads 1.62 kohm and its feedback resistors wider, and the LO lines now rise in 57.2 ps there (CI run of fe04751, extracted core, schematic converters; the attempts are in the converter notes). The first stage still amplifies rather than switches at that corner. With the converter drawn, the wiring on the first stage's output slowed the driver, the single-ended duty there fell to 45.1 % and the rise grew to 98 ps. The first stage's NMOS was widened from 12 to 16 um at its cause, which brought the duty back to 47.4 %, but the rise (98.3 ps), the pushing at tt (126.8 ps/V) and the phase sigma at that corner (1.02 degree) stay missed after seven recorded attempts, and are on ``signoff/pending`` (CI run of f2a2eb9, converter notes).
     - ``lo_rise``, ``lo_fall``, ``supply_pushing`` and the stretch ``supply_pushing_corners``; ``model_phase_sigma``.
   * - R24
     - minor
     - The tails and buffer benches repeat the latch's tail sizes by hand, so a resize leaves them measuring the old devices with no error.
     - Open. The converter's resize showed the hazard again: the bias and converter benches held the old 0.25 um tails until they were edited by hand in the same change. One place for the sizes comes with the drawing of the remaining blocks.
     - Not covered yet.
   * - R25
     - record
     - At ss 1.62 V 85 C the divider runs free at 2.50 GHz, so its dip lies at 5.0 GHz of input, just above the band, with less margin than the 2.75 GHz row asks.
     - None beyond R11. With the buffer and the converters drawn the free run there fell to 2.334 GHz, so the dip now lies near 4.67 GHz, just under the band, and the band sits on its upper flank (CI run of f2a2eb9).
     - ``free_run`` on ``signoff/pending``; ``model_agreement``.
   * - R26
     - minor
     - ``make typical``, the README's main job, ran the divider at tt and then ended with make's error, because the project's 7.2 mA budget row is missed.
     - ``make typical`` runs the divide bench at tt through ``typical/saldiv_typical.toml``, which holds the specification's own rows and no project row, so it exits 0 when the run completes and the specification's rows are met, and non-zero when a run fails or such a row is missed. The divide bench still prints every figure.
     - ``make typical`` on a fresh clone.
   * - R27
     - serious
     - LVS of a drawn block cannot match while its schematic holds ideal wire capacitors, which signoff's LVS refuses. The buffer and converter schematics held 11 of them.
     - The buffer lost its nine estimated wire loads and the converter its two, so each schematic holds only kit devices and its extraction carries the wiring. The estimated loads between the blocks stay in ``spice/saldiv.spice`` until the top cell is drawn, and the MOS decoupling comes with the top cell.
     - LVS of ``signoff/saldiv_buffer.toml`` and ``signoff/saldiv_c2c.toml``. Not yet covered for the top cell (R27's decoupling and between-block loads).
   * - R28
     - serious
     - The buffer bench read Vdsat from ``@m...`` device names, which exist only in the schematic, so with the buffer extracted about ten buffer rows would have failed at every corner.
     - The headroom of each buffer tail comes from a replica of that tail outside the buffer, whose gate follows NB_BUF and whose drain follows the tail's node, as in the tails bench (``benches/buffer.sp``). On the schematic buffer the replica reads within 1.4 mV of the device itself at every corner. The model's mismatch decks find the buffer's and converters' devices by their nets, not their names (``saldiv/spread.py``).
     - ``buffer_tail_headroom`` and the other buffer rows on the extracted buffer; ``model_phase_sigma``; ``tests/test_spread.py``.
   * - R29
     - serious
     - With a block drawn, a planted fault that patches its schematic alone moves no row, because every bench simulates the unpatched layout.
     - The buffer's two circuit faults patch its drawing script and its schematic together and rebuild the layout and its extraction, so LVS still matches and the extraction carries the slip into the row. The buffer and the converter each gained a layout slip of their own, which LVS refuses.
     - ``master_latch_clock_in_phase`` and ``tracking_mims_tenth`` of ``signoff/saldiv.toml``, ``buffer_tail_mims_swapped`` and ``c2c_driver_finger_open`` of the blocks' own configurations.
   * - R30
     - serious
     - Every run of the divider grows as its blocks are drawn. Magic gives every finger its own transistor (135 in the drawn buffer and 138 in each converter, against 7 and 23 in their schematics), and one divide run at tt took 9.0 minutes on one thread of a shared machine against about 2.2 minutes of CPU with the schematic blocks, which would have put CI near two hours (development runs at fd37438, the testbench notes).
     - The models configurations simulate each drawn cell from its own extraction with the fingers of each transistor joined into one device of the summed width and diffusions, with nf set to the finger count as the schematic draws it (``saldiv/merge.py``, ``make extracted``), and signoff matches that netlist against the schematic. The same run then takes 69 s of CPU at fd37438. The analog configurations of the drawn cells still judge Magic's own netlist.
     - ``tests/test_merge.py``; the CI run of f2a2eb9 took 19.95 minutes with the three blocks extracted, against 29.9 minutes for the CI run of 947b118 with the core alone.
   * - R34
     - minor
     - Runs outside the project: bias-line flicker misses the stretch noise row; drawn, the divider's top frequency fell; ss -40 C transistors' spread exceeds the model's sigma; an unsettled IREF misses settle.
     - Documents say so.
     - No project run.

Design review
=============

The plan, and every later change to the architecture, was reviewed by working concrete failing cases through it
at the worst corner (headroom, range, stability and start-up with real loads, the logic's sequences, the CPU time
of the longest run) and reporting only the faults that could be shown. Each fault is kept below with the fix or
the reason for none and the test or run that now covers it.

Rounds
------

- The plan's review (R1 to R10) read the specification, the locked limits, the plan and the kit notes before any
  circuit existed, and worked each case by hand against the plan's budgets.
- The second round (S1 to S5) worked five more cases through the plan and the specification before any of them
  was simulated.
- The review of the first loop (L1 to L7) was read from the netlists, the benches and the sign-off run of the
  first closed loop (commit bbd8180, typ, slow and fast).
- The review of the loop at every corner (L8 to L14) was read from the netlists, the pending list, the failure
  notes, the crossings and the supply-noise budget, with the specification's mismatch model (15 mV a device)
  applied by hand.
- The review of the current-fed ring (ring-F1 to ring-F3) ran decks of the new ring with the real bias cell and
  DAC at the worst corners and at the two crossings at 0.665 V (2026-12-21, schematic). Headroom at idac, supply
  ripple at 6 GHz, the DAC's step delay, the output swing, the top of the range, start-up, the loop's margins and
  the trim's reach held. Ripple at the two crossings, mismatch and the output buffer in the ripple bench were not
  run.
- The review of every hop on every die (L15 to L23) started from a whole CI run of commit 7f34ba3 in a clean clone
  and bench blocks at the two process crossings, and read the netlists, the logic and the sign-off's
  configuration.
- The review of band search's reach, the degenerated DAC diode and the band plan (reach-F1 to reach-F3, commit
  1386aee against adfca66, 2026-12-24) ran decks and logic runs of its own. It did not check the gain after trim
  over the seeds of the whole DAC path, ``warm_gain``, the decks ``dac_step`` and ``loop_settle``, any transistor
  loop run, the divider's margin at typ and slow, the doubled-wire view, the supply jitter or the flow.
- The review after the manual (L24 to L37) started from a whole CI run of commit 3987b67 in a clean clone, ran bench
  model at the slow-cold and fast-hot-low crossings, and read the netlists, the logic and the records. Of its
  findings, L35 and L36 are entered below.

Cases that held in a round are not listed. The two architecture reviews each numbered their faults from F1, so
their rows carry the prefix ring- (the current-fed ring) or reach- (band search's reach); every other id is the one
its round gave.

Findings
--------

Severity is the one the round stated where it stated one (serious for R1 to R10, minor for L14 and L19); otherwise
it is high when the case loses a binding row or a function of the tile (acquisition, lock, a hop, the range) at
some corner, crossing or die, medium when it loses a project row, a working target or a check while the function
holds, and low when it touches only the records.

Figures are typ / slow / fast unless a corner or crossing is named. "CI 927a965" is the CI run of commit 927a965
(2026-12-24 02:21:55 to 03:12:00 UTC, 8 cores, SIGNOFF OPEN), the latest, and every row figure below comes from it.
Each figure says what made it: schematic (transistor decks), settling form (transistor blocks around a fitted
behavioural ring and dividers), model (the z-domain loop model on the corner's block parameters) or estimate (the
random-jitter estimate from the ring's ISF and .noise). "By hand" means the project's own bench functions run
outside the sign-off, and "no row" a figure that the run prints but does not judge. A finding still open names its
key in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 26 9 28 37

   * - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its figure
   * - R1. Band search with the loop closed: the PFD and charge pump keep pumping through the preset switch, so
       several bands read an equal count, and P loads at a random counter phase.
     - serious
     - ``pre`` resets the PFD and holds vctrl at vpre. The counter loads every P at any phase, an out-of-range P
       counting as 12.
     - Row ``preset_hold`` 1.9e-05 / 0.0033 / 7.4e-05 mV (CI 927a965, schematic). Bench ``counter_load`` at typ:
       the new P after the next terminal count in all six cases (by hand, 2026-12-20, schematic). At slow process,
       -40 C and 0.665 V the preset leaves vctrl 5.63 mV from vpre against a working 5 mV (``make crossings``,
       2026-12-24, schematic): pending ``crossing-lf-preset``.
   * - R2. Gain calibration read through a synthesised sampler: the clock tree biases the trim by 2.5 to 7 % or
       raises a false cal_fail.
     - serious
     - ``early`` from a sense latch in the PFD (UP against DN), offset at most 5 ps. Each bit decided on the up-hop
       minus the down-hop count against a no-hop baseline, then a ±2-code check.
     - No sign-off row holds the offset. The model's PFD runs find 0 ps at typ, slow and fast within their ±1 ps
       resolution (``make params``, 2026-12-24, schematic). An fb edge 5 ps late or 5 ps early reads correctly at
       every crossing (``make crossings``, 2026-12-24, schematic). Logic cases ``cold_start_typ``, ``_slow`` and
       ``_fast`` hold the gain error at lock within 3 % and pass (CI 927a965, model).
   * - R3. The DAC code arrives 150 to 300 ps after the counter runs the new P: a kick of about 1,300 ppm a hop
       and a 0.7 % bias in calibration.
     - serious
     - The DAC registers its code on the counter's ld pulse, the event that loads P.
     - Row ``dac_ld_step`` 22.0 / 22.6 / 21.6 ps (CI 927a965, schematic).
   * - R4. The loop bench does not fit: a whole transistor loop from a phase error plus a reference step is 0.5 to
       1 h a corner, and the lock and spur windows fall in the step's tail.
     - serious
     - The two-run form: a settling run, a frequency-step run started in lock, and every block on transistors for
       ten cycles or more from the locked state.
     - Rows ``transistor_count`` 0 / 0 / 0 cycles and ``transistor_correction`` 112.9 / 113.4 / 113.7 % (CI
       927a965, schematic). Bench loop 27.6 / 23.0 / 32.3 CPU-minutes in the same run. The whole transistor loop
       at typ (``make loop-full``) has not run to its end: pending ``loop-full``.
   * - R5. Nothing makes the ring's current rise with vdd: about -8.6 GHz/V, so 5 mV at 100 MHz gives about
       23 ps against the specification's 12 ps.
     - serious
     - A compensation device in the ring first, which missed at slow and fast (L3). Replaced by the current-fed
       ring (L10).
     - Row ``supply_jitter`` 4.89 / 5.89 / 5.07 ps with bias, DAC, ring, prescaler and buffer on the rippled
       supply (CI 927a965, schematic).
   * - R6. Far from lock the ring can outrun the divider (7 to 7.5 GHz at slow against a prescaler budgeted to
       6.6 GHz), and vctrl rails.
     - serious
     - The dividers divide the ring's highest reachable frequency at the corner plus 5 %. An out-of-range P
       counts as 12. Loss of lock returns to band search.
     - Rows ``divider_margin`` and ``divider_margin_wire2`` 5 / 5 / 5 % (CI 927a965, schematic). At fast process,
       125 C and 0.665 V the prescaler divides 1.05 times 19.06 GHz, the DAC at full scale (``make crossings``,
       2026-12-25, schematic).
   * - R7. Calibrated once, the DAC's gain drifts 10 to 15 % as the tile warms 30 to 50 K.
     - serious
     - Background trim, one code a hop by the same early/late sign, cal_fail at the ends (its rules in S5).
     - Logic cases ``drift_long_hops``, ``warm_tile_holds`` and ``cool_tile_holds`` pass. ``warm_tile_relock``
       and ``cool_tile_relock``, written for the first DAC's drift, fail as listed misses (CI 927a965, model):
       pending ``tilehop:spec:logic_bench``. Row ``warm_gain`` 0.817 / 1.98 / 2.28 % (CI 927a965, schematic).
   * - R8. Lock detection misses a slip every 100 to 300 cycles and flickers at true lock.
     - serious
     - A signed slip count since lock, loss at a net slip of 2. The Gray count is read on the falling reference edge.
     - Logic cases ``slow_slip_flagged`` and ``jitter_at_lock`` pass (CI 927a965, model).
   * - R9. A binary trim misses 3 % under per-device mismatch: the major carry is 3 to 5 LSB off.
     - serious
     - Identical unit cells as separate instances. The top three trim bits are thermometer-coded.
     - Row ``gain_error`` 0.744 / 0.686 / 0.660 % over 8 seeds (CI 927a965, schematic). The worst adjacent trim
       step over the seeds is 4.24 / 4.01 / 4.35 % of the gain below it (same run, schematic, printed by bench blocks, no
       row).
   * - R10. The random-jitter budget was about 2x low: the starving path's current noise alone gives about
       1.75 ps.
     - serious
     - About 6 mW in the ring and starving path, multi-unit mirrors at low gm/I, bias gates RC-filtered.
     - Row ``random_jitter`` 2.20 / 2.34 / 2.14 ps, within the 3 ps stretch as well (CI 927a965, estimate). 2.14 to
       2.39 ps at the crossings (``make crossings``, 2026-12-24, estimate). Row ``power`` 5.95 mW at typ (CI
       927a965, schematic).
   * - S1. One preset signal cannot both hold the filter and release the counter: every count is zero, or the
       loop pulls fb to the reference.
     - high
     - The counter's hold is the top's own port ``hold``. ``pre`` drives only the PFD and the filter.
     - ``make band-count`` on the transistor top: a count of 7 at every corner, vctrl within 0.021 to 0.022 mV of
       vpre (commit 355f3f1, 2026-12-21, schematic, outside CI). That run was on the first ring. It has not been
       run on the current cells.
   * - S2. Band and trim chosen at start-up do not hold as the tile warms: one constant-gm current feeds the V2I
       and the DAC.
     - high
     - ib flat over temperature (L8), the DAC's reference the ring's own current (L11), background trim (R7).
     - Rows ``warm_vctrl`` 63.6 / 66.8 / 76.2 mV and ``warm_gain`` 0.817 / 1.98 / 2.28 % (CI 927a965,
       schematic). Logic cases ``warm_tile_holds`` and ``cool_tile_holds`` pass (CI 927a965, model).
   * - S3. Calibration reads the ring's lag as gain error: a filtered gate between the DAC and the starvers delays
       the step by about 1 ns and biases calibration by several percent.
     - high
     - No RC filter between the summing node and the starvers. The model carries the measured delay from ld to
       the frequency step.
     - Delay from ld to the ring's frequency step 215 / 260 / 190 ps (CI 927a965, schematic, deck ``ld_freq``, no
       row). Rows ``gain_error`` and ``hop_settle_all`` are taken at the trim that calibration reaches (L13, L15).
   * - S4. ``locked`` rises before calibration hops the output above the requested frequency.
     - high
     - The raw lock flag stays inside the logic. ``locked`` rises only in READY, after calibration.
     - The cold-start check (a calibration hop before ``locked`` rose, none while it is high) in logic cases
       ``cold_start_typ``, ``_slow`` and ``_fast``, which pass (CI 927a965, model).
   * - S5. Background trim hunts past the gain limit and steps the running clock.
     - high
     - Trim moves only on up and down hops made at the same trim, holds on balanced evidence and changes only at
       DAC code 0.
     - Logic case ``drift_long_hops`` (60 hops while the DAC's gain drifts 6 %, gain error within 3 % at every
       hop) passes (CI 927a965, model).
   * - L1. DAC mismatch: weights and diodes are single devices in weak inversion, so the code-2 step spreads by
       27 % (sigma).
     - high
     - The DAC built from unit instances, each over its own source resistor. Later the multiplying DAC (L11) on
       the bias cell of units (L8).
     - Row ``gain_error`` 0.744 / 0.686 / 0.660 % (CI 927a965, schematic). The first rebuilt DAC's code-2 step
       sigma was 8.3 % at typ and 5.1 % at slow (8 seeds, by hand, 2026-12-20, schematic).
   * - L2. The DAC's gain cannot be trimmed at slow: -35 % untrimmed at mid trim, because the ring's Hz per ampere
       follows the devices' drive and the DAC only the bias.
     - high
     - Answered at the cause by the multiplying DAC (L11), whose step is a fraction of the ring's own current.
     - Row ``two_point_nominal`` 0.028 / 0.366 / 0.292 % (CI 927a965, schematic). The trim reaches 0.53 / 0.52 /
       0.54 of mid at trim 0 and 1.44 / 1.43 / 1.44 at trim 63 (same run, schematic, no row).
   * - L3. Supply ripple enters through the V2I's vdd/2 reference: about 14 ps at typ and 20 ps at fast.
     - high
     - The split by path showed paths whose sign changes with the corner. Decoupling the reference lagged the
       two-point step to about 2 ns (S3) and was withdrawn. Answered by the current-fed ring (L10).
     - Row ``supply_jitter`` 4.89 / 5.89 / 5.07 ps (CI 927a965, schematic).
   * - L4. Summing-path noise: the DAC passes the bias core's current noise unfiltered into the summing node.
     - medium
     - The DAC's static bias line filtered (100 kohm, 2 pF). The band, trim and code switches sit after it, so the
       ld step is unchanged.
     - Row ``random_jitter`` 2.20 / 2.34 / 2.14 ps with its sources by share (CI 927a965, estimate).
   * - L5. The transistor run is out of lock at slow (count error 3) and does not start at fast.
     - high
     - ``.ic`` on every counter flip-flop and the start voltage solved on the transistor top. Count, correction,
       spur and power are refused unless the open-loop stretch lies within 50 ppm. Later the top starts from a
       ring run's state (L23).
     - Rows ``transistor_count`` 0 / 0 / 0 cycles, ``transistor_correction`` 112.9 / 113.4 / 113.7 % and
       ``reference_spur`` -52.4 dBc at slow (CI 927a965, schematic).
   * - L6. Lock at slow: a 140 ppm tail 320 ns after the start, and a crossover that moves 2.3 times over the
       corners.
     - high
     - The tail was the loop's own ringing at slow. The settling run is 480 ns, and the model prints fc and phase
       margin at every corner.
     - Row ``lock`` 0.018 / 1.05 / 0.031 ppm (CI 927a965, settling form). The crossover is 11.1 / 10.1 / 11.4 MHz
       and the phase margin 61.9 / 61.6 / 60.8 degrees at 4.5 GHz (same run, model, no row).
   * - L7. Sign-off time: 32 to 55 minutes of CI with half the specification built.
     - medium
     - Ring decks at 50 steps a cycle, short benches for the faults' rows, chgtol kept at 1e-18 after measuring
       it (the latch decks stall with larger values). Later the fold of identical units and bench model.
     - CI 927a965 took 50 min 6 s on 8 cores (under the review's 75 minutes) and 336.4 CPU-minutes against a bar
       of 245 and an aim of 30 minutes: pending ``sign-off-time``.
   * - L8. The bias cell's mismatch: the constant-gm core spreads about 41 % (sigma), and about every second die
       of 100 tiles has a bias cell with no operating point.
     - high
     - A bias cell of two cores of unit devices (Vgs over R on 32 rvt units, constant-gm on 32 + 32), every output
       a sum of degenerated units.
     - Rows ``bias_spread`` 2.98 / 2.74 / 3.09 %, ``bias_worst`` 4.92 / 4.64 / 5.09 % and ``bias_temp`` 0.76 /
       1.00 / 0.69 % (CI 927a965, schematic), no seed without an operating point. At the worst seed's Icp, fc is
       10.2 to 11.6 MHz and the phase margin 60.4 to 61.9 degrees (model, by hand, 2026-12-22).
   * - L9. The ring's summing and starving mirrors are single devices: the gain per ampere spreads about 14 %
       (sigma), and one slow seed stays at -42 % after trim.
     - high
     - The mirrors made of separate degenerated units. The multiplying DAC takes the vbp diode and the rail
       source out of the hop's gain.
     - Row ``gain_error`` 0.744 / 0.686 / 0.660 % after trim, 34.1 / 17.9 / 49.8 % worst before it (CI 927a965,
       schematic).
   * - L10. The ring follows vdd through paths whose sign changes with the corner: +1.35 / +8.35 / -5.22 GHz/V at
       100 MHz.
     - high
     - The current-fed ring: stages between vss and a virtual rail fed by a self-cascoded copy of vbp, the V2I a
       degenerated NMOS referred to vss.
     - Rows ``supply_jitter`` 4.89 / 5.89 / 5.07 ps and ``supply_jitter_wire2`` 4.90 / 5.92 / 5.09 ps (CI 927a965,
       schematic). Supply gain at 100 MHz +0.76 / +0.68 / +1.04 GHz/V in phase and -1.40 / -1.40 / -1.45 in
       quadrature (same run, no row). The 10 MHz line is 30.4 ps at typ and 33.3 ps at slow, and the fast run found no
       operating point (``make supply-budget``, commit 760c316, 2026-12-22, schematic with the model's loop): pending
       ``supply-budget-10mhz``.
   * - L11. The DAC's and the V2I's temperature slopes do not match the ring: ``warm_gain`` 117 to 133 %, and the
       range lost at the crossings.
     - high
     - ib flat over temperature (L8). The DAC multiplies the ring's own current (ir = I_r / 12), its ratio sized on
       the measured beta.
     - Rows ``warm_vctrl`` 63.6 / 66.8 / 76.2 mV and ``warm_gain`` 0.817 / 1.98 / 2.28 % (CI 927a965, schematic).
       The review's target of 2 % for the held gain's drift is not met at fast (2.28 %). The row's 3 % is met, and
       no pending entry holds the difference.
   * - L12. Too little headroom at the summing node at 0.665 V: the upward trim stops at 1.28 of mid at slow.
     - medium
     - The DAC sources into a diode of its own (96 fins lvt under 384 fins slvt), half of it copied into vbp.
       Later degenerated (L15).
     - The trim reaches 1.44 / 1.43 / 1.44 of mid at trim 63 (CI 927a965, schematic, no row), short of the
       review's 1.45 at slow. At slow, -40 C, code 3 and trim 63, vdd - v(idac) is 0.294 V against 0.30 V
       (reach-F3, by hand, schematic): pending ``low-band-trim``.
   * - L13. Hops are judged on one channel pair, and the 3.0/3.5 GHz pair lies outside one trim range at slow.
     - high
     - The model carries every band's ring and runs band search and calibration for each pair as the logic does.
       The upper channel's code goes as 1 / P (3 for the pairs from 3.0 and 3.5 GHz, 2 from 4.0 GHz).
     - Row ``hop_settle_all`` 97.2 / 92.7 / 83.3 ns (CI 927a965, model). Logic case
       ``every_channel_up_and_down`` passes (CI 927a965, model).
   * - L14. The DAC's current into the settling run's summing node alternates from point to point (48.1 and
       56.2 uA at fast) after the ld edge.
     - minor
     - The settling run's DAC sources into the ring's own diode. The ld-edge spike is physical: the register's
       clock and the switches' gates feed through into idac.
     - The alternation is 0.54 uA peak to peak on 61.6 uA and gone within 2.5 ns (settling run at typ, by hand,
       2026-12-21, schematic, on the first current-fed ring). Not rerun since.
   * - L15. The trim does not reach across the channel plan on a mismatched die: a +51 % die fails calibration at
       5.5/6.0 GHz.
     - high
     - Each seed's band chosen by the logic's rule. The DAC diode and its copy degenerated, the DAC's gain and
       trim stages self-cascodes. The upper code per pair is not built.
     - Row ``gain_error_pairs`` 1.20 / 1.15 / 1.11 %, composed from each seed's 4.5/5.0 GHz runs, codes to spare at
       the bottom 5 / 10 / 0, one cal_fail at fast (CI 927a965, schematic). Logic case
       ``seed_die_every_pair_fast`` passes (CI 927a965, model). The full form measured 16 of 24 pairs at fast,
       worst 1.31 % (``make gain-pairs``, commit 6258d04, 2026-12-24,
       schematic). Pending ``pair-trim-reach`` and
       ``gain-pairs-full``.
   * - L16. The relock path has no passing case (the two warm-tile relock cases expect a loss of lock that the
       multiplying DAC absorbs), and the logic fault has no live row.
     - medium
     - The two cases kept as listed misses. Two relock cases past the trim's reach. Row ``logic_unlisted`` with the fault
       ``locked_in_calibration`` aimed at it.
     - Logic cases ``trim_end_relock_up`` and ``trim_end_relock_down`` pass, row ``logic_unlisted`` 0, the fault
       caught (CI 927a965, model). The listed misses: pending ``tilehop:spec:logic_bench``.
   * - L17. Ten project rows were narrowed to typ.
     - medium
     - Every row back at every corner it had at commit 0c03ea4, paid for by bench model, the fold of units in runs
       without a draw and the transistor top's new start. The doubled-wire transistor run stays at typ.
     - All ten at three corners in CI 927a965 (spec 44 of 45 items), for example ``lock_wire2`` 0.132 / 3.72 /
       0.0011 ppm and ``hop_settle_wire2`` 73.3 / 88.0 / 75.3 ns (model). The doubled-wire transistor run at slow
       and fast was last made on commit 03068eb (``make wire2-transistor``, schematic), before the present cells.
   * - L18. No circuit fault moves a model row, and a fault's comment names the wrong row.
     - medium
     - Fault ``cp_diode_unit_six_wide`` (UP and DN 59.7 to 10.3 uA) aimed at ``hop_settle_wire2`` of bench model.
       The comment of ``dac_unit_on_wrong_bit`` names ``two_point_nominal``.
     - Caught at every corner in CI 927a965 (faults 6 of 6): ``hop_settle_wire2`` 677 / 827 / 248 ns under the
       fault against 73.3 / 88.0 / 75.3 ns (model).
   * - L19. The DAC keeps band search's last code through the close, so the first fb period comes 0.57 ns early at
       3.0 GHz.
     - minor
     - Band search ends on a lower-channel load (code 0, hold high for 4 cycles, then low for 8 with ``pre`` high).
     - Logic case ``dac_code_zero_at_close`` passes (CI 927a965, model). It fails on the logic before the change.
   * - L20. The lowest channels cannot be acquired on a fast, hot die: band 0 counts 78.7 at fast, and two pairs
       fail at fast process, 125 C and 0.665 V.
     - high
     - The band capacitor's unit 100 fF (85 fF before). Band search judges whether the window reaches the lower
       channel (reach-F1).
     - Row ``hop_settle_all`` 97.2 / 92.7 / 83.3 ns, no pair failed (CI 927a965, model). 63.5 to 99.0 ns at the
       crossings (``make crossings``, 2026-12-24, model). The top bands now step by up to 15.5 %, above the plan's
       12 %: pending ``band-step``.
   * - L21. The random-jitter estimate looks for crossings at vdd/2, which the stages never reach at fast process,
       125 C and 0.665 V.
     - medium
     - Each stage node read at the middle of its own swing.
     - ``test_rj`` (stages swinging 0 to 0.3 V with known kicks, garbled files must fail) passes in CI 927a965.
       ``random_jitter`` 2.39 ps at that crossing (``make crossings``, 2026-12-24, estimate).
   * - L22. Records: pending entries quoted figures by hand or from an earlier run, and the review rows said both
       warm-tile cases pass.
     - low
     - Each figure quoted from the run that made it.
     - No test. The pending list is read against the CI run's table.
   * - L23. The whole transistor loop cannot start at slow process, -40 C and 0.665 V: every kick fails.
     - medium
     - The top starts from a ring run's state (its node voltages as ``.ic``), with no kick and no retry.
     - Rows ``transistor_count`` 0 / 0 / 0 and ``transistor_correction`` 112.9 / 113.4 / 113.7 % (CI 927a965,
       schematic). At ss_cold count 0 and 111.5 %, at ff_hot_low count 0 and 120.7 % (bench loop by hand, commit
       1674bc8, 2026-12-23, schematic).
   * - ring-F1. 3.0 GHz out of reach at fast process, 125 C and 0.665 V: band 0 runs 3.661 GHz at the window's
       bottom on the bias cell's ib.
     - high
     - The review's own fix (lvt V2I, 110 fF unit) was not taken, since it moves Kvco, the band law and the DAC's
       gain at every corner. The cause went with the flat bias cell (L8) and the 100 fF unit (L20).
     - Band 0 reaches 2.83 GHz there on the bias cell's ib (``make crossings``, 2026-12-24, schematic). Closed.
   * - ring-F2. The DAC diode's headroom is short at code 4: vdd - v(idac) 0.292 V at slow, band 0, against 0.3 V.
     - medium
     - The DAC diode and its copy twice as wide (96 and 60 fins lvt under 384 and 240 fins slvt).
     - 0.332 V at slow, code 4, trim 63 (DAC bench with the ring's diode, by hand, 2026-12-21, schematic). With the
       diode degenerated (L15) it is 0.294 V at slow, -40 C, code 3, trim 63 (reach-F3): pending
       ``low-band-trim``.
   * - ring-F3. The rail source leaves saturation at band 0 with a large DAC current: 4.75 GHz/V at slow, code 4,
       trim 63, against the plan's 3 GHz/V.
     - medium
     - None: a rail source 1.5 times wider adds half again to vbp's capacitance and to the DAC's step delay, and
       the rows' 6 GHz point holds.
     - Ripple at 6 GHz gives 5.8 ps at slow (by hand, 2026-12-21, schematic). Row ``supply_jitter`` as in L10.
       Pending ``ring-rail-headroom``.
   * - reach-F1. The 3.0/3.5 GHz pair still fails band search on a fast, hot die: the 3.0 GHz channel counts 82.9
       to 89.7 against the first REACH_DOWN of 15.
     - high
     - REACH_DOWN binds only in band 0, where a refusal is the pair's failure, and its default is 28.
     - Logic case ``reach_low_pair_fast`` (band 0 at 3.89 GHz, count 83) passes (CI 927a965, model). Every pair
       passes at fast process, 125 C and 0.665 V, worst 99.0 ns (``make crossings``, 2026-12-24, model).
   * - reach-F2. The logic bench ran on model parameters from before the 100 fF unit and the new DAC, so
       ``reach_low_pair_fast`` failed its own precondition.
     - medium
     - The parameters regenerated on the changed cells (``make params``). The case's die states its ring's offset
       (x1.18).
     - Logic bench on those parameters: 21 of 23 cases pass, the two misses listed (CI 927a965, model).
   * - reach-F3. The trim's upward reach at slow is 1.435 of mid at code 2 and 1.364 at code 3, against 1.45. A die
       whose DAC step is 0.78 to 0.80 of nominal fails calibration at 4.0/4.5 GHz.
     - high
     - None yet: the upper code per pair, which would keep a nominal die's trim near mid, is not built.
     - Model at slow with the DAC's step scaled (by hand, 2026-12-24). The 400-seed estimate of the DAC diode's copy
       reaches 0.796 of nominal. Pending ``low-band-trim`` and ``pair-trim-reach``.
   * - L35. At fast process and 125 C the prescaler passes 3.0 GHz undivided: an off slvt clock pmos leaks a held
       node.
     - high
     - Nt2 and Nt4 on rvt.
     - Row ``divider_low_margin`` at every corner and at 125 C (schematic).
   * - L36. Ring-bench rows and the pump's parameters run on ideal bias currents; after-trim figures use a
       calibration stand-in.
     - low
     - The datasheet and model notes say so.
     - None: documents. Pending ``bias-fed-decks``.

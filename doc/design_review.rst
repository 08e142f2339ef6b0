Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone. Concrete cases were worked through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run), and only faults shown with a failing case were kept. The plan was fixed for each finding. A second reading of the plan and the specification, with nothing simulated, added the cases R2-1 to R2-3. The first transistor loop was then read as netlists and waveforms, with short reruns of its blocks, which added R3-1 to R3-12, and one more reading of the changed plan added R3-13 to R3-16. The landed logic, model and corner benches were then read and rerun on copies, one subject at a time, which added R4-1 to R4-16, and a reading of the changed detector budgets added R4-17 to R4-21. The redesigned detector's misses were traced to their causes on copies, which added R5-1 to R5-9, and a reading of the changed plan from the netlists and the kit's timing tables, with nothing simulated, added R5-10 to R5-14.

Each row names the test or run that covers it. "Open" means that run does not exist yet, and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - A 60 pF filter at 3.5 MHz crossover gives 6.4 to 6.6 MHz at ss even with a perfect trim, because R1 moves by 0.83 to 1.21 times and no trim input sees it. Peaking reaches 1.7 dB at ff.
     - serious
     - Pump gm set by a constant-gm reference of ``res_high_po`` matched to R1. Crossover 3.1 MHz with C1 120 pF and C2 2 pF. Trim residual held to 20%.
     - Model sweep ``dr1`` (trim window ends by res and cap corners at both temperature ends, varactor load counted), on the model bench runs of the redesigned detector: 3.42 to 5.33 MHz, at most 0.99 dB. Met. Rows ``bandwidth`` and ``peaking`` of the ``model`` bench at tt, ss and ff, which miss at ss (R4-8).
   * - DR2
     - One varactor bias spreads Kvco 1.8 to 2.6 times over the lock range, and with linear trim steps the gain product spreads about 47%, so bandwidth reaches 8 MHz.
     - serious
     - Staggered varactor groups, geometric 8% trim steps, and a trim code summed from swing, band and lock position terms.
     - Model sweep ``dr2`` over swing code, band and lock position at ss, tt and ff with the band choice off by one count, on the model bench runs of the redesigned detector: gain product 0.515 to 0.819 at ss, 0.939 to 1.291 at tt and 0.844 to 1.152 at ff, bandwidth 2.19 to 5.78 MHz. Missed at ss and tt (``model_dr2``).
   * - DR3
     - ``fired`` pulses every 8 ns while the helper slews, and sampled at 62.5 MHz it reads quiet after 256 ns with 30 MHz of error left.
     - serious
     - Sticky flags for ``fired`` and ``slip`` behind two-flop synchronisers, cleared once seen.
     - cocotb case ``dr3_fired_every_edge`` of the ``logic`` bench (``fired`` on every edge for 64 cycles, then every other edge: no helper lock; ``slip`` on every other edge in lock: lock dropped). Met.
   * - DR4
     - 16 quiet cycles bound the helper residual only to 9 to 19 MHz, which gives 9 to 148 cycle slips after handoff.
     - serious
     - 64 quiet cycles with the dead zone at 200 to 400 ps bound the residual to 3.1 MHz.
     - Rows ``helpcp_dead_zone_high`` and ``helpcp_dead_zone_low`` of the ``helpcp`` bench: 217.5 to 387.5 ps at tt, ss and ff, met. Model sweep ``dr4`` at ss: at most one slip, but settling after handoff takes 2.00 us against 1.3 us (listed as ``budget_handoff_settling``), lock from reset 7.85 us.
   * - DR5
     - The in-lock watch used the dead zone, and the helper parks at the zone's edge, so the sub-sampling loop's further settling starts a relock that returns to the same point.
     - serious
     - A separate flag ``slip`` beyond 1.0 to 1.7 ns alone watches lock.
     - Row ``helpcp_slip`` (1.0 to 1.7 ns): 1037.5 to 1522.5 ps at tt, ss and ff, met, but 1717.5 ps at ss and -40 C (listed as ``budget_helpcp_crossing``). cocotb cases ``dr5_divider_delay`` and ``dr5_temperature_ramp`` and the model sweeps ``dr5`` and ``ramp``: no relock, met.
   * - DR6
     - An 80 mV offset on a single-ended 0.30 V swing is 10.6 ps before the pump's net charge is added, against 10 ps with no trim.
     - serious
     - Differential sampler (16 mV/ps at 0.32 V), offset at most 35 mV at 3 sigma, net charge at most 1 fC a cycle.
     - ``offset`` bench, 20 samples at the lowest swing and trim code 7, at the corner's temperature and 125 C in both divider states, with the helper pump off (its leakage counts). Missed on the schematic of the redesigned detector (mean plus 3 sigma +19.3 ps at tt, +22.1 ps at ss, +22.3 ps at ff, R4-4). Open for the extracted detector.
   * - DR7
     - A 2% band step with one count of error at each bracket keeps a band 1.78% off target, where a 4.6% band has too little headroom at ss and ff.
     - serious
     - Bands span at least 6% at a 2% step. The counter counts both edges of fdiv.
     - ``vco`` bench prints band ends and the least overlap at every corner. cocotb case ``dr7_count_error_at_bracket`` (one count either way, lock in both): met. Model sweep ``dr7``: the kept band locks at vtune up to 1.40 V at ss and 1.32 V at ff against 1.3 V, missed (``budget_band_headroom``).
   * - DR8
     - A relock timeout went back to the band search with vtune at a rail, and an upper-mode start was never left.
     - serious
     - Timeout and ``cal_fail`` retry return to the start, which pulses ``en`` low and presets vtune. A count outside the band union also returns there.
     - cocotb cases ``dr8_rail_and_timeout`` and ``dr8_upper_mode`` of the ``logic`` bench, both end in lock. Met.
   * - DR9
     - With fixed bias the swing runs 0.27 to 0.49 V, and at 1.89 V the drain peak puts 2.04 V across the pair.
     - moderate
     - 3-bit tail trim set from the swing comparator holds the swing at 0.32 to 0.40 V. Row ``device_stress``.
     - ``vco`` bench prints the largest terminal voltage of every oscillator device and the swing at both temperature ends of every corner.
   * - DR10
     - The swing was read before the band search, so a first lock and a relock read codes up to two steps apart.
     - moderate
     - The swing is read after the band search, in the final band.
     - cocotb case ``dr10_relock_trim`` (same band and trim after a relock). Met, though at the typical point both trims are 8, so the case cannot show a difference there.
   * - DR11
     - A spur bench with a behavioural oscillator absorbs the sampler's tank kick, so the spur budget would go unmeasured.
     - moderate
     - The ``spur`` bench runs the transistor tank and reference buffer with the detector, pump and filter closed.
     - ``spur`` bench with the transistor tank, preset and lock phase read from a held-pump run, then one closed run at refclk duty 45% then 55%, each window 3 and 4 cycles after its start, with the drift across it printed. On the schematic (CI run) -42.3 dBc at tt, -49.9 dBc at ss and -41.0 dBc at ff, worst at 45%, with the loop still moving 6.4 ps across the window at ss; -47.1 dBc at tt with the pump off against the -60 dBc budget (``budget_spur``). Open for the extracted detector (``ref_spur_extracted``).
   * - DR12
     - The CI budget left out fault reruns and the drawn block, and the transistor loop settles in about 1.3 us, over 30 minutes a corner.
     - moderate
     - Lock at every corner rests on the ``compare`` settling run and ``ten_cycles``. The full loop runs at tt in CI and at every corner as a make target.
     - ``compare`` settling run (row ``lock_corners``, met at tt, ss and ff) and ``ten_cycles`` (rows ``correction_count`` and ``correction_sign``, met at tt, ss and ff in the CI run). CI log with the time of each bench and corner: 26.4 minutes on 8 cores in all, fault reruns 5.3 minutes, against 35 (31.6 and 6.2 in an earlier CI run of the same circuits). Met.
   * - R2-1
     - The trim is set once at handoff. Warming from -40 to 125 C in lock drops the swing from 0.38 to 0.33 V and the gain by 13%, so a loop calibrated at the low end of the residual falls to about 2.9 MHz.
     - serious
     - In lock the logic rereads the swing at each 1024-cycle check and moves the trim one step at a time towards the new code.
     - cocotb case ``dr5_temperature_ramp`` (trim 8 to 11, one code a check, no relock) and model sweep ``ramp`` (trim follows 8 to 11 and 8 to 7, no relock). Met.
   * - R2-2
     - A pump pulse timed by delay cells from the reference phases varies by 20% over corners, and the reference duty moves a half period by 10%, against 2% in the trim budget.
     - serious
     - ``sspd`` takes the 2 GHz output of the first divider and makes the pulse exactly two of its periods, 1 ns in lock at every corner.
     - Row ``sspd_pulse_width`` (980 to 1020 ps) of the project's configuration, from the ``sspd`` bench at tt, ss and ff.
   * - R2-3
     - The overdamped helper settles onto the edge of its dead zone from outside, where ``fired`` (same threshold as the pump) does not go quiet, and the 4 us timeout restarts calibration with the frequency already right.
     - serious
     - ``fired`` trips at least 100 ps beyond the pump's dead zone, both taken from one delay line so they track.
     - Row ``helpcp_fired_margin`` (at least 100 ps): 150, 175 and 135 ps at tt, ss and ff. Model sweep ``helper`` of start phase and frequency: lock in 7.50 to 9.76 us, no relock. Met.
   * - R3-1
     - With ``help_en`` and ``preset`` low the helper pump leaks 0.84 to 1.60 nA into vtune at 125 C, which is 24 ps of static phase error at tt and 35 ps at ss.
     - serious
     - Off-state leakage into vtune at most 50 pA at 125 C for ``sspd`` and ``helpcp`` each, over vtune 0.5 to 1.3 V.
     - Rows ``sspd_leakage`` (``sspd_leak`` bench) and ``helpcp_leakage`` (``helpcp_leak`` bench), at most 50 pA at 125 C: 6.48 / 6.38 / 6.60 pA and 7.6 / 6.8 / 17.0 pA at tt / ss / ff (schematic). Met.
   * - R3-2
     - The detector's net charge moves from +1.43 fC at vtune 0.5 V to -3.10 fC at 1.3 V, against 1 fC.
     - serious
     - Net charge at most 1 fC a cycle at every vtune of the lock range. Cascoded output mirrors and a two-stage dump follower.
     - Row ``sspd_net_charge`` of the ``sspd`` bench over vtune 0.5 to 1.3 V, tank at rest: 0.522 / 0.587 / 0.571 fC at tt / ss / ff (schematic). Met.
   * - R3-3
     - The varactor load on vtune (about 2.4 pF through the coupling caps) adds to C2, so the filter's high pole falls from 20 to about 9 MHz.
     - serious
     - C2 counts the varactor load. R1 1775 Ohm, C1 269.7 pF and C2 0.406 pF at tt, pump gain raised 2.25 times with a bias resistor of R1's own geometry.
     - High pole 25.9 / 25.1 / 28.2 MHz at tt / ss / ff, worked from measured R1, C1, C2 and the varactor load (19.1 MHz at the worst mix of corners, against 18.6 MHz). The ``model`` bench fits C2 with the varactor load at each corner, and model sweep ``dr1`` gives 3.77 to 5.93 MHz and at most 0.92 dB. The ``vco`` bench drives vtune through ``lpf``.
   * - R3-4
     - The loop bench kicked the tank with 50 mV, about 75 mA in the coil, and the varactor bias recovered through 49 kOhm with no capacitor, so the frequency drifted by -1.6 MHz over 600 ns while the preset was read at 16 to 26 ns.
     - serious
     - Smallest kick that starts the tank, bias taps decoupled, preset read after the bias has settled and at the loop's time step.
     - ``loop`` bench: 1 mV kick, preset read 135.5 to 195.5 ns after start with ``ss_en`` high and the pump output held (the oscillator is within 0.1 MHz of its final frequency from about 62 ns), the same 5 ps step as the loop. ``vco`` bench: 10 fC kick from the operating point and row ``vco_settling`` (at most 0.1 MHz from 50 to 200 ns). Open: 0.02 to 0.21 MHz in the CI run after the ladder was lowered fourfold, listed with three attempts.
   * - R3-5
     - The loop spent 20.6 ms a step, 62 minutes for 0.85 us, and CI took 69 minutes.
     - serious
     - The closed run lasts at most 0.35 us from about 10 ps off lock. The oscillator bench runs each temperature in one ngspice run.
     - CI log with the time of each bench and corner (``tools/bench_times.py``). The oscillator bench takes 2.3 to 2.9 CPU minutes a corner and temperature in CI. The closed loop run is 0.35 us from 7.76 ps off its final phase and locks, and the whole CI run took 26.4 minutes. Met.
   * - R3-6
     - At 5 ps the trapezoidal rule leaves about 5 MHz of frequency error, and halving the step moves it by 3.85 MHz.
     - moderate
     - Preset and loop run at the same step, and each free-running figure states its step.
     - ``vco`` bench prints band 3 at 5 and 2.5 ps (-3.9 to -4.1 MHz apart) and the step of every figure. ``loop`` bench runs everything at 5 ps.
   * - R3-7
     - The varactor taps and swing thresholds are fractions of vdd, about 200 MHz/V of pushing.
     - moderate
     - Swing thresholds referred to the Vgs of a diode inside the detector, with supply compensation from the follower sink resistor (no current is taken from the bias block, which holds only 20%). Varactor taps still a fraction of vdd.
     - ``ampdet`` bench at 1.71, 1.8 and 1.89 V, rows ``ampdet_supply`` and ``ampdet_threshold_error``: met at tt, ss and ff (1.58 / 1.87 / 1.58% and 1.17 / 1.64 / 3.05%, CI run, schematic) once the comparator drives its output latch through inverters. The temperature ends miss the threshold error (``ampdet_temperature``). ``vco`` bench prints ``pushing_mhz_per_v`` (-235 to -264 MHz/V in the CI run, ss at -40 C aside, where the bench starts from a false operating point); the taps are open (``vco_pushing``).
   * - R3-8
     - The old lock rule called a free-running tank with a fixed offset, or one 16 kHz off, locked.
     - serious
     - Lock needs the start corrected by half, the last 25 cycles within 2 ps of their mean, and less than 1 ps of drift across them.
     - Unit tests of ``lock_state`` in ``tests/test_measure.py`` (free-running, drifting and settled cases).
   * - R3-9
     - The code behind the gated figures had no tests, so a doubled swing, falling edges and a ratio of 16 planted together still passed.
     - serious
     - Each reduction that makes a gated figure gets a test with a known answer.
     - Lock state and cycle counts in ``tests/test_measure.py``, the oscillator bench's reductions in ``tests/test_vco_bench.py``, and each new reduction in its own test file.
   * - R3-10
     - The oscillator bench dropped the stress of its eight tail-code runs, which include the largest swing.
     - moderate
     - Stress is the largest over every run.
     - ``vco`` bench takes stress over the whole of every run, band switches and tail code 7 included. A band switch at ff and -40 C put 1.993 V across a bank capacitor; with the bank drains at tap4h the worst is 1.932 V (CI run, schematic). Met.
   * - R3-11
     - Documents quoted a period-averaged vtune and a ripple that no committed code printed.
     - moderate
     - Every quoted figure is printed by the bench that the document names.
     - ``loop`` bench prints ``vtune_start_v``, ``vtune_lock_v`` (time-weighted) and ``vtune_ripple_mv``.
   * - R3-12
     - ``loop.power_mw`` was judged in a run that the bench called unlocked.
     - moderate
     - Power is read in the lock window only.
     - ``loop`` bench prints ``power_mw`` over the hold window, and only when locked.
   * - R3-13
     - A first fix for R3-3 put the varactor wells behind 1 kOhm and 5 pF, which lowers the pole to about 7 MHz and peaks 2.28 dB.
     - serious
     - No node behind vtune. The varactor load counts in C2.
     - Model sweep ``dr1`` with the varactor load over the trim window, res and cap corners and both temperature ends: 3.77 to 5.93 MHz, at most 0.92 dB. The helper loop with the rescaled filter and a 1 mA pump gives 3.18 MHz and 77 degrees (linear calculation).
   * - R3-14
     - A window of 2 ps about zero fails loops that meet every budget (1 fC of net charge leaves 1.85 ps).
     - serious
     - The window is taken about the run's own final mean.
     - Unit tests of ``lock_state``, ``loop`` bench. The loop's slow tail came from a 0.3 MHz step of the detector's tail at the close, which the pump-off preset missed. With the preset read with the tail running, the loop locks in 0.35 us (CI run: spread 0.75 ps, drift 0.28 ps).
   * - R3-15
     - 0.35 us at 20.6 ms a step did not fit 25 minutes with the preset run.
     - moderate
     - The ``loop`` bench is budgeted at 30 minutes with its preset runs.
     - CI log with bench times: the ``loop`` bench took 13.8 CPU minutes with its preset runs in the CI run (17.3 in an earlier one), inside 30. Met.
   * - R3-16
     - With ``fired`` 100 to 200 ps beyond a 400 ps zone, 64 quiet cycles bound the helper residual only to 3.9 to 4.7 MHz.
     - moderate
     - 96 quiet cycles.
     - cocotb case ``r3_16_quiet_count`` (handoff 102 cycles after the last pulse, none after an 80-cycle gap) and model sweeps ``dr4`` and ``helper`` (lock from reset 7.50 to 9.76 us). Met.
   * - R4-1
     - The offset budget was referred to the tank's 16 mV/ps, while the hold nodes see 2.5 to 3.4 mV/ps (63 fF into 105 fF of hold cap through a switch with 0.85 V of drive), so 36.7 mV of offset at 3 sigma is 10.8 to 14.7 ps.
     - serious
     - The budget is referred to the hold-node slope, at least 5 mV/ps. The redesigned sampler couples 200 fF onto the pair's gate alone through a 24/0.15 low-Vt switch at a 0.4 V common mode.
     - Row ``sspd_hold_slope`` of the ``sspd_hold`` bench at -40 and 125 C: 7.46 to 8.90 mV/ps at tt, ss and ff (signoff sim, schematic). Met.
   * - R4-2
     - The pump mirrors at l = 0.25 set 89% of the offset variance, the 20 fixed seeds are a low draw, and the pump settles to 74% within the pulse at ss.
     - serious
     - One mirror stage fewer a side, 24 uA a branch, and a per-device mismatch table from a DC sensitivity run.
     - ``sspd_mismatch`` bench (row ``sspd_offset``): 38.3 / 41.4 / 38.1 mV at 3 sigma at tt / ss / ff against 15 mV, with the mirrors still 93% of the variance. Missed. Two more sizings on a copy (longer mirrors, a wider pair) are recorded in the design failures and were not adopted. ``make offset-population`` is written and not run yet.
   * - R4-3
     - The mean static error is the gap between the hold nodes' track lag and the track inverter's delay, -6.2 to +0.5 ps over corners.
     - serious
     - The track inverter is gone and the switches are driven from refclkb through a small resistor, so the switch delay and the lag are both a few ps.
     - Row ``sspd_nominal_zero`` of the ``sspd_hold`` bench: +0.54 ps at tt and 27 C, but -3.40 to +2.81 ps at the temperature ends (signoff sim, schematic). Missed, because the turn-off point moves about 5.5 ps from -40 to 125 C.
   * - R4-4
     - The ``offset`` bench ran every corner at 125 C with ``clk2g`` 250 ps after ``refclk``.
     - serious
     - Each sample runs at the corner's temperature and at 125 C, in both divider start states, and the worst is printed.
     - ``offset`` bench prints the four cases and their worst. On the redesigned detector the mean is +13.6 / +15.3 / +16.6 ps at tt / ss / ff and mean plus 3 sigma +19.3 / +22.1 / +22.3 ps (signoff sim, schematic), with 125 C the worst case in every sample. Missed, and judged on the extracted block once drawn.
   * - R4-5
     - The dummy sampler's hold nodes carry no input pair, so the tank runs 0.3 to 2.4 MHz slower while the main sampler tracks, which is the spur (-41.0 dBc at ff).
     - serious
     - The dummy sampler carries a copy of the pair, its tail and its enable switch.
     - ``spur`` bench on the redesigned detector: -54.2 / -52.0 / -53.3 dBc at tt / ss / ff, worst line at 250 MHz (signoff sim, schematic). Met, stretch met.
   * - R4-6
     - The full transistor loop locks at ss and ff in about 15 CPU-minutes a corner, yet lock at every corner rested on the two-run stand-in.
     - serious
     - The ``loop`` bench runs at tt, ss and ff in CI, judged by ``lock_transistor_corners``.
     - ``loop`` bench on the redesigned detector: locked at tt, ss and ff with 33, 32 and 31 held cycles in 0.32 / 0.32 / 0.30 us closed runs on KLU from the per-corner start tables (CI run of 0d834e8, schematic). Met.
   * - R4-7
     - ``correction_sign`` compared only the two runs' moves, so a common drift read as a right correction.
     - serious
     - Starts about the balance point, opposite moves towards it with a move share of at least 0.3, and a held preset that slid more than 5 ps is aimed again.
     - ``ten_cycles`` bench and its tests (a common drift reads 0). On the redesigned detector sign_ok is 1 at tt, ss and ff with move shares of 0.94 / 0.71 / 1.01, the preset placed from per-corner tables (CI run of 0d834e8, schematic). Met.
   * - R4-8
     - Bandwidth was printed at one rounded lock point, while other acquisitions and a temperature ramp in lock reach 6.3 to 6.65 MHz at ff.
     - serious
     - ``bandwidth`` and ``peaking`` are the worst over every acquisition's final trim and a -40 to 125 C ramp. The trim's position term is reset to 0, so window phase cannot flip it.
     - ``model`` bench on the redesigned detector: worst bandwidth 4.12 / 2.77 / 5.49 MHz at tt / ss / ff, peaking at most 0.80 dB (signoff sim, model). Missed at ss, where the trim steps down to code 5 when cold and the pump gives 0.74 of code 8 there.
   * - R4-9
     - The sweeps DR1 and DR2 ran on hand-copied corner figures.
     - serious
     - The sweeps read the model bench's parameter file of the same run.
     - ``make model-sweeps MODEL_RUN=...`` on the model bench runs of the redesigned detector: DR1 3.42 to 5.33 MHz, met; DR2 gain product 0.515 to 0.819 at ss and up to 1.291 at tt, bandwidth down to 2.19 MHz at ss, missed.
   * - R4-10
     - The logic bench takes its expected trim from the RTL itself, so a flipped position sign or a skipped trim law passes.
     - serious
     - Expected trim from the plant, and a case with band 3 one count below the target.
     - Open, control logic through the flow. The model's sequencer now breaks a band tie as the RTL does.
   * - R4-11
     - With only ``clk`` defined, the counter and sticky flops are unclocked in timing.
     - serious
     - ``fdiv``, ``fired`` and ``slip`` as clocks in asynchronous groups, ``trim_target`` registered.
     - Open, control logic through the flow.
   * - R4-12
     - ``helpcp_slip`` and ``ampdet_threshold_error`` are not run at the temperature ends, where they miss.
     - serious
     - Both rows at -40 and 125 C, and a temperature term for the swing thresholds.
     - Open, crossings.
   * - R4-13
     - The logic clock's TSPC loads ``refclk`` differently in its two states (+-0.53 ps), and the 250 MHz line is not read.
     - moderate
     - ``clkbuf`` buffers ``refclk`` into the logic divider. The spur row is the worst line at 62.5 MHz times 1 to 4.
     - Buffer run at tt: +-0.51 ps without the buffer, +-0.0014 ps with it. ``spur`` bench prints each line. Met.
   * - R4-14
     - ``sspd`` had no estimated wire loads, and a KLU abort failed the spur bench.
     - moderate
     - Estimated wire loads of 5 to 6 fF on the clock, track and hold nodes, and a run that KLU aborts is repeated without it.
     - ``sspd`` schematic and ``spur`` bench. Met.
   * - R4-15
     - Stale pending reasons and two noise sources missing from the jitter estimate.
     - minor
     - Reasons follow their runs, and the sources get their rows.
     - Open, crossings.
   * - R4-16
     - ``model/blocks.py`` runs ngspice from the model folder in an import circle with ``model/params.py``.
     - minor
     - Block measurements move to the benches.
     - Open, crossings.
   * - R4-17
     - 5 mV/ps at ss needs a tracking pole near 4 GHz, which moves the transfer -20 to -25% at ss, a gain term no trim sees.
     - serious
     - Transfer within +-3% of tt over corners and temperature.
     - Row ``sspd_transfer``: 0.918 to 1.095 of the typical value (signoff sim, schematic). Missed, because the MIM coupling cap moves with the cap corner while the hold capacitance is gate oxide. A gate-oxide coupling cap on a copy gave 0.929 to 1.021 and was not adopted (design failures).
   * - R4-18
     - Matched mirrors at 14.7 uA through three stages settle too slowly at ss.
     - serious
     - About twice the branch current, fewer stages, and a settling row.
     - Row ``sspd_settling``: 100.4 / 98.5 / 100.5% at tt / ss / ff (signoff sim, schematic). Met.
   * - R4-19
     - Re-centring the gain 12% lower leaves ff above 5.7 MHz over the ramp.
     - moderate
     - About 17 to 20% lower gain.
     - Detector gain at code 8 is 0.82 of the first cut at tt (1.082 fC/ps). The worst bandwidth is now inside the row at tt and ff but misses at ss (R4-8), and the gain sweep finds no scale inside 3.3 to 5.7 MHz at every corner.
   * - R4-20
     - With the gain re-centred the ss loop holds about 25 cycles, the bare number that lock needs.
     - serious
     - A closed run of 0.40 us, holding at least 30 cycles at every corner.
     - ``loop`` bench prints ``held_cycles``: 33 / 32 / 31 at tt / ss / ff in 0.32 / 0.32 / 0.30 us (CI run of 0d834e8). Met.
   * - R4-21
     - ``signoff`` orders benches by the first row that names each, so the loop runs cannot be moved to the front.
     - moderate
     - Both configurations budgeted together at 35 minutes, the loop's preset runs cut first.
     - The loop's preset runs are gone at tt, ss and ff, which start from tables, its closed runs are 0.30 to 0.32 us, and ff runs on KLU from a start whose operating point converges. The CI run of 0d834e8 took 34.4 minutes (spec rows 29.5, faults 4.6). Met, with no margin for this machine's speed: the run before it, of 39d56a4 with the same benches but the model's filter and helper runs after the detector's, took 39.7 minutes.
   * - R5-1
     - The static phase error's mean (+13.7 / +15.3 / +16.6 ps) follows the reference buffer's 65 to 80 ps edges at the switch gates, because the switches stop tracking about 0.2 V above mid-supply. At tt with nominal devices the zero reads +7.5 / +14.1 ps at 27 / 125 C, against +1.2 / +4.5 ps with ideal 40 ps edges.
     - serious
     - Switch gates driven with falls of at most 30 ps at every corner and temperature end, the constant remainder centred with the gate delay, and the nominal zero read at the ``refclk`` pin with the buffer's own edges.
     - Row ``refbuf_gate_fall``: 16.5 to 26.6 ps at every corner and temperature end, met. Row ``offset_nominal_zero``: -0.79 / +0.94 ps at tt, -3.14 / +2.30 ps at ss and +0.74 / -0.54 ps at ff at -40 / 125 C, missed at ss (signoff sim, schematic). ``static_phase_error``: see the CI run in the datasheet. Open.
   * - R5-2
     - ``sspd_hold`` printed its zero as the tank crossing less the ``refclk`` edge at its ideal sources, the ``offset`` bench as the edge less the crossing, so -2.64 ps in one was +2.64 ps in the other.
     - moderate
     - One sign for every phase figure (the ``refclk`` 50% rise less the tank's falling crossing), read at the ``refclk`` pin.
     - ``sspd_hold`` reads its phases at the refclk pin in the ``offset`` bench's sign, and ``tests/test_phase_sign.py`` runs a case deck with known answers. Driven with the edges of an ``offset`` run at tt and 125 C, the hold-node zero read +14.56 ps against that run's own hold-node zero of +14.58 ps, and 0.54 ps from the bench's zero charge, which adds the pump's own offset. Met.
   * - R5-3
     - The model's temperature ramp held kd times R1 at the corner temperature's value, so the failing ss case at -20 C came from the 125 C pump.
     - serious
     - The model bench measures the detector's charge against phase at the trim codes it uses, and the swing detector's trips, at the temperature ends of each corner, and the ramp interpolates between them.
     - ``model`` bench: detector curves and R1 at -40, 27 and 125 C at every corner, interpolated along the ramp (``model/detector.py``). Row ``bandwidth``: see the CI run in the datasheet; it missed at ss (2.53 MHz at -40 C) in a run on the first pump of this work. Open.
   * - R5-4
     - The constant-gm bias raises the tail 1.57 times from -40 to 125 C at ss while the input pair has only 0.20 to 0.30 V across it, so the pair's gm times R1 falls to 0.80 of tt, and trim bit t2 takes 4 to 11% off codes 0 to 7.
     - serious
     - The pump's own charge per ps at code 8, per volt of hold-node swing, times R1 within +-3% of tt (R5-12), and the code ratios within +-3% of the geometric law.
     - Rows ``sspd_gain_r1`` and ``sspd_code_ratio`` at both temperature ends: the pump of equal units ratioed by count behind an input cascode holds gain times R1 within 0.966 to 1.031 and the code law within 2.7% but for code 15 at ss (-5.7% cold). Missed at ss and ff.
   * - R5-5
     - At ss, -40 C and 1.71 V the pump settles to 80.2% on the old figure, gives 0.594 fC/ps at code 8 (0.55 of tt) and only 1.13 times that at code 15. The settling row ran at the corner temperature only.
     - serious
     - The pump settles and trims at slow and cold, and the settling and gain figures run at both temperature ends in CI.
     - ``sspd`` bench at ss, -40 C and 1.71 V: 0.98 fC/ps at code 8 (0.94 of tt at 27 C), 101.9% of the static charge, code 15 at 1.616 times code 8. Settling and gain met there, the code law missed.
   * - R5-6
     - ``sspd_mismatch`` referred every device's offset at a fixed 0.42 V hold level, while the hold nodes run at 0.26 to 0.33 V at ss -40 C and 0.45 to 0.51 V at ff 125 C.
     - moderate
     - The per-device table is taken at the hold nodes' running level at each corner and temperature end.
     - ``sspd_mismatch`` reads the hold level from two reference cycles of the whole detector at each corner and temperature end (0.27 to 0.57 V). Row ``sspd_offset``: 46.5 to 58.7 mV against 15. Missed.
   * - R5-7
     - ``bench/refbuf_tb.sp`` carried ``.temp 27``, so its ss and ff figures were read at 27 C.
     - minor
     - The deck takes the corner's temperature.
     - ``refbuf`` bench in CI at each corner's temperature ends, loaded with the detector, the PFD and the logic clock buffer. Met.
   * - R5-8
     - CI took 29.8 to 39.7 minutes for the same benches, and the ``vco`` bench wrote about 490 MB of raw file a job.
     - moderate
     - Benches save only the vectors their figures read, and the drawn block's configuration replaces the schematic detector's runs instead of adding to them.
     - The ``vco`` bench's ``save`` line was cleared by its ``reset``. It now saves the tank outputs and reduces the stress in ngspice: 1.1 MB of raw file a job against 511 MB, the same figures. The ``sspd`` bench runs only its gain, code and settling transients at the temperature ends. CI time: see the closing figures in the README. Open for the drawn block.
   * - R5-9
     - The model took the detector as a line over +-10 ps, while the ss pump compresses a few tens of ps from its zero, so the phase-step overshoot at ss differed by 27.4%.
     - moderate
     - The model's detector follows the charge-against-phase curve its own detector runs measure over +-40 ps at the trim code in use.
     - ``compare`` bench after the tables of this work: phase overshoot agreement 8.7 / 7.6 / 16.9% at tt / ss / ff (signoff sim, schematic; ff from a run on the previous table). Met.
   * - R5-10
     - A clock inverter inside the detector, between the ``refclk`` pin and the switch gates, delays 27.8 ps at ff -40 C 1.89 V and 61.9 ps at ss -40 C 1.71 V, a spread that centring cannot remove.
     - serious
     - The switch gates take a reference-buffer driver from the same internal node as ``refclkb``'s, with ``refclk``'s driver matched to it, so no stage sits between the pin and the gates. A project row prints the skew of ``refclk``'s 50% rise against the gates' 50% fall.
     - Row ``refbuf_gate_skew``: 4.29 to 11.17 ps against 7.44 +- 1 ps. Missed, because the skew follows the gate resistor's corner and the driver split that centres the zero.
   * - R5-11
     - With ideal edges the hold-node zero still moves 5.45 / 6.12 / 4.64 ps from -40 to 125 C at tt / ss / ff (about +-3.1 ps once centred), which leaves 1.2 ps of the static phase budget for the drawn block.
     - serious
     - The budget carries the measured line and moves the margin to the offset, whose target over the population is about 4.5 ps at 3 sigma. The +-1.5 ps row stays and is reported against its own limit.
     - Row ``sspd_nominal_zero`` kept at +-1.5 ps: +1.40 to +3.27 ps over corners and ends (signoff sim, schematic), a move of 1.0 to 1.7 ps over temperature against 5.5 ps before. Missed. Population run: see ``doc/notes/sspd.md``.
   * - R5-12
     - The first fix of R5-4 gave the pump +-5% while the trim table kept +-3%, which puts the low end of the bandwidth at 3.30 MHz before the acquisitions' and ramp's spread.
     - moderate
     - The pump's charge per ps times R1 held to +-3%.
     - As R5-4. Missed at ss 125 C (1.031) and ff -40 C (0.966).
   * - R5-13
     - ``sspd_settling`` compared a pulse with the same pulse 1 ns later, which reads high: against the static charge the slow and cold pump reaches 55 to 74%.
     - serious
     - Settling measured against the pump's static charge, with up to 3 mW for the pump and the PMOS source mirror's pole removed first.
     - Row ``sspd_settling`` against the static charge at both ends: 96.0% at ff -40 C, 98.5 to 105.6% elsewhere. Missed at ff -40 C.
   * - R5-14
     - Interpolating the pump between -40 and 125 C alone misses its curvature by 5.1% at 27 C, and one run per phase point and code at two more temperatures would add about 13 CPU-minutes a corner.
     - moderate
     - Three temperatures, only the trim codes that the ramp visits, and many phase points in each transient.
     - ``model`` bench: one transient for the lock code's curve over +-40 ps (each lag held two cycles, the second read) and one for the other codes a temperature, about 1.2 to 1.6 CPU minutes a temperature. Met.
   * - R6-1
     - At 1.71 V and -40 C the start-up kick tied ``vp`` to ``vn``, and the bias core stuck at 2 to 5 uA an output.
     - serious
     - The kick pulls ``vp`` towards vss.
     - Row ``bias_start`` at 1.71 V and -40 C. Met.
   * - R6-2
     - At 1.71 V or -40 C the CML buffers' cross-coupled pairs latched, stopping the ADC and divider clocks.
     - serious
     - A second CML pair, low-threshold first inverters, no pairs.
     - Four ``clock_toggle`` rows. Met.

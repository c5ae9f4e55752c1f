Design review of the plan
=========================

The plan was read against the specification by reviewers who had no part in it, with concrete
cases worked through it. Each finding below was shown with a failing case, and the plan carries
every fix. The last two columns name the test or run that covers the finding and whether that run
has been made.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 28 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - 1
     - serious
     - An offset at a stage output comes back every cycle, so it moves the conversion window by
       Vo/(G-1) and not Vo/G. At a gain of 1.85 with 10 mV allowed at the stage input the
       redundancy budget closed at -1.2 mV, and a comparator threshold of +28 mV cost 0.97 LSB.
     - Gain 1.80 (C_S 16 and C_F 20 units), reference 0.64 V differential, redundancy limit
       71 mV. Budget: comparator 25 mV, output offset 15 mV costing 19 mV, reference and gain
       3 mV, margin 24 mV.
     - conversion_typical on three mismatch samples (CI). The convert run at tt with both
       comparator thresholds moved by +47 mV and by -47 mV (``make threshold-shift``).
       State: see `Runs for these tables`_.
   * - 2
     - serious
     - The window was as wide as full scale, so any residue offset clipped one end. With 5 mV of
       offset the +0.6 V level was 5.5 LSB off, and even with none the top code rounded past 1023.
     - Window 0.64 V differential, 40 mV of over-range each side. DC levels and the linearity ramp
       stay within plus and minus 0.59 V.
     - conversion_typical and conversion_corners (CI).
   * - 3
     - serious
     - At ss, -40 C and 1.62 V a residue at 0.95 V left the long lvt NMOS at threshold, the short
       one 0.18 V below it and the PMOS off. The feedback gate is inside the amplify loop, and tens
       of kOhm there cost phase margin exactly at +FS.
     - vcm 0.60 V (swing 0.30 to 0.90 V). No two gates in series in a sampling path. Every signal
       gate sized at the top of the swing: sampling path 3 kOhm, feedback gate 9 kOhm.
     - The conductance sweep of each signal gate over 0.30 to 0.90 V at ss, -40 C, 1.62 V
       (bench gate_conductance). ota_loop and mdac_settle at a +FS residue at ss and -40 C.
       State: see `Runs for these tables`_.
   * - 4
     - serious
     - CI counted six transistor conversions where the rows make nine (three samples, three
       corners, three agreement runs), at an estimated 8 to 30 minutes each.
     - 4 calibration and 9 level conversions per run (26 us). ctrl hand-written with the fewest
       transistors. The first run's CPU time is recorded. Circuit faults aim at short benches.
     - CPU time of one convert run and the wall time of CI, in the README.
   * - 5
     - moderate
     - An amplify phase does not start from zero: the next stage still holds the input of two half
       periods earlier, so the output starts near two thirds of that residue, and a residue of the
       other sign makes a 1.0 V differential step.
     - Settling budgeted from a 1.0 V start.
     - mdac_settle, a full-scale residue after one of opposite sign (CI, ss at -40 and 125 C).
   * - 6
     - moderate
     - The SNDR budget closed at 58.07 dB with an OTA noise factor of 1.7, while a folded cascode
       has about 3.7, which gives 57.8 dB.
     - Thermal noise 200 uV, distortion 240 uV rms, 58.7 dB.
     - The sndr row on the error model, with kT/C and OTA noise from .noise and the noise factor
       printed (CI). State: see `Runs for these tables`_.
   * - 7
     - moderate
     - The power row named the whole converter, but the logic runs under d_cosim and draws no
       supply current in the convert run.
     - The row measures adc_core with its control gates in transistors. The logic's power comes
       from its flow's report and is added in the datasheet with its source.
     - The power row (CI). The logic's power from report_power in the logic_flow bench (CI),
       added in the datasheet with its source.
   * - 8
     - moderate
     - Controls that act in p1 pass a latch transparent in p2, so written at the p1 rising edge of
       k = 0 they act at k = 2. The first forced conversion then sampled vin and saturated.
     - The logic writes sel_in and zero_a for k = 0 at k = 14 of the frame before, and a reset
       leaves that state with a calibration next.
     - The convert bench calibrates with vin held at +0.45 V (CI). The cocotb bench checks that
       zero_a is on and sel_in off during k = 0 of every forced frame, the first after a request
       included (logic_sim, CI).
   * - 9
     - moderate
     - The code mapping put -FS on a rounding tie and gave code 0 no width, so round-half-even and
       add-half-and-truncate disagreed.
     - code = clip(floor(512 + 512 (0.64/0.6) D / sum(w)), 0, 1023), in the model and the RTL.
     - The measurement code's tests: an ideal ramp fills all 1024 codes with near-zero INL
       (pytest, CI).

The first converter and the plan's changes after it (offset removal, the stability bench, the
layout) were reviewed again in the same way. Each finding below was shown with a worked case or a
run.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 28 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - 10
     - serious
     - The converter's offset was +3.3, -8.7 and +8.2 LSB on the three tt mismatch samples, and
       sample 2 coded -0.59 V as 0 (value -0.04), so the bottom codes were lost at one sigma.
     - The two stage-A calibration frames convert a zero input, and their mean total D_0 is the
       offset. The product code subtracts it in quarter LSB, and the weight word grows to 44 bits.
     - offset_lsb and the codes of the end levels printed by every convert run (CI). Known-answer
       tests of the offset in both signs (pytest, CI). The cocotb bench checks the offset field of
       the measured word against the product code with offsets of 15 mV in both signs (CI).
   * - 11
     - serious
     - A convert run took 14 to 17 CPU minutes where 8 were planned, and a fresh clone's CI took
       1,479 s on 8 cores, about 79 of the 120 minutes on a 2-core machine before the extracted
       stage and the model were added.
     - KLU and ``xtrtol=7`` in the convert bench. The stage is signed off on its own extraction with
       equal fingers merged. The comparator offset bench searches by successive approximation.
     - CPU time of an extracted convert run, CI's wall time on 8 cores and on 2, in the README.
       State: see `Runs for these tables`_.
   * - 12
     - serious
     - The agreement could not fail for a wrong model, because both sides calibrate and fit a line.
     - Both sides decode with the nominal radix and without offset removal or line fit, and the
       radix difference is printed beside the agreement.
     - model_agreement, with the radix and offset differences printed beside it, and the planted
       model fault ota_current on the sndr row (CI). State: see `Runs for these tables`_.
   * - 13
     - serious
     - The loops close inside the listed mdac cell, which signoff supplies, so a plain deck cannot
       insert a probe, and after extraction each loop is one flat net.
     - ota_loop is a command bench that flattens the listed cell, splits the named net at its gate
       terminals and inserts a Tian probe.
     - ota_phase_margin, cmfb_phase_margin and booster_phase_margin (CI, extracted). Known answers
       through ngspice (pytest, CI). State: see `Runs for these tables`_.
   * - 14
     - moderate
     - A block deck draws other mismatch than adc_core at the same seed, so the model cannot
       reproduce a mismatch sample of the convert run.
     - The agreement is judged on the nominal runs of every corner.
     - model_agreement at tt, ss and ff (CI). Mismatch samples of the convert run skip the model.
   * - 15
     - moderate
     - Trim and weight words of 32 bits lost the offset, so a trimmed part clipped again.
     - 44-bit words: two 16-bit inverse radices and a 12-bit offset in quarter LSB.
     - The product code carries the 12-bit offset (pytest, CI). The cocotb bench with use_trim high
       from reset and with trim words unlike the measured one (logic_sim, CI). ``make trim`` plays
       the model's 25 C frames to the RTL and applies the word it reads on the trim pins.
   * - 16
     - moderate
     - Under a layout fault a bench reaches only nets labelled in the top cell, and ota_gain and
       ota_loop probe nets that are no ports.
     - Every port and every net a bench probes or splits is labelled on metal in the top cell.
     - The planted layout fault fails LVS, not a crash (CI, faults of signoff/mdac.toml).
   * - 17
     - moderate
     - Nothing showed that bias_startup can fail.
     - The start-up device xn_kick is left out of a copy as a planted circuit fault.
     - The fault no_startup (CI, faults of signoff/gilt_radix.toml).

The signed-off converter and the plan's work beyond the specification (a quieter OTA, a smaller
logic, power-down, background tracking, the rest of the core drawn, the CPU budget) were reviewed
again in the same way. Each finding below was shown with a worked case.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 28 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and its state
   * - 18
     - serious
     - The model and convert benches read block runs that another bench of the same signoff run
       had made, from a shared folder with file locks. A patch that changes the analysis of a
       block run was then judged on runs that the unpatched code made, and a bench's figure no
       longer came from its own simulations.
     - Each bench makes every simulation it reads in its own run folder. The block decks are plain
       decks under benches/ (transfer, noise_amplify, noise_sample with their shared stage
       fragment, and comp_offset), which gilt_radix/blocks.py fills in with the corner's header.
     - No shared folder, key or lock is left in the benches. The CPU cost is in the README's
       run-time table. State: see `Runs for these tables`_.
   * - 19
     - moderate
     - comp_offset's search reached only plus and minus 20.4 mV, inside the 25 mV limit, so a
       sample past 20.4 mV voided its run instead of being measured.
     - The search starts with a step of 20.48 mV and makes 10 decisions: it reaches plus and
       minus 40.9 mV with a last step of 0.08 mV.
     - comparator_offset (CI). Known offsets of +30 mV and -30 mV placed in series with the
       comparator's input in patched copies of the bench (``make offset-readback``).
       State: see `Runs for these tables`_.
   * - 20
     - serious
     - Skip-and-fill costs SNDR: a linear fill of a 10 kHz tone at N = 64 takes SNDR at ss and
       125 C from 59.3 to 56.7 dB, below the 58 dB row.
     - Highest tone 50 kHz, a 6-tap fill at N = 256.
     - The model's SNDR and SFDR with tracking on, and a test of the fill on a known sine.
       State: not run yet, tracking is later work.
   * - 21
     - serious
     - Power-down rising inside a calibration frame of the tracker sticks the back end, and the
       running mean moves the offset by about 4 LSB for tens of milliseconds.
     - The means freeze in power-down and reset, the frame in flight is dropped and repeated, and
       no calibration frame is taken for 8 frames after pd falls or reset ends.
     - The cocotb bench with pd rising inside a tracker calibration frame. State: not run yet,
       tracking is later work. The foreground calibration already drops a forced frame that pd
       cuts and starts the calibration again (logic_sim, CI).
   * - 22
     - serious
     - With the clocks running in power-down, ctrl's phase buffers switch about 0.6 pF at 4 MHz
       (about 4.3 uA), a start-up held off through its sense node draws 0.3 to 1 uA, and the logic
       is still clocked, so the 1 uA target fails.
     - ctrl gates p1 and p2 at its input gates with pd. The start-up's weak pull-up loses its
       supply. The logic's power in power-down comes from the flow with a power-down activity.
     - pd_current from the wake bench's transient with both clocks running (CI), and the logic's
       power-down power from logic_flow (CI). State: see `Runs for these tables`_.
   * - 23
     - serious
     - CI used 8,880 CPU-s in 22.6 minutes, so 25 minutes left about 1,150 CPU-s, while the new
       runs add at least 3,600.
     - A CPU line for each new run, the flow made cheaper by the smaller logic, the longest
       configurations first.
     - Each bench's CPU time and CI's wall time on a fresh clone, in the README.
       State: see `Runs for these tables`_.
   * - 24
     - moderate
     - The sinks and CMFB sinks carry only 27 % of the stage's noise power, so removing all of it
       leaves 326 uV against the 262 uV needed, and the sinks have little headroom at ff.
     - Levers chosen from a .noise table of the stage by device group at ss and 125 C.
     - The ota_noise table in the note on the OTA noise, then ota_gain at ff, ota_loop,
       mdac_settle and sndr after the change (CI). State: see `Runs for these tables`_.
   * - 25
     - moderate
     - ota_gain, ota_loop, mdac_settle and comp_offset bias their block from ideal sources at the
       typical current at every corner; their ss and ff figures stood as the core's.
     - Figures name that bias.
     - bias_startup's iota_ua (CI) gives the corner currents.

Runs for these tables
---------------------

Figures marked CI are from the run of ``.ci/run`` on a fresh clone of commit 44ba81f. In them the
MDAC stages are extracted (fingers merged, see the README), and the comparators, the bias and ctrl
are schematics with junction areas and estimated wire loads. Model figures come from the error
model with its parameters from ngspice runs at the same corner. Every command runs from the
project's root.

* Finding 1. CI: worst code errors of 0.0575, 0.1065 and 0.0492 LSB on the three tt mismatch
  samples (limit 1 LSB). ``make threshold-shift`` moved both comparator thresholds by +47 mV and
  then by -47 mV in patched copies of commit 6dcebd8, at tt with the extracted stages. The codes
  stayed within 0.134 LSB and 0.102 LSB of their best-fit lines, with radices of 1.8005 and
  1.8003, and of 1.8003 and 1.8003 (0.029 and 0.021 LSB on the first converter's schematic). It was
  not run again on the quieter OTA.
* Finding 3. ``signoff sim signoff/gilt_radix.toml gate_conductance --corner ss`` (schematic) swept
  each signal gate over 0.30 to 0.90 V at 1.62 V and -40 C. The insampler, which is both the
  sampling gate of C_S or C_F and the feedback gate, has at most 5.54 kOhm. Two of them in parallel
  serve the 0.97 pF of a side, so the sampling path is 2.8 kOhm against its 3 kOhm budget, and the
  feedback gate is 5.54 kOhm against 9 kOhm. The comparator's own input gate has at most 157 kOhm
  into at most 53 fF, a time constant of 8 ns in a 115 ns phase. CI: ota_loop gives the stage loop
  79.92 degrees at ss and -40 C as the worst of the plus and minus full-scale and mid-scale residue
  (75.90 at ff, 81.20 at tt), and mdac_settle at ss stays 0.136 mV from its final value at -40 C.
* Finding 4. See finding 11 and finding 23.
* Finding 5. CI: ``mdac_settle`` at ss gave 0.136 mV at -40 C and 0.0935 mV at 125 C, 100 ns into
  the amplify phase (limit 0.6 mV). The largest step that the loop can make is a residue of
  -0.27 V followed by one of +0.57 V: with a gain of 1.8 and a DAC step of 0.512 V no sequence puts
  a larger residue of opposite sign two half periods before a full-scale one, and the bench forces
  exactly that sequence in both signs. The quieter OTA settles more slowly after that step than the
  first one did (0.061 mV), see the note on settling after slewing.
* Finding 6. CI: SNDR of 60.53 dB at ss and 125 C on the model (limit 58 dB, stretch 60 dB). The
  noise figures are estimates from .noise of the extracted stage: kT/C of 106 uV, 211 uV sampled
  from the other stage's amplify phase, a noise factor of 3.9, and 165 uV of thermal noise referred
  to the input. Without noise the model gives 61.43 dB. See finding 24.
* Finding 7. CI: 1.80 mW for adc_core at tt. The logic_flow bench reports 0.0785 mW for the logic at
  tt from report_power on the routed design with the switching activity of 200 simulated frames,
  and the datasheet adds the two with their sources.
* Finding 8. CI: the convert runs calibrate with vin held at +0.45 V and measure radices of 1.8004
  to 1.8010 at tt, ss and ff. A frame that sampled vin instead of vcm would have saturated the back
  end and given radices far from 1.8. CI: logic_sim counts no failure, among its checks that zero_a
  is on and sel_in off during k = 0 of every forced frame, the first one after a request, one that
  arrives during a measurement and one after a power-down included.
* Finding 9. ``python3 -m pytest tests`` covers the code mapping. An ideal ramp of 16,384 steps
  fills all 1024 codes with DNL and INL below 0.15 LSB.
* Finding 10. CI: the offsets measured by the calibration are +3.75, -2.50 and +0.75 LSB on the
  three tt samples, and every run codes -0.59 V as 8 and +0.59 V as 1015 after removal.
* Finding 11. CI of commit 44ba81f took 972 s on 8 cores and 6,776 CPU-s, which makes at least 57
  minutes on 2 cores against a limit of 120. With ``taskset -c 0,1`` the CI run of commit c866b6a,
  which has the same benches, took 3,516 s. One nominal convert run at tt with its model block
  runs takes about 430 CPU-s (README, run time).
* Finding 12. CI: model_agreement of 0.0903, 0.0831 and 0.1646 LSB RMS at tt, ss and ff, both
  sides decoded with the nominal radix and without offset removal or line fit. The model's radices
  are within 0.0006 of the transistors' and its offsets agree at every corner (0, 0 and -0.25 LSB).
  At the nominal corners the converter stays within 0.001 of radix 1.8, so this figure is small for
  any model that gets the radix within about 0.001. The planted fault ota_current shows that the
  model follows a circuit slip: three times the OTA current fails the sndr row with 36.80 dB in CI.
* Finding 13. CI: ota_phase_margin 81.20 / 79.92 / 75.90, cmfb_phase_margin 86.13 / 89.62 /
  81.91 and booster_phase_margin 62.68 / 63.31 / 63.48 degrees at tt / ss / ff on the extracted
  stage. The first runs on the schematic found the boosters at 22.9 to 47.5 degrees (see the note
  on booster phase margin), and the first cut of the quieter OTA at 15 degrees (see the note on the
  booster current and its margin). The bench's known answer is 51.90 degrees on a test loop of
  51.90 degrees by hand.
* Finding 14. CI: model_agreement is judged on the nominal runs at tt, ss and ff. The three
  mismatch samples of the convert run print no agreement. Every convert run holds the same fixed
  word on the trim pins (radices 1.802 and 1.797, offset +0.75 LSB), with every logic code equal to
  the product code.
* Finding 15. CI: the product code tests carry the 12-bit offset in both signs, and logic_sim runs
  two parameter sets with use_trim high from reset and every set with a trim word unlike the
  measured one, with no failure. ``make trim`` at tt and 125 C, run outside CI on the small logic,
  read the logic's word after the model's 25 C frames equal to the model's own, and every code under
  the trim pins equalled the product code (see the trim procedure).
* Finding 16. CI: the planted layout fault (via stacks on the OTA's inputs started a level high)
  fails LVS with the top plates unmatched, and the faults check of signoff/mdac.toml passes.
* Finding 17. CI: the planted circuit fault no_startup fails bias_startup with 999.01 us at tt and
  ss and 21.68 us at ff.
* Finding 18. The benches hold no shared folder, key or lock: ``grep -rE 'blocks_shared|fcntl|flock'
  gilt_radix benches`` finds nothing. The model bench's own block runs at ss and 125 C, from the
  new plain decks, gave the figures of the CI run of cb6fff9 again (sndr 59.34 dB, INL 0.181 LSB,
  sampled noise 383 uV; ``signoff sim signoff/gilt_radix.toml model --corner ss --at temp=125`` on
  the stage before the quieter OTA). In CI the block runs take 125 to 151 CPU-s at one temperature, and the
  six sets that are no longer shared cost about 800 CPU-s (README, run time).
* Finding 19. CI: comparator_offset of -4.06 / +4.06, -2.88 / +2.83 and -7.67 / +7.88 mV at tt /
  ss / ff, with the search spanning plus and minus 40.9 mV. ``make offset-readback`` at tt on the
  nominal comparator (schematic) read -0.0021 mV without a source, +30.0040 mV with +30 mV in
  series and -29.9830 mV with -30 mV, so both known offsets came back within 0.02 mV of the known
  value after the comparator's own offset (limit of the run 0.2 mV).
* Finding 20. Not run: background tracking is later work.
* Finding 21. Not run: background tracking is later work. The foreground calibration drops a
  forced frame that pd cuts and starts the calibration again from A+ (logic_sim, CI, and the note
  on calibration lost to power-down).
* Finding 22. CI: pd_current of 0.0207 uA at tt (0.0094 uA at ss, 11.5 uA at ff and 125 C, nearly
  all of it leakage of ctrl's short gates), from the transient with both clocks running, and a
  wake-up of 0.569 / 0.694 / 0.569 us at tt / ss / ff. The logic draws 0.0086 mW with pd high and
  p1 running, from report_power with the activity of a power-down simulation (logic_flow, CI of
  587807d); every
  clock but the synchronisers' and the slot counter's stops. The wake_code bench (outside CI, tt) put the first valid
  code 4.2 us after pd fell, with the same code and code value as before power-down.
* Finding 23. CI of commit 44ba81f: 972 s wall and 6,776 CPU-s on 8 cores, against 1,356 s and
  8,880 CPU-s before; 3,516 s on 2 cores for commit c866b6a; 7,315 CPU-s for commit 587807d, whose
  logic stops its clocks in power-down. The README's run-time table gives each bench's CPU time.
* Finding 24. The note on the OTA noise has the table by device group at ss and 125 C before and
  after the change (``signoff sim signoff/gilt_radix.toml ota_noise --corner ss --at temp=125``).
  The boosters were 56 % of the noise power, the sinks and CMFB sinks 31 %. After the change, CI:
  ota_dc_gain 78.01 dB at ff, ota_loop as in finding 13, mdac_settle as in finding 5, sndr
  60.53 dB at ss and 125 C.

Every finding but 20 and 21 has its run.

Runs of the drawn core
----------------------

Every block is now drawn and extracted. These runs cover the findings again on the drawn blocks.
Figures marked CI are from ``.ci/run`` on a fresh clone of commit a4b3b4e, in which
signoff/gilt_radix.toml simulates every leaf extracted (the wires between the blocks estimated)
and signoff/adc_core.toml the whole core extracted flat.

* Finding 1. CI: conversion_typical of 0.0363, 0.0901 and 0.0965 LSB on the three tt samples, and
  conversion_corners of 0.1286 and 0.1280 LSB at tt and ss on the whole extracted core. ``make
  threshold-shift`` on commit 44d3746 with the Makefile change that builds only the leaves in its
  copies (extracted leaves, tt): with both comparator thresholds moved by +47 mV the codes stayed
  within 0.1082 LSB of their best-fit line (radices 1.8009 and 1.8007), with -47 mV within
  0.1091 LSB (1.8008 and 1.8008).
* Finding 11. CI of d7bdbdc: 692 s wall and 4,981 CPU-s on 8 cores; CI of 44d3746: 3,033 s and
  5,994 CPU-s on 2 cores. One convert run at tt on the extracted leaves takes 438 CPU-s with its
  model block runs, and the whole core's configuration, with both of its conversions, 581 CPU-s
  (README, run time). On 2 cores the CI run of a4b3b4e failed: the convert run at ss passed its 30
  minutes (see the note on the 2-core time-out), and convert and model now state 60.
* Finding 16. Every port and every net a bench probes is labelled on metal in the top cell of each
  drawn block, and the stage outputs in the core's top cell. CI: the planted layout faults fail on
  a figure, not a crash: input_via fails LVS of the stage, and no_startup and ota_current, which
  now edit the drawn bias, fail bias_startup (999.01 us at tt and ss) and sndr (37.71 dB).
* Finding 17. CI: no_startup on the drawn bias fails bias_startup with 999.01 us at tt and ss
  (3.82 us at ff, where leakage starts the core).
* Finding 19. CI: comparator_offset on the drawn comparator of -6.28 / +8.03, -3.64 / +5.85 and
  -14.13 / +12.06 mV at tt / ss / ff (signoff/comparator.toml). ``make offset-readback`` on commit
  44d3746 (the drawn comparator with its fingers merged, at tt) read +0.6947 mV on the nominal
  comparator, +30.0273 mV with +30 mV in series and -29.9397 mV with -30 mV, both within 0.07 mV of
  the known value after the comparator's own offset.
* Finding 22. CI: pd_current of 0.0209 uA at tt (0.0148 uA at ss, 10.6 uA at ff and 125 C) and a
  wake-up of 0.569 us at every corner on the extracted leaves. The wake bench now reads the bias
  current as the voltage across its degeneration resistor, which the extracted bias keeps.
  ``make wake-code`` on commit 44d3746 (extracted leaves, tt) put the first valid code 4.21 us
  after pd fell: 767 against 766 before power-down, 0.115 LSB apart in code value.
* Finding 23. CI of d7bdbdc: 11.5 minutes and 4,981 CPU-s on 8 cores, and 50.6 minutes on 2 cores
  for 44d3746, within the 30 minutes, 10,000 CPU-s and 120 minutes planned. The CPU time varies with
  the load: 9,088 CPU-s for a4b3b4e, whose cores were shared with runs by hand.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the ranges (corners in
benches/crossings.toml), with ``make crossings`` on commit fa5dd19, every leaf drawn and extracted
(the stage and the comparator with their fingers merged, the bias and ctrl as Magic writes them;
4,258 CPU-s and 964 s on 6 cores). comp_offset ran on the nominal comparator only. mdac_settle
takes its row's temperatures, -40 and 125 C, at each crossing's process, supply and passives.
ota_gain, ota_loop, mdac_settle and comp_offset bias their block from ideal sources at the typical
current at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_gain (dB)
     - mdac_settle at -40 / 125 C (mV)
     - ota_loop stage / CM / booster (deg)
     - bias_startup (us)
     - convert code error / agreement (LSB) / power (mW)
   * - ss_hot: ss, 1.62 V, 125 C, passives high
     - 79.74
     - 0.106 / 0.061
     - 84.15 / 87.37 / 65.04
     - 0.0519
     - 0.072 / 0.087 / 1.69
   * - ff_hot_low: ff, 1.62 V, 125 C, passives low
     - 76.80
     - 0.038 / 0.038
     - 76.59 / 82.80 / 63.74
     - 0.0057
     - 0.116 / 0.109 / 2.49
   * - ff_cold_high: ff, 1.98 V, -40 C, passives low
     - 85.16
     - 0.033 / 0.035
     - 78.23 / 85.81 / 61.30
     - 0.0046
     - 0.209 / 0.138 / 2.07
   * - ss_passives_low: ss, 1.62 V, -40 C, passives low
     - 80.12
     - 0.069 / 0.067
     - 73.64 / 86.99 / 61.25
     - 0.0212
     - 0.106 / 0.182 / 1.54
   * - ff_passives_high: ff, 1.98 V, 125 C, passives high
     - 78.36
     - 0.024 / 0.027
     - 82.48 / 85.64 / 64.94
     - 0.0297
     - 0.124 / 0.094 / 2.22

comp_offset of the nominal drawn comparator lies between -0.11 and +1.58 mV at these crossings
(+1.58 mV at ss_hot), the offset of its wiring. Every block works and meets its row at every
crossing, and ctrl, which has no bench of its own, works in every convert run. The least margins
are the OTA gain of 76.80 dB at ff, 125 C and 1.62 V and the booster margin of 61.25 degrees at
ss, -40 C and passives low. The largest code error, 0.209 LSB at ff, -40 C and 1.98 V, is a fifth
of its limit. No case was added as a row.

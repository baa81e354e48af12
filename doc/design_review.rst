Design review
=============

The plan of ravslice was reviewed before any circuit was drawn. The reviewers worked
concrete cases through it by hand, from the kit's model cards and Liberty files, and
reported only faults that they could show. Nothing was simulated in that review. A
second reading of the plan and the specification added row 9; rows 10 to 23 were added
later, while the design was built and run. The table keeps each failing case, its
severity, the fix that the design carries, and the bench in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 1.7 V, with both pairs under the cascode, the offset pair's
       gates hang on the follower output, which leaves its tail near 0.1 V and in
       triode.
     - serious
     - The offset pair's drains sit on the output nodes and its gates are switched
       onto the gain nodes during auto-zero, so its gates sit at the output level.
       The follower is outside the loop.
     - ``loops`` prints every amplifying device's saturation margin at each corner;
       row autozero_phase_margin.
   * - 2
     - At ss_hot, a follower inside the auto-zero loop adds a second pole at
       gm3/(Coc + CLatch), and the phase margin falls to between 4 and 43 degrees.
     - serious
     - With the fix of case 1 the loop has one pole, tau = (Cp1 + Coc)/gm2. The
       follower drives only the latch.
     - Row autozero_phase_margin (``loops``) at every corner.
   * - 3
     - At ss_hot, a full-scale sample (0.98 V) followed by 0.845 V leaves a hold
       capacitor error that refers to the input as (gm2/gm1) times that error, 5 to
       13 mV, and it hurts the next sample of the same sign.
     - serious
     - The outputs are equalised for about 0.3 ns after the latch decides, so
       auto-zero starts from the offset, not from a full-scale swing. The input
       and tap gates are wide enough to return gm1's gate to the tap before
       auto-zero, and each tap is decoupled. About 2 mV of memory is still left
       after a positive full-scale sample at tt (design notes).
     - Rows function and function_tt (``conv`` applies 5 mV after full-scale
       samples of both signs); row overdrive.
   * - 4
     - With the bias range (8 + code)/15, the gain at the strobe falls to 5 or 6 at
       code 1, and the latch offset alone gives 2.6 to 3.4 mV of input-referred
       sigma.
     - serious
     - The bias range is (14 + code)/21. The gain at the strobe must be 12.5 or more
       at code 7 and 10 or more at code 1. The offset is measured at code 1, the
       lowest code that the trim can return, with the code-7 offset beside it.
     - Row offset_sigma (``offset``, 40 seeds at tt, ss_cold and ss_hot).
   * - 5
     - A trim that returns "lowest pass plus one" gives 8 when only code 7 passes,
       which BIAS[2:0] reads as 0, and returns failing codes for pass sets such as
       {6}.
     - serious
     - The trim walks down from 7, stops at the first failure and returns the
       smaller of 7 and the last pass plus one; it returns 7 and says so when no
       code passes.
     - ``scripts/trim.tcl`` and its unit tests (pass sets {}, {7}, {6}, {0..7} and
       a non-monotone one); ``conv``, ``levels`` and ``overdrive`` run the trim and
       work at the code that it returns.
   * - 6
     - At ss_hot, VBP (fourteen PMOS loads, about 1.7 pF) slews from a 100 uA branch
       for 17 ns and settles in about 25 ns, 41 ns at the lowest code, so the first
       codes after wake-up are wrong.
     - serious
     - A start-up boost charges the gate lines for the first few ns after PD falls,
       and the wake-up count is set at code 1 and the slowest corner.
     - Rows wakeup (``conv``) and startup (``startup``).
   * - 7
     - Running the trim walk inside both the levels and the overdrive benches on the
       whole macro takes about 300 CPU-minutes at four corners.
     - serious
     - Only ``conv``, ``pd`` and ``power`` carry the logic. The levels search runs
       every tap at once on the analog core, with one ngspice session a search.
     - The CPU time of each bench, reported in the README.
   * - 8
     - At taps 1 and 7, the seven gm1 gates (0.2 pF) rejoining VIN kick the input by
       about 50 mV, which costs about 1.2 mV of the 5 mV overdrive.
     - minor
     - 1.5 mV of kickback is carried in the overdrive budget, and the gain at the
       strobe was raised as in case 4.
     - Row overdrive at every tap.
   * - 9
     - The conversion bench could report a wake-up time from a first sample in the
       middle of a code, 10 mV from the nearest threshold, while a burst whose first
       sample is 5 mV from a tap gets a wrong code with VALID high.
     - serious
     - ``conv`` holds the input 5 mV from the middle tap from power-down until the
       first code is overdue, in two wake-ups, one above and one below the tap, and
       takes the worse wake-up time. A wrong first code counts as no valid code.
       The code sequence follows as before.
     - Rows wakeup and function (``conv``).

Second round
------------

The netlists and benches of the first release were then read against the
specification, with short block runs at one corner each, and the changed plan was read
once more. These are the cases found there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss, -40 C and 1.7 V the standard-threshold transmission gates that carry
       VIN and the tap measure 10, 89 and 186 kOhm at 0.82, 0.90 and 0.98 V, so gm1's
       gate settles in 4 to 7 ns, longer than either phase.
     - serious
     - The input and tap gates are lvt (nfet_01v8_lvt with pfet_01v8_lvt at L 0.35
       or more). Every switch is sized from its worst on-resistance over its own
       signal range at ss_cold and its charge at ff_hot.
     - The switch run of the preamplifier; rows function, offset_sigma and wakeup
       at ss_cold.
   * - 11
     - Two common-mode followers that share one node sense the higher output. After
       a full-scale sample the low output falls to about 0.4 V, the sensed level
       drops, and the hold capacitors start the next auto-zero 30 to 66 mV off.
     - serious
     - The followers drive separate legs averaged by equal res_high_po resistors, and
       a differential clamp limits the outputs to about 0.25 V apart. The residual
       memory after a full-scale sample of either sign must be 0.5 mV or less at the
       input. The memory is met; the clamp limits the swing to 0.46 to 0.78 V, not
       0.25 V, which is open (design notes).
     - ``preamp_memory``; rows function and overdrive.
   * - 12
     - gm1's lvt gate-source voltage is 0.70 to 0.72 V at ss_cold, so with the
       0.82 V tap the tail node sits near 0.1 V and was 29 mV into triode.
     - serious
     - The target is 40 mV or more of VDS above VDSAT at 0.82 V. The tail is short
       and wide (L 0.5), with the VBN diode and the follower sinks scaled with it.
     - ``loops`` prints the margin of every amplifying device at each corner.
   * - 13
     - In power-down at ff_hot the macro drew 10.3 uA, almost all of it off-state
       leakage of minimum-length pfet_01v8 in the phase drivers and the latches
       (up to about 50 nA/um with the full supply across it).
     - serious
     - Every gate PMOS of the slice is pfet_01v8_hvt, as in the kit's standard
       cells. PD holds the latch in reset, so its cross-coupled and reset PMOS rest
       with their drains high, and its input stage sits behind an hvt tail.
     - Row pd_current at ff_hot.
   * - 14
     - The slice had no power-down input, so its phase drivers could neither hold
       the input and tap switches off nor gate a header.
     - moderate
     - PD is a slice port, shared by the seven slices like CCLK. It holds SMP, SHT
       and LAT low.
     - LVS of the drawn slice; row pd_current.
   * - 15
     - The first sampling-window text put the input edges half a period from the
       strobe, 0.3 ns into the next amplify phase. gm1 integrates over the whole
       amplify phase, so a late 80 mV step moves the decision by about 8 mV.
     - serious
     - The input must be settled over the whole amplify phase, and the README gives
       the window at every corner. The ``conv`` bench still changes VIN 1 ns after
       the CLK fall, which is before the strobe at ss_cold and ss_hot; this is open.
     - ``window`` (figures in the README); rows overdrive and function.
   * - 16
     - At ss_cold an output common mode of 1.25 V puts the follower output at
       0.518 V, under the latch's 0.52 V working limit.
     - serious
     - Output common mode 1.30 to 1.40 V at ss_cold, and follower outputs 0.55 V or
       more at the strobe when VIN is within 10 mV of its tap.
     - ``loops`` margins; rows function and overdrive at ss_cold.
   * - 17
     - ``startup`` judged settling against each run's own end, so a circuit whose PD
       never falls, or one without IREF, passed. It forced the outputs one way only
       and ran at code 7 only.
     - serious
     - Settled means within 10 mV of the running circuit's own operating point and
       the bias lines within 1 % of theirs. The outputs are forced to both rails in
       every combination, at codes 1 and 7.
     - Row startup; tests of the settling script, with a waveform that never
       settles.
   * - 18
     - ``loops`` broke the common-mode loop at the tail gate and moved that gate's
       capacitance off its driving node, the amplify-phase case floated its hold
       nodes, and a loop gain of the wrong sign passed with 243.6 degrees.
     - serious
     - Each loop is broken with its load and its DC point kept, the amplify-phase
       case starts from the auto-zeroed hold voltages, and a margin outside 0 to
       180 degrees or a loop gain of the wrong sign fails.
     - Rows cmfb_phase_margin and autozero_phase_margin; tests of the margin
       script, with a loop of the wrong sign.
   * - 19
     - ``conv`` released PD at one clock phase only, its second wake-up came after a
       17 ns sleep with the bias still up, and ``power`` scored no code.
     - serious
     - PD is released at four phases of CLK and the worst is taken. Every later
       wake-up starts from full power-down. ``power`` fails on a wrong code.
     - Rows wakeup, function and power.
   * - 20
     - At four corners the trim walks and the model add about 90 CPU-minutes to the
       159 measured, which is over the 120 minutes that one CI run may take on two
       cores.
     - serious
     - The whole CI stays within 200 CPU-minutes and prints its total. The walk runs
       one slice at a time and stops early, and the analog-core transients cap the
       internal step at 200 ps. Each bench with a transient step was run once at tt
       with a 20 ps step and gave the same verdicts (README, "Run time").
     - The CPU total that ``.ci/run`` prints.
   * - 21
     - The ngspice session did not fail on "simulation(s) aborted" or "Timestep too
       small", and the measurements written inline in the benches had no tests.
     - moderate
     - The session fails on both. The measurements moved into scripts with short
       tests (known answer, both orders, garbled input).
     - The project's own tests.
   * - 22
     - ``overdrive`` counted only the 5 mV slice's decisions. At ss_hot and 250 MS/s
       it printed 0 errors beside 9 wrong decisions of the other slices.
     - moderate
     - ``errors`` counts every wrong decision in the pattern, with the 5 mV ones
       printed beside it.
     - Rows overdrive and overdrive_250.
   * - 23
     - With PD low during the VDD ramp, the control starts in any state; VALID can
       rise with a code no sample made.
     - moderate
     - Datasheet: PD, the only reset, stays high until VDD is in range.
     - No bench ramps VDD.

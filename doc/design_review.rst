Design review
=============

The plan of ravslice was reviewed before any circuit was drawn. The reviewers worked
concrete cases through it by hand, from the kit's model cards and Liberty files, and
reported only faults that they could show. Nothing was simulated in that review. A
second reading of the plan and the specification added the last row. The table keeps
each failing case, its severity, the fix that the design carries, and the bench in
this project that covers it.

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
     - Not covered yet: the trim procedure and its unit tests are not built. Every
       bench runs at code 7 until then.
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

Crossings
=========

``make crossings`` runs the shortest bench of each block once at the crossings of the
specification's ranges that the four sign-off corners leave out. The corners are in
``crossings/crossings.toml``:

=================  =======  ======  =======  =====================
corner             devices  supply  temp     resistors, capacitors
=================  =======  ======  =======  =====================
ss_cold_high       ss       1.9 V   -40 C    high, high
ff_hot_low         ff       1.7 V   85 C     low, low
ff_cold_low        ff       1.7 V   -40 C    low, low
ss_cold_rc_low     ss       1.7 V   -40 C    low, low
ff_hot_rc_high     ff       1.9 V   85 C     high, high
=================  =======  ======  =======  =====================

The last two set the passives against the transistors. Every figure below comes from one
``make crossings`` run on the design of commit 15d5c38 (the slice from its leaves'
schematics with the drawn slice's extracted wire loads, the control as the kit's cells,
KLU with trapezoidal integration in the command benches), on a machine with 8 cores that
ran nothing else: about 13 minutes of wall time for the 30 runs.

Figures
-------

======================  ============  ==========  ==============  ==============  ==============
bench, figure           ss_cold_high  ff_hot_low  ff_cold_low     ss_cold_rc_low  ff_hot_rc_high
======================  ============  ==========  ==============  ==============  ==============
loops, CMFB margin      52.2 deg      48.6 deg    51.5 deg        49.7 deg        53.0 deg
loops, AZ margin        73.8 deg      74.8 deg    70.5 deg        75.1 deg        78.7 deg
startup                 28.25 ns      24.43 ns    30.53 ns        32.50 ns        20.05 ns
pd                      0.046 uA      0.089 uA    0.043 uA        0.046 uA        0.098 uA
window, rise to input   1.26 ns       1.15 ns     1.17 ns         1.63 ns         0.98 ns
window, fall to strobe  0.91 ns       0.80 ns     0.82 ns         1.16 ns         0.69 ns
window, amplify         2.15 ns       2.15 ns     2.15 ns         2.03 ns         2.21 ns
window, equalise        0.27 ns       0.27 ns     0.13 ns         0.34 ns         0.23 ns
window, auto-zero       1.91 ns       1.94 ns     1.94 ns         1.76 ns         2.01 ns
window, AZ to tap sw.   62 ps         42 ps       11 ps           79 ps           37 ps
window, verdict         pass          pass        pass            pass            pass
overdrive, trim code    1             1           1               1               1
overdrive, errors       0             0           0               0               0
ladder, worst tap       0.363 mV      0.455 mV    0.474 mV        0.478 mV        0.345 mV
======================  ============  ==========  ==============  ==============  ==============

The control has no analog corner: its logic bench runs without one, and its flow times it
at the slow and fast Liberty corners.

The rows' limits are 45 deg or more for the margins, 50 ns or less for start-up, 2 uA or
less in power-down, 0 wrong decisions for the overdrive pattern and 1 mV for the ladder's
taps. The window bench has no limit row; it fails on a missing edge or a broken order of
the phases.

What failed
-----------

Nothing failed in this run. The column slice's run (commit 2c8e6b0) made 5 wrong decisions
in the overdrive pattern at ss_cold_rc_low and its trim found no passing code at
ff_cold_low; the resized and redrawn slice makes none and trims to code 1 at every
crossing. The thinnest figures are at ff_cold_low (ff, -40 C, 1.7 V), where the equalise
pulse is 0.13 ns long and auto-zero opens 11 ps before the tap switch, against 0.23 ns and
37 ps at ff_hot. Both still pass, and the overdrive pattern there makes no wrong decision.

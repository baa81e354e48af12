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
``make crossings`` run on the design of commit 6396b1b (the slice from its leaves'
schematics with the extracted phase wiring, the control as the kit's cells), on a machine
with 8 cores: 13 min 31 s of wall time and 68 CPU-minutes for the 25 runs.

Figures
-------

======================  ============  ==========  ==============  ==============  ==============
bench, figure           ss_cold_high  ff_hot_low  ff_cold_low     ss_cold_rc_low  ff_hot_rc_high
======================  ============  ==========  ==============  ==============  ==============
loops, CMFB margin      69.5 deg      63.8 deg    66.0 deg        65.2 deg        69.5 deg
loops, AZ margin        68.9 deg      72.5 deg    64.6 deg        69.9 deg        77.5 deg
startup                 12.53 ns      13.83 ns    18.41 ns        18.74 ns        11.68 ns
pd                      0.046 uA      0.097 uA    0.043 uA        0.046 uA        0.107 uA
window, rise to input   1.66 ns       1.52 ns     1.57 ns         2.17 ns         1.29 ns
window, fall to strobe  1.16 ns       1.02 ns     1.05 ns         1.48 ns         0.87 ns
window, amplify         2.01 ns       2.00 ns     1.98 ns         1.81 ns         2.09 ns
window, equalise        0.36 ns       0.29 ns     missing         0.45 ns         0.26 ns
window, verdict         pass          pass        fails           pass            pass
overdrive, trim code    1             1           7 (5 fails)     2               1
overdrive, errors       0             0           8 (1 at 5 mV)   6 (0 at 5 mV)   0
======================  ============  ==========  ==============  ==============  ==============

The rows' limits are 45 deg or more for the margins, 50 ns or less for start-up, 2 uA or
less in power-down and 0 wrong decisions for the overdrive pattern. The window bench has
no limit row; it fails on a missing edge or a broken order of the phases.

What failed
-----------

At ff_cold_low (ff, -40 C, 1.7 V) the equalise pulse never forms: the window bench finds
no EQ edge and fails, and the overdrive pattern then makes 8 wrong decisions even at code
7, where its own trim stopped (7 and 6 pass, 5 fails). The same window run on the design
before the phase drivers moved (commit 4f81019) fails the same way, so this is not new.
The pulse is the gap between two delays of the same chain, and the gate that forms it
pulls up through two hvt PMOS in series; at -40 C and 1.7 V that pull-up is probably
slower than the three gates that end the pulse. This reading was not checked by a run. It
is not mended in this release, and it stands in ``signoff/pending`` under
``crossings``.

At ss_cold_rc_low the overdrive pattern makes 6 wrong decisions, all of slices 15 mV from
the input, none of the 5 mV slice, like the 3 of the sign-off corner ss_cold (design notes,
"Wrong codes at ss_cold and ss_hot"). It stands in ``signoff/pending`` with that row.

Every other figure lies within its limit.

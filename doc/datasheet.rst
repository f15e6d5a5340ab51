bidiramp datasheet
==================

Switchless bidirectional amplifier, 8 to 24 GHz, IHP SG13G2, 1.425 to 1.575 V, -40 to 85 C.
Every figure here is simulated on the extracted core (capacitance only) with the control
block as a schematic leaf, with npn13G2 self-heating on, at the typical corner (tt, 1.5 V,
27 C) unless a corner is named. The corner and mismatch figures and their status are in the
README's results table, from the clean-clone sign-off run of 2026-12-20; the plots and the
trim table below come from `make plots` on the same design, which gives the same typical
figures.

Main curves
-----------

.. image:: sparam_tt.png

S-parameters at the trimmed code (13) in both directions, from `make plots`, which runs
`benches/sparam.cir` through `python3 -m bidiramp.bench --trimmed --corner tt` on the
extracted core.

.. image:: toggle_tt.png

Base bias nodes and collector currents of both stages while DIR toggles at 2, 22, 42 and
57 ns, with a 16 GHz tone until 42 ns, from `benches/toggle.cir` in the same way. The old
stage is off about 2 ns after the edge, and the new one starts cold, overshoots for a few
nanoseconds and settles within 1 dB in 6.2 ns.

.. image:: layout_core.png

The drawn core, 73.6 by 301.9 um, from `make layout-plot`: the two stages and their reference
arrays a half-turn of each other about the centre, the mirror and DAC, and the two header
decoupling caps at the ends.

Trim steps
----------

.. image:: trim_tt.png

Gain at 16 GHz for every code, from the trim search of the same run. The search runs at
27 C and 1.5 V, chooses the code whose worse direction lies nearest 9 dB (the lower code on a
tie) and holds it over supply and temperature.

====  ==========  ====  ==========
code  gain (dB)   code  gain (dB)
====  ==========  ====  ==========
0     4.70        8     7.68
1     5.12        9     7.99
2     5.53        10    8.28
3     5.93        11    8.56
4     6.31        12    8.82
5     6.67        13    9.08
6     7.02        14    9.32
7     7.36        15    9.55
====  ==========  ====  ==========

Both directions give the same table to 1 mdB at the typical corner without mismatch. The
largest step is 0.42 dB (code 0 to 1) and the span is 4.84 dB. Over the corners the span is
4.02 dB at slow and 5.64 dB at fast, the largest step 0.46 dB at fast, and in the slow
mismatch samples the span falls to 3.90 dB, short of the 4 dB that the specification asks for.

Operating conditions
--------------------

Power and settling are from the sign-off run of the README's results table.

=========================  =====================================================
supply                     1.425 to 1.575 V, 6.9 mW at code 15 (tt)
reference                  50 uA PTAT at 27 C on IPTAT, drawn out of the pin
control inputs             DIR, EN, CODE[3:0], 1.5 V CMOS
direction change           settled within 1 dB in 6.2 ns (tt), 8.1 ns (slow)
=========================  =====================================================

bidiramp datasheet
==================

Switchless bidirectional amplifier, 8 to 24 GHz, IHP SG13G2, 1.425 to 1.575 V, -40 to 85 C.
Every figure here is simulated on the schematic netlists with estimated wire loads, at the
typical corner (tt, 1.5 V, 27 C) unless a corner is named. The corner and mismatch figures
and their status are in the README's results table, from the same sign-off run.

Main curves
-----------

.. image:: sparam_tt.png

S-parameters at the trimmed code (13) in both directions, from `make plots`, which runs
`benches/sparam.cir` through `python3 -m bidiramp.bench --trimmed --corner tt`.

.. image:: toggle_tt.png

Base bias nodes and collector currents of both stages while DIR toggles at 10, 40, 70 and
100 ns, with a 16 GHz tone until 70 ns, from `benches/toggle.cir` in the same way. The old
stage is off about 1.5 ns after the edge and the new one reaches its current about 6 ns after
it.

Trim steps
----------

.. image:: trim_tt.png

Gain at 16 GHz for every code, from the trim search of the same `make plots` run. The
search runs at 27 C and 1.5 V, chooses the code whose worse direction lies nearest 9 dB
(the lower code on a tie) and holds it over supply and temperature.

====  ==========  ====  ==========
code  gain (dB)   code  gain (dB)
====  ==========  ====  ==========
0     5.55        8     8.12
1     5.96        9     8.34
2     6.35        10    8.55
3     6.70        11    8.74
4     7.03        12    8.91
5     7.34        13    9.07
6     7.62        14    9.21
7     7.88        15    9.35
====  ==========  ====  ==========

Both directions give the same table to 1 mdB at the typical corner without mismatch. The
largest step is 0.41 dB (code 0 to 1) and the span is 3.80 dB, short of the 4 dB that the
specification asks for.

Operating conditions
--------------------

Power and settling are from the sign-off run of the README's results table.

=========================  =====================================================
supply                     1.425 to 1.575 V, 13.5 mW at code 15 (tt)
reference                  50 uA PTAT at 27 C on IPTAT, drawn out of the pin
control inputs             DIR, EN, CODE[3:0], 1.5 V CMOS
direction change           settled within 1 dB in 5.7 ns (tt), 7.6 ns (slow)
=========================  =====================================================

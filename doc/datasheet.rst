bidiramp datasheet
==================

Switchless bidirectional amplifier, 8 to 24 GHz, 9 dB either way, IHP SG13G2, 1.425 to
1.575 V, -40 to 85 C.

Design
------

bidiramp sits in the common leg of a half-duplex phased-array transceiver, between two
50 ohm blocks that take turns as source and load. Two common-emitter stages of 10 npn13G2
units each sit antiparallel between the port nodes. The pin DIR selects one of them: its
sg13_hv pfet header supplies its collector through the output port's shunt inductor, and the
bias mirror steers the reference current into its base bias, while the other stage has its
header and its base bias off. The same two pins therefore amplify RFA to RFB (forward, DIR
high) or RFB to RFA (reverse, DIR low) with no switch in the signal path. A transistor-level
control block decodes DIR and EN with break-before-make, so that the two stages never carry
current together.

Each port has a 15 fF pad, a series inductor, a MIM DC block, and a shunt inductor with a
de-Q resistor that is the collector load of one stage and the input shunt of the other. The
emitter strap of each stage returns to ground through an estimated 12 pH. The bias mirror
copies the external PTAT reference into one bank and steers it into the reference array of the
active stage. A 4-bit binary DAC adds its current into that array's emitter resistor, so each
code step raises the stage current by a nearly fixed ratio and the gain by 0.3 to 0.45 dB.
The code is chosen in production at 27 C and 1.5 V by the trim picker, the code whose worse
direction lies nearest 9 dB at 16 GHz, and held over supply and temperature.

The core (both stages, both headers, the bias and the DAC) is drawn as 73.6 by 301.9 um, with
the two stages a half-turn of each other about the core's centre, so that both directions see
the same parasitics. Every figure below comes from the extracted core (capacitance only) with
the control block as a schematic leaf and every npn13G2 self-heating, unless it is marked as
the model's.

Pins
----

=========  ====================  ======================================================
pin        kind                  use
=========  ====================  ======================================================
RFA, RFB   RF, 50 ohm            ports, DC-blocked inside, 15 fF pad each
VDD, VSS   supply                1.425 to 1.575 V
DIR        1.5 V CMOS input      high: RFA to RFB (forward), low: RFB to RFA (reverse)
EN         1.5 V CMOS input      high: active, low: idle with both stages off
CODE[3:0]  1.5 V CMOS inputs     trim code, binary, CODE3 is the MSB
IPTAT      reference current     50 uA at 27 C, proportional to absolute temperature,
                                 drawn out of the pin by an external sink
=========  ====================  ======================================================

The IPTAT pin sits at the voltage of the mirror input, @@IPTAT@@ The external
reference must keep its current with that much across it, so a sink that needs more
compliance should run from a negative rail or through a cascode.

Operating conditions
--------------------

======================  ==========================================================
supply                  1.425 to 1.575 V, @@POWER@@ at code 15 (typical)
temperature             -40 to 85 C
reference               50 uA PTAT at 27 C on IPTAT
control inputs          DIR, EN, CODE[3:0], driven between VSS and VDD
direction change        within 1 dB of the final gain in @@SETTLE@@
ports                   50 ohm source and load, up to @@P1DB@@ output P1dB
======================  ==========================================================

.. begin generated results
.. end generated results

Verilog-A model
---------------

``model/bidiramp.va`` is a behavioural model of the whole macro with the same pins, for system
simulations such as four macros cascaded with attenuators and phase shifters. ``make model``
compiles it with OpenVAF into ``build/model/bidiramp.osdi``. Each corner has a fitted card in
``model/cards/`` (``bidiramp_tt.spice``, ``bidiramp_slow.spice``, ``bidiramp_fast.spice``),
made by ``make sweeps`` at that corner's own supply and temperature. It is used in ngspice as
follows::

    .control
    pre_osdi build/model/bidiramp.osdi
    .endc
    .include model/cards/bidiramp_tt.spice
    N1 RFA RFB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp_fit

For each direction the model is the two-port of the macro at the trimmed code, fitted from 0.5
to 60 GHz by vector fitting with ten common poles, which it realises as five second-order
sections driven by each port voltage. Only the transfer term changes with code: a scale for each
code sets its gain at 16 GHz to the transistors', so the port match and the isolation stay those
of the trimmed code. The transfer current passes a tanh limiter, whose limit is set so that the
model's output P1dB at 16 GHz equals the transistors'. DIR and EN blend the two directions and
switch the transfer term through smooth steps of 50 mV, and CODE[3:0] are read as smooth bits,
so the gain between codes follows the four bits multilinearly. The supply current is a straight
line in code for each direction, with its idle value when EN is low, and IPTAT is a resistor to
VDD that gives the pin's voltage at the reference current.

The model has no noise, no thermal or bias transient after a direction change (it switches in
the time of its control edges), and only one compression law: at the slow corner the transistors
lose about 1 dB softly and then hold their gain until a hard limit, which the single tanh does
not follow beyond its P1dB. Sign-off fits the limit at the trimmed code alone. ``make sweeps``
fits its slope over codes 0, the trimmed code and 15, and checks code 7, which the fit never
saw: the model's output P1dB there is 0.27 dB low at tt and 0.23 dB low at fast, and 2.16 dB
low at slow, where the transistors' P1dB is far from a straight line in code
(``doc/sweeps.rst``).

Sweeps
------

``make sweeps`` records what is too long for CI: the gain of every code over the supply and
temperature grid, the S-parameters from 1 to 60 GHz at codes 0, the trimmed code and 15, and the
output P1dB of every code from the model. Its results and failures are in ``doc/sweeps/`` with
their summary in ``doc/sweeps.rst``.

Main curves
-----------

.. image:: sparam_tt.png

S-parameters at the trimmed code in both directions at the typical corner, from ``make plots``.

.. image:: trim_tt.png

Gain at 16 GHz for every code at the typical corner, from the trim search of ``make plots``.

.. image:: toggle_tt.png

Base bias nodes and collector currents of both stages while DIR toggles at 2, 22, 42 and 57 ns
with a 16 GHz tone until 42 ns, from ``make plots``. The old stage is off about 2 ns after the
edge, and the new one starts cold and settles within 1 dB in @@SETTLE_TT@@.

.. image:: layout_core.png

The drawn core from ``make layout-plot``: the two stages and their reference arrays a
half-turn of each other about the centre, the mirror and DAC, and the two header decoupling
caps at the ends.

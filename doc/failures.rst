Design failure notes
====================

Each note gives what was seen, its cause and the fix. Figures are from ngspice at the
typical corner on the schematic netlists unless a note says otherwise.

Bias pass switch cannot pass the reference
------------------------------------------

The plan fed the shared reference voltage (about 0.85 V) to the active base through a
pfet pass switch sized for 200 ohm. On this kit the sg13_hv threshold is 0.8 to 0.9 V, so
with the gate at VSS the pfet has no overdrive at all, and an nfet with its gate at VDD has
0.6 V of gate drive. A 100 um pfet plus 100 um nfet measured 2.3 kohm at the slow corner and
4.2 kohm at typical, from an operating point with 10 mV across the switch.

Fix: the reference current is switched instead of the reference voltage. One pfet bank
copies IPTAT and a pfet steering pair sends its 0.4 mA to the reference array of the active
stage. The steering pfets sit near 1.1 V, where they have 0.2 V or more of overdrive. Each
stage now has its own reference array of 8 separate units, so the direction balance depends
on those two arrays as well as on the RF arrays.

Reference bank switched at its gate settles in tens of ns
---------------------------------------------------------

A first version kept one pfet bank per direction and switched the bank's gate between the
mirror line and VDD. After EN rose the bank gate sat at 0.97 V for the whole 20 ns power
transient and the stage drew 0.24 mA instead of 10 mA. The mirror line is driven by the
50 uA reference alone, which cannot pull 1 pF of bank gate down quickly.

Fix: one bank with a series steering pair, as above. The mirror line never moves.

Idle collector network notches the port at 10 GHz
-------------------------------------------------

With a DC-blocking cap between each collector and its port node, S21 dropped to -0.6 dB at
10 GHz. The idle stage's 0.2 pF collector cap and its 1 nH collector inductor form a series
resonance to the header's decoupling cap at 11 GHz, which shorts the other port.

Fix: each collector sits directly on its output port node, and the port inductor returns
that node to the header output of the stage whose collector it feeds. The port network
then has one inductor and one de-Q resistor, and no capacitor that grounds an inductor
changes voltage on a toggle because the keeper resistor holds the idle header output at
VDD.

Operating point with npn13G2 self-heating
-----------------------------------------

With the kit's self-heating on (selft=1), ngspice reported "The temperature limiting
function received NaN" on the idle arrays, which carry no current. The trim search took
3 minutes instead of 15 s, 5 of its 32 points fell back to a transient operating point that
failed, and the two directions, which are symmetric, settled at 8.2 mA and 9.4 mA where the
same circuit without self-heating gives 8.46 mA in both. The first cut therefore ran every
unit at selft=0.

Three attempts on the trim search, each over tt, slow and fast and the 8 mismatch samples
of each corner (27 runs):

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - selft=1 alone
     - tt and fast converge; at slow every forward code fails dynamic gmin, true gmin,
       source stepping and the transient operating point, 454 s a run
   * - nodesets on the thermal node of every unit, at 0 K rise
     - nominal corners converge, slow only through source stepping, 71 s a run
   * - guesses on every node of the direction interlock, no thermal nodesets
     - nominal corners converge; slow samples 1, 5 and 7 and fast sample 7 fail every
       kind of stepping

Fix: both sets of nodesets. The interlock guesses set the direction, and each thermal node
is held at 0 K until the electrical nodes have settled, so Newton cannot drive a unit below
absolute zero, which is where the NaN came from. With both, all 27 trim runs, the hold points
and every other bench converge at every corner, about 25 s a trim run. ngspice options
(gminsteps, srcsteps, itl1, noopiter, gminfactor) did not help on their own. A log line
"Transient op started" now fails the run, because that fallback can leave the interlock
between its states.

Thermal nodesets lost on the extracted core
-------------------------------------------

The thermal nodesets first named the schematic's units (xdut.xcore.xstagef.xq0.t). The
extracted core is flat and names its units X300 and so on, so every nodeset drew a warning
and no unit started cold. The trim picker and the bench runner now read the run's netlist,
find every npn13G2 below the macro and write one nodeset for each. The same reading turns
probes of inner nets into the extracted names (xstagef.base becomes xstagef_base) and
lists the units of each stage by their emitter net for the overlap current.

Overlap current read from the emitter return
--------------------------------------------

With the extracted core the units lose their schematic names, so the toggle bench first read
each stage's current from its emitter inductor. That current also carries the displacement
current of the control edges through the idle stage's base-emitter and strap capacitance,
and both_on_ua read 17.4 uA at tt against the 10 uA of the project's row, with no conduction
in the idle stage. The bench now sums the collector current of every unit of each stage,
found by its emitter net, which is the quantity the row bounds.

Supply power read before the stage settled
------------------------------------------

After EN rises the stage current overshoots and decays with a time constant near 10 ns, even
without self-heating, so the power read 15 to 20 ns after EN was 6 % high at selft=0
(13.5 mW against 12.7 mW settled). The power bench now reads 45 to 50 ns after EN.

Idle header output floats
-------------------------

With the header off, the idle collector supply is held only by leakage. In the operating
point it settled at 0.97 V through ngspice's gmin, and the first toggle into that direction
then stepped the port node by 0.44 V.

Fix: a 10 kohm rppd keeper from VDD to each header output. It carries no current while the
header is on.

Trim span short of 4 dB
-----------------------

The gain of one common-emitter stage with resistive port match flattens near 10 dB,
because the port resistors, the emitter return and the base feed add loss that does not
scale with the collector current. With a fixed voltage step per LSB the first steps are the
largest and the top steps are small, so raising the bias to centre the 9 dB code squeezes
the span, and a larger LSB breaks the 0.5 dB step at the fast corner. Three attempts, each
from `python3 -m bidiramp.trim trim` at 27 C and 1.5 V and then the whole sign-off run:

.. list-table::
   :header-rows: 1

   * - attempt
     - trimmed code, gain
     - step max
     - span min
   * - first port network (L_e 34 pH, R_B 420 ohm), R_E 150 ohm, 0.4 mA bank, tt
     - 15, 8.80 dB
     - 0.16 dB
     - 1.56 dB
   * - ports retuned for gain (L_e 22 pH, R_B 250 ohm), R_E 180 ohm, 0.25 mA bank,
       sign-off run over corners
     - 13 to 15, 8.94 to 9.08 dB
     - 0.50 dB (fast)
     - 3.73 dB (slow)
   * - L_e 24 pH for S11 at the slow corner, 0.27 mA bank, sign-off run of CI over corners
       and mismatch
     - 12 to 15, 8.85 to 9.17 dB
     - 0.49 dB (fast, sample 2)
     - 3.05 dB (slow, sample 3)

A scan of R_E from 180 to 260 ohm and bank currents of 0.25 to 0.28 mA at typical gave
spans of 2.4 to 4.4 dB with steps of 0.32 to 0.46 dB, never both rows at the slow corner.
The third setting was kept in the first cut because it centred the trimmed gain at every
corner and sample.

The redesign that followed went after the causes instead of the DAC, in four steps. Each
figure below is from `python3 -m bidiramp.trim trim` at 27 C and 1.5 V at each process
corner, and the mismatch figures from `signoff sim signoff/bidiramp.toml trim --corner
CORNER`.

1. Port network retuned for a higher gain ceiling, 16 units. A random search over the port
   network (emitter return, port inductor and resistor, series inductor and DC block, base
   cap and feed, a base inductor) on a stage with an ideal bias showed that the gain slope
   against the log of the current falls from 4.1 to 2.5 dB per neper between 6.8 and 11.2 dB
   whatever the network, and the flattest candidates matched no better than -5.5 dB. With an
   exact exponential DAC law the predicted span at 0.45 dB steps stayed at 3.4 to 3.6 dB.
2. Fewer, denser units. Twelve units instead of sixteen cut the capacitance that the port
   network must tune out, so 9 dB falls lower on the gain curve. The span rose to 5.6 dB at
   tt, 4.8 at slow and 6.5 at fast, with steps of 0.55, 0.49 and 0.59 dB, so the spread
   between the corners became the limit: at 27 C the slope at 9 dB is 3.8 dB per neper at
   slow (wcs HBT) and 4.9 at fast (bcs), and the stage's own degeneration (internal emitter
   resistance, base feed over beta) adds 16 mV per neper at slow against 9 at fast. With the
   LSB scaled to hold 0.47 dB at fast, the slow span fell to 4.0 dB.
3. Ten units, larger reference arrays. Ten units with the network retuned on estimated
   layout loads gave the best ratio of fast step to slow span (0.111), and the bank current
   sets the rest: each 3 % of bank current moves the code range by two codes and the slow
   span by 0.3 dB. The steeper slope also raised the direction balance to 0.43 dB sigma with
   8-unit reference arrays, so the reference arrays grew to 30 units each on a 0.48 mA bank,
   which brought it to 0.23 dB over 9 samples. On the schematic with estimated loads: tt code
   11, 0.44 dB step, 5.16 dB span; slow code 11, 0.39 and 4.29 dB; fast code 13, 0.48 and
   5.98 dB. Over 8 samples the slow span was 4.08 to 4.39 dB and the fast step 0.472 to
   0.498 dB.
4. Extracted core. The drawn core adds 31 fF on each port node, 24 fF on each emitter and
   28 fF on each base, and the emitter return grew from 7 to 12 pH with the drawn strap's
   estimate. With the port network retuned on the extraction: tt code 12, 0.43 and 4.92 dB;
   slow code 12, 0.38 and 4.08 dB; fast code 14, 0.47 and 5.73 dB.

What remains is the spread between corners. The reference offset (0.48 mA in a 125 ohm rppd,
60 mV) follows the resistor corner, which moves the code range by about three codes between
slow and fast, and the slope at 9 dB differs by 28 % between the HBT corners. A step of at
most 0.5 dB at fast then leaves the slow span near 4.1 dB, with no room for both margins
(4.3 dB and 0.45 dB) at once.

Sign-off run too long on the extracted core
-------------------------------------------

The first clean-clone CI run on the extracted core took 29.6 minutes of wall time and 196
core-minutes on 8 cores, against 25 minutes. The extracted core has every MOS finger and
npn13G2 unit as its own device, and an operating point took 358 Newton iterations and 3.7 s,
almost all of it device evaluation, so one trim search of 32 points took 145 s and the 48
searches of the run (trim, hold, sparam, noise and toggle) most of the time. The direct
Newton solve from the initial junction guesses never converged there, and its 100 iterations
came before every gmin stepping. Fix: `.option noopiter` in the bench fixture, which took a
trim search from 168 to 111 s with the same table to the last digit. The toggle bench went
from 130 ns to 72 ns of simulated time, with 20 ns driven and 15 ns quiet windows.

Model gain per code off by up to 0.95 dB
----------------------------------------

The first fit scaled the model's transfer admittance by the ratio of each code's S21 to the
fitted code's. At the typical corner the model then missed the transistors by up to 0.95 dB
at code 0 (`python3 -m bidiramp.model --corner tt`, figure error_codes_db). The reverse
transfer of the active direction (|S12| near -17 dB against 9 dB of gain) closes a loop
through the port networks, so S21 does not scale with the transfer admittance. Fix: the scale
of each code is solved on the transistors' two-port at 16 GHz so that S21 equals the code's
gain. The same run then gave 0.003 dB at every code.

Model compression point 0.8 dB high
-----------------------------------

The first transfer current limit came in closed form from the output P1dB and the output
port's admittance in parallel with the load. The model's own transient then put the output
P1dB at 7.63 dBm against 6.82 dBm on the transistors (typical corner), because the same
reverse loop changes the drive. Fix: the two-port at 16 GHz is solved with the limiter's
describing function, and the limit is set so that its P1dB equals the transistors'. The
model then read 6.63 dBm, still 0.2 dB low, because a tone read in a transient with 2 ps steps
comes out low against the frequency domain: by 0.04 dB on the model, and on the transistors at
the slow corner 9.14 dB against 9.25 dB from the AC analysis (9.23 dB with 0.5 ps steps). Fix: every compression run starts with a small-signal step at -35 dBm, and
the compression is read against that step, so the reading cancels. The model bench then gave
6.79 dBm against 6.82 dBm on the transistors at tt (`make sweeps`, doc/sweeps/p1db_tt.csv).

Compression steps started above the 1 dB point
----------------------------------------------

With available power stepped from -7.5 dBm, the slow corner was already 1.15 dB compressed
at the first step. There the gain falls by 1.0 dB between -20 and -10 dBm available and
then holds within 0.2 dB up to -4 dBm before the hard limit, while the typical corner loses
only 0.6 dB before its hard limit near -1 dBm. Fix: the steps start at -20 dBm, 2 dB apart,
after a small-signal step at -35 dBm. The model's single tanh matches the first 1 dB
crossing, so at the slow corner it compresses harder than the transistors above its P1dB.

Trim with a ratio-set bias
--------------------------

The bias was redesigned so that the code-0 current is set by the ratio of the reference
arrays to the stage arrays, and only the DAC's share of the drive follows the rppd sheet. The
gain of the stage still flattens as its current rises, and the ratio of the largest step at
fast to the span at slow became the figure to beat: a step of at most 0.45 dB with a span of
at least 4.3 dB needs 0.105 or less. Each attempt below was simulated with the trim picker at
27 C and 1.5 V (`python3 -m bidiramp.trim trim --corner CORNER`) on a netlist made of the
extracted core of the previous bias, with its bias devices taken out and the new bias cell
put in as a schematic. On the 7-unit version that netlist and the drawn, extracted core gave
the same trimmed codes and the same steps and spans to 0.01 dB at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - attempt
     - largest step, fast
     - span, slow
     - step over span
     - what went wrong
   * - DAC current added to the reference (the old dumped DAC), 5 or 6 reference units, rppd
       of 92 to 160 ohm to the stage's bias node
     - 0.33 to 0.58 dB
     - 2.75 to 4.47 dB
     - 0.121 to 0.137
     - The reference current rises with the code, which adds a step that shrinks as the code
       rises, on top of the flattening gain.
   * - DAC carved from the bank, so the reference current is fixed; 40 um DAC steering and
       2 um unit switches
     - 0.43 to 0.51 dB
     - 3.44 to 4.19 dB
     - 0.113 to 0.135
     - At ss, 85 C and 1.425 V and code 15 the unit sources kept 0.12 V (operating point), so
       the top codes lost current at every corner.
   * - The same with 240 um DAC steering, 8 um unit switches and 320 um bank steering
     - 0.475 dB
     - 4.45 dB
     - 0.107
     - K fell to 1.009 at slow (code 15, -40 C) and to 0.90 with fast transistors and slow
       passives, because the top codes now reach 1 to 1.5 dB more gain.
   * - A 5 ohm rsil base stop in each stage, bank raised to 0.98 mA to keep the code centred
     - 0.456 dB
     - 4.16 dB
     - 0.110
     - K rose to 1.15 at slow and 1.07 with fast transistors and slow passives. Over 8 mismatch
       samples the 7-unit reference arrays spread the direction balance to 0.80 dB in fast
       sample 2, where the reverse direction trimmed to 8.49 dB.
   * - 14 reference units a direction on a 2.2 mA bank
     - 0.456 dB
     - 4.16 dB
     - 0.110
     - Kept. The balance stayed within -0.20 to +0.32 dB over 8 fast samples, at 1.3 mA more
       supply current than the 7-unit arrays.

An rsil of the same 150 ohm between the reference and the stage's bias node gave 0.112 with
the step and span of the rppd, because its sheet spreads by 14 % against 10 %, but its
temperature coefficient of +3100 ppm/K moves the DAC's step by about 20 % over -40 to 85 C
and the trimmed gain by about 0.8 dB with it, so the rppd was kept. A lower bank current
improved the ratio a little (0.121 at 0.6 mA against 0.135 at 0.9 mA with the narrow
switches), but put the trimmed code at slow on code 14 or 15.

Sign-off run too long after the bias redesign
---------------------------------------------

The extracted core is flat, so every MOS finger is a device of its own in every simulation,
and the redesigned bias first came out with 699 MOS in the extracted core against 509 for the
7-unit version. A trim search at tt (`python3 -m bidiramp.trim trim --corner tt` on the
extracted core) took 375 s. Drawing the bank, the steering pfets and the DAC cells in fewer,
wider fingers (same widths) brought the core to 318 MOS and the search to 148 s, with the
same trimmed code and gains within 0.1 dB. The clean-clone CI run of a6524ca on that core
still spent 3123 s on the macro's sign-off: the transient benches grew most (toggle 21 to
26 minutes a corner, swing about 11), and at the slow corner every forward operating point
falls back from dynamic to true gmin stepping, and some to source stepping, so the slow
mismatch samples, eight more of which the held-code rows added, are the longest searches (350
to 610 s).

Fix: the headers (30 fingers of 40 um), the bank (20 of 67 um) and the steering pfets (80 um
fingers) were drawn with still longer fingers, which brought the extracted core to 212 MOS.
Run side by side on the same machine, a trim search at tt took 98 s of CPU against 156 s for
the 318-MOS core, and the power bench 80 s against 126 s, with the same trimmed code and the
gains within 0.04 dB.

Forward operating point at the slow corner
------------------------------------------

At ss and wcs, 27 C and 1.5 V every forward point of a trim search failed dynamic gmin
stepping and fell back to true gmin or source stepping, so a slow search took 164 s of CPU
against 97 s at tt, and slow sample 7 took 233 s. The reverse points converged at once. An
operating-point dump of both directions at code 1 shows one node that differs between them
besides the mirrored control and stage nodes: NORM, the node between the two series pfets of
the IDLE NOR gate in bda_bias (MNA and MNB). In forward, MNA is off and MNB has its source
on NORM and its drain on the low IDLE, so NORM is held only by about 48 fA of leakage and
settles near 0.48 V, as the inner node of any NOR stack does. Dynamic gmin stepping ends at
the default gmin of 1 pS, where that node sits near 48 mV, and the last Newton solve without
the shunt cannot move it by 0.43 V. A 1 Tohm resistor on NORM (a diagnostic, not kept) let
dynamic gmin complete in 191 iterations.

Guesses do not fix it, because a nodeset acts only in the first gmin step. A nodeset of every
node from the converged forward solution still failed, and without noopiter the direct
Newton solve ran into NaN. Fix: the trim deck sets ``gmin=1e-13``, a tenth of the default,
so the stepping ends where NORM is within a few millivolts of its solution. Every point then
takes dynamic gmin. The trim, hold and DAC sweeps and the model's block deck share that
deck. The other benches keep the default and still fall back at slow, which costs time and
not accuracy.

Full searches, ``python3 -m bidiramp.trim trim`` on the extracted core, run side by side on a
loaded machine, so the CPU times vary by about 10 %:

.. list-table::
   :header-rows: 1

   * - run
     - default gmin, CPU
     - gmin 1e-13, CPU
     - largest gain difference
   * - slow
     - 164 s
     - 64 s
     - 0.00037 dB (forward code 1, which had converged through source stepping)
   * - slow, sample 7
     - 233 s
     - 58 s
     - 0.00027 dB
   * - tt
     - 97 s
     - 90 s
     - 0.00001 dB
   * - fast
     - 111 s
     - 101 s
     - 0.00001 dB

Other attempts at slow, each a full search: a nodeset on NORM alone (81 s, every forward
point still through true gmin), ``gminsteps=10`` (137 s, source stepping for 31 of 32 points),
source stepping alone (114 s), ``itl1=400`` (185 s, no change), and the interlock nodesets
removed (323 s, every forward point through source stepping).

Trim code found without the full table
--------------------------------------

Every bench that needed the trimmed code ran the full search of 32 points first, so one
sign-off ran about 60 full searches. The hold, S-parameter, noise and toggle benches and the
model's block deck now find the code with a short search. A bisection on the mean of the
two directions finds where it crosses 9 dB, and neighbours are added only while one of them
could still beat the best code so far, since the worse direction's miss is never less than
the mean's. It picks the same code as the full table whenever the mean gain rises with the
code, and fails when a run's gain does not rise over the codes it ran. A short search runs 4
to 6 codes (8 to 12 points). A hold run at slow took 36 s of CPU against about 150 s for the
full search and hold before. The trim bench keeps the full table, because the step and span
need every code.

Model fitted at four codes
--------------------------

The model's two-ports are now fitted at codes 0, 5, 10 and 15 with common poles and taken
between them in straight lines. With the five second-order sections of the one-code fit, the
fit over all four codes missed the transistors' gain by up to 0.33 dB at the fitted codes
(tt, ``python3 -m bidiramp.model --corner tt``), and several port terms came out with a
negative capacitance (a negative s term in yaa or ybb). In the Verilog-A model's transient
that negative capacitance made the port voltages grow by orders of magnitude each time step,
and ngspice stopped with "timestep too small" at 29 ps. Fix: seven sections, which took the
gain error at the fitted codes to 0.019 dB (six gave 0.10 dB, eight 0.024 dB), and a port
term whose s term would come out negative is fitted without it. The section count was chosen
on the fitted codes' error. The errors at the check codes 3 and 12 at tt were computed in the
same pass, so tt is not a held-out result for that choice (0.61, 0.13, 0.064 and 0.052 dB
largest error for five to eight sections), while slow and fast were first run afterwards.

Compression runs of the model
-----------------------------

A compression run at one code, with the tone stepped from -20 to +6 dBm available, took
214 s of CPU at tt with two or three other runs beside it and about 6 minutes with ten runs
sharing eight cores, and the model needs one at each fitted code. Past the 1 dB point the stage clips
and ngspice's steps shrink to a quarter of a picosecond: in a run to +12 dBm, 11,362 of its
16,209 time points fell in the last 3.5 ns. Attempts:

.. list-table::
   :header-rows: 1

   * - attempt
     - result at tt, code 10, forward
   * - steps of 0.25 ns instead of 0.5 ns
     - 117 s, but every step read about 0.13 dB low, and the output P1dB came out 6.41 dBm
       against 6.60 dBm, because the bias has not settled after a step
   * - KLU instead of Sparse 1.3
     - no faster: 179 s of CPU to reach 7.85 ns, where Sparse had taken about 156 s to 7.5 ns
   * - a 4 ps largest step
     - no faster over the first 2.2 ns (stopped there), because below the 1 dB point the error
       control already holds the step near 1.5 to 1.9 ps
   * - runs of steps each from 0 dBm up, only while short of the 1 dB point
     - each run costs an operating point and a 1 ns reference, and still runs past the point
   * - one run stopped after each step (``stop when`` and ``resume``), and resumed only while
       the output's RMS over the step's last four periods stays within 1 dB of the first step's
     - kept: 135 s, output P1dB 6.596 dBm against 6.597 dBm for the full run

Only the forward direction is run in compression, and both directions' limits are set to its
output P1dB. The nominal core draws its two stages a half-turn of each
other, and its two directions' gains differ by 0.015 dB at tt. The wideband sweeps of the
fitted and check codes moved into the block deck, where each code already has its operating
point, so that they cost no run of their own.

Transient lengths of the toggle and swing benches
-------------------------------------------------

Each transient was cut to what its figures need, and every figure was compared with the
settings before, at tt (code 10 for the toggle, code 15 for the swing) and then at slow and
fast, with ``python3 -m bidiramp.bench`` on the extracted core.

The toggle bench keeps its 72 ns and its 2 ps step. In the driven windows the step is already
set by the error control (1.73 ps median), and the gain is still rising at the end of each
20 ns window as the new stage heats (0.004 to 0.009 dB/ns), so the window's length is set by
the final gain and not by the settling (4.7 to 6.8 ns). The 15 ns quiet windows read a port
that is still drifting after the edge, and a shorter window reads more of that drift:

.. list-table::
   :header-rows: 1

   * - toggle setting
     - gain_fwd_db, gain_rev_db
     - ring_mv
     - CPU at tt
   * - 2 ps, 20 ns driven, 15 ns quiet (kept)
     - 8.718, 8.796
     - 0.0101 (slow 0.0098, fast 0.0112)
     - 599 s
   * - 3 ps largest step
     - 8.719, 8.798
     - 0.0101
     - 583 s
   * - 19 ns driven, 14 ns quiet
     - 8.716, 8.792
     - 0.0110
     - 561 s
   * - quiet windows of 13 ns and 12 ns, read from the kept run's waveforms
     -
     - 0.0120 and 0.093 at tt, 0.182 and 1.044 at slow
     -

The swing bench keeps its two 14 ns runs and its 10 to 14 ns window, in which the active
stage is still heating (veb_idle_v falls by about 1.3 mV/ns). Its step goes from 2 ps to 3 ps.
On the way a reading error was found in idle_ua: the idle emitter inductor carries about
0.9 mA at 16 GHz, and ``meas avg`` started at the first time point inside the window rather
than at 10 ns, so a part-step of RF current biased the average by up to 0.07 uA at 2 ps and
0.1 uA at 3 ps. A flat corner of the EN source at 10 ns now puts a time point on the window's
start. With it, the figures at 2 ps and 3 ps steps agree within 1 mV and 0.004 uA:

.. list-table::
   :header-rows: 1

   * - swing, tt
     - idle_ua
     - vce_peak_v
     - veb_idle_v
     - vbe_idle_peak_v
     - port_peak_v
     - CPU
   * - 2 ps, before
     - 0.0304
     - 1.6911
     - 0.2932
     - 0.2586
     - 0.3089
     - 210 to 236 s
   * - 2 ps with the time point at 10 ns
     - 0.0447
     - 1.6910
     - 0.2932
     - 0.2586
     - 0.3089
     - 218 s
   * - 3 ps with the time point (kept)
     - 0.0418
     - 1.6910
     - 0.2926
     - 0.2586
     - 0.3085
     - 149 to 180 s
   * - 4 ps with the time point
     - 0.0414
     - 1.6909
     - 0.2912
     - 0.2586
     - 0.3077
     - 131 to 138 s

At slow the kept setting moves vce_peak_v from 1.5949 to 1.5951 V, and at fast every voltage
by 0.9 mV or less. The 4 ps step read veb_idle_v 2.1 mV low at fast and 1.5 mV low at slow,
so it was not kept. With ``python3 -m bidiramp.bench`` on the extracted core idle_ua reads
0.042, 0.027 and 0.046 uA at tt, slow and fast, against 0.030, 0.025 and 0.037 uA with the
old window start. The sign-off run of 71dc2f2 read 0.091, 0.183 and 0.201 uA with the same
deck, on its own extraction and header, against 0.106 uA at tt and 0.235 uA at slow in the
run of a6524ca. The figure is the average of an RF current of about 0.9 mA, so differences of
a tenth of a microampere are at the level of the integration's own error, against a 1 uA
limit. Those times were taken on a loaded machine, where the same deck varied by about 10 %.

Model's compression between the fitted codes
--------------------------------------------

With its limit taken in a straight line between the fitted codes, the model put the output
P1dB at the slow corner's trimmed code 13 at 2.30 dBm (clean-clone CI run of 71dc2f2), while a
compression run of the transistors there gave -0.55 dBm. At slow the transistors' P1dB is
7.30, 6.65, 5.55 and -0.82 dBm at codes 0, 5, 10 and 15, so it falls by 6 dB from code 10 to
code 13 and then flattens, which no straight line between codes 10 and 15 follows. At tt and
code 12 the same straight line gives 5.20 dBm against 5.86 dBm on the transistors (the model's
card of that run, taken through its describing function). Fix: the trimmed code is run in
compression too, and the limit is bent towards its value between the two fitted codes around
it. Fitted again on the blocks of the same run with the run at code 13 added, the model gives
-0.58 dBm there. It costs one more compression run at each corner whose trimmed code is not a
fitted code.

Sign-off time with the per-code model
-------------------------------------

The aim was at most 100 core-minutes of user time and 20 minutes of wall time on 8 cores, from
153 core-minutes and 23 minutes at dd2e031. Clean-clone runs of ``bash .ci/run``, each on a
machine with nothing else running:

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - user time
     - what changed
   * - 71dc2f2
     - 1614 s
     - 168.1 core-minutes
     - short search, slow operating point, swing step, model fitted at four codes
   * - 7a975aa
     - 1535 s
     - 165.1 core-minutes
     - the model's compression also at the trimmed code
   * - f507d1a
     - 1402 s
     - 156.8 core-minutes
     - tidying only, with every figure the same as in the run of 7a975aa
   * - bed642e
     - 1206 s
     - 131.5 core-minutes
     - the stage arrays' strips 0.03 um narrower (Metal2 strips beside the npn13G2 emitter
       pads, below), on another machine than the three before

No run meets the aim. The first three cost more than the run of dd2e031; the spread between
7a975aa and f507d1a, with the same figures, is run-to-run variation. The run of bed642e ran the
same benches on a machine of a later session, so its lower time measures the machine as much as
the change. Time spent in
each bench's runs in the run of 7a975aa, taken from the run folders' file times and added over
the runs (so a run that waited for a core counts its wait too, and the sum, 187 minutes, is
above the user time):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes
   * - model
     - 3
     - 55.0, of which 47.6 in 14 compression runs
   * - trim
     - 27
     - 46.3
   * - toggle
     - 3
     - 40.2
   * - swing
     - 3
     - 26.5
   * - hold
     - 20
     - 11.3
   * - the rest
     - 14
     - 8.1

The hold runs took 11 minutes against 39 before, and the S-parameter and noise runs 4 against
9.5, so the short search saved what was expected of it. The model's compression runs added
about as much again. CPU time on this machine also depends on how many runs share it: the
swing deck took 150 to 180 s of CPU with two other runs beside it and about 6 minutes a corner
in the sign-off, and a compression run at tt and code 10 took 214 s with two or three other
runs beside it and about 6 minutes with nine others. An estimate from the single runs timed
while this work was done, most of them beside two to four other runs, puts one sign-off's runs
at about 120 CPU minutes when few run at once (trim 38, toggle 30, model about 25, hold 10,
swing 8 and the rest about 9). So even without the model's compression the aim would need a cut
in the trim or toggle runs, which neither the short search (the trim bench keeps its full
table) nor the transient lengths (design failure notes above) could give.

Metal2 strips beside the npn13G2 emitter pads
---------------------------------------------

The kit's rule M2.e asks 0.24 um of space beside a Metal2 line wider than 0.39 um over a
parallel run of more than 1.0 um. The kit's npn13G2 cell has its emitter pad on Metal2, 1.85 um
wide, reaching 0.785 um from the emitter on the base side and 0.77 um on the collector side.
The stage arrays' collector and base strips started 1.0 um from the emitters, which kept the
plain Metal2 space (M2.b, 0.21 um) but left 48 spaces of 0.215 and 0.23 um against M2.e in the
drawn core of a3b407e. The sign-off's DRC, which runs the kit's KLayout deck, reported none, and
neither did the kit's ``run_drc.py`` with its full rule set.

Fix: the strips and their vias start 1.03 um from the emitters, 0.245 and 0.26 um from the
pads. ``make wide-space`` (``bidiramp/wide_space.py``) checks Mn.e on Metal2 to Metal5 in
``make check``, and its test draws the core with the old strips (a planted patch) and finds
their spaces. In the extraction each emitter's capacitance to its base and to its collector's
port fell by 0.6 fF. The clean-clone CI run of bed642e trims tt to code 10 at 8.92 and 8.93 dB,
forward and reverse, against 8.89 and 8.91 dB in that of f507d1a, picks the same code at each
corner (10, 13 and 9 at tt, slow and fast), and misses the same row, trim_span_mismatch, at
3.88 dB.

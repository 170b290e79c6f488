Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure
is from schematic transistors unless it says extracted. The held-switch ``.ac`` runs named below were scratch
decks of the mixer (switches held on), its series inductors, the pre-PA and the PA
driver, driven in phase on I and Q so that the summing node sees the upper sideband,
and are not kept in the repository.

Pre-PA gain at 0.1 GHz far above the gain at 2 GHz
--------------------------------------------------

With the 10 kohm feedback resistor of the first plan, a held-switch ``.ac`` gave
25 dB at 0.1 GHz and 15 dB at 2 GHz at typical, and 14 dB more at 0.1 GHz than at
2 GHz at slow. The self-biased inverters have a low-frequency gain near
20, and their summing node rolls off from 300 to 500 MHz, so the response falls all
the way from 0.1 to 5 GHz. The feedback resistor carries no DC, so it only sets the
low-frequency gain. We lowered it to 1 kohm (rppd, 0.5 by 1.9 um). The same ``.ac``
then gives 0.5 dB (typical) and 4.3 dB (slow) between 0.1 and 2 GHz, and the 7.35 pF
coupling capacitor trims the low end, because the input impedance of the amplifier
is now low.

Conversion gain short at the slow corner
----------------------------------------

The first cut gave 5.45 dB at slow against the 8 dB limit (``signoff run``, schematic),
while typical gave 9.40 dB. At slow (1.08 V, -40 C) Vtn + abs(Vtp) of the inverters
takes almost the whole supply, each inverter draws about a fifth of its typical
current, and the summing node is limited by gm over its capacitance. In the
held-switch ``.ac`` with 0.2 um inverters, the gain from the inverter gates to the
summing node at 2 GHz was 16 dB at typical and 11 dB at slow. Wider inverters did not
help, because their Miller input capacitance loads the mixer network by as much as
their gm adds (80/120 um was the best of 60/96 to 200/320 um at 0.2 um). Moving the
NMOS to 0.3 um, where its threshold falls most, and the PA input inductors to 3 nH
took slow from 4.53 dB to 5.45 dB, still short.

The fix splits each inverter's gates. The NMOS gate stays self-biased through the
feedback resistor, and the PMOS gate is AC-coupled from the same input and biased
from a PMOS diode fed by the bias tree, so the inverter current is set by the mirror
and no longer by the threshold stack. The attempts below are scratch runs of the
``gain_2g`` deck (2 GHz LO, 200 MHz baseband, 10 mV) at tt, slow and fast, on
schematic transistors. The decks are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt
     - tt (dB)
     - slow (dB)
     - fast (dB)
   * - 1: split gates, 2 mA a inverter, first-cut sizes and 1 kohm feedback
     - 9.36
     - 8.41
     - 8.17
   * - 2: the same at 3 mA and at 4 mA
     - 9.88, 9.90
     - 8.51, 7.88
     - 8.87, 9.14
   * - 3: longer channels at 3 mA (NMOS 0.5 um, PMOS 0.35 um, same W/L)
     - 7.02
     - 5.82
     - 5.96
   * - 4: shorter channels at 3 mA (NMOS 53/0.2 um, PMOS 78/0.13 um)
     - 10.76
     - 9.26
     - 9.85
   * - 5: attempt 4 with 1.5 kohm and with 2 kohm feedback
     - 11.65, 12.07
     - 10.09, 10.47
     - 10.80, 11.26
   * - 6: attempt 5 at 2 kohm without the footer switch
     - 12.97
     - 11.67
     - 12.07
   * - 7: attempt 6 with the PA cascode widened from 150 to 300 um
     - 13.33
     - 12.50
     - 12.31

More current stopped paying beyond 3 mA (attempt 2), because the summing node is
limited by its capacitance and not by gm. Longer channels lost on the same count.
Once the current no longer depends on the thresholds, the feedback resistor can be
raised, and at 2 kohm the gain at 0.1 GHz stays within 2.5 dB of the 2 GHz gain at every
corner (2.43 dB at slow in ``make check``, core extracted). The footer switch cost its source degeneration, and power-down is now done
at the gates. In the first cut the PA bottom device sat 10 mV above its Vdsat at
slow, and the wider cascode moves that to 79 mV, so attempt 7 gains at every corner.
Attempt 7, with the final device rounding, gives 13.54, 12.67 and 12.56 dB in
``signoff sim`` on the schematic. The first drawn core gave 13.10, 12.14 and 12.16 dB
on its extraction in ``signoff run signoff/tx_core.toml``, and the final ``.ci/run``
gives 13.16, 12.16 and 12.32 dB with the core's LO wiring balanced.

PMOS gate bias slow to wake
---------------------------

With a 150 uA diode and a 1.35 pF decoupling capacitor, ``startup`` gave 127 ns at
slow, against the 150 ns limit and far from the 30 ns the wake-up budget wants for
the pre-PA. In power-down the four PMOS gates sit at vdd, and on enable the diode
current alone pulls their 2.4 pF coupling capacitors down by about 0.8 V, so the
start is slew-limited. The bias tree now feeds the diode 450 uA (nine reference
units), the diode is 12 um wide to keep the 3 mA per inverter, and the decoupling
capacitor is 0.6 pF. ``startup`` gives 59 ns at slow, and ``transmit`` settles in
115 ns at slow and 98 ns at fast.

Sequencer flops unknown after reset
-----------------------------------

The first ``transmit`` run gave lo_en 80 ns after enable instead of 40 ns. The bench
held rst_n low from time zero, and Icarus sees no falling edge on an input that starts
low, so the asynchronous reset never fired and the flops stayed unknown until the
sequence flushed them. The benches now give a reset pulse (high, low from 1 to 5 ns,
then high), as a power-on reset does.

Loop gain read at one inverter gate
-----------------------------------

The first stability bench cut the loop between one feedback network and its
inverter. At low frequency the other inverter on the same summing node is then a
diode-connected load, so the cut loop showed a gain near one and no crossing at all.
The probe now cuts both feedback networks of one output off the inverters at the
summing node, which gives a low-frequency loop gain of 27 dB and a crossing near
240 MHz at typical. The sign of Tian's formula was checked on an ideal inverting
amplifier with a known loop gain of 100 before it was used here.

Synthesized clock gate draws current while idle
-----------------------------------------------

The OR-type clock gate maps in Yosys with ABC to ``sg13g2_nand2b_1`` with clk on its
inverted input. That cell's inner inverter toggles with clk while the gate is closed.
In a scratch ngspice run of the mapped netlist as kit-cell transistors, with clk
running and enable low, the sequencer drew 0.52 uA at fast (1.32 V, 85 C), over its
0.5 uA share, and 0.24 uA, all leakage, with ``sg13g2_or2_1`` put in by hand.
Under ``SYNTHESIS`` the RTL now places ``sg13g2_nor2_1`` and ``sg13g2_or2_1`` by hand,
with clk on the OR gate's A input, and the flow keeps both (dont_touch). The flow
script fails unless the routed netlist has that OR gate with clk as its only load. In
the ``powerdown`` run at fast the synthesized sequencer drew 0.27 uA and its four
output buffers 0.08 uA (a scratch copy of the deck with a sense source on each), of
which about 4 nA comes from clk.

Clock-gating check lost in a timing loop
----------------------------------------

The busy term runs from the flops through the NOR and the OR gate into the flops'
own clock, which is a combinational loop for OpenSTA. It always cut the loop at the
NOR's busy input, so no path reached the inferred clock-gating check at the OR gate,
even with the check enabled. Its dynamic loop breaking did reach the check, but it
dropped the clock of one flop and gave the NOR arc no delay. ``flow/timing.tcl``
therefore times the enable at the OR gate from OpenSTA's own arrivals and arc delays
(derated) against the falling and the next rising clk edge, and fails if the loop is
cut anywhere else.

PA gate bias slow to settle after pa_en
---------------------------------------

With 5.4 pF coupling capacitors, a scratch run of the bias tree into the PA driver
took 117 to 129 ns for the PA gates to come within 1 % after enable, against the
50 ns the wake-up budget allows. In power-down the gates are grounded, and on
enable the 200 uA from the bias tree has to charge both coupling capacitors
through the 2.5 kohm resistors, so the charge is current-limited. The capacitors
are now 3.75 pF, still over 10 times the gate, and ``transmit`` settles in 99 to
113 ns from enable at the three corners.

LO buffer low level too high at fast
------------------------------------

With the planned 130 ohm loads, a scratch run of the LO buffer at fast gave a low
level of 0.57 to 0.59 V, above the 0.55 V that keeps a mixer switch nearly off.
The LO inputs are DC-coupled with only 0.4 V of swing, so the off side of the pair
still carries 10 to 20 % of the tail at fast. The loads are now 150 ohm, which gives
0.536 V at fast, and the tail ratio is 68 instead of 60 because the tail has only
about 0.27 V across it at typical.

LO feedthrough from the first core layout
-----------------------------------------

With the first layout of the core, ``signoff sim signoff/upconverter.toml sideband
--corner tt --samples 0`` gave -16.2 dBc of LO feedthrough without mismatch, against
-57 dBc on the schematic. A double-balanced mixer cancels the LO only when each output
sees the same capacitance to both phases of an LO pair. In the extraction the top LO
bus (lo_qn) ran beside the first output bus (mix_ip) for 73 um at 1 um on Metal4, which
gave 4.11 fF against 0.36 fF from lo_qn to mix_in, and two baseband risers ran beside LO
risers on Metal5. A vss track now lies between the LO buses and the output buses, a vss
riser between each baseband and LO riser, and the LO buses are ordered so that each
pair sees the same surroundings. The worst imbalance within an LO pair is now 0.011 fF,
and the same bench gives -62.4 dBc.

LO feedthrough under mismatch
-----------------------------

The first cut gave -22.0 dBc worst of 30 samples against the -35 dBc stretch row, with
-62 dBc without mismatch. Scratch runs of the ``sideband`` deck on the first cut's
schematic (kit mismatch libraries, seeds 1 to 30, the drawn values of every device
outside one block put back to nominal with ``alter`` before the transient) gave
-21.8 dBc worst with mismatch in the mixer switches alone. Within the switches, the
drawn channel length sets it (-21.9 dBc with only the length draws kept), far ahead of
the threshold (-45.4 dBc), width (-56.9 dBc) and mobility (-58.3 dBc) draws. The kit
draws one length error for each instance, so a switch of eight fingers written as one
instance gets one draw, while the same switch as separate instances averages them.
With each switch split into 16 instances the worst of 30 was -33.9 dBc, and mismatch
in any other block alone then gave -61.6 dBc or better. With 64 instances it was
-33.6 dBc, still set by the length draws (-35.8 dBc with only those kept, against
-48 dBc for the threshold and width draws).

The extraction writes every finger of the drawn core as a device of its own, so the
chain runs see the averaged case. With the core extracted, ``make check`` gave -33.1 dBc
worst of 30 (8 of 30 samples above -35 dBc) and the sideband row -40.7 dBc. Two more
devices in the bias tree (the stacking switches below) move every later device's draw
for the same seeds, and the final ``.ci/run`` gives -29.8 dBc worst of 30 (3 of 30 above
-35 dBc) and -39.4 dBc for the sideband. The worst of 30 moves by a few dB with the draw
order, and no change of the switches in these runs reached -35 dBc, so the stretch row
stays open. With every drawn block extracted, the receive mixer among them, the
clean-clone run of commit afbc0e1 gives -30.9 dBc worst of 30 (3 of 30 above -35 dBc)
and -36.0 dBc for the sideband.

The mechanism, from scratch runs that moved one switch at a time on the first cut's
schematic: the kit draws a 2 nm length error for each device whatever its width, and
the channel length sets the gate charge that the LO pumps into each mixer output. The
two switches on an output are driven in antiphase, so their charges cancel at f_LO only
when their lengths match. One switch 2 nm long gave -37.1 dBc, and one switch's
threshold moved by its own sigma (1.9 mV) gave -59.4 dBc. The common-mode LO at the
summing node was 0.2 mV at most, so pre-PA and PA mismatch play no part.

The next step is a mixer of more, narrower devices. The core's schematic with each
switch written as 24 separate devices of 2 um (48 um in all) gave -33.6 dBc worst of 30
on the schematic, with the gain at 2 GHz up by 0.1 to 0.26 dB and the 5 GHz flatness
down by up to 0.68 dB at slow. It needs the core redrawn with those devices kept
separate, interleaved across the four switches of a quad, and the extracted device
count checked, so it is not in this design. Adding 1 pF across each baseband pair on
top of 64 devices of 1 um reached -37.8 dBc on the first cut, but took the 1 dB point
at slow to -3.74 dBm, within 0.26 dB of its limit.

Pre-PA sink leaking in power-down
---------------------------------

With the pre-PA sink on its own mirror, ``make check`` gave 3.97 uA in power-down at
fast, against 1.92 uA before. The 90 um sink had its gate grounded but the whole 1.32 V
across it at 85 C. A switch of 5 um a unit now stacks it when off, with a copy in its
diode so that the mirror still matches, and ``powerdown`` gives 1.94 uA at fast.


Receive gain lost to charge sharing in plain quads
--------------------------------------------------

A scratch copy of the receive mixer with two plain 50 % quads (eight 16 um switches,
and eight more hanging off the LO lines with one side open so that each line carried
the same gate) gave -7.42 dB of receive gain at tt and -7.99 dB at slow in the
``gain_2g`` deck, against -3.52 and -3.04 dB for the 25 % branches of the same size.
In a plain quad each input node always reaches one I pin and one Q pin. At every
quarter boundary the pin that joins arrives with the opposite sign, and the two 1 pF
pins share their charge through the switches before the source can recharge them.
The mixer now uses 25 % windows, each branch an I-gated switch in series with a
Q-gated one, so no two pins ever meet.

Receive image sign
------------------

The first receive netlist sent rf_p to rx_qp in the quarter where lo_i and lo_q are
both high. With lo_q lagging lo_i, that makes rx_i + j rx_q turn at -f_BB for an input
at f_LO + f_BB, so the wanted tone would have read as the image. The Q pins are now
crossed in quarters 1 and 3, and the ``gain_2g`` deck reads the image at -83 dBc at tt
with no mismatch. A slip of one gate onto the wrong Q line gives -15 dBc (the planted
fault ``rx_gate_slip``), so the project holds the image without mismatch at every
corner as its own row, beside the 30-sample row at typical.

Receive noise figure over its limit at fast
-------------------------------------------

The first cut (16 um switches, 1 kohm bias resistors) gave a noise figure estimate of
10.07 dB at fast in ``receive_noise``, against 7.85 dB at tt. The estimate holds the
quarter-0 switches on, so the two series switches of each side sit in the signal path.
The run's noise summary put about 79 % of the added noise at the output in those four
switches, 17 % in the bias resistors and 5 % in the 20 kohm load. At fast the switches
have the least gate drive and the highest temperature. With 20 um switches the same
bench gave 9.40 dB, and with 2 kohm bias resistors as well 8.74 dB at fast, 6.66 dB at
tt and 4.84 dB at slow. The wider switches cost 0.09 dB of transmit gain at slow and
85 C (8.97 to 8.89 dB), so we stopped at 20 um.

Transmit bench too slow for the README's main job
-------------------------------------------------

``make typical`` runs the ``transmit`` bench, the whole chain with the sequencer in
``d_cosim``, and it took 25 minutes on one thread. Loading ``d_cosim`` makes ngspice
set trtol to 1 for the whole circuit instead of 7, which nearly doubles the number of
time points in a deck that is mostly analog. The deck also ran 400 ns and kept every
node, although the envelope measurement needs only 150 ns after the 20 ns enable, a
50 ns settled window and a 20 ns guard. The deck now sets ``xtrtol=7``, stops at 240 ns
and saves only the outputs and the sequencer's pins.

On commit d9b699e at tt, ``signoff sim signoff/upconverter.toml transmit --corner tt``
took 1263 s of CPU time and 2.1 GB of memory with the old settings (a scratch copy of
the deck) and 403 s and 0.16 GB with the new ones (``/usr/bin/time``, both at once on
the same machine). Both gave 95.26 ns of settling, 119.15 ns to ready and 15.26 dB of
gain, so the measurement did not move.

Compression record rejected for a repeated time stamp
-----------------------------------------------------

A scratch run of the ``compression`` bench stopped in the record reader with a time
stamp that repeated with other values. ``wrdata`` writes few significant digits by
default, so two close time points of a small step print alike. Every deck that writes
a record now sets ``numdgt=16``. The reader keeps one of two rows that repeat exactly
but still fails on a repeated time with other values. ``tests/test_records.py`` holds both cases and checks
that every deck that calls ``wrdata`` sets the digits.

tx_core configuration without the receive mixer
-----------------------------------------------

The first CI run with the receive mixer stopped in ``signoff/tx_core.toml``, whose
``gain_2g`` bench failed at every corner with an unknown subcircuit ``rx_mixer``. The
chain fixture now instantiates the receive mixer, but that configuration lists its
undrawn blocks by hand and did not include ``netlist/rx_mixer.spice``. It does now, and
the clean-clone run of commit 84748b4 passes both configurations.

Receive common mode overshoot at wake-up
----------------------------------------

The review of the built receive mode found that the common-mode source overshoots when
bias_en rises. The copy's load is tied to vdd before its current unit conducts, so the
follower's gate sits at vdd and drives the common mode to about 0.43 V at slow. Its
sink is one unit, which works in triode at slow, where the common mode settles at
46 mV, so it pulls the switched side back slowly. ``receive_settle`` at slow in the
clean-clone run of commit 84748b4 gives 129 mV at lo_en against 48 mV 150 ns after
enable, and the baseband still settles within 1 dB in 42.8 ns.

A scratch run of the receive-only wake-up with a static LO (schematic blocks) showed why.
The bias tree's current reaches the mixer's ib about 11 ns after bias_en, after a short
spike while ib's parked charge is shared. In between, the copy's unit is off, its
output sits at vdd and the follower drives the common mode up, and once the current
arrives the one-unit sink, at 37 uA in triode, takes some 80 ns to let it down. The
same run also showed that the copy sat 91 mV below the LO's mid level at slow and
37 mV below at fast. Its 34 loads assumed 68 tail units, while the LO tail as drawn
(17 fingers of 13 um) carries about 56, 60 and 63 units at slow, tt and fast.

We changed three things. A hold node is precharged in power-down, grounds the
follower's gate while high, and is discharged through a 0.6 pF capacitor by one unit
on the mirror's gate, so the follower starts only once the copy carries its current.
The copy is now 30 loads long. The follower's load is a 2 kohm resistor, because the
common mode is only about 0.09 V at slow, too little for any current sink to stay
saturated. The resistor carries about 40, 120 and 220 uA at slow, tt and fast. In the
scratch run the common mode now peaks at 0.117, 0.250 and 0.400 V and settles at
0.089, 0.237 and 0.400 V at slow, tt and fast, against a 0.43 V peak and 0.048 V before
at slow. ``receive_settle`` at slow on the schematic blocks then gave the switched side
67 mV at lo_en and 88 mV 150 ns after enable, with a peak of 92 mV. The remaining shortfall
at lo_en is the switched side's 2 kohm and 3.75 pF still charging, and the dip when the
LO buffers start. The project now holds the switched side's overshoot to 25 mV at every
corner (``rx_cm_overshoot``), and every receive row was taken again at the new common
mode (Design review, finding 23).

Transmit gain thin at 85 C and low supply
-----------------------------------------

The worst crossing of the receive-mode design was ss, 1.08 V, 85 C with best-case
passives, at 8.49 dB against the 8 dB limit, and the blocks still to be drawn will add
wiring on the LO lines and the PA gates. Holding one block's devices at -40 C while the
rest ran at 85 C put most of the hot loss in the PA driver (+1.58 dB when cold), and 20 %
more PA current gave only +0.10 dB. A probe of the same run showed why: the 150 um PA
device needed 0.76 V on its gate for its 10 mA at 85 C, so it ran at a high overdrive and
a low gm for its current.

The levers below are scratch runs of the ``gain_2g`` deck through a scratch configuration
that adds the crossing as a corner (``signoff sim``, core extracted, the other blocks
schematic, no wires between blocks), on the circuit of commit dcf8ccc with one change at
a time. The 6 GHz column is ``flatness`` at the slow corner, where the stretch row is
tightest (-4.91 dB as landed).

=====================================================  ===========  ===========
Change                                                 Hot (dB)     6 GHz (dB)
=====================================================  ===========  ===========
none                                                   8.49         -4.91
PA input series 4 nH, or 5 nH (3 nH as landed)         8.81, 9.10
mixer series 2.5 nH (2 nH)                             8.48
PA shunt peaking 0.8 nH, or 1 nH (0.5 nH)              8.77, 8.98
PA bottom 120 um at the same current (150 um)          7.60
PA loads 45 ohm at 80 % of the current (36 ohm)        8.47
PA bottom 200 um at the same current                   9.32
PA bottom 200 um, cascode 400 um (300 um)              9.52
PA bottom 250 um, cascode 500 um                       10.01
PA 200/400 um, series 4 nH, shunt 0.8 nH               10.16        -9.34
PA 200/400 um, series 3 nH, shunt 0.8 nH               9.81         -6.31
PA 200/400 um, series 2.5 nH, shunt 0.8 nH             9.62         -5.61
PA 200/400 um, series 3 nH, shunt 1 nH                 10.02        -6.03
PA 200/400 um, series 2.5 nH, shunt 1 nH               9.83         -5.32
PA 200/300 um, series 2.5 nH, shunt 1 nH               9.62         -5.23
PA 180/400 um, series 3 nH, shunt 1 nH                 9.76         -5.27
PA 200/400 um, series 2.5 nH, shunt 1.2 nH (chosen)    10.04        -5.10
=====================================================  ===========  ===========

A wider PA device at the same current runs at a lower overdrive and gives more gm,
and its larger gate is what the series inductor then has to resonate. More series
inductance buys gain at 2 GHz by moving that resonance down, but the 6 GHz point then
falls past it and the stretch row fails (-9.34 dB). The chosen set keeps the resonance
near 5 GHz with 2.5 nH against the larger gate and recovers the top of the band with
1.2 nH of shunt peaking at the PA output, whose series resistance also adds about 5 ohm
to each load at 2 GHz. The loads at a constant I·R and narrower devices lost gain, and
the LO levers (about +0.3 dB for 3.3 mW, Design review, finding 30) were left for later, because
the PA gave more for no power.

With the chosen set, the same scratch configuration gave 10.04 dB at the crossing with
best-case passives and 10.22 dB with worst-case ones, 13.97, 12.66 and 13.14 dB at tt,
slow and fast, flatness of 1.54 and -0.75 dB at tt and 3.29 and -3.13 dB at slow, the
6 GHz point at -1.10, -5.10 and -0.73 dB, an output 1 dB point of -1.04 dBm at slow and
0.75 dBm at fast with 128 mV of PA headroom at slow, 116.8 degrees of pre-PA phase margin
at slow and 57.41 mW of active power at tt. The PA current is unchanged, because its
bias diode grew with the device.

LO tail current up by a fifth with wide fingers
-----------------------------------------------

The LO tail was written as 68 fingers of 4 um on a diode of one 4 um finger, which the
extraction turns into 68 devices for the tail and 68 for its switch in each buffer.
Written as 17 fingers of 16 um for the drawing, the same 272 um carried about 22 % more
current, and a scratch ``gain_2g`` run at tt with the schematic buffer gave 11.93 dB
against 12.92 dB, with the LO high level down from 1.098 to 0.985 V. Narrow fingers carry
less current per um than wide ones, so the ratio to the 4 um diode moved with the
finger width. The tail is now 17 fingers of 13 um (221 um). The ``lo_buffer`` block
bench (scratch configuration, schematic) gives high and low levels of 1.093 and 0.373 V
at tt, 1.044 and 0.254 V at slow and 1.170 and 0.537 V at fast, against 1.098 and
0.378 V, 1.051 and 0.267 V and 1.157 and 0.528 V with the 68 narrow fingers.

Capacitance budget of the drawn blocks
--------------------------------------

Each 100 fF on an LO line costs 0.4 to 0.5 dB of gain at ss, 1.08 V, 85 C, and each
100 fF on a PA gate 0.40 dB (Design review, finding 30). The table charges what the
drawing and the floorplan put on those nodes against the estimates that the schematic
carried before. The block figures are sums over each block's extraction (capacitance
only, ``signoff run`` on its own configuration in ``make check`` on commit 90f9d89), and
the wires come from ``make floorplan`` with the sample lines of ``make wire-sample``.

=========================  ================  =========================================
Node, each                 Estimate (fF)     Drawn (fF)
=========================  ================  =========================================
LO buffer output           30                36.2 to 36.5 in the buffer (about 13 to
                                             the tail node and 5.5 across the pair),
                                             and 3.3 of wire to both mixers
PA gate                    20                39.3 in the PA (about 24 of it the
                                             coupling capacitor's bottom plate), and
                                             7.8 of wire on the PA input before the
                                             capacitor
mixer out, pre-PA in       none              38.4 and 31.9 of wire to the series
                                             inductor's site
=========================  ================  =========================================

Charged at those rates, the LO lines lose about 0.05 dB and the PA gates about 0.1 dB
at the hot edge. The chain runs agree. With the LO buffer and the PA driver extracted
and the first floorplan's wires in, the scratch configuration of the hot levers gave
9.68 dB at the crossing with best-case passives, against 10.04 dB for the same circuit
as schematics without wires, and 9.79 dB with the mixer-to-inductor wires taken out.

The extracted LO buffer cost more at the top of the band. At slow the 6 GHz point fell
from -5.10 to -6.64 dB, under the stretch row's -6 dB, and read -5.15 dB with the buffer back
on its schematic. The buffer's 6 GHz swing at slow fell from 0.652 to 0.596 V (the
``lo_buffer`` block bench at 6 GHz, scratch copy), so its output pole was the limit, not
the wires. More LO shunt peaking recovers it, because the optimum peaking grows with
the output capacitance. With 1.8, 2.0, 2.3 and 3 nH (1.5 nH before) the 6 GHz point at
slow read -6.38, -6.22, -6.02 and -5.60 dB (the last with 1.4 nH at the PA output). We
chose 2.6 nH of LO peaking and 1.4 nH at the PA output, which gave -5.72 dB at slow,
-1.81 dB at tt and -1.82 dB at fast for the 6 GHz point, 10.04 dB at the hot crossing,
13.78 dB at tt and 13.05 dB at fast, and a receive input 1 dB point of -5.51 dBm at
fast. A 2.2 nH PA input inductor, and the mixer wires taken out, each moved the 6 GHz
point by less than 0.1 dB (-6.57 dB each).

PA headroom probe lost with the PA's extraction
-----------------------------------------------

With the PA driver's layout key in, the ``compression`` and ``held_chain`` benches
stopped with no such device, because they read the bottom device's Vdsat from
``@n.xdut.xpa.xm1p.nsg13_lv_nmos[vdss]`` and the extraction writes every finger as a
device of its own with a new name. The benches now read Vdsat on a one-finger replica
of the bottom device (10 um by 0.13 um, the size of one of its fingers) whose gate and
drain are held at the nets gate_p and mid_p, which keep their names in the extraction.
On the schematic the replica read the same as the device itself (215.37 mV at tt). The
replica sits outside the IP and loads nothing, and it must follow any change of the
bottom device's finger width or length.

Failures met while drawing the LO buffer and the PA driver
----------------------------------------------------------

Each of these stopped the layout script, DRC or LVS of ``signoff run`` on the block's
own configuration, and was fixed in the script before the block landed.

- LVS refused both schematics while they still carried their estimated wire loads,
  which are ideal capacitors. They were removed once the blocks were drawn, and the
  wires between blocks moved to the top netlist.
- The 0.5 um one-finger devices of the enable inverters left no room for a via in
  the strap bands of the shared transistor drawing. One-finger devices now join their
  strips to the spines directly (``ShortTransistor`` and ``Narrow`` in
  ``layout/drawing.py``).
- Via arrays of one net that overlapped, each centred in its own rectangle, landed on
  different grids and broke the Via2, Via3 and Via4 width and spacing rules in both
  blocks. Arrays on shared spines and landings now cover the merged area once, or
  each device cuts only its own half of a shared spine.
- In the PA driver, bands of a bottom device and a cascode of different finger widths
  overlapped inside their shared spine, and metal stacked over the merged outline
  shorted vss to out_p (LVS). Bands are now stacked only between the spines.
- Drawing.cuts snaps each cut to the 5 nm grid on its own, so two TopVia1 cuts could
  come out 0.415 um apart (TV1.b). TopVia1 arrays are drawn at 0.44 um.
- In the LO buffer, widening the gap between the output lines pushed the pair's vss
  column into the NWell of the small devices and onto the enb spine (a short and NWell
  errors). The tail row now moves right to clear it.
- With the PA widened to 200 and 400 um, the script stopped because the output pin's
  clearance to the axis column was compared as two equal floats. The comparison now has
  a tolerance.

Failures met while drawing the receive mixer
--------------------------------------------

The receive mixer passed DRC and LVS of ``signoff run`` on its own configuration at the
first drawing. These were met on the way.

- ``make layout`` writes the time of writing into the library and cell headers of each
  GDS, so two runs of the same script give files with different md5 sums. The other
  blocks' GDS were compared with those time stamps zeroed, and they are the same before
  and after the receive mixer's additions to ``layout/drawing.py``.
- In the first draft the bias devices' resistor and capacitor stood in one row over
  their channel. The block then stood level with the input capacitors and pushed them
  to the right, and the cell was 169 um wide with the common-mode section as it was
  before its rework. The passives now stand in towers (``passive_towers``), and the
  device row reaches under the p-side input capacitor. With the reworked section, which
  added a resistor and a 20 um capacitor, the cell is 156.5 by 94.4 um.
- The common-mode section was reworked while the block was being drawn. It is drawn on
  a routing channel from the schematic alone (``channel_block``), so the new section
  took no change to the script, and a later change of sizes or devices needs none.

The drawn mixer is balanced in its extraction (capacitance only, ``signoff run
signoff/rx_mixer.toml`` on commit fe4c223). Each LO line carries 24.80 to 24.88 fF,
against the 30 fF that the schematic estimated, the four outputs 34.47 to 34.73 fF,
and sw_p and sw_n 58.13 and 58.26 fF, most of it the input capacitors' bottom plates.
Each LO line couples alike to both pins of the pair that its B devices drive (0.198
to 0.200 fF) and not measurably to the other pair. In the same run the receive gain
was -3.28, -2.87 and -3.74 dB at tt, slow and fast, with the rest of the chain on its
schematics. The extraction writes 53 MOS for the schematic's 31, and the layout key
costs little run time. ``signoff sim signoff/upconverter.toml gain_2g --corner tt``,
which runs the deck at 27 C and at 85 C, took 168.8 CPU seconds with the mixer
extracted and 166.8 s with it on its schematic (``/usr/bin/time``). At 27 C the
receive gain read -3.33 dB extracted and -3.03 dB on the schematic, which no longer
carries wire loads.

Chain benches too slow with the receive mixer drawn
---------------------------------------------------

With the LO buffers and the PA driver extracted, CI took 52.6 minutes, and drawing the
receive mixer and giving the model its receive path add more. Every deck ran at a
relative tolerance of 1e-4. We compared single runs at 1e-3 and 1e-4 in scratch
copies (schematic blocks, one corner each, on a loaded machine):

==========================  ===============================  ========================
Bench, corner               Figures at 1e-3 and 1e-4         Run time (s)
==========================  ===============================  ========================
transmit, tt                96.12 and 96.17 ns, 16.504 and   130 and 314
                            16.503 dB
receive_settle, slow        42.37 and 42.36 ns, 66.9 and     155 and 313
                            66.9 mV at lo_en
gain_2g, tt (27 and 85 C)   14.568 and 14.569 dB, image      25 and 41
                            -65.28 and -65.39 dBc, LO
                            -66.16 and -66.14 dBc
compression, tt             0.00 and 0.01 dBm, headroom      134 and 233
                            263.4 and 263.3 mV
powerdown, fast             3.03 and 2.92 uA, rx_only 3.07   270 and 665
                            and 3.08 uA
==========================  ===============================  ========================

Every deck now runs at 1e-3 except the power-down bench. Its figure is the mean of a
small current between clock edges, and 1e-3 moved it by 0.11 uA.


Planted PA slip not drawn in a clean-clone run
----------------------------------------------

In one clean-clone CI run the planted ``pa_coupling_cap_slip`` failed in its build,
which sign-off counts as no catch. KLayout stopped in the kit's PCell library with no
such file ``/tmp/pnpMPA_code_pre.py``. The library preprocesses each PCell module into
a file of a fixed name in the temporary folder and deletes it after loading, and
sign-off draws the faults' copies side by side, so one copy's KLayout deleted the file
that another was reading. Each KLayout run of the Makefile now gets a temporary folder
of its own (``TMPDIR``).

Failures met with the reworked common mode
------------------------------------------

- The first tx_en switches sat in the drains of the PA's and the pre-PA's PMOS
  reference units. At the PA diode's 0.75 V a PMOS at slow has 0.8 V of threshold, so
  the 8 um switch dropped 137 to 161 mV and took the units out of saturation. The
  switches now sit at the units' sources, one on every unit so that all drop alike
  (Design review, finding 33).
- The hold node's 1 um precharge device could not recharge 0.6 pF in the 2 ns that a
  shut-down followed at once by a new enable leaves, and the switched side overshot by
  up to 59 mV. It is 4 um wide now (Design review, finding 32).
- The compression deck read the receive switch's threshold from ``xdut.xrx.xa0p``,
  which the drawn mixer's extraction renumbers, so the first clean-clone run with the
  layout key stopped at every corner. The threshold now comes from a replica finger
  (Design review, finding 34).
- With the new common mode the receive gain at tt compressed by only 0.97 dB at the
  compression bench's top step of 0.6 V (schematic scratch run), so no 1 dB point was
  found. The bench now steps up to 1 V.
- The floorplan's wire loads and the model's typical parameter file had been generated
  before the bias tree's source switches, which grow the bias tree's estimated outline.
  Both were generated again before the final run.

Metal2 too close beside wide lines in the one-finger devices
------------------------------------------------------------

A one-finger device drawn as ``Narrow`` (``layout/drawing.py``) runs each strip's Metal2
out to its spine. At l = 0.13 um the two pieces were each 1.19 um wide and 0.23 um
apart along the device's width: clear of M2.b (0.21 um) but under Mn.e, 0.24 um beside
a line wider than 0.39 um over a run of more than 1.0 um. That gave seven places in
the receive mixer's bias devices and two in the PA driver's bias row. ``signoff run``
passed both blocks, because the kit's KLayout deck takes Mn.e as a separation between
the metal and its wide part with KLayout's default shielding, under which two wide
lines facing each other are not flagged. On its inner side each piece now ends 0.14 um
past its strip's centre, or nearer where that would leave the two under 0.25 um apart
(the rule and a grid step): at l = 0.13 um it ends 0.13 um past the centre, 0.035 um
past its Via1 cut. The first cut of this fix reckoned the step in floating point, and
rounding left two of the nine places 0.24 um apart and the rest 0.25 um; the step is
now counted in nm. ``tests/test_metal_space.py`` holds every drawn block to M1.e and
Mn.e read without shielding. A layer-by-layer XOR of the four drawn blocks before the
fix, after its first cut and after the second, run in a scratch folder, found only the
Metal2 of the PA driver and the receive mixer changed. The kit's full rule set (its
``run_drc.py``, density left out) found nothing in either block before the fix, in deep
and in flat mode, nor after the first cut in deep mode; the final blocks passed the
kit's deck in ``signoff run``. In the clean-clone runs of ``.ci/run`` no sign-off row
moved at the precision that the README prints but the receive image without mismatch
at 0.1 GHz, which sits near -90 dBc and read -90.1, -90.9 and -90.0 dBc at tt on
commits afbc0e1, 7bdac4d (the first cut) and 9cc8648.

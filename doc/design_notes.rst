Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure
is from schematic transistors. The held-switch ``.ac`` runs named below were scratch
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

``signoff run signoff/upconverter.toml`` gives 5.45 dB at slow against the 8 dB limit,
while typical gives 9.40 dB. At slow (1.08 V, -40 C) Vtn + |Vtp| of the inverters
takes almost the whole supply, each inverter draws about a fifth of its typical
current, and the summing node is limited by gm over its capacitance. In the
held-switch ``.ac`` with 0.2 um inverters, the gain from the inverter gates to the
summing node at 2 GHz was 16 dB at typical and 11 dB at slow. Wider inverters did not
help, because their Miller input capacitance loads the mixer network by as much as
their gm adds (80/120 um was the best of 60/96 to 200/320 um at 0.2 um). The review
asks for Vtn + |Vtp| under about 0.85 V at slow, which 0.2 um misses (0.89 V), so the
NMOS went to 0.3 um, where its threshold falls most, and the wider PMOS stayed at
0.2 um (0.85 V in all). That split also gave 0.8 dB more at slow in ``.ac`` than 0.3 um
on both, and 3 nH series inductors to the PA gates, resonant near 5 GHz, recovered the
5 GHz end. Before these two changes the same run gave 4.53 dB at slow. The row stays
open. Candidates for the next pass are a forward bias of the pre-PA n-well at slow
and a lower PA-gate load on the summing node.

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
The gate must be mapped to ``sg13g2_or2_1`` by hand in the flow. This is open until the
flow lands.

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

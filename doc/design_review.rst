Design review
=============

The plan was reviewed before design, and a second review of the same plan followed.
Each finding below was shown with a concrete failing case. The table keeps what was
found, how bad it was, what we changed, and the bench or test that holds the fix.
Where a fix still waits for a later part, the open item is listed in
``signoff/pending`` under the same subject.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - PA driver of 40 um: 250 uA/um gives 31 to 40 mS instead of 80 mS, the cascode
       needs a gate above the 1.08 V supply at slow, and gain and compression fail there.
     - high
     - Bottom and cascode devices of 150 um each (15 fingers of 10 um), about 70 uA/um
       at 10 mA. Their gate load is carried in the pre-PA budget.
     - ``gain_2g`` and ``compression`` at slow; the compression log prints the bottom
       device's Vds and Vdsat at the 1 dB point.
   * - 2
     - A free-running clock costs about 1.2 uA per flip-flop at 50 MHz and 1.32 V, so
       five or six flops break the 5 uA power-down limit on their own.
     - high
     - The clock is gated at the pin by a single gate enabled by enable OR busy, held
       high while idle (see 8 and 9 for why it is an OR-type gate).
     - ``powerdown`` at fast, with the synthesized sequencer as the kit's cell
       transistors on the IP's supply and clk running.
   * - 3
     - The near-square LO puts 3 f_LO - f_BB on the output at about -10 dBc, so the
       raw envelope ripples by several dB and never settles; an FFT Hilbert transform
       wraps the record's end onto its start, and a dead chain reads as settled.
     - high
     - The envelope is taken of the wanted sideband alone: mix down by f_LO + f_BB,
       causal 4th-order low-pass at 200 MHz, filter delay removed, guard at the end,
       and a record whose wanted tone is not 20 dB above the rest of the band fails.
     - ``tests/test_envelope.py`` on synthesized records, then ``transmit`` at every
       corner.
   * - 4
     - The pre-PA summing node and the mixer network are slower than planned, and
       delta_5g reaches -7 to -8 dB at slow.
     - high
     - Series inductors of 3 nH between pre-PA and PA, resonant with the PA gates near
       5 GHz, mixer series inductors of 2 nH, and coupling capacitors of 7.35 pF (over 8
       times the inverter input with Miller). We also lowered the feedback resistor from
       10 kohm to 1 kohm, because with 10 kohm the gain at 0.1 GHz stood 10 to 14 dB
       above the gain at 2 GHz.
     - ``flatness`` and ``stability`` at every corner; the crossings run outside CI.
   * - 5
     - Sideband budget: with 2.7 % and 1.4 degrees of sigma, the worst of 30 samples
       exceeds -28 dBc with probability 0.22.
     - medium
     - No circuit change. The I and Q paths are identical in every block, and the LO
       buffers were sized for delay matching (about 0.3 ps of I and Q skew in a 30-seed scratch
       mismatch run of the buffer, against 1.7 ps). The nominal image is to be recorded in the datasheet as
       the systematic part.
     - ``sideband``, 30 fixed-seed samples at typical.
   * - 6
     - A series power-down switch in the PA current path needs over 300 um to keep the
       25 mV of stack margin at slow.
     - medium
     - The PA powers down at its gates: bottom bias grounded, cascode gate pulled low.
     - ``compression`` at slow, ``powerdown`` at fast.
   * - 7
     - Gain and flatness are held on the extracted core, but a configuration for each
       drawn cell would simulate the mixer extracted with a schematic pre-PA and the
       reverse. No run would see both layouts and the routes between them, and two
       losses of 0.6 dB each would both pass alone.
     - high
     - The mixer and the pre-PA are drawn as one cell, tx_core, with their I and Q
       routes and pins for the inductors, and the top instantiates it. Its own analog
       configuration holds DRC, LVS and the gain on the extraction, and every chain
       bench of the main configuration simulates the same extraction.
     - ``signoff run signoff/tx_core.toml`` (DRC, LVS, ``gain_2g`` at every corner) and
       every chain bench of ``signoff/upconverter.toml``; the planted layout fault
       ``en_via_left_out`` must fail LVS.
   * - 8
     - With an AND clock gate, enable rising 1 ns after a rising clk edge opens the gate
       while clk is high and makes a gated edge at once. Zero-delay RTL then samples
       enable on it and pa_en rises at 39 ns, where silicon races and can give 59 ns,
       so settle_ns reads 20 ns short.
     - high
     - The gate is OR-type (gated clock = clk OR NOT (enable OR busy)), so opening it
       while clk is high makes no edge, and the first gated edge is a full clk edge.
       With enable 1 ns after a rising edge, pa_en now rises 59 ns after enable in
       every run, and settle_ns is taken from that run.
     - ``wakeup`` (the sequencer with its kit buffers and the same clock and enable as
       ``transmit``) at every corner, whose ``wakeup_phase`` row holds enable to ready
       between 118 and 121 ns. The ``logic`` testbench checks every edge with enable at
       five phases of clk, and the planted fault ``and_clock_gate`` puts the AND gate
       back and must fail it. ``transmit`` takes its settle_ns from the same sequence.
   * - 9
     - With an AND clock gate, busy falls just after the last rising edge of a shutdown
       and cuts that pulse to the loop delay, and a glitch on busy adds an edge.
       Zero-delay simulation hides both.
     - high
     - The OR-type gate does nothing while clk is high, where busy changes, so the last
       pulse keeps its full width and glitches are masked. busy counts the synchronizer
       flops, so the clock runs until the synchronizer is empty. The clock-gating check
       stays enabled in timing. OpenSTA cuts the loop through the gate at the NOR input,
       so ``flow/timing.tcl`` times the gate's enable against both clk edges itself.
     - The ``logic`` testbench (enable again during shutdown, short enable pulses,
       reset mid-sequence, no output glitch) and the ``flow`` bench's slack at slow
       and fast with a 5 % derate.

Review of the revised plan
--------------------------

After the first cut was measured, a fresh review of the revised plan worked its gain
section through by hand. Its findings set the levers used in the redesign.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - Doubling the PA bottom width adds 3.9 dB at 0.1 GHz but 0.4 dB at 2 GHz at
       slow, because the pre-PA drives the PA gate as a current, and moves the 0.1 GHz
       flatness to about 8 dB.
     - high
     - The PA bottom devices keep their width. The gain comes from the pre-PA node
       (split gates with mirror-set current, 2 kohm feedback, no footer), and the
       cascode is widened instead, which loads no node that the pre-PA drives.
     - ``gain_2g`` and ``flatness`` at every corner, and the crossings run.
   * - 11
     - A PMOS bleed in the PA gives about 1 dB, not 3 dB, because a device that carries
       7 mA with room for the swing has an output resistance near 100 ohm.
     - high
     - No bleed is used.
     - ``gain_2g`` at every corner.
   * - 12
     - With two thirds of the PA current bled, the output's DC level rests on the
       difference of two mirrored currents, and the 1 dB point at slow falls to about
       -4.5 dBm.
     - high
     - No bleed is used, so no common-mode loop is needed.
     - ``compression`` at every corner.
   * - 13
     - Doubling the PA coupling capacitor with the same bias resistor doubles its time
       constant, and the slow envelope would settle near 165 ns.
     - medium
     - The PA coupling capacitors keep their 3.75 pF.
     - ``transmit`` at every corner.
   * - 14
     - Rows held on the schematic (compression, sideband) run on the extracted core
       once it has its layout key.
     - medium
     - They run here with the drawn blocks extracted. That is the stricter case for
       compression, and the milder case for the sideband and LO feedthrough rows,
       because the PDK draws one length and width offset for each device instance, so a
       multi-finger schematic device does not average over its fingers as its extraction
       does. Their figures say that they come from the extracted blocks.
     - The source named beside each figure in the README.

Review of the split-gate pre-PA
-------------------------------

The redesign split each pre-PA inverter's gates, fed the PMOS gates from a diode on a
new bias tree output, removed the footer switch and widened the PA cascode. A fresh
reviewer read only the specification and the changed netlists with their measured
figures, and worked cases through by hand. It found three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The pre-PA diode's sink sits one PMOS Vsg below vdd, 0.28 V at slow. Its
       self-cascode units need about 0.45 V, so the sink leaves saturation and gives
       5 to 15 % less than 450 uA. A scratch operating-point run confirmed it (38 mV
       across the top device against a Vdsat of 182 mV, 405 uA).
     - medium
     - The sink is now a mirror of its own. One PMOS unit feeds two NMOS units of
       20/1 um, mirrored to nine, whose Vdsat is 150 mV at slow. The same scratch run
       gives 274 mV across the sink and 414, 470 and 516 uA at slow, typical and fast.
     - ``gain_2g`` and ``startup`` at every corner; the bias tree's block bench in the
       crossings run.
   * - 16
     - The diode runs at Vsd = Vsg, while an inverter PMOS runs at vdd less the NMOS
       Vgs, so the 3 mA copy holds only near typical. With finding 15 each inverter
       carries about 2.2 mA at slow and 3.4 mA at fast.
     - low
     - None in the circuit. The scratch operating-point run gives 2.27, 2.91 and 3.50 mA
       at slow, typical and fast, and every gain row holds with that spread. The
       currents are recorded for the model's pre-PA parameters.
     - ``gain_2g`` at every corner; the pre-PA block bench in the crossings run prints
       the inverter current.
   * - 17
     - Nine more reference units on iref raise its gate load from about 0.37 pF to
       1.5 pF, so the bias tree settles in about 45 ns instead of 12 ns at slow.
     - low
     - Removed with finding 15, because the nine units now hang off their own mirror.
     - ``transmit`` (envelope within 150 ns) and ``startup`` at every corner.

The reviewer also worked through, and found no fault in, the pre-PA loop's stability
with the inductors, start-up from either rail, the sideband under mismatch (the
shared diode moves I and Q together), power-down leakage without the footer, power at
typical, and compression at slow MOS with best-case passives. It noted that the iref
pin sits near 0.8 V (0.81 V in the scratch run at slow), so a reference source on a
1.08 V supply has under 0.3 V of compliance, and the datasheet must state that.


Review of the receive mode
--------------------------

The receive mode adds a passive IQ mixer on the LO buffer outputs and a receive-only
mode in the sequencer. Its plan was reviewed by one fresh reviewer before design, by
reading the specification, the plan and the landed netlists, with one probe run of the
landed design for the LO load. It found five faults, and the plan was fixed before any
design work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - A plain 50 % quad into the 1 pF pins: at every quarter boundary an I pin and a
       Q pin of opposite sign meet on the input node and share their charge, and the
       pins average about 0.32 of the source (-9.8 dB at 2 GHz against the -6 dB row).
     - high
     - 25 % windows from the 50 % LO lines, each branch an I-gated switch in series
       with a Q-gated one, the device whose edge opens the window on the input side.
     - ``rx_gain`` at every corner (``gain_2g``); the scratch plain-quad run in the
       design notes (-7.4 dB at tt, -8.0 dB at slow, against -3.5 and -3.0 dB).
   * - 19
     - With rx_only passing the synchronizer alone, its flops keep sampling 1 after
       enable falls, busy never clears, the clock runs and bias_en stays high (about
       1 mA in power-down).
     - high
     - The synchronizer carries enable AND rx_only, and busy counts its flops.
     - ``logic`` (disable with rx_only high and with rx_only toggling during shutdown,
       busy, gated clock and bias_en low within five clocks); ``powerdown_rx_only`` at
       fast.
   * - 20
     - Coupling capacitors of 16 to 20 pF charged through 20 kohm ties settle in about
       180 ns, so at fast the common mode is at 113 mV of 0.2 V at 150 ns and the output
       is 2 dB short.
     - high
     - 3.75 pF coupling with 2 kohm bias resistors from a follower, on with bias_en, so
       the switched side and the pins (through the switches, all on while the LO is
       parked high) are precharged before lo_en.
     - ``receive_settle`` at every corner (``rx_settle``), which prints the switched
       side's common mode at lo_en and 150 ns after enable.
   * - 21
     - With a fixed 0.2 V common mode the off switches sit near threshold at fast,
       where the LO low level is 0.52 V, and the 1 dB point comes near -10 dBm.
     - high
     - The common mode tracks the LO: a copy of the LO mid level less one follower Vgs,
       0.21, 0.05 and 0.41 V at tt, slow and fast.
     - ``rx_compression`` at every corner (``compression``), whose log gives the
       switches' worst margin, on-switch drive and off-switch margin at the 1 dB point.
       The fast and slow corners are the crossings the finding names.
   * - 22
     - The receive gain is taken against an open-circuit source, so a 20 dB pad into
       the high-impedance receive input passes -14.1 dB, not -20 dB, and a -18 dB
       loopback limit would pass with the receive gain 6 dB under its own limit.
     - low
     - Limit -12 dB (8 - 14.1 - 6).
     - ``loopback`` at every corner, which prints the pad's own ratio (``pad_db``) and
       the loaded transmit gain (``tx_loaded_db``) beside the loopback.

Review of the built receive mode
--------------------------------

Once the receive mixer, its common-mode source and the sequencer's receive-only mode
were built, one fresh reviewer read the specification and the changed design (the
receive mixer, the bias tree, the analog top, the sequencer and its testbench, the
bench fixture, the receive benches, the measurement code and the project's
configuration) and ran its own decks on a copy of the repository at tt, slow, fast and
ff at 1.08 V. It found no row that fails. It found the five faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - When bias_en rises, the common-mode copy's load is tied to vdd before its
       current unit conducts, so its output sits at vdd and the follower drives the
       common mode up to 0.43 V at slow (0.59 V at tt). The follower's one-unit sink
       then works in triode at slow, where the common mode settles at 46 mV, and
       carries 36 uA instead of 100 uA. At lo_en the switched side is at 127 mV
       against 53 mV settled, and it gets there about 110 ns after lo_en.
     - medium
     - Left open in the first receive design, then fixed with the drawn receive
       mixer. A precharged hold node grounds the follower's gate until a unit on the
       mirror's gate discharges it, so the follower starts only once the copy
       conducts. The follower's load is a 2 kohm resistor, which needs no headroom
       at the 0.09 V common mode of slow. The copy is 30 loads long, after the LO
       tail as drawn. Every receive row was taken again.
     - ``rx_cm_overshoot`` (``receive_settle`` at every corner): the switched side's
       peak after enable over its value 150 ns after enable, at most 25 mV. The
       bench also prints the common mode at lo_en (``cm_lo_en_mv``).
   * - 24
     - The sequencer's testbench around the synthesized netlist, zero delay in
       Icarus, gives two failures: an enable pulse of 4 ns while clk is low, and one
       of 5 ns across a falling clk edge. The fall of enable opens the OR-type clock
       gate and makes a rising edge of the gated clock, and enable reaches the
       transmit synchronizer's first flop as that edge does, so the flop can keep a 1.
       bias_en then rises for two clocks with no lo_en, and the sequencer returns to
       its reset state with the clock gate closed.
     - low
     - None. The flop that takes the edge is the first stage of a synchronizer, for
       which either value is allowed, and both outcomes end in the reset state. The
       RTL testbench expects the outcome in which the fall of enable wins. The two
       cases stay in as a listed miss.
     - ``make sequencer-gate-level`` (``bench/logic/gate_level.sh``), outside CI,
       which prints ``gate_level_failures = 2`` and the two cases.
   * - 25
     - The receive flatness rows read the I pair alone, so a record with its Q pins
       dead (rx_q set to zero in the slow 5 GHz record) still gives the same
       -0.85 dB. Only the 2 GHz image sees the Q pins.
     - low
     - The flatness bench now also prints the receive image at 0.1 and 5 GHz, and the
       project holds both at -40 dBc or less at every corner.
     - ``rx_image_low`` and ``rx_image_high`` (``flatness``);
       ``tests/test_receive.py``, where a record with dead Q pins reads 0 dBc.
   * - 26
     - The noise figure is a held-switch estimate, 8.74 dB at fast against 10 dB. It
       leaves out the source noise folded down from the LO harmonics (about 0.9 dB,
       pi^2/8, for an ideal 25 % mixer) and the switches' partial drive during the LO
       edges, and it takes the coupling capacitors at 200 MHz rather than 2.2 GHz,
       which errs the other way.
     - low
     - None. The row's method is the held estimate, and the datasheet says what it
       leaves out. With the folding factor added, the fast corner would read about
       9.6 dB.
     - ``rx_noise`` at every corner (``receive_noise``).
   * - 27
     - In the receive-only mode the PA driver's 200 uA reference and the pre-PA
       sink's 100 uA unit still flow to ground, about 0.36 mW at 1.2 V. This was read
       from the netlists and not measured.
     - low
     - Fixed with the drawn receive mixer. A PMOS switch on txb now sits in the
       drain of the PA's two reference units and of the pre-PA mirror's unit, so
       tx_en low turns all three off.
     - ``rx_only_power`` (``power``), and the transmit rows, which wake through the
       new switches.

The reviewer also ran, and found sound, the terminals and bulk ties of every receive
device, the 25 % window decoding and the sign of the image (-69 and -66 dBc at 5 and
6 GHz at slow without mismatch), the power-down state with rx_only high at fast (every
receive node at a rail, 2.76 uA), the receive gain, compression, flatness, noise and
settling rows at the corners it ran, the receive compression with the transmit
baseband held small (-5.81 dBm at fast against -5.78 dBm with both stepped), the
frequency bins, the available-power definition and the T-pad values of the benches,
and the sequencer's RTL testbench and reset test. It did not run the 30-sample
mismatch rows, the loopback and power benches, or a change of rx_only while enabled
at the transistor level.

Review of the plan for the drawn blocks and the hot edge
--------------------------------------------------------

The plan to draw the LO buffers, the PA driver and the receive mixer, to widen the
transmit gain at the hot, slow, low-supply edge first, and to mend the clock gate was
read by one fresh reviewer with the specification, the plan, the landed netlists and
RTL and the PDK's standard-cell Liberty. It worked cases by hand and ran short scratch
decks of the schematic. Its four findings were fixed in the plan before design work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - A free-running two-flop synchronizer ahead of the PDK's latch clock gate adds
       2.54 uA at fast (0.92 uA a flop, 0.71 uA the gate), which takes power-down to
       5.30 uA against 5 uA.
     - high
     - The clock stays dead in power-down. The clock gate is not reworked in this
       design yet, so the OR-type gate and its listed miss stand.
     - ``powerdown_current`` and ``powerdown_rx_only`` at fast (``powerdown``), and the
       gate-level miss in the pending list (``sequencer_gate_level``).
   * - 29
     - More LO tail current alone costs gain. The DC-coupled inputs leave part of it in
       the off side, so 85 instead of 68 units with the 150 ohm loads lowered the LO
       high level from 1.015 to 0.969 V at ss, 1.08 V, 85 C and the hot gain by
       0.62 dB, and the receive common-mode copy no longer tracked the LO mid level.
     - high
     - The LO drive was not changed. The gain came from the PA driver and the peaking
       inductors instead (Design notes, Transmit gain thin at 85 C and low supply). The
       LO tail moved to 17 fingers of 13 um, which keeps the LO levels of the 68 narrow
       fingers (Design notes, LO tail current up by a fifth with wide fingers).
     - ``conversion_gain_hot`` at every corner (``gain_2g``), ``rx_compression`` at
       fast (``compression``), and the ``lo_buffer`` levels in ``make crossings``.
   * - 30
     - The 9.5 dB aim at ss, 1.08 V, 85 C is out of reach of the LO levers, about
       9.3 dB with no wire between blocks, while each 100 fF on a PA gate costs 0.40 dB
       there and the PA devices lose most of the hot gain.
     - high
     - The PA bottom device went from 150 to 200 um and its cascode from 300 to 400 um
       at the same current, the PA input series inductors from 3 to 2.5 nH and the PA
       shunt peaking from 0.5 to 1.4 nH, and the LO shunt peaking from 1.5 to 2.6 nH
       against the drawn buffer's capacitance. The design notes keep the measured
       levers and a capacitance budget of the LO lines and PA gates.
     - ``conversion_gain_hot`` in CI, and ``make crossings`` on the final design for
       the worst crossing, best-case passives (Crossings).
   * - 31
     - The extraction writes every finger as a device, and with the LO buffers, PA
       driver and receive mixer written that way a chain run of ``gain_2g`` at tt went
       from 39 to 104 CPU s, which would take CI to about 67 minutes.
     - medium
     - No more fingers than matching needs. The LO tail is 17 fingers instead of 68,
       so a buffer extracts as 73 devices instead of 175, and the PA keeps 10 um
       fingers. One chain run was timed with each layout key before it landed.
     - CI's wall time and each bench's minutes in the README.

Review of the reworked receive common mode
------------------------------------------

The receive mixer's common-mode source was reworked (a precharged hold node that keeps
the follower off until the copy conducts, a 2 kohm follower load, a copy of 30 loads),
and the PA's and the pre-PA's PMOS references were switched off with tx_en. One fresh
reviewer read the specification, the two changed netlists and, for context, the LO
buffer, the top netlist, the PA driver and the sequencer, and ran short scratch decks
on the schematic blocks through ``signoff sim`` (the compression case also on the
extraction). It reported three findings, and all three were fixed before the final CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - A shut-down followed at once by a new enable leaves bias_en low for about
       2 ns (an Icarus run of the sequencer with enable back 2 ns after bias_en fell).
       A 1 um precharge device then charges the 0.6 pF hold node only to 0.34 V at
       slow and 0.70 V at tt, so the follower is not held, and the switched side
       overshoots by 55 mV at slow and 59 mV at tt (static LO, enables from sources),
       and by 58.8 mV at tt with the sequencer.
     - medium
     - The precharge device is 4 um wide. The same scratch deck then gave 11.0 mV at
       slow and 11.6 mV at tt for 2 and 5 ns off.
     - ``rx_cm_reenable`` (``receive_reenable`` at every corner), at most 25 mV.
   * - 33
     - The first tx_en switches sat in the drains of the PMOS reference units, at the
       PA diode's 0.75 V, where a PMOS at slow has 0.8 V of threshold. The 8 um switch
       dropped 137 to 161 mV, the PA's units left saturation (107 mV of Vds against
       116 mV of Vdsat at slow) and the pre-PA unit kept 17 mV of margin at ss,
       1.08 V, 85 C.
     - low
     - Every PMOS unit of the bias tree, the diode included, now has a 40 um switch
       at its source, on txb for the PA's and the pre-PA's units and tied on for the
       rest, so all drop alike (6.2 mV at slow). The PA's units keep 116 mV of
       margin and the pre-PA's 412 mV at slow, and the PA's reference is 194.9 uA.
     - ``pa_reference_headroom`` and ``prepa_reference_headroom`` (``bias_headroom``
       at every corner), at least 50 mV.
   * - 34
     - The compression deck read the receive switch's threshold from
       ``xdut.xrx.xa0p``, which the drawn mixer's extraction renumbers, so the deck
       stopped with no ``switch_margin`` at every corner once the layout key was in,
       and the output 1 dB point, the PA headroom and the receive 1 dB point went
       unmeasured.
     - high
     - The threshold is read on a replica of one finger of XA0p held at its
       terminals' voltages, as the PA's Vdsat already was.
     - ``output_p1db``, ``pa_headroom`` and ``rx_compression`` at every corner
       (``compression``).

The reviewer also ran, and found sound, the hold's release in a normal wake (16.6 to
17.6 ns after bias_en, with the copy at 70 to 78 % of its current), the hold node at
ff, 1.32 V and 85 C (it droops from 1.19 to 1.11 V before the current arrives), the
common mode and the switches' margins at each corner (89, 237 and 400 mV, with at
least 370 mV of on-drive and 255 mV of off margin), receive-only power (15.44 mW at
tt), power-down at fast (3.08 uA in both modes) and that no node floats with tx_en
low. When tx_en rises, the three units pull the PMOS gate line down by up to 122 mV
at fast for about 10 ns, which coincides with lo_en in a wake and falls while ready is
low in a change of mode, so no row is taken during it.

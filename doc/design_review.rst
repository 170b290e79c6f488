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
     - ``powerdown`` at fast. Until the synthesized sequencer is simulated as kit cells,
       the figure covers the analog blocks only.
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
     - Not built yet. The core is to be drawn as one cell holding the mixer, the pre-PA
       and their I and Q routes, with pins for the inductors, and ``gain_2g`` and
       ``flatness`` run on its extracted netlist at every corner in one analog
       configuration.
     - Listed in ``signoff/pending`` until the core is drawn.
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
     - ``transmit`` at every corner, whose ``wakeup_phase`` row holds enable to ready
       between 118 and 121 ns; the planted fault ``and_clock_gate`` puts the AND gate
       back and must fail that row.
   * - 9
     - With an AND clock gate, busy falls just after the last rising edge of a shutdown
       and cuts that pulse to the loop delay, and a glitch on busy adds an edge.
       Zero-delay simulation hides both.
     - high
     - The OR-type gate does nothing while clk is high, where busy changes, so the last
       pulse keeps its full width and glitches are masked. busy counts the synchronizer
       flops, so the clock runs until the synchronizer is empty. The clock-gating check
       must stay enabled in timing.
     - Sequencer bench and flow, listed in ``signoff/pending`` until they land.

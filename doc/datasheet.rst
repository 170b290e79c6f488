IQ upconverter
==============

The IQ upconverter is the transmit and receive path of a duty-cycled,
stepped-frequency dielectric sensing chip in IHP SG13G2. It takes a quadrature baseband
and a quadrature LO and drives a 100 ohm differential load with the upper sideband
(f_LO + f_BB). The tone that comes back through the material at f_LO + f_BB enters a
passive receive mixer on the same LO buffers, which turns it down to f_BB in I and Q,
so the complex baseband carries the material's amplitude and phase. It runs from one
supply of 1.08 to 1.32 V over -40 to 85 C and covers LO frequencies from 0.1 to 5 GHz,
with at least 8 dB of conversion gain at 2 GHz. A small sequencer brings it up in order
after enable, and the output settles within 96 ns of enable at every corner (Electrical
characteristics, schematic transistors with the core extracted). With
rx_only high the pre-PA and the PA stay off and only the receive path comes up.

The analog blocks are hand-written SPICE with the PDK's sg13_lv MOS, rppd resistors
and cap_cmim capacitors. Four cells are drawn: ``tx_core`` (the transmit mixer and
pre-PA), ``lo_buffer`` (placed as the I and the Q buffer), ``pa_driver`` and
``rx_mixer``, each with a LEF abstract. The bias tree is not drawn yet. The sequencer is
SystemVerilog, and a real-number SystemVerilog model stands in for the whole path in
chip-level simulation.

Block diagram
-------------

::

   lo_ip/lo_in --> LO buffer I --+ gates                                     shunt L (x2)
   lo_qp/lo_qn --> LO buffer Q --+                                               |
                                 v                                               v
   bb_ip/bb_in  --> tx_core: mixer --L (x4)--> pre-PA --L (x2)--> PA driver --> out_p/out_n
   bb_qp/bb_qn       (I and Q quads)       (I and Q summed                    (100 ohm)
                                 |          at its outputs)
                                 v gates
   rf_p/rf_n --> rx_mixer (25 % windows) --> rx_ip/rx_in, rx_qp/rx_qn
   iref --> bias tree --> every stage, and the receive common mode
   clk, rst_n, enable, rx_only --> wake-up sequencer --> bias_en, lo_en, tx_en, pa_en, ready

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Operation
   * - LO buffers
     - Two CML pairs (I and Q) with 150 ohm rppd loads and 2.6 nH shunt-peaking
       inductors. Each tail carries about 68 times the 100 uA that the bias tree
       delivers, in 17 fingers of 13 um on a 4 um diode.
   * - Mixer
     - Two voltage-mode double-balanced quads of NMOS switches (32 um each), driven by
       the LO buffers. The baseband is DC-coupled through the switches.
   * - Pre-PA
     - Four inverters with resistive feedback (2 kohm) and split gates. The NMOS gate is
       self-biased through the feedback resistor and the PMOS gate is biased from a diode
       that the bias tree feeds, so each inverter carries about 3 mA whatever the
       thresholds do. The Q inverters drive the opposite output, so the upper sideband
       adds and the lower one cancels. Each input is reached through a 2 nH series
       inductor.
   * - Receive mixer
     - Eight branches of two NMOS switches in series (20 um each), one gated by an I
       line and one by a Q line, so each branch conducts for a quarter of the LO
       period. The input is AC-coupled through 3.75 pF and biased through 2 kohm from a
       common mode at the LO's mid level less one threshold. A copy of the LO load sets
       it through a source follower, which is held off until the copy conducts.
   * - PA driver
     - A pseudo-differential cascode (200 um bottom, 400 um cascode a side) at about
       11 mA a side, with 1.4 nH shunt peaking. It is reached from the pre-PA through
       2.5 nH series inductors.
   * - Bias tree
     - Mirrors the 50 uA reference to every stage and powers each stage down with
       stacked off devices. The PA's and the pre-PA's references are off with tx_en.
   * - Sequencer
     - Raises bias_en at once, then lo_en with tx_en, pa_en and ready from a gated
       50 MHz clock. With rx_only high it leaves tx_en and pa_en low.

The currents in the table are design values. The crossings run (``make crossings`` on
commit d9b699e, ``held_chain`` bench, schematic transistors) gives 2.27 to 3.48 mA an
inverter and 20.1 to 24.8 mA for both sides of the PA driver.

Inductors
~~~~~~~~~

The inductors are not part of any drawn cell. In every simulation they are lumped
models placed at the top level between block pins, with a series resistance that gives
a Q of 8 at 5 GHz and 5 fF per nH from each end to ground. The integrating chip must
provide inductors of the values below with at least that Q.

.. list-table::
   :header-rows: 1

   * - Place
     - Count
     - Value (nH)
   * - LO buffer shunt peaking
     - 4
     - 2.6
   * - Mixer to pre-PA, series
     - 4
     - 2
   * - Pre-PA to PA driver, series
     - 2
     - 2.5
   * - PA driver shunt peaking
     - 2
     - 1.4

Pins
----

The analog top is the subcircuit ``iq_upconverter`` and the sequencer is the module
``wake_sequencer``. The sequencer's outputs reach the analog top through one
``sg13g2_buf_4`` each.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - One supply of 1.08 to 1.32 V for the analog blocks and the sequencer.
   * - bb_ip, bb_in, bb_qp, bb_qn
     - input
     - Baseband, I and Q differential, 0.2 V common mode, DC-coupled. Each pin is
       driven through 50 ohm.
   * - lo_ip, lo_in, lo_qp, lo_qn
     - input
     - Quadrature LO at CML levels (vdd and vdd - 0.4 V) through 50 ohm a pin. lo_q
       lags lo_i by 90 degrees.
   * - iref
     - input
     - 50 uA reference current, sunk by the IP. The pin sits near 0.8 V. In power-down
       iref is held at vss, so a reference left on still delivers its 50 uA through the
       IP. Switch the reference off with enable. The power-down figures count vdd alone.
   * - clk
     - input
     - 50 MHz clock. It may run while the IP is off, because the sequencer gates it.
   * - rst_n
     - input
     - Asynchronous reset, active low. Release it while enable is low, because the
       sequencer's timing has no recovery check against the gated clock.
   * - enable
     - input
     - Asserted high to bring the IP up, asynchronous to clk.
   * - rx_only
     - input
     - Asserted high for the receive-only mode. It is taken with enable and may
       change while the IP is enabled.
   * - rf_p, rf_n
     - input
     - Receive input from a 100 ohm differential source, 50 ohm a side. It carries
       no DC and is AC-coupled inside the IP.
   * - out_p, out_n
     - output
     - Differential output into 100 ohm, with 50 fF of pad a pin.
   * - rx_ip, rx_in, rx_qp, rx_qn
     - output
     - Receive baseband, I and Q differential, for a load of at most 1 pF a pin and
       at least 20 kohm across each pair. The common mode follows the LO's low level
       (about 0.2 V at typical).
   * - ready
     - output
     - Asserted once the enabled paths have settled.
   * - bias_en, lo_en, tx_en, pa_en
     - internal
     - Sequencer outputs into the analog top. They enable the bias tree and the
       receive mixer's common mode, the LO buffers, the pre-PA, and the PA driver.

Modes
~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - enable
     - rx_only
     - Blocks on
     - ready after enable
   * - Power-down
     - low
     - either
     - none, every node at a rail
     - stays low
   * - Sensing
     - high
     - low
     - every block, both paths
     - 119 ns
   * - Receive only
     - high
     - high
     - bias tree, LO buffers and receive mixer
     - 99 ns

In the sensing mode the transmit output and the receive baseband are both live, and
the chip's own path through the material closes the loop between them. A change of
rx_only while enabled takes ready low, takes pa_en and then tx_en down (or tx_en and
then pa_en up) one clock apart, and raises ready again four clocks later.
The ready times in the table come from the ``wakeup`` bench of the run in Electrical
characteristics (sensing) and from the sequencer's testbench in Icarus (receive only),
as Wake-up explains.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - LO frequency
     - 0.1
     -
     - 5
     - GHz
   * - Baseband frequency
     -
     -
     - 200
     - MHz
   * - Baseband common mode
     -
     - 0.2
     -
     - V
   * - LO swing at the pins, each side
     -
     - 0.4
     -
     - V
   * - Reference current into iref
     -
     - 50
     -
     - uA
   * - Clock frequency
     -
     - 50
     -
     - MHz

The iref pin sits at about 0.81 V at the slow corner (a scratch run of the first design
review, schematic transistors). A reference source on a 1.08 V
supply therefore has under 0.3 V of compliance, and the benches feed iref from a supply
of its own (1.5 V). The benches drive the LO with 30 ps edges and feed the baseband at
10 mV differential amplitude a channel for small-signal figures.

Conversion gain is the differential output amplitude of the wanted sideband over the
differential amplitude of one baseband channel's source, behind its 50 ohm resistors.
With I = A cos(2 pi f_BB t) and Q = A sin(2 pi f_BB t), the upper sideband is wanted.

Electrical characteristics
--------------------------

The figures below come from the clean-clone ``.ci/run`` on commit afbc0e1, which runs
``signoff run`` on ``signoff/lo_buffer.toml``, ``signoff/pa_driver.toml``,
``signoff/rx_mixer.toml``, ``signoff/tx_core.toml`` and ``signoff/upconverter.toml``.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case resistors
and capacitors) and fast (ff, 1.32 V, 85 C, best-case resistors and capacitors). In
every chain run the core, the LO buffers, the PA driver and the receive mixer are their
extractions (capacitance only) with the floorplan's wires between blocks, the bias tree
is schematic transistors, and the inductors are lumped models. The receive mixer is on
the LO lines in every run, with its
input terminated. The Metal2 of the one-finger bias devices in the PA driver and the
receive mixer was cut back after that run (Design notes, Metal2 too close beside wide
lines in the one-finger devices). The clean-clone ``.ci/run`` on commit 9cc8648, which
has that change, ended with SIGNOFF PASS on all five configurations and gave the same
figure for every sign-off row at every corner, to the precision printed here, but for
the receive image without mismatch at 0.1 GHz, which is that run's. Min and max are
taken over the three corners, with the corner that sets them in parentheses, and typ is
the typical corner. Rows marked
"project" are the project's own, and every other limit is the specification's.

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 12 13 8 6

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Note
   * - Conversion gain, 2 GHz LO, 200 MHz baseband
     - 12.65 (slow)
     - 13.77
     - 13.77 (tt)
     - at least 8
     - dB
     -
   * - Conversion gain, 2 GHz LO, each corner at 85 C (project)
     - 10.12 (slow)
     - 12.34
     - 13.04 (fast)
     - at least 8
     - dB
     -
   * - Gain at 0.1 GHz LO (10 MHz baseband) less gain at 2 GHz
     - 0.36 (fast)
     - 1.69
     - 3.27 (slow)
     - -6 to 6
     - dB
     -
   * - Gain at 5 GHz LO (200 MHz baseband) less gain at 2 GHz
     - -3.34 (slow)
     - -0.91
     - -0.47 (fast)
     - -6 to 6
     - dB
     -
   * - Gain at 6 GHz LO less gain at 2 GHz, stretch
     - -5.27 (slow)
     - -1.73
     - -1.73 (tt)
     - -6 to 6
     - dB
     -
   * - Output 1 dB compression, 2 GHz LO
     - -1.09 (slow)
     - 0.09
     - 0.87 (fast)
     - at least -4
     - dBm
     - a
   * - PA bottom device, Vds less Vdsat at the operating point (project)
     - 127 (slow)
     - 261
     - 387 (fast)
     - at least 50
     - mV
     -
   * - Unwanted sideband, 2 GHz LO, worst of 30 mismatch samples
     -
     - -36.0
     -
     - at most -28
     - dBc
     - a, b
   * - LO feedthrough, 2 GHz LO, worst of 30 mismatch samples, stretch
     -
     - -30.9
     -
     - at most -35
     - dBc
     - a, b, c
   * - Unwanted sideband, 2 GHz LO, without mismatch
     -
     - -49.5
     -
     -
     - dBc
     - i
   * - LO feedthrough, 2 GHz LO, without mismatch
     -
     - -63.3
     -
     -
     - dBc
     - i
   * - Output envelope within 1 dB after enable, 1 GHz LO, 20 MHz baseband
     - 86.9 (fast)
     - 91.8
     - 92.4 (slow)
     - at most 150
     - ns
     - d
   * - Whole chain with the sequencer, gain at 1 GHz LO, 20 MHz baseband
     - 15.03 (fast)
     - 16.12
     - 16.12 (tt)
     - at least 8
     - dB
     - d
   * - Enable to ready, enable 1 ns after a rising clk edge (project)
     - 119.1 (fast)
     - 119.2
     - 119.2 (slow)
     - 118 to 121
     - ns
     - e
   * - Power-down supply current, fast corner
     -
     -
     - 2.61
     - at most 5
     - uA
     - f
   * - Active power, 5 GHz LO, small-signal baseband, typical corner
     -
     - 57.5
     -
     - at most 64
     - mW
     -
   * - Pre-PA loop phase margin
     - 114.2 (fast)
     - 114.4
     - 116.6 (slow)
     - at least 45
     - degrees
     - g
   * - Pre-PA start-up from either rail
     - 49.4 (fast)
     - 57.5
     - 65.4 (slow)
     - at most 150
     - ns
     -
   * - Model gain at 2 GHz LO against the transistors, magnitude
     - 0.06 (fast)
     - 0.25
     - 0.48 (slow)
     - at most 1
     - dB
     - h
   * - Model gain at 2 GHz LO (project)
     - 12.99 (fast)
     - 14.02
     - 14.02 (tt)
     - at least 8
     - dB
     - h

Notes on the table:

a. The specification holds the compression and sideband rows on schematic transistors.
   They run here, as does the LO feedthrough row, with the drawn blocks extracted, and
   their figures come from the extracted blocks. That is the stricter case for
   compression, and the milder case for the sideband and LO feedthrough rows, because
   the PDK draws one length and width offset for each device instance, so a multi-finger
   schematic device does not average over its fingers as its extraction does.
b. Held at the typical corner over 30 fixed-seed samples of the PDK's mismatch models,
   untrimmed.
c. Not met. The worst sample is set by the channel-length mismatch of the mixer switches
   (Design notes, LO feedthrough under mismatch). Three of the 30 samples lie above
   -35 dBc. Each drawn block changes the order in which the samples are drawn, and the
   worst sample was -33.0 dBc before the receive mixer was drawn.
d. The whole chain with the sequencer in ``d_cosim`` (Icarus), enable at 20 ns.
e. Read from the ``wakeup`` bench, which runs the sequencer and its PDK buffers alone
   with the clock and enable of the transmit bench.
f. With clk, the LO and the baseband running, and the synthesized sequencer as the
   PDK's cell transistors on vdd.
g. The loop-gain bench builds the pre-PA from its schematic pieces, with the mixer
   switches held on.
h. From the ``model`` bench of the run above, which builds the model from block runs
   and runs the chain's transistors at 2 GHz in the same command. See Model.
i. The systematic part of the two mismatch rows, from ``signoff sim
   signoff/upconverter.toml sideband --corner tt --samples 0`` on commit b379aad (core,
   LO buffers and PA driver extracted, before the receive mixer was drawn and its common
   mode reworked), which also gave -82.6 dBc of receive image. It was not run again on
   this design. These rows have no limit of their own.

Receive path
~~~~~~~~~~~~

The receive rows below are the project's own (the specification locks none), from the
same run. Except where a note says otherwise, they come from the transmit decks in the
sensing mode, with both paths running and the receive source at 2.2 GHz behind 50 ohm a
side, and the receive baseband loaded with 1 pF a pin and 20 kohm across each pair.
Receive gain is the differential amplitude of one baseband pair at f_BB over the
differential open-circuit amplitude of the receive source, with the input at
f_LO + f_BB. The image is the component of rx_i + j rx_q at -f_BB.

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 12 13 8 6

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Note
   * - Receive gain, 2 GHz LO, 200 MHz baseband
     - -3.78 (fast)
     - -3.33
     - -2.93 (slow)
     - at least -6
     - dB
     -
   * - Receive gain at 0.1 GHz LO (10 MHz baseband) less that at 2 GHz
     - 0.02 (slow)
     - 0.24
     - 0.42 (fast)
     - -6 to 6
     - dB
     -
   * - Receive gain at 5 GHz LO less that at 2 GHz
     - -1.35 (tt)
     - -1.35
     - -1.28 (fast)
     - -6 to 6
     - dB
     -
   * - Receive image, 2 GHz LO, without mismatch
     - -91.7 (slow)
     - -88.5
     - -84.9 (fast)
     - at most -40
     - dBc
     -
   * - Receive image, 0.1 GHz LO (10 MHz baseband), without mismatch
     - -94.3 (fast)
     - -90.0
     - -90.0 (tt)
     - at most -40
     - dBc
     - n
   * - Receive image, 5 GHz LO, without mismatch
     - -70.3 (slow)
     - -65.8
     - -65.8 (tt)
     - at most -40
     - dBc
     - n
   * - Receive image, 2 GHz LO, worst of 30 mismatch samples
     -
     - -31.4
     -
     - at most -28
     - dBc
     - b
   * - Receive input 1 dB compression, 2 GHz LO, available source power
     - -5.01 (fast)
     - -4.01
     - -3.68 (slow)
     - at least -10
     - dBm
     - j
   * - Receive noise figure, double sideband, estimate
     - 4.99 (slow)
     - 6.78
     - 8.36 (fast)
     - at most 10
     - dB
     - k
   * - Sensing loopback through a 20 dB T-pad, receive baseband over transmit baseband
     - -3.75 (fast)
     - -2.31
     - -2.31 (tt)
     - at least -12
     - dB
     - l
   * - Receive-only power, 5 GHz LO
     -
     - 15.61
     -
     - at most 20
     - mW
     -
   * - Receive baseband within 1 dB after enable, rx_only high
     - 41.8 (fast)
     - 42.1
     - 42.6 (slow)
     - at most 150
     - ns
     - m
   * - Power-down supply current with rx_only high, fast corner
     -
     -
     - 2.91
     - at most 5
     - uA
     - f
   * - Switched side's common-mode overshoot after enable, rx_only high (project)
     - 2.5 (fast)
     - 2.9
     - 3.2 (slow)
     - at most 25
     - mV
     - m
   * - Switched side's common-mode overshoot, bias_en back 2 ns after it fell (project)
     - 11.2 (tt)
     - 11.2
     - 14.0 (fast)
     - at most 25
     - mV
     - o
   * - Model receive gain at 2 GHz LO against the transistors, magnitude (project)
     - 0.003 (tt)
     - 0.003
     - 0.008 (slow)
     - at most 1
     - dB
     - h

j. The compression bench steps the baseband and the receive source together, up to
   1 V of open-circuit amplitude, and reads the 1 dB point of the receive gain as
   available power into 100 ohm. Its log gives the switches' worst gate margin at that
   point. The aim is -4 dBm, the whole transmit range, which only slow meets.
k. ngspice has no periodic noise analysis, so ``receive_noise`` runs ``.noise`` at
   200 MHz with the quarter-0 switches held on, which puts each I pin behind the two
   series switches of its side. The figure is one plus the input-referred noise that
   the receive path adds over that of a 100 ohm source at 290 K. It stands in for the
   double-sideband figure of the switching mixer and holds no noise folded down from
   the LO harmonics.
l. ``loopback`` runs the transmit output through a T-pad of the PDK's rsil resistors
   (40.9 ohm arms, 20.2 ohm shunt) into the receive input at 2 GHz LO. Into the
   high-impedance receive input the pad passes -14.1 dB, not -20 dB, because the
   receive gain is taken against the source's open-circuit amplitude.
m. ``receive_settle`` runs the sequencer in ``d_cosim`` with rx_only high, 1 GHz LO and
   an input at 1.02 GHz, enable at 20 ns. It also prints the switched side's common
   mode at lo_en and 150 ns after enable, and its peak in between, whose excess over the
   later value is the overshoot row.
n. Read from the ``flatness`` records. They stand for the Q pins at the flatness points,
   which the I-pair gain cannot see.
o. ``receive_reenable`` drives bias_en and lo_en from sources with a static LO. bias_en
   falls 20 ns after lo_en and rises again 2 ns later, the gap that the sequencer leaves
   when enable comes back just as it shuts down, and lo_en follows 40 ns after. The
   switched side's peak is read against its value 230 ns later.

Crossings
~~~~~~~~~

The chain's gain and compression, transmit and receive, were also run once at the
crossings of the specification's ranges, outside CI, by ``make crossings``. Every
crossing is at 1.08 V, because the gain is shortest there. The gain rows come from the
run on commit 90f9d89 with the core, the LO buffers and the PA driver extracted (Crossings,
Results with the drawn blocks). The compression rows come from the run on commit d9b699e,
before those blocks were drawn and the PA widened (Crossings, Results before the blocks
were drawn), because the later run was stopped after its ``gain_2g`` runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - At
     - Greatest
     - At
     - Unit
   * - Conversion gain, 2 GHz LO
     - 10.02
     - ss, 85 C, best-case passives
     - 14.13
     - ff, -40 C, best-case passives
     - dB
   * - Output 1 dB compression, 2 GHz LO
     - -1.09 (slow)
     - 0.09
     - 0.87 (fast)
     - fast corner
     - dBm
   * - PA bottom device, Vds less Vdsat
     - 79
     - slow corner
     - 349
     - fast corner
     - mV
   * - Receive gain, 2 GHz LO
     - -3.78
     - fast corner
     - -2.69
     - slow corner
     - dB
   * - Receive input 1 dB compression, 2 GHz LO
     - -6.52
     - ff, 85 C, worst-case passives
     - -3.85
     - sf, -40 C, typical passives
     - dBm

The hot end costs the most gain. At typical MOS the chain gives 13.34 dB at -40 C and
10.90 dB at 85 C, both at 1.08 V.

Gain against LO frequency
-------------------------

.. figure:: gain_vs_lo.png

   Conversion gain of the wanted sideband against LO frequency. The lines are the model
   (``bench/model/sweep_tb.sv`` on the parameter files that ``make model-sweeps`` wrote
   at slow and fast on commit afbc0e1, and ``make model-parameters`` at typical), with a
   baseband of a tenth of the LO up to 200 MHz. The circles are the transistors of the
   run above at 0.1, 2, 5 and 6 GHz, and the squares are the whole chain with the
   sequencer at 1 GHz with a 20 MHz baseband.

The transistors are simulated only at the marked points, and the curve between them is
the model's. It peaks near 0.35 GHz (17.2 dB at typical), falls to its lowest near
3.6 GHz (12.8 dB at typical, and 10.6 dB at slow near 4 GHz) and rises again toward
6 GHz with the inductive peaking. From 0.1 to 5 GHz the model's gain spans 4.5, 6.5 and
4.0 dB at typical, slow and fast. One transistor point was run in the dip to check the
model there, on an earlier design: a scratch copy of the run's ``gain_2g`` deck with a
3.5 GHz LO and a 175 MHz baseband (core extracted, commit 2bd0757) gave 9.43 dB at slow,
where that model gave 9.33 dB, and 6.74 dB at slow taken to 85 C, which no row holds. It
was not run again on this design.

The model holds the conversion factor at its 5 GHz value above 5 GHz, while the
transistors' gain at slow falls above 5 GHz (7.38 dB at 6 GHz in the run above). At
6 GHz the model therefore reads 3.9 dB above the transistors at slow (11.24 dB), and its
curve above 5 GHz must not be used at the slow corner.

Receive gain against LO frequency
---------------------------------

.. figure:: receive_gain_vs_lo.png

   Receive gain against LO frequency, with the input at f_LO + f_BB and a baseband of
   a tenth of the LO up to 200 MHz. The solid lines are ``make receive-sweep`` on commit
   afbc0e1, which runs ``bench/receive_sweep.sp`` at each corner in the receive-only
   mode (every drawn block extracted, pre-PA and PA off) at nine LO frequencies. The
   dashed lines are the model's receive sweep (``bench/model/sweep_tb.sv`` with rx_only,
   on the parameter files of ``make model-sweeps`` on the same commit, typical from
   ``make model-parameters``). The circles are the sensing-mode rows of the run above at
   0.1, 2 and 5 GHz.

The receive gain is highest near 0.5 GHz (-2.26 dB at typical) and falls toward 6 GHz,
where each 42 ps window is not much longer than the LO buffers' edges (-5.58 dB at
typical and -5.86 dB at fast at 6 GHz, outside the receive rows). The 0.1 GHz point
sits within 0.42 dB of the 2 GHz point at every corner. In the receive-only mode the
2 GHz gain equals the sensing mode's to within 0.004 dB, so the transmit path running
beside it costs the receive path nothing measurable. The model takes its receive gain
at the five LO points of its table and interpolates between them, so it follows the
transistors at those points and holds its 5 GHz value above 5 GHz, where it reads
high against the transistors.

Compression
-----------

.. figure:: compression.png

   Output power, gain and phase turn against the baseband amplitude of one channel at
   2 GHz LO and 200 MHz baseband, from the model (``bench/model/sweep_tb.sv`` on the
   parameter files of ``make model-sweeps`` and ``make model-parameters`` on commit
   afbc0e1). The crosses are the block runs that the model's AM-AM and AM-PM table comes
   from, and the dotted lines are the output 1 dB compression of the transistors in the
   run above.

The model's 1 dB point reads 0.6 to 1.3 dB above the transistors' (0.79 dBm against
0.09 dBm at typical). Its compression table is taken with the LO held, so it holds the
compression of the pre-PA and the PA but not that of the switching mixer. The phase turns
by less than 2.2 degrees over the whole sweep.

Wake-up
-------

On enable, the sequencer asserts bias_en at once. Two clocks of synchronizer later it
asserts lo_en, and in the sensing mode tx_en with it, then pa_en one clock after that,
and ready three clocks after pa_en. With rx_only high, tx_en and pa_en stay low and
ready follows lo_en by three clocks. With enable 1 ns after a rising clk edge, the
timing is as below at every corner.

.. list-table::
   :header-rows: 1

   * - Event
     - Sensing, after enable (ns)
     - Receive only, after enable (ns)
   * - bias_en
     - under 1
     - under 1
   * - lo_en
     - 39
     - 39
   * - tx_en
     - 39
     - stays low
   * - pa_en
     - 59
     - stays low
   * - Output envelope within 1 dB of its settled value
     - 86.9 to 92.4 (91.8 at typical)
     -
   * - Receive baseband within 1 dB of its settled value
     -
     - 41.8 to 42.6 (42.1 at typical)
   * - ready
     - 119
     - 99

The sequencer times come from the ``wakeup`` bench, the envelope from the
``transmit`` bench and the receive baseband from the ``receive_settle`` bench of the run
above. The receive-only sequencer times are the edges that the sequencer's testbench
checks in Icarus, because no transistor bench prints them. In these runs ready rises
after the enabled path has settled, at every corner. Enable is asynchronous, and an enable that arrives while clk
is low brings lo_en, pa_en and ready up to one clock period earlier. Only the phase in
the table has been simulated with the transistors.

.. figure:: wakeup.png

   Envelope of the wanted sideband at the typical corner, 1 GHz LO and 20 MHz
   baseband, with the sequencer's outputs below, from the ``transmit`` record of the run
   above (every drawn block extracted, the sequencer in ``d_cosim``).

On disable, ready and pa_en fall first, then tx_en with lo_en, and then bias_en, one
clock apart, and the clock gate then closes. The synchronizer carries enable and the
transmit request (enable with rx_only low), so a disable empties every flop whatever
rx_only does. A change of rx_only while enabled takes ready low, takes pa_en and then
tx_en down (or tx_en and then pa_en up) one clock apart, and raises ready again four
clocks later.

Power
-----

The supply draws 57.5 mW at the typical corner with a 5 GHz LO and a small-signal
baseband in the sensing mode (``power`` bench of the run above), and 15.6 mW in the
receive-only mode, where the PA's and the pre-PA's references are now off with tx_en
(15.95 mW before, in the clean-clone run of commit b379aad). The breakdown below is the
output of ``make power-blocks`` on commit d9b699e, before the blocks were drawn and the
receive common mode reworked (not run again since). That target runs ``bench/power_blocks.sp`` at the typical corner on schematic
transistors with the core extracted, with each block of the analog top fed through a
0 V source of its own and averaged over the same 10 ns as the ``power`` bench, and
writes ``build/power_blocks/figures.txt``. Its total equals the supply's own current
to within 1 uW. Each block's peaking inductors count with it. The bias tree's share
includes the reference copies that it delivers into the LO buffers, the PA driver and
the receive mixer, while the pre-PA diode's 0.47 mA counts with the core. The 50 uA
into iref comes from a supply of its own and is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Power (mW)
   * - Bias tree
     - 0.71
     - 0.85
   * - LO buffer I
     - 6.15
     - 7.38
   * - LO buffer Q
     - 6.15
     - 7.38
   * - tx_core (the pre-PA, the mixer draws none)
     - 12.07
     - 14.48
   * - Receive mixer (its common-mode source)
     - 0.19
     - 0.23
   * - PA driver
     - 22.82
     - 27.39
   * - Total
     - 48.09
     - 57.71

In power-down the IP draws 2.61 uA with rx_only low and 2.91 uA with it high at the fast
corner (1.32 V, 85 C) with clk, the LO and the baseband running, with the synthesized
sequencer as the PDK's cells on the same supply (``powerdown`` and ``powerdown_rx_only``
benches of the run above). Every node of the receive mixer then sits at a rail. In
power-down iref is held at vss, so a reference left on still delivers its 50 uA through
the IP. Switch the reference off with enable. The power-down figures count vdd alone.

Model
-----

``model/upconverter_model.sv`` is a real-number model of the whole path for chip-level
simulation. It computes the complex envelope of the wanted sideband at the load from the
baseband, the LO frequency and the four enables. Its small-signal gain is the product
of a conversion factor at the LO frequency and the responses of the held mixer path, the
pre-PA and the PA at the sideband frequency. The AM-AM and AM-PM curves of the back end
then bend it, and each of the four enables scales it by its own first-order settling.

The receive path turns the envelope of the receive tone at the rf pins into the
complex baseband rx_i + j rx_q. Its gain is a complex receive gain at the LO frequency,
bent by the receive mixer's own AM-AM and AM-PM against the input level, and it is
scaled by the settling of bias_en and lo_en alone. With rx_only high the sequencer
keeps tx_en and pa_en low, so the transmit output stays at zero while the receive
output wakes as on the chip. The receive phase is taken against the benches' LO
source.

The model leaves out the unwanted sideband and the receive image, LO feedthrough,
harmonics, noise, supply current and mismatch, and the sequencer is not part of it.
The receive gain is tabled against the LO frequency at the bench's basebands (a tenth
of the LO up to 200 MHz), so the baseband's own roll-off at other basebands is not
modeled.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Description
   * - bias_en, lo_en, tx_en, pa_en
     - logic in
     - Enables, as the sequencer drives them.
   * - bb_i, bb_q
     - real in
     - Baseband, differential volts of each channel's source.
   * - f_lo_hz, f_bb_hz
     - real in
     - LO and baseband frequency. The wanted sideband sits at f_lo_hz + f_bb_hz.
   * - out_i, out_q
     - real out
     - Wanted-sideband envelope at the load, differential volts.
   * - rf_i, rf_q
     - real in
     - Receive envelope against the LO, in open-circuit differential volts of a 100 ohm
       source at rf_p and rf_n. The wanted receive tone at f_lo_hz + f_bb_hz turns it
       at +f_bb_hz.
   * - rx_i, rx_q
     - real out
     - Receive baseband, differential volts of the I and the Q pair.

The module parameter PARAMETERS names the parameter file, which is read at time zero,
and STEP_NS (0.1 ns) sets the update step. The file holds these tables, each from
transistor runs of one corner with the drawn blocks extracted:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Table
     - Contents
   * - conversion
     - The conversion factor at 0.1, 0.5, 1, 2 and 5 GHz LO, the switching output over
       the output with the LO held (2/pi for an ideal commutating mixer). It is held at
       its end values outside that range.
   * - mixer, prepa, pa
     - Small-signal responses from 10 MHz to 10 GHz with the LO held, by ``.ac``.
   * - compression
     - Gain ratio and phase turn against the small-signal output level, from a tone at
       2.2 GHz stepped from 2 to 200 mV with the LO held. Above the last level the
       output is held.
   * - receive
     - The receive gain, magnitude and phase, at 0.1, 0.5, 1, 2 and 5 GHz LO, from the
       same runs as the conversion factor. Those drive the receive tone at
       f_LO + f_BB into the receive mixer beside the transmit mixer, as the chain's
       own decks do. It is held at its end values outside that range.
   * - receive_compression
     - Gain ratio and phase turn against the receive input's open-circuit amplitude,
       from the bias tree, the LO buffers, the transmit core's mixer as their load and
       the receive mixer with its baseband load at 2 GHz LO, the transmit stages off
       and the receive tone at 2.2 GHz stepped from 10 to 800 mV (8 ns a step, the last
       baseband period measured). Above the last level the output is held.
   * - settle
     - Time constants of the bias, LO, pre-PA and PA enables in ns, each from the
       envelope of a run that raises that enable alone. The receive output uses the
       bias and LO constants.

The parameters are generated by the ``model`` bench (``bench/model/run.py``), which runs
the block decks and the chain at one corner, writes ``upconverter_model.txt`` in its run
folder, and runs the model against the transistors at 2 GHz. ``make model-parameters``
writes the typical corner into ``model/upconverter_model_tt.txt``, which the sequencer's
testbench reads. ``make model-sweeps`` runs the bench at tt, slow and fast into
``build/model`` and sweeps each corner's model with ``bench/model/sweep_tb.sv``, for
the transmit gain, its AM-AM and AM-PM and the receive gain.

The table below compares the model with the transistors. The model's gains and 1 dB
point come from the ``model`` bench at each corner (``model_tb.sv``). The transistor
figures are those of the run above, and the 0.1, 5 and 6 GHz gains are the 2 GHz gain
plus the flatness figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - slow model
     - slow transistors
     - fast model
     - fast transistors
   * - Gain, 0.1 GHz LO (dB)
     - 14.34
     - 14.34
     - 14.58
     - 14.57
     - 12.29
     - 12.30
   * - Gain, 1 GHz LO, 20 MHz baseband (dB)
     - 15.38
     - 15.26
     - 14.72
     - 14.35
     - 14.04
     - 14.10
   * - Gain, 2 GHz LO (dB)
     - 13.17
     - 12.91
     - 11.94
     - 11.36
     - 12.08
     - 12.19
   * - Gain, 5 GHz LO (dB)
     - 12.68
     - 12.15
     - 9.49
     - 8.28
     - 11.37
     - 11.62
   * - Gain, 6 GHz LO (dB)
     - 13.86
     - 12.27
     - 10.50
     - 6.45
     - 12.47
     - 12.37
   * - Output 1 dB compression (dBm)
     - 0.77
     - -0.36
     - -0.79
     - -1.84
     - 1.57
     - 0.12

The specification asks for the model's 2 GHz gain within 1 dB of the transistors' at
each corner, and it agrees within 0.59 dB (slow). At 0.1 and 1 GHz the model tracks the
transistors within 0.4 dB. At 5 GHz it reads 0.5 dB high at typical and 1.2 dB high at
slow, and above 5 GHz, where the conversion factor is held at its 5 GHz value, it reads
high by up to 4.1 dB (slow, 6 GHz). Its 1 dB point reads 1.0 to 1.5 dB above the
transistors' (see Compression), so chip-level runs that lean on the back end's
compression should allow for that.

The model figures come from the ``model`` bench of the run above at tt, slow and fast.
Its own chain runs at 2 GHz give the same transistor gain as the ``gain_2g`` rows
(12.91, 11.36 and 12.19 dB).

The receive path came after that run, so its figures below come from the ``model``
bench alone: ``make model-parameters`` at tt on commit d810f4c, and ``make
model-sweep-slow`` and ``make model-sweep-fast`` on commit 461c528, with every drawn
block extracted, the receive mixer among them. The model's gains and 1 dB point come
from ``model_tb.sv`` with rx_only, and the transistor gain is the chain at 2 GHz in the
sensing mode, which the same bench runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Model receive gain, 0.1 GHz LO, 10 MHz baseband (dB)
     - -3.10
     - -2.92
     - -3.37
   * - Model receive gain, 0.5 GHz LO, 50 MHz baseband (dB)
     - -2.29
     - -2.12
     - -2.49
   * - Model receive gain, 1 GHz LO, 100 MHz baseband (dB)
     - -2.45
     - -2.23
     - -2.72
   * - Model receive gain, 2 GHz LO (dB)
     - -3.33
     - -2.93
     - -3.78
   * - Model receive gain, 5 GHz LO (dB)
     - -4.71
     - -4.26
     - -5.09
   * - Transistors, receive gain at 2 GHz LO, sensing mode (dB)
     - -3.33
     - -2.93
     - -3.78
   * - Model receive gain at 2 GHz less the transistors', magnitude (dB)
     - 0.003
     - 0.008
     - 0.003
   * - Model receive input 1 dB compression, available power (dBm)
     - -3.82
     - -3.47
     - -4.68

Two project rows of ``signoff/upconverter.toml`` hold the receive model at every corner:
``model_rx_agreement`` keeps its 2 GHz gain within 1 dB of the chain's, and
``model_rx_gain`` holds it to the receive gain row's -6 dB. The 2 GHz point of the
receive table is read from a block run with the same LO, receive tone and baseband load
as the chain, so the agreement row guards the parameter extraction and the model's
code more than its interpolation. Between the five LO points the model interpolates on
a log frequency scale, and above 5 GHz it holds its 5 GHz value. Its 1 dB point is taken
with the transmit stages off, while the compression row above steps the baseband and
the receive source together in the sensing mode, so the two are different measurements.

Wake-up sequencer
-----------------

``rtl/wake_sequencer.sv`` is clocked from clk through a gate of its own, so nothing
toggles while the IP is off. The gate is an OR-type gate (the gated clock is clk OR NOT
(enable OR busy)), which holds the gated clock high while the sequencer is idle. Opening
it while clk is high therefore makes no edge, and it closes just after a rising edge,
where it cannot shorten a pulse. busy covers every flop, the synchronizer too, so the
clock stops only in the reset state. enable passes a two-flop synchronizer before lo_en.

The sequencer is synthesized for the PDK's standard cells with the OR gate
(``sg13g2_or2_1``) placed by hand, because the default mapping to ``sg13g2_nand2b_1``
toggles an inner inverter with clk while idle. It is placed and routed with the stock
OpenROAD flow by ``flow/run_flow.py`` and timed at the slow and fast corners with a 5 %
derate. The rows below hold the sequencer, from the ``logic`` bench (the testbench and
the reset test in Icarus, with the model's typical parameters) and the ``flow`` bench of
the run above. The clock-gating check stays enabled, and the gate's enable is timed
against both clk edges (Design notes, Clock-gating check lost in a timing loop).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - Failures of the self-checking testbench around the model
     - 0
     - 0
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
   * - Routing violations in the stock flow
     - 0
     - 0
   * - Worst setup or hold slack, slow corner, 5 % derate
     - at least 0 ns
     - 0.327 ns
   * - Worst setup or hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.136 ns

Layout
------

Four cells are drawn, each by a klayout.db script of its own (``make layout``) that
reads every size from the block's schematic and uses the drawing steps in
``layout/drawing.py``. Each has an analog configuration of its own,
``signoff/tx_core.toml``, ``signoff/lo_buffer.toml``, ``signoff/pa_driver.toml`` and
``signoff/rx_mixer.toml``, which holds the cell to the PDK's DRC with no error, to an
LVS match against its schematic, and to the conversion gain at every corner with that
cell extracted, and for the receive mixer also to the receive gain. Every chain bench
of ``signoff/upconverter.toml`` simulates the four extractions together. Each script
also writes the cell's LEF abstract (``build/layout/CELL.lef``) from the layout it has
drawn, with a pin on the metal under each port's label and obstructions over all other
metal from Metal1 to TopMetal1, and the cell's configuration holds it to signoff's lef
check. The tests also hold every cell to the wide-line spacing rules M1.e and Mn.e
read without KLayout's shielding, under which the kit's deck does not flag two wide
lines that face each other too closely. The bias tree is not drawn yet, and its
schematic carries estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extent (um)
     - Area (um2)
     - Extracted MOS
   * - ``tx_core``
     - 239.8 x 171.9
     - 41,054
     - 144
   * - ``lo_buffer``, placed twice
     - 43.3 x 69.9
     - 3,031
     - 69
   * - ``pa_driver``
     - 127.1 x 96.6
     - 12,276
     - 124
   * - ``rx_mixer``
     - 156.5 x 94.4
     - 14,774
     - 53

The extents are what the scripts print, and the areas and the extracted MOS, one for
each finger, are from signoff's extractions in ``make check`` on commit 90f9d89, and
for the receive mixer from ``signoff run signoff/rx_mixer.toml`` on commit fe4c223.

Floorplan
~~~~~~~~~

.. figure:: floorplan.png

   The floorplan from ``make floorplan``: drawn blocks from their GDS, the bias tree
   as an estimate, and the inductor sites.

The two LO buffers sit between the transmit core and the receive mixer, over the core's
LO pins, with the Q buffer mirrored so that the I and Q paths are mirror images. Each
LO line runs 42 um down to the core and 10 um up to the receive mixer. The PA driver
sits under the pre-PA's outputs and the bias tree beside the core. The whole IP with
its twelve inductor sites takes 1079 by 913 um. An inductor's site is an octagonal
spiral of three 6 um turns at 2 um spacing, with its outer diameter from the modified
Wheeler expression for its value and 15 um kept clear around it.

The wires between blocks are not drawn. The top netlist carries each as a capacitor to
ground from its length in the floorplan and the capacitance per um of a 100 um sample
line that Magic extracts (``make wire-sample``, capacitance only). The matched wires of
each I and Q or p and n group are padded to the longest one.

.. list-table::
   :header-rows: 1

   * - Wire
     - Metal, width
     - Length (um)
     - Load (fF, each)
   * - LO lines to tx_core and to rx_mixer
     - Metal5, 2 um (0.0704 fF/um)
     - 42 and 10
     - 2.96 and 0.70
   * - LO buffer to its shunt inductor
     - TopMetal1, 3 um (0.0940 fF/um)
     - 156.4
     - 14.71
   * - mixer output and pre-PA input to their series inductor
     - TopMetal1, 3 um
     - 408.9 and 339.4
     - 38.44 and 31.90
   * - pre-PA output and PA input to their series inductor
     - TopMetal1, 3 um
     - 61.8 and 82.6
     - 5.81 and 7.77
   * - PA driver to its shunt inductor
     - TopMetal1, 3 um
     - 121.5
     - 11.42
   * - bias and enable lines
     - Metal3, 1 um (0.0753 fF/um)
     - 15 to 309
     - 1.15 to 23.26

Core
~~~~

.. figure:: tx_core_layout.png

   The drawn core, ``tx_core``, from ``layout/tx_core.py`` (``make layout-picture``).

The core holds the two mixer quads and the four pre-PA inverters with their coupling
capacitors and feedback resistors. The mixer switches sit in one row at the top, with
the I and Q quads side by side. The pre-PA inverters sit at the bottom, next to the
summing outputs sum_p and sum_n, and the cap_cmim coupling capacitors (3.75 pF and
2.4 pF an inverter) fill the middle. The I and Q paths are drawn alike. A vss track
runs between the LO buses and the mixer output buses, and the LO buses are ordered so
that each pair sees the same surroundings, because the LO feedthrough depends on the
capacitance from each output to both phases of an LO pair.

LO buffer
~~~~~~~~~

.. figure:: lo_buffer_layout.png

   The LO buffer, ``lo_buffer``, from ``layout/lo_buffer.py``.

The input pair is drawn as four quarters of six fingers and the two loads as four
halves, each set crossed about one axis, so that gradients reach both sides alike. The
tail's 17 fingers and its switch sit in one row beside the diode copy. The outputs run
as 3 um Metal5 lines from the bottom edge to the top edge, so the transmit core below
and the receive mixer above take them straight, and the two lines swap sides twice so
that each sees the same neighbours. In the extraction each output carries 36.2 to
36.5 fF, against 30 fF that the schematic estimated. The outputs are labelled at both
edges, so the LEF abstract offers each line to the transmit core below and the receive
mixer above.

PA driver
~~~~~~~~~

.. figure:: pa_driver_layout.png

   The PA driver, ``pa_driver``, from ``layout/pa_driver.py``.

The two halves are mirrored about a vertical axis, with the bias diode and the enable
inverter on the axis between the 50 um coupling capacitors, and the cascode gate's
decoupling capacitor in the axis column beside the cascodes. Each coupling capacitor
sits over its gate with its bias resistor beside it. The inputs leave the top edge
toward the pre-PA and the outputs and peaking pins the bottom edge, all on TopMetal1.
The bands and spines are sized for 2 mA/um and the output cut arrays for the 20 mA
peak of the swing. In the extraction each PA gate carries 39.3 fF (24 fF of it the
coupling capacitor's bottom plate), against 20 fF that the schematic estimated.

Receive mixer
~~~~~~~~~~~~~

.. figure:: rx_mixer_layout.png

   The receive mixer, ``rx_mixer``, from ``layout/rx_mixer.py``.

The 16 switches are eight copies of one branch cell, each switch a device of its own,
in one row of four pairs with the p side on the left, its mirror image on the right and
a dummy at each end. Each LO line has its own track between ground tracks and reaches
two gates at equal distances either side of the axis, twice over, so the four lines
see the same gate, wire and neighbours. The two 50 um input capacitors sit above their
halves with the bias resistors beside the row, and the common-mode source, the
power-down devices and the enable inverter sit on the left. The LO pins face the LO
buffers at the bottom edge, rf_p and rf_n leave the top edge, and the four baseband
outputs leave the right edge on tracks in the same order for I and Q. In the
extraction (``signoff run signoff/rx_mixer.toml`` on commit fe4c223) each LO line
carries 24.80 to 24.88 fF against the 30 fF that the schematic estimated, and the four
outputs 34.47 to 34.73 fF.

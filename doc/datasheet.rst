IQ upconverter
==============

The IQ upconverter is the transmit path of a duty-cycled, stepped-frequency dielectric
sensing chip in IHP SG13G2. It takes a quadrature baseband and a quadrature LO and
drives a 100 ohm differential load with the upper sideband (f_LO + f_BB). It runs from
one supply of 1.08 to 1.32 V over -40 to 85 C and covers LO frequencies from 0.1 to
5 GHz, with at least 8 dB of conversion gain at 2 GHz. A small sequencer brings it up in
order after enable, and the output settles within 113 ns of enable at every corner.

The analog blocks are hand-written SPICE with the PDK's sg13_lv MOS, rppd resistors
and cap_cmim capacitors. The mixer and pre-PA are drawn as one cell, ``tx_core``. The sequencer is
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
                                            at its outputs)
   iref --> bias tree --> every stage
   clk, rst_n, enable --> wake-up sequencer --> bias_en, lo_en, pa_en, ready

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Operation
   * - LO buffers
     - Two CML pairs (I and Q) with 150 ohm rppd loads and 1.5 nH shunt-peaking
       inductors. Each tail is 68 units of the 100 uA that the bias tree delivers.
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
   * - PA driver
     - A pseudo-differential cascode (150 um bottom, 300 um cascode a side) at about
       11 mA a side, with 0.5 nH shunt peaking. It is reached from the pre-PA through
       3 nH series inductors.
   * - Bias tree
     - Mirrors the 50 uA reference to every stage and powers each stage down with
       stacked off devices.
   * - Sequencer
     - Raises bias_en at once, then lo_en, pa_en and ready from a gated 50 MHz clock.

Inductors
~~~~~~~~~

The inductors are not part of the drawn core. In every simulation they are lumped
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
     - 1.5
   * - Mixer to pre-PA, series
     - 4
     - 2
   * - Pre-PA to PA driver, series
     - 2
     - 3
   * - PA driver shunt peaking
     - 2
     - 0.5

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
     - 50 uA reference current, sunk by the IP. The pin sits near 0.8 V.
   * - clk
     - input
     - 50 MHz clock. It may run while the IP is off, because the sequencer gates it.
   * - rst_n
     - input
     - Asynchronous reset, active low. Release it while enable is low, because the
       sequencer's timing has no recovery check against the gated clock.
   * - enable
     - input
     - Asserted high to bring the transmit path up, asynchronous to clk.
   * - out_p, out_n
     - output
     - Differential output into 100 ohm, with 50 fF of pad a pin.
   * - ready
     - output
     - Asserted once the output has settled.
   * - bias_en, lo_en, pa_en
     - internal
     - Sequencer outputs into the analog top. They enable the bias tree and the
       pre-PA, the LO buffers, and the PA driver.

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

The iref pin sits at about 0.81 V at the slow corner. A reference source on a 1.08 V
supply therefore has under 0.3 V of compliance, and the benches feed iref from a supply
of its own (1.5 V). The benches drive the LO with 30 ps edges and feed the baseband at
10 mV differential amplitude a channel for small-signal figures.

Conversion gain is the differential output amplitude of the wanted sideband over the
differential amplitude of one baseband channel's source, behind its 50 ohm resistors.
With I = A cos(2 pi f_BB t) and Q = A sin(2 pi f_BB t), the upper sideband is wanted.

Electrical characteristics
--------------------------

The figures below come from one run of ``.ci/run`` on commit 35bd561, in a fresh clone
with an empty HOME, which runs ``make check`` (``signoff run`` on ``signoff/tx_core.toml``, then on
``signoff/upconverter.toml``). The corners are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, worst-case resistors and capacitors) and fast (ff, 1.32 V, 85 C,
best-case resistors and capacitors). In every chain run the mixer and pre-PA are the
extracted core (capacitance only), the LO buffers, bias tree and PA driver are
schematic transistors, and the inductors are lumped models. Min and max are taken over the three corners, with
the corner that sets them in parentheses, and typ is the typical corner. Rows marked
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
     - 12.16 (slow)
     - 13.16
     - 13.16 (tt)
     - at least 8
     - dB
     -
   * - Conversion gain, 2 GHz LO, each corner at 85 C (project)
     - 9.45 (slow)
     - 11.68
     - 12.32 (fast)
     - at least 8
     - dB
     -
   * - Gain at 0.1 GHz LO (10 MHz baseband) less gain at 2 GHz
     - -0.01 (fast)
     - 1.19
     - 2.42 (slow)
     - -6 to 6
     - dB
     -
   * - Gain at 5 GHz LO (200 MHz baseband) less gain at 2 GHz
     - -0.77 (slow)
     - -0.10
     - 0.17 (fast)
     - -6 to 6
     - dB
     -
   * - Gain at 6 GHz LO less gain at 2 GHz, stretch
     - -1.01 (slow)
     - 0.54
     - 1.12 (fast)
     - -6 to 6
     - dB
     -
   * - Output 1 dB compression, 2 GHz LO
     - -1.71 (slow)
     - -0.36
     - -0.01 (fast)
     - at least -4
     - dBm
     - a
   * - PA bottom device, Vds less Vdsat at the operating point (project)
     - 79 (slow)
     - 216
     - 349 (fast)
     - at least 50
     - mV
     -
   * - Unwanted sideband, 2 GHz LO, worst of 30 mismatch samples
     -
     - -39.4
     -
     - at most -28
     - dBc
     - a, b
   * - LO feedthrough, 2 GHz LO, worst of 30 mismatch samples, stretch
     -
     - -29.8
     -
     - at most -35
     - dBc
     - b, c
   * - Unwanted sideband, 2 GHz LO, without mismatch
     -
     - -50.0
     -
     -
     - dBc
     - i
   * - LO feedthrough, 2 GHz LO, without mismatch
     -
     - -62.3
     -
     -
     - dBc
     - i
   * - Output envelope within 1 dB after enable, 1 GHz LO, 20 MHz baseband
     - 98.4 (fast)
     - 107.7
     - 112.5 (slow)
     - at most 150
     - ns
     - d
   * - Whole chain with the sequencer, gain at 1 GHz LO, 20 MHz baseband
     - 14.13 (fast)
     - 15.35
     - 15.35 (tt)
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
     - 2.43
     - at most 5
     - uA
     - f
   * - Active power, 5 GHz LO, small-signal baseband, typical corner
     -
     - 57.1
     -
     - at most 64
     - mW
     -
   * - Pre-PA loop phase margin
     - 115.1 (fast)
     - 115.3
     - 117.2 (slow)
     - at least 45
     - degrees
     - g
   * - Pre-PA start-up from either rail
     - 47.9 (fast)
     - 55.9
     - 63.7 (slow)
     - at most 150
     - ns
     -
   * - Model gain at 2 GHz LO against the transistors, magnitude
     - 0.05 (fast)
     - 0.16
     - 0.37 (slow)
     - at most 1
     - dB
     - h
   * - Model gain at 2 GHz LO (project)
     - 12.26 (fast)
     - 13.32
     - 13.32 (tt)
     - at least 8
     - dB
     - h

Notes on the table:

a. The specification holds these rows on schematic transistors. They run here with the
   core extracted, which is the stricter case.
b. Held at the typical corner over 30 fixed-seed samples of the PDK's mismatch models,
   untrimmed.
c. Not met. The worst sample is set by the channel-length mismatch of the mixer switches
   (Design notes, LO feedthrough under mismatch). Three of the 30 samples lie above
   -35 dBc.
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
   signoff/upconverter.toml sideband --corner tt --samples 0`` on the same design (core
   extracted). These rows are not in the run above and have no limit of their own.

Crossings
~~~~~~~~~

The chain's gain and compression were also run once at the crossings of the
specification's ranges (Crossings, Results), outside CI. Every crossing is at 1.08 V,
because the gain is shortest there. That run was made on the design before the pre-PA
sink got its power-down stacking switch, with the core drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - At
     - Greatest
     - At
     - Unit
   * - Conversion gain, 2 GHz LO
     - 8.85
     - ss, 85 C, best-case passives
     - 13.52
     - ff, -40 C, worst-case passives
     - dB
   * - Output 1 dB compression, 2 GHz LO
     - -2.78
     - ff, 85 C, worst-case passives
     - -0.01
     - fast corner
     - dBm
   * - PA bottom device, Vds less Vdsat
     - 79
     - slow corner
     - 349
     - fast corner
     - mV

The hot end costs the most gain. At typical MOS the chain gives 12.78 dB at -40 C and
10.18 dB at 85 C, both at 1.08 V.

Gain against LO frequency
-------------------------

.. figure:: gain_vs_lo.png

   Conversion gain of the wanted sideband against LO frequency. The lines are the model
   (``bench/model/sweep_tb.sv`` on the parameter files that the run above wrote at each
   corner, as ``make model-sweeps`` does), with a baseband of a tenth of the LO up to
   200 MHz. The circles are the transistors of the run above at
   0.1, 2, 5 and 6 GHz, and the squares are the whole chain with the sequencer at 1 GHz
   with a 20 MHz baseband.

The transistors are simulated only at the marked points, and the curve between them is
the model's. It peaks near 0.4 GHz (16.2 dB at typical), falls to its lowest near
3.6 GHz (12.0 dB at typical and 10.9 dB at slow) and rises again toward 6 GHz with
the inductive peaking. Over the whole range the model's gain stays within 5 dB at each
corner and above 10.8 dB. One transistor point was run in the dip to check the model
there: a scratch copy of the run's ``gain_2g`` deck at slow with a 3.5 GHz LO and a
175 MHz baseband (core extracted) gave 10.73 dB, where the model gives 10.87 dB.

Compression
-----------

.. figure:: compression.png

   Output power, gain and phase turn against the baseband amplitude of one channel at
   2 GHz LO and 200 MHz baseband, from the model (``bench/model/sweep_tb.sv`` on the
   run's parameter files). The crosses
   are the block runs that the model's AM-AM and AM-PM table comes from, and the dotted
   lines are the output 1 dB compression of the transistors in the run above.

The model's 1 dB point reads 1.0 to 1.6 dB above the transistors' (0.75 dBm against
-0.36 dBm at typical). Its compression table is taken with the LO held, so it holds the
compression of the pre-PA and the PA but not that of the switching mixer. The phase turns
by less than 1.2 degrees over the whole sweep.

Wake-up
-------

On enable, the sequencer asserts bias_en at once. Two clocks of synchronizer later it
asserts lo_en, then pa_en one clock after that, and ready three clocks after pa_en. With
enable 1 ns after a rising clk edge, the timing is as below at every corner.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after enable (ns)
   * - bias_en
     - under 1
   * - lo_en
     - 39
   * - pa_en
     - 59
   * - Output envelope within 1 dB of its settled value
     - 98.4 to 112.5 (107.7 at typical)
   * - ready
     - 119

The sequencer times come from the ``wakeup`` bench and the envelope from the
``transmit`` bench of the run above. In these runs ready rises after the envelope has
settled, at every corner. Enable is asynchronous, and an enable that arrives while clk
is low brings lo_en, pa_en and ready up to one clock period earlier. Only the phase in
the table has been simulated with the transistors.

.. figure:: wakeup.png

   Envelope of the wanted sideband at the typical corner, 1 GHz LO and 20 MHz
   baseband, with the sequencer's outputs below, from the ``transmit`` record of the run
   above (schematic transistors with the core extracted, the sequencer in ``d_cosim``).

On disable, ready and pa_en fall first, then lo_en and then bias_en, one clock apart,
and the clock gate then closes.

Power
-----

The supply draws 57.1 mW at the typical corner with a 5 GHz LO and a small-signal
baseband (``power`` bench of the run above). The breakdown below comes from a scratch
copy of the same bench at the typical corner, on schematic transistors with the core
extracted, with each block of the analog top fed through a 0 V source of its own and
averaged over the same 10 ns. Its total equals the run above. Each block's peaking inductors count with it.
The bias tree's share includes the reference copies that it delivers into the LO
buffers and the PA driver, while the pre-PA diode's 0.47 mA counts with the core. The
50 uA into iref comes from a supply of its own and is not counted.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Power (mW)
   * - Bias tree
     - 0.61
     - 0.73
   * - LO buffer I
     - 6.06
     - 7.28
   * - LO buffer Q
     - 6.06
     - 7.28
   * - tx_core (the pre-PA, the mixer draws none)
     - 12.07
     - 14.48
   * - PA driver
     - 22.83
     - 27.39
   * - Total
     - 47.62
     - 57.15

In power-down the IP draws 2.43 uA at the fast corner (1.32 V, 85 C) with clk, the LO and
the baseband running, with the synthesized sequencer as the PDK's cells on the same
supply (``powerdown`` bench of the run above). A scratch copy of that deck with a sense
source on each part gave 0.27 uA for the sequencer's cells and 0.08 uA for its four
output buffers, of which about 4 nA comes from clk.

Model
-----

``model/upconverter_model.sv`` is a real-number model of the whole path for chip-level
simulation. It computes the complex envelope of the wanted sideband at the load from the
baseband, the LO frequency and the three enables. Its small-signal gain is the product
of a conversion factor at the LO frequency and the responses of the held mixer path, the
pre-PA and the PA at the sideband frequency. The AM-AM and AM-PM curves of the back end
then bend it, and each enable scales it by its own first-order settling. It does not
model the unwanted sideband, LO feedthrough, harmonics, noise, supply current or
mismatch, and the sequencer is not part of it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Description
   * - bias_en, lo_en, pa_en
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

The module parameter PARAMETERS names the parameter file, which is read at time zero,
and STEP_NS (0.1 ns) sets the update step. The file holds these tables, each from
transistor runs of one corner with the core extracted:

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
   * - settle
     - Time constants of the bias, LO and PA enables in ns, each from the envelope of a
       run that raises that enable alone.

The parameters are generated by the ``model`` bench (``bench/model/run.py``), which runs
the block decks and the chain at one corner, writes ``upconverter_model.txt`` in its run
folder, and runs the model against the transistors at 2 GHz. ``make model-parameters``
writes the typical corner into ``model/upconverter_model_tt.txt``, which the sequencer's
testbench reads. ``make model-sweeps`` runs the bench at tt, slow and fast into
``build/model`` and sweeps each corner's model with ``bench/model/sweep_tb.sv``.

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
     - 14.35
     - 14.58
     - 14.58
     - 12.30
     - 12.31
   * - Gain, 1 GHz LO, 20 MHz baseband (dB)
     - 15.41
     - 15.35
     - 14.88
     - 14.70
     - 14.09
     - 14.13
   * - Gain, 2 GHz LO (dB)
     - 13.32
     - 13.16
     - 12.53
     - 12.16
     - 12.26
     - 12.32
   * - Gain, 5 GHz LO (dB)
     - 13.26
     - 13.06
     - 11.77
     - 11.40
     - 12.44
     - 12.49
   * - Gain, 6 GHz LO (dB)
     - 14.44
     - 13.70
     - 12.78
     - 11.16
     - 13.54
     - 13.44
   * - Output 1 dB compression (dBm)
     - 0.75
     - -0.36
     - -0.73
     - -1.71
     - 1.58
     - -0.01

The specification asks for the model's 2 GHz gain within 1 dB of the transistors' at
each corner, and it agrees within 0.37 dB. At the simulated points from 0.1 to 5 GHz
the model tracks the transistors within 0.4 dB. Above 5 GHz the conversion factor is held at its 5 GHz value,
and at 6 GHz the model reads high by up to 1.6 dB (slow). Its 1 dB point reads 1.0 to
1.6 dB above the transistors' (see Compression), so chip-level runs that lean on the
back end's compression should allow for that.

The model figures come from the ``model`` bench of the run above at tt, slow and fast.
Its own chain runs at 2 GHz give the same transistor gain as the ``gain_2g`` rows
(13.16, 12.16 and 12.32 dB).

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
     - 0.337 ns
   * - Worst setup or hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.139 ns

Core layout
-----------

.. figure:: tx_core_layout.png

   The drawn core, ``tx_core``, from ``layout/tx_core.py`` (``make layout-picture``).

The core holds the two mixer quads and the four pre-PA inverters with their coupling
capacitors and feedback resistors, and measures 238.8 by 171.9 um (41,054 um2). The mixer switches
sit in one row at the top, with the I and Q quads side by side. The pre-PA inverters sit
at the bottom, next to the summing outputs sum_p and sum_n, and the cap_cmim coupling
capacitors (3.75 pF and 2.4 pF an inverter) fill the middle. The I and Q paths are drawn
alike. A vss track runs between the LO buses and the mixer output buses, and the LO
buses are ordered so that each pair sees the same surroundings, because the LO
feedthrough depends on the capacitance from each output to both phases of an LO pair.

``signoff/tx_core.toml`` holds the core to the PDK's DRC with no error, to an LVS match
against ``netlist/tx_core.spice``, and to the conversion gain at every corner on its
extraction. The LO buffers, bias tree and PA driver are not drawn, and their schematics
carry estimated wire loads.

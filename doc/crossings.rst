Crossings
=========

The sign-off corners move process, supply, temperature and passives together. Slow is ss
MOS at 1.08 V and -40 C with worst-case resistors and capacitors, and fast is ff MOS at
1.32 V and 85 C with best-case ones. The specification's ranges also allow the other
combinations, and some of them are harder on a block than either corner. Before the
corners count as closed, we run each block's shortest testbench and the chain's
``gain_2g`` and ``compression`` benches once at those crossings. This run is outside CI
and gates nothing. It shows which block loses what, and where.

Crossings
---------

Gain is shortest at the low end of the supply, so every crossing is at 1.08 V. Each
process is run at both ends of temperature with its own passives, and the passives are
then crossed against slow and fast MOS. The skewed MOS corners of the kit (sf and fs,
NMOS against PMOS) are run at both ends of temperature with typical passives, because
the self-biased pre-PA inverters sit at a trip point that depends on both. The names read process, supply, temperature and
passives (``m40c`` is -40 C). ``tt`` and ``fast`` are the sign-off corners, run beside
the crossings for comparison, and ``ss_1v08_m40c_wcs`` is the slow corner itself.

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors and HBT
   * - ``tt``
     - tt
     - 1.2
     - 27
     - typical
   * - ``fast``
     - ff
     - 1.32
     - 85
     - bcs
   * - ``tt_1v08_m40c_typ``
     - tt
     - 1.08
     - -40
     - typical
   * - ``tt_1v08_85c_typ``
     - tt
     - 1.08
     - 85
     - typical
   * - ``ss_1v08_m40c_wcs``
     - ss
     - 1.08
     - -40
     - wcs
   * - ``ss_1v08_85c_wcs``
     - ss
     - 1.08
     - 85
     - wcs
   * - ``ff_1v08_m40c_bcs``
     - ff
     - 1.08
     - -40
     - bcs
   * - ``ff_1v08_85c_bcs``
     - ff
     - 1.08
     - 85
     - bcs
   * - ``ss_1v08_m40c_bcs``
     - ss
     - 1.08
     - -40
     - bcs
   * - ``ss_1v08_85c_bcs``
     - ss
     - 1.08
     - 85
     - bcs
   * - ``ff_1v08_m40c_wcs``
     - ff
     - 1.08
     - -40
     - wcs
   * - ``ff_1v08_85c_wcs``
     - ff
     - 1.08
     - 85
     - wcs
   * - ``sf_1v08_m40c_typ``
     - sf
     - 1.08
     - -40
     - typical
   * - ``sf_1v08_85c_typ``
     - sf
     - 1.08
     - 85
     - typical
   * - ``fs_1v08_m40c_typ``
     - fs
     - 1.08
     - -40
     - typical
   * - ``fs_1v08_85c_typ``
     - fs
     - 1.08
     - 85
     - typical

Benches
-------

The block benches are plain ngspice decks in ``bench/blocks``. Each one feeds its block
through the real source impedance and loads it with the real next stage. The
``held_chain`` deck holds the mixer switches with a DC LO through 50 ohm into the real LO
buffers (I+ and Q+ on), so that the gate levels are the buffers' own at each crossing,
and builds the core from its schematic pieces (``mixer_quad``, ``prepa_bias``,
``feedback_network``, ``inverter_core``), so that device figures can be read. The
baseband sources sit at 0.2 V behind 50 ohm, and ``bb_ip`` and ``bb_qn`` are driven in
phase, because the Q inverters drive the opposite output, so both reach ``sum_p`` as the
upper sideband does. Inductor values come from the top netlist's parameters.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Around the block
     - Figures
   * - ``bias_tree``
     - iref from the bench source, enable through 50 ohm with a 100 ps edge at 5 ns,
       both LO buffers, the pre-PA diode and the PA driver enabled as its loads. The PA
       inputs sit at vdd/2 behind 150 ohm and 3 nH, a stand-in for the pre-PA summing
       node.
     - ``i_loi_ua``, ``i_loq_ua``, ``i_pa_ua``, ``i_pre_ua``, ``i_rx_ua``: output
       currents into the LO buffers, PA driver, pre-PA diode and receive mixer, mean of the
       last 20 ns of 200 ns. ``pre_sink_headroom_mv``: Vds less Vdsat of the pre-PA sink.
       ``settle_ns``: last exit of any of the five from its 1 % band, counted from the
       start of the enable edge.
   * - ``lo_buffer``
     - 2 GHz LO source through 50 ohm with 30 ps edges into the whole chain, so the
       I buffer drives the extracted core's mixer gates and wiring.
     - ``lo_high_v``, ``lo_low_v``: the lower of the two highs and the higher of the two
       lows at the I buffer's outputs over the last two of eight LO periods.
       ``lo_swing_v``: peak differential voltage over the same window.
   * - ``held_chain``
     - held switches, 2 nH into the pre-PA on a supply of its own, then 3 nH, the PA
       driver with its shunt peaking on a supply of its own, and the load.
     - Mixer: ``gate_on_v``, ``gate_off_v`` (held gate levels), ``ron_ohm``, ``roff_kohm``
       (1/gds of an on and an off switch), ``mixer_path_2g_db`` (``.ac`` from the I source,
       1 V differential, to the pre-PA input pins at 2.2 GHz). Pre-PA: ``i_inverter_ma``
       (supply current less the diode's, over four), ``sum_level_v`` (output DC level),
       ``pre_gain_100m_db``, ``pre_gain_2g_db``, ``pre_gain_5g_db`` (``.ac`` gain from
       the NMOS gates to the summing node). PA driver: ``i_pa_ma``, ``pa_headroom_mv``
       (Vds less Vdsat of the bottom device, the worse side), ``pa_gain_2g_db`` (from
       the PA input pins to the output).
   * - ``gain_2g``
     - ``bench/tones_2g.sp``, the chain's own bench in the sensing mode, with the core
       extracted.
     - ``gain_db``: conversion gain at 2 GHz LO, 200 MHz baseband, small signal.
       ``rx_gain_db``: receive gain with the input at 2.2 GHz. ``rx_image_dbc``: the
       receive image without mismatch.
   * - ``compression``
     - ``bench/compression.sp``, the chain's own bench, with the core extracted.
     - ``op1db_dbm``: output 1 dB compression. ``gain_ss_db``: its small-signal gain.
       ``headroom_mv``: the PA bottom device's Vds less Vdsat at the smallest step.
       ``rx_ip1db_dbm``: receive input 1 dB compression, available source power, and
       ``rx_gain_ss_db``, its small-signal receive gain.

The block figures have no limits of their own. They are there to find the stage that
loses the chain's gain at a crossing.

Running
-------

``make crossings`` runs ``bench/crossings.py``, which calls
``signoff sim bench/crossings.toml BENCH --corner RUN --out build/crossings/runs/RUN.BENCH``
once for each bench and run, four simulations at a time (``--jobs`` sets the number). ``bench/crossings.toml``
includes ``signoff/upconverter.toml``, adds the crossings as corners and the block
benches, and sits outside ``signoff/``, so CI never runs it. Because it includes the
project's configuration, ``gain_2g`` and ``compression`` are exactly the chain's
benches, and signoff prints whether ``conversion_gain`` and ``output_p1db`` are met at
each crossing. signoff exits with 1 on such a miss, and the script reads that as a
result. A run that crashes, or a figure that is not printed, shows in the table as
``failed`` or ``no value``, and the script then exits non-zero.

The script writes under ``build/crossings``: a log for each run (``logs/RUN.BENCH.log``),
``table.md``, ``table.rst``, ``figures.csv``, and ``design.txt``, which records the
commit and a digest of the netlists, decks, configurations and the layout script at the
start and the end. If the digest moved during the run, the script fails, because its
figures would then mix two designs. ``python3 bench/crossings.py --collect`` rebuilds the
tables from the logs without simulating. The run below (80 runs, ``--jobs 5``) took
20.7 minutes of wall time and 96 minutes of CPU time (``/usr/bin/time``).

Results with the drawn blocks
-----------------------------

The LO buffers and the PA driver are now drawn, the PA driver is wider, the peaking
inductors have new values and the top netlist carries the floorplan's wires (Design
notes, Transmit gain thin at 85 C and low supply, and Capacitance budget of the drawn
blocks). ``make crossings JOBS=3`` was started on commit 90f9d89 and stopped once every
``gain_2g`` run and the ``compression`` runs at ``tt`` and ``fast`` had finished, because
the extracted blocks made each ``compression`` run take about 14 minutes beside the
sign-off run on the same machine. The table below is ``build/crossings/table.rst`` as
``python3 bench/crossings.py --collect --bench gain_2g`` wrote it from those logs. No run
failed. The block benches and ``compression`` at the other crossings were not run on
this design, so their tables further down are those of the design before the drawing.

Deck ``bench/tones_2g.sp``, run as ``signoff sim bench/crossings.toml gain_2g --corner RUN``; extracted core, LO buffers and PA driver, the other blocks schematic.

================ =========== ============== ================
run              ``gain_db`` ``rx_gain_db`` ``rx_image_dbc``
================ =========== ============== ================
tt               13.77       -3.089         -82.62
fast             13.04       -3.778         -73.98
tt_1v08_m40c_typ 13.34       -2.804         -86.36
tt_1v08_85c_typ  10.9        -3.387         -80.95
ss_1v08_m40c_wcs 12.59       -2.688         -89.04
ss_1v08_85c_wcs  10.09       -3.228         -84.55
ff_1v08_m40c_bcs 14.13       -2.953         -83.71
ff_1v08_85c_bcs  11.55       -3.595         -77.59
ss_1v08_m40c_bcs 12.54       -2.887         -86.75
ss_1v08_85c_bcs  10.02       -3.435         -81.11
ff_1v08_m40c_wcs 13.52       -2.82          -84.28
ff_1v08_85c_wcs  11          -3.495         -79.46
sf_1v08_m40c_typ 13.17       -2.778         -87.68
sf_1v08_85c_typ  10.78       -3.326         -82.03
fs_1v08_m40c_typ 13.56       -2.827         -85.2
fs_1v08_85c_typ  10.99       -3.446         -79.82
================ =========== ============== ================

The chain's gain holds at least 8 dB at every crossing. The worst is still
``ss_1v08_85c_bcs``, slow MOS at 85 C with best-case passives, now at 10.02 dB against
8.49 dB before, with every block but the bias tree and the receive mixer extracted and
the wires between blocks in. Hot costs the chain 2.4 dB at typical MOS, as before
(13.34 dB at -40 C against 10.90 dB at 85 C). The receive gain lies between -2.69 and
-3.78 dB and its image without mismatch below -73 dBc at every crossing. The two
``compression`` runs gave 1 dB points of 0.09 dBm at ``tt`` and 0.86 dBm at ``fast``,
with 261 and 386 mV of PA headroom.

Results before the blocks were drawn
------------------------------------

The tables below are ``build/crossings/table.rst`` as ``bench/crossings.py`` wrote it
from the logs of one ``make crossings`` run on commit d9b699e, before the LO buffers and
the PA driver were drawn (split-gate pre-PA with
the stacked sink, the receive mixer on the LO lines, core drawn and extracted), with the
inputs unchanged from start to end. Every figure names its run in the first column and
its deck, command and source above its table. No run failed.

bias_tree
~~~~~~~~~

Deck ``bench/blocks/bias_tree.sp``, run as ``signoff sim bench/crossings.toml bias_tree --corner RUN``; schematic transistors.

================ ============ ============ =========== ============ =========== ======================== =============
run              ``i_loi_ua`` ``i_loq_ua`` ``i_pa_ua`` ``i_pre_ua`` ``i_rx_ua`` ``pre_sink_headroom_mv`` ``settle_ns``
================ ============ ============ =========== ============ =========== ======================== =============
tt               100.8        100.8        200.8       468.2        99.93       268.6                    29.3
fast             103.2        103.2        206         511.5        102.7       430.5                    28.54
tt_1v08_m40c_typ 99.06        99.06        196.5       438.9        97.72       181.1                    28.39
tt_1v08_85c_typ  98.71        98.71        196.4       445.8        97.67       143.7                    30.68
ss_1v08_m40c_wcs 97.71        97.71        193.6       415.8        95.91       123                      28.43
ss_1v08_85c_wcs  95.58        95.58        190         416.6        94.01       81.57                    31.23
ff_1v08_m40c_bcs 100.3        100.3        199.2       461.9        99.21       238.3                    27.63
ff_1v08_85c_bcs  100.9        100.9        200.9       470.8        100.1       206.1                    29.61
ss_1v08_m40c_bcs 97.37        97.37        192.9       414.4        95.59       123.7                    29.55
ss_1v08_85c_bcs  95.1         95.1         189         414.6        93.55       82.72                    32.05
ff_1v08_m40c_wcs 101.6        101.6        201.8       467.3        100.5       236                      26.6
ff_1v08_85c_wcs  103.2        103.2        205.4       480.4        102.3       201.2                    28.74
sf_1v08_m40c_typ 99.23        99.23        196.1       441.1        98.06       212.6                    28.14
sf_1v08_85c_typ  99.06        99.06        196.7       449          98.19       178.1                    30.41
fs_1v08_m40c_typ 98.84        98.84        197         436.4        97.34       148.6                    28.24
fs_1v08_85c_typ  98.23        98.23        196.1       441.8        97          108                      30.79
================ ============ ============ =========== ============ =========== ======================== =============

lo_buffer
~~~~~~~~~

Deck ``bench/blocks/lo_buffer.sp``, run as ``signoff sim bench/crossings.toml lo_buffer --corner RUN``; schematic LO buffers into the extracted core.

================ ============= ============ ==============
run              ``lo_high_v`` ``lo_low_v`` ``lo_swing_v``
================ ============= ============ ==============
tt               1.098         0.3781       0.7201
fast             1.157         0.5275       0.6289
tt_1v08_m40c_typ 1.038         0.2921       0.746
tt_1v08_85c_typ  0.9925        0.3252       0.6672
ss_1v08_m40c_wcs 1.051         0.2673       0.7829
ss_1v08_85c_wcs  1.014         0.306        0.7082
ff_1v08_m40c_bcs 1.03          0.3232       0.7064
ff_1v08_85c_bcs  0.9784        0.3534       0.6249
ss_1v08_m40c_bcs 1.071         0.3506       0.7184
ss_1v08_85c_bcs  1.045         0.3831       0.6614
ff_1v08_m40c_wcs 0.9717        0.2564       0.7152
ff_1v08_85c_wcs  0.9038        0.2914       0.6123
sf_1v08_m40c_typ 1.05          0.2937       0.7563
sf_1v08_85c_typ  1.01          0.3258       0.6838
fs_1v08_m40c_typ 1.025         0.2915       0.7334
fs_1v08_85c_typ  0.9751        0.3265       0.6485
================ ============= ============ ==============

held_chain
~~~~~~~~~~

Deck ``bench/blocks/held_chain.sp``, run as ``signoff sim bench/crossings.toml held_chain --corner RUN``; schematic transistors, the core from its schematic pieces.

================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================
run              ``gate_on_v`` ``gate_off_v`` ``ron_ohm`` ``roff_kohm`` ``mixer_path_2g_db`` ``i_inverter_ma`` ``sum_level_v`` ``pre_gain_100m_db`` ``pre_gain_2g_db`` ``pre_gain_5g_db`` ``i_pa_ma`` ``pa_headroom_mv`` ``pa_gain_2g_db``
================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================
tt               1.093         0.3745         36.45       1978          -4.314               2.902             0.633           18.54                17.49              4.255              22.84       217.5              3.66
fast             1.151         0.5251         31.17       2.368         -4.831               3.478             0.6023          17.44                17.49              4.468              24.75       350.7              3.123
tt_1v08_m40c_typ 1.036         0.2889         44.52       6.829e+05     -4.676               2.531             0.6299          18.54                17.39              3.897              21.49       107.8              3.806
tt_1v08_85c_typ  0.9901        0.3236         52.15       982.7         -4.456               2.666             0.6108          17.66                16.1               3.235              21.23       120.1              2.29
ss_1v08_m40c_wcs 1.05          0.2643         50.12       5.998e+07     -4.581               2.274             0.6678          18.88                16.99              3.527              20.78       80.48              3.755
ss_1v08_85c_wcs  1.014         0.3045         57.47       1.238e+04     -4.345               2.38              0.6474          17.95                15.69              2.897              20.08       95.39              2.102
ff_1v08_m40c_bcs 1.026         0.3201         38.14       2.614e+04     -4.731               2.799             0.5899          17.87                17.77              4.252              22.34       147.2              3.795
ff_1v08_85c_bcs  0.9752        0.3518         46.27       116.7         -4.546               2.945             0.574           17.06                16.46              3.506              22.31       153.4              2.298
ss_1v08_m40c_bcs 1.069         0.3517         46.36       2.168e+06     -4.607               2.267             0.6674          17.55                16.76              3.943              20.77       86.15              3.017
ss_1v08_85c_bcs  1.044         0.3833         51.52       1634          -4.308               2.37              0.6468          16.81                15.47              3.3                20.08       103.9              1.387
ff_1v08_m40c_wcs 0.9663        0.2522         47.43       2.435e+05     -4.905               2.828             0.5912          19.37                17.84              3.728              22.42       129.5              4.357
ff_1v08_85c_wcs  0.8998        0.2896         59.5        492.7         -4.817               2.997             0.5769          18.37                16.51              3.079              22.42       122                2.732
sf_1v08_m40c_typ 1.048         0.2912         46.16       3.387e+06     -4.749               2.537             0.6558          18.39                17.36              4.173              21.25       94.36              3.646
sf_1v08_85c_typ  1.008         0.3245         53.51       2576          -4.528               2.679             0.6388          17.52                16.12              3.582              20.99       106.4              2.098
fs_1v08_m40c_typ 1.022         0.2876         42.49       2.295e+05     -4.587               2.521             0.6031          18.66                17.42              3.586              21.81       126                3.975
fs_1v08_85c_typ  0.9719        0.3246         50.7        455.6         -4.377               2.646             0.5831          17.77                16.07              2.843              21.49       136.2              2.43
================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================

gain_2g
~~~~~~~

Deck ``bench/tones_2g.sp``, run as ``signoff sim bench/crossings.toml gain_2g --corner RUN``; extracted core, the other blocks schematic.

================ =========== ============== ================
run              ``gain_db`` ``rx_gain_db`` ``rx_image_dbc``
================ =========== ============== ================
tt               12.91       -3.072         -83.14
fast             12.19       -3.836         -75.25
tt_1v08_m40c_typ 12.23       -2.837         -87.51
tt_1v08_85c_typ  9.796       -3.433         -80.67
ss_1v08_m40c_wcs 11.36       -2.732         -90.51
ss_1v08_85c_wcs  8.885       -3.262         -82.55
ff_1v08_m40c_bcs 13.01       -2.975         -84.33
ff_1v08_85c_bcs  10.44       -3.664         -77.7
ss_1v08_m40c_bcs 11.02       -2.968         -88.14
ss_1v08_85c_bcs  8.491       -3.496         -80.79
ff_1v08_m40c_wcs 12.96       -2.8           -85.6
ff_1v08_85c_wcs  10.28       -3.562         -78.61
sf_1v08_m40c_typ 11.89       -2.825         -88.32
sf_1v08_85c_typ  9.483       -3.372         -81.81
fs_1v08_m40c_typ 12.61       -2.847         -85.44
fs_1v08_85c_typ  10.05       -3.496         -79.53
================ =========== ============== ================

compression
~~~~~~~~~~~

Deck ``bench/compression.sp``, run as ``signoff sim bench/crossings.toml compression --corner RUN``; extracted core, the other blocks schematic.

================ ============= ============== =============== ================ =================
run              ``op1db_dbm`` ``gain_ss_db`` ``headroom_mv`` ``rx_ip1db_dbm`` ``rx_gain_ss_db``
================ ============= ============== =============== ================ =================
tt               -0.3629       12.91          215.7           -4.614           -3.072
fast             0.116         12.19          348.9           -5.779           -3.836
tt_1v08_m40c_typ -1.433        12.23          106.3           -4.069           -2.837
tt_1v08_85c_typ  -2.463        9.796          118.6           -5.695           -3.433
ss_1v08_m40c_wcs -1.839        11.36          79.24           -3.903           -2.732
ss_1v08_85c_wcs  -2.625        8.885          94.15           -5.413           -3.262
ff_1v08_m40c_bcs -1.133        13.01          145.7           -4.262           -2.975
ff_1v08_85c_bcs  -2.289        10.44          151.8           -5.932           -3.664
ss_1v08_m40c_bcs -1.517        11.02          85.21           -3.898           -2.968
ss_1v08_85c_bcs  -2.084        8.491          102.9           -5.424           -3.496
ff_1v08_m40c_wcs -2.372        12.96          127.1           -4.777           -2.8
ff_1v08_85c_wcs  -2.809        10.28          119.9           -6.523           -3.562
sf_1v08_m40c_typ -1.528        11.89          93.09           -3.846           -2.825
sf_1v08_85c_typ  -2.513        9.483          105             -5.439           -3.372
fs_1v08_m40c_typ -1.363        12.61          124.3           -4.219           -2.847
fs_1v08_85c_typ  -2.444        10.05          134.5           -5.913           -3.496
================ ============= ============== =============== ================ =================

The chain's gain holds at least 8 dB at every crossing, and the 1 dB point holds -4 dBm.
The worst crossing for gain is ``ss_1v08_85c_bcs``, slow MOS at 85 C with best-case
passives, at 8.49 dB on the extracted core, and the worst 1 dB point is -2.81 dBm at
``ff_1v08_85c_wcs``. The receive mixer's 80 um of gate on each LO line took 0.36 dB
from the gain at that crossing (8.85 dB before it) and 0.25 dB at typical. Hot costs the
chain 2.4 dB at typical MOS (12.23 dB at -40 C against 9.80 dB at 85 C). The PA driver's
own 2 GHz gain falls by 1.5 dB at about the same current, and the pre-PA's by 1.3 dB.
Best-case passives take a further 0.7 dB from the PA at ss MOS and 85 C. The mirror holds
the inverter current between 2.27 and 3.48 mA over all the runs, and the pre-PA's 2 GHz
gain between 15.5 and 17.8 dB. The PA bottom device keeps at least 79 mV of Vds above
Vdsat (``compression`` at the slow corner). Because the hot end is where the gain is
shortest, the project's configuration holds the conversion gain at 85 C at each of its
corners as a row of its own (``conversion_gain_hot``).

The receive path holds its rows at every crossing. Its gain at 2 GHz lies between
-2.73 dB (the slow corner) and -3.84 dB (fast), so the high supply at 85 C, not a
crossing, is its weakest point. Hot costs it 0.5 to 0.8 dB at each process. Its input
1 dB point lies between -3.85 and -6.52 dBm, the worst at ``ff_1v08_85c_wcs``, where the
LO swing is smallest (0.61 V), against the -10 dBm floor of the receive compression row.
Its image without mismatch stays below -75 dBc.

The bias tree keeps the LO, PA and receive currents within 7 % of 100, 200 and 100 uA.
The pre-PA sink carries 414 to 512 uA against its nominal 450 uA, with at least 82 mV of
Vds above Vdsat. Everything settles in 26.6 to 32.1 ns, against 23.8 to 29.0 ns before
the receive unit was added. At the three hot crossings with slow or typical MOS the
bias therefore settles after the 30 ns that the wake-up budget gives it, though still
before lo_en rises 39 ns after an enable that comes 1 ns after a clk edge. An enable
just before a clk edge brings lo_en up to 20 ns earlier, and that phase has not been
run at these crossings.

The first cut at the crossings
------------------------------

The same crossings were run on the first cut (commit 763f566: self-biased single-gate
inverters with a footer switch and 1 kohm feedback, 150 um PA cascode, schematic
transistors, no layout). Its chain gain reached 8 dB at only 2 of the 14 crossings
(``ff_1v08_m40c_bcs`` and ``ff_1v08_m40c_wcs``). The worst was ``ss_1v08_85c_bcs`` at
3.17 dB, 2.3 dB below the slow corner's 5.45 dB, with the PA driver's own gain down to
0.46 dB there. The 1 dB point missed -4 dBm at ``ss_1v08_85c_bcs`` (-4.07 dBm), and the
PA bottom device had 12.9 mV of Vds above Vdsat at the slow corner. At cold the pre-PA
lost most (9.5 to 9.7 dB at ss MOS against 14.4 dB at ``tt``, with 0.51 mA an
inverter). Design notes, Conversion gain short at the slow corner, gives the redesign
that the table above measures.

Not run
-------

The high-supply end with crossed passives, typical and skewed MOS with crossed passives,
and the flatness, transmit, power-down, stability, start-up and mismatch benches at the
crossings were not run.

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
     - ``i_loi_ua``, ``i_loq_ua``, ``i_pa_ua``, ``i_pre_ua``: output currents, mean of the
       last 20 ns of 200 ns. ``pre_sink_headroom_mv``: Vds less Vdsat of the pre-PA sink.
       ``settle_ns``: last exit of any of the four from its 1 % band, counted from the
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
     - ``bench/tones_2g.sp``, the chain's own bench, with the core extracted.
     - ``gain_db``: conversion gain at 2 GHz LO, 200 MHz baseband, small signal.
   * - ``compression``
     - ``bench/compression.sp``, the chain's own bench, with the core extracted.
     - ``op1db_dbm``: output 1 dB compression. ``gain_ss_db``: its small-signal gain.
       ``headroom_mv``: the PA bottom device's Vds less Vdsat at the smallest step.

The block figures have no limits of their own. They are there to find the stage that
loses the chain's gain at a crossing.

Running
-------

``make crossings`` runs ``bench/crossings.py``, which calls
``signoff sim bench/crossings.toml BENCH --corner RUN --out build/crossings/runs/RUN.BENCH``
once for each bench and run, four simulations at a time. ``bench/crossings.toml``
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
tables from the logs without simulating. The run below (80 runs) took about 19 minutes
of wall time with four runs at a time.

Results
-------

The tables below are ``build/crossings/table.rst`` as ``bench/crossings.py`` wrote it
from the logs of one ``make crossings`` run on commit 2fdf437 (split-gate pre-PA, core
drawn and extracted), with the inputs unchanged from start to end. The bias tree's
pre-PA sink got its power-down stacking switch after this run. With it, the bias tree's
bench gives 415.8 uA at slow (414.5 uA here) and 511.5 uA at fast (515.5 uA here). Every figure names
its run in the first column and its deck, command and source above its table. No run
failed.

bias_tree
~~~~~~~~~

Deck ``bench/blocks/bias_tree.sp``, run as ``signoff sim bench/crossings.toml bias_tree --corner RUN``; schematic transistors.

================ ============ ============ =========== ============ ======================== =============
run              ``i_loi_ua`` ``i_loq_ua`` ``i_pa_ua`` ``i_pre_ua`` ``pre_sink_headroom_mv`` ``settle_ns``
================ ============ ============ =========== ============ ======================== =============
tt               100.8        100.8        200.8       470.1        267.9                    26.45
fast             103.2        103.2        206         515.5        428.7                    25.86
tt_1v08_m40c_typ 99.06        99.06        196.5       439.3        181.1                    25.6
tt_1v08_85c_typ  98.72        98.72        196.4       447.1        143.2                    27.65
ss_1v08_m40c_wcs 97.71        97.71        193.6       414.5        123.8                    25.42
ss_1v08_85c_wcs  95.58        95.58        190         416.8        81.7                     28.04
ff_1v08_m40c_bcs 100.3        100.3        199.2       463.8        237.7                    24.98
ff_1v08_85c_bcs  100.9        100.9        200.9       473.3        205                      26.7
ss_1v08_m40c_bcs 97.37        97.37        192.9       413.1        124.5                    26.77
ss_1v08_85c_bcs  95.1         95.1         189         414.9        82.85                    28.99
ff_1v08_m40c_wcs 101.6        101.6        201.8       469.2        235.4                    23.8
ff_1v08_85c_wcs  103.2        103.2        205.4       482.9        200.2                    25.78
sf_1v08_m40c_typ 99.23        99.23        196.1       441.6        212.6                    25.34
sf_1v08_85c_typ  99.06        99.06        196.7       450.4        177.5                    27.38
fs_1v08_m40c_typ 98.84        98.84        197         436.5        148.7                    25.41
fs_1v08_85c_typ  98.23        98.23        196.1       442.9        107.6                    27.76
================ ============ ============ =========== ============ ======================== =============

lo_buffer
~~~~~~~~~

Deck ``bench/blocks/lo_buffer.sp``, run as ``signoff sim bench/crossings.toml lo_buffer --corner RUN``; schematic LO buffers into the extracted core.

================ ============= ============ ==============
run              ``lo_high_v`` ``lo_low_v`` ``lo_swing_v``
================ ============= ============ ==============
tt               1.099         0.375        0.7219
fast             1.173         0.5223       0.6513
tt_1v08_m40c_typ 1.039         0.2866       0.7498
tt_1v08_85c_typ  0.9935        0.3222       0.6695
ss_1v08_m40c_wcs 1.054         0.2641       0.7887
ss_1v08_85c_wcs  1.016         0.3039       0.7121
ff_1v08_m40c_bcs 1.043         0.3108       0.7323
ff_1v08_85c_bcs  0.9912        0.3447       0.6463
ss_1v08_m40c_bcs 1.09          0.3287       0.7612
ss_1v08_85c_bcs  1.061         0.3661       0.6945
ff_1v08_m40c_wcs 0.9723        0.253        0.7177
ff_1v08_85c_wcs  0.9053        0.2892       0.614
sf_1v08_m40c_typ 1.052         0.2873       0.7608
sf_1v08_85c_typ  1.01          0.3221       0.6864
fs_1v08_m40c_typ 1.025         0.2869       0.7368
fs_1v08_85c_typ  0.9762        0.3241       0.6506
================ ============= ============ ==============

held_chain
~~~~~~~~~~

Deck ``bench/blocks/held_chain.sp``, run as ``signoff sim bench/crossings.toml held_chain --corner RUN``; schematic transistors, the core from its schematic pieces.

================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================
run              ``gate_on_v`` ``gate_off_v`` ``ron_ohm`` ``roff_kohm`` ``mixer_path_2g_db`` ``i_inverter_ma`` ``sum_level_v`` ``pre_gain_100m_db`` ``pre_gain_2g_db`` ``pre_gain_5g_db`` ``i_pa_ma`` ``pa_headroom_mv`` ``pa_gain_2g_db``
================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================
tt               1.093         0.3745         36.45       1978          -4.316               2.913             0.6335          18.54                17.49              4.269              22.84       217.5              3.66
fast             1.151         0.5251         31.17       2.368         -4.835               3.501             0.6035          17.44                17.5               4.493              24.75       350.7              3.123
tt_1v08_m40c_typ 1.036         0.2889         44.52       6.829e+05     -4.676               2.532             0.63            18.54                17.39              3.9                21.49       107.8              3.806
tt_1v08_85c_typ  0.9901        0.3236         52.15       982.7         -4.457               2.673             0.6112          17.65                16.1               3.243              21.23       120.1              2.29
ss_1v08_m40c_wcs 1.05          0.2643         50.12       5.998e+07     -4.58                2.268             0.6674          18.89                16.98              3.518              20.78       80.48              3.755
ss_1v08_85c_wcs  1.014         0.3045         57.47       1.238e+04     -4.345               2.381             0.6475          17.95                15.69              2.898              20.08       95.39              2.102
ff_1v08_m40c_bcs 1.026         0.3201         38.14       2.614e+04     -4.734               2.809             0.5904          17.87                17.77              4.266              22.34       147.2              3.795
ff_1v08_85c_bcs  0.9752        0.3518         46.27       116.7         -4.548               2.958             0.5747          17.05                16.46              3.522              22.31       153.4              2.298
ss_1v08_m40c_bcs 1.069         0.3517         46.36       2.168e+06     -4.606               2.261             0.6671          17.56                16.76              3.934              20.77       86.15              3.017
ss_1v08_85c_bcs  1.044         0.3833         51.52       1634          -4.308               2.371             0.6469          16.8                 15.47              3.301              20.08       103.9              1.387
ff_1v08_m40c_wcs 0.9663        0.2522         47.43       2.435e+05     -4.908               2.839             0.5917          19.37                17.84              3.741              22.42       129.5              4.357
ff_1v08_85c_wcs  0.8998        0.2896         59.5        492.7         -4.819               3.01              0.5776          18.36                16.51              3.095              22.42       122                2.732
sf_1v08_m40c_typ 1.048         0.2912         46.16       3.388e+06     -4.749               2.539             0.656           18.39                17.36              4.177              21.25       94.36              3.646
sf_1v08_85c_typ  1.008         0.3245         53.51       2576          -4.529               2.687             0.6393          17.52                16.12              3.59               20.99       106.4              2.098
fs_1v08_m40c_typ 1.022         0.2876         42.49       2.295e+05     -4.587               2.521             0.6031          18.66                17.42              3.586              21.81       126                3.975
fs_1v08_85c_typ  0.9719        0.3246         50.7        455.6         -4.378               2.652             0.5835          17.77                16.07              2.851              21.49       136.2              2.43
================ ============= ============== =========== ============= ==================== ================= =============== ==================== ================== ================== =========== ================== =================

gain_2g
~~~~~~~

Deck ``bench/tones_2g.sp``, run as ``signoff sim bench/crossings.toml gain_2g --corner RUN``; extracted core, the other blocks schematic.

================ ===========
run              ``gain_db``
================ ===========
tt               13.16
fast             12.32
tt_1v08_m40c_typ 12.78
tt_1v08_85c_typ  10.18
ss_1v08_m40c_wcs 12.16
ss_1v08_85c_wcs  9.454
ff_1v08_m40c_bcs 13.34
ff_1v08_85c_bcs  10.68
ss_1v08_m40c_bcs 11.53
ss_1v08_85c_bcs  8.846
ff_1v08_m40c_wcs 13.52
ff_1v08_85c_wcs  10.69
sf_1v08_m40c_typ 12.51
sf_1v08_85c_typ  9.918
fs_1v08_m40c_typ 13.08
fs_1v08_85c_typ  10.38
================ ===========

compression
~~~~~~~~~~~

Deck ``bench/compression.sp``, run as ``signoff sim bench/crossings.toml compression --corner RUN``; extracted core, the other blocks schematic.

================ ============= ============== ===============
run              ``op1db_dbm`` ``gain_ss_db`` ``headroom_mv``
================ ============= ============== ===============
tt               -0.3573       13.16          215.5
fast             -0.0079       12.32          348.7
tt_1v08_m40c_typ -1.496        12.78          106.3
tt_1v08_85c_typ  -2.49         10.18          118.5
ss_1v08_m40c_wcs -1.707        12.16          79.17
ss_1v08_85c_wcs  -2.68         9.454          94.06
ff_1v08_m40c_bcs -1.503        13.34          145.6
ff_1v08_85c_bcs  -2.327        10.68          151.7
ss_1v08_m40c_bcs -1.508        11.53          85.2
ss_1v08_85c_bcs  -2.22         8.846          102.9
ff_1v08_m40c_wcs -2.674        13.52          126.8
ff_1v08_85c_wcs  -2.78         10.69          119.7
sf_1v08_m40c_typ -1.431        12.51          93.06
sf_1v08_85c_typ  -2.553        9.918          105
fs_1v08_m40c_typ -1.758        13.08          124.2
fs_1v08_85c_typ  -2.465        10.38          134.4
================ ============= ============== ===============

The chain's gain holds at least 8 dB at every crossing, and the 1 dB point holds -4 dBm.
The worst crossing for gain is ``ss_1v08_85c_bcs``, slow MOS at 85 C with best-case
passives, at 8.85 dB on the extracted core, and the worst 1 dB point is -2.78 dBm at
``ff_1v08_85c_wcs``. Hot costs the chain 2.6 dB at typical MOS (12.78 dB at -40 C
against 10.18 dB at 85 C). The PA driver's own 2 GHz gain falls by 1.5 dB at about the same
current, and the pre-PA's by 1.3 dB. Best-case
passives take a further 0.7 dB from the PA at ss MOS and 85 C. The mirror holds the
inverter current between 2.26 and 3.50 mA over all the runs, and the pre-PA's 2 GHz gain
between 15.5 and 17.8 dB. The PA bottom device keeps at least 79 mV of Vds above Vdsat
(``compression`` at the slow corner).
Because the hot end is where the gain is shortest, the project's configuration holds
the conversion gain at 85 C at each of its corners as a row of its own
(``conversion_gain_hot``).

The bias tree keeps the LO and PA currents within 5 % of 100 and 200 uA. The pre-PA sink
carries 413 to 516 uA against its nominal 450 uA, with at least 82 mV of Vds above Vdsat,
and everything settles in 23.8 to 29.0 ns, inside the 30 ns that the wake-up budget gives
the bias.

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

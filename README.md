# IQ upconverter

This IP is the transmit and receive path of a duty-cycled, stepped-frequency dielectric sensing chip in IHP SG13G2. It takes quadrature baseband and a quadrature LO and drives a 100 ohm differential load from one supply of 1.08 to 1.32 V, from -40 to 85 C. The tone that comes back through the material at f_LO + f_BB is turned down to f_BB in I and Q by a passive receive mixer on the same LO buffers, so the complex baseband carries the material's amplitude and phase. Both paths run at once in the sensing mode, and rx_only keeps the pre-PA and PA off for receive alone. Inductive peaking sets it apart: shunt peaking in the LO buffers and the PA driver, and series peaking between the mixer and the pre-PA and between the pre-PA and the PA driver.

```
 lo_ip/lo_in ──► lo_buffer I ──┐ gates                                      shunt L (x2)
 lo_qp/lo_qn ──► lo_buffer Q ──┤                                               │
                               ▼                                               ▼
 bb_ip/in, bb_qp/qn ──50R──► tx_core: mixer ──L (x4)──► pre-PA ──L (x2)──► pa_driver ──► out_p/out_n (100 ohm)
                                                     (I and Q summed
                                                      at its outputs)
 rf_p/rf_n ──50R──► rx_mixer (25 % windows from the same LO lines) ──► rx_ip/rx_in, rx_qp/rx_qn
 iref ──► bias_tree ──► every stage, and the receive common mode
 clk, rst_n, enable, rx_only ──► wake_sequencer ──► bias_en, lo_en, tx_en, pa_en, ready
```

The LO buffers are CML pairs with rppd loads and shunt-peaking inductors. They drive a voltage-mode double-balanced passive mixer of NMOS switches, one quad for I and one for Q. Each of the four mixer outputs reaches the pre-PA through a 2 nH series inductor. The pre-PA is four resistive-feedback inverters with split gates. The NMOS gate is AC-coupled and self-biased through a 2 kohm feedback resistor, and the PMOS gate is AC-coupled from the same input and biased from a diode that the bias tree feeds, so each inverter carries about 3 mA however much of the 1.08 V supply the thresholds take (2.27 to 3.48 mA over the crossings in `make crossings` on commit d9b699e, schematic transistors). The Q inverters drive the opposite output, so the upper sideband adds and the lower one cancels. A pseudo-differential cascode PA driver (200 um bottom and 400 um cascode devices a side at about 11 mA), behind its own series inductors, drives the load. Four blocks are drawn, each by a klayout.db script of its own that reads its sizes from the schematic: tx_core (the mixer and the pre-PA in one cell), lo_buffer (one cell placed as the I and the Q buffer), pa_driver and rx_mixer. Every chain bench simulates their extraction. Each script also writes the block's LEF abstract for the chip's router, with every port as a pin on the metal under its label and all other metal from Metal1 to TopMetal1 under obstructions. The floorplan places the two LO buffers between the transmit core and the receive mixer, so each LO line runs the same short way to both mixers, and the PA driver under the pre-PA's outputs. The wires between blocks are not drawn, and the top netlist carries each as a named load from its length in the floorplan and the capacitance per um of an extracted sample line. The receive mixer's 16 switches open 25 % windows from the same LO lines, and its switched side sits at the LO's mid level less one threshold, set by a copy of the LO load and a source follower that is held off until the copy conducts. A bias tree mirrors the 50 uA reference to every stage, powers each stage down with stacked off devices, and turns the PA's and the pre-PA's references off with tx_en in the receive-only mode. The wake-up sequencer is SystemVerilog. It gates its own clock at the pin, so nothing toggles while the IP is off, and it goes through the stock OpenROAD flow. A real-number SystemVerilog model of the transmit and receive paths, whose parameters come from block runs of the same corner, stands in for the transistors in chip-level simulation. Its receive output follows bias_en and lo_en alone, so with rx_only high it wakes while the transmit output stays at zero. The datasheet is in doc.

## Results

The figures below come from the clean-clone `.ci/run` on commit afbc0e1 (`signoff run` on `signoff/lo_buffer.toml`, `signoff/pa_driver.toml`, `signoff/rx_mixer.toml`, `signoff/tx_core.toml` and `signoff/upconverter.toml`) at the corners of the specification: typical (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case R and C) and fast (ff, 1.32 V, 85 C, best-case R and C). All five configurations ended with SIGNOFF PASS. The core, the LO buffers, the PA driver and the receive mixer are their extractions (capacitance only) in every chain run, with the floorplan's wires between blocks, and the bias tree and inductors are schematic transistors and lumped models. The loop-gain bench builds the pre-PA from its schematic pieces. The sequencer runs as RTL in d_cosim in the transmit, wake-up and receive settling runs, and as its synthesized kit cells in the power-down runs. The model rows come from the model, built at each corner from block runs with the drawn blocks extracted. Every transmit row is held with the receive mixer on the LO lines and its input terminated. The Metal2 of the one-finger bias devices in the PA driver and the receive mixer was cut back after that run (Design notes, Metal2 too close beside wide lines in the one-finger devices). The clean-clone `.ci/run` on commit 9cc8648, which has that change, ended with SIGNOFF PASS on all five configurations and gave the same figure for every row of the tables at every corner, to the precision printed, but for the receive image without mismatch at 0.1 GHz, which is that run's.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| conversion gain, 2 GHz LO, 200 MHz baseband (dB) | at least 8 | 13.77 | 12.65 | 13.04 | met |
| conversion gain with the corner taken to 85 C (dB), own row | at least 8 | 12.34 | 10.12 | 13.04 | met |
| gain at 0.1 GHz less gain at 2 GHz (dB) | -6 to 6 | 1.69 | 3.27 | 0.36 | met |
| gain at 5 GHz less gain at 2 GHz (dB) | -6 to 6 | -0.91 | -3.34 | -0.47 | met |
| output 1 dB compression, 2 GHz LO (dBm) | at least -4 | 0.09 | -1.09 | 0.87 | met |
| PA bottom device, Vds less Vdsat at the operating point (mV), own row | at least 50 | 261 | 127 | 387 | met |
| PA reference unit, Vds less Vdsat (mV), own row | at least 50 | 269 | 116 | 432 | met |
| pre-PA reference unit, Vds less Vdsat (mV), own row | at least 50 | 550 | 412 | 691 | met |
| unwanted sideband, worst of 30 mismatch samples, drawn blocks extracted (dBc) | at most -28 | -36.0 |  |  | met |
| envelope within 1 dB after enable, with the sequencer (ns) | at most 150 | 91.8 | 92.4 | 86.9 | met |
| power-down current (uA), with the synthesized sequencer | at most 5 |  |  | 2.61 | met |
| active power, 5 GHz LO (mW) | at most 64 | 57.5 |  |  | met |
| whole chain with the sequencer, gain at 1 GHz LO (dB) | at least 8 | 16.12 | 15.50 | 15.03 | met |
| enable to ready, enable 1 ns after a rising clk edge (ns), own row | 118 to 121 | 119.2 | 119.2 | 119.1 | met |
| pre-PA loop phase margin (degrees) | at least 45 | 114.4 | 116.6 | 114.2 | met |
| pre-PA start-up from either rail (ns) | at most 150 | 57.5 | 65.4 | 49.4 | met |
| LO feedthrough, worst of 30 samples, drawn blocks extracted (dBc), stretch | at most -35 | -30.9 |  |  | open |
| gain at 6 GHz less gain at 2 GHz (dB), stretch | -6 to 6 | -1.73 | -5.27 | -1.86 | met |
| model gain at 2 GHz against the transistors, magnitude of the difference (dB) | at most 1 | 0.25 | 0.48 | 0.06 | met |
| model gain at 2 GHz (dB), own row | at least 8 | 14.02 | 13.13 | 12.99 | met |
| sequencer testbench around the model, failures | 0 | 0 |  |  | met |
| sequencer outputs unknown after reset | 0 | 0 |  |  | met |
| sequencer routing violations in the stock flow | 0 | 0 |  |  | met |
| sequencer worst slack at slow and at fast, 5 % derate (ns) | at least 0 | | 0.327 | 0.136 | met |

The receive rows are the project's own; the specification locks none. Receive gain is the differential amplitude of one baseband pair at f_BB over the differential open-circuit amplitude of the receive source behind its 50 ohm resistors, with the input at f_LO + f_BB, and the image is the component of rx_i + j rx_q at -f_BB. The gain, image, flatness and compression rows come from the transmit decks in the sensing mode, with both paths running.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| receive gain, 2 GHz LO, 200 MHz baseband (dB) | at least -6 | -3.33 | -2.93 | -3.78 | met |
| receive gain at 0.1 GHz less that at 2 GHz (dB) | -6 to 6 | 0.24 | 0.02 | 0.42 | met |
| receive gain at 5 GHz less that at 2 GHz (dB) | -6 to 6 | -1.35 | -1.31 | -1.28 | met |
| receive image without mismatch at 2 GHz (dBc) | at most -40 | -88.5 | -91.7 | -84.9 | met |
| receive image without mismatch at 0.1 GHz (dBc) | at most -40 | -90.0 | -93.1 | -94.3 | met |
| receive image without mismatch at 5 GHz (dBc) | at most -40 | -65.8 | -70.3 | -65.9 | met |
| receive image, worst of 30 mismatch samples (dBc) | at most -28 | -31.4 |  |  | met |
| receive input 1 dB compression, available power (dBm), aim -4 | at least -10 | -4.01 | -3.68 | -5.01 | met |
| receive noise figure, DSB estimate from .noise with the quarter-0 switches held on (dB) | at most 10 | 6.78 | 4.99 | 8.36 | met |
| sensing loopback through a 100 ohm 20 dB T-pad (dB) | at least -12 | -2.31 | -3.40 | -3.75 | met |
| receive-only power, 5 GHz LO (mW) | at most 20 | 15.61 |  |  | met |
| receive baseband within 1 dB after enable, rx_only high (ns) | at most 150 | 42.1 | 42.6 | 41.8 | met |
| receive common mode, overshoot after enable (mV), own row | at most 25 | 2.9 | 3.2 | 2.5 | met |
| receive common mode, overshoot on a re-enable 2 ns after shut-down (mV), own row | at most 25 | 11.2 | 13.1 | 14.0 | met |
| power-down current with rx_only high (uA) | at most 5 |  |  | 2.91 | met |
| model receive gain at 2 GHz against the transistors, magnitude of the difference (dB), own row | at most 1 | 0.003 | 0.008 | 0.003 | met |
| model receive gain at 2 GHz (dB), own row | at least -6 | -3.33 | -2.92 | -3.78 | met |

`signoff/tx_core.toml`, `signoff/lo_buffer.toml`, `signoff/pa_driver.toml` and `signoff/rx_mixer.toml` each hold the kit's DRC and LVS of one drawn block, its LEF abstract against its layout (every schematic port a pin, no metal outside a pin or an obstruction), and the conversion gain at every corner on the chain with that block extracted and the other blocks as schematics without wire loads. At slow, the whole chain's worst corner, the gain was 13.16 dB with the core extracted, 13.40 dB with the LO buffers, 13.51 dB with the PA driver and 13.59 dB with the receive mixer; with the PA driver extracted, fast is lower still (13.49 dB on commit 9cc8648). The receive mixer's configuration also holds the receive gain on its extraction (-3.28, -2.88 and -3.74 dB at tt, slow and fast). Six planted faults were caught: `en_via_left_out` (a via left out of the core's layout) fails LVS, `rx_gate_slip` (one receive switch gate on the wrong Q line in the schematic alone) and `rx_lo_strap_slip` (one receive switch's gate strapped to the next LO track in the layout) fail the receive mixer's LVS, `rx_lo_strap_slip` also fails the receive image row without mismatch on the chain, `crossed_q_inductors` (the Q mixer outputs crossed at the top) fails the conversion gain row, `pa_coupling_cap_slip` (the PA coupling capacitors drawn 5 um square instead of 50 um) fails the model's own gain row, and `and_clock_gate` (an AND-type clock gate) fails the sequencer's testbench. The sideband, LO feedthrough and receive image rows are held at typical over 30 fixed-seed mismatch samples, the power-down rows at fast and the power rows at typical. The specification holds the compression and sideband rows on schematic transistors. They run here with the drawn blocks extracted. That is the stricter case for compression, and the milder case for the sideband and LO feedthrough rows, because the PDK draws one length and width offset for each device instance, so a multi-finger schematic device does not average over its fingers as its extraction does. The enable-to-ready row is the project's own. It is read from the `wakeup` bench (the sequencer and its kit buffers with the clock and enable of the transmit bench) and guards the clock gate's phase. The LO feedthrough stretch row is printed and gates nothing; it stays open in `signoff/pending`.

The chain's gain, transmit and receive, was also run once at the crossings of the specification's ranges on the drawn blocks (`make crossings` on commit 90f9d89, stopped after every `gain_2g` run, see the Crossings document in doc). That was before the receive mixer was drawn and its common mode reworked, and the crossings were not run again on this design. The transmit gain holds at least 8 dB at every crossing, the lowest being 10.02 dB at ss MOS, 1.08 V and 85 C with best-case passives (8.49 dB before the blocks were drawn and the PA widened), and the receive gain holds its row at every crossing. The compression and block benches at the crossings were last run before the drawing (commit d9b699e), where they held their rows.

Open items stand in `signoff/pending` with their reason: the LO feedthrough stretch row and two cases of the sequencer's testbench around its synthesized netlist (Design review, finding 24), which is run outside CI. The datasheet has the same figures with the model's curves, the receive gain against LO frequency, the wake-up envelope and the power by block.

### Run time

`.ci/run` on commit afbc0e1, in a fresh clone with an empty HOME, ended with SIGNOFF PASS on all five configurations and gave every figure of the tables above. It took 39.4 minutes of wall time and 226 minutes of CPU time (`/usr/bin/time` around `.ci/run`, on the 8 cores of this machine, with two single-thread model sweeps for the datasheet running beside it), against 52.6 and 310 minutes before the receive mixer was drawn. Most of the saving is the relative tolerance of the transient decks, 1e-3 instead of 1e-4, which halved the chain runs and moved no figure by more than a few hundredths (Design notes, Chain benches too slow with the receive mixer drawn). The power-down benches stay at 1e-4 and run one mode each, side by side, the receive benches are named first so that sign-off starts them early, and the model bench runs four decks at a time. Every ngspice run uses one thread, the five configurations run side by side, and `make typical` runs beside them on a clean clone. The minutes below are each bench's runs summed over its corners, read from the start and end times of their run folders under `build/signoff/upconverter` in that run. They are wall minutes of single-thread runs on a loaded machine, so they are close to, and a little above, CPU minutes.

| bench | runs | minutes | longest run |
|---|---|---|---|
| transmit | 3 | 38.5 | 15.8 (slow) |
| model | 3 | 31.2 | 12.0 (tt) |
| receive_settle | 3 | 25.8 | 10.4 (slow) |
| compression | 3 | 25.2 | 8.7 (slow) |
| sideband (30 mismatch samples) | 30 | 21.8 | 1.1 |
| flatness | 3 | 19.8 | 6.8 (slow) |
| powerdown, powerdown_rx_only | 2 | 20.5 | 13.3 (powerdown) |
| gain_2g (the corners and the corners at 85 C) | 6 | 6.7 | 1.6 (fast) |
| logic | 1 | 5.7 | 5.7 |
| power | 1 | 2.7 | 2.7 |
| loopback | 3 | 1.9 | 0.7 (slow) |
| flow | 1 | 1.6 | 1.6 |
| startup, wakeup, stability, receive_noise, receive_reenable, bias_headroom | 18 | 3.1 | 0.6 |
| planted faults, reruns | 4 | 8.6 (stage) | 8.6 (pa_coupling_cap_slip) |

`make typical` on the clean clone printed 16.125 dB, 91.81 ns of settling and 119.15 ns to ready. The same run on commit 9cc8648 took 76.8 minutes of wall time and 467 minutes of CPU time with nothing else running, and the runs on commits ff85d59 and 7bdac4d 54.5 and 341, and 81.0 and 485 minutes; what slowed them is not known. The receive mixer's layout key cost little: one `gain_2g` command at tt (tt and tt at 85 C) took 168.8 s of CPU time with it and 166.8 s without it, before the tolerance changed.

## Interface

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| bb_ip, bb_in, bb_qp, bb_qn | in | baseband from 50 ohm a side, 0.2 V common mode, DC-coupled |
| lo_ip, lo_in, lo_qp, lo_qn | in | LO at CML levels (vdd and vdd - 0.4 V) through 50 ohm a side, lo_q lags lo_i by 90 degrees |
| iref | in | 50 uA sunk by the IP from a bench source on its own supply; the pin sits near 0.8 V (0.81 V at slow in a scratch run of the first design review, schematic). In power-down iref is held at vss, so a reference left on still delivers its 50 uA through the IP. Switch the reference off with enable. The power-down figures count vdd alone. |
| clk | in | 50 MHz, running also while the IP is off |
| rst_n, enable | in | asynchronous, active low reset and active high enable |
| out_p, out_n | out | 100 ohm differential load, 50 fF a pin |
| rx_only | in | high keeps the pre-PA and PA off, for receive alone; taken with enable |
| rf_p, rf_n | in | receive input from a 100 ohm differential source, no DC, AC-coupled inside |
| rx_ip, rx_in, rx_qp, rx_qn | out | receive baseband (bench load 1 pF a pin and 20 kohm across each pair) |
| ready | out | high once the enabled paths have settled |

Conversion gain is the differential output amplitude of the wanted sideband (f_LO + f_BB) over the differential amplitude of one baseband channel's source, behind its 50 ohm resistors. With I = A cos and Q = A sin, the upper sideband is wanted.

## Inductors

Every inductor is a lumped model placed at the top level between block pins, so that a block can be drawn without its inductors: an inductance L in series with a resistance of 2 pi (5 GHz) L / 8, so its Q is 8 at 5 GHz and lower below, and 5 fF per nH from each end to ground (`netlist/inductor.spice`).

| place | count | value | parameter in `netlist/iq_upconverter.spice` |
|---|---|---|---|
| LO buffer shunt peaking | 4 | 2.6 nH | l_lo_peak |
| mixer to pre-PA, series | 4 | 2 nH | l_mix |
| pre-PA to PA driver, series | 2 | 2.5 nH | l_pa_in |
| PA driver shunt peaking | 2 | 1.4 nH | l_pa_peak |

The benches that rebuild part of the chain (loop gain, block benches) read the same parameters. The floorplan shows each inductor's site, an octagonal spiral whose outer diameter comes from the modified Wheeler expression for that value, and the wires to the sites are among the top netlist's wire loads.

## Wake-up

| event | time after enable, with enable 1 ns after a rising clk edge |
|---|---|
| bias_en | under 1 ns |
| lo_en | 39 ns |
| tx_en | 39 ns (sensing mode only) |
| pa_en | 59 ns (sensing mode only) |
| ready | 119 ns, or 99 ns with rx_only high |

The sensing-mode times are those of the `wakeup` bench in the run above (the sequencer's RTL in d_cosim driving its kit buffers as schematic transistors). The receive-only times are the edges that the sequencer's testbench checks in Icarus (RTL with the model), because no transistor bench prints them.

On disable, ready and pa_en fall first, then tx_en with lo_en, and then bias_en, one clock apart. The synchronizer carries enable and the transmit request (enable with rx_only low), so a disable empties every flop whatever rx_only does. A change of rx_only while enabled takes ready low, takes pa_en and then tx_en down (or tx_en and then pa_en up) a clock apart, and raises ready again four clocks later. The clock gate is an OR-type gate (gated clock = clk OR NOT (enable OR busy)), so the gated clock is held high while the sequencer is idle. Opening the gate while clk is high therefore makes no edge, and the gate closes just after a rising edge, where it cannot shorten a pulse.

## Use

The project needs the `signoff` command (the sign-off tool of this machine), ngspice 45 with its Icarus d_cosim plug-in, Icarus Verilog, Yosys, KLayout with the kit's PCells, Magic and Netgen (which `signoff` calls for extraction and LVS), the IHP SG13G2 kit under `PDK_ROOT`, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `FLOW_HOME` (its ihp-sg13g2 platform), and Python 3 with numpy, scipy and pytest. `.ci/run` installs what can be installed and fails on a missing tool. The datasheet's plots also need matplotlib, which CI does not use.

| command | does |
|---|---|
| `make typical` | builds the sequencer, draws the blocks and runs the whole chain with it at typical on their extraction (`CORNER=slow` or `fast` for another corner), printing gain_db, settle_ns and ready_ns; CI runs it on a clean clone beside `make check` |
| `make layout` | draws tx_core, lo_buffer, pa_driver and rx_mixer into `build/layout/CELL.gds`, each with its LEF abstract in `build/layout/CELL.lef` (`make layout-picture` remakes `doc/CELL_layout.png`) |
| `make wire-sample` | extracts 100 um sample lines of the LO, PA gate and bias wires with Magic (capacitance only) and prints their fF/um |
| `make floorplan` | the floorplan from the drawn blocks' GDS in `build/layout`: prints every wire between blocks, writes their loads into `netlist/iq_upconverter.spice` and `tests/cases/floorplan_wires.txt`, and draws `doc/floorplan.png` |
| `make check` | draws the blocks, runs the tests, then prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` |
| `make crossings` | block benches and the chain's gain and compression, transmit and receive, at the crossings, once, outside CI (`JOBS=5` gave 21 minutes before the blocks were drawn; each `compression` run now takes about 14 minutes on a loaded machine) |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`, with its slack at slow and fast |
| `make sequencer-cells` | the synthesized sequencer as a SPICE subcircuit of kit cells, for the power-down bench |
| `make sequencer-gate-level` | the sequencer's testbench around its synthesized netlist in Icarus, zero delay, outside CI (2 failures, listed in `signoff/pending`) |
| `make model-parameters` | the model bench at typical, written to `model/upconverter_model_tt.txt` for the sequencer's testbench |
| `make -j3 model-sweeps` | the model bench at each corner into `build/model`, then the model's gain from 0.1 to 6 GHz, its AM-AM and AM-PM and its receive gain from 0.1 to 6 GHz |
| `make -j3 receive-sweep` | the receive gain from 0.1 to 6 GHz LO at each corner in the receive-only mode, into `build/receive_sweep` (about 10 minutes a corner) |
| `make power-blocks` | each block's supply current and power at 5 GHz LO, typical, into `build/power_blocks/figures.txt` |
| `make datasheet-plots` | the datasheet's plots from `build/model`, `build/receive_sweep` and the last `make check` |
| `signoff sim signoff/upconverter.toml BENCH --corner tt` | one bench at one corner while designing |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that everything that failed stands in `signoff/pending`.

## Layout of the repository

| folder | holds |
|---|---|
| netlist | one block a file: bias_tree, lo_buffer, tx_core (mixer and pre-PA, with the small subcircuits it is built from), rx_mixer, pa_driver, inductor, and the analog top iq_upconverter |
| layout | one klayout.db script a drawn block (tx_core.py, lo_buffer.py, pa_driver.py), the drawing steps they share (drawing.py), the sample lines of the wires (wire_sample.py) and the floorplan (floorplan.py) |
| rtl | wake_sequencer.sv |
| model | upconverter_model.sv, the real-number model, and its typical parameters |
| flow | the stock-flow configuration, constraints and scripts of the sequencer, and the generator of its cell netlist |
| bench | the ngspice testbenches, their shared sources and loads, the d_cosim wrapper of the sequencer, bench/measure (Python), the model bench (bench/model), the sequencer's Icarus testbenches (bench/logic), the held chain shared by the block, loop-gain and model decks (bench/held_chain.spice), the runs outside CI (bench/blocks, bench/crossings.toml and bench/crossings.py; bench/power_blocks.*; bench/receive_sweep.*) |
| signoff | upconverter.toml (kind models, the whole chain) and one analog configuration a drawn block (tx_core, lo_buffer, pa_driver, rx_mixer), the copied limits and the pending list |
| tests | pytest of the measurement code, with its synthesized inputs in tests/cases, a test of the LO buffer's LEF abstract against its GDS and schematic, a test of the wide-line spacing rules M1.e and Mn.e on every drawn block (read without the shielding under which the kit's deck misses two wide lines too close), and the planted faults in tests/faults |
| doc | datasheet, design review, design notes, the crossings, the plots and the script that makes them |

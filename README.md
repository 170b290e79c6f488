# IQ upconverter

This IP is the transmit path of a duty-cycled, stepped-frequency dielectric sensing chip in IHP SG13G2. It takes quadrature baseband and a quadrature LO and drives a 100 ohm differential load from one supply of 1.08 to 1.32 V, from -40 to 85 C. Inductive peaking sets it apart: shunt peaking in the LO buffers and the PA driver, and series peaking between the mixer and the pre-PA and between the pre-PA and the PA driver.

```
 lo_ip/lo_in ──► lo_buffer I ──┐ gates                                      shunt L (x2)
 lo_qp/lo_qn ──► lo_buffer Q ──┤                                               │
                               ▼                                               ▼
 bb_ip/in, bb_qp/qn ──50R──► iq_mixer ──L (x4)──► pre_pa ──L (x2)──► pa_driver ──► out_p/out_n (100 ohm)
                                               (I and Q summed
                                                at its outputs)
 iref ──► bias_tree ──► every stage
 clk, rst_n, enable ──► wake_sequencer ──► bias_en, lo_en, pa_en, ready
```

The LO buffers are CML pairs with rppd loads and shunt-peaking inductors. They drive a voltage-mode double-balanced passive mixer of NMOS switches, one quad for I and one for Q. Each of the four mixer outputs reaches the pre-PA through a 2 nH series inductor. The pre-PA is four self-biased inverters with resistive feedback, AC-coupled at their inputs, and the Q inverters drive the opposite output, so the upper sideband adds and the lower one cancels. A pseudo-differential cascode PA driver, behind its own series inductors, drives the load. A bias tree mirrors the 50 uA reference to every stage and powers each stage down with stacked off devices. The wake-up sequencer is SystemVerilog. It gates its own clock at the pin, so nothing toggles while the IP is off.

## Results

All figures are from schematic transistors (no layout is drawn yet), from one run of `signoff run signoff/upconverter.toml` at the corners of the specification: typical (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case R and C) and fast (ff, 1.32 V, 85 C, best-case R and C). The LO buffers and every inductor are in every chain run, and the sequencer is in the transmit and power-down runs.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| conversion gain, 2 GHz LO, 200 MHz baseband (dB) | at least 8 | 9.40 | 5.45 | 9.32 | open at slow |
| gain at 0.1 GHz less gain at 2 GHz (dB) | -6 to 6 | 1.24 | 4.59 | -1.00 | met |
| gain at 5 GHz less gain at 2 GHz (dB) | -6 to 6 | -1.49 | -3.16 | -0.64 | met |
| output 1 dB compression, 2 GHz LO (dBm) | at least -4 | -0.80 | -3.13 | -0.50 | met |
| unwanted sideband, worst of 30 mismatch samples (dBc) | at most -28 | -37.1 | | | met |
| envelope within 1 dB after enable, with the sequencer (ns) | at most 150 | 108.8 | 113.4 | 99.2 | met |
| power-down current (uA), analog blocks only | at most 5 | | | 1.38 | met |
| active power, 5 GHz LO (mW) | at most 64 | 50.2 | | | met |
| whole chain with the sequencer, gain at 1 GHz LO (dB) | at least 8 | 12.2 | 9.29 | 11.5 | met |
| enable to ready, enable 1 ns after a rising clk edge (ns) | 118 to 121 | 119.1 | 119.2 | 119.1 | met (own row) |
| pre-PA loop phase margin (degrees) | at least 45 | 116.5 | 114.7 | 116.3 | met |
| pre-PA start-up from either rail (ns) | at most 150 | 13.5 | 16.5 | 11.3 | met |
| LO feedthrough, worst of 30 samples (dBc), stretch | at most -35 | -22.0 | | | open |
| gain at 6 GHz less gain at 2 GHz (dB), stretch | -6 to 6 | -1.93 | -3.20 | -1.82 | met |
| model agreement, sequencer bench, reset test and flow | | | | | not built |

The sideband and LO feedthrough rows are held at typical over 30 fixed-seed mismatch samples, the power-down row at fast and the power row at typical, as the specification sets them. The gain and flatness rows are held on the extracted core once it is drawn; until then they are met or missed on the schematic. In the power-down run the sequencer is d_cosim on a supply of its own, so that figure leaves out the sequencer's own leakage. The enable-to-ready row is the project's own. It guards the clock gate's phase, and the planted fault `and_clock_gate` (an AND-type gate) must fail it.

Rows marked open stand in `signoff/pending` with their reason.

## Interface

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| bb_ip, bb_in, bb_qp, bb_qn | in | baseband from 50 ohm a side, 0.2 V common mode, DC-coupled |
| lo_ip, lo_in, lo_qp, lo_qn | in | LO at CML levels (vdd and vdd - 0.4 V) through 50 ohm a side, lo_q lags lo_i by 90 degrees |
| iref | in | 50 uA sunk by the IP from a bench source on its own supply |
| clk | in | 50 MHz, running also while the IP is off |
| rst_n, enable | in | asynchronous, active low reset and active high enable |
| out_p, out_n | out | 100 ohm differential load, 50 fF a pin |
| ready | out | high once the output has settled |

Conversion gain is the differential output amplitude of the wanted sideband (f_LO + f_BB) over the differential amplitude of one baseband channel's source, behind its 50 ohm resistors. With I = A cos and Q = A sin, the upper sideband is wanted.

## Inductors

Every inductor is a lumped model placed at the top level between block pins, so that a block can be drawn without its inductors: an inductance L in series with a resistance of 2 pi (5 GHz) L / 8, so its Q is 8 at 5 GHz and lower below, and 5 fF per nH from each end to ground (`netlist/inductor.spice`).

| place | count | value |
|---|---|---|
| LO buffer shunt peaking | 4 | 1.5 nH |
| mixer to pre-PA, series | 4 | 2 nH |
| pre-PA to PA driver, series | 2 | 3 nH |
| PA driver shunt peaking | 2 | 0.5 nH |

## Wake-up

| event | time after enable, with enable 1 ns after a rising clk edge |
|---|---|
| bias_en | under 1 ns |
| lo_en | 39 ns |
| pa_en | 59 ns |
| ready | 119 ns |

On disable, ready and pa_en fall first, then lo_en and then bias_en, one clock apart. The clock gate is an OR-type gate (gated clock = clk OR NOT (enable OR busy)), so the gated clock is held high while the sequencer is idle. Opening the gate while clk is high therefore makes no edge, and the gate closes just after a rising edge, where it cannot shorten a pulse.

## Use

The project needs the `signoff` command (the sign-off tool of this machine), ngspice 45 with its Icarus d_cosim plug-in, Icarus Verilog, Yosys, the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy, scipy and pytest. `.ci/run` installs what can be installed and fails on a missing tool.

| command | does |
|---|---|
| `make typical` | builds the sequencer and runs the whole chain with it at typical (`CORNER=slow` or `fast` for another corner), printing gain_db, settle_ns and ready_ns |
| `make check` | the measurement tests, then prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/upconverter.toml BENCH --corner tt` | one bench at one corner while designing |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is the state of this first cut.

## Layout of the repository

| folder | holds |
|---|---|
| netlist | one subcircuit a file: bias_tree, lo_buffer, iq_mixer, pre_pa, pa_driver, inductor, and the analog top iq_upconverter |
| rtl | wake_sequencer.sv |
| bench | the ngspice testbenches, their shared sources and loads, the d_cosim wrapper of the sequencer, and bench/measure (Python) |
| signoff | the configuration, the copied limits and the pending list |
| tests | pytest of the measurement code, with its synthesized inputs in tests/cases |
| doc | design review and design notes |

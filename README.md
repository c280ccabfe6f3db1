# cercapsar

cercapsar is a 10-bit, 625 kS/s fully differential SAR ADC in SKY130 for the columns of an image sensor. It runs from the 1.8 V supply of the digital periphery, with a 1.2 V reference, a 0.6 V common-mode level and a 10 MHz clock (16 periods a conversion). The input is sampled on the bottom plates of two arrays of 256 cap_mim_m3_1 units with the top plates held at Vcm. Decisions D1 to D8 move binary groups 7 to 0 from Vcm to Vref on one side and to ground on the other. After D9 a single unit on the higher side goes from Vcm to ground (LSB down), which halves the array of a plain Vcm-based DAC and its reference energy. D10 ends the conversion.

The circuit is hand-written SPICE on the kit's devices, and the SAR controller is synthesisable SystemVerilog that runs inside ngspice through d_cosim with Icarus.

## 1 Block diagram

```
 vinp ──[sample_switch x9]──┬── p7..p0, pl ──[cdac_array P]── top_p ──┐
                            │                                          ├──[preamp]──[strongarm_latch]── comp
 vref, vcm ──[switch_driver x9]┘          [top_switch] to vcm          │                                  │
 (N side: vinn, n7..n0, nl, top_n) ────────────────────────────────────┘                                  │
                                                                                                           v
 drivers, switches <──[buffer x18, clock_gate, smp_top, smp, smp_drv]<── sample compare up down lsb_down <── sar_ctrl
```

The blocks are listed in the following table. Each is one subcircuit file in circuit/, and circuit/sar_adc.spice joins them. The array, the preamp and the latch are also drawn, by layout/cdac_array.tcl, layout/preamp.tcl and layout/strongarm_latch.tcl, and every bench that holds them simulates their extracted netlists. The preamp's netlist is Magic's extraction with the kit's coupling-capacitor cells kept as devices, written by its layout script, because signoff's own extraction cannot see those capacitors (section 5).

| Block | File | Function |
|---|---|---|
| sample_switch | circuit/sample_switch.spice | Low-Vt transmission gate, scaled with the group weight and narrowed for the 5 kohm column buffer |
| top_switch | circuit/top_switch.spice | Holds and shorts the top plates at Vcm while sampling |
| switch_driver | circuit/switch_driver.spice | Vref, Vcm or ground on a group's bottom plates, interlocked, legs sized by group |
| cdac_array | circuit/cdac_array.spice, layout/cdac_array.tcl | 2 x 256 units with 100 dummies, typed out by circuit/cdac_array_gen.py and drawn in Magic |
| preamp | circuit/preamp.spice, layout/preamp.tcl | PMOS low-Vt pair with res_high_po loads, a resistor-ratio bias, and its offset stored on finger capacitors toward the latch in every conversion |
| strongarm_latch | circuit/strongarm_latch.spice, layout/strongarm_latch.tcl | PMOS-input StrongARM with an SR latch |
| buffer, clock_gate | circuit/buffer.spice, circuit/clock_gate.spice | Control buffers and the latch clock (clk and compare) |
| smp_top, smp, smp_drv | circuit/smp_top.spice, circuit/smp.spice, circuit/smp_drv.spice | Break-before-make sample phases |
| sar_ctrl | rtl/sar_ctrl.sv | Controller, registers on the falling clock edge |

No amplifier in the converter has feedback, and no block biases itself. The preamp is an open-loop differential pair with resistor loads, and the StrongARM latch regenerates only while the clock is high and is reset in every low half. The preamp's bias is a diode-connected low-Vt PMOS on a poly resistor to ground: its current is the one solution of I = (vdd - Vsg(I)) / Rb, because Vsg rises with I while the right-hand side falls, so there is no second, zero-current state to leave and no loop to keep stable. No stability or start-up row applies, and none is held. The offset storage needs no start-up either: the controller holds autozero high while in reset and in periods 1 to 5 of every conversion, so from power-up the coupling capacitors store the offset before the first decision, which comes 1.5 periods after autozero ends.

## 2 Results

The figures in the following table were made by `make datasheet` on commit b98e897 (2026-12-26), from the spec/values.csv files of its runs in build/datasheet: every bench at the three corners with the array, the preamp and the latch extracted from their layouts and the other blocks on their schematics, the model and agreement benches, the three whole-converter mismatch draws at typical, and the offset's 30 draws at each corner (signoff's seeds 1 to 30) with the column yield from the `make column-yield` that it runs first. The controller and flow rows come from the CI run of commit 710a999 on a clean clone with an empty HOME (`bash .ci/run`), whose controller and RTL are those of b98e897. The short sine's row is that of the same `make datasheet`.

| Figure | Limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c | Netlist |
|---|---|---|---|---|---|
| Eight levels, worst code error (LSB) | 2 | 0 | 0 | 0 | extracted array, preamp and latch |
| Eight levels, worst code error in each of 3 mismatch draws (LSB) | 2 | 1, 1, 1 | | | extracted array, preamp and latch |
| Mid-scale spread under 50 mVpp, 1.1 MHz ripple (LSB) | 2 | 0 | 0 | 0 | extracted array, preamp and latch |
| Vref energy per conversion, mean of eight levels (pJ) | 3 (stretch 1.5) | 1.443 | 1.668 | 1.269 | extracted array, preamp and latch |
| Supply, Vref and Vcm current (uA) | 250 at tt | 39.6 | | | extracted array, preamp and latch |
| Vref charge delivered as sampling starts (fC) | 10 | 0.66 | 0.74 | 0.59 | extracted array, preamp and latch |
| Worst group weight error, dac_steps (%) | 2 | -1.52 | -1.07 | -1.06 | extracted array, preamp and latch |
| LSB-down step toward zero, dac_steps (LSB) | 0.8 to 1.2 | 0.985 | 0.989 | 0.989 | extracted array, preamp and latch |
| DAC settling at the latch edge (LSB) | 0.25 | 0.0007 | 0.0013 | 0.0002 | extracted array, preamp and latch |
| Sampling error, sample_settling (LSB) | 0.1 | 0.0001 | 0.0001 | 0.0006 | extracted array, preamp and latch |
| Array group weight error, worst share of its bound | 1 | 0.39 | 0.32 | 0.47 | extracted array alone |
| Shortest gap between the sample phases (ns) | 1 | 1.67 | 2.27 | 1.40 | schematic |
| Tracked-charge harmonics 2 to 5, full-scale 312.5 kHz sine through 5 kohm (LSB) | 0.25 | 0.093 | 0.121 | 0.114 | extracted array, preamp and latch |
| Comparator noise, estimated from .noise (mV rms) | 0.6 | 0.16 | 0.14 | 0.18 | extracted preamp and latch |
| Comparator offset after autozero, mean and sigma of 30 draws (mV) | reported | +0.25, 0.80 | +0.15, 0.81 | +0.49, 1.11 | extracted preamp and latch |
| Comparator offset, \|mean\| + 3 sigma of 30 draws (mV) | 5.86 (stretch 4.69) | 2.64 | 2.56 | 3.81 | extracted preamp and latch |
| Threshold after a high against a low decision (mV) | 0.586 | -0.110 | -0.098 | -0.148 | extracted preamp and latch |
| Threshold at the twelfth against the second decision (mV) | 0.586 | +0.001 | -0.006 | +0.002 | extracted preamp and latch |
| Unit capacitor mismatch, 30 draws (sigma, %) | 0.3 | 0.22 | | | kit model |
| Preamp gain at the latch inputs (dB) | 18.06 | 19.4 | 18.5 | 19.2 | extracted preamp and latch |
| Preamp bandwidth (MHz) | 30 | 39.7 | 33.3 | 48.2 | extracted preamp and latch |
| Preamp input capacitance, each top plate (fF) | 240 | 165.4 | 148.0 | 182.6 | extracted preamp and latch |
| Preamp tail margin (V) | 0 | 0.34 | 0.13 | 0.56 | extracted preamp and latch |
| Preamp current (uA) | 60 | 34.6 | 23.2 | 48.5 | extracted preamp and latch |
| Preamp overload recovery at the latch edge (LSB) | 0.25 | 0.061 | 0.077 | 0.062 | extracted preamp and latch |
| Latch delay for 0.5 LSB (ns) | 10 | 2.67 | 6.84 | 1.61 | extracted preamp and latch |
| Worst \|DNL\| over 200 mismatch draws (LSB) | 0.7 | 0.175 | 0.159 | 0.201 | model |
| Worst \|INL\| over 200 mismatch draws (LSB) | 1 | 0.333 | 0.294 | 0.382 | model |
| Worst SNDR, 311.13 kHz, 1.19 V peak (dB) | 56 (stretch 58) | 60.68 | 60.33 | 60.24 | model |
| Mean code error, model against transistors (LSB) | 1 | 0 | 0 | 0 | model, extracted array, preamp and latch |
| Worst code difference, model and transistors (LSB) | 1 | 0 | 0 | 0 | model, extracted array, preamp and latch |
| Worst code difference on eight samples of a 273.4 kHz sine (LSB) | 1 | 1 | | | model, extracted array, preamp and latch |
| Column yield, 10,000 model columns (%) | reported | 100.00 | 100.00 | 100.00 | model, extracted preamp and latch |
| Controller bench failures, of 899,958 checks | 0 | 0 | | | RTL, Icarus |
| Controller outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| Controller route violations, setup and hold slack (ns) | 0, 0, 0 | 0, 2.59, 0.11 | | | OpenROAD, worst of slow and fast |

The comparator stores its preamp's offset in every conversion on a finger capacitor between each preamp output and the latch, while the top switch shorts the inputs (design notes, entries 33 to 36). What is left is the latch's offset divided by the gain to its inputs. By source at typical, the offset went from 3.49 to 1.08 mV sigma (the preamp's input pair from 2.81 mV to 0.005 mV), and 100 draws at typical gave 3.25 mV before and 0.92 mV after, with 6 and 0 draws beyond 2.5 LSB, all on the schematic latch. With the preamp and the latch drawn, the three mismatch draws of the whole converter gave 151 for 150 and 723 for 722 with the other levels exact, then every level one code high (25 to 1000), then every level but 452 one code low (23 to 998). Over 10,000 model columns with the offset measured on the drawn preamp and latch and their own units, every column converts the eight levels within 2 LSB at every corner (`make column-yield`). With the latch on its schematic, two columns at ff missed, by 3 LSB at level 722 (design notes, entry 37). The supply current at typical rose from 27.2 to 28.5 uA with the larger latch and its drawn wiring, and to 40.0 uA with the drawn preamp at 1.6 times its first current (design notes, entry 41). The drawn latch moved the threshold after a high decision by up to 0.16 mV against after a low one, from 0.02 mV on its schematic, still within the row's 0.586 mV. Its cause in the layout was not traced.

The input switches are sized for the column buffer's 5 kohm rather than for their own resistance (design notes, entry 42). At their first widths the voltage-dependent capacitance of their junctions and channels, charged through rin, gave 0.33, 0.68 and 0.28 LSB of harmonics 2 to 5 on the tracked charge of a full-scale 312.5 kHz sine (tt, ss, ff, bench tracking, which drives both sides through rin). At 0.07 um of NMOS and 0.25 um of PMOS a unit they give 0.093, 0.121 and 0.114 LSB, and the largest source that keeps the row at every corner is about 8 kohm. On 64 conversions of a 283.2 kHz sine at ss through 5 kohm (`make sine`), the transistors' SNDR rose from 58.57 to 61.23 dB and their HD3 fell from -63.4 to -77.3 dBc. The model now tracks the input through the network's own capacitance and resistance against level, and it follows the transistors within 0.1 dB of SNDR and 0.1 ns of sampling instant at tt and ss. The switches' gate drive fell from 1.03 to 0.46 pC a conversion and the Vref energy by about 3 %. Two aims of that record are missed at ss, harmonics 2 to 5 of the codes (0.321 LSB against 0.25) and SNDR against an ideal quantiser at the same sampling delay (2.05 dB under it against 1 dB), and stand in signoff/pending. A 64-point record of an ideal quantiser alone shows about 0.24 LSB of harmonics 2 to 5, so the tracking bench's row is the measure of the sampling network.

The eight levels (codes 24, 150, 301, 452, 571, 722, 873 and 999) convert to exactly their ideal codes at all three corners. The stretch energy of 1.5 pJ is met at tt and ff and missed at ss, where the ideal switching of the larger unit alone takes 1.312 pJ. The energy is accounted for part by part in the design notes (entries 18, 21 and 31, the last with the estimated routes between the blocks, which added 0.03 pJ at typical). The array passes DRC in the kit's KLayout deck and in Magic's full rules with no error, and LVS matches its 612 units and 21 ports. It measures 216.7 x 77.6 um, and its worst group weight error is group 3 at +0.047 Cu at tt, against a bound of 0.12 Cu.

The layout of the array is shown in the following picture, made by `make png` from the drawn GDS.

![cdac_array layout](doc/cdac_array.png)

The drawn latch (21.2 x 43.9 um, 934 um2) and preamp (88.4 x 76.2 um, 6736 um2) are shown in the following pictures, made by `make png`. Their design and the figures of the comparator as each was drawn in are in the design notes (entries 40 and 41). Drawn, the preamp's drains first carried 27 to 32 fF of wiring, which halved its bandwidth to 22.4 MHz at typical against the row's 30 MHz. It now runs at 1.6 times the current with a 42/1 pair and 81 kohm loads, and its drain trunks run beside the pair rather than at the cell's edges (entry 41).

![strongarm_latch layout](doc/strongarm_latch.png)

![preamp layout](doc/preamp.png)

The controller takes 169 cells and 2004 um2 after the stock OpenROAD flow (sky130hd, 78 s, in the CI run named above). Its worst slack with a 5 % derate is 2.59 ns for setup and 0.43 ns for hold at the slow corner, and 4.18 ns and 0.11 ns at the fast corner, with outputs due 5 ns after the falling edge. Its slowest output at the slow corner, autozero, comes 2.41 ns after the clock, within the 2.48 ns that the controller's bridges take in the whole-circuit benches.

One whole-circuit run of nine conversions on one core took 4 min 18 s with the array, the preamp and the latch extracted and the narrow input switches (the ngspice part of `signoff sim signoff/cercapsar.toml convert --corner tt_1v80_27c --samples 0 -j 1` on commit e72fd72 with nothing else running, out folder build/runs/time7_narrow_switches, 2026-12-26), within the plan's 5 minutes and its 4.5-minute aim. Before the switches were narrowed it took 4 min 17 s (commit 1e41253, out folder build/runs/time6_drawn_preamp). The short sine, one whole-circuit run of nine conversions with the model's block runs beside it, took 4 min 32 s at tt with six other runs on the machine (out folder build/runs/short_final). Drawing the preamp in took the run from 5 min 4 s with the latch alone drawn (commit 319584b, out folder build/runs/time5_drawn_latch) to 5 min 24 s, and 5 min 16 s once the extraction merged parallel fingers into one instance (92 to 38 instances); the bench's largest time step, which ngspice had taken from the 2 ns print step, is now left to the error control up to 10 ns, with the same codes and energy (design notes, entry 41). The convert bench also runs its three mismatch draws at typical, so `signoff sim` of convert without `--samples 0` runs four whole-circuit runs. The CI time on a clean clone is in the closing note of the issue that drew the preamp in.

Outside CI, the crossing corners (fast and hot at 1.62 V, and the passives against the transistors at both process extremes) and three mismatch draws of the whole converter at typical were run once and are recorded in the design notes (entries 20 and 22). The comparator offset and the unit mismatch at each corner are there too.

## 3 Use

On a fresh machine, with the tools of the last paragraph of this section on PATH and the kit under PDK_ROOT, two commands from the root of a clone do all the set-up:

```
make typ        # installs the Python packages on its first run, then one whole-circuit run at typical
bash .ci/run    # installs what CI uses, builds from source and runs the tests (make test)
```

The following commands are the usual ones.

| Command | What it does |
|---|---|
| `make typ` | One whole-circuit transient at typical: nine conversions, the eight levels against their ideal codes |
| `make corners` | The same at tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c |
| `make mc SEED=7` | The comparator-offset and unit-capacitor benches over 30 mismatch draws at each corner |
| `make layout` | Draws the array, the preamp and the latch into build/layout and runs their DRC and LVS through signoff |
| `make pex` | Extracts the array and the latch (the preamp's netlist comes with its drawing) and runs convert at typical on the three |
| `make png` | Draws the three cells and remakes their pictures in doc/ |
| `make crossings` | Each block's shortest bench and convert at the crossing corners of sweep/crossings.toml, recorded in build/crossings whether they pass or fail |
| `make mc-convert` | convert at typical with three mismatch draws, recorded in build/mc_convert |
| `make driver-overlap` | Break-before-make of the group 0 and LSB-down drivers at each corner, recorded in build/driver_overlap |
| `make offset-sources` | The comparator offset by device at typical, each device moved by one sigma of the kit's matching constant, into build/offset_sources |
| `make column-yield` | The comparator offset over 30 mismatch draws at each corner, then the model over 10,000 columns with that offset and their own units, recorded in build/column_yield/yield.md whether it passes or fails |
| `make model` | The model bench at typical: DNL, INL and SNDR over 200 mismatch draws |
| `make sine` | The whole converter on 64 conversions of a 283.2 kHz sine at tt and ss through 5 kohm, and at ss through 1 kohm, beside the model and an ideal quantiser on the same instants, recorded in build/sine/sine.md whether it meets its aims or not |
| `make sweep-linearity` | The model at all three corners, recorded with plots in build/sweep_linearity whether it passes or fails |
| `make controller` | The controller's self-checking bench and reset test in Icarus |
| `make flow` | The controller through the stock OpenROAD flow (sky130hd) at slow and fast corners, into build/flow |
| `make datasheet` | Fresh runs into build/datasheet, then the datasheet's table and curves in doc/ by doc/datasheet_gen.py |
| `make test` | The test command of CI: build from source, pytest, `signoff run` on each configuration side by side, then the open items |

The benches need ngspice 45 with d_cosim and the ivlng shim, Icarus Verilog 13, Magic and Netgen for the array, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under PDK_ROOT. `make png` needs KLayout's Python module ($PYTHON_EXE). `make` installs the Python packages of requirements.txt on its first run, and `.ci/run` installs them and the Debian packages and runs `make test`.

`python3 -m cercapsar.energy_parts` and `python3 -m cercapsar.array_energy` split the Vref energy per conversion into its parts (design notes, entries 18 and 21).

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/cercapsar.toml` runs every bench at the three corners with the extracted array, with 30 mismatch draws where matching matters and three of the whole converter at typical, the model and agreement benches at each corner, and the controller's bench and flow once. It holds each figure to its limit and plants the circuit faults of tests/faults/ (the nl driver with up and dn exchanged, caught by dac_steps, the input switches' PMOS on the wrong phase, caught by the model's SNDR, the input switches at the first cut's widths, caught by the tracking bench's row, and a controller group index off by one, caught by its bench). `signoff run signoff/cdac_array.toml` holds the drawn array to DRC, LVS, extraction and its weight row, and plants the layout fault (a group 2 unit routed to group 1, caught by LVS). `signoff run signoff/strongarm_latch.toml` does the same for the drawn latch with its delay row, and plants the dp and dn reset switches on clk, caught by LVS. `signoff run signoff/preamp.toml` does the same for the drawn preamp with its gain row, and plants a pair finger on the wrong drain strap and loads drawn one fifth short; its LVS and those faults are open (section 5). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. While open items remain the converter's run ends in SIGNOFF OPEN. `signoff sim signoff/cercapsar.toml BENCH --corner tt_1v80_27c` runs one bench at one corner while designing.

## 5 Open items

signoff/pending, which CI prints, holds three rows. Two are on the drawn preamp, both for a reason in signoff itself, and one holds the two missed aims of `make sine` (section 2). Signoff extracts the flattened GDS with Magic, and the kit's Magic technology extracts no cap_vpp device, so LVS never finds the preamp's two coupling capacitors (every other device matches). Standing in, layout/preamp.tcl writes Magic's extraction with the kit's capacitor cells kept as devices, which signoff's pex check matches to the schematic and which every bench simulates. That match finds both planted preamp faults, but signoff reports a netlist that does not match as an error of the check, not as a failure, so neither fault counts as caught. The preamp's configuration therefore ends in SIGNOFF OPEN. Every row of the specification has its bench and is met at every corner it is held at. The stretch energy of 1.5 pJ is missed at ss, which gates nothing. The datasheet is doc/datasheet.rst, with its table and curves made by `make datasheet`. The design review is kept in doc/design_review.rst, and the design failures met so far, the energy accounts, the crossing corners, the mismatch runs and the drawn comparator cells in doc/design_notes.rst.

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

The blocks are listed in the following table. Each is one subcircuit file in circuit/, and circuit/sar_adc.spice joins them.

| Block | File | Function |
|---|---|---|
| sample_switch | circuit/sample_switch.spice | Low-Vt transmission gate, scaled with the group weight |
| top_switch | circuit/top_switch.spice | Holds and shorts the top plates at Vcm while sampling |
| switch_driver | circuit/switch_driver.spice | Vref, Vcm or ground on a group's bottom plates, break-before-make |
| cdac_array | circuit/cdac_array.spice | 2 x 256 units with 100 dummies, typed out by circuit/cdac_array_gen.py |
| preamp | circuit/preamp.spice | PMOS low-Vt pair with res_high_po loads and a resistor-ratio bias |
| strongarm_latch | circuit/strongarm_latch.spice | PMOS-input StrongARM with an SR latch |
| buffer, clock_gate | circuit/buffer.spice, circuit/clock_gate.spice | Control buffers and the latch clock (clk and compare) |
| smp_top, smp, smp_drv | circuit/smp_top.spice, circuit/smp.spice, circuit/smp_drv.spice | Break-before-make sample phases |
| sar_ctrl | rtl/sar_ctrl.sv | Controller, registers on the falling clock edge |

## 2 Results

Every figure in the following table comes from the schematic (no layout is extracted yet, and the model is not built yet). They were made by the CI run of 2026-12-25 on a clean clone of the current commit (`bash .ci/run`, which runs `signoff run signoff/cercapsar.toml`), from its spec/values.csv.

| Figure | Limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c |
|---|---|---|---|---|
| Eight levels, worst code error (LSB) | 2 | 0 | 0 | 0 |
| Mid-scale spread under 50 mVpp, 1.1 MHz ripple (LSB) | 2 | 0 | 0 | 0 |
| Vref energy per conversion, mean of eight levels (pJ) | 3 (stretch 1.5) | 1.52 | 1.71 | 1.38 |
| Supply, Vref and Vcm current (uA) | 250 at tt | 28.9 | | |
| Comparator noise, estimated from .noise (mV rms) | 0.6 | 0.18 | 0.17 | 0.22 |
| Comparator offset, untrimmed, 30 draws (mV) | reported | mean -0.02, sigma 3.64 | | |
| Unit capacitor mismatch, 30 draws (sigma, %) | 0.3 | 0.22 | | |
| Worst group weight error, dac_steps (%) | 2 | -0.49 | -0.31 | 0.29 |
| LSB-down step toward zero, dac_steps (LSB) | 0.8 to 1.2 | 0.995 | 0.997 | 1.003 |
| DAC settling at the latch edge (LSB) | 0.25 | 0.001 | 0.002 | 0.002 |
| Sampling error, sample_settling (LSB) | 0.1 | 0.0002 | 0.0001 | 0.004 |
| Input-switch tracking error at 312.5 kHz (LSB) | 0.25 | 0.04 | 0.20 | 0.02 |
| Vref charge delivered as sampling starts (fC) | 10 | 2.0 | 2.6 | 1.4 |
| Preamp gain (dB) | 18.06 | 21.1 | 20.2 | 20.7 |
| Preamp bandwidth (MHz) | 30 | 61.5 | 49.8 | 80.5 |
| Preamp tail margin (V) | 0 | 0.43 | 0.20 | 0.66 |
| Preamp current (uA) | 60 | 23.3 | 15.8 | 32.6 |
| Preamp overload recovery at the latch edge (LSB) | 0.25 | 0.002 | 0.004 | 0.003 |
| Latch delay for 0.5 LSB (ns) | 10 | 0.56 | 1.05 | 0.39 |

The eight levels (codes 24, 150, 301, 452, 571, 722, 873 and 999) convert to exactly their ideal codes at all three corners. The stretch energy of 1.5 pJ is missed at tt and ss. One whole-circuit run of nine conversions took 7 min 11 s and then 6 min 27 s on one core (`signoff sim signoff/cercapsar.toml convert --corner tt_1v80_27c -j 1`, two runs of 2026-12-25 with nothing else running), which misses the plan's budget of 5 minutes and stands in the open items. The CI runs of this tree on a clean clone took 8 min 24 s, 9 min 46 s and 13 min 10 s on 8 cores, package installation included, with the same figures each time.

## 3 Use

The following commands are the usual ones.

| Command | What it does |
|---|---|
| `make typ` | One whole-circuit transient at typical: nine conversions, the eight levels against their ideal codes |
| `make corners` | The same at tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c |
| `make mc SEED=7` | The comparator-offset and unit-capacitor benches over 30 mismatch draws |
| `make test` | The test command of CI: build from source, pytest, `signoff run` on each configuration, then the open items |

The benches need ngspice 45 with d_cosim and the ivlng shim, Icarus Verilog 13, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under PDK_ROOT. `.ci/run` installs the Python packages and runs `make test`.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/cercapsar.toml` runs every bench at the three corners, with 30 mismatch draws where matching matters, holds each figure to its limit and plants the fault in tests/faults/. Its last line is the verdict, and only SIGNOFF PASS is signed off. While open items remain it ends in SIGNOFF OPEN. `signoff sim signoff/cercapsar.toml BENCH --corner tt_1v80_27c` runs one bench at one corner while designing.

## 5 Open items

Everything not met or not built yet stands in signoff/pending, which CI prints. The rows of the model (DNL, INL, SNDR and the agreement with the transistors) and of the controller's bench and flow have no bench yet. The array is not drawn, so the rows held on the extracted array (levels_error, vref_energy) are met on the schematic only. The datasheet and three of the four planted faults (array, layout and controller) are still to come. One whole-circuit run on one core takes longer than the plan's 5 minutes on this machine (section 2). The design review is kept in doc/design_review.rst, and the design failures met so far in doc/design_notes.rst.

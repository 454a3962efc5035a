# shearcap

shearcap is an 8-bit, 100 kS/s successive-approximation ADC hard macro in SKY130 for an ultra-low-power sensor-node microcontroller. The input is sampled on the bottom plates of a single-ended binary-weighted capacitor array while the top plate is held at VCM, and eight decisions of a StrongARM comparator drive the plates between VREF and ground. Every unit of the array is a mortise-tenon MOM capacitor on li1 to met4, whose bottom-plate mortise encloses the top-plate tenon, so the top plate sees almost no substrate. The macro runs from 1.62 to 1.98 V over -20 to 85 C with a 1 MHz clock, a 1.2 V VREF and a 0.6 V VCM.

```
            +-------------------+  b0..b7, bt  +-----------+   top   +----------------+
 vin ------>| sar_input_switch  |------------->| sar_array |-------->| sar_comparator |--- cmp --+
 vcm ------>| (9 TGs, top sw.)  |------------->| drawn and |   vcm ->|  StrongARM, SR |          |
            +-------------------+     +------->| extracted |         +----------------+          |
                                      |        +-----------+             ^ clkc, vddc            |
 vref ----------------------------->| sar_drivers (9, on VREF) |  +----------------+             |
                                    +--------------------------+  | sar_powerdown  |<-- park cen |
 clk, rst_n, pd --> sar_logic (SystemVerilog) -- smp tsw en d --> +----------------+             |
 data[7:0], valid <--        ^-------------------------------------------------------------------+
```

## Views

Table 1 lists the views of the macro. The comparator, input switch, drivers and power-down block are not drawn yet, so they have schematics only. The array is drawn, and every bench simulates its extraction.

Table 1. Views.

| View | Path | Made by |
|---|---|---|
| Schematics of the analog blocks (hand-written SPICE) | cells/sar_input_switch.spice, cells/sar_drivers.spice, cells/sar_comparator.spice, cells/sar_powerdown.spice | |
| Top level with the co-simulated logic | cells/sar_adc.spice | |
| Unit capacitor, subcircuit from its extraction | cells/sar_unit.spice | layout/type_unit.py (`make unit`) |
| Array schematic and LVS netlist (unit instances) | cells/sar_array.spice | layout/type_array.py (`make array`) |
| Unit and array layouts | build/layout/sar_unit.gds, build/layout/sar_array.gds | layout/sar_unit.py, layout/sar_array.py (`make all`) |
| Array simulation netlist (flat, capacitance only) | build/extracted/sar_array.spice | `signoff extract signoff/shearcap.toml sar_array` |
| Array LVS (sar_unit as a black box) | build/lvs/lvs.out | `make lvs` (Magic and netgen) |
| Logic RTL and its co-simulation wrapper | rtl/sar_logic.sv, rtl/sar_cosim.sv | |
| Routed logic | results/sky130hd/sar_logic/base/ under the flow bench's folder | flow/run_flow.sh (stock sky130hd flow) |
| Layout picture | doc/figures/sar_array_layout.png | layout/plot_array.py (`make figure`) |
| Error model, its block runs and the model and agreement benches | shearcap/model.py, shearcap/blocks.py, benches/model/*.sp, shearcap/bench.py | |
| Measurement code (codes, DNL and INL by code density, SNDR) | shearcap/codes.py, shearcap/measure.py | |
| Datasheet and its curves | doc/datasheet.rst, doc/figures/*.png | tools/plots.py (`make plots`), layout/plot_array.py |

![sar_array layout](doc/figures/sar_array_layout.png)

## Key parameters

Table 2 gives the main figures over the specification's corners, tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C), with the extracted array. Unless a line names another run, each comes from run CI-3, the clean-clone `.ci/run` of 2026-12-24 on commit c54e447 with an empty HOME. The crossings and mismatch runs are given in the datasheet.

Table 2. Key parameters.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Resolution | | 8 | | bit |
| Conversion rate (1 MHz clock, ten cycles) | | 100 | | kS/s |
| vdda and vddd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| vref, vcm | | 1.2, 0.6 | | V |
| Worst code error of eight DC inputs, nominal matching | | 0 | 0 | LSB |
| Analog and reference power at 100 kS/s (ss_cold, tt, ff_hot) | 0.604 | 0.689 | 0.806 | uW |
| vddd power of the kit buffers at 100 kS/s | 0.060 | 0.080 | 0.154 | uW |
| Logic power at 1 MHz, OpenSTA at the slow, typical and fast Liberty corners (not simulated) | 3.61 | 4.74 | 5.51 | uW |
| Power-down current from vdda, vref and vcm (ss_cold and ff_lowv of `make crossings`; 1.26 nA at ff_hot) | 0.25 | | 2.92 | nA |
| Wake-up, pd release to sampling | 1.0012 | 1.0014 | 1.0017 | us |
| Comparator offset, mean and 3 sigma of 20 mismatch samples at tt | -30.8 | | 21.0 | mV |
| Converter offset error, four mismatch samples at tt (`make mismatch`) | -1.66 | | -0.12 | LSB |
| Capacitance seen by vin while sampling (`make crossings`) | | 1.51 | | pF |
| Charge from vref per conversion at code 0, ss_cold (`make crossings`) | | 4.31 | | pC |
| Array's switched capacitance | | 1085.1 | | fF |
| Top plate to substrate, share of the array | | 0.43 | | % |
| Array area, guard ring included | | 6267 | | um2 |
| Model draws with DNL and INL within 0.5 LSB, of 200 (each corner) | 99.5 | 99.5 | 99.5 | % |
| Model median SNDR of a -1 dBFS sine (ff_hot, ss_cold) | 48.35 | 48.42 | 48.44 | dB |
| Comparator noise per decision, estimate from .noise (ss_cold, tt, ff_hot) | 202 | 244 | 287 | uV rms |

## Results

Table 3 gives the figures of the specification's rows in run CI-3. signoff/shearcap.toml ended SIGNOFF PASS with 16 of 16 rows met and its three planted faults caught (the logic bench's, the power-down header's, and the comparator pair's by spec:sndr at 21.1 dB at ff_hot), and signoff/sar_array.toml ended SIGNOFF OPEN with drc, pex, its cts row and the planted layout fault passed and only signoff's own LVS open (see Tools below). The full tables of that run are build/signoff/shearcap/spec/table.md and build/signoff/sar_array/spec/table.md.

Every convert and cts figure below was simulated on Magic's flat extraction of the drawn array. values.csv labels the convert, power, powerdown, wakeup and offset rows "schematic", because signoff names a run by its undrawn blocks (its note says that the switch, drivers, comparator and power-down block were "simulated from the SPICE netlist, with no layout extracted"). The array in those runs is the extraction, whose netlist in the run folder begins "sar_array, extracted by Magic". The cts row is labelled "configured".

Table 3. Figures of the specification's rows (run CI-3, extracted array).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_tt: worst code error of eight DC inputs, 5 % to 95 % of VREF | at most 1 LSB | 0 | | | met |
| convert: the same at every corner | at most 1 LSB | 0 | 0 | 0 | met on the extracted array |
| power: analog and reference power at 100 kS/s | at most 2 uW | 0.689 | 0.604 (not a row) | 0.806 (not a row) | met |
| power_stretch (stretch goal) | at most 1 uW | 0.689 | | | met |
| powerdown: analog current from vdda, vref and vcm | at most 250 nA | | | 1.26 | met |
| wakeup_time: pd release to the start of sampling | at most 2 us | 1.0014 | 1.0017 | 1.0013 | met |
| wakeup_error: first conversion after wake-up against a steady one | at most 1 LSB | 0 | 0 | 0 | met |
| offset: comparator offset, mean and 3 sigma of 20 mismatch samples | within +-65 mV | -30.8 to 21.0 | | | met |
| cts: top plate to all but the switched bottom plates | at most 2 % | 0.43 | | | met on the extracted array |
| linearity: draws of 200 with DNL and INL within 0.5 LSB (model) | at least 95 % | 99.5 | 99.5 | 99.5 | met, model on the extracted array |
| sndr: median SNDR of a -1 dBFS sine (model) | at least 46 dB | 48.42 | 48.44 | 48.35 | met, model on the extracted array |
| agreement: model codes against the transistors | at most 1 LSB | 0 | 0 | 0 | met on the extracted array |
| logic: failed checks of the logic bench | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | met |
| route: routing violations of the logic | 0 | 0 | | | met |
| slack_slow: worst slack, slow Liberty corner, 5 % derate | at least 0 ns | 2.50 | | | met |
| slack_fast: worst slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.172 | | | met |

In the same run all eight codes equalled floor(vin/LSB) at all three corners. The inputs lie at fractions of an LSB, four of them a quarter LSB from the bit-7 transition or a bit-6 transition. The convert bench printed a top-plate droop over the conversion of 0.46 mV at tt, 0.30 mV at ss_cold and 0.63 mV at ff_hot, and the vddd power of the kit buffers beside the row. The slack figures are hold slacks. The flow's two rows come from the stock flow's own Liberty corners, so the column tt above stands for no SPICE corner.

The whole macro draws about 5.5 uW at typical while converting: 0.69 uW of analog and reference power, 0.08 uW in the kit buffers and 4.74 uW in the logic by OpenSTA. That is over the 2 uW of the specification's summary, although the power row is met, and it stands in signoff/pending as macro_power. The rows still open, and the parts of the specification not built yet, are listed in signoff/pending, which CI prints.

## Set-up

On a fresh machine, two commands do all the set-up. The first installs the Python packages and runs the main job, which draws and extracts the unit capacitor, draws the array, types its schematic and compiles the logic. The second runs the tests: pytest, the black-box LVS of the array, and the whole `signoff run` of both configurations.

```
make install all
make test
```

`.ci/run` does the same on a clean clone and then prints signoff/pending. Longer runs are make targets outside CI, whose results are recorded in the datasheet: `make blocks` (settling benches at ss_cold, power-down entry at ff_hot), `make crossings` (each block's shortest bench at the corner crossings), `make mismatch` (the convert bench at tt with four fixed seeds) `make figure` (the layout picture) and `make plots` (the energy split, the wake-up sequence, and the transfer curve, DNL and INL and spectrum of the model at its worst corner).

## Tools

The project needs the tools below on PATH. `.ci/run` fails at once when one is missing, and installs the Python packages of requirements.txt itself.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: every row of the specification, DRC and extraction of the array, the lock, and the planted faults |
| ngspice 45 with d_cosim and ivlng | every bench, with the logic co-simulated in Icarus |
| Icarus Verilog | the co-simulated logic and the logic bench |
| Magic | DRC and capacitance extraction of the unit, and the array's hierarchical extraction for LVS |
| Netgen | the array's LVS with sar_unit held as a black box |
| KLayout | the kit's DRC deck, run by signoff |
| OpenROAD flow scripts and OpenSTA | the logic through the stock sky130hd flow, its slack at the slow and fast corners, and its power at 1 MHz |
| Python 3.11 with numpy, gdstk, pytest and matplotlib | the unit's and the array's drawing, the array netlist, the error model, the measurement code and its tests, the datasheet's figures |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. signoff's own LVS flattens the array into the unit's ideal capacitors and refuses them, so its lvs item of sar_array stays open with a 'tool:' reason, and `make lvs` (Magic's hierarchical extraction and netgen, sar_unit a black box on both sides) stands in and runs in CI.

## Run time

In run CI-3 on this 8-core machine, `.ci/run` took 553 s of wall time, of which `signoff run signoff/shearcap.toml` reported 476 s for the specification rows and 56 s for the planted faults. The agreement bench repeats the convert deck's transient at each corner, and the model's block runs took 17 to 18 CPU seconds a corner. Run CI-6, the same `.ci/run` on commit 6208fac in a clone under a mktemp folder, gave the same figures for every row and took 633 s. Run CI-5, on the commit before it, had failed there because the agreement bench named the compiled logic by an absolute path, which ngspice lowered in case (see the design failures). The user CPU time of that run was not recorded.

The convert bench simulates 92.2 us, one warm-up conversion and eight measured ones (9.22 conversion periods). On the extracted array ngspice timed its transient at 204.3 s of CPU at tt, 206.4 s at ss_cold and 195.4 s at ff_hot (`rusage trantime` in the run log), so one conversion at transistor level with the logic co-simulated costs about 22 CPU seconds (204.3 s / 9.22 = 22.2 s at tt), against 17 s on the schematic array with estimated wire loads.

## Documents

- doc/datasheet.rst: the macro's pins, timing, blocks and figures.
- doc/design_review.rst: faults found in the plan, their fixes and the test that covers each.
- doc/failures.rst: design failures met, with cause and fix.

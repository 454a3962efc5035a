# shearcap

shearcap is an 8-bit, 100 kS/s successive-approximation ADC hard macro in SKY130 for an ultra-low-power sensor-node microcontroller. The input is sampled on the bottom plates of a single-ended binary-weighted capacitor array while the top plate is held at VCM, and eight decisions of a StrongARM comparator drive the plates between VREF and ground. Every unit of the array is a mortise-tenon MOM capacitor on li1 to met4, whose bottom-plate mortise encloses the top-plate tenon, so the top plate sees almost no substrate. The macro runs from 1.62 to 1.98 V over -20 to 85 C with a 1 MHz clock, a 1.2 V VREF and a 0.6 V VCM.

```
                                                     +----------------+
                                         vcm, tsw -->| sar_top_switch |
                                                     +----------------+
                                                             |
            +-------------------+  b0..b7, bt  +-----------+ | top  +----------------+
 vin ------>| sar_input_switch  |------------->| sar_array |-+----->| sar_comparator |--- cmp --+
            | (9 TGs)           |------------->|           |  vcm ->|  StrongARM, SR |          |
            +-------------------+     +------->+-----------+        +----------------+          |
                                      |                                 ^ clkc, vddc            |
 vref ----------------------------->| sar_drivers (9, on VREF) |  +----------------+            |
                                    +--------------------------+  | sar_powerdown  |<-- pd cen  |
 clk, rst_n, pd --> sar_logic (SystemVerilog) -- smp tsw en d --> +----------------+            |
 data[7:0], valid <--        ^------------------------------------------------------------------+
```

## Views

Table 1 lists the views of the macro. Every analog leaf cell is drawn: the unit and the array by Python scripts with gdstk, and the comparator, the top-plate switch, the input switch, the drivers and the power-down block by one Magic Tcl script each, which places the kit's own devices and wires them with paint. Each drawn block is checked alone by its own signoff configuration (DRC in Magic and KLayout, LVS against its schematic, flat C-only extraction), and every bench of the macro simulates the extractions. The blocks are not yet placed together, so the macro's top level is a netlist without a layout of its own. The logic is placed and routed by the stock flow inside the flow bench's run folder.

Table 1. Views.

| View | Path | Made by |
|---|---|---|
| Schematics and LVS netlists of the analog blocks (hand-written SPICE) | cells/sar_comparator.spice, cells/sar_top_switch.spice, cells/sar_input_switch.spice, cells/sar_drivers.spice, cells/sar_powerdown.spice | |
| Block layouts | build/layout/sar_comparator.gds, sar_top_switch.gds, sar_input_switch.gds, sar_drivers.gds, sar_powerdown.gds | layout/sar_comparator.tcl and the four other scripts of the same names, with their shared painting procedures in layout/paint.tcl (Magic, `make drawn`, part of `make all`) |
| Block simulation netlists (flat, capacitance only) | build/extracted/BLOCK.spice | `signoff extract signoff/BLOCK.toml BLOCK`; every `signoff run` extracts its own copy |
| Block DRC, LVS and extraction reports | build/signoff/BLOCK/report.json | `signoff run signoff/BLOCK.toml` (run by `make test`) |
| Top level with the co-simulated logic | cells/sar_adc.spice | |
| Unit capacitor, subcircuit from its extraction | cells/sar_unit.spice | layout/type_unit.py (`make unit`) |
| Array schematic and LVS netlist (unit instances) | cells/sar_array.spice | layout/type_array.py (`make array`) |
| Unit and array layouts | build/layout/sar_unit.gds, build/layout/sar_array.gds | layout/sar_unit.py, layout/sar_array.py (`make all`) |
| Array simulation netlist (flat, capacitance only) | build/extracted/sar_array.spice | `signoff extract signoff/shearcap.toml sar_array` |
| Array LVS (sar_unit as a black box) | build/lvs/lvs.out | `make lvs` (Magic and netgen) |
| Logic RTL and its co-simulation wrapper | rtl/sar_logic.sv, rtl/sar_cosim.sv | |
| Logic bench (self-checking) | benches/logic/sar_logic_tb.sv | `make logic` on the RTL; the flow bench runs it on the routed netlist |
| Routed logic (layout and its gate-level netlist; no LVS of it is run) | spec/flow/tt/flow/results/sky130hd/sar_logic/base/6_final.gds and 6_final.v under the flow bench's --out folder | flow/run_flow.sh (stock sky130hd flow, `signoff sim signoff/shearcap.toml flow`) |
| Logic power from the gate-level VCD | spec/flow/tt/flow/convert.vcd and powerdown.vcd under the flow bench's --out folder | flow/run_flow.sh, flow/activity.tcl (OpenSTA read_vcd) |
| Benches of the specification's rows and of the blocks (plain ngspice decks) | benches/*.sp, benches/sar_frame.spice | signoff/shearcap.toml, signoff/sar_comparator.toml, sar_top_switch.toml, sar_input_switch.toml, sar_drivers.toml, sar_powerdown.toml, benches/crossings.toml |
| Pull-up-first bench (code error and lowest top plate near the bit-7 and end transitions) | benches/undershoot.sp, benches/undershoot.toml | `make undershoot` |
| Layout pictures | doc/figures/sar_array_layout.png, doc/figures/sar_blocks_layout.png | layout/plot_array.py (`make figure`), layout/plot_blocks.py (`make pictures`) |
| Error model, its block runs and the model and agreement benches | shearcap/model.py, shearcap/blocks.py, benches/model/*.sp, shearcap/bench.py | |
| Measurement code (codes, DNL and INL by code density, SNDR) | shearcap/codes.py, shearcap/measure.py | |
| Datasheet and its curves | doc/datasheet.rst, doc/figures/*.png | tools/plots.py (`make plots`), layout/plot_array.py, layout/plot_blocks.py |

![sar_array layout](doc/figures/sar_array_layout.png)

## Key parameters

Table 2 gives the main figures over the specification's corners, tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C), with every analog block simulated from the flat extraction of its layout. Min and max are the lowest and highest figure over those three corners unless the line names other runs. Each line names its run: CI-10 is the clean-clone `.ci/run` of 2026-12-25 on commit 7485eb5 with an empty HOME; "plots" is `make plots` (the energy, wakeup, model and agreement benches and the flow bench) on commit 5552e9b; "crossings" is `make crossings` on commit 5552e9b, over ss_cold, the three corner crossings and the four supply splits (datasheet Section 9).

Table 2. Key parameters.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Resolution | | 8 | | bit |
| Conversion rate (1 MHz clock, ten cycles) | | 100 | | kS/s |
| vdda and vddd, each (they may differ by up to 0.36 V either way) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| vref, vcm | | 1.2, 0.6 | | V |
| Worst code error of eight DC inputs, nominal matching (CI-10: 0 at tt and ss_cold, 1 at ff_hot on the input 0.10 LSB above a transition; every input a quarter LSB from a transition exact at every corner) | | 0 | 1 | LSB |
| Analog and reference power at 100 kS/s, the specification's power row (CI-10) | 0.863 | 1.034 | 1.400 | uW |
| Kit buffers and the clock wire on vddd at 100 kS/s (CI-10) | 0.146 | 0.189 | 0.290 | uW |
| Logic power while converting, gate-level VCD at the slow, typical and fast Liberty corners (plots; not a transistor simulation) | 0.909 | 1.207 | 2.992 | uW |
| Whole macro while converting (plots: energy bench and logic VCD; over the summary's 2 uW at tt and ff_hot, see macro_power) | 1.92 | 2.43 | 4.69 | uW |
| Whole macro powered down, clock running (powerdown bench at tt on commit 5552e9b and in CI-10 at ff_hot, logic VCD at tt; logic by Liberty leakage at ff_hot, not simulated) | | 28.2 | 796.4 | nA |
| Power-down current from vdda, vref and vcm, the specification's row (0.402 nA at tt on commit 5552e9b, 1.333 nA at ff_hot in CI-10) | 0.402 | | 1.333 | nA |
| Wake-up, pd release to sampling (CI-10) | 1.00127 | 1.00139 | 1.00171 | us |
| Walden figure of merit at tt, analog and reference / whole macro (plots: energy bench, logic VCD and the model's median SNDR) | | 47.5 / 112 | | fJ per step |
| Comparator offset, mean and 3 sigma of 20 mismatch samples at tt (CI-10) | -37.8 | | 37.7 | mV |
| Comparator offset of the drawn block at nominal matching, on the offset bench with inp floating on the array (CI-10; the budget is 0.47 mV, open at tt and ff_hot) | -0.72 | -0.66 | -0.16 | mV |
| Converter offset error, four mismatch samples at tt (`make mismatch` on commit 5552e9b) | -3.09 | | +2.00 | LSB |
| Capacitance seen by vin while sampling (crossings) | 1.592 | | 1.607 | pF |
| Charge from vref per conversion at code 0 (crossings) | 4.53 | | 4.56 | pC |
| Array's switched capacitance (CI-10) | | 1085.1 | | fF |
| Top plate to substrate, share of the array (CI-10) | | 0.43 | | % |
| Array area, guard ring included (CI-10) | | 6267 | | um2 |
| Drawn analog core, the six leaf cells before assembly (CI-10 and each block's configuration) | | 10012 | | um2 |
| Model draws with DNL and INL within 0.5 LSB, of 200 (each corner; CI-10) | 99.5 | 99.5 | 99.5 | % |
| Model median SNDR of a -1 dBFS sine (ff_hot, ss_cold, tt; CI-10) | 48.43 | 48.50 | 48.51 | dB |
| Comparator noise per decision at inp, estimate from .noise (ss_cold, tt, ff_hot; CI-10) | 134 | 170 | 209 | uV rms |

## Results

Table 3 gives the figures of the specification's rows in run CI-10, where every row simulates the flat extractions of the comparator, the top-plate switch, the input switch, the drivers and the power-down block besides the array's. signoff/shearcap.toml ended SIGNOFF PASS with 16 of 16 rows met and its four planted faults caught: valid_waits_for_done (24 failed checks) and clock_runs_in_powerdown (66 failed checks, the gated clock running in power-down) by spec:logic, the power-down header's (an LVT header, patched in its layout and schematic) by spec:powerdown at 1450.8 nA at ff_hot, and the comparator pair's (one side of the pair at minimum size, patched in both) by spec:sndr at 26.1 dB at ff_hot. signoff/sar_array.toml ended SIGNOFF OPEN with drc, pex, its cts row and the planted layout fault passed and only signoff's own LVS open (see Tools below). Each drawn block's own configuration (signoff/sar_comparator.toml, sar_top_switch.toml, sar_input_switch.toml, sar_drivers.toml and sar_powerdown.toml) passed DRC, LVS and extraction of the block with its row at tt, ss_cold and ff_hot, each row's bench loading the block with the macro's own extracted neighbours: sar_top_switch and sar_powerdown ended SIGNOFF PASS, the latter with its planted fault (an n-tap strip left out) caught by Magic's DRC rule nwell.4 (every n-well holds a metal-connected tap); sar_input_switch and sar_drivers ended SIGNOFF OPEN only on signoff's LVS of the array that loads them (a 'tool:' row, as for sar_array); and sar_comparator ended SIGNOFF OPEN on the same LVS row, its offset row at tt and ff_hot (-0.66 and -0.72 mV against 0.47 mV) and its planted fault, which signoff refuses while the row fails. All stand in signoff/pending. The datasheet's Table 3b gives every block's row and its Table 15 sets each row on the schematic blocks beside the extracted ones. The full tables of the run are build/signoff/NAME/spec/table.md for each configuration.

signoff's values.csv labels the runs of the analog rows "schematic", and signoff prints "met on the schematic", because the kit buffers of the top level (sky130_fd_sc_hd__buf_1 and buf_2) are simulated from the kit's SPICE netlists, which have no layout extracted. In those runs the array and all five transistor blocks are the flat Magic extractions of their layouts (the cells.spice of each run folder holds them, marked "extracted by Magic"); the cts row simulates the array alone, and the logic rows run the RTL or the routed netlist.

Table 3. Figures of the specification's rows (run CI-10, extracted blocks and array).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_tt: worst code error of eight DC inputs, 5 % to 95 % of VREF | at most 1 LSB | 0 | | | met |
| convert: the same at every corner | at most 1 LSB | 0 | 0 | 1 | met |
| power: analog and reference power at 100 kS/s | at most 2 uW | 1.034 | 0.863 (not a row) | 1.400 (not a row) | met |
| power_stretch (stretch goal) | at most 1 uW | 1.034 | | | missed, listed in signoff/pending |
| powerdown: analog current from vdda, vref and vcm | at most 250 nA | | | 1.333 | met |
| wakeup_time: pd release to the start of sampling | at most 2 us | 1.00139 | 1.00171 | 1.00127 | met |
| wakeup_error: first conversion after wake-up against a steady one | at most 1 LSB | 0 | 0 | 0 | met |
| offset: comparator offset, mean and 3 sigma of 20 mismatch samples | within +-65 mV | -37.8 to 37.7 | | | met |
| cts: top plate to all but the switched bottom plates | at most 2 % | 0.43 | | | met on the extracted array |
| linearity: draws of 200 with DNL and INL within 0.5 LSB (model) | at least 95 % | 99.5 | 99.5 | 99.5 | met, block runs on the extracted blocks |
| sndr: median SNDR of a -1 dBFS sine (model) | at least 46 dB | 48.51 | 48.50 | 48.43 | met, block runs on the extracted blocks |
| agreement: model codes against the transistors | at most 1 LSB | 1 | 0 | 1 | met |
| logic: failed checks of the logic bench | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | met |
| route: routing violations of the logic | 0 | 0 | | | met |
| slack_slow: worst slack, slow Liberty corner, 5 % derate | at least 0 ns | 0.45 | | | met |
| slack_fast: worst slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.150 | | | met |

In the same run seven of the eight codes equalled floor(vin/LSB) at every corner. The inputs lie at fractions of an LSB, four of them a quarter LSB from the bit-7 transition or a bit-6 transition, and those held at every corner. The input at 100.10 LSB read 99 at ff_hot: the convert bench printed a conservation error (the top plate before the bit-0 decision against charge conservation from the settled plate after sampling, with ideal bit weights, so it holds the comparator's kicks, leakage and the array's ratio errors) of 0.135 mV at tt, 0.133 mV at ss_cold and 0.560 mV at ff_hot, against 0.107 to 0.109 mV on the schematic blocks; the rise at ff_hot is the drawn comparator's kick on the floating top plate (datasheet Section 12). For the same reason the agreement bench's model and transistors differ by 1 LSB on that input at tt and at ff_hot, in opposite directions. The slack figures are hold slacks; the setup slacks are 98.3 and 98.9 ns. The flow's two rows come from the stock flow's own Liberty corners, so the column tt above stands for no SPICE corner. The flow bench also ran the logic bench on the routed netlist with the kit's cell models (43 checks, no failure, no unknown output).

## The whole macro

The specification's summary bounds the whole macro at 2 uW converting and 250 nA powered down; the datasheet's Sections 5 and 6 give it by supply pin and by block. At typical the whole macro draws 2.43 uW converting: 1.033 uW of analog and reference power, 0.187 uW in the kit buffers and the 25 fF clock wire to sar_powerdown (energy bench, plots), and 1.207 uW in the routed logic from its gate-level VCD at the typical Liberty (flow bench, plots). That is 0.43 uW over the summary's 2 uW, and it stands in signoff/pending as macro_power with the attempts made. The drawn blocks added 0.32 uW to the analog share, most of it in the comparator, whose decision nodes carry 15 to 22 fF of wire each in a block 67 um tall (3.09 pJ a conversion against 1.23 pJ on its schematic). Powered down with the clock running, the whole macro draws 28.2 nA at typical, within 250 nA: no flip-flop of the logic is clocked there. At ff_hot the fast Liberty puts the logic's leakage at 751.5 nA (100 C, 1.95 V, not simulated), which would bring the whole macro to 796.4 nA; that case stands in signoff/pending as macro_powerdown_ff_hot. vddd is not to be gated in power-down (datasheet Section 2); the clock may stop low one full period after pd rises.

![Drawn transistor blocks](doc/figures/sar_blocks_layout.png)

![Energy per conversion by block](doc/figures/energy_split.png)

![Wake-up at tt](doc/figures/wakeup.png)

![Transfer curve of the model at ff_hot, with the transistor codes](doc/figures/model_transfer.png)

![Spectrum of the model's median draw at ff_hot](doc/figures/model_spectrum.png)

The rows still open, and the parts of the specification not built yet, are listed in signoff/pending, which CI prints.

## Set-up

On a fresh machine, two commands do all the set-up. The first installs the Python packages and runs the main job, which draws and extracts the unit capacitor, draws the array, types its schematic, draws the five transistor blocks in Magic and compiles the logic. The second runs the tests: pytest, the black-box LVS of the array, and the whole `signoff run` of the macro's configuration, the array's and each drawn block's.

```
make install all
make test
```

`.ci/run` does the same on a clean clone and then prints signoff/pending. Longer runs are make targets outside CI, whose results are recorded in the datasheet: `make blocks` (settling benches at ss_cold, power-down entry at ff_hot), `make crossings` (each block's shortest bench at the corner crossings, and the powerdown, wakeup and convert benches at four supply splits too: vdda 1.98 V with vddd 1.62 V and the reverse, each at ff 85 C and at ss -20 C), `make undershoot` (code error and lowest top plate of six conversions near the bit-7 transition and the ends of the range, at tt, ss_cold and ff_hot), `make mismatch` (the convert bench at tt with four fixed seeds), `make figure` and `make pictures` (the layout pictures of the array and of the five drawn blocks) and `make plots` (the flow bench, the energy split by block and supply pin with the logic's VCD power, the wake-up sequence, and the transfer curve, DNL and INL and spectrum of the model at its worst corner).

## Tools

The project needs the tools below on PATH. `.ci/run` fails at once when one is missing, and installs the Python packages of requirements.txt itself.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: every row of the specification, DRC, LVS and extraction of the array and of each drawn block with the block's own row, the lock, and the planted faults |
| ngspice 45 with d_cosim and ivlng | every bench, with the logic co-simulated in Icarus |
| Icarus Verilog | the co-simulated logic, and the logic bench on the RTL and on the routed netlist with the kit's cell models |
| Magic | the five transistor blocks' drawing from the kit's devices (layout/*.tcl), DRC and capacitance extraction of the unit, and the array's hierarchical extraction for LVS |
| Netgen | the array's LVS with sar_unit held as a black box |
| KLayout | the kit's DRC deck, run by signoff |
| OpenROAD flow scripts and OpenSTA | the logic through the stock sky130hd flow, its slack at the slow and fast corners, its power from the gate-level VCD (read_vcd) at the slow, typical and fast Liberty, and its leakage at the fast Liberty |
| Python 3.11 with numpy, gdstk, pytest and matplotlib | the unit's and the array's drawing, the array netlist, the error model, the measurement code and its tests, the datasheet's figures |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. signoff's own LVS flattens the array into the unit's ideal capacitors and refuses them, so its lvs item of sar_array stays open with a 'tool:' reason, and `make lvs` (Magic's hierarchical extraction and netgen, sar_unit a black box on both sides) stands in and runs in CI.

## Run time

In run CI-10 on this 8-core machine, `.ci/run` took 1063 s of wall time, of which `signoff run signoff/shearcap.toml` reported 728 s for the specification rows and 91 s for the four planted faults; the array's and the five blocks' configurations took the rest, the comparator's the longest with its offset bench at three corners (60 s) and its refused fault (61 s). The user CPU time of the run was not recorded. Earlier runs took 553 s (CI-3), 633 s (CI-6), 1059 s (CI-7), 1011 s (CI-8, commit cc99442, the last on the schematic blocks) and 1125 s (CI-9, commit fe1bb47, with the same figures for every row of the specification, before the blocks' own benches took the macro's loads). The agreement bench repeats the convert deck's transient at each corner.

The convert bench simulates 92.2 us, one warm-up conversion and eight measured ones (9.22 conversion periods). On the extracted blocks and array ngspice timed its transient at 368.5 s of CPU at tt, 380.8 s at ss_cold and 363.6 s at ff_hot in run CI-10 (`Transient analysis time` in the run log, with eight simulations sharing the eight cores), against 444.6, 505.5 and 406.8 s on the schematic blocks in run CI-7, so one conversion at transistor level with the logic co-simulated costs about 40 CPU seconds (368.5 s / 9.22 at tt); the CPU time of one transient moves with the load that the other runs put on the machine.

## Documents

- doc/datasheet.rst: the macro's pins, timing, blocks and figures.
- doc/design_review.rst: faults found in the plan, their fixes and the test that covers each.
- doc/failures.rst: design failures met, with cause and fix.

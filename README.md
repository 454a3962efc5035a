# shearcap

shearcap is an 8-bit, 100 kS/s successive-approximation ADC hard macro in SKY130 for an ultra-low-power sensor-node microcontroller. The input is sampled on the bottom plates of a single-ended binary-weighted capacitor array while the top plate is held at VCM, and eight decisions of a StrongARM comparator drive the plates between VREF and ground. Every unit of the array is a mortise-tenon MOM capacitor on li1 to met4, whose bottom-plate mortise encloses the top-plate tenon, so the top plate sees almost no substrate. The macro runs from 1.62 to 1.98 V over -20 to 85 C with a 1 MHz clock, a 1.2 V VREF and a 0.6 V VCM.

```
            +-------------------+  b0..b7, bt  +-----------+   top   +----------------+
 vin ------>| sar_input_switch  |------------->| sar_array |-------->| sar_comparator |--- cmp --+
 vcm ------>| (9 TGs, top sw.)  |------------->| 256 units |   vcm ->|  StrongARM, SR |          |
            +-------------------+     +------->+-----------+         +----------------+          |
 vref ----------------------------->| sar_drivers (9, on VREF) |       ^ clkc, vddc              |
                                    +--------------------------+  +----------------+             |
 clk, rst_n, pd --> sar_logic (SystemVerilog) -- smp tsw en d --> | sar_powerdown  |<-- park cen |
 data[7:0], valid <--        ^------------------------------------+----------------+-------------+
```

## Results

Table 1 gives the figures of the specification's rows. Each was made by `signoff run signoff/shearcap.toml` in the clean-clone run of `.ci/run` recorded in the last column, on the schematic netlists with the array's estimated wire loads (the array was not drawn then). The full table of that run is build/signoff/shearcap/spec/table.md.

The run named CI-1 below is the clean-clone `.ci/run` of 2026-12-24 on commit a381092, with an empty HOME: `signoff run` ended SIGNOFF OPEN, 13 of 16 rows met and both planted faults caught.

Table 1. Figures of the specification's rows (run CI-1, schematic netlists).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_tt: worst code error of eight DC inputs, 5 % to 95 % of VREF | at most 1 LSB | 0 | | | met |
| convert: the same at every corner (to be judged on the extracted array) | at most 1 LSB | 0 | 0 | 0 | met on the schematic array |
| power: analog and reference power at 100 kS/s | at most 2 uW | 0.648 | 0.562 (not a row) | 0.767 (not a row) | met |
| power_stretch (stretch goal) | at most 1 uW | 0.648 | | | met |
| powerdown: analog current from vdda, vref and vcm | at most 250 nA | | | 1.26 | met |
| wakeup_time: pd release to the start of sampling | at most 2 us | 1.0014 | 1.0017 | 1.0013 | met |
| wakeup_error: first conversion after wake-up against a steady one | at most 1 LSB | 0 | 0 | 0 | met |
| offset: comparator offset, mean and 3 sigma of 20 mismatch samples | within +-65 mV | -31.2 to 21.5 (mean -4.8, sigma 8.8) | | | met |
| cts: top plate to all but the switched bottom plates | at most 2 % | 1.30 | | | met on the schematic array |
| linearity: draws of 200 with DNL and INL within 0.5 LSB (model) | at least 95 % | | | | not measured: no model yet |
| sndr: median SNDR of a -1 dBFS sine (model) | at least 46 dB | | | | not measured: no model yet |
| agreement: model codes against the transistors | at most 1 LSB | | | | not measured: no agreement bench yet |
| logic: failed checks of the logic bench | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | met |
| route: routing violations of the logic | 0 | 0 | | | met |
| slack_slow: worst slack, slow Liberty corner, 5 % derate | at least 0 ns | 2.61 | | | met |
| slack_fast: worst slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.177 | | | met |

In the same run the convert bench printed a top-plate droop over the conversion of 0.14 mV at tt, 0.10 mV at ss_cold and 0.19 mV at ff_hot, and every one of the eight codes equal to floor(vin/LSB) at all three corners. The wakeup bench gave the first valid ten clock cycles after sampling starts at every corner. The slack figures are hold slacks; setup slack is 194 ns (slow) and 197 ns (fast) of the 1 us clock. The flow's two rows come from the stock flow's own Liberty corners, so the column tt above stands for no SPICE corner.

The rows still open, and the parts of the specification not built yet, are listed in signoff/pending, which CI prints.

## Block benches and crossings

The block benches load each block with sar_array, the cell that signoff supplies (the schematic array with estimated wire loads until the drawn array is extracted). The settling benches take the bit weights from a second copy of the array whose top plate steps by 1 V, so the weights follow whatever netlist is simulated (540.06 fF on b7 and 1094.15 fF on the top plate for the schematic array). Table 2 gives their figures at tt and ss_cold, from `signoff sim signoff/shearcap.toml driver_settle switch_settle --corner tt,ss_cold` and `signoff sim signoff/shearcap.toml offset --corner tt` on commit a5a62f9.

Table 2. Block bench figures with the built array (schematic netlists).

| Figure | tt | ss_cold |
|---|---|---|
| driver_settle: top-plate settling error at the bit-7, 6 and 5 decisions, worst | 2.09e-6 LSB | 1.78e-6 LSB |
| driver_settle: charge from VREF in one conversion at code 0 | 3.651 pC | 3.649 pC |
| switch_settle: sampled charge error from the parked plates, worst of vin 0.9, 1.0 and 1.14 V | 2.11e-4 LSB | 2.11e-4 LSB |
| switch_settle: capacitance that vin sees while sampling, charge over the sampled step | 3.253 pF | 3.250 pF |
| offset: comparator offset, mean and 3 sigma of 20 mismatch samples | -30.76 to 20.94 mV | |
| offset: decision time, clkc fall to cmp at vdd/2, 1 LSB overdrive, worst of 20 samples | 22.2 ns | |

`make crossings` runs the shortest bench of each block once at ss_cold and at the three crossings that benches/crossings.toml adds: ff_lowv (ff, 1.62 V, 85 C, passives low), ss_fastpass (ss, 1.62 V, -20 C, passives low) and ff_slowpass (ff, 1.98 V, 85 C, passives high). It runs three single-threaded runs at a time and writes build/crossings/table.md with the command behind every column. The offset deck runs there with `--samples 0`, which leaves out the offset row and its mismatch samples, so the comparator is simulated once at nominal matching. The settling, decision-time and hold budgets are rows of benches/crossings.toml, so signoff judges them there and CI never runs them. Table 3 gives the judged figures of the run on commit 658a446.

Table 3. Block figures at the crossings (schematic netlists, every row met).

| Figure | Limit | ss_cold | ff_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|---|
| switch_settle: sampled charge error, worst of three inputs | at most 0.05 LSB | 2.11e-4 | 1.24e-3 | 2.11e-4 | 4.21e-4 |
| driver_settle: settling error at bits 7, 6 and 5, worst | at most 0.05 LSB | 1.78e-6 | 1.82e-4 | 1.78e-6 | 2.09e-4 |
| offset: comparator offset at nominal matching | within 65 mV | -0.16 | -0.28 | -0.16 | -0.16 |
| offset: decision time at 1 LSB overdrive | at most 500 ns | 31.9 | 28.1 | 31.9 | 16.4 |
| offset: excursion of cmp through the reset phase | at most 100 mV | 11.3 | 14.6 | 11.3 | 19.6 |
| powerdown: current from vdda, vref and vcm | at most 250 nA | 0.25 | 2.92 | 0.25 | 1.26 |
| wakeup: release to the start of sampling | at most 2 us | 1.0017 | 1.0014 | 1.0017 | 1.0012 |
| wakeup: first code against a steady one (243 in each) | at most 1 LSB | 0 | 0 | 0 | 0 |
| cts: top plate to all but the switched plates | at most 2 % | 1.30 | 1.30 | 1.30 | 1.30 |

No block holds a kit resistor or capacitor (the comparator's decap is a MOS device), so the passive corners move nothing. ss_fastpass gave exactly the figures of ss_cold, and the cts bench gave the same schematic array (1080.1 fF switched, 540.06 fF on b7) with the cap corner low and high. The convert bench is not run at the crossings.

## Set-up

On a fresh machine, two commands do all the set-up. The first installs the Python packages and runs the main job, which draws and extracts the unit capacitor, types the array and compiles the logic. The second runs the tests: pytest and the whole `signoff run` of the configuration.

```
make install all
make test
```

`.ci/run` does the same on a clean clone and then prints signoff/pending.

## Tools

The project needs the tools below on PATH. `.ci/run` fails at once when one is missing, and installs the Python packages of requirements.txt itself.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: every row of the specification, the lock, and the planted faults |
| ngspice 45 with d_cosim and ivlng | every bench, with the logic co-simulated in Icarus |
| Icarus Verilog | the co-simulated logic and the logic bench |
| Magic | DRC and capacitance extraction of the unit capacitor |
| OpenROAD flow scripts and OpenSTA | the logic through the stock sky130hd flow, its slack at the slow and fast corners, and its power at 1 MHz |
| Python 3.11 with numpy, gdstk, pytest and matplotlib | the unit's drawing, the array netlist, the measurement code and its tests |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Run time

In run CI-1 on this 8-core machine, `.ci/run` took 253 s of wall time (4 min 13 s; 23 min 17 s of user CPU across parallel ngspice runs, one thread each), of which `signoff run` reported 236 s for the specification rows and 13 s for the planted faults.

The convert bench simulates 92.2 us, one warm-up conversion and eight measured ones (9.22 conversion periods). ngspice timed its transient at 156.6 s of CPU at tt, 155.2 s at ss_cold and 151.6 s at ff_hot (`rusage trantime` in the run log), so one conversion at transistor level with the logic co-simulated costs about 17 CPU seconds (156.6 s / 9.22 = 17.0 s at tt).

## Documents

- doc/datasheet.rst: the macro's pins, timing, blocks and figures.
- doc/design_review.rst: faults found in the plan, their fixes and the test that covers each.
- doc/failures.rst: design failures met, with cause and fix.

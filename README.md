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

Table 1 gives the figures of the specification's rows. Each was made by `signoff run signoff/shearcap.toml` in the clean-clone run of `.ci/run` recorded in the last column, on the schematic netlists with the array's estimated wire loads (the array is not drawn yet). The full table of that run is build/signoff/shearcap/spec/table.md.

RESULTS_TABLE

The rows still open, and the parts of the specification not built yet, are listed in signoff/pending, which CI prints.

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
| OpenROAD flow scripts and OpenSTA | the logic through the stock sky130hd flow, and its slack at the slow and fast corners |
| Python 3.11 with numpy, gdstk, pytest and matplotlib | the unit's drawing, the array netlist, the measurement code and its tests |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Run time

CPU_TIMES

## Documents

- doc/datasheet.rst: the macro's pins, timing, blocks and figures.
- doc/design_review.rst: faults found in the plan, their fixes and the test that covers each.
- doc/failures.rst: design failures met, with cause and fix.

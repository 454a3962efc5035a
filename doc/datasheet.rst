shearcap datasheet
==================

1 Description
-------------

shearcap is an 8-bit, 100 kS/s successive-approximation ADC macro in SKY130.
The input is sampled on the bottom plates of a single-ended binary-weighted
array of 256 mortise-tenon MOM units (bt, b0 and 2^i units on bit i) while the
top plate is held at VCM. The top-plate switch opens first, on the falling
edge of cycle 1, and that edge is the sampling instant. Eight decisions then
drive the bottom plates between VREF and ground and compare the top plate
with VCM. One LSB is VREF/256 = 4.69 mV, and the code is floor(vin/LSB).

2 Pins
------

Table 1 lists the pins. The benches drive vin through 10 kOhm, vref through
10 Ohm and vcm through 1 kOhm (benches/sar_frame.spice), and the figures below
hold for sources of those impedances. The charges per conversion come from the
energy bench over the eight inputs of the convert bench (``make plots``,
tt on commit 799c04d, ss_cold and ff_hot on commit b60ed0e, extracted
array). A source delivers the charge given, and takes back the difference
between that and the net charge.

.. list-table:: Table 1. Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - vin
     - analog in
     - 0 to 1.2 V
     - source impedance 10 kOhm; it sees 1.51 pF while sampling
       (switch_settle, vin_load_pf at ss_cold on the extracted array,
       ``make crossings`` on commit 91c7853); it delivers 0.218, 0.221 and
       0.226 pC per conversion at tt, ss_cold and ff_hot, net 0.109, 0.107
       and 0.119 pC
   * - vref
     - supply
     - 1.2 V
     - source impedance 10 Ohm; it delivers 4.08, 3.79 and 4.13 pC per
       conversion at tt, ss_cold and ff_hot, net 3.37 pC (0.34 uA at
       100 kS/s) at all three; the array draws 4.31 pC per conversion at
       code 0, 0.43 uA at 100 kS/s (driver_settle, ref_pc at ss_cold on the
       extracted array, ``make crossings`` on commit 91c7853)
   * - vcm
     - analog in
     - 0.6 V
     - source impedance 1 kOhm; it delivers 0.206, 0.148 and 0.242 pC per
       conversion at tt, ss_cold and ff_hot, and takes back 0.072 pC more
       than it delivers at all three
   * - vdda, vddd, vss
     - supply
     - 1.62 to 1.98 V
     -
   * - clk
     - in
     - 1 MHz, 50 %
     - runs freely, also in power-down
   * - rst_n
     - in
     -
     - asserted asynchronously, released synchronously to clk
   * - pd
     - in
     -
     - synchronous to clk
   * - data[7:0], valid
     - out
     -
     - change together on the rising edge that ends a conversion

3 Timing
--------

A conversion takes ten cycles. The logic changes its outputs on rising edges
and the comparator evaluates in the low phase of cycles 2 to 9. Table 2 gives
the sequence.

.. list-table:: Table 2. Conversion sequence
   :header-rows: 1

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - drivers released, input and top-plate switches closed, comparator in
       reset
     -
   * - 1
     -
     - top-plate switch opens (sampling instant), comparator enable set
   * - 2
     - input switch opens, drivers apply 1000 0000
     - bit 7 decided
   * - 3 to 9
     - previous bit kept or cleared, next trial bit set
     - bits 6 to 0 decided
   * - 10 = 0
     - bit 0 taken, data loaded and valid pulsed for one cycle
     -

pd is sampled on every rising edge. An edge with pd high abandons any
conversion, closes the top-plate switch, stops the comparator enable and drives
the plates to 0111 1111. On the next falling edge the plates are parked on vss
and the comparator supply is cut. Each of the two steps moves the top plate by
at most VREF/2 from vcm, where parking the plates at once took it to about
vcm - vin. On the extracted array with vin at VREF, the pd_entry bench on
commit 4a60643 still gives a lowest top-plate voltage of -195 mV at tt,
-204 mV at ss_cold and -189 mV at ff_hot, below ground for about 1 ns,
against -312 mV at ff_hot before this change. The b7 edge of the first step
also drags the other plates down through the top plate while their weak
pull-ups hold them. This remainder is listed as open. A comparator enable retimed on the entry edge lets the
comparator start one evaluation at that falling edge, with its input held at
vcm, before its supply is cut, and its output is ignored. The first rising
edge with pd low releases park and starts cycle 0, so
sampling starts at most one clock period plus a few gate delays after pd falls,
and the first valid follows ten cycles after sampling starts. The logic clock
is never gated. Only the comparator clock is, inside sar_powerdown, which
retimes the enable to the rising edge so that the comparator stays in reset
through cycles 0 and 1. valid pulses only for a conversion that ran from cycle
0 to its bit-0 edge without pd or reset, so it never carries a stale or partial
code. rst_n clears data, valid, the code and every state register, and the
macro then waits in power-down until pd is low. Reset parks the plates at once,
because it must not depend on a running clock, so a reset in the middle of a
conversion still pulls the top plate to about vcm - vin for the top-plate
switch's time constant. No bench covers that case.

Figure 1 shows the release from power-down at tt with vin at the centre of
code 243, from the wakeup bench. Sampling starts 1.0014 us after pd falls,
within the 2 us limit, and the first valid carries code 243, the code of a
steady conversion. As the top-plate switch closes at the start of sampling,
the bottom plates move from vss to vin and kick the top plate to 1.12 V,
from which it settles to vcm within 50 ns. At the bit-7 trial of every conversion of this input the
top plate falls to -0.33 V for about 6 ns before it settles near
vcm - vin + VREF/2.

.. figure:: figures/wakeup.png

   Figure 1. Wake-up at tt (``signoff sim signoff/shearcap.toml wakeup
   --corner tt`` on commit f43ccab, plotted by tools/plots.py)

4 Blocks
--------

Table 3 lists the leaf cells. Each is a hand-written SPICE subcircuit except
sar_unit, which a script types from the unit's Magic extraction, and
sar_array, whose schematic of unit instances a script types from the bit map
of the drawn array.
The unit's capacitances are those of the extraction in run CI-1, and the
logic's cell count is that of the stock flow in the same run.

.. list-table:: Table 3. Leaf cells
   :header-rows: 1

   * - Cell
     - Contents
   * - sar_unit
     - two-tenon mortise-tenon unit, 3.75 um by 2.04 um: 4.21 fF top to bottom,
       0.044 fF top to substrate, 2.45 fF bottom to substrate
   * - sar_array
     - 256 units with a ring of 68 dummies on vss, drawn; every bench
       simulates its flat Magic extraction (Section 7)
   * - sar_input_switch
     - nine LVT transmission gates and a minimum standard-Vt top-plate switch
   * - sar_drivers
     - nine split-gate plate drivers on vref (LVT pull-ups), each of whose
       gate logic turns one device on only after the other is off, and holds
       both off while the input switch is closed
   * - sar_comparator
     - PMOS-input StrongARM latch with a NOR SR output latch and a 1.1 pF
       decap on its supply
   * - sar_powerdown
     - comparator supply header with a pull-down for power-down, clock gate
       with its enable register, cmp clamp
   * - sar_logic
     - synchronous SAR search and power-down sequencer (SystemVerilog), 256
       sky130_fd_sc_hd logic cells after the stock flow (35 flip-flops, 109
       timing-repair buffers), besides tap and fill cells

Two tenons make the smallest multiple-tenon unit above the 2.65 fF of the
smallest cap_mim_m3_1, because one tenon gives 2.12 fF. A met4 rim of the
bottom plate around the tenon's met4 cap takes the cap's fringe, which the
shrunk cap alone left on the substrate (9.5 % of the unit). These two figures
come from design-time Magic extractions of earlier drawings, which were not
kept (design failure notes 1.1 and 1.5).

5 Power-down current
--------------------

The specification's row counts the current of the analog blocks from vdda,
vref and vcm. Table 4 adds the other pins at ff_hot with vin at VREF and the
clock running.

.. list-table:: Table 4. Power-down current at ff_hot (1.98 V, 85 C), vin at VREF, clock running (run CI-1, the clean-clone CI run of 2026-12-24)
   :header-rows: 1

   * - Pin
     - Current
     - Source
   * - vdda, vref and vcm (the specification's row)
     - 1.26 nA
     - powerdown bench, current_na
   * - vin
     - 2.25 nA
     - powerdown bench, vin_na: junction leakage of the nine open input
       switches
   * - vddd, clock buffers
     - 42 nA
     - powerdown bench, vddd_na: the transistor-level sky130_fd_sc_hd buffers
       between the logic and the analog blocks, with the clock toggling
   * - vddd, logic
     - about 1.7 uA
     - the flow's leakage_na of 1705.6 nA: OpenSTA's leakage power of the
       routed logic under the ff_100C_1v95 Liberty, over 1.95 V (256 logic
       cells, 109 of them timing-repair buffers, and 70 tap cells); it is not
       simulated, it is the worst
       Liberty corner at 100 C rather than 85 C, and it leaves out the clock
       tree's switching power while the clock runs

The logic's vddd leakage is more than a thousand times the analog current. The
specification's row counts only vdda, vref and vcm, so the row is met, but an
integrator who budgets a sleeping node should gate vddd or stop the clock as
well as assert pd.

6 Converting power
------------------

The specification's power row counts vdda, vref and vcm, while its summary
bounds the whole macro while converting at 2 uW. The energy bench
(benches/energy.py in benches/plots.toml, run by ``make plots``) simulates
the warm-up and the eight DC inputs of the convert bench on a copy of the top
level that the bench generates from cells/sar_adc.spice at run time, with a
0 V source in series with each block's supply pin. The comparator draws from
vddc, which the header in sar_powerdown takes from vdda, so the power-down
block's share is its own vdda current less the comparator's. The bench fails
unless the metered currents add up to the vdda and vref sources within 1 %,
and in these runs they agreed within 0.0001 %. The codes of every run equal
those of the convert bench.

Table 5 gives the energy per conversion of each block over the eight
conversions, on the extracted array. At 100 kS/s, 1 pJ per conversion is
0.1 uW. The tt column comes from commit 799c04d, and the ss_cold and ff_hot
columns from one run of
``signoff sim benches/plots.toml energy --corner ss_cold,ff_hot`` on commit
b60ed0e. The logic's row is the flow bench's OpenSTA power at 1 MHz
(``signoff sim signoff/shearcap.toml flow`` on commit b60ed0e, the same
figures as run CI-2) at the Liberty corner named in each cell.

.. list-table:: Table 5. Energy per conversion by block at 100 kS/s (energy and flow benches, make plots)
   :header-rows: 1

   * - Block
     - tt (1.8 V, 27 C)
     - ss_cold (1.62 V, -20 C)
     - ff_hot (1.98 V, 85 C)
     - Limit
   * - comparator, through the header (vdda)
     - 1.23 pJ
     - 0.752 pJ
     - 1.87 pJ
     -
   * - plate drivers' gate logic (vdda)
     - 0.709 pJ
     - 0.544 pJ
     - 0.974 pJ
     -
   * - reference, the array's switching (vref)
     - 4.05 pJ
     - 4.05 pJ
     - 4.04 pJ
     -
   * - input switch drive (vdda)
     - 0.130 pJ
     - 0.100 pJ
     - 0.180 pJ
     -
   * - power-down block, header and clock gate (vdda)
     - 0.817 pJ
     - 0.638 pJ
     - 1.03 pJ
     -
   * - common mode (vcm)
     - -0.043 pJ
     - -0.044 pJ
     - -0.043 pJ
     -
   * - vdda, vref and vcm (the specification's row)
     - 6.89 pJ, 0.689 uW
     - 6.04 pJ, 0.604 uW
     - 8.06 pJ, 0.806 uW
     - 2 uW
   * - kit buffers (vddd)
     - 0.789 pJ
     - 0.606 pJ
     - 1.51 pJ
     -
   * - logic, OpenSTA at 1 MHz (vddd, not simulated)
     - 47.4 pJ (tt_025C_1v80)
     - 36.1 pJ (ss_n40C_1v60)
     - 55.1 pJ (ff_n40C_1v95)
     -
   * - whole macro (the specification's summary)
     - 5.50 uW
     - 4.27 uW
     - 6.46 uW
     - 2 uW

The reference's 4.05 pJ is set by the array and VREF, so it hardly moves
with the corner, and it is nearly 60 % of the analog energy at tt. The vcm
source takes back 0.072 pC per conversion more than it delivers, so its share
is negative. The totals of vdda, vref and vcm equal the convert bench's
power_uw of run CI-2 at all three corners. The kit buffers give 0.151 uW at
ff_hot against the convert bench's 0.154 uW in that run. Figure 2 shows the
split on a logarithmic scale.

.. figure:: figures/energy_split.png

   Figure 2. Energy per conversion by block (``signoff sim
   benches/plots.toml energy`` at tt on commit 799c04d and at ss_cold and
   ff_hot on commit b60ed0e, the flow bench for the logic, plotted by
   tools/plots.py)

The logic figure is not simulated. OpenSTA takes rst_n and pd as static, cmp
as changing in half of the cycles, and propagates that activity through the
cells. With cmp held still as well, a design-time OpenSTA run of the same
netlist gives 3.07 uW, drawn by the clock tree and the flip-flops' clock pins
alone, so about two thirds of the logic's power does not depend on the
activity. The whole macro therefore draws 4.3 to 6.5 uW over the corners,
which exceeds the 2 uW of the specification's summary, although the row,
which counts vdda, vref and vcm, is met.

7 Capacitor array
-----------------

The array is drawn by layout/sar_array.py. The 256 units fill a 16 by 16 core
on a 4.05 um by 3.78 um grid inside one ring of dummy units, whose three plates
are tied to vss. One quadrant of the bit map is mirrored about both centre
lines, so every bit from b2 up is centred exactly and bt and b0 lie half a
pitch either side of the centre. b7 takes every second unit of each row. The
top plate is met4 alone. It runs along each row as bridges between the units'
necks and joins one spine in a 1.5 um gap at the middle column, which leaves
the array at the top. Each unit drops a met2 stub to its bit's met1 track in
the 1.74 um channel under its row. The tracks stop short of the spine and run
out under the dummy ring to met2 trunks at both sides, which a met1 bus joins
below the array. A p-tap guard ring on vss ties the substrate. Figure 3 shows
the layout.

.. figure:: figures/sar_array_layout.png

   Figure 3. sar_array (plotted from the GDS by layout/plot_array.py)

Table 6 gives the array's capacitances from the cts bench on the flat
extraction (``signoff sim signoff/shearcap.toml cts --corner tt`` of
2026-12-24). Each bit's error is taken against its weight times the mean unit,
the array's total over 256 (4.2386 fF). The bt, b0 and b1 units sit beside the
spine and carry about 0.13 fF more than a unit inside a row.

.. list-table:: Table 6. Extracted array capacitances at tt (cts bench)
   :header-rows: 1

   * - Terminal
     - Capacitance to top
     - Error against the mean unit
   * - bt
     - 4.357 fF
     - +0.028 LSB
   * - b0
     - 4.358 fF
     - +0.028 LSB
   * - b1
     - 8.717 fF
     - +0.057 LSB
   * - b2
     - 16.903 fF
     - -0.012 LSB
   * - b3
     - 33.804 fF
     - -0.025 LSB
   * - b4
     - 67.598 fF
     - -0.052 LSB
   * - b5
     - 135.67 fF
     - +0.008 LSB
   * - b6
     - 271.31 fF
     - +0.009 LSB
   * - b7
     - 542.37 fF
     - -0.041 LSB
   * - all bits
     - 1085.1 fF
     -
   * - vss (the cts row, at most 2 %)
     - 4.657 fF
     - 0.43 % of the array

At the bit-7 transition b7 falls 0.082 LSB short of the other bits together
(the cts bench's b7_step_lsb), against the design's budget of 0.2 LSB for the
routing ratio error there, of which half moves the transition. The largest
error of any bit is 0.057 LSB (worst_bit_lsb).

Table 7 compares the drawn array with an array of cap_mim_m3_1 units of the
same switched capacitance, which was not drawn. Its unit is 1.306 um square,
from 2 fF/um2 on (w + 0.15)(l + 0.15) for 4.24 fF. The kit's model gives
4.25 fF for that size. Neighbouring units of different bits need separate met3
bottom plates, so the units sit on a 2.786 um pitch set by the 0.14 um met3
enclosure of capm (capm.3) and the 1.2 um spacing of met3 bottom plates
(capm.2b). The MIM figures count the plates of 18 by 18 units alone, with no
routing or guard ring.

.. list-table:: Table 7. Array area
   :header-rows: 1

   * - Array
     - Size
     - Area
     - Capacitance density
   * - mortise-tenon MOM, drawn, guard ring and pins included
     - 84.17 um x 74.46 um
     - 6267 um2
     - 0.173 fF/um2
   * - mortise-tenon MOM, 18 by 18 units with their routing channels
     - 73.80 um x 66.30 um
     - 4893 um2
     - 0.222 fF/um2
   * - cap_mim_m3_1, 18 by 18 plates at minimum spacing
     - 48.94 um x 48.94 um
     - 2396 um2
     - 0.453 fF/um2

8 Conversion accuracy
---------------------

The convert bench converts one warm-up input and then the eight DC inputs of
Table 8, with the logic co-simulated and the extracted array in place. The
inputs lie at fractions of an LSB, four of them a quarter LSB from the bit-7
transition or a bit-6 transition, so a small shift of a transition shows as a
code error. The table gives how far each input lies from the transitions
below and above it. A shift of one transition past that distance gives an
error of 1, and a further LSB gives an error of 2, which fails the
specification's limit.

.. list-table:: Table 8. DC inputs of the convert bench
   :header-rows: 1

   * - Input
     - Ideal code
     - Transition below
     - Transition above
   * - 13.40 LSB (62.81 mV)
     - 13
     - 0.40 LSB
     - 0.60 LSB
   * - 63.75 LSB (298.83 mV)
     - 63
     - 0.75 LSB
     - 0.25 LSB
   * - 100.10 LSB (469.22 mV)
     - 100
     - 0.10 LSB
     - 0.90 LSB
   * - 127.75 LSB (598.83 mV)
     - 127
     - 0.75 LSB
     - 0.25 LSB
   * - 128.25 LSB (601.17 mV)
     - 128
     - 0.25 LSB
     - 0.75 LSB
   * - 170.60 LSB (799.69 mV)
     - 170
     - 0.60 LSB
     - 0.40 LSB
   * - 192.25 LSB (901.17 mV)
     - 192
     - 0.25 LSB
     - 0.75 LSB
   * - 242.90 LSB (1138.59 mV)
     - 242
     - 0.90 LSB
     - 0.10 LSB

Table 9 gives the worst code error and the converting power at every corner
and crossing, with nominal device matching. The post script also fits a
straight line through the eight codes and gives the offset error and the gain
error at full scale in LSB. With every code exact these eight inputs give
+0.14 LSB and -0.28 LSB, which is the fit's own quantisation floor.

Run CI-2 is the clean-clone ``.ci/run`` of 2026-12-24 on commit fc7da0a. In
every run all eight codes equal their ideal codes. The droop is the top
plate's error just before the bit-0 decision against charge conservation
with ideal bit weights, so it holds the array's ratio errors as well as
leakage.

.. list-table:: Table 9. Convert bench on the extracted array, nominal matching
   :header-rows: 1

   * - Corner
     - Run
     - Worst code error
     - vdda, vref and vcm
     - vddd buffers
     - Top-plate droop
   * - tt (1.8 V, 27 C)
     - CI-2
     - 0
     - 0.689 uW
     - 0.080 uW
     - 0.46 mV
   * - ss_cold (1.62 V, -20 C)
     - CI-2
     - 0
     - 0.604 uW
     - 0.060 uW
     - 0.30 mV
   * - ff_hot (1.98 V, 85 C)
     - CI-2
     - 0
     - 0.806 uW
     - 0.154 uW
     - 0.63 mV
   * - ff_lowv (1.62 V, 85 C)
     - crossings, 91c7853
     - 0
     - 0.649 uW
     - 0.075 uW
     - 0.41 mV
   * - ss_fastpass (1.62 V, -20 C)
     - crossings, 91c7853
     - 0
     - 0.604 uW
     - 0.060 uW
     - 0.30 mV
   * - ff_slowpass (1.98 V, 85 C)
     - crossings, 91c7853
     - 0
     - 0.806 uW
     - 0.154 uW
     - 0.63 mV

Table 10 gives four fixed-seed mismatch samples of every device at tt
(``make mismatch`` on commit 2db60f4, extracted array). The codes move
together, by the comparator's own offset (a 3 sigma of -31 to +21 mV, or
about -6.6 to +4.5 LSB, from the offset row's 20 samples), and the gain error
stays within the fit's quantisation spread of about 0.5 LSB. The converter's
offset is untrimmed. Its offset error is therefore set by the comparator, and
the convert row, which the specification states at nominal matching, does not
bound it.

.. list-table:: Table 10. Convert bench with device mismatch at tt (make mismatch)
   :header-rows: 1

   * - Seed
     - Code errors of the eight inputs (LSB)
     - Offset error
     - Gain error
     - Power
   * - 1
     - -2 -1 -2 -1 -2 -1 -2 -1
     - -1.66 LSB
     - +0.31 LSB
     - 0.685 uW
   * - 2
     - -2 -1 -2 -1 -2 -1 -2 -1
     - -1.66 LSB
     - +0.31 LSB
     - 0.684 uW
   * - 3
     - 0 0 -1 0 -1 0 -1 0
     - -0.12 LSB
     - -0.49 LSB
     - 0.680 uW
   * - 4
     - -1 -1 -2 -1 -2 -1 -2 -1
     - -1.12 LSB
     - -0.49 LSB
     - 0.685 uW

Four samples give no yield. The linearity and SNDR over 200 draws come from the
model of Section 10.

9 Corners and crossings
-----------------------

Besides the three corners of the specification's rows, each block's shortest
bench was run once at the crossings that the specification's ranges allow.
They are ff_lowv (ff, 1.62 V, 85 C), ss_fastpass (ss, 1.62 V, -20 C, fast
passives) and ff_slowpass (ff, 1.98 V, 85 C, slow passives), together with
ss_cold. The settling, decision-time and hold budgets are rows of the
crossings configuration (benches/crossings.toml), which CI does not run.
Table 11 gives the figures of ``make crossings`` on commit 91c7853, with the
extracted array. Every row was met, and no block had to be mended.

.. list-table:: Table 11. Block benches at the crossings (make crossings, commit 91c7853)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_lowv
     - ss_fastpass
     - ff_slowpass
   * - switch_settle: sampled charge error, worst of vin 0.9, 1.0 and 1.14 V
     - 0.05 LSB
     - 2.1e-4
     - 1.26e-3
     - 2.1e-4
     - 4.2e-4
   * - switch_settle: capacitance seen by vin while sampling
     -
     - 1.51 pF
     - 1.52 pF
     - 1.51 pF
     - 1.52 pF
   * - driver_settle: settling error at bits 7, 6 and 5, worst
     - 0.05 LSB
     - 1.5e-5
     - 1.8e-4
     - 1.5e-5
     - 2.2e-4
   * - driver_settle: charge from vref, one conversion at code 0
     -
     - 4.31 pC
     - 4.33 pC
     - 4.31 pC
     - 4.30 pC
   * - offset: comparator offset, nominal matching
     - 65 mV
     - -0.16 mV
     - -0.28 mV
     - -0.16 mV
     - -0.16 mV
   * - offset: decision time at 1 LSB overdrive
     - 500 ns
     - 31.9 ns
     - 28.1 ns
     - 31.9 ns
     - 16.4 ns
   * - offset: excursion of cmp through the reset phase
     - 100 mV
     - 11.3 mV
     - 14.6 mV
     - 11.3 mV
     - 19.6 mV
   * - powerdown: current from vdda, vref and vcm
     - 250 nA
     - 0.25 nA
     - 2.92 nA
     - 0.25 nA
     - 1.26 nA
   * - wakeup: release to the start of sampling
     - 2 us
     - 1.0017 us
     - 1.0014 us
     - 1.0017 us
     - 1.0012 us
   * - wakeup: first code against a steady one (243)
     - 1 LSB
     - 0
     - 0
     - 0
     - 0
   * - convert: worst code error of the eight inputs
     - 1 LSB
     - 0
     - 0
     - 0
     - 0
   * - convert: analog and reference power
     -
     - 0.604 uW
     - 0.649 uW
     - 0.604 uW
     - 0.806 uW

The convert figures at the crossings come from one run of
``signoff sim benches/crossings.toml convert --corner ff_lowv,ss_fastpass,ff_slowpass``
on commit 91c7853, and those at ss_cold from run CI-2. No block holds a kit
resistor or capacitor, and the extraction of the metal array does not follow
the kit's capacitor corner, so ss_fastpass gives exactly the figures of
ss_cold and the cts bench gives the same 1085.1 fF at every crossing. The
passive crossings therefore test nothing beyond the transistor corners.

10 Error model
--------------

Linearity and SNDR over mismatch are judged on a model of the converter's
errors and noise (shearcap/model.py), since 200 draws of long records are far
beyond a transistor run. The model decides bit by bit as the logic does. With
the bottom plates sampled at vin and trial code D on b0 to b7, the top plate
is

    top = VCM + (VREF * sum(C_i D_i) - vin * sum(C_i)) / C_T + e

where C_T holds the switched plates, the array's own top-plate capacitance and
the comparator input, and e gathers the injection of the opening switches,
kT/C, the leakage droop up to each decision, the kickback of earlier
decisions and the residue of the last step. The comparator clears the trial
bit when top lies above VCM by more than its offset and its noise.

The model bench simulates its blocks at the corner (benches/model/*.sp,
through the corner's models and the flat extraction that the other benches
simulate) and then draws 200 instances with seeds 1 to 200. Each unit is
drawn on its own with a sigma of 1 %, so a plate of n units varies by 1 %
times the root of n. Each draw gives DNL and INL from the code density of a
ramp of 128 inputs an LSB, overdriven by 8 LSB at both ends, and the SNDR of a
-1 dBFS coherent sine of 127 periods in 4096 samples, both with noise. A draw
counts toward the yield when its DNL and INL both stay within 0.5 LSB (INL at
each code's lower transition, end-point fitted). Table 12 gives each term at
each corner from run CI-3, the clean-clone ``.ci/run`` of 2026-12-24 on commit
c54e447. The block runs took 17 to 18 CPU seconds a corner.

.. list-table:: Table 12. Terms of the model (run CI-3)
   :header-rows: 1

   * - Term
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Unit mismatch, sigma per unit
     - the specification's assumption
     - 1 %
     - 1 %
     - 1 %
   * - Routing to the top plate beyond the units, b7 / b6 / b5
     - flat extraction (nominal, no corner)
     - 4.01 / 2.13 / 1.08 fF
     - same
     - same
   * - Array top plate to vss
     - flat extraction
     - 4.66 fF
     - same
     - same
   * - Comparator input in reset
     - comparator run, AC at 1 MHz
     - 5.46 fF
     - 5.85 fF
     - 5.15 fF
   * - Attenuation sum(C_i) / C_T
     - from the three above
     - 0.9908
     - 0.9904
     - 0.9910
   * - kT/C of the top-plate switch, input-referred rms
     - sqrt(kT / C_T) at the corner's temperature
     - 62 uV
     - 57 uV
     - 68 uV
   * - Comparator offset, nominal matching
     - comparator run, bisection in one run
     - -0.48 mV
     - -0.26 mV
     - -0.32 mV
   * - Comparator noise per decision, rms (estimate)
     - .noise density at 10 MHz over 1 / (2 T_int), T_int 14.4, 25.7 and 10.3 ns
     - 244 uV
     - 202 uV
     - 287 uV
   * - Leakage into the top plate at 0.6 V
     - leakage run, transient, gmin 1e-16
     - -0.0007 pA
     - -0.00006 pA
     - -0.285 pA
   * - Injection of the opening switches at vin 0.06 / 0.6 / 1.14 V
     - sample run, charge balance
     - -0.42 / -0.26 / -0.08 mV
     - -0.35 / -0.18 / +0.02 mV
     - -0.49 / -0.35 / -0.16 mV
   * - Residue of the bit-7 step at its decision
     - sample run, 500 ns after the driver edge
     - below 1e-7
     - below 1e-7
     - below 2e-7
   * - Kickback left by a decision high / low
     - comparator run, inp through 1 GOhm
     - +11 / +13 uV
     - +11 / +12 uV
     - -11 / -10 uV

The comparator noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The comparator is held
where its integration is partly done, with its drains and latch outputs held,
and the input pair's noise is referred to inp by .noise. The residue of the
bit-7 step lies below what the run resolves, so the model carries it as read.
The model does not draw the comparator's random offset, which shifts every
transition alike and is held by the offset row.

11 Linearity, noise and agreement
---------------------------------

Table 13 gives the model's figures over the 200 draws at each corner in run
CI-3, with the nominal array (no mismatch, no noise) beside them. The one
draw of 200 that misses is seed 161 at every corner, with a DNL of -0.62 LSB
at tt and ss_cold and -0.55 LSB at ff_hot.

.. list-table:: Table 13. Model over 200 draws (run CI-3)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Draws with DNL and INL within 0.5 LSB
     - 99.5 %
     - 99.5 %
     - 99.5 %
     - at least 95 %
   * - Median SNDR, -1 dBFS
     - 48.42 dB
     - 48.44 dB
     - 48.35 dB
     - at least 46 dB
   * - Lowest SNDR of a draw
     - 47.78 dB
     - 47.76 dB
     - 47.71 dB
     -
   * - Worst DNL of a draw
     - -0.62 LSB
     - -0.62 LSB
     - -0.55 LSB
     -
   * - Worst INL of a draw
     - -0.38 LSB
     - -0.38 LSB
     - -0.38 LSB
     -
   * - DNL and INL of the nominal array
     - -0.11 / -0.13 LSB
     - -0.11 / -0.13 LSB
     - -0.09 / -0.12 LSB
     -

The agreement bench runs the convert deck on transistors with the extracted
array and then the model at nominal matching without noise on the same eight
inputs, in one run at each corner. Table 14 gives both in run CI-3. The model
and the transistors gave the same code on every input at every corner, and
every code equalled floor(vin/LSB).

.. list-table:: Table 14. Codes of the transistors and of the model (run CI-3, every corner alike)
   :header-rows: 1

   * - vin (mV)
     - 62.81
     - 298.83
     - 469.22
     - 598.83
     - 601.17
     - 799.69
     - 901.17
     - 1138.59
   * - Transistors, tt, ss_cold and ff_hot
     - 13
     - 63
     - 100
     - 127
     - 128
     - 170
     - 192
     - 242
   * - Model, tt, ss_cold and ff_hot
     - 13
     - 63
     - 100
     - 127
     - 128
     - 170
     - 192
     - 242

The model's worst corner is ff_hot, by its lowest median SNDR. Figure 4 shows
the transfer curve there, Figure 5 the DNL and INL over the draws and Figure 6
the spectrum of the median draw. They were drawn by ``make plots`` from runs of
the model and agreement benches on commit c54e447, each named in its figure.

.. figure:: figures/model_transfer.png

   Figure 4. Transfer curve at ff_hot, transistor codes on the extracted array
   over the model's curve

.. figure:: figures/model_linearity.png

   Figure 5. DNL and INL over the 200 draws at ff_hot

.. figure:: figures/model_spectrum.png

   Figure 6. Spectrum of the median draw at ff_hot, -1 dBFS

12 Specification summary
------------------------

Table 15 gives every row of the specification at every corner that it is
judged at, with its margin and the netlist, from run CI-3. signoff's
values.csv labels a run "schematic" by its undrawn blocks, and in every such
run below the array is Magic's flat extraction. It labels the rows of the
logic, the flow and the cts bench "configured". Both configurations were run whole: signoff/shearcap.toml
ended SIGNOFF PASS with 16 of 16 rows met and its three planted faults caught
(the logic bench's, the power-down header's and the comparator pair's, the
last by spec:sndr at 21.1 dB at ff_hot), and signoff/sar_array.toml ended
SIGNOFF OPEN with only signoff's own LVS open and ``make lvs`` standing in.

.. list-table:: Table 15. Rows of the specification (run CI-3)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Netlist
   * - convert_tt
     - at most 1 LSB
     - 0
     -
     -
     - 1 LSB
     - transistors, extracted array
   * - convert
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - transistors, extracted array
   * - power
     - at most 2 uW
     - 0.689
     -
     -
     - 1.31 uW
     - transistors, extracted array
   * - power_stretch
     - at most 1 uW (stretch)
     - 0.689
     -
     -
     - 0.31 uW
     - transistors, extracted array
   * - powerdown
     - at most 250 nA
     -
     -
     - 1.26
     - 248.7 nA
     - transistors, extracted array
   * - wakeup_time
     - at most 2 us
     - 1.0014
     - 1.0017
     - 1.0013
     - 0.998 us
     - transistors, extracted array
   * - wakeup_error
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - transistors, extracted array
   * - offset
     - within 65 mV, mean and 3 sigma of 20 samples
     - -30.8 to 21.0
     -
     -
     - 34.2 mV
     - transistors, extracted array
   * - cts
     - at most 2 %
     - 0.43
     -
     -
     - 1.57 %
     - extracted array
   * - linearity
     - at least 95 %
     - 99.5
     - 99.5
     - 99.5
     - 4.5 %
     - model on the extracted array
   * - sndr
     - at least 46 dB
     - 48.42
     - 48.44
     - 48.35
     - 2.35 dB
     - model on the extracted array
   * - agreement
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - model and transistors, extracted array
   * - logic, logic_reset
     - 0
     - 0, 0
     -
     -
     - 0
     - RTL
   * - route
     - 0
     - 0
     -
     -
     - 0
     - routed logic
   * - slack_slow, slack_fast
     - at least 0 ns
     - 2.50, 0.172
     -
     -
     - 0.172 ns
     - routed logic, the flow's own Liberty corners

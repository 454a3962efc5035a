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
energy bench over the eight inputs of the convert bench (``make plots``
on commit 5552e9b, extracted blocks and array). A source delivers the charge given, and takes back the difference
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
     - source impedance 10 kOhm; it sees 1.592 pF while sampling
       (switch_settle, vin_load_pf at ss_cold on the extracted blocks and array,
       ``make crossings`` on commit 5552e9b); it delivers 0.263, 0.269
       and 0.272 pC per conversion at tt, ss_cold and ff_hot, net 0.133,
       0.127 and 0.148 pC
   * - vref
     - supply
     - 1.2 V
     - source impedance 10 Ohm; it delivers 3.74, 3.70 and 3.78 pC per
       conversion at tt, ss_cold and ff_hot, net 3.57, 3.56 and 3.57 pC
       (0.36 uA at 100 kS/s); the array draws 4.53 pC per conversion at
       code 0 (driver_settle, ref_pc at ss_cold on the extracted blocks and
       array, ``make crossings`` on commit 5552e9b); the peak at the
       bit-7 trial is 0.19, 0.13 and 0.25 mA at tt, ss_cold and ff_hot
   * - vcm
     - analog in
     - 0.6 V
     - source impedance 1 kOhm; it delivers 0.225, 0.151 and 0.283 pC per
       conversion at tt, ss_cold and ff_hot, and takes back 0.072 pC more
       than it delivers at all three
   * - vdda, vddd, vss
     - supply
     - 1.62 to 1.98 V each
     - vdda and vddd may differ by up to 0.36 V either way; vddd must be up
       whenever vdda is up
   * - clk
     - in
     - 1 MHz, duty cycle 40 to 60 %, period jitter at most 1 ns
     - may run in power-down, or stop low under the rule of Section 3
   * - rst_n
     - in
     -
     - asserted asynchronously, released synchronously to clk, from 1 ns to
       200 ns after a rising edge; must be asserted after any loss of vddd
   * - pd
     - in
     -
     - synchronous to clk, changes from 1 ns to 200 ns after a rising edge
   * - data[7:0], valid
     - out
     -
     - change together on the rising edge that ends a conversion

park, tsw, en, d, smp and cen reach the analog blocks through kit buffers
on vddd. vddd must therefore be up whenever vdda is up, because without it
the comparator's header turns on, every driver's output devices turn off and
all plates float, so the park state, the power-down current and a defined
wake-up are lost. vddd is not to be gated in power-down, since the logic
already stops its own clock there (Section 5). rst_n must be asserted after
any loss of vddd. The flow times the logic with 1 ns of setup uncertainty
for the clock's period jitter, 0.1 ns for hold, whose launch and capture
share one edge, and 101 ns on the half-cycle paths between rising- and
falling-edge registers for the duty cycle.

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

The logic holds 24 flip-flops behind five kit clock gates
(sky130_fd_sc_hd__dlclkp_1). The code register drives the plates directly
(d), and during the decisions its lowest set bit is the bit on trial, so no
cycle counter is kept. Table 2a gives the gates.

.. list-table:: Table 2a. Clock gates of the logic
   :header-rows: 1

   * - Gate
     - Registers
     - Edges taken in a conversion
   * - first gate, also the clock of sar_powerdown (clk_gated)
     - compare (falling edge)
     - 10
   * - upper code half, below the first
     - code[7:4]
     - 6
   * - lower code half
     - code[3:0]
     - 5
   * - controls
     - smp, en, valid, parked, hold_rise, and on the falling edge hold_fall
       and awake_late
     - 3
   * - output register
     - data[7:0]
     - 1

tsw is the exclusive OR of hold_rise and hold_fall, cen is compare and not
parked, and park is parked and not awake_late. At every edge only one input
of each changes, so none of them glitches.

pd is sampled on every rising edge. The first edge with pd high abandons any
conversion, closes the top-plate switch, stops the comparator enable and
drives the plates to 0111 1111. On the next falling edge the plates are
parked on vss and the comparator supply is cut, and the rising edge after it
clears en and d. The first clock gate then closes in the low phase, and no
flip-flop and no edge of sar_powerdown's clock follows until pd falls. Each
of the two plate steps moves the top plate by at most VREF/2 from vcm, and
the drivers let the rising plates lead (Section 4), so on the extracted
blocks and array with vin at VREF the lowest top-plate voltage on entry is
386.1 mV at tt, 340.0 mV at ss_cold and 401.4 mV at ff_hot (pd_entry bench,
``signoff sim signoff/shearcap.toml pd_entry --corner tt,ss_cold,ff_hot`` on
commit 5552e9b),
against -195 mV at tt before the drivers were changed.

With pd inside its window, 1 to 200 ns after a rising edge, the falling
edge that follows clears compare, so cen is already low when sar_powerdown
samples it on the entry edge. The pd_entry bench also raises pd 600 ns after
an edge, after the falling edge of the bit-1 cycle, which is outside that
window: compare is then still set, and cen falls only on the entry edge
itself, the edge on which sar_powerdown samples it. In that run at tt,
ss_cold and ff_hot the sampled enable (cenr) stayed within 13 uV of
ground, so the comparator did not evaluate again; cmp stayed below 6.8 mV,
and the vdda charge over the half cycle after the park edge differed from
that of an entry with compare already clear by 0.6 to 2.2 fC. Had the race gone the
other way, the comparator would have evaluated once more with its supply up
until the park edge, and the logic would have ignored it.

The first rising edge with pd low releases park and starts cycle 0, because
the first gate's latch opens in the low phase before it. Sampling therefore
starts at most one clock period plus a few gate delays after pd falls, and
the first valid follows ten cycles after sampling starts. The comparator
clock is gated again inside sar_powerdown, which retimes the enable to the
rising edge so that the comparator stays in reset through cycles 0 and 1.
valid pulses only for a conversion that ran from cycle 0 to its bit-0 edge
without pd or reset, so it never carries a stale or partial code. rst_n
clears data, valid, the code and every state register, opens the first clock
gate, and the macro then waits in power-down until pd is low. Reset parks
the plates at once, because it must not depend on a running clock, so a
reset in the middle of a conversion still pulls the top plate to about
vcm - vin for the top-plate switch's time constant. No bench covers that
case.

clk may be stopped low, after a whole high phase, no sooner than one full
period after pd rises, and must run again before pd falls. The plates are
then parked, the top-plate switch is closed and cen and valid are low, while
en and d keep 1 and 0111 1111 until the first edge after the restart clears
them, which park overrides in the drivers. The logic bench runs this case on
the RTL and on the routed netlist.

Figure 1 shows the release from power-down at tt with vin at the centre of
code 243, from the wakeup bench on the extracted blocks. Sampling starts
1.0014 us after pd falls, within the 2 us limit, and the first valid carries
code 243, the code of a steady conversion. As the top-plate switch closes at
the start of sampling, the bottom plates move from vss to vin and kick the
top plate to 1.10 V, from which it settles to within 1 mV of vcm in 133 ns.
At the bit-7 trial the top plate goes down to vcm - vin + VREF/2, about
0.06 V for this input; the lowest top-plate voltage after the first 0.2 us
of the run is 58.9 mV, at the bit-7
trial of a conversion, where it fell to -0.33 V before the drivers let the
rising plates lead (Section 4, and finding F3 of the design review).

.. figure:: figures/wakeup.png

   Figure 1. Wake-up at tt (``signoff sim signoff/shearcap.toml wakeup
   --corner tt`` by ``make plots`` on commit 5552e9b, plotted by
   tools/plots.py; the run records "with uncommitted changes", which were to
   documents only)

4 Blocks
--------

Table 3 lists the leaf cells. Each is a hand-written SPICE subcircuit except
sar_unit, which a script types from the unit's Magic extraction, and
sar_array, whose schematic of unit instances a script types from the bit map
of the drawn array.
The unit's capacitances are those of the extraction in run CI-10, and the
logic's counts are those of the flow bench
(``signoff sim signoff/shearcap.toml flow`` by ``make plots`` on commit
5552e9b, the same in run CI-10).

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
     - nine LVT transmission gates from vin to the bottom plates, drawn
   * - sar_top_switch
     - the top-plate switch to vcm, a minimum standard-Vt NMOS in a p-tap
       ring and an n-well guard ring on vdda, drawn
   * - sar_drivers
     - nine split-gate plate drivers on vref (LVT pull-ups), drawn, each of whose
       gate logic turns one device on only after the other is off, and holds
       both off while the input switch is closed. A falling plate goes down
       through one weak pull-down finger (L 1 um), so the rising plates lead
       and the top plate stays above ground, and a hold device takes over once
       a plate-low sense sees the plate below about 0.25 V. Every PMOS gated
       from vddd is L 0.35 um, for the supply split
   * - sar_comparator
     - PMOS-input StrongARM latch, a minimum inverter on each output, a NAND
       SR output latch and a 1.1 pF MOS decap on its supply; the input pair
       and both cross-coupled pairs are each two halves on the diagonals of
       a common-centroid quad, drawn
   * - sar_powerdown
     - comparator supply header with a pull-down for power-down, clock gate
       with its enable register, cmp clamp, drawn
   * - sar_logic
     - synchronous SAR search and power-down sequencer (SystemVerilog), 108
       sky130_fd_sc_hd logic cells after the stock flow (24 flip-flops, five
       clock gates, five hold buffers, no clock tree), besides tap and fill
       cells
   * - top level
     - the logic's outputs through kit buffers (sky130_fd_sc_hd__buf_1 and
       buf_2) on vddd to the analog blocks, and the gated clock's wire to
       sar_powerdown as 25 fF, a floorplan estimate (cells/sar_adc.spice)

Two tenons make the smallest multiple-tenon unit above the 2.65 fF of the
smallest cap_mim_m3_1, because one tenon gives 2.12 fF. A met4 rim of the
bottom plate around the tenon's met4 cap takes the cap's fringe, which the
shrunk cap alone left on the substrate (9.5 % of the unit). These two figures
come from design-time Magic extractions of earlier drawings, which were not
kept (design failure notes 1.1 and 1.5).

Every analog leaf cell is drawn. The comparator, the top-plate switch, the
input switch, the drivers and the power-down block are each drawn by a Magic
Tcl script (layout/BLOCK.tcl) that places the kit's own devices with
``magic::gencell`` and wires them with paint, and each is checked alone by
its own configuration (signoff/BLOCK.toml): DRC in Magic and KLayout, LVS
against the block's schematic, a flat C-only extraction, and one row from
the block budgets at tt, ss_cold and ff_hot. Each row's bench loads the block
with the macro's own neighbours, each simulated from its extraction: the
comparator on the offset bench of the specification's offset row (the array
on inp, sar_powerdown supplying and clocking it, cmp into its kit buffer),
the drivers and the input switch on the array with the top-plate switch
closed, and sar_powerdown with the comparator. signoff's own LVS refuses the
array wherever it is a cell, as in the array's configuration, so the lvs
check of those three configurations stays open with a 'tool:' row in
signoff/pending and ``make lvs`` stands in. Table 3b gives each block's size
and its row, from ``signoff run signoff/BLOCK.toml`` in run CI-10. The input
switch and the drivers sit below the array on the 9.3 um pitch of its bit
order, and the top-plate switch, the comparator and the power-down block
above it at the top-plate pin. The control wires that run up beside the
array (tsw, cen, pd and the gated clock; park, en, d and smp stay below it)
and the fan-out from the array's
nine bit pins to the 9.3 um slices belong to the macro's assembly, which is
not drawn.

.. list-table:: Table 3b. Drawn blocks and their own rows (run CI-10)
   :header-rows: 1

   * - Block
     - Size, area
     - Wiring
     - Row and limit
     - tt
     - ss_cold
     - ff_hot
   * - sar_comparator
     - 24.5 by 67.2 um, 1643 um2
     - 249 fF
     - offset at nominal matching on the macro's offset bench, inp
       floating on the array, within +-0.47 mV
     - -0.66 (open)
     - -0.16
     - -0.72 (open)
   * - sar_top_switch
     - 5.3 by 5.3 um, 28.5 um2
     - 4.6 fF
     - leakage out of top with tsw low, at most 40 pA
     - 0.0017
     - 0.0011
     - 0.286
   * - sar_input_switch
     - 83.7 by 12.4 um, 1035 um2
     - 171 fF
     - plate error after 1.5 us of sampling from vss to 1.14 V, at most
       0.05 LSB
     - 0
     - 0
     - 0
   * - sar_drivers
     - 83.7 by 10.5 um, 878 um2
     - 236 fF
     - bit-7 plate error 500 ns after its d edge, at most 0.05 LSB
     - 1.2e-6
     - 2.1e-4
     - 8.9e-7
   * - sar_powerdown
     - 24.9 by 6.4 um, 160 um2
     - 35.9 fF
     - current from vdda in power-down with the clock running, at most
       20 nA
     - 0.056
     - 0.045
     - 0.135
   * - sar_array
     - 84 by 74 um, 6267 um2
     -
     - Section 7
     -
     -
     -

The drawn analog core adds up to 10012 um2 before assembly, of which the
array is 63 %. The comparator's pair and latch pairs are mirrored about one
vertical axis, every routing channel is planned once for both halves, and
every pair of twin nets agrees within 0.07 fF in the extraction. The drawn
comparator's offset at tt and ff_hot stays outside its own 0.1 LSB budget
and stands in signoff/pending with its four attempts (design failure notes
8.1 to 8.3, 8.9 and 8.12). The drivers' vref and vss straps are 2 um of met3 along the
row for the peak current from vref at the bit-7 trial, 0.19, 0.13 and
0.25 mA at tt, ss_cold and ff_hot (ref_peak_ma of the driver_settle bench,
``signoff sim signoff/shearcap.toml driver_settle`` at the three corners on
commit 5552e9b); their resistance, about 2 Ohm, lies outside
the C-only extraction. The top-plate switch's drain, the top plate's own
junction, is the smallest that one contact allows, 0.42 by 0.29 um.

.. figure:: figures/sar_blocks_layout.png

   Drawn blocks (layout/plot_blocks.py, ``make pictures``)

Table 3a gives the pull-up-first bench (benches/undershoot.sp, run by
``make undershoot``), which converts six inputs next to the bit-7 transition
and the ends of the range on the extracted blocks and array and prints each
conversion's code error and the lowest top-plate voltage from the opening of
the top-plate switch to the bit-0 decision (``signoff sim
benches/undershoot.toml undershoot --corner tt,ss_cold,ff_hot`` on commit
5552e9b). Every code was exact. At the bit-7 trial the top plate goes to
vcm - vin + VREF/2 by design, which is 7.0 mV at 254.5 LSB and 11.7 mV at
253.5 LSB, so the lowest figures lie up to 7 mV below that level at worst,
against -0.33 V before the drivers let the rising plates lead, where the
top-plate switch conducted by its channel with its gate at 0 V (finding F3
of the design review). The lowest figure, 0.4 mV at ff_hot, leaves that
switch's gate-source voltage at 0.4 mV.

.. list-table:: Table 3a. Code error and lowest top plate (make undershoot, commit 5552e9b)
   :header-rows: 1

   * - Input
     - tt error, lowest top
     - ss_cold error, lowest top
     - ff_hot error, lowest top
   * - 0.5 LSB
     - 0, 545.6 mV
     - 0, 557.0 mV
     - 0, 533.6 mV
   * - 1.5 LSB
     - 0, 545.7 mV
     - 0, 557.2 mV
     - 0, 533.8 mV
   * - 127.5 LSB
     - 0, 302.0 mV
     - 0, 305.1 mV
     - 0, 296.6 mV
   * - 128.5 LSB
     - 0, 463.5 mV
     - 0, 461.4 mV
     - 0, 489.9 mV
   * - 253.5 LSB
     - 0, 12.7 mV
     - 0, 17.5 mV
     - 0, 4.9 mV
   * - 254.5 LSB
     - 0, 8.1 mV
     - 0, 12.8 mV
     - 0, 0.4 mV

5 Power-down current
--------------------

The specification's row counts the current of the analog blocks from vdda,
vref and vcm. Its summary bounds the whole macro at 250 nA in power-down.
Table 4 gives every pin with vin at VREF and the clock running, at tt and at
ff_hot. The analog, vin and vddd-buffer figures come from the powerdown bench
on the extracted blocks (run CI-10 at ff_hot, and ``signoff sim
signoff/shearcap.toml powerdown --corner tt`` on commit 5552e9b at tt), which
simulates the analog blocks and the kit buffers between the logic and them,
with the logic co-simulated in the power-down state. The logic's figures come
from the flow bench (``make plots`` on commit 5552e9b, the same RTL and flow
as commit 11a0fc6): at tt, OpenSTA's
power of the routed netlist at the typical Liberty (tt_025C_1v80) from the
gate-level simulation's power-down VCD; at ff_hot, OpenSTA's leakage at the
fast Liberty (ff_100C_1v95), which is 100 C and 1.95 V rather than 85 C and
1.98 V. Neither logic figure is a transistor-level simulation.

.. list-table:: Table 4. Current in power-down by pin, vin at VREF, clock running
   :header-rows: 1

   * - Pin and block
     - tt (1.8 V, 27 C)
     - ff_hot (1.98 V, 85 C)
     - Source
   * - vdda, vref and vcm (the specification's row)
     - 0.402 nA
     - 1.333 nA
     - powerdown bench, current_na
   * - vin
     - 0.040 nA
     - 2.251 nA
     - powerdown bench, vin_na: junction leakage of the nine open input
       switches
   * - vddd, kit buffers
     - 13.10 nA
     - 41.31 nA
     - powerdown bench, vddd_na: the 25 transistor-level kit buffers, of
       which only clk's input buffer toggles
   * - vddd, logic
     - 14.65 nA (VCD, tt_025C_1v80)
     - 751.5 nA (leakage, ff_100C_1v95)
     - flow bench, logic_powerdown_na and leakage_na
   * - whole macro (the specification's summary)
     - 28.2 nA
     - 796.4 nA
     - sum of the rows above; limit 250 nA

At typical the whole macro draws 28.2 nA powered down, within the 250 nA of
the specification's summary; the logic's share is its own leakage, because
no flip-flop is clocked there, and only the first clock gate's clock pin
and clk's input buffer toggle. At ff_hot the fast Liberty gives the logic
751.5 nA, which puts the whole macro at about 0.8 uA, over the summary's
250 nA. That figure is OpenSTA's table leakage at 100 C and is not
simulated: a kit flip-flop netlist leaked about 2.0 nA at ff, 85 C and
1.98 V in a design-review run (doc/design_review.rst, H4), which for 24
flip-flops and 84 smaller cells suggests far less, but no transistor-level
leakage of the routed logic has been run. The case stands in signoff/pending
as macro_powerdown_ff_hot.

vddd is not to be gated in power-down: park, tsw, en and cen reach the analog
blocks through kit buffers on vddd, and without vddd the comparator's header
turns on, the drivers' output devices turn off and every plate floats. The
clock may instead be stopped low under the rule of Section 3, which removes
the toggling share of the vddd buffers; the current with the clock stopped is
not simulated.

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
and in these runs they agreed within 0.0001 %. The codes at every corner
equal those of the convert bench in run CI-10, 99 for the input at 100.10 LSB
at ff_hot among them (Section 12).

Table 5 gives the energy per conversion of each block over the eight
conversions, on the extracted blocks and array. At 100 kS/s, 1 pJ per
conversion is 0.1 uW. Every column comes from one run of
``signoff sim benches/plots.toml energy --corner tt,ss_cold,ff_hot`` by
``make plots`` on commit 5552e9b (the run records "with uncommitted changes":
the changes were to the documents only). The logic's row is the flow bench's
OpenSTA power of the routed netlist from the gate-level simulation's
converting VCD (``signoff sim signoff/shearcap.toml flow`` in the same
``make plots``), at the Liberty corner named in each cell.

.. list-table:: Table 5. Energy per conversion by block at 100 kS/s (energy and flow benches, make plots on commit 5552e9b)
   :header-rows: 1

   * - Block (supply pin)
     - tt (1.8 V, 27 C)
     - ss_cold (1.62 V, -20 C)
     - ff_hot (1.98 V, 85 C)
   * - comparator, through the header (vdda)
     - 3.085 pJ
     - 2.041 pJ
     - 5.598 pJ
   * - plate drivers' gate logic (vdda)
     - 1.217 pJ
     - 0.923 pJ
     - 1.906 pJ
   * - reference, the array's switching (vref)
     - 4.279 pJ
     - 4.272 pJ
     - 4.286 pJ
   * - input switch drive (vdda)
     - 0.307 pJ
     - 0.242 pJ
     - 0.404 pJ
   * - power-down block, header and clock gate (vdda)
     - 1.485 pJ
     - 1.185 pJ
     - 1.838 pJ
   * - common mode (vcm)
     - -0.043 pJ
     - -0.044 pJ
     - -0.043 pJ
   * - vdda, vref and vcm (the specification's row, limit 2 uW)
     - 10.33 pJ, 1.033 uW
     - 8.62 pJ, 0.862 uW
     - 13.99 pJ, 1.399 uW
   * - kit buffers and the 25 fF clock wire (vddd)
     - 1.869 pJ
     - 1.448 pJ
     - 2.956 pJ
   * - logic, gate-level VCD (vddd)
     - 12.07 pJ (tt_025C_1v80)
     - 9.09 pJ (ss_n40C_1v60)
     - 29.92 pJ (ff_100C_1v95)
   * - whole macro (the specification's summary, limit 2 uW)
     - 24.3 pJ, 2.43 uW
     - 19.2 pJ, 1.92 uW
     - 46.9 pJ, 4.69 uW

Table 5a gives the whole macro at typical by supply pin, converting and
powered down, with ff_hot beside it. The converting figures are those of
Table 5; the powered-down ones are those of Table 4.

.. list-table:: Table 5a. Whole macro by supply pin
   :header-rows: 1

   * - Pin
     - Converting, tt
     - Converting, ff_hot
     - Powered down, tt
     - Powered down, ff_hot
   * - vdda (comparator, drivers, input switch drive, power-down block)
     - 0.609 uW (0.339 uA)
     - 0.975 uW (0.492 uA)
     - 0.402 nA, with vref and vcm
     - 1.333 nA, with vref and vcm
   * - vref
     - 0.428 uW (0.357 uA)
     - 0.429 uW (0.357 uA)
     -
     -
   * - vcm
     - -0.004 uW (net charge taken back)
     - -0.004 uW
     -
     -
   * - vin
     - net 0.133 pC a conversion
     - net 0.148 pC a conversion
     - 0.040 nA
     - 2.251 nA
   * - vddd, kit buffers and clock wire
     - 0.187 uW (0.104 uA)
     - 0.296 uW (0.149 uA)
     - 13.10 nA
     - 41.31 nA
   * - vddd, logic
     - 1.207 uW (0.670 uA, VCD)
     - 2.992 uW (1.534 uA, VCD at ff_100C_1v95)
     - 14.65 nA (VCD)
     - 751.5 nA (Liberty leakage at ff_100C_1v95)
   * - whole macro
     - 2.43 uW
     - 4.69 uW
     - 28.2 nA
     - 796.4 nA
   * - summary's limit
     - 2 uW
     - 2 uW
     - 250 nA
     - 250 nA

At typical the whole macro draws 2.43 uW converting, 0.43 uW over the
summary's 2 uW: 1.033 uW of analog and reference power (1.034 uW in the
convert bench of run CI-10), 0.187 uW in the kit buffers and the clock wire
(0.189 uW in the convert bench), and 1.207 uW in the logic. On the schematic
blocks the analog share was 0.713 uW (commit 11a0fc6). The drawn comparator
takes 3.09 pJ a conversion against 1.23 pJ on its schematic, because its
decision nodes carry their wire (outn and outp 21.6 fF each, dn and dp
15 fF, cmp and cmpb 17.7 fF, clkc 19.1 fF in the tt extraction) in a block
67 um tall, and the power-down block's share grew with the clkc wire that it
drives. The
case stands in signoff/pending as macro_power, with the attempts on the logic
in design failure note 4.9. Of the logic's power, the clock pins of the five
clock gates and of the one flip-flop clocked every cycle, and the flip-flops
that change, take most (design-time flow runs, design failure note 4.9); no flip-flop is clocked in power-down, so there the
logic draws only its leakage. At ff_hot the fast Liberty's leakage at 100 C
(751.5 nA, 1.47 uW at 1.95 V) is half of the logic's 2.99 uW. Neither the
logic's VCD power nor its leakage is a transistor-level simulation.

The reference's 4.28 pJ is set by the array and VREF, so it hardly moves
with the corner, and it is 41 % of the analog energy at tt. The vcm source
takes back 0.072 pC per conversion more than it delivers, so its share is
negative. Figure 2 shows the split on a logarithmic scale.

.. figure:: figures/energy_split.png

   Figure 2. Energy per conversion by block (``signoff sim
   benches/plots.toml energy --corner tt,ss_cold,ff_hot`` and the flow bench
   on commit 5552e9b, plotted by tools/plots.py)

Table 5b gives Walden's figure of merit, P / (2^ENOB fs) with
ENOB = (SNDR - 1.76 dB) / 6.02 dB, from the model's median SNDR of a -1 dBFS
sine over 200 draws (run CI-10, Table 13) and fs = 100 kS/s. The SNDR
is the model's, with the transistor blocks' terms; no transistor-level sine
has been run.

.. list-table:: Table 5b. Walden figure of merit
   :header-rows: 1

   * - Corner
     - Median SNDR
     - ENOB
     - vdda, vref and vcm
     - Whole macro
   * - tt
     - 48.51 dB
     - 7.77 bit
     - 1.033 uW, 47.5 fJ per step
     - 2.43 uW, 112 fJ per step
   * - ss_cold
     - 48.50 dB
     - 7.76 bit
     - 0.862 uW, 39.6 fJ per step
     - 1.92 uW, 88 fJ per step
   * - ff_hot
     - 48.43 dB
     - 7.75 bit
     - 1.399 uW, 64.8 fJ per step
     - 4.69 uW, 217 fJ per step

The whole macro's figure of merit is about 2.4 times the analog one at
typical, set by the logic, and 3.4 times at ff_hot (217 over 64.8), where
the logic's Liberty leakage at 100 C adds 1.47 uW.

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

Run CI-10 is the clean-clone ``.ci/run`` recorded in the README, and every
run of Table 9 simulates the extracted blocks and array. The eight codes
equal their ideal codes except for the input 0.10 LSB above the 99/100
transition, which reads 99 where a run gives an error of 1. The conservation error
(conservation_error_mv, worst of the eight conversions by magnitude) is the
top plate's level just before the bit-0 decision less the level that charge
conservation gives from the settled plate after sampling, with ideal bit
weights. It therefore holds the comparator's kicks, leakage and the array's
ratio errors; it is not a droop of the sampled charge alone.

.. list-table:: Table 9. Convert bench on the extracted blocks and array, nominal matching (run CI-10 and make crossings on commit 5552e9b)
   :header-rows: 1

   * - Corner
     - Run
     - Worst code error
     - vdda, vref and vcm
     - vddd, kit buffers and clock wire
     - Conservation error
   * - tt (1.8 V, 27 C)
     - CI-10
     - 0
     - 1.034 uW
     - 0.189 uW
     - 0.135 mV
   * - ss_cold (1.62 V, -20 C)
     - CI-10
     - 0
     - 0.863 uW
     - 0.146 uW
     - 0.133 mV
   * - ff_hot (1.98 V, 85 C)
     - CI-10
     - 1
     - 1.400 uW
     - 0.290 uW
     - 0.560 mV
   * - ff_lowv (1.62 V, 85 C)
     - crossings
     - 0
     - 0.674 uW
     - 0.155 uW
     - 0.108 mV
   * - ss_fastpass (1.62 V, -20 C)
     - crossings
     - 0
     - 0.622 uW
     - 0.136 uW
     - 0.108 mV
   * - ff_slowpass (1.98 V, 85 C)
     - crossings
     - 0
     - 0.847 uW
     - 0.277 uW
     - 0.109 mV
   * - ff_vdda_high (vdda 1.98 V, vddd 1.62 V, 85 C)
     - crossings
     - 1
     - 0.899 uW
     - 0.154 uW
     - 0.516 mV
   * - ff_vddd_high (vdda 1.62 V, vddd 1.98 V, 85 C)
     - crossings
     - 0
     - 0.655 uW
     - 0.411 uW
     - 0.109 mV
   * - ss_vdda_high (vdda 1.98 V, vddd 1.62 V, -20 C)
     - crossings
     - 0
     - 0.765 uW
     - 0.137 uW
     - 0.108 mV
   * - ss_vddd_high (vdda 1.62 V, vddd 1.98 V, -20 C)
     - crossings
     - 0
     - 0.620 uW
     - 0.211 uW
     - 0.108 mV

Table 10 gives four fixed-seed mismatch samples of every device at tt
(``make mismatch`` on commit 5552e9b, extracted blocks and array; the run
records "with uncommitted changes", which were to documents only). The codes
move together, by the comparator's own offset (a 3 sigma of -37.8 to
+37.7 mV, or about -8.1 to +8.0 LSB, from the offset row's 20 samples in run
CI-10), and the gain error stays within the fit's quantisation spread of
about 0.5 LSB. The converter's offset is untrimmed. Its offset error is
therefore set by the comparator, and the convert row, which the
specification states at nominal matching, does not bound it. The same seeds
on the schematic blocks (commit 11a0fc6) gave offset errors of -1.12,
+0.91, -0.66 and -3.66 LSB; the pair and latch pairs are now drawn and
listed as halves, so each seed draws other devices, and the samples are not
comparable one by one. Samples 3 and 4 gave the same eight codes.

.. list-table:: Table 10. Convert bench with device mismatch at tt (make mismatch, commit 5552e9b)
   :header-rows: 1

   * - Seed
     - Code errors of the eight inputs (LSB)
     - Offset error
     - Gain error
     - Power
   * - 1
     - +2 +2 +2 +3 +2 +2 +2 +3
     - +2.00 LSB
     - +0.48 LSB
     - 1.053 uW
   * - 2
     - -3 -3 -4 -3 -3 -3 -3 -3
     - -3.09 LSB
     - -0.07 LSB
     - 1.015 uW
   * - 3
     - -1 0 -1 0 -1 -1 -1 0
     - -0.64 LSB
     - +0.03 LSB
     - 1.015 uW
   * - 4
     - -1 0 -1 0 -1 -1 -1 0
     - -0.64 LSB
     - +0.03 LSB
     - 1.024 uW

Four samples give no yield. The linearity and SNDR over 200 draws come from the
model of Section 10.

9 Corners and crossings
-----------------------

Besides the three corners of the specification's rows, each block's shortest
bench was run once at the crossings that the specification's ranges allow.
They are ff_lowv (ff, 1.62 V, 85 C), ss_fastpass (ss, 1.62 V, -20 C, fast
passives) and ff_slowpass (ff, 1.98 V, 85 C, slow passives), together with
ss_cold. The powerdown, wakeup and convert benches also ran at four supply
splits, where vdda and vddd lie at opposite ends of their ranges:
ff_vdda_high (ff, 85 C, vdda 1.98 V, vddd 1.62 V), ff_vddd_high (the
reverse), ss_vdda_high (ss, -20 C, vdda 1.98 V, vddd 1.62 V) and
ss_vddd_high (the reverse). vref stays at 1.2 V. The settling,
decision-time, hold and split power-down budgets are rows of the crossings
configuration (benches/crossings.toml), which CI does not run. Tables 11 and
11a give the figures of ``make crossings`` on commit 5552e9b (the run records
"with uncommitted changes", which were to documents, signoff/pending and the
wording of the table's generator), with every analog block extracted;
wake-up times are given to the six digits of the post script's log. Every
row was met except the stretch goal power_stretch, which missed at
ff_slowpass, ff_vdda_high and ss_vdda_high, so the make target ended with an
error status.

.. list-table:: Table 11. Block benches at the crossings (make crossings, commit 5552e9b)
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
     - 1.21e-3
     - 2.1e-4
     - 4.2e-4
   * - switch_settle: capacitance seen by vin while sampling
     -
     - 1.592 pF
     - 1.607 pF
     - 1.592 pF
     - 1.603 pF
   * - driver_settle: settling error at bits 7, 6 and 5, 390 ns after the trial edge, worst
     - 0.05 LSB
     - 6.9e-6
     - 1.8e-4
     - 6.9e-6
     - 2.1e-4
   * - driver_settle: charge from vref, one conversion at code 0
     -
     - 4.53 pC
     - 4.56 pC
     - 4.53 pC
     - 4.55 pC
   * - offset: comparator offset, nominal matching
     - 65 mV
     - -0.09 mV
     - -0.72 mV
     - -0.09 mV
     - -0.78 mV
   * - offset: decision time at 1 LSB overdrive
     - 500 ns
     - 98.7 ns
     - 62.2 ns
     - 98.7 ns
     - 34.4 ns
   * - offset: excursion of cmp through the reset phase
     - 100 mV
     - 37.3 mV
     - 40.9 mV
     - 37.3 mV
     - 61.7 mV
   * - cts: top plate to all but the switched bottom plates
     - 2 %
     - 0.429 %
     - 0.429 %
     - 0.429 %
     - 0.429 %

.. list-table:: Table 11a. Power-down, wake-up and conversion at the crossings and the supply splits (make crossings, commit 5552e9b)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_lowv
     - ss_fastpass
     - ff_slowpass
     - ff_vdda_high
     - ff_vddd_high
     - ss_vdda_high
     - ss_vddd_high
   * - powerdown: current from vdda, vref and vcm
     - 250 nA
     - 0.318 nA
     - 2.995 nA
     - 0.318 nA
     - 1.333 nA
     - 3.159 nA
     - 2.996 nA
     - 0.583 nA
     - 0.315 nA
   * - powerdown: vin
     -
     - 0.027 nA
     - 2.557 nA
     - 0.027 nA
     - 2.251 nA
     - 2.251 nA
     - 2.557 nA
     - 0.015 nA
     - 0.027 nA
   * - powerdown: vddd, kit buffers
     -
     - 9.18 nA
     - 17.76 nA
     - 9.18 nA
     - 41.31 nA
     - 17.74 nA
     - 41.24 nA
     - 9.21 nA
     - 12.67 nA
   * - wakeup: release to the start of sampling
     - 2 us
     - 1.00171 us
     - 1.00141 us
     - 1.00171 us
     - 1.00127 us
     - 1.00141 us
     - 1.00127 us
     - 1.00174 us
     - 1.00143 us
   * - wakeup: first code against a steady one (243)
     - 1 LSB
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - convert: worst code error of the eight inputs
     - 1 LSB
     - 0
     - 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - convert: analog and reference power
     - 2 uW
     - 0.863 uW
     - 0.992 uW
     - 0.863 uW
     - 1.400 uW
     - 1.454 uW
     - 0.972 uW
     - 1.130 uW
     - 0.859 uW
   * - convert: vddd, kit buffers and clock wire
     -
     - 0.146 uW
     - 0.163 uW
     - 0.146 uW
     - 0.290 uW
     - 0.163 uW
     - 0.417 uW
     - 0.146 uW
     - 0.227 uW
   * - convert: conservation error, worst of eight
     -
     - 0.133 mV
     - 0.562 mV
     - 0.133 mV
     - 0.560 mV
     - 0.560 mV
     - 0.566 mV
     - 0.134 mV
     - 0.134 mV

At every ff crossing and split the input at 100.10 LSB read 99, an error of
1 LSB, which the convert row allows; the other seven codes were exact at
every corner, the four inputs a quarter LSB from a transition among them.
That input lies 0.47 mV above its transition, and at ff the drawn
comparator's kick on the floating top plate moves the top plate by about
0.56 mV between sampling and the bit-0 decision (the conservation error),
against 0.13 mV at ss. On the schematic blocks only ff_vdda_high read 99
(commit 11a0fc6, with conservation errors of 0.108 to 0.109 mV elsewhere and
0.516 mV in that conversion). The converter's offset error with device
mismatch is several LSB (Table 10), so this shift of about 0.1 LSB does not
change what an integrator must trim.

The comparator's decision time at 1 LSB of overdrive grew from 16 to 32 ns
on the schematic to 34 to 99 ns on the extracted block, and its cmp
excursion through the reset phase from 11 to 20 mV to 37 to 62 mV, both
inside their budgets of 500 ns and 100 mV. The decision nodes carry their
wire (Section 6), which slows the regeneration; the cause of the larger cmp
excursion was not traced.

At ff_vdda_high the analog power is 0.054 uW above ff_slowpass and at
ff_vddd_high the vddd power is 0.127 uW above it. Finding H1 of the design
review puts this on the receivers on one supply that a control from the
other drives, which then conduct partly; the runs meter the supply pins, not
each receiver. No block holds a kit resistor or capacitor, and the
extraction of the metal array does not follow the kit's capacitor corner, so
ss_fastpass gives exactly the figures of ss_cold and the cts bench gives the
same 1085.1 fF at every crossing. The passive crossings therefore test
nothing beyond the transistor corners.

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

The model bench simulates its blocks at the corner (``benches/model/*.sp``,
through the corner's models and the flat extraction that the other benches
simulate) and then draws 200 instances with seeds 1 to 200. Each unit is
drawn on its own with a sigma of 1 %, so a plate of n units varies by 1 %
times the root of n. Each draw gives DNL and INL from the code density of a
ramp of 128 inputs an LSB, overdriven by 8 LSB at both ends, and the SNDR of a
-1 dBFS coherent sine of 127 periods in 4096 samples, both with noise. A draw
counts toward the yield when its DNL and INL both stay within 0.5 LSB (INL at
each code's lower transition, end-point fitted). Table 12 gives each term at
each corner from the model bench of run CI-10, whose block runs simulate the
extracted comparator, switches, drivers and power-down block. Section 12
sets each term beside its figure on the schematic blocks.

.. list-table:: Table 12. Terms of the model (run CI-10, extracted blocks)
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
     - 11.03 fF
     - 11.42 fF
     - 10.71 fF
   * - Attenuation sum(C_i) / C_T
     - from the three above
     - 0.9857
     - 0.9854
     - 0.9860
   * - kT/C of the top-plate switch, input-referred rms
     - sqrt(kT / C_T) at the corner's temperature
     - 62 uV
     - 57 uV
     - 68 uV
   * - Comparator offset, nominal matching
     - comparator run, bisection in one run
     - -0.77 mV
     - -0.26 mV
     - -0.45 mV
   * - Comparator noise per decision, rms (estimate)
     - .noise density at 10 MHz over 1 / (2 T_int), T_int 31.4, 61.7 and 20.6 ns
     - 170 uV
     - 134 uV
     - 209 uV
   * - Leakage into the top plate at 0.6 V
     - leakage run, transient, gmin 1e-16 and 1 POhm on every node
     - -0.0019 pA
     - -0.0013 pA
     - -0.286 pA
   * - Injection of the opening switches, alike at vin 0.06, 0.6 and 1.14 V
     - sample run, charge balance 400 ns after tsw opens, before smp opens
     - -0.299 mV
     - -0.215 mV
     - -0.392 mV
   * - Residue of the bit-7 step
     - sample run, 500 ns after the driver edge
     - +5.0e-8
     - -1.7e-7
     - -1.6e-7
   * - Kickback left by a decision low / high, over 1 to 120 LSB of overdrive
     - comparator run, inp through 1 TOhm, mean of later decisions
     - -0.48 to -0.85 / -0.30 to -0.60 uV
     - -0.17 to -0.45 / 0 to -0.25 uV
     - -0.20 to -1.30 / 0 to -1.25 uV

The comparator noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The comparator is held
where its integration is partly done, with its drains and latch outputs held,
and the input pair's noise is referred to inp by .noise; the model bench's
printed comparator_noise_estimate_uv (172, 136 and 212 uV) is the same noise
referred to vin through the attenuation. The residue of the bit-7 step lies
below what the run resolves, so the model carries it as read. The model's
sample run reads it 500 ns after the driver edge; the driver_settle bench reads
the settling error 390 ns after each trial edge, where the decision falls
with a 40 % duty cycle (Table 11).
The model does not draw the comparator's random offset, which shifts every
transition alike and is held by the offset row.

11 Linearity, noise and agreement
---------------------------------

Table 13 gives the model's figures over the 200 draws at each corner from
the model bench of run CI-10 (the run of Table 12), with the nominal array (no
mismatch, no noise) beside them. The one draw of 200 that misses is seed 161
at every corner, with a DNL of -0.59 LSB at tt, -0.60 LSB at ss_cold and
-0.58 LSB at ff_hot.

.. list-table:: Table 13. Model over 200 draws (run CI-10)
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
     - 48.51 dB
     - 48.50 dB
     - 48.43 dB
     - at least 46 dB
   * - Lowest SNDR of a draw
     - 47.87 dB
     - 47.85 dB
     - 47.76 dB
     -
   * - Worst DNL of a draw
     - -0.59 LSB
     - -0.60 LSB
     - -0.58 LSB
     -
   * - Worst INL of a draw
     - -0.37 LSB
     - -0.37 LSB
     - -0.39 LSB
     -
   * - DNL and INL of the nominal array
     - -0.10 / -0.13 LSB
     - -0.10 / -0.12 LSB
     - -0.10 / -0.12 LSB
     -

The agreement bench runs the convert deck on transistors with the extracted
array and then the model at nominal matching without noise on the same eight
inputs, in one run at each corner. Table 14 gives both in run CI-10. Both
differ only on the input 0.10 LSB above the 99/100 transition (469.22 mV),
and in opposite directions: at tt the transistors read 100 and the model
99, at ff_hot the transistors 99 and the model 100. There the drawn
comparator's kick and offset (Section 12) are as large as the input's
distance from the transition. Every input a quarter LSB or more from a
transition gave floor(vin/LSB) on both at every corner.

.. list-table:: Table 14. Codes of the transistors and of the model (run CI-10)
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
   * - Transistors, tt and ss_cold
     - 13
     - 63
     - 100
     - 127
     - 128
     - 170
     - 192
     - 242
   * - Transistors, ff_hot
     - 13
     - 63
     - 99
     - 127
     - 128
     - 170
     - 192
     - 242
   * - Model, tt
     - 13
     - 63
     - 99
     - 127
     - 128
     - 170
     - 192
     - 242
   * - Model, ss_cold and ff_hot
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
the model and agreement benches on commit 5552e9b, each named in its figure.

.. figure:: figures/model_transfer.png

   Figure 4. Transfer curve at ff_hot, transistor codes on the extracted array
   over the model's curve

.. figure:: figures/model_linearity.png

   Figure 5. DNL and INL over the 200 draws at ff_hot

.. figure:: figures/model_spectrum.png

   Figure 6. Spectrum of the median draw at ff_hot, -1 dBFS

12 Schematic and extracted blocks
---------------------------------

Every row of the specification simulates the flat C-only extractions of the
comparator, the top-plate switch, the input switch, the drivers and the
power-down block besides the array's. Table 15 sets each row's figure on the
schematic blocks (run CI-7, the last clean-clone run before the blocks were
drawn, repeated by run CI-8) beside its figure on the extracted blocks (run
CI-10), with the array extracted in both, and with the model terms that moved
most.

.. list-table:: Table 15. Rows on the schematic and on the extracted blocks (runs CI-7 and CI-10)
   :header-rows: 1

   * - Row or figure
     - Schematic blocks, tt / ss_cold / ff_hot
     - Extracted blocks, tt / ss_cold / ff_hot
     - Why it moved
   * - convert, worst code error (LSB)
     - 0 / 0 / 0
     - 0 / 0 / 1
     - at ff_hot the input 0.10 LSB above the 99/100 transition reads 99;
       every input a quarter LSB from a transition holds at every corner
   * - convert, conservation error before bit 0 (mV)
     - 0.107 / 0.108 / 0.109
     - 0.135 / 0.133 / 0.560
     - the drawn comparator's kick on the floating top plate; at ff_hot
       its offset is -0.72 mV on its own configuration's bench
   * - power, analog and reference (uW)
     - 0.712 / 0.622 / 0.847
     - 1.034 / 0.863 / 1.400
     - the blocks' own wiring, switched at every clock: 249 fF in the
       comparator (the decision nodes and clkc), 236 fF in the drivers'
       gate logic and 36 fF in the power-down block (Section 6)
   * - vddd, kit buffers and clock wire (uW)
     - 0.176 / 0.136 / 0.277
     - 0.189 / 0.146 / 0.290
     - the buffers now drive the drawn blocks' input gates and pins
   * - powerdown (nA, ff_hot)
     - 1.317
     - 1.333
     - 1.2 % more, not traced block by block
   * - wakeup_time (us)
     - 1.00140 / 1.00168 / 1.00125
     - 1.00139 / 1.00171 / 1.00127
     - within the logic's gate delays
   * - wakeup_error (LSB)
     - 0 / 0 / 0
     - 0 / 0 / 0
     -
   * - offset, mean and 3 sigma of 20 samples at tt (mV)
     - -30.8 to 21.0
     - -37.8 to 37.7
     - the pair and latch pairs are now two halves each, drawn apart, so
       the 20 samples are other draws; the spread over 20 samples is not
       traced further
   * - cts (%)
     - 0.43
     - 0.43
     - the array alone
   * - linearity (% of 200 draws)
     - 99.5 / 99.5 / 99.5
     - 99.5 / 99.5 / 99.5
     - seed 161 misses in both
   * - sndr, median (dB)
     - 48.42 / 48.45 / 48.35
     - 48.51 / 48.50 / 48.43
     - lower comparator noise from the longer integration
   * - agreement (LSB)
     - 0 / 0 / 0
     - 1 / 0 / 1
     - the input 0.10 LSB from a transition (Table 14)
   * - model: comparator input in reset (fF)
     - 5.46 / 5.85 / 5.15
     - 11.03 / 11.42 / 10.71
     - inp's wire and its vddc shields
   * - model: comparator integration time (ns)
     - 14.3 / 25.7 / 10.3
     - 31.4 / 61.7 / 20.6
     - the drawn pair drains and latch outputs carry their wire
   * - model: comparator noise at inp (uV rms)
     - 244 / 201 / 287
     - 170 / 134 / 209
     - the longer integration
   * - model: comparator offset, nominal (mV)
     - -0.48 / -0.26 / -0.32
     - -0.77 / -0.26 / -0.45
     - the kick on the floating inp through the drawn nodes' coupling
   * - model: injection of the opening switches (mV)
     - -0.268 / -0.188 / -0.357
     - -0.299 / -0.215 / -0.392
     - the top-plate switch's drawn junction and the input gates' wire

The schematic-block figures of the model are those of the model bench on
commit 11a0fc6, equal to run CI-7's. The extracted figures of the drawn
blocks' own rows are in Table 3b.

13 Specification summary
------------------------

Table 16 gives every row of the specification at every corner that it is
judged at, with its margin and the netlist, from run CI-10, the clean-clone
``.ci/run`` recorded in the README. Every analog block in every row is the
flat C-only extraction of its layout. signoff's values.csv still labels
those runs "schematic", because the kit buffers of the top level
(sky130_fd_sc_hd__buf_1 and buf_2) are simulated from the kit's SPICE
netlists, which have no layout extracted; it labels the rows of the logic,
the flow and the cts bench "configured". signoff/shearcap.toml ended SIGNOFF
PASS with 16 of 16 rows met and its four planted faults caught,
signoff/sar_array.toml ended SIGNOFF OPEN with only signoff's own LVS open and
``make lvs`` standing in, and each drawn block's own configuration passed
DRC, LVS and extraction of the block (Table 3b), with signoff's LVS of the
array open where the array loads the block. The specification's rows are met; its
summary's 2 uW for the whole macro while converting is not (Section 6 and
signoff/pending), and the stretch goal of 1 uW is missed on the extracted
blocks.

.. list-table:: Table 16. Rows of the specification (run CI-10)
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
     - transistors, extracted blocks and array
   * - convert
     - at most 1 LSB
     - 0
     - 0
     - 1
     - 0 LSB
     - transistors, extracted blocks and array
   * - power
     - at most 2 uW
     - 1.034
     -
     -
     - 0.966 uW
     - transistors, extracted blocks and array
   * - power_stretch
     - at most 1 uW (stretch)
     - 1.034
     -
     -
     - missed by 0.034 uW
     - transistors, extracted blocks and array
   * - powerdown
     - at most 250 nA
     -
     -
     - 1.333
     - 248.7 nA
     - transistors, extracted blocks and array
   * - wakeup_time
     - at most 2 us
     - 1.00139
     - 1.00171
     - 1.00127
     - 0.998 us
     - transistors, extracted blocks and array
   * - wakeup_error
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1 LSB
     - transistors, extracted blocks and array
   * - offset
     - within 65 mV, mean and 3 sigma of 20 samples
     - -37.8 to 37.7
     -
     -
     - 27.2 mV
     - transistors, extracted blocks and array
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
     - model, block runs on the extracted blocks and array
   * - sndr
     - at least 46 dB
     - 48.51
     - 48.50
     - 48.43
     - 2.43 dB
     - model, block runs on the extracted blocks and array
   * - agreement
     - at most 1 LSB
     - 1
     - 0
     - 1
     - 0 LSB
     - model and transistors, extracted blocks and array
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
     - 0.45, 0.150
     -
     -
     - 0.150 ns
     - routed logic, the flow's own Liberty corners

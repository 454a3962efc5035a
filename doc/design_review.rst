shearcap design review
======================

1 Findings on the plan
----------------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was fixed where they showed a failing case.
Table 1 lists each finding with the test or run that covers it. A finding whose
test is not built yet says so, and its part stands in signoff/pending. A
figure in a failing case is the reviewers' estimate for the plan, or a short
run of kit devices where the section says so, not a figure of the design.

.. list-table:: Table 1. Findings on the plan
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A NAND SR latch reads both StrongARM outputs low in reset as cmp high,
       so a decision is lost at the sampling edge (code 192 read as 0 at ff_hot).
     - high
     - NOR SR latch that holds through the reset phase.
     - offset bench figure cmp_hold_mv at every corner it runs, and the
       convert codes at every corner.
   * - R2
     - pd released 1 ns after an edge took two edges through a clock gate
       enabled from the pd register, so sampling began 2.0 us after release.
     - high
     - The logic clock is not gated at all (section 2, finding S1). The state
       register leaves power-down on the first edge at which pd is low.
     - wakeup bench, pd released 1 ns after a rising edge, wakeup.start_us at
       every corner.
   * - R3
     - data held through reset stays unknown in the reset test.
     - medium
     - rst_n clears data, valid, the code register and every state flop.
     - logic bench, row logic_reset (logic.unknowns).
   * - R4
     - valid at every cycle 0 carried a stale or partial code after release
       or reset, shifting every later code against its input.
     - medium
     - valid pulses only from the bit-0 edge of a conversion that pd and
       reset did not abandon (section 2, finding S2). Post scripts pick each
       code by time from the valid that follows its own bit-0 decision.
     - logic bench (pd in every cycle, reset mid-conversion), wakeup bench
       (no valid in power-down, first valid ten cycles after sampling
       starts), convert.
   * - R5
     - Standard-Vt PMOS has almost no gate drive at ss_cold, so a 1.14 V
       input after 0.99 V reads about 6 LSB low.
     - high
     - LVT devices in the input gates, the driver pull-ups and the comparator
       pair; standard-Vt top-plate switch and header.
     - switch_settle and driver_settle at ss_cold (make blocks), convert and
       wakeup at ss_cold.
   * - R6
     - The power-down row leaves out vin and the logic.
     - medium
     - The row is kept. The powerdown bench also prints vin_na and vddd_na,
       and the flow bench prints the routed logic's leakage at its hot fast
       Liberty corner (flow.leakage_na).
     - powerdown bench, flow bench, datasheet section on power-down.
   * - R7
     - Top-plate drift and routing ratio error together breach the linearity
       yield at ff_hot.
     - high
     - Ratio error and drift below 0.2 LSB at the bit-7 transition, and the
       model applies the corner's leakage at each decision time.
     - Model bench (rows linearity and sndr at three corners, the
       leakage term at each corner, datasheet Section 10).
   * - R8
     - The DC budget used half the float time and had no routing line.
     - low
     - 8 us of float time and a routing line in the budget.
     - convert prints the top plate's error against charge conservation
       before the bit-0 decision (conservation_error_mv).
   * - R9
     - No cap_mim_m3_1 unit equals a 2 fF unit.
     - medium
     - Unit of at least 2.65 fF.
     - cts bench prints unit_ff. The datasheet compares the drawn array's
       area with an equal cap_mim_m3_1 array.
   * - R10
     - The CI time counted two of nine benches.
     - medium
     - CPU table for every bench, bisection in one run for the offset,
       circuit faults on short benches.
     - README gives the CPU time of one conversion and the CI wall time.

2 Findings on the power-down sequence
-------------------------------------

Two further cases were found in the plan's power-down sequence by reading the
plan against the specification. Both held for the plan, and the design
was changed as Table 2 states.

.. list-table:: Table 2. Findings on the power-down sequence
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A logic clock gate enabled from pd closes when pd rises just after an
       edge in mid-conversion, so the state register never enters power-down.
       On release the converter finishes a meaningless code and samples
       about 5 us late. pd in cycle 0 leaves valid high through power-down.
     - high
     - The logic clock runs freely. Only the comparator clock is gated.
     - logic bench (pd asserted in each of the ten cycles), wakeup bench
       (pd asserted in cycle 5 of a running conversion).
   * - S2
     - A done flag set and tested on the same bit-0 edge suppresses the first
       conversion after release or reset.
     - high
     - The bit-0 edge loads the finished code and pulses valid without a
       flag.
     - logic bench and wakeup bench (first valid exactly ten cycles after
       sampling starts), planted fault valid_waits_for_done.

3 Findings on the changed plan
------------------------------

The plan as changed by the design (the free-running logic clock, valid without
a flag, the comparator held in reset through sampling by a retimed enable, the
two-tenon unit and the array's routing) was reviewed again by a reviewer who
had only the specification and the changed plan. The reviewer worked cases
with short ngspice runs of kit devices, since the circuits themselves were not
given. Table 3 lists the findings and what became of each.

.. list-table:: Table 3. Findings on the changed plan
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In power-down the header's leakage holds vddc near vdda. A comparator
       whose latch settled with cmp high then fights the cmp clamp, which
       pulls vddc down and draws 31 to 70 nA from vdda at ff_hot in about
       half of all parts.
     - medium
     - An NMOS in sar_powerdown grounds vddc while pd is high, so the
       comparator and its latch are unpowered and the clamp has nothing to
       fight.
     - powerdown bench at ff_hot, nominal matching only. A mismatch run of
       the powerdown bench has not been made.
   * - C2
     - A retiming register clocked through power-down would draw about 40 nA
       at ff_hot (estimated from a kit flip-flop).
     - medium
     - None needed. The register's local clock is NAND(clk, NOT pd), which is
       static in power-down.
     - powerdown bench at ff_hot with the clock running.
   * - C3
     - pd asserted after the falling edge of cycle 1 left tsw open for half a
       cycle after the plates were parked, so the top plate sat near -0.4 V
       for 500 ns.
     - medium
     - tsw is closed, and cen is forced low, on the edge that enters
       power-down. The plates are parked later, as finding D4 in Table 4
       describes.
     - logic bench (pd asserted early and late in each of the ten cycles).
   * - C4
     - The reference charge budget leaves out the bottom-plate capacitance
       (2.45 fF a unit), so the reference draws 0.17 to 0.22 uW against a
       0.15 uW target.
     - low
     - The budget line is taken from the convert bench's measured total,
       0.65 uW at tt for analog and reference together (run CI-1 of the
       README's results).
     - convert bench, power row.
   * - C5
     - The plan's CPU table does not add up to its stated total.
     - low
     - The README gives the measured time of the CI run and of one
       conversion.
     - README, section on run time.

The reviewer also checked and found sound: release 1 ns after an edge (cycle 0
starts 999 ns later), the comparator clock at the edges of cycles 2 and 10 (no
glitch), the top-plate switch's settling, leakage and charge injection, the
lowest top-plate voltage in normal conversions (+8 mV at vin = 1.2 V), the LVT
input gates at ss_cold, the noise, mismatch and DNL budgets, and the
top-plate-to-substrate budget.

4 Findings on the first cut
---------------------------

The first cut was reviewed from its built netlists and from the convert
bench's waveforms. Table 4 lists the findings on the block benches, the logic,
the convert bench and the power figures, with what became of each.

.. list-table:: Table 4. Findings on the first cut
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - driver_settle and switch_settle put ideal capacitors of a 3 fF unit on
       the plates and offset put 0.77 pF on the comparator input, while the
       built array has 4.21 fF units with their bottom-plate and routing
       capacitance. The benches left out about 660 fF on b7, and the datasheet
       draft gave 0.84 pC from vref a conversion at code 0.
     - medium
     - Every block bench instantiates sar_array, which is now the flat
       extraction of the drawn array. The settling benches take the bit
       weights from a second copy of the array. On the extraction vin sees
       1.51 pF while sampling and vref gives 4.31 pC a conversion at code 0
       (ss_cold), and the datasheet's pin table states both.
     - switch_settle, driver_settle and offset at every crossing
       (``make crossings`` on commit 91c7853, settling error at most
       2.2e-4 LSB against the 0.05 LSB budget).
   * - D2
     - The power row counts vdda, vref and vcm, while the specification's
       summary bounds the whole macro while converting. The kit buffers on
       vddd and the logic itself are not counted.
     - low
     - The row is kept. The convert bench also prints the vddd power of the
       buffers (vddd_uw), and the flow bench prints the routed logic's power
       at 1 MHz from OpenSTA at its Liberty corners (logic_power_slow_uw,
       logic_power_typical_uw, logic_power_fast_uw).
     - convert bench, flow bench, datasheet section on converting power.
   * - D3
     - Every convert input sat at a code centre, so a transition shift of up
       to 1.49 LSB still read as an error of 1, and no input lay within 14 LSB
       of the bit-7 or bit-6 transitions.
     - low
     - The inputs are 13.40, 63.75, 100.10, 127.75, 128.25, 170.60, 192.25
       and 242.90 LSB, four of them a quarter LSB from the bit-7 or a bit-6
       transition, and the limit of 1 LSB from floor(vin/LSB) is kept.
     - convert bench, rows convert_tt and convert.
   * - D4
     - The plates were parked on the edge that closes the top-plate switch,
       so the top plate fell to about vcm - vin, held near -0.3 V by the
       switch's junction at ff_hot.
     - low
     - The entry edge closes the top-plate switch and drives the plates to
       0111 1111, and park follows on the next falling edge. Each step moves
       the top plate by at most VREF/2. Parking half a cycle later alone did
       not help (design failure note 4.3). Reset still parks at once, because
       it must not depend on a running clock.
     - pd_entry bench at ff_hot (make blocks): lowest top-plate voltage on
       entry -312 mV before the change and +72 mV after it on the schematic
       array, but -189 mV after it on the extracted array (commit 4a60643,
       below ground for about 1 ns; -195 mV at tt, -204 mV at ss_cold;
       design failure note 4.4). With the plates pulled up first (F3) the
       lowest top plate on entry is 386.0, 339.4 and 401.6 mV at tt, ss_cold
       and ff_hot (pd_entry on commit 11a0fc6), and the finding is closed.
       The logic bench checks that the
       switch is closed for half a cycle before park rises, that the plates
       sit at 0111 1111 meanwhile, and that park has fallen when sampling
       starts.

5 Findings on the plan with the drawn array
-------------------------------------------

The plan was changed again by the two-step entry into power-down, the drawn
array and the spread convert inputs, and was reviewed once more by a reviewer
who had only the specification and the changed plan. The reviewer extracted a
stand-alone spine in Magic, ran kit devices in ngspice and modelled the
linearity in Python, since the circuits were not given. Table 5 lists the
findings and what became of each.

.. list-table:: Table 5. Findings on the plan with the drawn array
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The met4 spine couples about 0.21 fF to each unit beside it, 6.7 fF in
       all. The plan's "b7 takes every second unit of each row" would put b7
       in none or all of the seven unit pairs beside the spine, which the
       reviewer's model puts at a DNL of -1.54 or +1.23 LSB at code 127 and
       no draw of 200 within 0.5 LSB.
     - high
     - None needed in the drawing. The bit map gives the column beside the
       spine b7, b6 and b5 in the ratio 4:2:1, as the reviewer's fix asks, and
       the plan's wording was incomplete. The extraction puts every bit within
       0.057 LSB of its weight and the bit-7 step at -0.082 LSB.
     - cts bench, figures b7_step_lsb and worst_bit_lsb on the extracted
       array (datasheet section on the array). The linearity row waits for
       the model.
   * - E2
     - Read literally, reset clears every sequencer flop, so park and tsw
       would both be low and the plates and top plate would float through
       reset.
     - medium
     - None needed in the logic. Reset presets both park registers and the
       state register that drives tsw, so park and tsw are high at once. The
       plan's wording was ambiguous.
     - logic bench, asynchronous reset mid-conversion (park, tsw and smp
       checked 1 ns after rst_n falls). A reset with the clock stopped is
       not run.
   * - E3
     - The reference power budget line still uses a 0.77 pF array. With the
       drawn 1.085 pF array and its bottom-plate capacitance the reference
       takes about 0.17 uW against 0.15 uW.
     - low
     - None. The power row is judged on the convert bench's measured total
       (finding C4), which stays well inside the stretch limit.
     - convert bench, power row.
   * - E4
     - The plan understates how close the inputs at 100.10, 242.90, 13.40 and
       170.60 LSB sit to a transition (0.10 and 0.40 LSB), so a shift of
       1.1 LSB there already reads as an error of 2.
     - low
     - None in the bench, because a tighter test of the same 1 LSB limit is
       wanted. The datasheet gives each input's distance to its transitions.
     - convert bench, rows convert_tt and convert.
   * - E5
     - The comparator enable is sampled again by sar_powerdown on the entry
       edge while it is still high, so the comparator starts one more
       evaluation with its input held at vcm before park cuts its supply.
     - low
     - None. The conversion is abandoned, cmp is clamped low and the logic
       ignores it. With pd in its window the falling edge before entry
       clears the enable, so the case needs pd outside its window.
     - pd_entry bench, entry with pd raised 600 ns after an edge: the
       sampled enable stayed within 6 uV of ground at tt, ss_cold and ff_hot
       (commit 11a0fc6), so no further evaluation ran (datasheet Section 3).
   * - E6
     - A code completed on a bit-0 edge at which pd is high is discarded.
     - low
     - None. pd on any edge abandons the conversion, as the datasheet's
       timing section states, so an integrator releases pd only between
       valid pulses.
     - logic bench (pd at every cycle).
   * - E7
     - The changed plan kept the old area estimate (0.35 against
       0.78 fF/um2) beside the measured one.
     - low
     - The datasheet gives only the measured areas, with the MIM spacing
       rules (capm.2b and capm.3 of the kit's KLayout deck) that set the
       comparison array's pitch.
     - datasheet, array area table.

The reviewer also checked and found sound: the top plate on entry from every
cycle (between -0.005 and 1.195 V while it floats, no lower than +0.005 V when
park drops the mid-scale code), park free of glitches on entry, exit, a
one-cycle pd pulse and re-entry, pd during sampling, wake-up at about 999 ns
plus gate delays, the plates' settling in the first sampling phase after
release, at most 1.01 pC from vref for an entry, power-down leakage into vin
and the driver pull-ups at ff, the top plate to substrate (0.43 %), the
array's common centroid and dummy ring, kT/C (68 uV) and top-plate leakage
(0.063 LSB) at the drawn array's size.

6 Findings on the drawn array and the model
-------------------------------------------

The macro with its drawn array and its error model was reviewed from a
clean clone's CI run, the convert waveforms of that run at the three
corners, an extra deck at 254.75 and 255.25 LSB, the flow's power and
clock-tree reports, and an OpenSTA run of the routed logic with pd high.
No locked row failed. Table 6 lists the findings and what became of each.

.. list-table:: Table 6. Findings on the drawn array and the model
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The routed logic drew 4.74 uW at typical while converting: five
       clkbuf_16 and three dummy loads in the clock tree, 33 flip-flop clock
       pins, and 67 hold buffers that a 1 ns clock uncertainty applied to
       hold as well as setup had put in. The whole macro drew 5.5 uW against
       the 2 uW of the specification's summary.
     - high
     - Setup keeps 1 ns of uncertainty and hold takes 0.1 ns, from a clock
       pin specified at 1 ns of period jitter and a 40 to 60 % duty cycle.
       The flow builds no clock tree and buffers no port. The logic holds 24
       flip-flops behind five kit clock gates, of which one takes every edge
       and eight take one edge a conversion, and the code register is the
       trial code. Its power comes from a gate-level VCD of the routed
       netlist.
     - Flow bench (gate-level bench, logic_converting_uw, clock_buffers,
       dummy_loads, hold_buffers), convert bench (power_uw, vddd_uw), the
       datasheet's whole-macro table. The logic stays above the plan's
       1.0 uW and the whole macro near the 2 uW summary, both listed in
       signoff/pending.
   * - F2
     - With the clock running in power-down the routed logic drew 3.07 uW
       at typical (about 1.7 uA from vddd), against the 250 nA of the
       specification's summary.
     - high
     - The first clock gate closes once the entry into power-down has ended
       and opens in the low phase before the first edge with pd low. No
       flip-flop and no sar_powerdown clock edge runs in power-down.
     - Logic bench on the RTL and on the routed netlist (the gated clock
       stays still through power-down), the planted fault
       clock_runs_in_powerdown (caught by spec:logic), flow bench
       (logic_powerdown_na), powerdown bench (vddd_na).
   * - F3
     - At each trial the falling plates beat the rising ones, strong NMOS
       against weak LVT PMOS and 313 fF of b6-to-b7 coupling, so the top
       plate fell to -0.33 V at vin 1.14 V, -0.38 V near full scale and
       -0.19 V on entry into power-down, where the top-plate switch conducts
       by its channel.
     - medium
     - Each plate falls through one weak pull-down finger (L 1 um) so that
       the rising plate leads, and the former pull-down holds it once a
       plate-low sense on vref sees it below about 0.25 V (design failure
       notes 3.3 to 3.6).
     - make undershoot (lowest top plate of each conversion at 0.5 to
       254.5 LSB, three corners), pd_entry (make blocks), convert at every
       corner, driver_settle at the crossings.
   * - F4
     - vdda and vddd are specified apart, but every bench tied them. At ff,
       85 C, vdda 1.98 V and vddd 1.62 V, each park-gated HVT pull-up of
       the drivers at L 0.15 um conducts about 28 nA. The powerdown bench at
       that split gave 244.96 nA, within 5 nA of the row.
     - medium
     - Every PMOS of the drivers gated from vddd is L 0.35 um (design
       failure note 3.7). The benches feed vddd from a level of its own.
     - make crossings: powerdown, wakeup and convert at four supply splits,
       with the row powerdown_split at both ff splits.
   * - F5
     - The datasheet advised gating vddd in power-down. park, tsw, en and cen
       come from kit buffers on vddd, so without vddd the comparator's header
       turns on, the drivers' output devices turn off and every plate
       floats.
     - medium
     - The datasheet states the supply rules instead: vddd is up whenever
       vdda is up, rst_n is asserted after any loss of vddd, and clk may stop
       low only one full period after pd rises.
     - Logic bench (the clock stopped one period after pd rises and
       restarted before pd falls), datasheet pins and timing sections. A
       loss of vddd is not simulated.
   * - F6
     - Before the bit-0 decision the transistor top plate sat 0.16 to
       0.41 mV (tt) and 0.42 to 0.56 mV (ff_hot) below charge conservation,
       while the model carried +11 uV a decision of kick from a bench at
       1 LSB of overdrive.
     - low
     - Most of the gap was the bench reading vin at the tsw edge (design
       failure note 5.8). The model's kick was a hold-current artefact (note
       7.7) and is now carried against overdrive, and the injection is read
       before smp opens (note 7.8). The convert figure is renamed
       conservation_error_mv.
     - Agreement bench (top_diff_mv, the model's top plate before the bit-0
       decision against the transistors'), tests/test_model.py and
       tests/test_post.py.

7 Findings on the whole-macro budget
------------------------------------

The plan's budget for the whole macro (its Table 5a) was checked against
the specification, the netlists, the logic and the kit's Liberty. Table 7
lists the findings. G4, on the control wires beside the array, belongs to
the macro's assembly and is not built yet; it stands in signoff/pending as
macro_assembly.

.. list-table:: Table 7. Findings on the whole-macro budget
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each flip-flop that keeps its clock in power-down costs about 22 nA at
       1.8 V and 1 MHz, so a sequencer of 19 clocked flip-flops would draw
       about 430 nA with the clock running.
     - high
     - No flip-flop is clocked in power-down. The first clock gate is
       enabled by (not pd) or (not asleep) or (not rst_n), where asleep
       (parked and not en) is set by the last edge of the entry.
     - Logic bench (gated clock still in power-down), flow bench
       (logic_powerdown_na at typical from the power-down VCD), powerdown
       bench (vddd_na).
   * - G2
     - A clock gate enabled by pd alone, with pd rising 1 ns after the bit-0
       edge, swallows the next edges, so valid stays high through power-down
       and park never rises.
     - high
     - The gate stays open until asleep is set, so every flip-flop sees the
       whole entry.
     - Logic bench, case with pd rising in valid's cycle (valid one cycle
       long, park high and no stale valid through power-down and after it),
       on the RTL and the routed netlist.
   * - G3
     - 20 flip-flops at 40 fJ a cycle already take 0.80 uW, and the RTL held
       36, 28 of them clocked every cycle.
     - high
     - One flip-flop takes every edge, fifteen sit behind gates that open on
       three to six edges of ten, and the data register takes one edge a
       conversion. d is the code register.
     - Flow bench (flip_flops, flip_flops_every_cycle, flip_flops_once,
       logic_converting_uw).

8 Findings on the plan with split supplies and the gated logic
--------------------------------------------------------------

The plan as changed for the whole-macro budget (the logic behind clock gates
that close in power-down, the plates pulled up first, vdda and vddd apart,
and the supply rules) was reviewed by a reviewer who had only the
specification and the changed plan. The reviewer worked cases with short
ngspice runs of kit devices; the figures in the first column are the
reviewer's, from those runs, and not figures of the design. Table 8 lists the
findings and what became of each against the built design.

.. list-table:: Table 8. Findings on the plan with split supplies and the gated logic
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Response
     - Covered by
   * - H1
     - A control at vddd's level drives a gate on vdda. With vddd 0.36 V
       below vdda, a minimum std-Vt PMOS at L 0.15 um leaks 522 nA at ff,
       85 C, and one at W 0.42, L 0.35 um leaks 4.7 nA. The reverse split
       puts cmp, at vdda's level, into a cell on vddd.
     - high
     - Agreed, and built for: every PMOS gated from vddd in the drivers and
       in sar_powerdown's pd receivers is at L 0.35 um, and the input
       switch's HVT receivers see smp low in power-down. The powerdown bench
       at the ff split with vdda high gives 2.43 nA from vdda, vref and vcm
       (at most 250 nA; ff_vdda_high, ``make crossings`` on commit
       11a0fc6). With vddd high, cmp (vdda's level) enters a vddd cell only
       while converting, which shows in vddd_uw of the convert bench at that
       split.
     - make crossings: powerdown, wakeup and convert at the four splits
       (Table 11 of the datasheet).
   * - H2
     - The plan's whole-macro budget adds up to about 2.015 uW converting
       at typical, over the 2 uW of the specification's summary.
     - high
     - Agreed. The figure is listed in signoff/pending (macro_power) with
       its best value and the attempts made (design failure note 4.9). The
       clock wire to sar_powerdown is now drawn as 25 fF in the macro's
       netlist, so the convert bench counts it.
     - convert bench (vddd_uw), flow bench (logic_converting_uw), the
       datasheet's whole-macro table.
   * - H3
     - The reset state of the logic might differ from its power-down state,
       so a reset in power-down would unpark the plates.
     - medium
     - Refuted by the RTL: reset sets parked and the hold register to 1, so
       park and tsw are high out of reset, the state of power-down.
     - Logic bench (reset state, and the asynchronous reset cases that check
       park, smp and tsw).
   * - H4
     - Leakage in power-down at ff, 85 C is not budgeted for the logic. A
       kit flip-flop netlist leaks about 2.0 nA at ff, 85 C, 1.98 V in the
       reviewer's run.
     - medium
     - The datasheet gives the logic's leakage from the fast Liberty
       (ff, 100 C, 1.95 V) as the conservative figure beside the typical
       one from the VCD. The logic's transistors are not simulated.
     - Flow bench (leakage_na from the fast Liberty, logic_powerdown_uw),
       datasheet Section 5.
   * - H5
     - done, data and valid might depend on one another in a loop, so the
       data register might load before the last decision.
     - medium
     - Refuted by the RTL: the data register loads on the bit-0 edge with
       pd low, from the code register's upper seven bits and the last
       decision, and valid follows the load.
     - Logic bench (every code against the model), wakeup bench
       (error_lsb).
   * - H6
     - The StrongARM comparator's headroom at ss, -20 C, 1.62 V may be too
       small for its input pair.
     - medium
     - Checked by running: the offset and convert rows pass at ss_cold, and
       the decision time is given at every crossing.
     - offset and convert benches at ss_cold in CI, make crossings
       (decision_ns).
   * - H7
     - With the clock stopped before the second entry edge, en and d would
       be left in their last state.
     - low
     - By design and stated in the datasheet: the clock may stop only one
       full period after pd rises; valid is cleared on the first entry edge
       and park overrides the plates. The current in power-down with the
       clock stopped is not simulated.
     - Logic bench (clock stopped one period after pd rises and restarted
       before pd falls).
   * - H8
     - The plan gives the drivers 500 ns to settle, but with a 40 % duty
       cycle the decision falls 400 ns after the trial edge.
     - low
     - Agreed. The driver bench now reads the top-plate error 390 ns after
       each trial edge (400 ns less about 10 ns of logic delay).
     - driver_settle at the crossings (err_b7_lsb, err_b6_lsb,
       err_b5_lsb: worst 2.1e-4 LSB, at ff_slowpass, against
       0.05 LSB; ``make crossings`` on commit 11a0fc6).
   * - H9
     - The plan's CPU table and its count of planted faults do not match
       the configuration.
     - low
     - The plan's bookkeeping. The README gives the measured CI time and
       the configuration's four planted faults.
     - README, run time and results.

The reviewer also raised the comparator's output as an input with no timing
constraint. That is refuted by the logic's constraints, which set cmp's input
delay to 300 ns after the falling clock edge.

9 Findings on the plan with the drawn blocks
--------------------------------------------

The plan as changed for the drawn blocks (sar_top_switch apart from the input
switch, the comparator's inverters and NAND SR latch, the matched devices in
halves, and the drawn blocks of its Section 7.2) was reviewed by a reviewer who
had only the specification and the changed plan. The reviewer's ngspice runs
used a stand-in comparator of its own (an input pair of L 0.5 um and no
current-limited tail), so its kickback figures are those of the stand-in and
not of the design. Table 9 lists the findings and what became of each against
the drawn blocks. CI-10 is the clean-clone run recorded in the README.

.. list-table:: Table 9. Findings on the plan with the drawn blocks
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Response
     - Covered by
   * - K1
     - inp floats on the array while inn sits on vcm, so the pair's kick at
       each evaluation moves the top plate alone. The stand-in gave 4.8 to
       17 mV of kick, 1 to 3.6 LSB. Proposed fix: sample inn on its own
       capacitor matched to the top plate, through a replica of
       sar_top_switch.
     - high
     - Agreed in kind, far smaller in size. The drawn comparator's offset
       at nominal matching, with inp floating on the extracted array and
       sar_powerdown supplying and clocking it, is -0.66, -0.16 and
       -0.72 mV at tt, ss_cold and ff_hot (sar_comparator configuration,
       run CI-10). Its tail is limited to 2.3 uA
       by an always-on L 4 um device, which keeps the drains' swing during
       integration slow. The wire coupling from inp to dn and tail was cut
       from 0.85 and 0.67 fF to 0.25 and 0.34 fF (design failure note 8.9).
       The tt and ff_hot figures stay outside the block's own 0.47 mV
       budget and stand in signoff/pending. The replica capacitor on inn is not built.
     - sar_comparator configuration (comparator_offset), convert bench at
       every corner (codes of the quarter-LSB inputs and
       conservation_error_mv).
   * - K2
     - tsw opens on the falling edge of cycle 1, and clkc falls on the same
       edge, so the top plate freezes while a kick arrives (5.8 mV for
       5 ns of skew in the stand-in).
     - high
     - Refuted by the logic. The comparator is enabled by cen, which is
       compare and not parked, and compare is set on the rising edge that
       ends cycle 1. sar_powerdown registers cen on that rising edge, so the
       first evaluation falls at the falling edge of cycle 2, 500 ns after
       tsw opens, and the comparator is held in reset through the whole
       sample.
     - Convert bench (conservation_error_mv, from the settled plate after
       tsw opens), the model's sample run (injection 400 ns after tsw
       opens).
   * - K3
     - A standard-Vt header of W 4 um at L 0.15 um leaks 137 nA at ff,
       85 C. With cmp latched high at entry, the NAND fights the clamp and
       pulls vddc down, so the header sees 1.98 V.
     - high
     - Refuted by the drawn block. The header is a pfet_01v8 of W 4 um at
       L 0.35 um (0.005 nA off at ff_hot), and the NAND latch is supplied
       from vddc, so the fight ends as vddc falls. The drawn
       sar_powerdown draws 0.135 nA at ff_hot in power-down, and the whole
       analog core 1.333 nA in the specification's powerdown row.
     - sar_powerdown configuration (powerdown_block), powerdown bench at
       ff_hot, planted fault header_lvt.
   * - K4
     - The plan does not say whether pd or cen drives the header, the clock
       gate and the clamp. A clamp that lets go before vddc returns leaves
       cmp floating into a kit buffer.
     - medium
     - Defined in the design, not in the plan's text. pd drives the header
       and the clamp together (pdb and pdh), and the clock gate takes the
       registered cen and pdb, so clkc goes high (reset) as soon as pd
       falls and stays high through the two sampling cycles while vddc
       settles (1.9 kOhm into 1.1 pF). In power-down clkc is low with vddc
       cut, as the reviewer noted.
     - Wakeup bench (wakeup_error 0 LSB and wakeup_time at every corner),
       powerdown bench.
   * - K5
     - The plan uses a 0.77 pF array in Sections 2 and 5 and 1.09 pF in
       Section 7.2, so figures that scale with the array disagree.
     - medium
     - The 0.77 pF is the plan's starting point. The drawn array's
       extraction (1085.1 fF switched) is what every bench that holds the
       top plate simulates, the block benches of the comparator, the drivers
       and the input switch among them.
     - cts bench, every converter bench on the extracted array.
   * - K6
     - The floorplan calls the bit pins pitch-matched, but they leave the
       array together at its lower-left corner and their fan-out is drawn
       nowhere. park is listed among the wires that run up beside the array,
       where no block takes it, and pd, a port of sar_powerdown, is not.
     - medium
     - Agreed. The fan-out and the wires beside the array belong to the
       macro's assembly, which is not built. The plan's wire list is
       corrected in the datasheet's floorplan text: tsw, cen, pd and the
       gated clock run up beside the array, and park, en, d and smp stay below it.
     - signoff/pending (macro_assembly).
   * - K7
     - The blocks add up to about 9950 um2, not about 9000 um2.
     - low
     - Agreed. The datasheet gives each drawn cell's area and their sum,
       10012 um2 before assembly, from the drawn layouts.
     - Datasheet Section 4 (areas from signoff's area figure of each
       block).
   * - K8
     - The straps are called widest at b7's end and 2 um wide. The vss
       strap carries the pull-down of half the array at the bit-7 trial,
       not the b7 peak.
     - low
     - Agreed in part. Both straps are 2 um of met3 along the whole row.
       The extraction is capacitance only, so the straps' resistance
       (about 2 Ohm over 84 um) is not simulated. At 0.5 mA that is 1 mV
       for a few ns, against 390 ns of settling.
     - drivers_settle row of the sar_drivers configuration (settling with
       the straps' capacitance, not their resistance).
   * - K9
     - The block diagram still shows vcm into sar_input_switch and no
       sar_top_switch.
     - low
     - Agreed. The README's diagram shows sar_top_switch apart.
     - README.
   * - K10
     - A standard pfet_01v8 threshold at ss, -20 C is near 0.79 V, not
       1.1 V, so the LVT devices are not forced by headroom and cost
       leakage at ff, 85 C.
     - low
     - Noted and not changed. The LVT devices stay, since every settling
       row passes at ss_cold with them and the powerdown row is 1.333 nA
       at ff_hot against 250 nA.
     - switch and driver settling rows at ss_cold, powerdown bench.

The reviewer also checked and refuted these suspicions with the stand-in: the
NAND latch's reset and hold, the decision time at ss, -20 C and 1.62 V (0.9 to
1.5 ns), the first decision after power-down, the top switch's leakage
(4.9 pA at ff, 85 C with the top plate at 0 V) and its on-resistance, the
vdda guard ring, the split halves in the mismatch samples, and the straps'
electromigration.

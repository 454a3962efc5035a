shearcap design failures
========================

Each note gives a failure met during design, its cause and its fix. A
figure in a note comes from a design-time run, on the circuit before its
fix, of the bench or tool that the note names (for the unit, the Magic
extraction of ``make unit``); those runs were not kept and were not repeated
on the final circuit, except the device leakages of note 3.1, which were
re-run as one-device operating points on 2026-12-24. Where a note gives a
figure of the fixed circuit, it comes from the run that the datasheet names
for that figure.

1 Unit capacitor
----------------

1.1 Shrinking the met4 cap left substrate capacitance
   Magic put 0.36 fF (9.5 %) of the met4 cap's edge fringe on the substrate,
   and still 5.8 % with the cap pulled back 0.9 um. A met4 rim of the bottom
   plate 0.3 um outside the cap now takes that fringe, so a closed rim
   leaves none on the substrate.

1.2 Necks on four sides
   Top-plate necks on all four sides cost 0.112 fF (2.6 %) of substrate
   capacitance. The necks now leave along x only, so a met4 strap crosses
   the unit along x and never along y.

1.3 via2 at the mortise corners
   via2 cuts at the wall corners broke via2.4a (met2 enclosure short by
   0.085 um in both directions, 8 errors in Magic). The cuts moved to the
   middle of the wall segments.

1.4 Magic's DRC count on a clean cell
   ``drc list count total`` returned 8 on a cell with no error. The unit's
   DRC now counts with ``drc listall why`` over a box grown by 10 um.

1.5 Unit above the target
   One minimum tenon gives 2.12 fF, below the 2.65 fF floor, so the smallest
   multiple-tenon unit is two tenons at 4.21 fF. The array is 1.08 pF
   instead of the planned 0.77 pF, and the block benches use the larger
   unit.

2 Comparator and power-down block
---------------------------------

2.1 Latch offset reached the input
   With a strong tail switch, or even a 1 um one, the pair's drains tracked
   the tail and 0.8 to 1.4 of the cross-coupled PMOS threshold mismatch
   appeared at the input. An always-on L 4 limiter (2.3 uA at tt) beside the
   clocked tail switch lengthens integration and brings that share to 0.45.

2.2 NOR latch leakage in reset
   The NOR latch's PMOS at L 0.15 leaked 37 nA at ff_hot during every reset
   phase. They are now L 0.35.

2.3 vddc droop at reset
   About 20 fC leave vddc through the n-wells at each reset, which first
   dipped cmp by 93 mV. A 1.1 pF MOS decap on vddc holds the dip to 11 to
   18 mV (offset bench figure cmp_hold_mv).

2.4 Pair charge left on the top plate
   A comparator clock gated as clk AND cen left the comparator evaluating
   through the sampling cycles, so the pair's channel charge was on the top
   plate at the sampling instant and left it at the first reset, about
   -30 mV at ff_hot. The enable is now retimed to the rising edge inside
   sar_powerdown, and the comparator is held in reset through cycles 0 and 1.

2.5 Latch fighting the clamp in power-down
   The off header's leakage kept vddc near vdda in power-down, so a latch
   that had settled with cmp high fought the cmp clamp and drew tens of nA at
   ff_hot. An NMOS now grounds vddc while pd is high.

3 Input switch and drivers
--------------------------

3.1 Short standard-Vt PMOS leakage at ff_hot
   An off pfet_01v8 at L 0.15 with 1.98 V across it leaks 13 nA at W 0.42 um
   and 80 nA at W 1 um at ff_hot (ff, 85 C; one-device operating points),
   and the drivers drew 150 nA and the switch 60 nA from vdda in power-down
   (powerdown bench at ff_hot). Every pull-up of the gate logic is now
   pfet_01v8_hvt, which leaks 0.36 nA at W 0.42 um and L 0.15.

3.2 Input gates closed before the drivers released
   At ss_cold the input gates closed about 0.45 ns before the drivers let
   go of the plates. A 2 um long NMOS in the first gate-drive inverter
   delays the closing edge alone.

3.3 Weak pull-downs alone moved a decision
   With every pull-down cut to one W 0.42 um, L 1 um finger, so that the
   rising plate leads at each trial, the top plate stayed above ground, but
   the convert bench at tt read code 99 for the input at 100.10 LSB. A plate
   held low only by the weak finger floats on the time scale of the
   comparator's kickback, and the top plate moved about 0.4 mV more during
   the bit-2 decision, which had 0.7 mV of input. The former pull-down now
   holds the plate once a plate-low sense on vref sees it below about
   0.25 V, 40 to 80 ns after the edge, well before the decision.

3.4 A Miller capacitor for the pull-down's slew cost too much
   A 9 fF MIM capacitor from each plate to its pull-down gate, with a long
   gate-drive PMOS, kept the top plate at -20 to -84 mV at tt, short of the
   goal, and raised the drivers' vdda charge over eight conversions from
   3.6 to 11 pC (about 0.17 uW). It was not kept.

3.5 The longer park PMOS slowed the pull-down's release
   At L 0.35 um and on the ngb side of its stack, the park-gated PMOS let the
   held-low b7 pull-down go 0.15 ns after the input gates began to conduct
   at ss_cold, and still 0.10 ns after them with the sense gates added. The
   device now sits on the vdda side, where its node is already high, at
   W 1.68 um, with the act PMOS at W 0.84 um, which gives 0.10 ns of margin.

3.6 A single pull-down finger at L 0.5 still undershot
   One L 0.5 um finger gave -45 mV at tt in a design-time deck of the
   drivers, the switch and the array, so the pull-down is L 1 um.

3.7 vddd-gated PMOS at a split supply
   With vdda at 1.98 V and vddd at 1.62 V (ff, 85 C) a W 0.42 um HVT PMOS
   whose gate sits at the vddd level conducts 28 nA at L 0.15 um and 0.12 nA
   at L 0.35 um (one-device operating points). The powerdown bench at that
   split gave 244.96 nA on the old drivers, within 5 nA of the row. Every
   PMOS of the drivers gated from vddd is now L 0.35 um, and the same bench
   gives 2.43 nA (ff_vdda_high, ``make crossings`` on commit 11a0fc6).

4 Logic
-------

4.1 valid in power-down
   With pd asserted during cycle 9, the bit-0 edge both entered power-down
   and pulsed valid. The logic bench caught it. The bit-0 edge now gives
   valid only while pd is low, so pd in any cycle abandons the conversion.

4.2 Top-plate switch open after entry into power-down
   pd asserted after the falling edge of cycle 1 let the falling-edge
   register open tsw on that edge, and the next rising edge entered power-down
   with tsw still open, so the parked plates pulled the floating top plate
   below ground for half a cycle. tsw and cen are now forced on the edge that
   enters power-down.

4.3 Plates parked after the top-plate switch still pulled the top plate low
   With the plates parked on the edge that enters power-down, the top plate
   fell to -312 mV at ff_hot with vin at VREF (pd_entry bench), held there by
   the top-plate switch's junction. Parking them half a cycle later, from a
   falling-edge register and with the switch already closed, still gave
   -310 mV at the park edge. The drivers pull the plates down in about a
   nanosecond, far faster than the minimum top-plate switch can supply the
   array's charge, so the step of about vin reaches the top plate whether the
   switch is closed or not. The entry edge now also drives the plates to
   0111 1111, and park follows half a cycle later. Each step moves the top
   plate by at most VREF/2 from vcm, and the same bench on the fixed logic
   gives +72 mV as the lowest top-plate voltage on the schematic array.

4.4 The mid-scale entry step still undershoots on the extracted array
   On the extracted array the same bench gives -189 mV at ff_hot (-195 mV at
   tt, -204 mV at ss_cold), below ground for about 1 ns. From code 255 the
   first step drops b7 alone by VREF in about a nanosecond. The top plate
   follows it, and through the top plate it drags b6 down to 0.71 V while
   b6's LVT pull-up holds it, which adds about 0.2 V to the step. The
   extracted array damps this less than the schematic one, whose estimated
   wire loads put more capacitance on every plate. Holding the plates on
   the entry edge and taking them to 0111 1111 only on the next falling edge,
   with the top-plate switch then closed for half a cycle, gave -185 mV at
   ff_hot. The switch's time constant of about 5 ns is far longer than the
   driver's edge, so that change was not kept. The remainder stayed open
   until the drivers let the rising plates lead (notes 3.3 to 3.6); the
   lowest top plate on entry is now 386.0, 339.4 and 401.6 mV at tt, ss_cold
   and ff_hot (pd_entry on commit 11a0fc6).

4.5 Balancing buffers in the clock tree
   The first flow run on the gated logic added 16 clkbuf_1 delay buffers and
   9 tree buffers, because the tree builder balanced the data register's
   deeper clock path against the others. The tree builder is now given the
   clk net alone, whose one sink is the first clock gate, so it adds no
   buffer, dummy load or balancing delay.

4.6 Port buffers on every pin
   The flow buffered every port by default, with 26 clkdlybuf4s15_1 cells.
   The ports drive the kit buffers beside the logic, so the flow buffers no
   port.

4.7 Hold buffers between cascaded gates
   With the data gate cascaded under the control gate, the skew between the
   two clock levels needed 14 hold buffers (85 nW). The four gates below the
   first one now sit side by side, and one hold buffer remains (five once
   the hold of pd and rst_n is timed from 1 ns after the edge).

4.8 No falling-edge set flip-flop in the kit
   The register that delays park by half a cycle must reset high, and the
   kit has no falling-edge flip-flop with a set, so the flow put a clock
   inverter ahead of a rising-edge one. The register now stores the inverse
   (awake_late), which resets low.

4.9 The logic above its own target
   The plan gives the logic 0.9 to 1.0 uW at typical. The gate-level VCD gave
   1.698 uW with sixteen flip-flops on every edge and a clkbuf_1 tree, 1.518
   uW with no tree, 1.329 uW with the controls and the data register on
   gates of their own, 1.295 uW with the search logic rewritten, and
   1.2056 uW with the code register's two halves on gates of their own. A
   tighter floorplan and ABC's area script changed nothing or made it
   worse. The remainder is the clock gates' own pins and the flip-flops that
   change (design-time flow runs). A sixth attempt made the code register's
   two gates plain OR gates (or2_1, with the clock on one input and the
   inverted enable on the other), which gave 1.1581 uW with 113 cells and
   eight hold buffers. With the data register's gate made an OR gate as
   well, the logic bench failed two checks ("data 208 in power-down, not the
   last code 189"): pd rising in the low phase drops load while the clock is
   low and makes an edge of its own. An OR gate needs its enable to stay
   still through the low phase, which the latch of the kit's clock gate does
   not, and the 49 nW that it saved would not bring the whole macro within
   2 uW, so the kit's clock gates stay.

5 Benches
---------

5.1 A wrong decision at the default tolerance
   At ff_hot, code 144 read 143 in the convert bench: the bit-4 decision, with
   -2.7 mV on the comparator, went the wrong way. The same decision with a
   0.2 ns step, or with reltol = 1e-4 at the 5 ns step, came out right. Every
   simulation now runs at reltol = 1e-4.

5.2 Settling read at the tsw edge
   The switch settling bench first read the sampled charge at the 50 % point
   of the tsw edge, where the switch still conducts, and showed a false
   0.057 LSB error. It now takes the charge balance 2 ns before and 300 ns
   after the edge.

5.3 Offset from a coarse step
   A 5 ns step in the offset bench gave a false -12.5 mV offset. The bench
   runs at 0.5 ns, which agrees with 0.2 ns.

5.4 A measured parameter ran the analysis twice
   A ``.meas ... param=`` line that names deck parameters made ngspice 45
   run the transient a second time after the measures, and the second pass
   reported the measure as failed. Power is now computed in the control
   section from the saved vectors.

5.5 Block benches on the planned array
   The switch and driver settling benches held ideal capacitors of the planned
   3 fF unit on the plates (b7 384 fF with 2 fF of wiring), and the offset
   bench 0.77 pF on the comparator input. The built array has 4.21 fF units
   with 2.45 fF of bottom plate to substrate each and up to 346 fF of routing
   a bit, so the benches left out about 660 fF on b7 and gave 0.84 pC from
   VREF a conversion at code 0 where the array takes 3.65 pC (driver_settle
   at ss_cold). Every block bench now instantiates sar_array, and the settling
   benches take the bit weights from a second copy of the array whose top
   plate steps by 1 V (540.06 fF on b7, 1094.15 fF on the top plate).

5.6 Decision time at 1.2 mV
   The decision time to cmp was first timed at 1.2 mV of overdrive on the
   decision after a pushed one. In 2 of 20 samples at tt the decision went
   the other way, because the top plate sat 0.3 to 0.9 mV below the level
   that the offset implies by then. The offset bench now times that decision
   at 1 LSB and keeps the 1.2 mV figure for the latch delay alone.

5.7 The agreement bench ran every corner at 1.8 V
   The convert deck's own ``.param vdd=1.8`` came after the corner's
   header in the agreement bench, and the last value wins, so its transistor
   run was at 1.8 V at ss_cold and ff_hot. The bench now repeats the corner's
   parameters after the deck. The codes did not change.

5.8 vin read at the tsw edge
   The convert bench's charge-conservation figure read vin at the tsw edge,
   where the pin still sits 0.16 to 0.40 mV below its source at tt, and gave
   0.3 to 0.4 mV of false error. It reads vin together with the settled top
   plate now.

6 Capacitor array
-----------------

6.1 No room for via1 on a minimum track
   The first floorplan put five 0.14 um met1 tracks in a 1.54 um channel
   under each row, but a via1 needs 0.055 um of met1 on both sides, so a
   track that takes a stub is 0.26 um wide. The placement holds four bits in
   each half row, so a channel now holds four 0.26 um tracks in 1.74 um.

6.2 Empty netlist from Magic's hierarchical extraction
   ``ext2spice hierarchy on`` wrote an empty sar_array. Labels read from GDS
   are not ports, ``port makeall`` made none until the box lay on the cell,
   and a unit that holds only parasitic capacitance is not written as a
   subcircuit. The LVS script selects each cell before ``port makeall`` and
   writes the unit as an abstract view with ``ext2spice blackbox on``.

6.3 No substrate pin on the abstract unit
   The abstract unit has the pins top and bot only, so netgen gave it a
   proxy pin for sub and left 324 nets unmatched. The LVS script gives each
   unit the substrate node named in the array's extraction, which is vss
   only while the guard ring ties the substrate.

6.4 netgen's exit status
   ``netgen -batch lvs`` returned 0 on a mismatch. ``make lvs`` reads the
   final result from netgen's report instead.

7 Error model
-------------

7.1 Kickback read through a 10 MOhm hold
   The offset bench holds inp through 10 MOhm, which lets about 5 % of the
   10 mV that inp swings in evaluation leak away, and it read 0.3 to 0.9 mV
   on the plate per cycle (tt, 20 samples). That figure was taken for
   kickback memory. The model's comparator run holds inp through 1 GOhm and
   corrects the source by the first run's miss, and it reads 10 to 12 uV a
   decision at every corner. The offset bench still reads through 10 MOhm,
   so its hold figure keeps the artefact.

7.2 Kickback decision on the wrong side at ff_hot
   With the bisection window widened to the top plate's whole range, the
   offset at ff_hot closed at -0.32 mV against +1.80 mV with a 40 mV window,
   and a decision 2 mV above it came out low. Near the offset at ff_hot the
   decision is not monotonic within about 2 mV. The kickback decisions are
   now taken 1 LSB from the offset, as the offset bench already times its
   decision. The convert inputs lie at least a quarter LSB from a transition
   and gave exact codes at ff_hot.

7.3 Comparator faults that the noise estimate did not see
   A comparator with both input devices at minimum size, or with its tail
   bias at L = 0.4 um in place of 4 um, moved the model's median SNDR at
   ff_hot from 48.1 dB to 47.7 and 47.9 dB only (trial runs with an earlier
   version of the noise deck), because the estimate scales with the root of
   the integration bandwidth and the pair's density changes little. The planted circuit fault is
   therefore one side of the pair at minimum width, which gives a 150 mV
   offset at tt, a clipped sine (24.9 dB) and no draw within 0.5 LSB.

7.4 A gross offset stopped the model
   With one input device of the pair at standard Vt the offset exceeded
   0.5 V, and the model's ramp then never reached code 0, so the
   code-density measurement refused the record and the bench stopped. A
   draw whose ramp misses an end code now counts as one with missing codes
   (DNL of -1), and the offset bisection spans the top plate's whole range
   of 0 to 1.2 V. An offset beyond that range still stops the run.

7.5 Leakage read as gmin
   The first leakage runs gave a few pA into the top plate at every corner,
   which was ngspice's default gmin of 1e-12 S across each junction (about
   0.5 pA each at 0.6 V) and, after a ramp of the probe source, the plates'
   capacitive current still flowing 2 us later. The leakage deck sets gmin
   to 1e-16 and starts each level from its own operating point. It then
   reads -0.0007 pA at tt and -0.285 pA at ff_hot.

7.6 The logic did not open from a folder with capitals
   The agreement bench named the compiled logic in d_cosim by its absolute
   path. ngspice lowers the case of the netlist, so from a clone under a
   mktemp folder (/tmp/tmp.YqpqMS3Hp3) the path did not open, the logic's
   outputs stayed low and the run gave no conversion at tt and ff_hot and
   hung at ss_cold. Clones under lower-case folders had passed. The bench
   (and the energy bench) now copies the logic into its run folder and names
   it ./sar_logic.vvp, as signoff does for its own decks, and a log that says
   the co-simulator did not open now stops the run.

7.7 Kick read through the hold current
   The model carried +11 uV a decision of kickback. In the comparator deck
   the second pass moves the hold source a few mV off the plate, which moved
   the plate by about 5 uV a cycle through the 1 GOhm hold, and the first
   decision after the operating point left 10 to 15 uV more than later
   ones. The deck holds inp through 1 TOhm and takes the mean of later
   decisions, at 1 to 120 LSB of overdrive either side. The kick is now
   -0.4 to -1.3 uV at tt and -1.0 to -3.4 uV at ff_hot.

7.8 A false slope in the injection
   The sample deck read its charge balance at the bit-7 trial, where the
   top-plate switch's own capacitance, which the deck's top-plate total
   leaves out, gave a slope of about 0.35 mV over the input range. It reads
   400 ns after tsw opens, before smp opens.

8 Drawn transistor blocks
-------------------------

8.1 Comparator offset from its first drawing
   The first drawing of the comparator gave 24 to 32 mV of offset at
   nominal matching (comparator bench), then 9.10, 2.80 and 7.66 mV at tt,
   ss_cold and ff_hot, against 0.227 mV on the schematic. The inp wire ran
   about 50 um beside clkc (3.5 fF) and cmp (3.8 fF), and the crossings of
   the common-centroid quads left up to 0.38 fF between twin nets (dn 13.58
   against dp 13.20 fF, cmp to dp 0.215 against cmpb to dn 0.007 fF). The
   latch is that sensitive: on the schematic, 0.4 fF more on dn moves the
   offset by -9.6 mV, and 0.25 fF from dn to outn by +13 mV. The pair now
   sits at the lower edge beside the inputs, each routing channel is
   planned once and mirrored with every net swapped for its twin, the
   quads' diagonal connections cross at the axis one pair at a time with
   directions chosen by trial, and cmp and cmpb leave on mirrored met3
   columns behind vddc shields. Every twin pair now agrees within 0.07 fF.

8.2 A decision that depended on the one before it
   With the wiring balanced, the offset was -0.32, -1.12 and -5.48 mV, and
   at ff_hot the decision at 1.5 us followed the one at 0.5 us: it switched
   between -8 and -6 mV after a low decision and between +2 and +4 mV after
   a high one. The NOR SR latch sat directly on outn and outp. As both rose
   together early in evaluation, the NOR output that was high fell and
   kicked its own input node through its devices' gate-drain capacitance
   and its wire, so the kick depended on the previous state. A minimum
   inverter on each output now feeds a NAND SR latch, and both previous
   states switch between -2.5 and -2.0 mV at ff_hot (0.5 mV steps).

8.3 The comparator's remaining offset
   With the new output stage the drawn comparator gives -0.60, -0.49 and
   -0.84 mV at tt, ss_cold and ff_hot with inp on the drawn array's
   1.09 pF, against 0.07, -0.05 and 0.30 mV on the schematic, outside the
   0.1 LSB (0.47 mV) budget. With every extracted capacitor averaged with
   its mirror twin the block still gives -0.95 mV at tt, so the rest comes
   from the drawn nodes' larger capacitance with inp floating and inn
   driven, not from imbalance. It stands in signoff/pending. Until the
   decision memory was gone, the model's comparator deck stopped with "a
   kickback decision went the wrong way", since its first overdrive, 1 LSB,
   lay inside the 9 mV offset.

8.4 Top-plate switch leakage read as gmin
   The top-plate switch bench first read exactly 1.1 pA at 1.1 V, which was
   ngspice's default gmin of 1 pS across the junction. The bench sets gmin
   to 1e-15 S and reads 0.0017 pA at tt and 0.286 pA at ff_hot.

8.5 Switched wiring in the power-down block
   The first drawing routed every net of sar_powerdown in met2 channels
   along the block, 106 fF of wiring in all, and the block took 215 fJ a
   clock cycle while enabled at tt against 66 fJ on the schematic. Ordering
   the gates by signal brought it to 186 fJ, since every terminal still cost
   about 0.5 fF of stub and via. The gates are now painted by hand as
   standard cells are (one PMOS row over one NMOS row, a shared poly column
   for each gate, li1 drain straps, series devices sharing diffusion, every
   net one met1 track in the row), with ck and ckb swapped at each pair of
   transmission gates so that each needs one track: 35.9 fF of wiring,
   102.7 fJ a cycle, and 24.6 um by 6.3 um in place of 36.1 um by 13.2 um.

8.6 Power-down block current at the default tolerance
   The power-down block's bench read ±0.46 nA at ss_cold from the charge
   error of the clock edges, and the sign flipped between trap and gear
   integration. The bench runs at reltol 1e-5, abstol 1e-15 and chgtol
   1e-18, where the figure settles near the gmin floor of about 0.04 nA.

8.7 Drivers and input gates drawn device by device
   The first drawing placed every device of the drivers and the input
   gates in its own guard ring, one column a slice: 83.7 um by 97.6 um and
   83.7 um by 46.9 um, twice the array's height, with 683 fF on the drivers'
   gate nets. In a trial of the energy bench at tt the drivers' gate logic
   drew 0.378 uW against 0.084 uW on the schematic, and the analog core
   1.368 uW against 0.713 uW. Rows with shared tap strips brought the blocks
   to 36.8 um and 12.4 um tall and the gate nets to 376 fF. The drivers are
   now painted in standard-cell style like the power-down block, one
   procedure for a bit's gate placed eight times: 10.4 um tall, 75 fF on
   act, pg, ng and sg together and 236 fF of wiring in all.

8.8 An integer halving dropped the long gates
   In the drivers' script an expression ``1 / 2`` gave 0 in Tcl, which left
   out the L 1 um gates of the weak pull-downs and shorted every plate to
   vss in the drawing. Every halving is now written in floating point
   (``/ 2.0``).

8.9 Wire coupling from the floating inp
   With the inverters and the NAND latch, the drawn comparator still gave
   -0.60, -0.49 and -0.84 mV. In the tt extraction inp carried 0.85 fF to
   dn and 0.67 fF to tail beside the pair's own gate capacitance, and with
   those two couplings and their twins deleted from the extracted netlist
   the bench read +0.05 mV. Both nodes rise in every evaluation and kick
   the floating top plate, while inn is held by vcm. The vddc shields
   beside the inp and inn verticals now run to the lower edge, the pair's
   gate channels keep vddc outermost, tail joins its tracks on a met1 strap
   down the axis, and inp and inn pass under a vddc patch where they cross
   the dn and dp verticals. inp now carries 0.25 fF to dn and 0.34 fF to
   tail, and the offset is -0.20, -0.04 and -0.57 mV. One of five trials,
   in which dn rather than dp bridged the pair's lower twist, moved it to
   -0.96, -0.60 and -1.66 mV and was undone. ff_hot stays outside the
   0.47 mV budget: with every extracted capacitor averaged with its twin
   it still gives -0.51 mV there, and -0.38 mV with inp's wire coupling
   cut to the 83 aF that each pair device carries to dn and to tail in its
   own cell. A capacitor from inp to clkc of about 0.1 fF would cancel the
   rest at ff_hot only, so none was drawn. The pair_drain_extra_wire fault
   moved its extra dn vertical from -4.8 to -10.4 um, because at -4.8 um
   the new inp dive merged with the vddc patch.

8.10 Model decks on the extracted blocks
   The first run of the model bench on the extracted blocks stopped at
   ss_cold twice. The noise deck's transient ended 50 ns after the
   decision's clock edge, before the latch outputs' common mode reached
   0.4 V, and now runs to 1.5 us. The leakage deck's operating point at
   gmin 1e-16 failed every gmin and source step and fell back on a
   transient operating point, which read 1.0 pA at 0.6 V against
   0.00007 pA at 0.5 and 0.7 V. A 1 POhm shunt on every node lets it
   converge at every corner and adds about 1 fA at the top plate.

8.11 Energy of the drawn comparator
   On the extracted blocks the analog and reference power rose from 0.712
   to 1.034 uW at tt and missed the 1 uW stretch goal. The energy bench
   puts most of the rise in the comparator, 3.09 pJ a conversion against
   1.23 pJ on its schematic: its decision nodes carry their wire in a
   block 67 um tall (outn and outp 21.6 fF, cmp and cmpb 17.7 fF, dn and
   dp 15 fF and clkc 19.1 fF in the tt extraction), and every one of them
   swings at each of the eight decisions. The power-down block, which
   drives clkc, rose from 0.81 to 1.49 pJ with it. Reordering the rows so
   that the met3 verticals stop at the rows they serve cut those nets'
   wire from 145 to 115 and 99 fF in two trial layouts, with DRC, LVS and
   extraction passing, but each moved the offset at ff_hot from -0.57 to
   -0.71 and -1.09 mV: a moved row changes which tracks cross the quads'
   twists, and tsw or the tail strap then coupled 64 to 115 aF more onto
   one twin than the other. Neither was kept. Row order and twists have to
   be planned together, with tsw and tail clear of every twisted channel.

8.12 Block benches on ideal loads
   The first benches of the blocks' own configurations loaded each block
   with ideal parts in place of its neighbours: 1.09 pF on the comparator's
   inp with vddc and clkc from sources, ideal plate capacitors on the
   drivers and the input switch, and three capacitors for the comparator
   on sar_powerdown. The comparator's configuration now runs the macro's
   own offset bench (the extracted array on inp, the extracted sar_powerdown
   supplying and clocking it, cmp into its kit buffer), and the other
   benches load the extracted array with the top-plate switch closed, or
   the extracted comparator. The comparator then reads -0.66, -0.16 and
   -0.72 mV at tt, ss_cold and ff_hot against -0.20, -0.04 and -0.57 mV
   on the ideal loads, so its row fails at tt as well; the drivers' settling
   error at ss_cold rose from 1.2e-6 to 2.1e-4 LSB, still far inside
   0.05 LSB.

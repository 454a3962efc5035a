shearcap design failures
========================

Each note gives a failure met during design, its cause and its fix.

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

2 Logic
-------

2.1 valid in power-down
   With pd asserted during cycle 9, the bit-0 edge both entered power-down
   and pulsed valid. The logic bench caught it. The bit-0 edge now gives
   valid only while pd is low, so pd in any cycle abandons the conversion.

3 Benches
---------

3.1 A measured parameter ran the analysis twice
   A ``.meas ... param=`` line that names deck parameters made ngspice 45
   run the transient a second time after the measures, and the second pass
   reported the measure as failed. Power is now computed in the control
   section from the saved vectors.

FA_MIRROR sizing
================

Design
------

FA_MIRROR is a 28-transistor mirror adder whose carry path is sized against its extracted load. The
carry stage drives COn from X, Y and CI, the sum stage drives Sn from X, Y, CI and COn, and two
inverters give CO and S. Every device has the kit's least gate length of 130 nm. The widths are given in
``spec/sizes.toml``, which slicegen draws from, and written in ``cells/FA_MIRROR.cdl``.

The critical path of a ripple adder is CI to COn (carry gate) to CO (inverter) to the CI pin of the
next slice. In the slice, the wiring on that path weighs as much as the gates: the extracted wiring
capacitance is 3.5 fF on CI and 2.8 fF on COn at the unit rule, against 3.9 fF and 2.8 fF of gates.
A uniform scale of every device leaves the ratio of each load to its driver, and so the delay, nearly
unchanged, because the loads grow with the drivers. The carry path is therefore sized apart from the
sum stage, whose gates load CI and COn. The sum stage and the S inverter keep the unit rule described
under `The unit rule`_, and the carry stage and the CO inverter are chosen by a sweep of drawn and
extracted variants for the least delay-energy product of a four-bit ripple.

.. list-table:: FA_MIRROR widths, L = 130 nm
   :header-rows: 1

   * - Devices
     - NMOS
     - PMOS
     - Fingers
   * - Carry stage, CI stack: MN/MP_CARRY_CI, _X, _Y
     - 450 nm
     - 630 nm
     - 2
   * - Carry stage, X-Y stack: MN/MP_CARRY_XS, _YS
     - 450 nm
     - 630 nm
     - 1
   * - Sum stage parallel group, MN/MP_SUM_X, _Y, _CI
     - 300 nm
     - 420 nm
     - 1
   * - Sum stage COn device, MN/MP_SUM_CON
     - 300 nm
     - 420 nm
     - 1
   * - Sum stage series chain, MN/MP_SUM_CIS, _XS, _YS
     - 450 nm
     - 630 nm
     - 1
   * - CO inverter, MN/MP_CO
     - 450 nm
     - 630 nm
     - 1
   * - S inverter, MN/MP_S
     - 450 nm
     - 630 nm
     - 1

The widths are those of one finger. 450 nm is the widest NMOS that one finger can have below the poly
contacts of the channel's lowest Metal1 lane (Cnt.e), so the carry stage grows beyond it by fingers.

Family width
------------

The partial-product and ripple-carry families share one width, and PP_AND_FA holds FA_MIRROR's devices
and an AND gate, so its device placement sets the width. ``slicegen widths`` places PP_AND_FA's device
strips without wiring at each candidate size, in the half and order that give the least width, and
measures FA_MIRROR's the same way. FA_MIRROR at the unit rule draws in 12 pitches at the least, while
its devices alone take 11, so one pitch is allowed for wiring. PP_AND_FA's port plan needs three Metal2
columns beyond FA_MIRROR's: one for A.B, which must reach the X gates of both rows because tC carries
CI and CO, one for B down from yB to the NAND2, and one for S, whose drain cannot stand on tS because
tS carries SD. Each counts as a whole pitch.

.. list-table:: Family width in pitches (``slicegen widths`` on commit 80a22a5)
   :header-rows: 1

   * - Carry stage
     - CI fingers
     - CO fingers
     - FA_MIRROR devices
     - PP_AND_FA devices
     - Allowance and columns
     - Family width
   * - 300/420, 375/525 or 450/630 nm
     - 1
     - 1
     - 11
     - 12
     - 1 + 3
     - 16 (7.68 um)
   * - any of these
     - 1
     - 2
     - 12
     - 13
     - 1 + 3
     - 17
   * - any of these
     - 1
     - 3
     - 13
     - 13
     - 1 + 3
     - 17
   * - any of these
     - 2
     - 1
     - 14
     - 14
     - 1 + 3
     - 18
   * - any of these
     - 2
     - 2 or 3
     - 15 or 16
     - 15 or 16
     - 1 + 3
     - 19 or 20

The carry width does not move any strip, because a strip's length is set by its gate and contact pitch
alone. The candidates place every CO finger in the bottom row. At the committed sizes FA_MIRROR's
devices take 14 pitches, and it draws in 16 pitches at the least, so it has no spare pitch left.

The family is 16 pitches wide, from PP_AND_FA with one finger on its carry stage's CI stack and on its
CO inverter. The partial-product cells keep those single fingers, because their rows pass the carries
down a column of the tile and are not its critical path. With two CI fingers, as FA_MIRROR draws them,
PP_AND_FA would need 18 pitches, as the table shows. In that study the AND gate is a NAND2 of 300/300 nm (the unit rule's 210 nm PMOS is narrower than a contact
needs) and an inverter of 450/630 nm. At 12 pitches PP_AND_FA's strips are, left to right, the CO
inverter and the AND inverter sharing a rail node (0.31 to 1.63 um) and the carry stage with the S
inverter (1.84 to 5.17 um) in the bottom row, and the sum stage with the NAND2 sharing its right rail
node (0.31 to 5.055 um) in the top row. FA_MIRROR at the unit rule would have four spare pitches in the
family width, and it spends them on its carry path.

Partial-product gates
---------------------

PP_AND_FA and PP_NAND_FA hold FA_MIRROR's adder at the widths of the table above, with one finger of
the CI stack and of the CO inverter (section `Family width`_). Their partial-product gates were first
sized by the same rule: the NAND2's series NMOS are two units wide and its parallel PMOS one unit, each
multiplied by the drive the gate needs, and P/N is 1.4. This section gives that first sizing. Both
NAND2s are now drawn at 450/420 nm, from the sweep of drawn variants in `Partial-product gate
sizing`_.

In PP_AND_FA the NAND2 drives only the inverter's gate, inside the slice, so it keeps the unit rule:
300 nm NMOS and a 210 nm PMOS, drawn 300 nm wide because a contact needs that much diffusion. The
inverter drives PP, the adder's X input, and is three units (450/630 nm) like the adder's output
inverters.

In PP_NAND_FA the NAND2 drives PP itself. The load on PP is the adder's X gates (1.65 um of NMOS and
2.31 um of PMOS: the carry stage's two 450/630 nm devices, the sum stage's 450/630 nm series device and
its 300/420 nm parallel one), about 6.1 fF by the gate capacitances of ``gatecap.sp``, and 5.51 fF of
extracted wiring, about 21 unit inverters in all. By the rule, a NAND2 that drives this load as the
three-unit inverter of PP_AND_FA does is 900/630 nm. One finger holds at most 450 nm of NMOS below the
lowest lane's poly contacts (Cnt.e), and a second finger does not fit, because the top row would then
end at 7.735 um, past the 7.37 um that NW.c allows. The NMOS is therefore 450 nm, and the PMOS was
chosen by ``python3 bench/sizing/pp_nand.py``, which draws PP_NAND_FA at each size, extracts it, and
times A through PP to CO and SO with B and CI high, SI low and 5 fF on each output.

.. list-table:: PP_NAND_FA's NAND2 (``python3 bench/sizing/pp_nand.py`` on commit e8182a6; mean of the
   four A to CO and SO delays in ps, charge from VDD over both A edges in fC)
   :header-rows: 1

   * - NMOS/PMOS, nm
     - Delay, typical
     - Charge, typical
     - Product, typical
     - Delay, slow
     - Charge, slow
     - Product, slow
   * - 300/300
     - 425.6
     - 50.97
     - 21,690
     - 695.1
     - 45.51
     - 31,631
   * - 450/315
     - 397.1
     - 51.51
     - 20,454
     - 643.7
     - 46.02
     - 29,623
   * - 450/420
     - 377.6
     - 51.74
     - 19,536
     - 610.2
     - 46.23
     - 28,209
   * - 450/525
     - 365.5
     - 51.93
     - 18,980
     - 590.2
     - 46.41
     - 27,388
   * - 450/630
     - 357.4
     - 52.12
     - 18,629
     - 577.1
     - 46.58
     - 26,883

450/630 nm has the least delay and the least product at both corners, and it was drawn until the sweep
of `Partial-product gate sizing`_, which times every input change. The PMOS then
has the three units of the rule, and the rising PP edge the drive of PP_AND_FA's inverter. The falling
edge, through the two series NMOS, has half that drive. The wiring figure is ``python3
bench/sizing/wiring.py`` on the netlist that ``signoff run`` extracted on commit 8e2fc9b (``pp``). The
charge includes the 5 fF loads and is not compared with a hand calculation.

Sweep
-----

``make sweep`` (``bench/sizing/sweep.py``) draws each variant of FA_MIRROR with slicegen at the family
width, extracts it with ``signoff extract``, and runs ``slicechar compare`` on it at both corners (the
benches are described in doc/kit_comparison.rst). The variants are the carry stage at 300/420, 375/525
and 450/630 nm, the CO inverter in one to three fingers of 450/630 nm (further fingers in the top row,
or a second one in the bottom row), and two fingers of the carry stage's CI stack. The figure of merit
is the four-bit ripple's delay-energy product: the mean of the CI0 to CO3 rise and fall times the
energy per CI0 edge, from the supply and into CI0's pin. Delays in ps, energies in fJ, products in ps
fJ, from ``make sweep`` on commit 94aec02 (``build/sweep/report.txt``; the tree's uncommitted changes
were documents and the sign-off configuration).

.. list-table:: Sweep at typ_1p20V_25C
   :header-rows: 1

   * - Variant
     - Carry NMOS
     - CI fingers
     - CO fingers (bottom)
     - Ripple rise
     - Ripple fall
     - Energy per edge
     - Product
     - Slowest single change
   * - carry300_co1
     - 300
     - 1
     - 1 (1)
     - 781.7
     - 930.7
     - 93.83
     - 80,335
     - 351.6
   * - carry300_co2
     - 300
     - 1
     - 2 (1)
     - 813.8
     - 1027.6
     - 108.95
     - 100,313
     - 407.4
   * - carry300_co3
     - 300
     - 1
     - 3 (1)
     - 857.9
     - 1118.3
     - 118.72
     - 117,309
     - 460.1
   * - carry375_co1
     - 375
     - 1
     - 1 (1)
     - 715.9
     - 830.2
     - 95.31
     - 73,686
     - 322.9
   * - carry375_co2
     - 375
     - 1
     - 2 (1)
     - 725.0
     - 896.3
     - 110.41
     - 89,502
     - 366.8
   * - carry375_co3
     - 375
     - 1
     - 3 (1)
     - 753.3
     - 964.1
     - 119.99
     - 103,040
     - 410.2
   * - carry450_co1
     - 450
     - 1
     - 1 (1)
     - 666.4
     - 762.3
     - 96.78
     - 69,130
     - 303.4
   * - carry450_co2
     - 450
     - 1
     - 2 (1)
     - 658.5
     - 807.0
     - 111.93
     - 82,014
     - 339.3
   * - carry450_co3
     - 450
     - 1
     - 3 (1)
     - 674.6
     - 858.0
     - 121.36
     - 92,999
     - 375.5
   * - carry300_co2_bottom
     - 300
     - 1
     - 2 (2)
     - 805.7
     - 1025.1
     - 105.93
     - 96,966
     - 405.8
   * - carry375_co2_bottom
     - 375
     - 1
     - 2 (2)
     - 717.1
     - 892.9
     - 107.38
     - 86,438
     - 366.4
   * - carry450_co2_bottom
     - 450
     - 1
     - 2 (2)
     - 650.6
     - 803.1
     - 108.93
     - 79,178
     - 339.1
   * - carry300_ci2_co1
     - 300
     - 2
     - 1 (1)
     - 656.0
     - 734.9
     - 105.17
     - 73,147
     - 424.3
   * - carry375_ci2_co1
     - 375
     - 2
     - 1 (1)
     - 615.6
     - 668.7
     - 107.50
     - 69,036
     - 387.5
   * - carry450_ci2_co1
     - 450
     - 2
     - 1 (1)
     - 586.6
     - 625.2
     - 109.90
     - 66,588
     - 362.2

carry450_ci2_co1 has the least product at both corners (66,588 at the typical corner, 87,078 at
slow_1p08V_125C), and it is drawn. Counted from the supply alone, as on commit 9ab7ba3, it was the
least too (62,571 and 81,925). Every extra CO finger loses: a finger in the top row takes CO and COn
through longer wiring, and a second finger in the bottom row needs its own CO lane, which doubles the
CO wiring (0.86 to 1.79 fF). The two CI-stack fingers move the carry stage off tS, so S returns to tS
on a Metal3 jog and Sn runs 3.7 um on Metal3 to the S inverter. This is why the pick's slowest single
change (362.2 ps, an S edge) is longer than that of carry450_co1 (303.4 ps), which keeps the S drain on
tS. The sweep chooses by the ripple, because the ripple row is the multiplier's critical path.

Effort with the wiring counted
------------------------------

In logical-effort terms each slice of the ripple is two stages. The carry gate drives COn, which
carries the CO inverter, the sum stage's COn gate and the COn wiring. The CO inverter drives the next
slice's CI pin: its carry gate, its sum stage's CI gates, and the CI and CO wiring. With loads in units
of the unit inverter's input (0.550 fF, ``c_unit_inverter``) and each driver's strength in units of the
unit inverter's drive, the stage efforts are f1 = C(COn) / d(carry) and f2 = C(CI) / d(CO). The
extracted wiring is each net's total capacitance in the extracted netlist
(``python3 bench/sizing/wiring.py NETLIST FA_MIRROR CI con CO``, coupling counted in full), and the
gate capacitances are the per-um figures of ``gatecap.sp``.

.. list-table:: Stage efforts with the extracted wiring
   :header-rows: 1

   * - Figure
     - Unit rule (commit 4738452)
     - Drawn (commit 9ab7ba3)
   * - Carry gate drive, d(carry): two devices in series
     - 300 nm: 1 unit
     - 2 x 450 nm: 3 units
   * - CO inverter drive, d(CO)
     - 3 units
     - 3 units
   * - COn load: CO inverter, sum stage COn gates, wiring
     - 1.66 + 1.10 + 2.80 = 5.56 fF (10.1 units)
     - 1.66 + 1.10 + 4.09 = 6.85 fF (12.5 units)
   * - CI load: carry gate, sum stage CI gates, CI and CO wiring
     - 1.10 + 2.76 + 3.54 + 0.86 = 8.27 fF (15.0 units)
     - 3.32 + 2.76 + 3.72 + 0.86 = 10.65 fF (19.4 units)
   * - f1, f2
     - 10.1, 5.0
     - 4.2, 6.5
   * - Predicted delay per slice, tau (f1 + f2 + p_carry + p_inv)
     - 264 ps
     - 203 ps
   * - Ripple delay per slice in the sweep's benches, mean of rise and fall over four slices
     - 213 ps
     - 152 ps

At the unit rule the carry gate drives one unit into ten, so most of the delay lies in the first
stage. Widening the CI stack to 2 x 450 nm triples its drive and adds only 2.2 fF to CI, so f1 falls
from 10.1 to 4.2 while f2 rises from 5.0 to 6.5. The model over-predicts both delays, by 24 % and 34 %,
because it counts every coupling capacitance in full and takes p_carry from the unit-rule gate, so it is
used for the direction of the sizing and the sweep for its figures. It shows where the next gain lies:
at the pick f2 exceeds f1, so the CO inverter is now too small for its load, but in this floorplan each
further CO finger adds more wiring than it drives away. A floorplan that places the CO fingers beside
the CO pin without new lanes, or shorter CI and Sn wires, is the next step.

The unit rule
-------------

The first FA_MIRROR was sized by a unit rule, which the sum stage and the S inverter keep. Widths are
counted in units: the unit NMOS is the least Activ width (Act.a, 150 nm), and the unit PMOS is 1.4
times that (210 nm). A device in a series stack of depth d is d units wide, so that every pull network
drives like a unit inverter, and the CO and S inverters are 3 units wide. No device is one unit wide,
because the least stack depth in the cell is 2 and the output inverters are 3 units. The rule sizes the
slice from the least width up, for the loads of the next slice's gates alone, and its figures below
leave the wiring out. With the extracted wiring the unit-rule slice took 2.0 and 2.2 times the kit's
four-bit ripple (doc/kit_comparison.rst), which the sweep above corrects. ``make sizing`` reads
``cells/FA_MIRROR.cdl`` as drawn; the figures of this section come from its run on the unit-rule
schematic on commit b237484. On the drawn schematic, with the ripple deck swept on to 7.5 units, the
same driver gives without wiring 111.8 ps rising and 118.3 ps falling per slice at the drawn CO
inverter of 3 units, and its least delay, 104.4 ps, at 6.1 units (``make sizing`` on the tree of commit
ceb34b6 with that deck change, run once outside CI). The sweep of drawn variants found that extra CO
fingers lose once their wiring is extracted.

Measured figures
~~~~~~~~~~~~~~~~

Every figure of this section comes from one run of ``make sizing`` (``bench/sizing/sizing.py``) on commit
b237484, with
ngspice-45 and the kit models in ``/opt/pdk/ihp-sg13g2`` at the typical corner (``mos_tt``), 1.20 V and
25 C. The driver runs each deck of ``bench/sizing`` in its own folder under ``build/sizing`` and writes
``build/sizing/report.txt``. The name in the second column is the report line. The netlist of
FA_MIRROR used by ``effort.sp`` and ``ripple.sp`` is converted by the driver from
``cells/FA_MIRROR.cdl``.

.. list-table:: Device figures
   :header-rows: 1

   * - Figure
     - Report line
     - Value
     - Deck
   * - NMOS saturation current, W = 1 um, \|Vgs\| = \|Vds\| = 1.2 V
     - ``idsat_n_1000``
     - 401.1 uA/um
     - ``idsat.sp``
   * - PMOS saturation current, W = 1 um
     - ``idsat_p_1000``
     - 211.7 uA/um
     - ``idsat.sp``
   * - Current ratio N/P per um, W = 1 um
     - ``idsat_ratio_1000``
     - 1.895
     - ``idsat.sp``
   * - Square root of that ratio
     - ``idsat_ratio_1000_sqrt``
     - 1.377
     - ``idsat.sp``
   * - Current ratio per um at 150/210 nm, 300/420 nm, 450/630 nm
     - ``idsat_ratio_150_210`` and so on
     - 2.368, 1.837, 1.801
     - ``idsat.sp``
   * - FO4 chain, P/N ratio for equal rise and fall delay
     - ``fo4_ratio_equal_delay``
     - 1.535
     - ``pn_ratio.sp``
   * - FO4 chain, P/N ratio for the least mean delay
     - ``fo4_ratio_least_mean``
     - 1.461
     - ``pn_ratio.sp``
   * - FO4 mean delay, least sample of the sweep
     - ``fo4_mean_least_sample``
     - 71.41 ps
     - ``pn_ratio.sp``
   * - FO4 rise, fall and mean delay at P/N = 1.4
     - ``fo4_rise_at_1.4`` and so on
     - 72.08, 70.76, 71.42 ps
     - ``pn_ratio.sp``
   * - NMOS gate capacitance, charge over swing, W = 150 nm and 1 um
     - ``cg_n_150``, ``cg_n_1000``
     - 1.751, 1.686 fF/um
     - ``gatecap.sp``
   * - PMOS gate capacitance, charge over swing, W = 210 nm and 1 um
     - ``cg_p_210``, ``cg_p_1000``
     - 1.368, 1.427 fF/um
     - ``gatecap.sp``
   * - Cox times the drawn length, from the model's toxo
     - ``cox_l_n``, ``cox_l_p``
     - 2.004, 2.278 fF/um
     - model files
   * - Input capacitance of a unit inverter (150/210 nm)
     - ``c_unit_inverter``
     - 0.550 fF
     - ``gatecap.sp``
   * - Inverter time constant (300/420 nm inverter)
     - ``tau_inverter``
     - 13.51 ps
     - ``effort.sp``
   * - Parasitic delay of that inverter
     - ``p_inverter``
     - 0.96
     - ``effort.sp``
   * - Logical effort of the carry gate at CI
     - ``g_carry_measured``
     - 1.756
     - ``effort.sp``
   * - Parasitic delay of the carry gate at CI
     - ``p_carry_measured``
     - 3.47
     - ``effort.sp``

The saturation currents are read at the operating point. The P/N sweep (``pn_ratio.sp``) runs a chain
of five inverters, each four times the size of the one before, with the NMOS 450 nm wide (the width of
the output inverters) and the PMOS swept from 1.0 to 2.2 times that in steps of 0.1. The third stage is
measured at the 0.6 V points. The equal-delay ratio is interpolated between sweep points, and the
least-mean ratio is the vertex of a parabola through the least sample and its neighbours.

The gate capacitance is the charge delivered to the gate while it rises from 0 V to 1.2 V, divided by
the swing, with source, drain and bulk held at their rail (0 V for the NMOS, 1.2 V for the PMOS). The
deck also measures the 300, 450, 420 and 630 nm devices. The per-um figure stays within 4.2 % of the 1
um figure at every width, and within 1.6 % at the drawn widths of 300 nm and more. The mean over the
swing is 84 % (NMOS) and 63 % (PMOS) of Cox times the drawn length, because the channel holds little
charge below threshold. The unit tests check this ratio against the model's toxo on every ``make unit``.

The logical effort is measured in the usual way. For each electrical effort h from 1 to 6, a chain of
stages is simulated in which every stage drives h times its own input capacitance, and the mean of rise
and fall delay of a stage in the middle of the chain is fitted by a line in h. The reference is an
inverter of 300/420 nm, which has exactly the input capacitance of the carry gate's CI input, so that
neither figure depends on the model's behaviour at 150 nm. The slope ratio of carry gate to inverter is
the logical effort, and each intercept over the inverter's slope is a parasitic delay. The fit leaves at
most 0.05 ps (``effort_fit_residual``). The carry gate is held with X high and Y low, so that CI alone
switches COn.

Derivation
~~~~~~~~~~

P/N ratio
^^^^^^^^^

For an inverter chain with negligible wire load, the mean of rise and fall delay is least when the P/N
width ratio is about the square root of the N/P current ratio, and equal delay needs a larger ratio. The
saturation-current ratio at 1 um is 1.895, whose square root is 1.377. The FO4 sweep at the width of the
output inverters gives its least mean delay at 1.461 and equal delay at 1.535. At 1.4 the mean delay is
71.42 ps against 71.41 ps at the best sample. The ratio of 1.4 thus costs 0.01 ps and keeps the PMOS
widths on the 5 nm grid (210, 420 and 630 nm).

At 150 nm the kit's model gives the NMOS 37 % more current per um than at 1 um (548.9 against
401.1 uA/um), and the per-um ratio of a one-unit pair rises to 2.37. This does not enter the
derivation, because no device of FA_MIRROR is one unit wide. At the drawn pairs of 2 and 3 units the
ratio is 1.84 and 1.80.

Pin capacitances
^^^^^^^^^^^^^^^^

The driver counts the gates on each node of the ripple path from ``cells/FA_MIRROR.cdl`` and adds up
their capacitance from the measured per-um figures at each drawn width.

.. list-table:: Pin capacitances of the ripple path
   :header-rows: 1

   * - Load
     - Devices
     - Units counted
     - Capacitance
     - In unit inverters
   * - CI pin
     - MN/MP_CARRY_CI, MN/MP_SUM_CI, MN/MP_SUM_CIS
     - 7
     - 3.864 fF
     - 7.03
   * - Carry gate at CI
     - MN/MP_CARRY_CI
     - 2
     - 1.103 fF
     - 2.01
   * - Sum stage at COn
     - MN/MP_SUM_CON
     - 2
     - 1.103 fF
     - 2.01
   * - CO inverter
     - MN/MP_CO
     - k
     - k times 0.550 fF
     - k

Every PMOS is 1.4 times its NMOS partner and the gate capacitance per um changes little with width,
so the capacitances agree with the unit counts within 0.4 %.

Output inverter size
^^^^^^^^^^^^^^^^^^^^

With the carry gate sized to drive like a unit inverter, its logical effort at CI is its input
capacitance in units, 2. The stage efforts of the ripple path are then

* f1 = g (C_sum + k) / C_carry = 2 + k, for the carry gate driving the CO inverter and the sum
  stage's COn input
* f2 = C_CI / k = 7 / k, for the CO inverter driving the next slice's CI pin

The parasitic delays do not depend on k, so the path delay is least where f1 + f2 is least, at
k = sqrt(7) = 2.65. The driver evaluates the sum at every whole k from 1 to 8, and k = 3 is the least.
With the measured logical effort of 1.756 in place of 2, f1 = 1.756 (2 + k) / 2, the least lies at
k = 2.83, and k = 3 is again the best whole size.

.. list-table:: Stage efforts (``make sizing``, derived from ``gatecap.sp`` and ``effort.sp``)
   :header-rows: 1

   * - Carry gate effort
     - Least k
     - f1 at k = 3
     - f2 at k = 3
     - f1 + f2 at k = 2, 3, 4
   * - counted, 2.006
     - 2.65
     - 5.01
     - 2.34
     - 7.52, 7.35, 7.76
   * - measured, 1.756
     - 2.83
     - 4.38
     - 2.34
     - 7.02, 6.72, 7.01

At k = 3 the carry gate bears a stage effort of about 4.4 to 5 and the CO inverter about 2.3. The two
stage efforts are not equal at the optimum, because the sum stage's COn input is a branch off the
ripple path whose load does not grow with k.

Ripple check
^^^^^^^^^^^^

``ripple.sp`` chains five FA_MIRROR slices with X high and Y low, so that CO follows CI, and measures
the CI to CO delay of the third slice while the CO inverter of every slice is swept from 1.5 to 4.5
units in steps of 0.5 (on commit b237484; the deck now sweeps on to 7.5 units).

.. list-table:: Ripple delay per slice, mean of rise and fall (``make sizing``, ``ripple.sp``)
   :header-rows: 1

   * - k (units)
     - 1.5
     - 2
     - 2.5
     - 3
     - 3.5
     - 4
     - 4.5
   * - Delay (ps)
     - 157.4
     - 152.3
     - 149.9
     - 149.5
     - 150.4
     - 152.3
     - 154.8

The least delay lies at k = 2.90 (``ripple_k_least``), and the drawn size of 3 units is the least
sample. At k = 3 the rising edge takes 133.9 ps and the falling edge 165.0 ps. On the falling edge
COn rises through two PMOS in series, and at a P/N ratio of 1.4 a 420 nm PMOS carries 76 % of the
current of its 300 nm NMOS partner (``idsat.sp``). The delay predicted from the effort figures,
tau (f1 + p_carry + f2 + p_inv) with the measured g, is 150.8 ps (``ripple_delay_drawn_predicted``).

Not measured
------------

* The unit-rule figures come from the typical corner at 1.20 V and 25 C alone, on the netlist of
  ``cells/FA_MIRROR.cdl`` with the kit's pre-layout junction areas and no wiring. The sweep and the
  kit comparison use extracted netlists at both corners, with capacitance but no wire resistance.
* The S pins carry no load in ``ripple.sp``. The size of the S inverter is not derived here, because
  its load lies outside the slice, and the sweep holds no S inverter fingers. It is drawn at 3 units
  like the CO inverter.
* The efforts of the X and Y inputs were not measured, and the sum stage was not swept.
* PP_AND_FA's family width comes from device placement with a counted wiring allowance. PP_AND_FA and
  PP_NAND_FA are drawn in it (doc/manual.rst), with columns at other places than the allowance counted.
* ``pp_nand.py`` timed the partial-product gate only from A with B, CI and SI held, and at the NAND2 of
  PP_NAND_FA alone. Both gates are swept over every input change in `Partial-product gate sizing`_.
* The current ratio is a ratio of saturation currents, which includes velocity saturation, and not a
  measurement of carrier mobility.
* The gate capacitance is taken with source and drain at their rail, so it holds no Miller charge. The
  logical-effort and ripple benches include that charge, because they switch real gates.

FA_AMA2 sizing
==============

Design
------

FA_AMA2 is the approximate mirror adder 2 of Exploring Techniques for Optimizing the Energy Efficiency
of Multiplier Circuits, section 4.1, with the slice's X, Y and CI as the adder's A, B and Cin. Its carry
is CO = X, and its sum is 1 only for A B Cin = 001, 011 and 111, so S = CI.(X' + Y). The circuit is a
restoring static CMOS gate set of 12 transistors:

* the X inverter, which drives COn = X'
* the CO inverter, which drives CO from COn
* the sum stage, which drives Sn from CI, COn and Y: CI in series with COn and Y in parallel below Sn,
  and CI in parallel with COn and Y in series above it
* the S inverter, which drives S from Sn

The dissertation counts 15 transistors for its AMA2, built from one inverter on A for the carry and the
SMA sum stage. This slice needs 12, because the reduced sum function is built as its own complex gate
of six transistors on CI, Y and the X inverter's output, and the CO and S inverters restore both
outputs. The X inverter is drawn in two fingers, so the layout holds 14 transistors.

Because CO = X, no carry ripples through a row of FA_AMA2. The longest path of a row runs from the X
input of one slice through its X and CO inverters, the Metal3 wire to the next slice's CI, and that
slice's sum stage and S inverter. In an array of ripple slices, S then drives the Y input of the slice
below. The sweep below chooses the sizes for the least delay-energy product of that path.

.. list-table:: FA_AMA2 widths, L = 130 nm
   :header-rows: 1

   * - Devices
     - NMOS
     - PMOS
     - Fingers
   * - X inverter, MN/MP_XI
     - 450 nm
     - 630 nm
     - 2
   * - CO inverter, MN/MP_CO
     - 450 nm
     - 630 nm
     - 1
   * - Sum stage CI devices, MN/MP_SUM_CI
     - 450 nm
     - 450 nm
     - 1
   * - Sum stage COn and Y devices, MN/MP_SUM_CON, _Y
     - 450 nm
     - 630 nm
     - 1
   * - S inverter, MN/MP_S
     - 450 nm
     - 630 nm
     - 1

The unit rule of FA_MIRROR gives the starting point: a P/N ratio of 1.4 from the measured current
ratio, each stack device as many units wide as its stack is deep, and 3 units for the inverters. The
sum stage's NMOS are in stacks of depth 2 (300 nm), its COn and Y PMOS in a stack of depth 2 (420 nm),
and its CI PMOS alone (210 nm, drawn 300 nm, the least width that holds a contact). The chosen sum
stage is 1.5 times that rule, with the CI PMOS as wide as its NMOS, because 450 nm is the widest NMOS
that one finger holds below the channel's lowest lane.

Sweep
-----

``make sweep-ama2`` (``bench/sizing/ama2_sweep.py``) draws each variant with slicegen at the family
width, extracts it with ``signoff extract``, and simulates the extracted netlist in one ngspice run at
each corner. The deck chains three slices. The first slice's X rises and falls on a 40 ps ramp with its
CI and Y low, its CO drives the second slice's CI, the second slice's X is low so that its S follows
CI, and that S drives the Y of a third slice whose X and CI are high. Delays run from the middle of the
X ramp to each output's mid-swing. The energy per X edge is the supply's charge over both edges, plus
the charge that the X pin takes on its rising edge, times the supply, over two. The figure of merit is
the mean of the X-to-S rise and fall of the second slice times that energy. The variants are one or
two fingers of the X inverter and of the CO inverter, with the sum stage at the unit rule and at 1.5
times it. Delays in ps, energies in fJ, products in ps fJ, from ``make sweep-ama2`` on commit 518c3ce
(``build/ama2_sweep/report.txt``).

.. list-table:: FA_AMA2 sweep at typ_1p20V_25C, with the product at slow_1p08V_125C
   :header-rows: 1

   * - Variant
     - X fingers
     - CO fingers
     - Sum stage
     - X to CO rise, fall
     - X to S rise, fall
     - Energy per edge
     - Product
     - Product, slow
   * - co1_x1_sum_unit
     - 1
     - 1
     - unit
     - 77.3, 85.6
     - 207.4, 205.5
     - 25.49
     - 5,264
     - 6,895
   * - co2_x1_sum_unit
     - 1
     - 2
     - unit
     - 81.7, 93.2
     - 207.5, 211.0
     - 28.55
     - 5,974
     - 7,835
   * - co1_x2_sum_unit
     - 2
     - 1
     - unit
     - 59.7, 63.0
     - 189.3, 181.2
     - 27.56
     - 5,105
     - 6,672
   * - co2_x2_sum_unit
     - 2
     - 2
     - unit
     - 59.9, 65.6
     - 184.5, 180.9
     - 30.72
     - 5,612
     - 7,337
   * - co1_x1_sum_wide
     - 1
     - 1
     - 1.5 times
     - 80.9, 89.8
     - 194.7, 193.7
     - 27.30
     - 5,302
     - 6,861
   * - co2_x1_sum_wide
     - 1
     - 2
     - 1.5 times
     - 84.6, 96.6
     - 193.5, 198.7
     - 30.37
     - 5,957
     - 7,709
   * - co1_x2_sum_wide
     - 2
     - 1
     - 1.5 times
     - 62.2, 65.4
     - 175.7, 168.0
     - 29.38
     - 5,048
     - 6,505
   * - co2_x2_sum_wide
     - 2
     - 2
     - 1.5 times
     - 61.7, 67.5
     - 169.7, 166.9
     - 32.54
     - 5,476
     - 7,059

co1_x2_sum_wide has the least product at both corners, and it is drawn. Its path to the S of the
slice below takes 283.5 ps rising and 294.9 ps falling at the typical corner. The spare pitches of the
family width go to the X inverter's second finger, which drives COn, the first stage of the carry
path. A second CO finger loses at every point, because CO carries only 0.85 fF of its own wiring, the
next slice's 1.71 fF of CI wiring and 1.40 fF of CI gates, which one finger of 3 units drives with a
stage effort of 2.4. Almost two thirds of the X-to-S delay lies in the sum stage and the S inverter, which is why the
wider sum stage gains.

The floorplan was changed once on the way. A first layout (commit 5e294dd) placed the S inverter in the
bottom half, so that the sum stage drove a long Metal2 column down to it. That layout was
measured only by a version of the sweep script that was never committed, so its figures are not
given here. The drawn layout puts
the S inverter beside the sum stage and runs S down its own column, so Sn carries 2.03 fF and the
S inverter drives the 2.00 fF of S wiring.

Effort with the wiring counted
------------------------------

The first two stages of the path are compared with a logical-effort calculation, with the gate capacitances of
``gatecap.sp`` at 1 um (1.686 fF/um NMOS, 1.427 fF/um PMOS), the unit inverter's 0.550 fF, and each net's
extracted capacitance from ``python3 bench/sizing/wiring.py NETLIST FA_AMA2 CI CO con sn S Y X`` on the
drawn variant's netlist of that sweep (coupling counted in full).

.. list-table:: X to CO of the drawn variant at typ_1p20V_25C
   :header-rows: 1

   * - Figure
     - Value
   * - COn load: CO inverter, sum stage COn gates, wiring
     - 1.658 + 1.658 + 3.019 = 6.335 fF (11.5 units)
   * - X inverter drive, two fingers of 3 units
     - 6 units, f1 = 1.92
   * - CO load: CO wiring, the next slice's CI wiring and CI gates
     - 0.850 + 1.712 + 1.401 = 3.963 fF (7.2 units)
   * - CO inverter drive
     - 3 units, f2 = 2.40
   * - Predicted delay, tau (f1 + f2 + 2 p_inv), with tau = 13.51 ps and p_inv = 0.96
     - 84.3 ps
   * - Measured, mean of rise and fall
     - 63.8 ps

The model over-predicts by 32 %, as it did for FA_MIRROR (24 % and 34 %), because it counts every
coupling capacitance in full and the X input is an ideal 40 ps ramp. The energy is checked the same way.
The nets that switch on an X edge carry, with the gates on them and their extracted wiring, 6.12 fF (the
first slice's X), 6.34 fF (its COn), 3.96 fF (CO to CI), 3.68 fF (the second slice's Sn), 4.35 fF (its S
with the third slice's Y), 3.68 fF (the third slice's Sn) and 2.00 fF (its S), 30.1 fF in all. Half of
C V squared per edge is 21.7 fJ against the 29.38 fJ measured. The hand figure leaves out the
diffusion capacitance and the current that flows through both networks while an input ramps. The sweep's
bench itself is tested on a stub of ideal switches with known resistances and capacitances
(``bench/sizing/test_ama2_sweep.py``), whose rise and fall delays and energy it must give within 3 % of
the calculated values.

Not measured
------------

* The S inverter was not swept. Its load, the S wiring and the Y gates of the slice below, lies partly
  outside the slice.
* The sum stage's CI PMOS was not swept apart from its NMOS, and the sum stage's Y input was not sized
  for the path from row to row, which the sweep reports but does not weigh.
* The X input is an ideal ramp. The slice that drives X in a tile is not modelled.
* No Monte Carlo run was made, and the sweep's variants were not characterised.

Partial-product gate sizing
===========================

Design
------

PP_AND_FA forms PP = A.B with a NAND2 and an inverter, and PP_NAND_FA forms PP = NOT (A.B) with a NAND2
alone (doc/manual.rst, section Partial-product slices). PP drives the X input of FA_MIRROR's adder,
which is drawn at the widths of `FA_MIRROR sizing`_ with one finger of the CI stack and of the CO
inverter. The adder is the same in both cells and is not changed here. The gate is sized for the least
product of the slowest single-input change and the energy per input change over the 64-step walk of
``slicechar compare`` (doc/kit_comparison.rst, section Partial-product cells). The kit reference's
figures are fixed at each corner, so this product orders the variants as ``delay_energy_ratio`` does.

.. list-table:: Partial-product gate widths, L = 130 nm
   :header-rows: 1

   * - Cell
     - Devices
     - NMOS
     - PMOS
     - Fingers
   * - PP_AND_FA
     - NAND2, MN/MP_NAND_A, _B
     - 450 nm
     - 420 nm
     - 1
   * - PP_AND_FA
     - inverter, MN/MP_PP
     - 450 nm
     - 630 nm
     - 1
   * - PP_NAND_FA
     - NAND2, MN/MP_NAND_A, _B
     - 450 nm
     - 420 nm
     - 1

Each NMOS stands at the 450 nm that one finger holds below the lowest lane's poly contacts (Cnt.e), and
each PMOS may be up to 635 nm wide. A second finger of either NAND2 runs the top row from 2.12 to
7.885 um, past the 7.37 um that NW.c allows at the right side. A second inverter finger in PP_AND_FA
puts the PP drain between the two fingers, 0.195 um from the NAND2's output column on Metal2, where
M2.b needs 0.21 um. The inverter already stands as far left as Activ spacing to the S drain allows, and
both rows are placed from tS, so a wider slice does not help (slicegen gave the same refusal at 17
pitches, tried once outside the tests). slicegen refuses each of these by its key
(``PP_AND_FA.nand.fingers``, ``PP_AND_FA.inverter.fingers`` and ``PP_NAND_FA.nand.fingers``).

Sweep
-----

``make sweep-pp`` (``bench/sizing/pp_sweep.py``) writes each variant's sizes into a copy of
``spec/sizes.toml``, draws the cell with ``slicegen views --cell``, writes the schematic with the
variant's widths, extracts it with ``signoff extract``, and runs ``slicechar compare`` on the netlist and
the variant's LEF at both corners against kit cells extracted once. A variant that slicegen refuses by a
key of its cell is reported as refused, and any other failure stops the sweep. Delays in ps, energies
in fJ, products in ps fJ, from ``make sweep-pp`` on commit 86076fb (``build/pp_sweep/report.txt``). A
second run on commit 57102ea, which draws the pick, gave the same report line for line. The energy
counts the supply and the input pins. The gate column gives NMOS/PMOS in nm, the NAND2 first.
Step 41 is B rising from A = 1, B = 0, SI = 0, CI = 1, and step 44 is B falling back to it.

.. list-table:: PP_AND_FA sweep
   :header-rows: 1

   * - NAND2, inverter
     - Slowest, typical
     - Energy, typical
     - Product, typical
     - Slowest, slow
     - Energy, slow
     - Product, slow
     - Slowest change
   * - 300/300, 450/630 (before)
     - 501.5
     - 20.51
     - 10,286
     - 824.5
     - 16.50
     - 13,605
     - step 41, SO falling
   * - 300/420, 450/630
     - 504.0
     - 20.59
     - 10,376
     - 829.0
     - 16.56
     - 13,727
     - step 41
   * - 375/420, 450/630
     - 486.9
     - 20.65
     - 10,052
     - 797.4
     - 16.61
     - 13,243
     - step 41
   * - 450/300, 450/630
     - 486.4
     - 20.63
     - 10,036
     - 793.8
     - 16.60
     - 13,177
     - step 44, SO rising
   * - 450/420, 450/630 (drawn)
     - 474.2
     - 20.70
     - 9,818
     - 774.6
     - 16.66
     - 12,902
     - step 41
   * - 450/525, 450/630
     - 475.7
     - 20.77
     - 9,878
     - 777.4
     - 16.71
     - 12,989
     - step 41
   * - 450/630, 450/630
     - 477.2
     - 20.83
     - 9,941
     - 780.0
     - 16.76
     - 13,070
     - step 41
   * - 300/300, 300/420
     - 529.6
     - 20.33
     - 10,765
     - 871.5
     - 16.36
     - 14,254
     - step 41
   * - 300/300, 375/525
     - 512.2
     - 20.42
     - 10,460
     - 842.1
     - 16.43
     - 13,834
     - step 41
   * - 300/300, 450/450
     - 528.8
     - 20.43
     - 10,805
     - 869.8
     - 16.44
     - 14,299
     - step 41
   * - 450/420, 375/525
     - 485.8
     - 20.62
     - 10,016
     - 794.2
     - 16.58
     - 13,171
     - step 41
   * - 300/300, two inverter fingers
     - refused
     -
     -
     -
     -
     -
     - PP and PPN 0.195 um apart (M2.b)
   * - 300/300 in two fingers, 450/630
     - refused
     -
     -
     -
     -
     -
     - top row to 7.885 um (NW.c)

.. list-table:: PP_NAND_FA sweep
   :header-rows: 1

   * - NAND2
     - Slowest, typical
     - Energy, typical
     - Product, typical
     - Slowest, slow
     - Energy, slow
     - Product, slow
     - Slowest change
   * - 300/300
     - 497.8
     - 19.24
     - 9,579
     - 825.3
     - 15.49
     - 12,781
     - step 41, SO rising
   * - 300/420
     - 500.4
     - 19.32
     - 9,670
     - 829.8
     - 15.55
     - 12,903
     - step 41
   * - 300/630
     - 504.7
     - 19.46
     - 9,820
     - 837.4
     - 15.66
     - 13,110
     - step 41
   * - 375/420
     - 467.0
     - 19.39
     - 9,056
     - 768.2
     - 15.60
     - 11,986
     - step 41
   * - 375/525
     - 468.8
     - 19.45
     - 9,119
     - 771.3
     - 15.66
     - 12,076
     - step 41
   * - 375/630
     - 470.5
     - 19.52
     - 9,186
     - 774.5
     - 15.71
     - 12,164
     - step 41
   * - 450/300
     - 491.7
     - 19.38
     - 9,527
     - 802.7
     - 15.59
     - 12,514
     - step 44, SO falling
   * - 450/420 (drawn)
     - 444.3
     - 19.45
     - 8,644
     - 723.9
     - 15.65
     - 11,332
     - step 44 (typical), step 41 (slow)
   * - 450/525
     - 443.4
     - 19.53
     - 8,657
     - 726.5
     - 15.71
     - 11,411
     - step 41
   * - 450/630 (before)
     - 444.8
     - 19.59
     - 8,715
     - 729.2
     - 15.76
     - 11,493
     - step 41
   * - 450/630 in two fingers
     - refused
     -
     -
     -
     -
     -
     - top row to 7.885 um (NW.c)

In both cells the slowest change is B with A high and CI high, which turns PP over and SO with it. On
B's rising edge the NAND2 pulls its output down through two NMOS in series, so the NMOS width sets that
edge, and a wider NAND2 PMOS only loads the node. On B's falling edge one PMOS pulls it up. At 450 nm of
NMOS a PMOS of 420 nm makes both edges about equally slow, and at 300 nm the falling edge of B takes
over. Over the NAND2 widths swept the energy per change moves by at most 0.35 fJ (1.8 %), while the
slowest change moves by up to 30 ps (6 %) in PP_AND_FA and 61 ps (12 %) in PP_NAND_FA, so the product
follows the delay. In PP_AND_FA a smaller inverter saves 0.08 to 0.18 fJ and costs 11 to 28 ps, because
PP carries 11.3 fF of gates and wiring.

450/420 nm has the least product of each cell at both corners, and it is drawn in both. In PP_NAND_FA
the pick leads 450/525 nm by 0.2 % and the former 450/630 nm by 0.8 % at the typical corner.

.. list-table:: Ratios to the kit reference before and after (``make sweep-pp`` on commit 86076fb, and
   ``signoff sim signoff/tunedslice.toml kit_comparison_PP_AND_FA`` and ``..._PP_NAND_FA`` on commit
   9f9461f, which gave the same figures for the drawn sizes)
   :header-rows: 1

   * - Cell, corner
     - Slowest, before
     - Slowest, after
     - Energy, before
     - Energy, after
     - Delay-energy, before
     - Delay-energy, after
   * - PP_AND_FA, typ_1p20V_25C
     - 1.5410
     - 1.4570
     - 0.8267
     - 0.8345
     - 1.2739
     - 1.2159
   * - PP_AND_FA, slow_1p08V_125C
     - 1.5935
     - 1.4970
     - 0.8285
     - 0.8364
     - 1.3202
     - 1.2520
   * - PP_NAND_FA, typ_1p20V_25C
     - 1.5722
     - 1.5706
     - 0.7966
     - 0.7909
     - 1.2525
     - 1.2422
   * - PP_NAND_FA, slow_1p08V_125C
     - 1.6225
     - 1.6107
     - 0.7981
     - 0.7927
     - 1.2950
     - 1.2769

PP_AND_FA's energy ratio rises by 0.008 and stays above the row's 0.8. PP_NAND_FA's stays below it.

Checks
------

``python3 bench/sizing/pp_path.py NETLIST --cell CELL --corner CORNER`` times step 41 and its return in
a deck of its own: A and CI high, SI low, B rising and falling on the walk's 40 ps ramp, 5 fF on CO and
SO, and the crossings of the NAND2's output, PP and SO at mid-supply. It was run on commit 762d29f on
the extracted netlists of the sweep. Its B to SO delay agrees with the walk's slowest change within
1.2 %, which checks the sweep's delay figure with a second simulation.

.. list-table:: B to SO, second simulation against the walk (ps)
   :header-rows: 1

   * - Variant
     - Corner
     - ``pp_path.py``, B rising
     - ``pp_path.py``, B falling
     - Walk's slowest change
   * - PP_AND_FA 300/300, 450/630
     - typical
     - 507.0
     - 484.1
     - 501.5 (step 41)
   * - PP_AND_FA 300/300, 450/630
     - slow
     - 833.4
     - 789.2
     - 824.5 (step 41)
   * - PP_AND_FA 450/420, 450/630
     - typical
     - 479.7
     - 461.7
     - 474.2 (step 41)
   * - PP_AND_FA 450/420, 450/630
     - slow
     - 783.3
     - 750.3
     - 774.6 (step 41)
   * - PP_NAND_FA 450/630
     - typical
     - 444.9
     - 401.4
     - 444.8 (step 41)
   * - PP_NAND_FA 450/420
     - typical
     - 442.1
     - 444.1
     - 444.3 (step 44)
   * - PP_NAND_FA 450/420
     - slow
     - 724.0
     - 719.8
     - 723.9 (step 41)

The gate's two stages of PP_AND_FA are compared with a logical-effort calculation at the typical corner, with
tau = 13.51 ps, p_inv = 0.96 and the unit inverter's 0.550 fF (as in FA_AMA2 sizing, section Effort
with the wiring counted), the gate capacitances of ``gatecap.sp`` at 1 um (1.686 fF/um NMOS,
1.427 fF/um PMOS), and the wiring of ``python3 bench/sizing/wiring.py NETLIST PP_AND_FA ppn pp`` on the
netlists of the sweep (coupling counted in full). The NAND2's drive is taken apart for each edge, the
falling one from the two NMOS in series (one unit at 300 nm each, 1.5 units at 450 nm) and the rising
one from a single PMOS (1.43 units at 300 nm, 2 units at 420 nm), and the parasitic delay of the NAND2
is taken as 2 p_inv.

.. list-table:: PP_AND_FA's gate at typ_1p20V_25C, mean of the two B edges
   :header-rows: 1

   * - Figure
     - 300/300, 450/630
     - 450/420, 450/630
   * - PPN load: inverter gates and wiring
     - 1.658 + 2.413 = 4.07 fF (7.40 units)
     - 1.658 + 2.415 = 4.07 fF (7.41 units)
   * - NAND2 stage, tau (mean effort + 2 p_inv)
     - 13.51 (6.29 + 1.92) = 110.9 ps
     - 13.51 (4.32 + 1.92) = 84.3 ps
   * - NAND2 stage, ``pp_path.py``
     - 69.7 ps
     - 54.4 ps
   * - PP load: the adder's X gates and wiring
     - 6.078 + 5.175 = 11.25 fF
     - 6.078 + 5.171 = 11.25 fF
   * - Inverter stage, tau (h + p_inv) with h = 11.25 / 1.658 = 6.79
     - 104.6 ps
     - 104.6 ps
   * - Inverter stage, ``pp_path.py``
     - 82.6 ps
     - 73.9 ps

The model over-predicts the inverter stage by 27 % and 41 %, as it did for FA_MIRROR and FA_AMA2, and
the NAND2 stage by 59 % and 55 %. The estimate for the NAND2 stage rests on the assumed parasitic delay
and on a series pair that drives like one device of half the width, neither of which was measured. The
ratio of the two variants' NAND2 stages is 0.76 calculated and 0.78 simulated, so the model gives the
gain that the sweep picks. The inverter stage gains 8.6 ps at the pick though its size is unchanged,
because the NAND2 now gives it a faster input edge. Of the 479.7 ps from B to SO at the pick, the gate
takes 131 ps and the adder, from PP through COn and Sn to SO, 348 ps. The sweep cannot move the larger
part.

The energy is checked on the step from 300/420 to 450/420 nm of the NAND2, which adds 150 nm of NMOS
gate to the A and B pins, 0.253 fF on each. Each input rises 8 times in the 64 steps, so the input pins
take 8 x 2 x 0.253 fF x (1.2 V) squared / 64 = 0.091 fJ more per change, calculated. The sweep gives 0.067 fJ in
PP_AND_FA (4.085 to 4.152 fJ) and 0.066 fJ in PP_NAND_FA (4.251 to 4.317 fJ). The calculated figure counts the
gate capacitance with source and drain at their rail, which the series device of a NAND2 does not see
in every state.

Not measured
------------

* The adder was not changed. Most of the slowest change lies in it, from PP through COn and Sn to SO.
* The walk changes one input at a time. A and B arriving together, and a column of partial-product
  cells driving each other, are not timed.
* The hand check covers the delay of the gate's stages at the typical corner and the input energy of
  one step of the NAND2. The supply energy of the variants is compared with no hand figure.
* The widths of 635 nm PMOS and of NMOS between the swept points were not tried.

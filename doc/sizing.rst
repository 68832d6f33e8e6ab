FA_MIRROR sizing
================

Design
------

FA_MIRROR is a 28-transistor mirror adder. Its carry stage drives COn from X, Y and CI, its sum stage
drives Sn from X, Y, CI and COn, and two inverters give CO and S. Every device has the kit's least gate
length of 130 nm. Widths are counted in units: the unit NMOS is the least Activ width (Act.a, 150 nm),
and the unit PMOS is 1.4 times that (210 nm). A device in a series stack of depth d is d units wide, so
that every pull network drives like a unit inverter, and the CO and S inverters are 3 units wide. The
widths are set in ``crates/slicegen/src/sizing.rs`` and written in ``cells/FA_MIRROR.cdl``.

The slice is sized from the least width up because the loads on its critical path are the gates of the
next slice. When every gate of a ripple chain grows by the same factor, its loads grow with it, so the
delay stays nearly the same while area, input capacitance and switching energy grow. The least unit
therefore gives the smallest slice for the delay that the topology allows. Note that no device is
drawn one unit wide, because the least stack depth in the cell is 2 and the output inverters are 3
units.

The critical path of a ripple adder is CI to COn (carry gate) to CO (inverter) to the CI pin of the
next slice. The size of the CO inverter is the one free choice on that path, and it is set by logical
effort from the figures below.

Measured figures
----------------

Every figure in this document comes from one run of ``make sizing`` (``bench/sizing/sizing.py``) on commit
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
----------

P/N ratio
~~~~~~~~~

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
~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

``ripple.sp`` chains five FA_MIRROR slices with X high and Y low, so that CO follows CI, and measures
the CI to CO delay of the third slice while the CO inverter of every slice is swept from 1.5 to 4.5
units in steps of 0.5.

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

Widths
------

.. list-table:: FA_MIRROR widths, L = 130 nm
   :header-rows: 1

   * - Devices
     - Stack depth
     - Units
     - NMOS
     - PMOS
   * - Carry stage, MN/MP_CARRY_CI, _X, _Y, _XS, _YS
     - 2
     - 2
     - 300 nm
     - 420 nm
   * - Sum stage parallel group, MN/MP_SUM_X, _Y, _CI
     - 2
     - 2
     - 300 nm
     - 420 nm
   * - Sum stage COn device, MN/MP_SUM_CON
     - 2
     - 2
     - 300 nm
     - 420 nm
   * - Sum stage series chain, MN/MP_SUM_CIS, _XS, _YS
     - 3
     - 3
     - 450 nm
     - 630 nm
   * - CO inverter, MN/MP_CO
     - 1
     - 3
     - 450 nm
     - 630 nm
   * - S inverter, MN/MP_S
     - 1
     - 3
     - 450 nm
     - 630 nm

Not measured
------------

* Only the typical corner at 1.20 V and 25 C was simulated.
* The benches use the netlist of ``cells/FA_MIRROR.cdl`` with the kit's pre-layout junction areas.
  Wiring capacitance, in particular the CO to CI connection between slices, is not included.
* The S pins carry no load in ``ripple.sp``. The size of the S inverter is not derived here, because
  its load lies outside the slice. It is drawn at 3 units like the CO inverter.
* The sum path, the efforts of the X and Y inputs and the switching energy were not measured.
* The current ratio is a ratio of saturation currents, which includes velocity saturation, and not a
  measurement of carrier mobility.
* The gate capacitance is taken with source and drain at their rail, so it holds no Miller charge. The
  logical-effort and ripple benches include that charge, because they switch real gates.

obringdelay
===========

obringdelay predicts the delay of a 10-stage FO3 chain of INVx2 and its jitter, the delay change for a supply step of 5% of nominal, from ngspice sweeps of the ASAP7 BSIM-CMG devices. The method is that of "CMOS Inverter Delay Model Using the Triangle-shaped Waveform of Output Current" (Deuk-Sung Choi), and equation numbers refer to that paper. The nominal supply and temperature of each flavour and corner are read from the header of the kit's NLDM Liberty. The triangle model is held to direct ngspice runs by ``signoff``.

Method
------

Three stage models are evaluated for every point. V is the supply, W the number of fins of a device type, and every current is the per-fin value times W. C_L includes the added load a stage, Cx. The chain has N = 10 stages.

Weighted Idsat, eq. (3):

.. math:: t_{PD} = \frac{C_L V}{2 k_{weight}} \left(\frac{1}{I_{DSATN}} + \frac{1}{I_{DSATP}}\right), \qquad D = N\, t_{PD}

Effective drive current, eq. (6), with I_eff = (I_H + I_L)/2 for each device type:

.. math:: t_{D,N} = \frac{C_L V}{2 I_{eff,N}}, \qquad t_{D,P} = \frac{C_L V}{2 I_{eff,P}}, \qquad D = \frac{N}{2}(t_{D,N} + t_{D,P})

Triangle current, eq. (12) and (13), with r_N = r_P = r:

.. math::

   t_{DPD} = 2 C_L \sqrt{\frac{V_{TAP}}{r W_N W_P K_N K_P (r V - V_{TAP})}}, \qquad
   t_{DPU} = 2 C_L \sqrt{\frac{V_{TAN}}{r W_N W_P K_N K_P (r V - V_{TAN})}}, \qquad
   D = \frac{N}{2}(t_{DPD} + t_{DPU})

A point with r V at or below V_TAN or V_TAP has no triangle solution and raises an error. Load, K and W must be positive.

================== ======================== ========= ============================================
Model              C_L                      Fitted    Data
================== ======================== ========= ============================================
weighted Idsat     C_L,meas + Cx            k_weight  training delays
effective current  C_L,meas + Cx            nothing   none, a pure prediction
triangle current   fitted C_L + Cx          r, C_L    training delays and training jitters together
================== ======================== ========= ============================================

Both fits are least squares in which each residual is divided by the allowance of its measured value. The triangle fit bounds r between 1.001 times the largest V_TA/V over the training points and 3.0, and C_L between 0.01 fF and 1 pF. It starts from r = min(max(0.9, 1.5 times that floor), 1.5) and C_L = 2 fF. k_weight has a closed-form solution and must come out positive.

The allowance of a measured value x is :math:`\max(0.05\,|x|,\ 2\ \mathrm{ps})`. The error ratio of a set of points is the largest, over the points, of each point's error divided by its own allowance:

.. math:: \rho = \max_i \frac{|D_{model,i} - D_{ngspice,i}|}{\max(0.05\,|D_{ngspice,i}|,\ 2\ \mathrm{ps})}

A ratio above 1 fails. Empty lists, lists of unequal length and non-finite values raise an error.

Device extraction
-----------------

``decks/iv.sp`` sweeps one fin (L = 20 nm) of the flavour's NMOS and PMOS (``nmos_rvt`` and ``pmos_rvt`` for R, ``_lvt`` for L, ``_slvt`` for SL) with the corner's model card (``7nm_TT.pm``, ``7nm_SS.pm``, ``7nm_FF.pm``) at the header's temperature. The PMOS has source and bulk at ground, with gate and drain driven negative. At each supply V of the device sweep grid, Id is swept against Vgs from 0 to V in 100 steps at Vds = V. A straight line through the 51 points from Vgs = V/2 to V gives K (the slope) and V_TA (the Vgs intercept), which is the alpha = 1 law of eq. (7):

.. math:: I_D = K\,(V_{GS} - V_{TA})

A sweep with the wrong number of points, or a slope that is not positive, is an error. Idsat is Id at Vgs = Vds = V, I_H is Id at Vgs = V and Vds = V/2, and I_L is Id at Vgs = V/2 and Vds = V (eq. (6)). All five quantities are per fin. Each is then fitted with a quadratic in V over the nine supplies, and every later step uses the smoothed values, so that the error of a delay changes slowly from one supply to the next and a jitter keeps its accuracy.

The kit's cell netlist is prepared for the OSDI model. The cell's subcircuit and its parasitic subcircuits are copied in dependency order, each MOSFET line is renamed from ``M`` to ``N``, and its ``W=`` parameter is dropped. The kit has no finger parameter, so W of a device type is the sum of ``nfin`` over every device line of that type in the cell (6 a type in INVx2, 24 in INVx8). A device line without ``nfin`` is an error.

Chain testbench
---------------

``decks/chain.sp`` drives the chain from an ideal ramp on ``in`` that starts to rise at 10 ps, reaches V 20 ps later, and falls back in 20 ps at the second edge time. Two shaping INVx2 stages (``xs1``, ``xs2``) turn it into a steady-state edge at ``n0``. Stages ``x1`` to ``x11`` run from ``n0`` to ``n11``, and ``xend`` loads ``n11``. Every driven node (``ns1`` and ``n0`` to ``n11``) carries the next stage, two side-load INVx2 (fanout 3) and the added load Cx to ground. The output pin of stage 5 (``n4`` to ``n5``) reaches ``n5`` through the zero-volt source ``vpin5``.

================ ==================================================================================
Figure           Definition
================ ==================================================================================
D                delay-threshold crossing at ``n0`` to the same at ``n10``, averaged over both input edges
first stage      ``n0`` to ``n1``, averaged over both edges
inner stage      ``n5`` to ``n6``, averaged over both edges
C_L,meas         charge out of the stage 5 output pin over one edge, divided by the supply
threshold pair   ``n4`` rising through V_TAN to ``n6`` rising through V_TAN, and the same at the delay threshold
================ ==================================================================================

The first and the inner stage delay must agree within 1% of the inner one, or the run is an error that gives both delays.

The delay threshold is the header's output threshold (50% in every ASAP7 header), and the header's input and output thresholds must be equal because every chain node is both. C_L,meas is the integral of the ``vpin5`` current over the rising and the falling output edge of stage 5, averaged and divided by the supply. It is the load that stage 5 drives at its pin: the three INVx2 inputs with their Miller charge, the wiring inside them, and Cx. Note that it leaves out the capacitance inside stage 5 on its own output net (drain junctions and the extracted parasitics), which the paper counts in C_L. The value used by the models is that of the training run at nominal supply with no added load.

The second input edge is placed at 10 ps + 20 ps + S and the run stops at that edge + 20 ps + S. S is 16 times an estimated stage delay (5 fF + Cx) V / (2 I_eff), with the smaller I_eff of the two device types. A point has settled when the first falling 50% crossing at ``n11``, plus D/5, comes before the second edge. Otherwise S is doubled and the point run again, at most three times, before it is an error.

The threshold study follows the paper's definition of t_DPD + t_DPU, from NMOS turn-on at one stage to the same event two stages later. The pull-down of stage 5 plus the pull-up of stage 6 is measured from ``n4`` rising through V_TAN to ``n6`` rising through V_TAN, with the smoothed V_TAN at the point's supply, and again at the delay threshold. The report gives the difference of the two sums in percent for every training and unseen chain run, with no bound.

Transients run with a 0.1 ps print step, ``reltol=1e-4`` and a 0.5 ps maximum step. The repeatability run uses ``reltol=1e-5`` and a 0.2 ps maximum step.

Grids
-----

Supplies are factors of the header's nominal supply V_nom, rounded to 1 uV. Jitter is taken downward, J(V) = D(V - 0.05 V_nom) - D(V).

==================== ============================================== ================ ========
Grid                 Supplies (times V_nom)                         Cx a stage       Points
==================== ============================================== ================ ========
device sweep         0.900 to 1.100 in steps of 0.025                none             9
training delays      0.90, 0.95, 1.00, 1.05, 1.10                    0, 2 fF          10
training jitters     adjacent training supplies, one step apart     0, 2 fF          8
unseen delays        0.925, 0.975, 1.025, 1.075                      0, 1, 2 fF       12
unseen delays        0.90, 0.95, 1.00, 1.05, 1.10                    1 fF             5
unseen jitters       0.975, 1.025, 1.075, each against 0.05 lower    0, 1, 2 fF       9
repeatability pair   1.025 against 0.975                             2 fF             1
==================== ============================================== ================ ========

Simulation layer
----------------

Deck templates in ``decks/`` are rendered with jinja2, and an undefined variable is an error. A session is one ``ngspice -b deck.sp`` process that runs a list of points inside its ``.control`` block and prints one or more ``result point=N name=value`` lines per point. It runs in its own folder (``build/runs/NAME``, or ``$SIGNOFF_DIR/runs/NAME`` inside signoff), which is emptied first and holds ``deck.sp``, ``ngspice.log`` and a ``.spiceinit`` with ``set num_threads=1`` and the ``osdi`` line for ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``. Sessions run side by side, as many as ``--jobs N`` (default one per CPU). Chain points are shared evenly between the jobs.

Results are cached by deck hash in ``build/cache/KEY.json``. The key is the SHA-256 of the rendered deck text and of the digests of the OSDI module and of every file the deck includes (the model card, and for the chain the cell netlist). A session found in the cache is not run. The signoff bench does not use the cache, so its runs are always made afresh.

There is no time-out. The limits are counts:

================================= =====
Limit                             Count
================================= =====
points a session                  50
retries of a non-zero exit        1
doublings of the chain window     3
================================= =====

An error is raised when ngspice is not on PATH, when two sessions share a folder name, or when ngspice still exits non-zero after the retry (the error quotes the last 15 lines of its output). A point that lacks its result line, or gives a measurement that is missing, failed, not a number or not finite, raises an error that names the session, the point and the measurement. A failed point is never replaced by a default or a neighbour.

Parameter file
--------------

``obringdelay characterise`` writes ``build/params/FLAVOUR_CORNER.toml`` and the training runs with the three models' predictions in ``build/results/training_FLAVOUR_CORNER.json``. Values are in SI units (temperature in C), and device values are per fin.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Table
     - Contents
   * - (top)
     - ``flavour``, ``corner``
   * - ``run``
     - the command, commit, header, model card and kit netlist that made the file
   * - ``conditions``
     - nominal ``supply``, ``temperature`` and the rising delay threshold ``delay_threshold_rise`` from the header, and ``jitter_step`` (0.05)
   * - ``width``
     - W of ``nmos`` and ``pmos`` in fins
   * - ``model``
     - ``r``, ``c_load`` (fitted C_L), ``c_load_measured`` (C_L,meas), ``k_weight``, and the counts ``training_delays`` and ``training_jitters``
   * - ``nominal.nmos``, ``nominal.pmos``
     - smoothed ``vta``, ``k``, ``idsat``, ``i_high`` and ``i_low`` at nominal supply
   * - ``sweep``
     - ``columns``, ``supplies``, and one row a supply for ``nmos`` and ``pmos`` before smoothing
   * - ``smoothed.nmos``, ``smoothed.pmos``
     - quadratic coefficients of each quantity in V, highest power first

The signoff bench rebuilds the smoothed device values from the ``sweep`` table.

Sign-off
--------

``signoff/obringdelay.toml`` includes ``signoff/obringdelay.limits.toml`` (kind ``models``, kit ``asap7``) and ``signoff/corners/$corners.toml``. Its name is ``obringdelay-$flavour-$corners``, so a pending row under a variant's name concerns that one flavour and corner. No Liberty is written yet, and ``[models] no_liberty`` gives that reason. The kit's netlists carry Calibre RC parasitics, so the limits file holds the kit reference median to 10% for both ``reference_plain_pct`` and ``reference_extracted_pct``.

The ``chain`` bench runs ``.venv/bin/python -m obringdelay bench chain`` at each corner. It includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, finds the flavour from the INVx2 subcircuit in the netlist, and reads the parameter file for that flavour and the corner ``$SIGNOFF_PROCESS``. ``$SIGNOFF_VDD`` must equal both the file's nominal supply and that of the Liberty header. The bench runs the 17 unseen delay points and the repeatability pair on the netlist that signoff prepared, writes every point to ``$SIGNOFF_DIR/chain_points.json``, and prints the error ratios of all three models and ``jitter_repeat_shift_ps``. Only the following are bound:

======================= ================================ ===============
Spec row                Figure                           Bound
======================= ================================ ===============
``chain_delay``         ``chain.delay_error_ratio``      at most 1
``chain_jitter``        ``chain.jitter_error_ratio``     at most 1
``chain_repeatability`` ``chain.jitter_repeat_shift_ps`` at most 0.1 ps
======================= ================================ ===============

The weighted Idsat and effective current ratios are reported and compared, not gated.

The planted fault ``pull_down_uses_nmos_threshold`` applies ``tests/faults/pull_down_uses_nmos_threshold.patch``, which puts V_TAN in place of V_TAP in the pull-down delay. signoff runs ``pytest -q tests/test_stage.py -k pull_down`` on the patched copy, which must fail and name ``test_pull_down_delay_sl_hand_calculation``. That test uses SL values at tt, where V_TAN and V_TAP differ by 26 mV.

Pending list
------------

``signoff/pending`` holds one row for every part of the specification that is not built yet, as ``plan:ITEM`` followed by the reason. Lines starting with ``#`` are comments. ``tests/test_pending.py`` fails on a row without a reason and on any row that names an accuracy figure (``chain_delay``, ``chain_jitter``, ``ring_period``, ``ring_jitter``, ``sta_chain``, ``sta_ring``, the kit ``reference`` median, or an arc delay or slew). A missed accuracy gate therefore fails CI and is never listed as pending.

obringdelay
===========

obringdelay predicts the delay of a 10-stage FO3 chain of INVx2 and its jitter, the delay change for a supply step of 5% of nominal, and the period, frequency and jitter of an odd ring of the same stages, from ngspice sweeps of the ASAP7 BSIM-CMG devices. The method is that of "CMOS Inverter Delay Model Using the Triangle-shaped Waveform of Output Current" (Deuk-Sung Choi), and equation numbers refer to that paper. Every flavour (R, L, SL) is characterised at every corner (tt, ss, ff), and the nine pairs are named variants, such as ``R-ss``. The nominal supply and temperature of each variant are read from the header of the kit's NLDM Liberty. The logical effort g and p of every input of six kit cells (INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5 and XNOR2xp5), with tau from INVx2, are fitted at every variant too. Liberty libraries of the six cells are written for every variant from arc models fitted to the project's own ngspice runs, and Yosys maps a small design onto each of them. The triangle model, the logical effort and the libraries are held to direct ngspice runs by ``signoff``.

Method
------

Three stage models are evaluated for every point. V is the supply, W the number of fins of a device type, and every current is the per-fin value times W. C_L is the whole load of a stage and includes the added load a stage, Cx. The chain has N = 10 stages.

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

In the triangle model both r and the fitted C_L depend on supply, and the stage load is C_L(V) + Cx, with the added load not scaled:

.. math::

   r(V) = r \left(1 + \rho_1 x + \rho_2 x^2\right), \qquad
   C_L(V) = C_L \left(1 + \gamma_1 x + \gamma_2 x^2\right), \qquad x = \frac{V - V_{nom}}{V_{nom}}

r(V) takes the place of r in eq. (12) and (13), for the pull-down and the pull-up alike. The paper's form, with r and C_L constant (rho and gamma all 0), is fitted as well and written beside it. Nothing chooses between the two at run time. The form with r and C_L quadratic in V is the one that signoff gates, and the constant form is reported next to it on the same points. Section "Jitter accuracy" below gives how the form was chosen.

================================= ====================== ========================================== ============================================
Model                             C_L                    Fitted                                     Data
================================= ====================== ========================================== ============================================
weighted Idsat                    C_L,meas + Cx          k_weight                                   training delays
effective current                 C_L,meas + Cx          nothing                                    none, a pure prediction
triangle current                  C_L(V) + Cx            r, rho_1, rho_2, C_L, gamma_1, gamma_2     training delays and training jitters together
triangle current, constant C_L    C_L + Cx               r, C_L                                     training delays and training jitters together
================================= ====================== ========================================== ============================================

Every fit is least squares in which each residual is divided by the allowance of its measured value. The triangle fits bound C_L between 0.01 fF and 1 pF, gamma_1 between -3 and 3 and gamma_2 between -30 and 30, which keeps C_L(V) above 0.4 C_L over the training supplies, and rho_1 between -1 and 1 and rho_2 between -10 and 10, which keeps r(V) above 0.8 r. r lies between 1.001 times the largest V_TA/V over the training points (divided by 0.8 where r has supply terms, so that r(V) V stays above V_TA) and 3.0. The fits start from r = min(max(0.9, 1.5 times that lower bound), 1.5), C_L = 2 fF and every supply term at zero. A triangle fit with fewer training values than free parameters, a fit over fewer training supplies than one more than the terms of either polynomial, a fit that does not converge, and a C_L(V) that is not positive at a training supply are errors. k_weight has a closed-form solution and must come out positive.

An edge goes round an odd ring of N stages twice in one period, so every stage pulls down once and up once:

.. math:: P = N\,(t_{DPD} + t_{DPU}), \qquad f = \frac{1}{P}

The weighted Idsat and effective current models give the ring period as their chain delay at 2N stages. N must be odd and at least 5, because a stage of a 3-stage ring runs 3 to 5% faster than the model ("Design review of the obringdelay plan", finding 16).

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
t_DPD            ``n4`` rising through V_TAN to ``n5`` falling through V - V_TAP
t_DPU            ``n5`` falling through V - V_TAP to ``n6`` rising through V_TAN
t_DPD, t_DPU     the same crossings, each at the delay threshold instead
================ ==================================================================================

The first and the inner stage delay must agree within 1% of the inner one, or the run is an error that gives both delays.

The delay threshold is the header's output threshold (50% in every ASAP7 header), and the header's input and output thresholds must be equal because every chain node is both. Every crossing is the last one in its direction inside its edge's window, which ends at the second input edge for the first and starts there for the second, as in the arc testbench. C_L,meas is the integral of the ``vpin5`` current over the rising and the falling output edge of stage 5, averaged and divided by the supply. It is the load that stage 5 drives at its pin: the three INVx2 inputs with their Miller charge, the wiring inside them, and Cx. Note that it leaves out the capacitance inside stage 5 on its own output net (drain junctions and the extracted parasitics), which the paper counts in C_L. The value used by the models is that of the training run at nominal supply with no added load.

The second input edge is placed at 10 ps + 20 ps + S and the run stops at that edge + 20 ps + S. S is 16 times an estimated stage delay (5 fF + Cx) V / (2 I_eff), with the smaller I_eff of the two device types. A point has settled when the first falling 50% crossing at ``n11``, plus D/5, comes before the second edge. Otherwise S is doubled and the point run again, at most three times, before it is an error.

The threshold study follows the paper's definition of t_DPD and t_DPU, which run from the turn-on of one device type at a stage input to the turn-on of the other type in the next stage. The pull-down of stage 5 is measured from ``n4`` rising through V_TAN to ``n5`` falling through V - V_TAP, and the pull-up of stage 6 from there to ``n6`` rising through V_TAN, with the smoothed V_TAN and V_TAP at the point's supply. Both are measured again with every crossing at the delay threshold. Either sum telescopes to the time from ``n4`` rising to ``n6`` rising through one level, which in a steady chain is two stage delays at any level, so only the parts show how the definitions differ. The parts and their sums are written for every training and unseen chain point, and the report gives the difference of the two sums in percent, with no bound.

Transients run with a 0.1 ps print step, ``reltol=1e-4`` and a 0.5 ps maximum step. The repeatability run uses ``reltol=1e-5`` and a 0.2 ps maximum step. Every deck that runs its points with ``alterparam`` and ``reset`` (chain, ring, effort and arc) sets its options on a ``.options`` line in the netlist, because ``reset`` reads the netlist again and drops an option set inside ``.control`` (``tests/test_arcs.py::test_reset_drops_an_option_set_in_control_and_keeps_a_dot_options_line``).

Ring testbench
--------------

``decks/ring.sp`` closes N INVx2 stages into a ring. Stage ``xK`` drives node ``rK`` from the node before it, and ``x0`` is driven from the last node, so the nodes are ``r0`` to ``r{N-1}``. Every node carries the next stage, two side-load INVx2 (``xaK``, ``xbK``) and the added load Cx to ground, as in the chain. The ring is started by ``.ic`` with the even nodes at 0 and the odd nodes at the supply. Because N is odd, ``r{N-1}`` and ``r0`` start equal, and that one pair starts the oscillation. Only ``v(r0)`` is saved.

The period is measured at ``r0`` from the 4th to the 7th rising crossing of the delay threshold, divided by 3, which averages periods 4 to 6 after the start-up. These crossings are counted, not taken as the last in a window, because they time a running oscillation rather than one edge. Jitter is the period change for the downward supply step, P(V - 0.05 V_nom) - P(V).

The simulated time is 6.5 periods of the gated triangle model's prediction. When the 7th crossing is not reached, the point is run again with twice the time, at most three times, and then it is an error. Both measures are set to zero before each point, because a failed ngspice measure keeps the value its vector held before. A zero therefore marks a window that was too short, and a stale crossing time cannot pass as a result. Crossings that come out in the wrong order are an error.

Transients run with a 0.1 ps print step, ``reltol=1e-4`` and a 0.5 ps maximum step, like the chain. In the flow the ring is simulated only by the ring bench, at N = 11, and no fit reads its results.

Jitter accuracy
---------------

The jitter is the difference of two delays one supply step apart, so a small error in how the model's delay changes with supply is a large error in the jitter: at SL ff a chain jitter of 1.6 ps is 2.2% of the chain delay, so an error of 0.1% of one of the two delays is 4.5% of the jitter. The first slice's form, with r constant and C_L quadratic in V ("Design review of the obringdelay plan", finding 11), left the worst relative jitter error at 9.38% (chain) and 9.35% (ring) at SL ff and 6.01% and 5.88% at L ff in the characterisation and signoff of all nine variants at commit b527151.

Section "Where the jitter error comes from" of ``reports/chain.md`` traces the error on the training runs and the device sweeps alone, and ``obringdelay report`` writes it from the parameter files and the training results. With the characterisation of all nine at commit c3d5376 it gives:

* Load. The delay per fF of added load a stage, (D(2 fF) - D(0)) / 2 fF, depends on the devices and r only, not on C_L. With r constant, the model's delay per fF drifted against ngspice's over the training supplies, from 1.0012 to 0.9841 of it at SL ff, from 0.9844 to 1.0224 at L ff and from 0.9989 to 1.0204 at R tt, and the fitted C_L(V) took up the difference: gamma_1 and gamma_2 of 0.345 and 1.352 at SL ff. The measured stage charge C_L,meas(V) rises smoothly, with a slope in x of 0.19 (SL ff), 0.24 (L ff) and 0.24 (R tt) of its value at V_nom. The no-load jitters of the training runs were then met, while the jitter of an added load took the drift.
* r in supply. With r quadratic in V, the model's delay per fF lies within 0.08% of ngspice's at every training supply of the three variants, and the fitted gamma_1 comes near the slope of C_L,meas(V): 0.239, 0.258 and 0.189, with gamma_2 between -0.20 and -0.06.
* Smoothing. A cubic in V meets the device sweep better than the quadratic: the largest NMOS V_TA residual at SL ff is 0.016 mV against 0.247 mV, and the largest K residual 0.001% against 0.026%. Yet in the stage models the cubic, and the per-supply values themselves, do worse at SL ff under every form of r and C_L: 15.00% and 14.91% against 0.40% in the leave-out below with r and C_L quadratic. So the chosen form's accuracy at SL ff leans on the quadratic's departure from the sweep, which is up to 0.25 mV there. The cause was not traced further, and V_TA and K stay quadratic in V.
* Weights. Dividing each residual by its measured value instead of its allowance weighs the small jitters far more than the delays. With r and C_L quadratic, that raised the leave-out's largest inner jitter error from 4.09% to 8.42%, so the allowance weights stay.

The form is chosen on the training runs only, by leaving out one training supply at a time ("Design review of the obringdelay plan", finding 13). Each form is fitted without that supply and predicts its two delays and the jitters of the pairs it belongs to. A fold is inner when the supply lies between two others, as every unseen point does, and the figure that chooses is the largest, over the nine variants, of the worst relative jitter error over the inner folds. Seventy-two forms were set side by side: V_TA and K quadratic or cubic in V or taken per supply, r with no, one or two supply terms, C_L constant, linear, quadratic or scaled from C_L,meas(V), and allowance or relative weights (``fit.leave_one_supply_out``, the table in ``reports/chain.md``).

======================================================= ================== ================= ================
Form (quadratic smoothing, allowance weights)           inner jitter worst inner delay ratio end jitter worst
======================================================= ================== ================= ================
r and C_L quadratic in V (chosen)                       4.09% (L ff)       0.013             4.93%
r quadratic in V, C_L scaled from C_L,meas(V)           4.23% (L ff)       0.037             5.25%
r quadratic in V, C_L linear in V                       4.48% (L ff)       0.013             6.00%
r linear in V, C_L quadratic in V                       10.28% (SL ff)     0.032             12.47%
r constant, C_L quadratic in V (the first slice's form) 10.61% (SL ff)     0.072             12.97%
r constant, constant C_L (the paper's form)             112.66% (SL ff)    0.557             110.99%
======================================================= ================== ================= ================

No candidate form was evaluated on the unseen points. The study was pointed at the load by the unseen errors of the first slice's form, as published at commit b527151, whose sign turned with the added load (SL ff at 1.075 V_nom: -9.38% with no added load and +5.95% with 2 fF). The unseen points were then judged once with the chosen form, in the characterisation and signoff of all nine at commit c3d5376. The worst relative jitter error is 1.58% (chain) and 1.46% (ring), both at L ff, and 0.53% and 0.50% at SL ff. Over the nine variants the chain delay ratio is at most 0.019 (0.088 before), the chain jitter ratio at most 0.060 (0.138), the ring period ratio at most 0.011 (0.090) and the ring jitter ratio at most 0.097 (0.286). The paper's figures are 0.6% for the delay and 2.8% for the jitter. The constant-C_L fit stays beside the chosen one as the paper's model, with a worst relative jitter error of 89.73% (chain) at SL ff.

Cells and side states
---------------------

Each cell has a source file ``cells/CELL.toml`` with three keys:

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Key
     - Meaning
     - Example (NAND2xp5)
   * - ``output``
     - output pin
     - ``"Y"``
   * - ``function``
     - output function in Liberty syntax
     - ``"!(A * B)"``
   * - ``drive``
     - drive strength, which must match the name's suffix
     - ``0.5``

The pins and their order come from the subcircuit line of ``CELL_ASAP7_75t_FLAVOUR`` in the kit netlist. VDD and VSS are the supply pins, and every other pin except the output is an input. A function that names a pin the subcircuit lacks, or leaves out one of its inputs, is an error, and so is a drive unlike the name (x2 is 2, xp5 is 0.5, xp33 is 0.33).

The function is read with Liberty's operators. From the loosest to the tightest they are ``+`` and ``|`` (or), ``*``, ``&`` and a blank (and), ``^`` (exclusive or), and ``!`` before and ``'`` after an operand (not), with parentheses and the constants 0 and 1. An unreadable character, an unclosed parenthesis, a missing operand and an empty function are errors. For each input, every assignment of the other inputs under which the output follows that input is a side state. Its sense is ``positive_unate`` when the output is high with the input high, and ``negative_unate`` otherwise. An input on which the output never depends is an error. The six cells have 23 side states:

.. list-table::
   :header-rows: 1
   :widths: 15 20 45 20

   * - Cell
     - Inputs
     - Side states of an input
     - Sense
   * - INVx2, INVx8
     - A
     - none
     - negative
   * - NAND2xp5
     - A, B
     - the other input at 1
     - negative
   * - NOR3xp33
     - A, B, C
     - the other two at 0
     - negative
   * - AOI22xp5
     - A1, A2, B2, B1
     - three: its partner at 1 and the other pair not both at 1
     - negative
   * - XNOR2xp5
     - A, B
     - the other input at 0, and at 1
     - negative at 0, positive at 1

Logical effort
--------------

Every input is characterised at the variant's nominal supply on a netlist of all six cells, ``build/netlists/FLAVOUR/cells.sp``, prepared as for INVx2.

Input capacitance comes from ``decks/pin_capacitance.sp``. One pin is driven by a 20 ps ramp up and, after a window, down again, while the other inputs hold a side state, and the output is left unloaded. The charge drawn from the pin's source over each swing, divided by the supply, is the rise and the fall capacitance. The output's last crossing of the delay threshold inside each swing's window shows that it switched. Each side state of every pin runs in a session of its own, because the operating point of a dozen AOI22xp5 instances in one deck failed at ``reltol=1e-4`` (seen at R tt). A pin's ``rise_capacitance`` and ``fall_capacitance`` are the largest over its side states, and its ``capacitance`` is the largest mean of the two. A charge that is not positive is an error. The effort runs count h in C_in, the mean of the rise and fall capacitance of the pin in the side state that the copies hold, because that is the pin each stage drives. For XNOR2xp5 A at R tt (commit 125c7af) that is 0.893 fF in the state used (B = 0), 6% below the pin's largest value (B = 1).

The effort testbench ``decks/effort.sp`` is a chain of four copies of the cell, all in the same side state and all driven at the same pin. A 20 ps ramp drives the first copy, the third copy is the cell under test, and the fourth only loads it:

================ ==================== ====================================
Instance         Output node          Load beside the next pin
================ ==================== ====================================
``xcopy1``       ``e1``               (h - 1) C_in (``cx``)
``xcopy2``       ``e2``               (h - 1) C_in (``cx``)
``xdut``         ``e3``               (h - 1) C_in (``cx``)
``xload``        ``e4``               h C_in (``cl``), no next pin
================ ==================== ====================================

Every loaded stage therefore carries h times the pin's input capacitance in all, and the cell under test is driven by a stage that works at the same h ("Design review of the obringdelay plan", finding 17). A third driving copy must move the delay of INVx2 at R tt and h = 4 by less than 1% (``tests/test_effort.py::test_two_driving_copies_are_enough``). The delay is the mean of the rising and the falling output delay of ``xdut``, from ``e2`` to ``e3`` at the delay threshold, each node taken at its last crossing inside the edge's window. Both edges run in one transient. Each edge has a window of 8 tau' (3 h + 6), where tau' is a quarter of the chain's inner stage delay in characterisation and the fitted tau in the effort bench. When a crossing is missing, or the first or second crossing at ``e4`` comes after the middle of its window, the window is doubled, at most three times, and then it is an error. Every measure is set to zero before each point, so a stale crossing cannot pass as a result. The options are those of the chain, but with ngspice's default ``reltol=1e-3``, because at ``reltol=1e-4`` the operating point of the copies fails ("Timestep too small" at the initial time point, NOR3xp33 C with A and B low at R ff). The pin capacitance deck adds ``noopiter``, because the direct Newton operating point of NOR3xp33 at exactly 25 C landed on a false solution near 1e18 V there (seen at R tt with pin A driven and B and C at 0), while gmin stepping first finds the right one. The effort and arc decks go without it, as they always ran.

Where an input has several side states, each is run at h = 4, and the slowest (largest mean delay, the first of equal ones) is used for every other h and is named in the parameter file and the report. Then the delay is fitted as

.. math::

   d = \tau\,(g\,h + p)

by least squares over h = 1, 2, 3, 4 and 6. tau is the slope of INVx2 (g = 1), and g and p of every input are its slope and its intercept divided by tau. The fit also runs h = 1.5, 2.5 and 5, which it does not use. An input whose prediction misses any of them by more than the chain's allowance (a ratio above 1) is left out of the parameter file's inputs and printed by ``obringdelay characterise`` with its error:

.. code-block:: text

   R tt: left out NOR3xp33 C: +5.62% at h = 5, ratio 1.124 to the chain's allowance

The effort bench in signoff then plays back exactly the inputs that the parameter file holds (see Sign-off). Logical effort is a model that neither OpenSTA nor Yosys reads.

In the characterisation of R tt at commit 125c7af, INVx2 gave C_in = 1.1740 fF against C_L,meas / 3 = 1.1740 fF from the chain, and tau (3 + p) = 13.55 ps against the chain's inner stage of 13.61 ps at nominal supply. The unit tests ``test_input_capacitance_is_a_third_of_the_chain_stage_load`` (within 3%) and ``test_inverter_line_at_fanout_three_is_the_chain_stage`` (within 2%) repeat both comparisons.

C_in is the charge over a full swing of a pin whose output is open, so the lumped loads stand for fanout gates whose outputs switch early, as the chain's side loads do. ``test_fitted_xnor2_matches_real_pins`` runs the effort steps of characterisation for INVx2 A and XNOR2xp5 A alone at R tt (pin capacitances, the choice of XNOR2xp5 A's slowest state at h = 4 and the five fanouts of the fit) and holds the line of XNOR2xp5 A at h = 3 within 2.5% of the same deck with two such real pins in place of the capacitor on every driven node. With the pin's largest capacitance (B = 1) in place of that of the state used, which is the planted fault ``effort_loads_use_largest_capacitance``, the test fails by 4.2%. When the fanout pins' own outputs carry h C_in, their Miller charge comes after the driving output's 50% crossing. A probe at R tt and h = 3 (commit f1200b9, decks not in the repository) then gave delays 2 to 15% below the capacitor deck (INVx2 A 12.6%, NAND2xp5 A 7.2%, NAND2xp5 B 14.5%, NOR3xp33 A 13.4%, AOI22xp5 A1 3.1%, AOI22xp5 B2 13.7%, XNOR2xp5 A 2.2%). The effort figures hold for the load that this testbench defines, and this difference is reported, not gated.

Arcs and Liberty
----------------

All six cells are written into a Liberty library of every variant. Each input of a cell is an arc, run in every side state on the netlist of all six cells at the header's nominal supply.

The arc testbench ``decks/arc.sp`` drives the input with the variant's driver waveform (below), holds the other inputs at their side-state levels and loads the output ``y`` with a capacitor. One transient carries a rising and then a falling input edge, so each point gives a rising and a falling output edge. The time of an edge between the header's slew thresholds is the slew index times ``slew_derate_from_library`` (Liberty's convention, with a derate of 1 in every ASAP7 header). For a straight ramp, the driver waveform of the sky130 inverters, the full ramp is that time over the difference of the two thresholds. Delay runs from the input threshold crossing to the output threshold crossing, and slew is the time between the output's slew thresholds divided by the derate.

Driver waveform and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A real input edge is not a straight ramp: behind real pins it has a tail after the delay threshold, because a pin draws its Miller charge when its own output swings. Every ASAP7 arc therefore runs behind the edge of the chain's inner node ``n5``, which drives the next stage and two side loads, as ``chain.driver_waveform`` measures it: the chain deck at the header's nominal supply with no added load, at the finer accuracy, times ``n5`` at 15 shares of its travel (``chain.WAVEFORM_LEVELS``, 2% to 98% with the slew thresholds among them). Each edge is carried on from its two outermost levels to 0 and 1 at their slope, shifted to start at 0 and scaled to 1 between its slew thresholds, and the falling and the rising edge are averaged into one shape (``conditions.Waveform``), which the falling input follows mirrored. The header writes it as a ``normalized_driver_waveform`` group without a ``driver_waveform_name``, which serves every pin, one row a driver slew of the kit's header, each row the shape times its slew; ``conditions.read_driver_waveform`` reads it back, and signoff's arcs check drives its own runs with it. At R tt (characterise at commit 0a86f1d) the edge reaches 50% at 0.544 of its 10 to 90% time after it starts, 90% at 1.176 and its end at 1.885, against 0.625, 1.125 and 1.25 for a straight ramp.

OpenSTA takes one lumped capacitance a pin and edge, for the driving stage's delay and for the slew that it hands on, and a real pin is worth a different capacitance behind each edge. The charge that a pin draws from its starting rail until it crosses the delay threshold, over that share of the swing, grows with the slew of its edge and shrinks with the load on its own output, because a pin whose output switches while its input is still moving draws its Miller charge before the threshold. INVx2 with its output open, behind straight ramps of 5 to 320 ps between the slew thresholds, draws 0.61 to 0.80 of its full-swing charge in that way for a rising input at R ss and 0.76 to 1.10 at SL ff, and 0.64 to 0.83 and 0.76 to 0.87 for a falling input (own decks with straight ramps on the kit netlists that characterise prepared on the tree of commit 14b9d41, whose netlist code 318e83a keeps, not in the repository). Liberty's own way to give a pin a capacitance that follows its edge is the CCS receiver model, ``receiver_capacitance1`` and ``receiver_capacitance2`` tables by input slew, but OpenSTA 3.1.0 does not use it in its default delay calculation, the one that the sta bench runs: INVx2 into one INVx2 pin whose INVx2 drives sixteen times the same with such tables at four times the pin capacitance on every INVx2 pin as without them, while the pin capacitance itself at four times more than doubles the path's delay (``tests/test_sta.py``, on the sample library of R tt). The libraries therefore write no receiver model, and each input pin is written by one rule, which reads no timed path. A driver's 50% crossing waits for the charge that its pins draw up to the input threshold, while its output edge carries their charge over the whole swing, and a pin whose own output switches after its input has crossed draws most of its Miller charge in the tail. A capacitor-loaded table therefore hands on a shorter slew than the real net has. INVx2 behind the driver waveform at 16 ps falls in 13.4 ps between the slew thresholds into three pins' threshold charge (2.78 fF), where the falling node of the FO3 chain at R tt takes 17.8 ps in ngspice (own decks on the libraries and netlists of the characterise at commit 4e9e6b4, not in the repository). A pin's ``rise_capacitance`` and ``fall_capacitance`` are the mean of two charges, each over its share of the swing and each the largest over the pin's side states, with no weight between them fitted. The first is the charge that the pin draws from its starting rail until it crosses the input threshold, behind the library's driver waveform at the slowest slew of the header's index (320 ps), with its output on a capacitor of the lightest input pin's full-swing charge (NOR3xp33 B, 0.42 fF at R ss to 0.56 fF at SL ff), from ``effort.measure_threshold_capacitance`` with ``decks/pin_threshold.sp``. A netlist that synthesis leaves has no cell whose output drives nothing, so one pin of the lightest input is the lightest load that a receiver carries, and behind the slowest edge on that load the pin has switched furthest when its input crosses. This is the most that a pin holds a driver's crossing back within the range of the tables. The second is the full-swing charge of the pin capacitance deck, which the edge carries to its end. The pin's ``capacitance`` is the mean of the two decks' largest means of rise and fall. INVx2 A is written at 0.90 (rising input) and 0.89 (falling input) of its full-swing charge at R tt, 0.89 and 0.90 at R ss, 0.98 and 0.92 at L ff and 1.01 and 0.93 at SL ff (characterise of all nine at commit 249aba4). ``tests/test_effort.py`` holds the threshold deck to a hand calculation on a made-up pin of C to ground and C_M to an ideal inverting output that switches at a quarter of the supply: C + 3 C_M for a rising input and C + C_M for a falling one, within 1%. signoff compares a pin's written capacitance with its own charge over swing within a factor of 1.35, and the written ``capacitance`` lies between 0.87 (NOR3xp33 A at R ss) and 1.00 (XNOR2xp5 B at SL ff) of the largest full-swing charge of its side states. The sky130 inverters keep their full-swing charge and the header's straight ramp, because OpenSTA times no sky130 path yet. The parameter file keeps the measured full-swing charge, which logical effort uses, beside the written values, and the load axis starts at the lightest written pin.

Every edge is timed at its final transition. Each output threshold is taken at its last crossing in the edge's direction inside the edge's window, which ends at the second input ramp for the first edge and starts there for the second, so an output that dips past a threshold and recovers before the real edge is not taken for it. XNOR2xp5 at R ss, pin B with A high, at a 5 ps slew and 0.36 fF, dips to about 90% of the supply, overshoots to about 105% and then falls. Timed at the first crossing, its ``fall_transition`` was 36.45 ps in the R ss library of commit 8b4152b. The final transition is 19.95 ps in the R ss library of ``make`` at commit 22255d7, and an own deck in ``tests/test_arcs.py`` that writes the waveform and finds the crossings itself gave 19.94 ps against the arc code's 19.95 ps (the test run at commit 6afb241). The deck also takes the second crossing of each threshold inside the window, and an edge that has one is counted as a glitch. A glitch is physical and is not an error, and ``reports/arcs.md`` lists the points that have one by variant, cell, pin and side state.

Each edge gets a window W after its ramp, and the second ramp starts one window after the first ends. W is 2 tau (1.5 h + 4), where h is the load over the input capacitance of INVx2 scaled to the cell's drive (INVx2 C_in times drive / 2), and tau is the variant's fitted effort tau. A point whose measures are missing, or whose last output threshold of either edge comes after the middle of its window, is run again with W doubled, at most three times, and then it is an error. Every measure is preset to zero, so a stale crossing cannot pass. Transients use ``reltol=1e-4`` and a maximum step of W/400, but at least 0.5 ps, at most 4 ps and at most an eighth of the shorter input ramp, so that a slow edge into a large load is not run at the step of a fast one. The floor of 0.5 ps comes down to a 24th of the shorter ramp where that is less (the 5 and 7.5 ps slews), because a fast ramp into the lightest load gives an output edge of 2 to 3 ps, whose slew 0.5 ps steps put 2% off. In a probe at R ss (INVx8 A and AOI22xp5 A1, the training and unseen points of one side state, run with the arc code of commit 0cbb374 from a script that is not in the repository), the step without the ramp bound moved no delay or slew by more than 0.15% against a fixed 0.5 ps step and took 2.2 times less CPU time. The ramp bound, which can only make a step smaller, was added after a step of 4 ps on the 12.5 ps ramp of a 10 ps slew stopped AOI22xp5 A1 at L ss and 23.04 fF with "Timestep too small".

Every characterisation runs a fixed sample again at tighter settings: the first side state of every cell's first input at the four corners and the middle of its grid, 30 points a variant, at half the time step. At ``reltol=1e-5`` the operating point of XNOR2xp5 A with B low at R ff fails ("Timestep too small" at the initial time point), so the rerun keeps ``reltol=1e-4``. Every delay and slew must stay within 0.1% or 0.05 ps of the flow's run, or characterisation fails (``arcs.settings_check``). The check found two faults in the settings that the arc runs had in effect before, ngspice's default ``reltol=1e-3`` (see "Options lost on reset" in the design review) and the 0.5 ps floor, each against ``reltol=1e-4`` and half the step. INVx2 at L ff, at 5 ps and 0.53 fF, moved its fall slew from 2.831 to 2.774 ps (1.14 of the bound, the sample run again with the code of commit c256428), and INVx8 at L ss, at 320 ps and 0.44 fF, moved its rise slew by 0.13% (1.3 of the bound, ``make`` at commit e8ec9ac). The floor was lowered for fast ramps as above and the arc runs went to ``reltol=1e-4``, which cost AOI22xp5 10% more CPU time (85 points of R tt, three paired runs on one core). ``reports/arcs.md`` gives the worst point of each variant and the check's CPU time.

The deck counts the time steps of each transient and of its first window (``steps_all``, ``steps_first``). A session's CPU time is shared between its points by their steps, and a point's between its two output edges the same way, and ``reports/arcs.md`` gives the arc CPU time by variant, cell, side state and edge. The arc runs were to cost half their CPU time at equal results ("Design review of the obringdelay plan", finding 27), and they do not. All 1,981 arc points of R tt were run with the decks of commit 967e552 from a script that is not in the repository, eight at a time. Of the time steps, 96% sat at the maximum step (on a sample of NOR3xp33 C points), and each took 2.3 to 2.6 Newton iterations, most of whose time went to the BSIM-CMG module. Doubling every step bound but the 0.5 ps floor cut the CPU time from 520 s to 378 s and moved the falling delay of NOR3xp33 A (B and C low) at 20 ps and 23.04 fF by 0.22 ps, 1.7 times the bound of 0.1% or 0.05 ps. On a sample of 345 of those points, steps left to ngspice's truncation error (a maximum step of W/20, ``reltol=1e-5``, ``trtol=1``) took 30% of the CPU time but moved slews by up to 10 times the bound, because the output thresholds are then interpolated across long steps. At ``reltol=1e-4`` such steps stopped AOI22xp5 A1 with "Timestep too small". Sessions are not the lever either, because 15 points with a 1 ps transient each took 0.23 s, about 7% of an average point. No lever halved the time at equal results, and the target stands in ``signoff/pending``.

The settings of this release were compared with the old ones (``reltol=1e-3`` and the 0.5 ps floor everywhere) on the same commit, 2e69309, with the old settings patched in for a second characterisation of all nine variants. ``obringdelay compare-libraries`` compares every table entry at an index point that both libraries hold, 12,616 to 19,159 entries a variant, and counts the entries at points that only one refinement chose (0 to 156 a variant) apart, because a lookup there would judge the other table's interpolation. The largest change is 1.28 times the bound of 0.1% or 0.05 ps (INVx8 L ss rise slew at 320 ps and 0.44 fF, 43.323 to 43.387 ps). Every change above 0.98 times the bound lies at a 5 ps slew into the lightest load or at that INVx8 point, where the old settings missed the tighter rerun. The arc CPU time of the nine variants was 4,841 s with the old settings and 5,131 s with the new ones (6% more), both from characterisation under ``taskset -c 2-7`` with ``--jobs 6``. The make of commit b551ec4 recorded 3,800 s for the same arcs, from runs made under other loads, which shows how far such figures move with the machine's load.

The slew axis is the ``index_1`` of the header's delay template. The load axis is its ``index_2`` times the drive in the cell's name, and halved for xp5 and xp33, which keeps it inside the kit's own range for the cell. Where the smallest input pin capacitance of the six cells at that variant (the ``capacitance`` that the library writes, NOR3xp33 B in all nine variants, 0.387 fF at R ss to 0.541 fF at SL ff, characterise of all nine at commit 249aba4) lies below a cell's first load, it becomes the axis's first point, so a cell that drives one light pin is inside its table and OpenSTA does not extrapolate it. That is the case for INVx2 and INVx8 at every variant. The xp5 and xp33 cells start at 0.36 fF, below the lightest pin at every variant. The interval that the lightest pin opens is wide (0.39 to 5.76 fF for INVx8 at R ss), and with no training load inside it the tables there came from the fitted model alone. Own decks at the review of commit e05681e put 95 INVx8 values of that band more than 5% from ngspice (L ss ``rise_transition`` at 40 ps and 1.11 fF, +11.35% and +1.34 ps), inside the bound only through its 2 ps floor. The interval therefore gains a training load at its geometric middle, with the unseen centres on both sides of it. The xp5 and xp33 cells keep their axes, because an index must stay increasing ("Design review of the obringdelay plan", finding 23):

============ =============== ===========================================
Cell         Load scale      Loads (fF)
============ =============== ===========================================
INVx2        2               the lightest pin, its geometric middle with 1.44, then 1.44 to 92.16
INVx8        8               the lightest pin, its geometric middle with 5.76, then 5.76 to 368.64
NAND2xp5     0.5             0.36 to 23.04
NOR3xp33     0.5             0.36 to 23.04
AOI22xp5     0.5             0.36 to 23.04
XNOR2xp5     0.5             0.36 to 23.04
============ =============== ===========================================

The grid of the two axes is the training grid: 7 x 7 points, and 7 x 9 for INVx2 and INVx8. The arithmetic centres of its intervals (36, and 48 for INVx2 and INVx8), where signoff checks between points, are run too and no fit reads them.

INVx2 and INVx8 are also run in their light-load band, at four loads in geometric steps from the lightest pin to the kit's first load (the lightest pin times the ratio of the two to the power 1/8, 3/8, 5/8 and 7/8), clear of the band's training loads and centres, at every slew index and slew centre (52 points a cell). No fit reads them. The model must meet its share there as at the centres, and ``reports/arcs.md`` gives the worst ratio of the written table against ngspice at these points under the whole 5% or 2 ps. It gives the same ratio for the tables that the grid without the middle load gives, made from the same runs, which are the tables that the flow wrote before the middle load was added.

For every arc, side state and output edge, a bicubic spline through the training points in log slew and log load is fitted to log(d + T_in) for delay and to log slew, where T_in is the time from the start of the input edge to its threshold crossing (0.5 to 0.6 of the slew at the 50% thresholds of ASAP7, by its driver waveform). d + T_in is the time from the start of the edge to the output's crossing and is positive even where the delay is negative, as it is for NAND2xp5 SL at slow inputs and small loads ("Design review of the obringdelay plan", finding 1). A d + T_in that is not positive is an error.

The specification's bound of 5% or 2 ps is shared ("Design review of the obringdelay plan", finding 2). At every unseen centre the model must lie within 4.5% or 1.8 ps of ngspice, whichever is larger, for delay and for slew. A table starts on the points of the training grid and gains midpoints until bilinear interpolation of the table lies within 0.5% or 0.2 ps of the model on a dense grid of 16 steps in every header interval. The interval to halve is the one, on either axis, whose midpoint lies furthest from the straight line through its ends, measured against the same share. Where every midpoint holds the share while some dense point does not, as happens inside a cell of both axes and beside a step, the two intervals that hold the worst dense point are the candidates, and the one that spans more dense points is halved. An axis holds at most 25 points, because the plan's 13 could not hold the share (row 18 of the design review). ``reports/arcs.md`` gives every table's size and its ratio to the share as written, with the training grid's points alone, and with at most 13 points an axis. Each table carries its own ``index_1`` and ``index_2``, and the header holds one ``lu_table_template`` a table size, because abc aborts on a table whose size differs from its template's.

An input with one side state (INVx2, INVx8, NAND2xp5, NOR3xp33) has one timing group without ``when``, which is therefore that of its slowest and only state. An input with several side states (AOI22xp5 with three, XNOR2xp5 with two of opposite sense) has one timing group a state, with the state as ``when`` (such as ``A2 * !B2 * !B1``), the same as ``sdf_cond`` (``A2 & ~B2 & ~B1``) and the state's own sense.

Where every state of an input has the same sense (AOI22xp5), one more timing group without ``when`` holds the slowest state point by point, so a tool that ignores ``when`` sees the worst delay. Its delay is the largest of the states' delays, and its slew is the slew of that same state. The group is fitted from the states' own models and runs and costs no transient. XNOR2xp5, whose states have opposite senses, has no such group, as in the kit. For XNOR2xp5 at R tt a single group of the slowest state stayed at 119 times the table's share after 25 points an axis.

The slowest state can change across the grid, and its slew then steps where the delays of two states cross. At the L and SL flavours this happens for AOI22xp5 B1 and B2 falling between input slews of 40 and 160 ps, where the slews of the two states differ by about 10% (4.7 ps at L ff, B2, in the arc runs of commit 6afb241 and in decks at review that are not in the repository). A table cannot hold such a step, and any table lies about half the step from one of the two states at the crossing, which at L ff is more than the 2 ps of the specification's bound. The group is judged as every other group is, and a group without ``when`` whose model misses a centre or whose table misses its share is left out alone, while the cell keeps its groups of every state. ``obringdelay characterise`` prints it with its worst error, and it must stand in ``signoff/pending`` as ``plan:arc:FLAVOUR-CORNER:CELL_ASAP7_75t_FLAVOUR/PIN/no_when`` with that error, which ``obringdelay variants`` checks as it checks a corner.

A cell whose model misses at any centre, or whose table misses its share after 25 points an axis, is left out of that variant's library, and ``obringdelay characterise`` prints it with its worst error in this form (the figures of the example are made up):

.. code-block:: text

   SL ff: left out of Liberty NAND2xp5: NAND2xp5_ASAP7_75t_SL A fall delay (B=1) model +5.12% at 320 ps, 0.36 fF, 1.14 of its share

The whole corner is left out when INVx2 is left out, because the chain and the ring need it, when NAND2xp5 is left out, because abc's ``map`` command fails without a NAND2 ("Please make sure that the supergate library has equivalents of AND2 or NAND2", ``tests/test_library.py::test_corner_without_nand2_is_left_out_and_listed``), and when fewer than three functions remain, because abc refuses a library of fewer than three cell classes ("Library with only 2 cell classes cannot be used", ``tests/test_mapping.py::test_inverter_and_nand_alone_are_refused_by_abc``). This is finding 6 of "Design review of the obringdelay plan", with these two measured conditions in place of its two functions.

The writer (``obringdelay/liberty.py``) emits a header fragment and one fragment a cell under ``build/lib/FLAVOUR/CORNER/``, and refuses a cell whose worst ratio is above 1 or not finite. The header carries the units, ``voltage_map``, thresholds and derate as read from the kit's header, ``nom_process``, ``nom_temperature``, ``nom_voltage``, one operating condition, ``default_max_transition`` (the largest slew index), the templates and, for ASAP7, the driver waveform. A cell carries:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attribute
     - Source
   * - ``area``
     - width times height of the macro's SIZE in the platform LEF ``asap7sc7p5t_28_FLAVOUR_1x_*.lef``
   * - ``pg_pin`` VDD and VSS
     - ``primary_power`` and ``primary_ground``, with ``related_power_pin`` and ``related_ground_pin`` on every pin
   * - input ``capacitance``
     - the mean of the threshold deck's and the pin capacitance deck's values (ASAP7), or the pin capacitance deck alone (sky130), each the largest mean of rise and fall over the side states
   * - ``rise_capacitance``, ``fall_capacitance``
     - the same decks, each the largest over the side states
   * - output ``function``
     - the cell source
   * - ``max_capacitance``
     - the largest load of the cell's axis
   * - timing group
     - ``related_pin``, ``timing_sense``, ``timing_type : combinational`` and ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``

A missing LEF file or macro, or a SIZE that cannot be read, is an error. Numbers are written with ten significant digits, and no date or commit is written, so the same runs give the same bytes. ``make`` concatenates the header fragment and the cell fragments into ``build/lib/FLAVOUR/CORNER/obringdelay_FLAVOUR_CORNER.lib``, and the header with INVx2 alone into the sample ``build/lib/FLAVOUR/CORNER/sample/obringdelay_INVx2_FLAVOUR_CORNER.lib``. ``make samples`` copies the nine samples to ``liberty/``, where they are committed ("Design review of the obringdelay plan", finding 14).

Mapping
-------

``synth/design.v`` is a small combinational design (a 4-bit adder with carry in and out, an equal and a less-than compare, and a parity bit). ``synth/map.tcl`` runs in Yosys with the library in ``LIBERTY``. It synthesises the design, maps it with ``abc -liberty`` (ending in abc's ``map`` command, because the default mapper crashes on a library without a buffer), checks that only library cells remain, writes the mapped netlist to ``build/mapping/VARIANT/``, and proves it equal to the design read again from the RTL with ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``. A library that abc refuses, a cell left unmapped, an unproven equivalence and a missing library each end Yosys with an error. The script sets ``TMPDIR=/tmp`` because abc hangs when TERM is unset and TMPDIR is long. ``make mapping-VARIANT`` maps one variant and does nothing for a corner left out.

OpenSTA timing
--------------

A command bench ``sta`` in signoff times twelve Verilog netlists with OpenSTA against the variant's written library ``build/lib/FLAVOUR/CORNER/obringdelay_FLAVOUR_CORNER.lib`` and runs the same netlists in ngspice on signoff's netlist at the header's nominal supply:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Netlist
     - Circuit
     - Timed
   * - ``sta/chain.v``
     - the chain deck's circuit: two shaping INVx2 stages, eleven FO3 stages and an end stage, each driven node with two side loads
     - the input port to the output of stage 10, for a rising and a falling input
   * - ``sta/ring.v``
     - the 11-stage FO3 INVx2 ring opened between its last and first stage; a copy of the first stage's input pin loads the last node in its place
     - the lap from a rising input and the lap from a falling input, whose sum is the period
   * - mixed path
     - written for each variant from the cells its library holds, with ``sta/path.v``
     - the input port to the last stage's output, for a rising and a falling input
   * - ``sta/chain_fo1.v``
     - six INVx2 stages at fanout 1, each node loaded by the next stage's pin alone and the last node by one more INVx2 pin
     - the input port to the output of stage 6, for a rising and a falling input
   * - ``sta/ring.v`` at fanout 1
     - the 11-stage INVx2 ring with no side loads, opened as the FO3 ring is
     - the two laps, as for the FO3 ring
   * - path of fixed fanouts
     - the first design of the mixed path, written for each variant with ``sta/path.v``
     - the input port to the last stage's output, for a rising and a falling input
   * - path into eight pins
     - INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs, with ``sta/path.v``
     - the input port to the second stage's output, for a rising and a falling input
   * - path into INVx8 pins
     - NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs, with ``sta/path.v``
     - the input port to the second stage's output, for a rising and a falling input
   * - fanout-2 tree
     - six INVx2 stages, each driving the next stage's pin and one INVx2 whose output drives one more INVx2 pin, with ``sta/path.v``
     - the input port to the output of stage 6, for a rising and a falling input
   * - FO8 chain
     - four INVx2 stages, each driving the next stage's pin and seven more INVx2 pins with open outputs, the last stage eight, with ``sta/path.v``
     - the input port to the output of stage 4, for a rising and a falling input
   * - path into sixteen pins
     - INVx2 drives one INVx2 pin, and that INVx2 drives sixteen INVx2 pins with open outputs, with ``sta/path.v``
     - the input port to the second stage's output, for a rising and a falling input
   * - path into 32 pins
     - INVx2 drives one INVx2 pin, and that INVx2 drives 32 INVx2 pins with open outputs, with ``sta/path.v``
     - the input port to the second stage's output, for a rising and a falling input

``sta/chain.v``, ``sta/chain_fo1.v`` and ``sta/ring.v`` are Jinja templates of the cell's name, ``sta/ring.v`` also of the fanout, and the eight paths are rendered from ``sta/path.v``. The bench writes each netlist to ``$SIGNOFF_DIR`` and runs ``sta/time.tcl``, which reads the library and the netlist, sets the input port's rising and falling slews, reports the path from the input port to the output port for each input edge with ``report_checks -unconstrained -rise_from`` and ``-fall_from`` (fields slew, cap and input pins, six digits), writes the SDF with ``write_sdf -digits 6``, reads it back with ``read_sdf``, counts the delays it annotated with ``report_annotated_delay`` and reports both paths again. The output is read line by line (``sta.read_report``): a line that starts with ``Warning`` or ``Error``, a line of no known form, ``No paths found``, a path missing for either edge or phase, a path that does not run from the input port to the output port or does not start with its edge, a delay that ``read_sdf`` left unannotated, a missing count, and output that stops before the script's last line each fail the bench. OpenSTA's exit status and standard error are checked too.

The ngspice deck of a netlist (``decks/path.sp``) is written from the very Verilog that OpenSTA reads: ``sta.read_verilog`` reads the structural subset that the twelve netlists use (ports, wires, cell instances with named connections and the constants ``1'b0`` and ``1'b1``) and fails on anything else (two nets whose names differ only in case included, because ngspice reads node names in lower case), and every instance becomes a subcircuit line in the kit's pin order with VDD on the supply, VSS on ground and a constant on the rail of its level. The input is the library's driver waveform (read with ``conditions.read_driver_waveform``) at the slew that OpenSTA gets at the input port, 16 ps, the 10 to 90% time of the chain deck's 20 ps ramp, rising and then falling, because that is the edge that the library's tables assume; a library without a driver waveform gets the 20 ps ramp itself. The FO1 chain has no shaping stages, so its first stage takes that edge itself. Each node of the timed path is measured at its last crossing of the delay threshold in each edge's window. The edge of every node comes from OpenSTA's path, and it must be the one that the cell's function gives at the tied levels, or the bench fails. The window of an edge is four times OpenSTA's arrival at the end of the path, doubled at most three times while the last node has not crossed in its first half.

The operating point of these netlists does not converge from zero at some variants: with XNOR2xp5 tied to B low at R ff, Newton, gmin stepping and source stepping all fail, also with the nets set to their logic levels. A first ngspice run (``decks/path_op.sp``) therefore finds the operating point with every node shunted to ground by 100 MOhm, and the path deck sets every node to that point with ``.nodeset`` and solves its own, unshunted operating point by Newton alone (``gminsteps=0 srcsteps=0``). At R tt, where the operating point also converges from the nets' logic levels, the first path design (below) gave an error of 11.1006% that way and 11.0998% this way, about 0.001 ps on 130 ps, and starts shunted by 10 GOhm and by 100 MOhm gave the same crossing times to the last printed digit (probes at commit be45b34). The deck reads every node of the timed path at time zero, and one that is not within 10% of the supply of its logic level fails the bench. The outputs of the load copies are not read.

The ring's input slews start at the chain's 16 ps and are set, pass by pass, to the slews at the opening: the rising input takes the slew of the last node rising (the lap from a falling input) and the falling input that of the last node falling. They must change by at most 0.1% in at most 10 passes, or the bench fails. The ring's ngspice period is the closed ring's, from the ring deck at the header's nominal supply with no added load, with a window from OpenSTA's period. The FO1 ring is opened, settled and compared in the same way, against the ring deck rendered at fanout 1. The ring deck takes the fanout as a parameter and gives every node fanout - 1 side loads, none at fanout 1, and its title line names the fanout.

The mixed path runs through INVx2 (A), NOR3xp33 (B), NAND2xp5 (A), AOI22xp5 (A1), XNOR2xp5 (A), INVx2 (A) and INVx8 (A), weak cells first and INVx2 before INVx8 as a sized path has them. A cell that the library does not hold is skipped and named in the report ("Design review of the obringdelay plan", finding 20). Each stage drives the next stage's pin and copies of it in the same side state, between 1 and 4 pins, as many as put its electrical effort (the load over its own path pin's capacitance, both from the library) nearest 3, the chain's FO3; the last stage drives copies of INVx2. The other inputs of each cell are Verilog constants at the levels of one side state of the path pin. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a state that is not its slowest, the state whose ``cell_rise`` and ``cell_fall`` summed over the header's grid are least, so that a ``when`` group taken for another shows in the path; every other cell with several side states is tied to its slowest. The bench fails when every state of that cell has the same delays. A library that holds neither cell has no such stage, and ``reports/sta.md`` says so for that variant.

OpenSTA 3.1.0 takes the delay of such a stage from the ``when`` group that the constants select, but the slew at its output is the largest over all of the pin's groups, those the constants disable included. At R tt (commit be45b34, ``report_dcalc`` on the mixed path), AOI22xp5 A1 tied to B1 and B2 low has its own rise slew of 57.4 ps and OpenSTA's 75.4 ps, that of the group without ``when``. The path's error carries that. A first design of the mixed path, with fanouts of 1, 2, 3 and 4 in turn and XNOR2xp5 driving one INVx8 pin, is timed again as the path of fixed fanouts (below). At R tt, XNOR2xp5 with B low and a 62 ps ramp took 47.47 ps into 4.539 fF, the INVx8 pin's full-swing charge over the swing, and 40.59 ps into a real INVx8 pin (own decks at commit 97ca479), because the Miller charge of INVx8 comes after the driver's output has crossed 50%. The sized path keeps such a heavy pin behind INVx2.

That first design is timed again beside the sized path as the path of fixed fanouts. It runs through INVx2 (A), NOR3xp33 (B), NAND2xp5 (A), AOI22xp5 (A1), XNOR2xp5 (A) and INVx8 (A), and its stages drive 1, 2, 3 and 4 pins in turn, so XNOR2xp5 drives one INVx8 pin and INVx8 drives two copies of INVx2. A stage's fanout belongs to its place in that order, so a cell that the library does not hold moves no other stage's fanout. The copies, the tied side states and the skipped cells are those of the sized path, because both paths are built by ``sta.path_instances`` with their own cell order and fanout rule.

The paths of a fast edge into a heavy load, the tree, the FO8 chain and the paths into sixteen and 32 pins are built by ``sta.path_instances`` too, with the fixed fanouts 1 then 8, 1 then 4, 2 at every stage, 8 at every stage, 1 then 16 and 1 then 32, with INVx8 as the cell of the end loads of the INVx8 path and INVx2 for the others, and for the tree with one more INVx2 pin on the output of every copy. Such a path must hold every cell of its order, or the bench fails, because a skipped cell would change what it measures.

For the chain, the IOPATH entry A to Y of stage ``x5`` in the SDF is compared, for each output edge, with a bilinear lookup of the library's table at the stage's input slew and load from OpenSTA's report, and with OpenSTA's own stage delay, to within 0.001 ps. After ``read_sdf``, each path's arrival must equal the one before within the number of SDF entries on the path (an INTERCONNECT into every input pin and the output port, and an IOPATH a cell) times half the last written digit plus half the spacing of single-precision numbers at the path's arrival ("Design review of the obringdelay plan", finding 21). OpenSTA keeps delays as single-precision numbers, whose spacing (1.5e-5 ps from 128 to 256 ps) is coarser than half the sixth digit of a picosecond: the first design of the mixed path (described above, 13 entries) moved by 1.6e-5 ps at R tt after ``read_sdf`` against 6.5e-6 ps at half the digit alone.

The bench prints ``chain_error_pct``, ``ring_error_pct``, ``path_error_pct``, ``chain_fo1_error_pct``, ``ring_fo1_error_pct``, ``path_fanouts_error_pct``, ``path_fo8_error_pct``, ``path_invx8_error_pct``, ``tree_fo2_error_pct``, ``chain_fo8_error_pct``, ``path_fo16_error_pct`` and ``path_fo32_error_pct`` (for a chain or a path, the larger magnitude of the two edges), ``chain_fo8_kit_error_pct``, ``path_fo16_kit_error_pct`` and ``path_fo32_kit_error_pct`` (the same three netlists against the kit's own library, below), ``ring_passes`` (those of the FO3 ring), ``sdf_shift_ps`` (the largest read-back shift of the twelve netlists) and ``iopath_error_ps``, and writes every stage to ``$SIGNOFF_DIR/sta_points.json``. ``reports/sta.md`` gives the figures of every variant, the chain's first three stages and the stages of every other path.

Timed-path bounds
~~~~~~~~~~~~~~~~~

Whole timed paths are held to the specification's 10%, and two classes of arcs to 20%, twice that figure: an arc that drives one input pin, and an arc that drives a net of more than eight. ``sta_chain_fo1``, ``sta_ring_fo1``, ``sta_tree_fo2``, ``sta_path_fanouts``, ``sta_path_fo8`` and ``sta_path_invx8`` have an arc into one pin and the class bound, and so do ``sta_path_fo16`` and ``sta_path_fo32``, whose second arc drives sixteen or 32 pins. The FO3 chain and ring and the FO8 chain have no arc of either class and keep 10%. The sized path has one arc into one pin (INVx2 into INVx8 A) among arcs into two to four, and keeps 10%, which it meets.

The reason for both classes is measured on the kit's own library. The bench times the FO1 chain, the FO8 path, the tree, the FO8 chain and the paths into sixteen and 32 pins against the kit's INVBUF NLDM library of the flavour and corner as well, with the same 16 ps at the input port and against the same ngspice runs, and the stretch rows ``sta_chain_fo1_kit``, ``sta_path_fo8_kit``, ``sta_tree_fo2_kit``, ``sta_chain_fo8_kit``, ``sta_path_fo16_kit`` and ``sta_path_fo32_kit`` print those figures and gate nothing. The kit's library is 9.32 to 15.86% slow on the FO1 chain and 9.15 to 16.31% slow on the tree, beyond 10% at every variant but R ss, and its worse edge is 13.57 to 18.60% slow on the FO8 path and 12.07 to 18.91% slow on the paths into sixteen and 32 pins at every variant. It is also 11.58% fast at SL tt for a rising input into 32 pins. On the FO8 chain it lies between 1.03% fast and 2.86% slow, so that chain keeps the 10% (signoff of all nine at commit e92b402, whose tree differed from the commit in the manual and design review alone, ``reports/sta.md``).

In that signoff every variant meets every bound for both input edges. On the rows at 10%, the FO3 chain lies between 2.41% and 7.47% slow, the FO3 ring between 2.14% and 7.14% slow, the sized path between 4.52% and 9.11% slow (L ff) and the FO8 chain between 2.71% fast and 2.12% slow. On the rows at 20%, OpenSTA is slow on the FO1 chain by 10.94 to 17.49%, on the FO1 ring by 10.05 to 17.90% (SL ff, the worst of the class), on the tree by 9.65 to 16.86%, and on the worse edge of the path of fixed fanouts by 9.52 to 10.40%, of the FO8 path by 12.46 to 14.24% and of the INVx8 path by 13.52 to 15.28%. The paths into sixteen and 32 pins are slow for a falling input, by up to 13.31% (R tt, sixteen pins). For a rising input the path into 32 pins is fast at R ff, L and SL and the path into sixteen pins at L ff and SL, the worst 13.09% fast (L tt, 32 pins).

The errors come from the written pin capacitance (Arcs and Liberty, "Driver waveform and pin capacitance"). OpenSTA takes one capacitance a pin and edge, while the charge that a real pin draws before its input crosses depends on the slew of its edge and on its own load. Behind the fast edges of light fanout a pin draws its Miller charge after the driving net has crossed, so paths of arcs into one pin are timed slow, as the kit's library times them. Behind the slow rising edge of a net of 32 pins with open outputs each pin has switched before the net crosses and draws more than its written value, so that edge is timed fast at seven variants.

Peer
----

CharLib 1.0.0 runs as a peer on INVx2 and NAND2xp5 at R tt, in an environment of its own (``.venv-peer``, ``make peer-setup``) with PySpice 1.5, because CharLib pins numpy below 2 and the modified PySpice that its README names is served by no registry. ``obringdelay/peer.py`` writes one folder a cell and simulator mode under ``build/peer/``. It holds the cell's own prepared netlist with the cell's subcircuit first, because CharLib takes the first ``.subckt`` line that holds the cell name, which in the kit's netlist is a parasitic subcircuit (``PM_INVx2_ASAP7_75t_R%A``). It also holds a models entry of ``.control``, ``pre_osdi`` and ``.endc`` that loads the BSIM-CMG module, and CharLib's configuration with the header's supply, temperature and thresholds. CharLib ramps its input from 0 to 100% over the slew index, so its slew axis is the header's index divided by the 10 to 90% span of 0.8, and its tables would be compared with the library's at equal 10 to 90% input times, by bilinear lookup of the library's tables.

Both simulator modes stop before a table is written, and ``reports/peer.md`` gives each error as CharLib printed it (``make peer`` at commit 969b1b9). In ngspice-shared mode INVx2 runs its 98 delay points and stops with ``IndexError: prop_in_out``, because PySpice 1.5 returns no ``.meas`` result, and NAND2xp5 stops at its 50th point with ``NgSpiceCommandError: Command 'run' failed``, because PySpice takes ngspice's note on gmin stepping on standard error for an error. In ngspice-subprocess mode both stop at the first analysis with ``NameError: Expected label Circuit instead of Note``, because ngspice 45 prints a note before the raw file's header. The comparison is therefore not run, and ``plan:peer`` stands in ``signoff/pending`` with these errors ("Design review of the obringdelay plan", finding 24). The peer is not run in CI.

Second kit: sky130 high-density inverters
-----------------------------------------

The inverters of the SkyWater sky130 high-density library (``sky130_fd_sc_hd__inv_1``, ``inv_2``, ``inv_4``, ``inv_8`` and ``inv_16``) get Liberty libraries by the same arc runs, models, tables and writer as the ASAP7 cells. The chain, the ring and logical effort of ``inv_1`` are not built yet and stand in ``signoff/pending``. The flavour of this kit is ``sky130hd``, and a variant is named after the kit's own PVT point, such as ``sky130hd-ss_100C_1v60``.

Everything that differs between the kits is held in one kit description (``obringdelay/kits.py``), which the context carries beside the flavour and corner, so no module tests for a kit by name:

============================== ================================================== ==================================================
Field                          ASAP7                                              sky130hd
============================== ================================================== ==================================================
corners                        tt, ss, ff                                         tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (processes tt, ss, ff)
cells                          six cells, INVx2 the sample                         inv_1, inv_2, inv_4, inv_8, inv_16, inv_1 the sample
header                         ``asap7sc7p5t_INVBUF_*_nldm_*.lib.gz``             ``libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib``
device models                  model card ``7nm_PROCESS.pm``, BSIM-CMG by OSDI    section PROCESS of ``libs.tech/combined/sky130.lib.spice``, BSIM4, no OSDI
ngspice start-up lines         ``osdi`` of ``bsimcmg.osdi``                        ``set ngbehavior=hsa``, ``set ng_nomodcheck``
netlists                       the kit's netlist, prepared                        extracted by Magic from the kit's layouts
power pins (pg_type)           VDD (primary_power), VSS (primary_ground)          VPWR (primary_power), VGND (primary_ground), VPB (nwell), VNB (pwell)
supply in ``voltage_map``      VDD                                                VPWR
axes                           header template, loads scaled by drive              header driver waveform, loads from the measured drive
arc step bounds                0.5 to 4 ps                                        1 to 10 ps
points an axis of a table      at most 25                                         at most 33
arc input edge                 the chain's inner node, measured                   the header's straight ramp
written pin capacitance        mean of threshold and full-swing charge            full-swing charge
mapping                        abc                                                techmap onto the smallest inverter
area                           ``$FLOW_HOME/platforms/asap7/lef``                 ``libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``
============================== ================================================== ==================================================

Extraction
~~~~~~~~~~

``magic/extract.tcl`` extracts one cell from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/CELL.mag`` with the kit's ``libs.tech/magic/sky130A.magicrc``, in a run folder of its own under ``build/sky130hd/netlists/magic/CORNER/``, because Magic otherwise writes its ``.ext`` file beside the layout, inside the PDK, and because corners characterised side by side (``make -j``) extract the same cells. It runs ``extract all``, then ``ext2sim`` and ``extresist all`` (tolerance 10), and ``ext2spice lvs``, ``ext2spice cthresh 0``, ``ext2spice extresist on`` and ``ext2spice``, so every coupling capacitance and the wires' resistance are kept. ``obringdelay/extraction.py`` runs Magic with no standard input, fails on a non-zero exit, a missing netlist or a line it does not know, and writes ``build/sky130hd/netlists/CELL.spice``, which is the very netlist that signoff simulates (the ``netlist`` key of ``signoff/sky130hd.toml``). Magic lists the parasitic elements in an order that changes from run to run, so the resistor and capacitor lines are sorted and numbered afresh, and the same layout always gives the same text. This netlist, the prepared ASAP7 netlists and the sky130 model subset are rewritten only when their text changes, through a temporary file that replaces the old one, so a variant characterised beside another never reads a file half written.

The netlists were extracted with capacitance alone at first, as in the plan. That put the kit median at 16.82% at ss_100C_1v60 and 12.61% at ff_n40C_1v95, against 5.99% at tt_025C_1v80 (signoff's ``reference`` check of the libraries characterised on the working tree of commit 2f33c76). With the resistance extracted too, the medians are those of the table below. The choice is one extraction for all corners, and it passes two corners where capacitance alone passes one.

Magic writes W and L without a unit, and the kit's models set ``.option scale=1.0u``, so ngspice reads ``w=0.65`` as 0.65 um. ``inv_1`` holds one ``sky130_fd_pr__nfet_01v8`` of W = 0.65 um and one ``sky130_fd_pr__pfet_01v8_hvt`` of W = 1 um, both of L = 0.15 um, 11 resistors and 24 capacitors. ``inv_N`` holds N of each device. ``tests/test_extraction.py`` holds the sizes as ngspice reports them after an operating point (``@m.x1.x0.msky130_fd_pr__nfet_01v8[w]`` and the others).

Device models
~~~~~~~~~~~~~

Loading the kit's whole model section takes ngspice about 8 s a run. The runs therefore include a file written into ``build/models/sky130hd/PROCESS.spice`` from that section (``models.device_subset``): the section's own ``.param`` lines, the parameter files that it includes and that hold nothing else, and the subcircuits of the two devices of the inverters, which must each be defined exactly once. Files that only include others (the legacy discrete models) are left out. Loaded so, a run starts in 0.1 s. ``tests/test_kits.py::test_inverter_arc_on_the_model_subset_equals_the_whole_section`` runs one arc point of ``inv_1`` at ss_100C_1v60 with the whole section and with the subset and finds both edges' delays and slews equal within 1e-9. signoff loads the whole section for its own runs.

Conditions
~~~~~~~~~~

The header of ``sky130_fd_sc_hd__CORNER.lib`` up to its first cell group gives the supply (``voltage_map`` of VPWR, equal to ``nom_voltage``), the temperature, the thresholds (delay at 50%, slew at 20% and 80%), the derate, the units (1 ns and 1 pF), ``default_max_transition`` (1.5 ns at every corner), which must be present, and the ``voltage_map`` of every rail, which the written header repeats. Its delay template carries placeholder indices (1 to 7), because the kit's real indices are in each cell's tables, which are never read. The slew axis therefore starts from the ``index_1`` of the header's ``normalized_driver_waveform``, a straight ramp. Those values are sorted and any value within 0.1% of the last one kept is merged into it (the 20 values of ff_n40C_1v95 become 14), and the axis is seven points in geometric steps from the smallest value to ``default_max_transition``: 0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507 and 1.5 ns at every corner ("Design review of the obringdelay plan", finding 19). The parts of the six headers of the kit's PVT points up to their first cell group are kept in ``tests/fixtures/``, and ``tests/test_conditions.py`` reads all six.

Load axis and windows
~~~~~~~~~~~~~~~~~~~~~

The load axis of each cell runs in seven geometric steps from the smallest input pin capacitance of the five cells to the cell's drive load, the load at which the slower of its output edges reaches ``default_max_transition`` from the fastest input slew. The drive load is measured (``arcs.measure_drive``): the first input is run at the lightest pin and at 16 times it per unit of drive, then at the load that the secant through the two runs nearest the target gives, until the slower edge's slew lies within 1% of the target, at most six passes. Where that secant gives no new positive load (it lands on a load already run, or the two runs give the same slew), the next load halves the tightest interval between runs on either side of the target, and where no run lies on one side the drive fails with the cell named. No load is run twice. The first window of these runs is twice ``default_max_transition``. The windows of the arc runs come from the drive runs: a line through their delay plus slew of the slower edge, against the load, held above the least of them, and doubled as for ASAP7 where an edge has not finished.

The arc transients use ``reltol=1e-4`` and the step rule of ASAP7, with bounds of 1 to 10 ps in place of 0.5 to 4 ps, because the stages are about ten times slower. The settings check runs its sample again at half the step, and every delay and slew stayed within 0.13 to 0.35 of its bound of 0.1% or 0.05 ps (table below), so the longer steps cost nothing that the bound can see. A table holds up to 33 points an axis, where ASAP7's hold 25, because ``inv_16`` at ss_100C_1v60 missed the table's share after 25 points (``cell_fall`` at 1.39 ns and 26 fF, 1.09 of its share) on the slow inputs of a light load, on the netlists extracted with capacitance alone. The written tables hold 13 to 32 points an axis.

Results
~~~~~~~

Characterised and signed off in the ``make`` at commit 232236f (kit medians with capacitance alone from libraries characterised on the working tree of commit 2f33c76, and the ff_n40C_1v95 median with resistance from a copy of commit 232236f without that corner's ``left_out_corners`` entry). The model ratio is the worst error of the five cells at the unseen centres over the model's share (4.5% or 1.8 ps), the table ratio the worst of the written tables against the model over the table's share (0.5% or 0.2 ps), and the settings check the worst change at half the step over its bound.

============== ======== ============ ======================= ======================= ============ ============ ==============
Corner         Supply   Temperature  Kit median, C alone     Kit median, R and C     Model ratio  Table ratio  Settings check
============== ======== ============ ======================= ======================= ============ ============ ==============
tt_025C_1v80   1.80 V   25 C         5.99%                   9.67%                   0.56         0.99         0.20
ss_100C_1v60   1.60 V   100 C        16.82%                  9.88%                   0.48         1.00         0.13
ff_n40C_1v95   1.95 V   -40 C        12.61%                  20.65%, left out        0.48         1.00         0.35
============== ======== ============ ======================= ======================= ============ ============ ==============

The drive loads, which end the load axes, run from 97 fF (``inv_1`` at ss_100C_1v60) to 1,967 fF (``inv_16`` at ff_n40C_1v95), and ``reports/sky130.md`` gives each one.

ff_n40C_1v95 is characterised, but its library is not written. signoff measures the kit median against the kit's own tables, which the project never reads, so the corner is named with its measured median in the kit description (``left_out_corners``), and ``obringdelay characterise`` leaves it out as it leaves out an ASAP7 corner whose model misses. It stands in ``signoff/pending`` as ``plan:corner:sky130hd-ff_n40C_1v95``. At that corner the cells are slower than the kit's tables (``inv_1`` rise delay +30% at the median of its entries, with capacitance alone), and extracting the resistance makes it worse. Because ``signoff/sky130hd.toml`` has no bench yet, signoff has nothing to judge at a corner without a library, and ``make signoff-sky130hd-ff_n40C_1v95`` prints so and checks that the pending row is there, instead of running signoff.

The library and writer are those of ASAP7, in the header's units, with the four ``pg_pin`` groups and ``related_power_pin : VPWR`` and ``related_ground_pin : VGND`` on every pin. ``reports/sky130.md`` gives every corner's kit median, worst unseen-centre errors, table sizes, drive loads and histograms. It refuses a signoff ``report.json`` that is older than the library in ``build/lib`` that it judges, and a written corner whose library is missing, because the median would then belong to another library. A sample library of ``inv_1`` alone is committed for every written corner (``liberty/obringdelay_inv_1_sky130hd_CORNER.lib``) and held by ``[[rebuilt]]``.

Sign-off of the sky130 libraries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/sky130hd.toml`` has kind ``models`` and kit ``sky130hd``, is named ``sky130hd-$corners``, lists the five inverters in ``[library] cells`` with ``netlist = "build/sky130hd/netlists/{cell}.spice"``, and includes ``signoff/sky130hd.limits.toml`` (the 10% median for extracted netlists) and the generated ``build/variants/sky130hd-$corners.toml``. That include's ``[[corner]]`` takes the corner's name and its process (``ss`` for ss_100C_1v60), and ``vdd`` and ``temp`` from the header. signoff's ``logic``, ``liberty``, ``arcs`` and ``reference`` checks judge the libraries, and the planted fault ``slew_thresholds_ten_ninety`` (see Sign-off) runs with them. ``obringdelay characterise --flavour sky130hd --corner C`` writes ``build/params/sky130hd_C.toml`` with ``run``, ``conditions`` (with ``max_transition``), ``liberty``, ``pins`` and ``drive`` (every drive run and the load found), and no stage model.

Mapping onto inverters
~~~~~~~~~~~~~~~~~~~~~~

abc refuses a library of fewer than three cell classes, so ``synth/map_inverters.tcl`` maps ``synth/inverters.v`` (a chain of four inverters tapped after every stage, and two inputs inverted once and twice) without abc. It reads the library, takes as inverters the cells whose function is one inversion of their one input, maps every ``$_NOT_`` onto the one of least area with ``techmap``, removes the buffers, checks that only library cells remain and proves the netlist equal to the design with the same ``equiv`` steps as ``synth/map.tcl``. Every written sky130 library maps onto three ``inv_1``.

Grids
-----

Supplies are factors of the header's nominal supply V_nom, rounded to 1 uV. Jitter is taken downward, J(V) = D(V - 0.05 V_nom) - D(V) for the chain and P(V - 0.05 V_nom) - P(V) for the ring.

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
ring periods         0.925, 0.975, 1.00, 1.025, 1.075                none             5
ring jitters         0.975, 1.025, 1.075, each against 0.05 lower    none             3
==================== ============================================== ================ ========

Every ring point has N = 11.

================================ ============================== =======================
Logical effort                   h                              Points an input
================================ ============================== =======================
side-state choice                4                              one a side state
fit                              1, 2, 3, 4, 6                  5
unseen                           1.5, 2.5, 5                    3
================================ ============================== =======================

Simulation layer
----------------

A variant travels through the flow as one context (``obringdelay/context.py``), and the testbench functions ``extract.sweep``, ``chain.run_chain`` and ``ring.run_ring`` take it with their points. Characterisation and the signoff benches build it differently:

==================== ================================================== ==================================================
Field                ``obringdelay characterise``                       signoff bench
==================== ================================================== ==================================================
conditions           the Liberty header of the flavour and corner       the same
header lines         ``.include`` of the model card and ``.temp``       ``.include $SIGNOFF_HEADER``
netlist              the prepared cell netlist in ``build/netlists/``   ``$SIGNOFF_NETLIST``
cache key files      model card and prepared netlist                    ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
cell                 ``INVx2_ASAP7_75t_FLAVOUR``                         the same
effort netlist       all six cells in ``build/netlists/FLAVOUR/``       ``$SIGNOFF_NETLIST``, which holds the six cells
run folder           ``build/runs``                                     ``$SIGNOFF_DIR/runs``
cache folder         ``build/cache``                                    none
workers              ``--jobs``                                         ``--jobs``
==================== ================================================== ==================================================

Deck templates in ``decks/`` are rendered with jinja2, and an undefined variable is an error. A session is one ``ngspice -b deck.sp`` process that runs a list of points inside its ``.control`` block and prints one or more ``result point=N name=value`` lines per point. It runs in its own folder under the run folder, which is emptied first and holds ``deck.sp``, ``ngspice.log`` and a ``.spiceinit`` with ``set num_threads=1`` and the ``osdi`` line for ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``. Sessions run side by side, as many as ``--jobs N`` (default one per CPU). The points of a deck (chain, ring, one side state of an effort or arc run) are shared evenly between the jobs, at most 50 to a session.

Every session that finishes, or is found in the cache, prints one progress line on standard error:

.. code-block:: text

   obringdelay: VARIANT: K of M sessions done (SESSION)

M counts the sessions of one batch, and a window doubling of the chain or the ring starts a new batch.

Results are cached a point at a time in ``build/cache/KEY.json``. The key of a point is the SHA-256 of the deck rendered with that point alone and of the digests of the OSDI module (none for sky130) and of the context's files, and of the kit's other start-up lines where it has any, so a point has the same key whatever session runs it and however many jobs share the points (``tests/test_simulate.py::test_point_key_is_the_same_in_any_session_grouping``). Points found in the cache are not run, and the rest are shared between sessions as above. A point gives the same values alone and in a session of three, because ``reset`` reads the whole circuit again (``tests/test_arcs.py::test_point_gives_the_same_values_alone_and_in_a_session_and_counts_its_steps``). A point's entry holds its values and its share of the session's CPU time. The I-V sweep, the pin capacitance decks and the paths of the OpenSTA bench are one session each and are cached by the key of that session's deck (the I-V sweep takes only the model card). The signoff benches do not use the cache, so their runs are always made afresh.

There is no time-out. The limits are counts:

================================= =====
Limit                             Count
================================= =====
points a session                  50
retries of a non-zero exit        1
doublings of the chain window     3
doublings of the ring window      3
doublings of an effort window     3
doublings of a capacitance window 3
doublings of an arc window         3
points an axis of a Liberty table  25 (33 for sky130)
================================= =====

An error is raised when ngspice is not on PATH, when two sessions share a folder name, or when ngspice still exits non-zero after the retry (the error quotes the last 15 lines of its output). A point that lacks its result line, or gives a measurement that is missing, failed, not a number or not finite, raises an error that names the session, the point and the measurement. A failed point is never replaced by a default or a neighbour.

Parameter file
--------------

``obringdelay characterise`` writes ``build/params/FLAVOUR_CORNER.toml`` with tomli-w, the training runs with every model's predictions in ``build/results/training_FLAVOUR_CORNER.json``, the arc errors, table sizes and costs in ``build/results/arcs_FLAVOUR_CORNER.json``, the Liberty fragments, and the variant's signoff include (see Sign-off). Values are in SI units (temperature in C), and device values are per fin.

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
     - ``c_load_measured`` (C_L,meas), ``k_weight``, ``added_loads`` (the least and greatest added load a stage of the chain's training and unseen points), the counts ``training_delays`` and ``training_jitters``, and ``triangle_form`` and ``triangle_constant_form``, the names of the two triangle forms
   * - ``model.triangle``
     - ``r``, ``rho_1``, ``rho_2``, ``c_load``, ``gamma_1`` and ``gamma_2`` of the form with r and C_L quadratic in V, which is gated; a file without them is refused with "run characterise again"
   * - ``model.triangle_constant``
     - ``r`` and ``c_load`` of the paper's constant form, with ``rho_1``, ``rho_2``, ``gamma_1`` and ``gamma_2`` at 0
   * - ``nominal.nmos``, ``nominal.pmos``
     - smoothed ``vta``, ``k``, ``idsat``, ``i_high`` and ``i_low`` at nominal supply
   * - ``sweep``
     - ``columns``, ``supplies``, and one row a supply for ``nmos`` and ``pmos`` before smoothing
   * - ``smoothed.nmos``, ``smoothed.pmos``
     - quadratic coefficients of each quantity in V, highest power first
   * - ``effort``
     - ``tau``, the ``fanouts`` of the fit, the ``unseen_fanouts``, ``copies`` (2), and the arrays ``inputs`` and ``left_out``
   * - ``effort.inputs``, ``effort.left_out``
     - one entry an input: ``cell``, ``pin``, the ``side`` state used and its ``sense``, ``g``, ``p``, ``capacitance`` (C_in in that state), the fit's ``delays``, ``worst_unseen`` (``fanout``, ``measured``, ``predicted``, ``error_pct``, ``ratio``) and ``choice`` (the delay of every side state at h = 4)
   * - ``pins.CELL.PIN``
     - the full-swing charge over the swing: ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, and ``states`` with the rise and fall value of every side state
   * - ``written_pins``
     - ``rule``, the slew and load of the threshold charge whose mean with the full-swing charge is written, or "full-swing charge", and ``cells.CELL.PIN`` with the ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` that the library writes
   * - ``liberty``
     - ``cells`` written into the library, ``left_out`` (cell and its worst error) and ``corner_left_out`` (the reason, or empty)

The signoff benches and the ``ring`` and ``chain`` commands rebuild the smoothed device values from the ``sweep`` table.

Command line
------------

The package runs as ``python -m obringdelay COMMAND``.

=============================================================================== ==========================================================
Command                                                                         Action
=============================================================================== ==========================================================
``characterise --flavour F --corner C [--jobs N]``                              device sweep, training chain runs, effort and arc runs, fits and Liberty fragments of one variant; for sky130hd, extraction, drive, arc runs and Liberty fragments
``ring --flavour F --corner C [--stages N] [--supply V] [--load fF]``           predicted ring period, frequency and jitter
``chain --flavour F --corner C [--supply V] [--load fF]``                       predicted delay and jitter of the 10-stage FO3 chain
``bench chain``, ``bench ring``, ``bench effort``                               signoff benches, run by signoff only
``variants --variant F-C [--variant ...]``                                       checks each include against the pending list
``report --variant F-C [--variant ...] [--output FOLDER]``                      reports from the last runs
``compare-libraries BEFORE AFTER``                                              the largest change of every cell's table entries between two libraries, against 0.1% or 0.05 ps
``peer --flavour F --corner C --python PYTHON [--cell ...] [--mode ...]``       CharLib on INVx2 and NAND2xp5, ``reports/peer.md``
=============================================================================== ==========================================================

``ring`` reads the variant's parameter file and prints the period, the frequency and the jitter of the gated triangle model (r and C_L quadratic in V). ``chain`` prints the delay and the jitter of the 10-stage FO3 chain from the same model. Both default to the nominal supply and no added load, and ``ring`` to N = 11. N must be odd and at least 5. A supply or added load that is not a finite number (``nan``, ``inf``) is refused, and a load given as ``-0`` is printed as 0. A parameter file that lacks a section the command needs (``conditions``, ``sweep``, ``width`` or ``model``) is refused on one line that names the file, the missing sections and the kit. The sky130 parameter files hold no stage models yet, so both commands refuse them in this way. Both commands refuse a point outside what the fit and the playback cover, and name the range:

* The supply and its jitter step down must both lie inside the device sweep (0.9 to 1.1 V_nom).
* The added load a stage must lie from 0 to 2 fF. That is the span of the chain's training loads (0 and 2 fF) and unseen loads (0, 1 and 2 fF), and characterise writes it into the parameter file as ``model.added_loads``. The ring's own playback runs with no added load, so a ring with an added load rests on the chain's playback of the same stage model.

An error of the project (every module's error derives from ``obringdelay.errors.ObringdelayError``) is printed as one line on standard error, with exit status 1 and no traceback:

.. code-block:: text

   obringdelay: error: MESSAGE

Sign-off
--------

``signoff/obringdelay.toml`` includes the locked limits file ``signoff/obringdelay.limits.toml`` (kind ``models``, kit ``asap7``) and the variant's generated include ``build/variants/$flavour-$corners.toml``. Its name is ``obringdelay-$flavour-$corners``, so a pending row under a variant's name concerns that one flavour and corner. ``[library] cells`` lists all six cells with the ``$flavour`` suffix, so signoff's ``logic``, ``liberty``, ``arcs`` and ``reference`` checks judge every cell of the library, and a cell that is not in it fails the ``liberty`` item ``CELL/CORNER/present`` until that item stands in the pending list. The kit's netlists carry Calibre RC parasitics, so the limits file holds the kit reference median to 10% for both ``reference_plain_pct`` and ``reference_extracted_pct``.

``obringdelay characterise`` writes the include ``build/variants/FLAVOUR-CORNER.toml``. Its first line says that it is generated and by which command, and it holds one ``[[corner]]`` whose ``name`` and ``process`` are the corner and whose ``vdd`` and ``temp`` come from the Liberty header. When the library is written, the corner also has ``lib = ["build/lib/FLAVOUR/CORNER/*.lib"]``, and a ``[[rebuilt]]`` entry holds the committed sample ``liberty/obringdelay_INVx2_FLAVOUR_CORNER.lib`` to the one just built (within 1% or 0.5 ps, signoff's own tolerance). When the corner is left out, the include has no ``lib`` and gives ``[models] no_liberty`` with the measured error instead, so signoff's Liberty checks are not applicable there and the benches still run ("Design review of the obringdelay plan", finding 12). ``obringdelay variants``, run by ``make characterise``, fails when such a corner has no ``plan:corner:FLAVOUR-CORNER`` row in ``signoff/pending`` that gives the error as characterise prints it (such as ``+5.12% at 320 ps, 0.36 fF``), when that row's figures are not those of the last characterisation (every error with its slew and load, and every ratio to a share, such as ``1.14 of its share``), and when a corner with a library still has one. A row therefore names the run whose figures it gives, and a characterisation that moves a figure fails until the row is renewed. Note that it is always written under ``build/variants`` in the working folder, even when ``OBRINGDELAY_BUILD`` moves the parameter files, because signoff reads it from there.

The four benches (``chain``, ``ring``, ``effort`` and ``sta``, of kind ``command``) run ``.venv/bin/python -m obringdelay bench NAME`` on the variant's corner. The chain and ring benches name INVx2 as their cell, and the effort and sta benches name all six cells, so their netlist holds them all. A bench includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, finds the flavour from the INVx2 subcircuit in the netlist, and reads the parameter file for that flavour and the corner ``$SIGNOFF_PROCESS``. Before any run it checks the variant against the Liberty header, and any of the following is an error:

* ``$SIGNOFF_VDD`` differs from the parameter file's nominal supply or from the header's.
* ``$SIGNOFF_TEMP`` differs from the header's temperature.
* The include is missing or cannot be read, does not hold exactly one ``[[corner]]`` with ``name``, ``process``, ``vdd`` and ``temp`` and at most a ``lib`` beside them, or holds a value unlike the header's (``flow.check_variant``).

The chain bench runs the 17 unseen delay points and the repeatability pair on the netlist that signoff prepared and writes every point to ``$SIGNOFF_DIR/chain_points.json``. The ring bench runs the five ring points at N = 11 and writes every point, with its window, to ``$SIGNOFF_DIR/ring_points.json``. Each bench prints its figures as ``NAME = VALUE``. The figure names carry the quantity (``delay`` for the chain, ``period`` for the ring, and ``jitter`` for both) and a prefix for the model:

================================ ======================== ===============================================================
Model                            Prefix                   Figures
================================ ======================== ===============================================================
triangle current, r(V), C_L(V)   none                     error ratio and relative error (``_relative_error_pct``) of delay or period and of jitter
triangle current, constant C_L   ``constant_``            the same
weighted Idsat                   ``weighted_idsat_``      error ratio of delay or period and of jitter, relative error of jitter
effective current                ``effective_current_``   the same as weighted Idsat
================================ ======================== ===============================================================

The chain bench gives, for example, ``delay_error_ratio``, ``constant_jitter_relative_error_pct`` and ``effective_current_jitter_error_ratio``, and also ``jitter_repeat_shift_ps``. A relative error is the largest, over the points, of the error in percent of the ngspice value.

The effort bench first checks that every input of the six cells in signoff's netlist is either held in the parameter file's ``effort.inputs`` or stands in ``signoff/pending`` as ``plan:effort:FLAVOUR-CORNER:CELL_ASAP7_75t_FLAVOUR/PIN`` with a reason that gives the measured error as characterise prints it (such as ``+5.62% at h = 5``) ("Design review of the obringdelay plan", finding 15). It fails on an input that is in neither, on a row without a measured error, on a row for an input that the parameter file holds, on a held input that is no input of its cell, and on a held side state under which the output does not follow the pin. It then runs every held input in its side state at h = 1.5, 2.5 and 5, with the input capacitance from the parameter file, writes every point to ``$SIGNOFF_DIR/effort_points.json``, and prints ``delay_error_ratio`` (the error ratio of d = tau (g h + p) over all points), ``delay_relative_error_pct`` and ``inputs``, the count of inputs played back.

Twenty-six spec rows read these figures:

========================= ==================================== ================ ==================================
Spec row                  Figure                               Bound            Place
========================= ==================================== ================ ==================================
``chain_delay``           ``chain.delay_error_ratio``          at most 1        limits file
``chain_jitter``          ``chain.jitter_error_ratio``         at most 1        limits file
``chain_repeatability``   ``chain.jitter_repeat_shift_ps``     at most 0.1 ps   limits file
``ring_period``           ``ring.period_error_ratio``          at most 1        ``signoff/obringdelay.toml``
``ring_jitter``           ``ring.jitter_error_ratio``          at most 1        ``signoff/obringdelay.toml``
``effort_delay``          ``effort.delay_error_ratio``         at most 1        ``signoff/obringdelay.toml``
``sta_chain``             ``sta.chain_error_pct``              at most 10 %     ``signoff/obringdelay.toml``
``sta_ring``              ``sta.ring_error_pct``               at most 10 %     ``signoff/obringdelay.toml``
``sta_path``              ``sta.path_error_pct``               at most 10 %     ``signoff/obringdelay.toml``
``sta_chain_fo1``         ``sta.chain_fo1_error_pct``          at most 20 %     ``signoff/obringdelay.toml``
``sta_ring_fo1``          ``sta.ring_fo1_error_pct``           at most 20 %     ``signoff/obringdelay.toml``
``sta_path_fanouts``      ``sta.path_fanouts_error_pct``       at most 20 %     ``signoff/obringdelay.toml``
``sta_path_fo8``          ``sta.path_fo8_error_pct``           at most 20 %     ``signoff/obringdelay.toml``
``sta_path_invx8``        ``sta.path_invx8_error_pct``         at most 20 %     ``signoff/obringdelay.toml``
``sta_tree_fo2``          ``sta.tree_fo2_error_pct``           at most 20 %     ``signoff/obringdelay.toml``
``sta_chain_fo8``         ``sta.chain_fo8_error_pct``          at most 10 %     ``signoff/obringdelay.toml``
``sta_path_fo16``         ``sta.path_fo16_error_pct``          at most 20 %     ``signoff/obringdelay.toml``
``sta_path_fo32``         ``sta.path_fo32_error_pct``          at most 20 %     ``signoff/obringdelay.toml``
``sta_chain_fo1_kit``     ``sta.chain_fo1_kit_error_pct``      10 %, stretch    ``signoff/obringdelay.toml``
``sta_path_fo8_kit``      ``sta.path_fo8_kit_error_pct``       10 %, stretch    ``signoff/obringdelay.toml``
``sta_tree_fo2_kit``      ``sta.tree_fo2_kit_error_pct``       10 %, stretch    ``signoff/obringdelay.toml``
``sta_chain_fo8_kit``     ``sta.chain_fo8_kit_error_pct``      10 %, stretch    ``signoff/obringdelay.toml``
``sta_path_fo16_kit``     ``sta.path_fo16_kit_error_pct``      10 %, stretch    ``signoff/obringdelay.toml``
``sta_path_fo32_kit``     ``sta.path_fo32_kit_error_pct``      10 %, stretch    ``signoff/obringdelay.toml``
``chain_jitter_relative`` ``chain.jitter_relative_error_pct``  5 %, stretch     ``signoff/obringdelay.toml``
``ring_jitter_relative``  ``ring.jitter_relative_error_pct``   5 %, stretch     ``signoff/obringdelay.toml``
========================= ==================================== ================ ==================================

The eight stretch rows (``stretch = true``) are printed and gate nothing. The six of the kit's library give the measured reason for the 20% of paths with an arc into one pin or into more than eight (OpenSTA timing, "Timed-path bounds"). The figures of the constant form, weighted Idsat and effective current are reported and compared, not gated.

Seven faults are planted in ``signoff/obringdelay.toml`` and one in ``signoff/sky130hd.toml``. signoff applies each patch to a copy of the project and runs the command on it with ``.venv/bin/python -m``, which must fail and name the test:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Fault
     - Patch
     - Command
     - Failing test
   * - ``pull_down_uses_nmos_threshold``
     - V_TAN in place of V_TAP in the pull-down delay
     - ``pytest -q tests/test_stage.py -k pull_down``
     - ``test_pull_down_delay_sl_hand_calculation``
   * - ``ring_period_counts_one_lap``
     - ring period N/2 (t_DPD + t_DPU)
     - ``pytest -q tests/test_stage.py -k ring_period``
     - ``test_ring_period_sl_hand_calculation``
   * - ``effort_driver_at_h_plus_one``
     - h C_in beside every next pin of the effort deck
     - ``pytest -q tests/test_effort.py -k h_minus_one``
     - ``test_effort_deck_loads_every_stage_with_the_next_pin_and_h_minus_one_capacitances``
   * - ``effort_loads_use_largest_capacitance``
     - the pin's largest C_in over all side states in the effort loads
     - ``pytest -q tests/test_effort.py -k real_pins``
     - ``test_fitted_xnor2_matches_real_pins``
   * - ``arc_edges_swapped``
     - the arc run names the output edges against the sense
     - ``pytest -q tests/test_arcs.py -k read_point``
     - ``test_read_point_gives_delay_and_slew_by_edge``
   * - ``slew_from_first_crossing``
     - the arc deck times every output threshold at its first crossing in the window
     - ``pytest -q tests/test_arcs.py -k final_transition``
     - ``test_deck_times_the_final_transition_of_a_glitching_output``
   * - ``sta_ring_counts_one_lap``
     - OpenSTA's ring period is the lap from a rising input alone
     - ``pytest -q tests/test_sta.py -k ring_period``
     - ``test_ring_period_is_both_laps_by_hand``
   * - ``slew_thresholds_ten_ninety``
     - every arc edge's slew timed between 10% and 90% of the supply, whatever the header's thresholds
     - ``pytest -q tests/test_arcs.py -k header_thresholds``
     - ``test_slew_is_measured_at_the_header_thresholds_on_a_pwl_output``

The patches are in ``tests/faults/``, named after the fault. The first two tests are hand calculations on SL values at tt, where V_TAN and V_TAP differ by 26 mV, so the first fault moves the pull-down delay. The third renders the effort deck of NAND2xp5 at h = 4 and reads every loaded node, and the fourth is the second simulation of XNOR2xp5 A described under Logical effort. The fifth reads one arc point of made-up crossing times against a hand calculation: an inverter's first output edge falls, so its falling delay and slew must come from the first input edge. The sixth runs the arc deck on a cell whose output is a piecewise-linear source shaped as the XNOR2xp5 fall above (``tests/cases/glitch_output.sp``, a dip to 0.6 V, an overshoot to 0.735 V and a fall from 270 to 290 ps at 0.7 V), and holds its delay and slew to the final transition computed from the breakpoints. Its first crossing of 90% on the way down is at 254.2 ps, the dip, which would give a fall slew of 33.9 ps in place of 15.2 ps. The seventh reads the two laps of a recorded OpenSTA log of the opened ring (``tests/cases/sta_ring_R_tt.txt``, 148.152298 ps and 149.725006 ps) and holds the period to their sum; one lap is half of it. The eighth runs the arc deck on the sky130 header of ss_100C_1v60 (slew thresholds 20% and 80% of 1.6 V) and a cell whose output is a piecewise-linear source with a bend between the thresholds (``tests/cases/pwl_output_sky130.sp``). Its falling slew is 300 ps from the breakpoints (1.28 V at 140 ps, 0.32 V at 440 ps) and its rising slew 93.33 ps, where 10% and 90% would give 400 ps and 146.67 ps.

Pending list
------------

``signoff/pending`` holds one row for every part of the specification that is not built yet, as ``plan:ITEM`` followed by the reason. The chain, the ring, the device sweeps and logical effort of the sky130 inverters stand there as ``plan:sky130:chain``, ``plan:sky130:ring``, ``plan:sky130:devices`` and ``plan:sky130:effort``. Lines starting with ``#`` are comments. ``tests/test_pending.py`` fails on a row without a reason and on any row keyed by an accuracy gate of signoff. These are the keys whose check is ``arcs`` or ``reference``, whatever the item, and the spec rows ``chain_delay``, ``chain_jitter``, ``ring_period``, ``ring_jitter`` and ``effort_delay``, and one row ``sta_`` and the name of each netlist that the sta bench times (``sta.PARTS``): ``sta_chain``, ``sta_ring``, ``sta_path``, ``sta_chain_fo1``, ``sta_ring_fo1``, ``sta_path_fanouts``, ``sta_path_fo8``, ``sta_path_invx8``, ``sta_tree_fo2``, ``sta_chain_fo8``, ``sta_path_fo16`` and ``sta_path_fo32``, under any name other than ``plan`` (such as ``obringdelay``, ``sky130hd-ss_100C_1v60`` or ``obringdelay-*``). A missed accuracy gate therefore fails CI and is never listed as pending. An effort input that the fit leaves out stands there by cell and pin with its measured error, as described under Sign-off, and is not played back. A cell left out of a library stands under signoff's item ``obringdelay-FLAVOUR-CORNER:liberty:CELL_ASAP7_75t_FLAVOUR/CORNER/present`` with its measured error, a corner left out as ``plan:corner:FLAVOUR-CORNER``, and a group without ``when`` left out of a written cell as ``plan:arc:FLAVOUR-CORNER:CELL_ASAP7_75t_FLAVOUR/PIN/no_when``, each with its measured error. The test fails on a row under ``plan:corner:``, ``plan:arc:``, ``plan:effort:`` or a ``liberty`` item ending in ``/present`` whose reason gives no measured error in a form that characterise prints (such as ``+5.12% at 320 ps, 0.36 fF``, ``-6.1% at h = 1.5`` or ``kit median 20.65%``). A row for a cell must name its variant, because signoff asks for the removal of a row under which nothing fails, and a corner left out has no cell items at all.

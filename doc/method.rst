Characterising cells with DOLEM
===============================

DOLEM characterises standard cells with the Modified Logical Effort (MLE) model of
"Logical Path Delay Distribution And Transistor Sizing" (Kabbani, Al-Khalili,
Al-Khalili). For each timing arc of a cell it runs ngspice transients, fits the
arc's MLE figures to them and writes Liberty tables that are the fitted model
evaluated on an index. A cell enters a library only after its models have been
compared with ngspice runs at points that the fit did not use. DOLEM works in ps,
fF, um and V, and its Liberty files use the units of the kit header.

Design
------

You run DOLEM on one library, variant and corner at a time. The plain variant
simulates the kit's SPICE netlists. The extracted variant (sky130_fd_sc_hd only)
simulates each cell's flat Magic extraction of the kit layout with its wiring
capacitance (C only). This is the netlist that ``signoff extract`` writes and that
sign-off itself simulates for ``parasitics = "c"``. The process, supply and
temperature of a corner come from the locked corner list of the sign-off
configuration (tt_025C_1v80 is tt, 1.80 V and 25 C, and typ_1p20V_25C is tt,
1.20 V and 25 C).

================= ============================= ===============================================
Library           Corners                       Device models
================= ============================= ===============================================
sky130_fd_sc_hd   tt_025C_1v80, ff_n40C_1v95,   ``libs.tech/combined/sky130.lib.spice``,
                  ss_100C_1v60, ss_125C_1v60    sections tt, ff, ss
sg13g2_stdcell    typ_1p20V_25C,                ``libs.tech/ngspice/models/cornerMOSlv.lib``,
                  fast_1p32V_m40C,              sections mos_tt, mos_ff, mos_ss, with the
                  slow_1p08V_125C               kit's ``.spiceinit`` (PSP OSDI models)
================= ============================= ===============================================

=============== ===================================== ===================================
Input           Source                                Used for
=============== ===================================== ===================================
Device widths   kit SPICE netlist of the cell         W_pin, W_eq, W_drain,out, the deck
Logic           kit Verilog model, read by Yosys      states, ``function``, ``timing_sense``
Area            kit LEF, the MACRO's ``SIZE``         ``area`` (um^2)
Header          kit Liberty of the corner             thresholds, derate, units, ``voltage_map``,
                                                      ``default_max_transition``
Slew range      kit Liberty, the cell's tables        ends of the slew index
Device models   kit model library, corner section     ngspice
Bounds          the specification's acceptance bounds fit weighting and gates
=============== ===================================== ===================================

No table value, capacitance or area is taken from the kit Liberty. The
ss_125C_1v60 corner, which sky130_fd_sc_hd does not ship, reads the ss_100C_1v60
file. Each sg13g2_stdcell corner reads its own, and each corner report names the
file its header came from.

All points of a cell go into one deck, which one ngspice process runs with one
thread. The fit then takes alpha from all pins of the corner, tau and p_inv from
the reference inverter (inv_1) and each model from its fit points, and it writes a
model card per cell. A Liberty file is written only for a cell that passes the
gates, and the passing cells are merged under the corner's header.

=============================== ===================================================
Output                          Location
=============================== ===================================================
Deck, measurements, run plan    ``build/runs/<library>/<variant>/<corner>/<cell>/``
Model cards, corner summary     ``build/models/<library>/<variant>/<corner>/``
Liberty per passing cell        ``build/lib/<library>/<variant>/<corner>/<cell>.lib``
Merged Liberty                  ``build/liberty/dolem_<library>_<variant>__<corner>.lib``
Corner report                   ``build/reports/<library>/<variant>/<corner>.md``
=============================== ===================================================

Each run folder gets a ``.spiceinit``. For sky130_fd_sc_hd it holds two lines
(``ngbehavior=hsa``, ``ng_nomodcheck``). For sg13g2_stdcell it is the kit's
``libs.tech/ngspice/.spiceinit`` as the kit ships it, and ngspice runs with
``PDK_ROOT`` and ``PDK=ihp-sg13g2`` set, because that file loads its OSDI models
from ``$PDK_ROOT/$PDK``. You give the kit root in ``$PDK_ROOT`` (default
``/opt/pdk``). A kit without that file, a ``.spiceinit`` whose OSDI files are
missing, and a model library without the corner's section stop the run before a
deck is written.

The sg13g2_stdcell netlists list the Verilog's ports in the Verilog's order, with
VDD and VSS after them, and a netlist that does not is refused. The
sky130_fd_sc_hd netlists use an order of their own
(``A1 A2 B1 VGND VNB VPB VPWR Y`` for a21oi_2), which DOLEM reads. In both cases
the deck connects the cell by the subcircuit's port list.

``signoff extract signoff/sky130hd_extracted.toml <cell>`` writes the extracted
netlists under ``build/extracted/<library>/``, which is not committed. Their
devices carry the widths in um under the models' scale, followed by one capacitor
per pair of nodes. DOLEM takes ``g``, ``p`` and alpha from the extracted widths
and stamps each run with the cell's block of that file. A missing or garbled
extraction stops the run with the cell's name. A variant other than plain and
extracted, or one without locked limits for the library (sg13g2_stdcell has none
for extracted), is refused.

Running DOLEM
-------------

The Makefile names the builds (sky130_fd_sc_hd plain and extracted, sg13g2_stdcell
plain), each with its corners, cells, configuration and CI sample. ``make`` runs
one ``make LIB=<library> VARIANT=<variant>`` per build, side by side, and the
extracted reports wait for the plain build they are set beside.

================= ================================================================
Command           Result
================= ================================================================
``make``          simulate, fit, gate and merge every corner of every build, run
                  ``signoff run`` on them and write the corner reports to
                  ``build/reports/``
``make check``    unit tests, the build from a fresh CI sample and the committed
                  measurements, the gates and the report check, then the pending list
``make gates``    the gates of every corner, held against the pending list
================= ================================================================

You narrow a build with ``make LIB=sg13g2_stdcell CORNERS=typ_1p20V_25C``, and
``CORNERS`` or ``CELLS`` without ``LIB`` is refused. The reference inverter must
be among the cells. Each corner has its own runs, fit, merged Liberty and report,
and takes tau, alpha and p_inv from its runs alone. Each step of ``make`` removes
its outputs before it runs, fails when it writes none and prints its progress per
cell and corner.

Six targets rewrite committed files. ``make check`` holds the committed reports to
the build (``make rebuilt``), and sign-off holds the Liberty samples, so after a
change to the code you rerun the targets whose files it moves and commit what they
write.

==================== ====================================================================
Target               Committed files it rewrites
==================== ====================================================================
``make reports``     the corner reports under ``reports/<library>/<variant>/``
``make histograms``  the error histograms ``reports/<library>/<variant>/<corner>.errors.png``
``make freeze``      the measurement sets under ``measurements/``, with their stamps
``make samples``     the Liberty samples under ``liberty/``: tt_025C_1v80 (plain and
                     extracted) and typ_1p20V_25C
``make forms``       the form study report, ``reports/forms.md`` (not run by ``make``)
``make bench``       the simulation cost report, ``reports/bench.md``
==================== ====================================================================

The corner report names the commit that generated it. It gives tau, alpha, gamma,
p_inv, the cells' verdicts, the pin capacitances, the measurement checks and each
model's MLE figures, with ``r``, ``q(h)`` and ``theta`` at ``h = 4`` and the index
slew nearest 100 ps. Its Kit tables section gives the median error against the
kit's tables per table kind (``|own - kit| / |kit|`` over all entries of
sign-off's ``models/reference.<corner>.csv``) beside its bound (25 % plain, 10 %
extracted) and sign-off's figure, and quotes sign-off's reference check on the
corner, so ``make`` runs sign-off before it writes the reports. At ss_125C_1v60
the kit has no table. An extracted report also sets the extraction beside the
plain build of the same corner (device widths that differ, wiring capacitance per
pin, both kit medians, and ``p``, ``q`` and ``M_f`` of each arc, edge and state).
The histograms show, per corner, the errors against the kit and each model's
errors at its held-out points, and name the commit, sign-off report and model
cards they were drawn from.

CI sample and measurement stamps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI runs ``make check``, which does not simulate every cell. It simulates a fixed
sample afresh and compares each fresh run with the committed measurement files
under ``measurements/``, which must agree to the last printed digit. Every other
cell and corner is taken from those files, and the fit, gates, Liberty, sign-off
and reports then run in full. The sample is sky130_fd_sc_hd tt_025C_1v80 inv_1,
ff_n40C_1v95 mux2i_1, ss_100C_1v60 xnor2_1 and ss_125C_1v60 a21oi_2, the extracted
tt_025C_1v80 a21oi_2, ff_n40C_1v95 xnor2_1, ss_100C_1v60 inv_1 and ss_125C_1v60
mux2i_1, and sg13g2_stdcell typ_1p20V_25C buf_8, fast_1p32V_m40C mux2_1 and
slow_1p08V_125C a21oi_1.

Each committed set (``measure.csv``, ``caps.csv``, ``plan.json``) carries a
``stamp.json`` with a sha256 of each input that decides it.

=========== ================================================================
Part        Contents hashed
=========== ================================================================
deck        the deck the code writes now, kit and project roots replaced by tokens
subckt      the cell's subcircuit text in the kit netlist
models      every model file the deck loads, followed through all its includes
spiceinit   the ``.spiceinit`` and every binary it loads, ``$PDK_ROOT`` and ``$PDK`` as the run sets them
ngspice     ``ngspice -v``, the binary, its ``spinit`` and the code models it loads
code        the files the Makefile's ``SIM_SOURCES`` names
rows        the set's own three files
=========== ================================================================

A part that differs from what the code, kit and ngspice give now fails
``make check`` with the cell, corner and part, so you never refit a stale set. A
kit installed under another root gives the same stamps. After a change that moves
a stamp, you run ``make`` (which simulates all cells) and then ``make freeze``.

The model
---------

Library figures
~~~~~~~~~~~~~~~

Four figures hold for a whole library, variant and corner. ``K_e`` and ``D_0,e``
are the large-load slope and the zero-load intercept of the reference inverter's
step-input delay line for output edge ``e``, taken from its fitted delay form.

.. math::

   \tau = C_{in,inv}\,\frac{K_{rise} + K_{fall}}{2}, \qquad
   M_{f,e}^{inv} = \frac{C_{in,inv} K_e}{\tau}, \qquad
   p_{inv} = \operatorname{mean}_e \frac{D_{0,e}}{\tau M_{f,e}^{inv}}

A pin's capacitance is measured in each side state in which it is characterised,
as the larger of the charge over the swing of a rising and a falling ramp. alpha
(fF/um) is the least-squares fit of ``C = alpha * W`` through the origin over
every pin and state of the corner without an isolated device, ``alpha =
sum(W*C) / sum(W^2)``, with ``W`` the summed gate width on the pin and ``C`` its
measured capacitance. A device gated by the pin is isolated in a state when,
taken as on, neither of its terminals reaches its own rail (ground for an n
device, the supply for a p device) through devices of its kind that the state
leaves on. It sits above an off device in a stack, so its channel takes almost no
charge. In every sensitising state of xnor2_1's B one of B's series devices is
isolated. Isolated width counts at ``alpha_iso``, fitted by least squares over the
pin and state entries that have some, with alpha held:

.. math::

   C = \alpha\,(W - W_{iso}) + \alpha_{iso} W_{iso}

Where no pin of the corner has an isolated device, alpha_iso is not fitted and
the corner report says so. An arc's ``C_in`` is its pin's modelled capacitance in
the arc's own state, and the Liberty ``capacitance`` of a pin is the largest over
its states. ``C_in,inv`` is alpha times the reference inverter's input width. gamma is the
reference inverter's ``W_p / W_n`` (1.00/0.65 for sky130_fd_sc_hd inv_1, 1.12/0.74
for sg13g2_stdcell inv_1).

Arc figures
~~~~~~~~~~~

Each arc, output edge and side state has a set of figures. A stage with input
transition ``t_in`` that drives a load ``C_L`` has the delay and output transition

.. math::

   D = \tau M_f \left(g h + \theta\right), \qquad
   h = \frac{C_L}{C_{in}}, \qquad
   \theta = r(t_{in}, h) + q(h) + p

   t_{out} = \tau \left(s_1 g h + s_0 + s_r(t_{in}, h)\right)

========== ====== ====================================================================
Figure     Unit   Definition
========== ====== ====================================================================
``C_in``   fF     ``alpha * (W_pin - W_iso) + alpha_iso * W_iso`` in the arc's state
``g``      1      ``W_pin / W_ref``, from the netlist's widths, not fitted
``M_f``    1      ``C_in * K / (g * tau)``, with a tolerance of two standard errors of ``K``
``p``      tau    ``p_inv * W_drain,out / W_ref``
``q``      tau    ``D_0 / (tau * M_f) - p``
``q(h)``   tau    ``q + d_1 C / (C + c_p) / (tau * M_f)``, with the step line's bend
``r``      tau    ``t_in * phi(x) / (tau * M_f)``, zero at ``t_in = 0``
``theta``  tau    ``r + q(h) + p``
``s_1``    1      ``S_1 * C_in / (g * tau)``
``s_0``    1      ``S_0 / tau``
``s_r``    1      ``(t_out - T_0) / tau`` from psi, zero at ``t_in = 0``
========== ====== ====================================================================

``K`` and ``D_0`` are the arc's step-input slope and intercept, and ``S_1`` and
``S_0`` those of its step-input transition line. Because the bend is zero at
``h = 0``, ``q`` alone is the paper's zero-load figure. Note that ``D_0`` is the
fitted form's step line read at zero load, below every run (the smallest load is
0.5 fF and the fastest slew 10 ps or 18.6 ps), so p_inv, ``p`` and ``q`` are the
form's extrapolation there and not a measured step-input, zero-load delay. Their
sum ``p + q`` fixes every delay, so a shift between them moves none. Delays and transitions are
always evaluated through ``g`` and ``M_f`` as the model card stores them, so an
error in a card shows in each delay read from it.

Logical effort from widths
~~~~~~~~~~~~~~~~~~~~~~~~~~

``W_pin`` is the summed width of the devices gated by the pin, fingers and
multipliers included, and ``W_drain,out`` that of the devices whose drain or
source is on the output. ``W_eq`` is the width of the network that pulls the
output for the edge (n devices to ground for a falling output, p devices to the
supply for a rising one) in the state the arc ends in, with the switching pin at
its final value. An internal node that gates a device takes the value that a
switch-level evaluation of the netlist gives it there. Each on device is a
conductance equal to its width, and ``W_eq`` is the conductance between the output
and the rail, found by node elimination on the network's Laplacian. An internal
node that no device drives, or that is pulled both ways, stops the run.

``W_ref`` is the input width of an inverter of ratio gamma whose pull network is
as wide as the arc's:

.. math::

   W_{ref} = W_{eq,n}\,(1 + \gamma) \;\text{(fall)}, \qquad
   W_{ref} = W_{eq,p}\,(1 + 1/\gamma) \;\text{(rise)}

An inverter of the reference ratio has ``g = 1``. In the plain tt_025C_1v80 corner
report, a21oi_2's B1 arc has ``g = 1.5`` for a rising output with A1 = A2 = 0,
``g = 2.0`` with one of A1 and A2 at 1, and ``g = 1.0`` for a falling output in
all three states.

Where the arc passes through an inner stage, the devices that conduct are those
gated by the inner node, and ``g = W_pin / W_ref`` is the output stage's effort
referred to the pin, ``g_out * W_pin / W_out,in`` with
``g_out = W_out,in / W_ref``. Such an arc is modelled as two stages (see Staged
arcs below). For
example, xnor2_1's A (3.3 um over the inner NAND and the output stage) has
``g = 2`` for a rising output with B = 1, where Y rises through the p device on
the inner node (W_eq 1.0 um, W_ref 1.65 um), and ``g = 4`` on the three other
state and edge pairs. sg13g2_stdcell buf_8's A gates 5.58 um of the inner
inverter, whose node drives an output inverter of 14.88 um at the reference ratio,
so ``g_out = 1`` and ``g = 5.58 / 14.88 = 0.375`` on both edges.

Staged arcs
~~~~~~~~~~~

An arc whose output is pulled through devices gated by an inner node that
switches, and by none gated by the pin itself, is a staged arc. The node is
found in the netlist by the same switch-level evaluation as ``W_eq``. xnor2_1's
arcs with the other input at 1 run through the inner NAND, every arc of
sg13g2_stdcell mux2_1 and buf_8 through the node that drives the output inverter,
and sky130_fd_sc_hd mux2i_1's S arcs with A0 = 1 and A1 = 0 through the inverted
select. mux2i_1's S arcs with A0 = 0 and A1 = 1 pull the output through S's own
devices and stay single-stage. Only the node that drives the output stage is
measured. Where more nodes switch before it (mux2_1's S drives net6 both directly
and through its inverted copy), they all belong to stage 1. The delay and output transition of a staged arc
are those of its two stages in series:

.. math::

   D = D_1(t_{in}) + D_2(T_1(t_{in}), C_L), \qquad t_{out} = t_2(T_1(t_{in}), C_L)

Stage 1 runs from the pin to the inner node, whose load is fixed by the cell, so
its delay ``D_1`` and the node's transition ``T_1`` depend on the input slew
alone. Every run of a staged arc measures the node's crossing and transition as
well as the output's, with the output's thresholds for the node's edge. Three
stage runs per arc, edge and state, at the index's smallest slew and load, use a
copy of the subcircuit with the node brought out as a port (``stage.sp`` in the
run folder) and add 0, 1 and 2 times the node's own gate capacitance (estimated at
the library's ``cin_estimate_fF_per_um``) on it. The slope ``K_1`` between the two
loaded runs gives ``M_f1 = C_in * K_1 / (g_1 * tau)`` with ``g_1 = W_pin / W_ref,1``
from the network that pulls the node, and the run with nothing added anchors
``D_1``: only stage 1's ramp term and its transition are fitted on the arc's fit
points, with the forms below at one load (``mle.INNER_DELAY`` and
``mle.INNER_SLEW``). ``h_1`` is alpha times the gate width on the node over
``C_in``, ``p_1 = p_inv * W_drain,1 / W_ref,1`` and ``q_1`` follows from the step
intercept at zero load, ``D_1(0) - K_1 * alpha * W_gate,1``.

The output stage is fitted with the single-stage forms in ``T_1``, the modelled
transition of stage 1, and the load, with the transition's knee power held at 3.
It is not fitted in the node's measured
transition, because that moves with the output load through the output stage's
gate-drain capacitance (sg13g2_stdcell buf_8's net1 at typ_1p20V_25C and an 18.6
ps input: 32.8 ps at 0.5 fF, 22.4 ps at 38.6 fF), while the model can only read
``T_1`` at the input slew. The form study's sweeps of the staged arcs compare the
two (the form study report, section Two-stage arcs). The arc's figures on the model card
(``g``, ``M_f``, ``p``, ``q``, ``r``, ``s_1``, ``s_0``) are the output stage's,
referred to the pin as for any arc, so ``M_f`` is still the arc's slope over the
slope that logical effort predicts. ``stage1`` on the card holds ``g_1``, ``h_1``,
``M_f1``, ``p_1``, ``q_1``, its shapes and ``g_out``, and the corner report lists
them under Inner stages. The gates judge the composed arc at its fit, held-out and
probe points, as for any arc.

Delay form phi
~~~~~~~~~~~~~~

The fit works on the delay in ps, with the input slew ``s`` in ps and the load
``C`` in fF:

.. math::

   D(s, C) = D_0 + K C + d_1 \frac{C}{C + c_p} + s\,\varphi(x), \qquad
   x = \frac{s}{C + c_p}

   \varphi(x) = a_0 - \frac{b}{m}\left(1 - \left(1 + (x/k)^2\right)^{-m/2}\right)
   \qquad \left(a_0 - \tfrac{b}{2}\ln\left(1 + (x/k)^2\right) \text{ at } m = 0\right)

For a step input the delay is ``D_0 + K C`` plus the bend, which is zero at
``C = 0``. For a fast input (``x << k``) ``phi`` equals ``a_0``. For a slow input
(``x >> k``) ``phi`` tends to ``a_inf + (a_0 - a_inf)(k/x)^m`` with
``a_inf = a_0 - b/m``. The output then follows the input with the offset
``a_inf * s`` of the switching threshold, plus a lag that grows like ``sqrt(s*C)``
at ``m = 1/2``. The knee lies at ``x = k``. Delays go negative at slow inputs and
small loads, and the model and the tables keep the sign.

=========== ====== ============================== ===========================================
Coefficient Unit   Role                           Starting values
=========== ====== ============================== ===========================================
``D_0``     ps     zero-load intercept            line through the fastest-slew points
``K``       ps/fF  large-load slope               same line
``d_1``     ps     bend at small loads            1
``c_p``     fF     load scale of bend and ``x``   ``ln c_p`` = 0, 2
``a_0``     1      ``phi`` for a fast input       0.4
``b``       1      fall of ``phi`` to ``a_inf``   ``(a_0 - a_inf) m``, ``a_inf`` = -0.1, 0.2
``k``       ps/fF  knee                           ``ln k`` = 1, 3
``m``       1      exponent of the slow lag       0.5, 1
=========== ====== ============================== ===========================================

Transition form psi
~~~~~~~~~~~~~~~~~~~

.. math::

   t_{out}(s, C) = T_0 F + \mathit{follow}\,s^{0.8}\left(1 - \frac{1}{F}\right), \qquad
   F = \exp\left(m u + m_2 u^2\right), \qquad
   T_0 = S_0 + S_1 C = S_1 (C + c_p)

   u = \tfrac{1}{n}\ln\left(1 + (x/x_0)^n\right), \qquad
   x = \frac{s}{S_1 (C + c_x)}

For a fast input ``F`` is 1 and ``t_out`` equals ``T_0``. For a slow input
``T_0 F`` is the lag limited by the output charge. Its log-log slope in ``x`` is
``m + 2 m_2 u``, its knee lies at ``x = x_0``, and the knee power ``n`` sets how
sharply ``t_out`` leaves ``T_0`` there. The term in ``follow`` does not scale
with the load. It carries the output following the input ramp, which sets the
transition at small loads, and the factor ``1 - 1/F`` opens it at the same knee.
The exponent 0.8 is fixed, chosen on the sweeps of the form study (below). The
transition fit has a separate ``c_p``, which keeps ``S_0 = S_1 c_p`` positive.

``n`` is fitted on every arc that the input ramp drives directly, because the
ramp has a sharp end. While the ramp ends before the output's 20 % crossing, the
output transition is the step-input one whatever the slew. Once the ramp's end
falls inside the output's 20 to 80 % window, the transition climbs steeply with
the slew. On the extracted o211ai_1's A2 rise at tt_025C_1v80 and 0.5 fF, the
committed runs give 119.13 ps at 10 and 19 ps of input slew and 156.87 ps at
415 ps. A knee power fixed at 3 rounds that corner off and reads 148.13 ps at
415 ps, 1.11 of the bound. The output stage of a staged arc is driven by its
inner node's edge, which has no sharp end, so it keeps ``n = 3``, as does
stage 1.

=========== ========== ============================== =======================================
Coefficient Unit       Role                           Starting values
=========== ========== ============================== =======================================
``S_1``     ps/fF      slope of the step line         transition range over load range
``c_p``     fF         intercept ``S_0 = S_1 c_p``    ``ln c_p`` = 0, 1
``x_0``     1          knee                           ``ln x_0`` = 0, 1
``m``       1          slow-input log-log slope       0.4, 0.6
``m_2``     1          drift of that slope            0.02
``c_x``     fF         load scale of the knee         ``ln c_x`` = 0
``follow``  ps^0.2     load-free slow-input part      0, 0.1
``n``       1          knee power, 1 to 12            3 (held at 3 on a staged arc)
=========== ========== ============================== =======================================

The fits and the model card use the logarithms ``ln_cp``, ``ln_k``, ``ln_x0`` and
``ln_cx``. The transition's ``c_p`` reaches the card only through ``s_0``.

Arcs and side states
--------------------

An arc runs from an input pin to the output. From the cell's truth table DOLEM
takes each side-input state in which the output follows the pin, in binary order
of the side inputs. Each sensitising state is driven by a rising and a falling
input, and each state and output edge is a separate model with its conducting
network, ``g``, ``p``, ``q``, ``r`` and transition figures. A model is named
``PIN-OUT-EDGE-STATE`` after its output edge, so ``B1-Y-rise-A10A21`` is B1 to Y,
rising output, with A1 = 0 and A2 = 1.

``timing_sense`` comes from the function. It is ``positive_unate`` when the output
rises with the pin in all sensitising states, ``negative_unate`` when it falls in
all of them, and non-unate otherwise. A unate pin has one timing group. A
non-unate pin has two, as the kits write xnor2_1: one ``positive_unate`` group
from the states in which the output follows the pin and one ``negative_unate``
group from the others. Each table of a group (``cell_rise``, ``rise_transition``,
``cell_fall``, ``fall_transition``) is the pointwise maximum over the group's
states and input edges that give that output edge. The groups have no ``when``,
and the slowest state can change from one table entry to the next. A min-delay
(hold) check reads the same tables, so it is optimistic wherever a faster state is
active. One group
holding both senses would time a path through xnor2_1's A with B tied at the
slower sense's delay, which OpenSTA can't drop (the design review, case R21).

Within one group the slowest state can still change along the index. On
sky130_fd_sc_hd a21oi_2's B1, the three states give a rising output of different
strength, and the corner report's Side states section shows you the state that
sets each table at each index corner, and how many index points each state sets.

Measurement
-----------

The switching input is a straight ramp that starts at 10 ps. Its time between the
header's ``slew_lower_threshold_pct_*`` and ``slew_upper_threshold_pct_*``, times
``slew_derate_from_library``, equals the index slew. The full swing takes
``t_in * derate / ((upper - lower) / 100)``. The side inputs sit at their state
from time zero, and the body pins are tied to their rails. The delay runs from the
input's ``input_threshold_pct_*`` crossing to the output's
``output_threshold_pct_*`` crossing, negative where the output crosses first. The
transition runs between the output's slew thresholds and is divided by the derate.
Every kit header used here gives 50 % for the delay thresholds, 20 % and 80 % for
the slew thresholds and a derate of 1.0.

Time step and stop time
~~~~~~~~~~~~~~~~~~~~~~~

The ramp's corners are ``pwl`` breakpoints, and the time step follows the expected
output transition instead of the input ramp:

.. math::

   t_{est} = \max\left(\ln 4 \cdot \frac{R_{on}}{W_{eq}}
   \left(C_L + 1.0\,\mathrm{fF/\mu m} \cdot W_{drain,out}\right),\;
   0.1\,t_{in},\; 1\,\mathrm{ps}\right)

``R_on`` is in kohm*um. ``tmax`` is 1/60 of ``t_est``, and the run stops
``8 * (t_est + t_inner)`` after the ramp ends. ``t_inner`` is the sum of the same
estimate over the inner nodes that switch in the arc, each pulled by its
conducting network into the gates it drives (at the library's input-capacitance
estimate below) and the drains on it, with a step input. It is zero for a single
stage. Without it, sg13g2_stdcell mux2_1's falling output at 18.6 ps and 0.5 fF
had not reached its 20 % threshold at the stop time.

The ``R_on`` figures below size the step and the stop time only, so a wrong figure
shows in the half-step check or in a failed measure, not in a value. They were
read off early inv_1 runs into 300 fF (sky130_fd_sc_hd's at tt only, scaled to ff
and ss). A library or process without a figure stops before its deck is written.

================= ================ ================ ================
R_on n / p        tt (kohm*um)     ff (kohm*um)     ss (kohm*um)
================= ================ ================ ================
sky130_fd_sc_hd   2.0 / 7.5        1.4 / 5.0        3.2 / 12.0
sg13g2_stdcell    2.4 / 4.6        1.6 / 2.9        4.0 / 7.1
================= ================ ================ ================

Each run reads the output one step before its stop time, and the run has settled
when that value lies within 1 % of the supply from its final rail. For each pin
and output edge, the first state is run again at half the step at seven points.
These are the slowest slew with the smallest load, the fastest slew with the
largest load, and the five held-out points. A failed ``.meas``, a non-zero ngspice
exit or an unknown output line fails the cell with the deck's path in the message.

Pin capacitance
~~~~~~~~~~~~~~~

Each sensitising state and input edge of an arc also gets a capacitance run at the
smallest index slew and load. DOLEM integrates the current of the pin's source
from the start of the ramp to the output reading, and the capacitance is the
charge over the swing, ``C = |Q| / V_DD``. A pin keeps the larger of its rising
and falling values over its states. A capacitance run that has not settled stops
the corner's fit.

Table index and fit design
--------------------------

The characterisation index has 40 geometric points on each axis. ``index_1`` is
the input slew and ``index_2`` the load. Both are rounded to 1 fs and 1 aF, the
resolution of the written numbers. The fit and held-out points are placed on it.

The slew index of each cell and corner runs from the smallest to the largest slew
of that kit cell's delay and transition tables at that corner, so that a
comparison with the kit tables reads no extrapolated entry. In the kit's
sky130_fd_sc_hd Liberty files, 411 of the 414 cells with such tables run from
10 ps to 1.5 ns at tt_025C_1v80 and ff_n40C_1v95, and all 414 run from 10 ps to
5 ns at ss_100C_1v60, which ss_125C_1v60 also uses. For sg13g2_stdcell the span is
18.6 ps to 2.507 ns at all three corners.

The load index runs from 0.5 fF to the largest of 300 fF, 60 times the cell's
largest input capacitance, and 300 fF times the cell's drive over the reference
inverter's. The drive is the widest conducting network of each output edge, and
the ratio is the larger over the two edges. The load top is set before the
capacitance is measured, from pin width times 1.6 fF/um (sky130_fd_sc_hd) or
2.2 fF/um (sg13g2_stdcell), and the fit stops if 60 times the measured value
exceeds it. The committed corner reports measure up to 1.66 fF/um (mux2i_1 A1,
extracted ff_n40C_1v95) and 2.14 fF/um (sg13g2_stdcell mux2_1 A0,
fast_1p32V_m40C). The sky130_fd_sc_hd load tops are 300 fF (inv_1, nand3_1,
o211ai_1), 316.8 fF (mux2i_1, xnor2_1), 600 fF (a21oi_2) and 2400 fF (inv_8).
buf_8's follows its output stage, 8 times inv_1's drive, to 2400 fF.

The written table has a separate index over the same span. Its size is the first
of 40, 48, 56, 64 and 80 points per axis on which bilinear interpolation of each
table's model stays within 1 % or 0.4 ps at all cell midpoints (the gates' index
density check). At tt_025C_1v80 all library cells take 40 points. At ss_100C_1v60,
whose slews run to 5 ns, the plain corner report's Measurement checks give 56
points for inv_1 and a21oi_2 and 64 for inv_8. Where no size meets the check, the
largest is written and the cell fails the gate.

Fit and held-out points
~~~~~~~~~~~~~~~~~~~~~~~

The fit points lie on nine levels of the index per axis, at positions 0, 5, 10,
15, 20, 24, 29, 34 and 39. Three Latin squares pair slew level ``i`` with load
level ``(a*i + b) mod 9`` for ``(a, b)`` = (4, 0), (2, 4) and (7, 2), and the four
corners of the index are added, which gives 28 points on 9 slew and 9 load levels.
The flow refuses a design with fewer than 11 points or fewer than 5 levels per
axis.

The five held-out points lie at the arithmetic midpoints of adjacent index values
in both axes, and none lies on a fit level. Counting intervals from 0, they sit in
the slew and load intervals (3, 23), (13, 3), (23, 31), (31, 11) and (38, 38).
Four lie inside the table, and the last lies in the last interval of both axes.
Each model costs 33 transients (28 fit and 5 held-out) plus its capacitance runs,
and each pin and output edge seven half-step runs.

Probe points
~~~~~~~~~~~~

The fixed held-out points can miss where a model is weakest. After the first pass
of a cell's runs, the simulate step fits every arc, edge and state on its fit
points, as the fit step does later, and runs four probe points for it where that
fit is least supported. Each index-cell midpoint that is not a held-out cell
scores, for the delay and for the transition, the residual over the allowance of
its nearest fit point plus one standard error of the model's prediction over the
allowance at the midpoint (from the fit's Jacobian and residuals), and keeps the
larger of the two. The highest scores are taken, rounded to three significant
digits, with ties going to the lower slew position and then the lower load
position. A midpoint closer than one fit-level step (five index positions) to a
probe already taken is skipped. Every state of a pin and output edge is run at
every probe of any of them, so that the written table can be read against its
slowest state. On the form study's sweeps (the form study report, section
Probes), four probes found 0.80 of each arc's worst midpoint error on average,
against 0.54 for the five held-out points.

Check points run beside the probes. They are the points where ngspice runs
outside the flow found a written table outside the bound that the gates had
passed (``CHECK_POINTS`` in ``dolem/points.py``). sg13g2_stdcell nor3_1 at
fast_1p32V_m40C, cell_rise of A at (93 ps, 0.5 fF), is one, which its probes
also catch. a21oi_1 at slow_1p08V_125C, fall_transition of B1 at (30 ps,
8.6 fF), is another, which the probes bracket (0.978 of the bound at 6.4 fF and
0.851 at 14.5 fF) but do not hit. The third is the extracted o211ai_1 at
tt_025C_1v80, rise_transition of A2 at (415.068 ps, 0.5 fF), where the input ramp
ends inside the output's 20 to 80 % window. You will find the probe and check rows in
``measure.csv`` with the role ``probe``. They are judged as the held-out points
are, and each report names the worst probe beside the worst held-out point.
Because the choice depends on the fit, ``dolem/fit.py``, ``dolem/mle.py`` and
``spec/acceptance.toml`` are simulation sources, and a change to any of them makes
the committed measurement sets stale.

Form study
~~~~~~~~~~

``make forms`` runs each model of inv_1, nand3_1 and a21oi_2 at tt_025C_1v80,
ss_100C_1v60 and ff_n40C_1v95, of inv_8 at tt_025C_1v80 and of the extracted
o211ai_1 at tt_025C_1v80, on a 16 x 16 geometric grid over the cell's index range
plus its 15 x 15 arithmetic midpoints. The forms are fitted on the fit design
mapped onto the grid and judged at the other 228 grid points and 225 midpoints.
The committed study ran on each cell's slew span, to 5 ns at ss_100C_1v60. With
the forms above, all 72 models of these cells meet the bound, the worst delay at
0.98 of it and the worst transition at 0.96 (both a21oi_2 at ss_100C_1v60, in the
Summary of "Delay and transition forms, and the fit design: the study"). The
study also holds the single-stage arcs of xnor2_1's B with A = 0 at ss_100C_1v60
and ff_n40C_1v95, and B-Y-fall-A0 at ss_100C_1v60 misses there in delay, 1.09 of
the bound at (3304 ps, 0.5 fF). The earlier transition form, without the
``follow`` term, missed on 4 a21oi_2 transitions (worst 1.71, ss_100C_1v60
A1-Y-rise-A21B10 at 5 ns and 90.6 fF, in that report as committed at 202de57),
because its slow-input term grew with load while the measured one hardly does at
small loads. The remaining transition error sits where the input ramp's sharp end
falls inside the output's 20 to 80 % window, which the fitted knee power follows
(section Transition form psi).

Fitting
-------

Each model's delay and transition are fitted separately on its 28 fit points with
lmfit (``leastsq``). The residual is the error divided by the specification's
allowance, ``max(5 % of |y|, 2 ps)``, which is the bound of the held-out gate. The
fit runs from each of the fixed, ordered starting values in the coefficient tables
above, with no random draw. These give 16 starts for the delay and 16 for the
transition (8 shape starts for each of the two ``ln c_p`` starts). Of the optima
that converge, the fit keeps the lowest-cost one among those that pass the rank
check.

The fit lands on the same optimum on every host, whatever the arithmetic's last
bits. Each start runs until a step changes the cost, or the parameters, by less
than 1e-12 (relative), and a start that is still moving after 1000 evaluations
per parameter is refused, because where it stopped would say more about the
arithmetic than about the points. Every shape coefficient has a domain (its
bounds stand beside the form in ``dolem/mle.py``). On some arcs the transition's
cost keeps falling as ``m`` and ``m2`` go to zero with ``follow * m`` fixed and
``c_x`` goes to zero, a limit outside the form. Unbounded, the fit crawled along
it and stopped at a point that moved from host to host (xnor2_1 B-Y-rise-A1 at
ff_n40C_1v95 gave ``s_0`` 0.978 on one host and 1.018 on another from the same
rows). With the domain, that limit becomes one optimum on its edge (``follow`` at
20 ps^0.2, ``ln c_x`` at -8). Optima whose costs differ by less than 1e-6 times
the larger of the lowest cost and one are tied, far below anything a gate reads,
and the first start's is kept. The unit tests refit xnor2_1 B-Y-rise-A1 at
ff_n40C_1v95 and inv_1 A-Y-fall at tt_025C_1v80 from the committed rows with the
points reversed and every value moved by one part in 10^12, and hold the figures.

An optimum fails the rank check when the Jacobian there has lower rank than the
parameter count, because the points do not identify the form (a start can settle
with a knee past all points, where that term has no effect). The Jacobian of the
normalised residual is taken by central differences with each column scaled to
unit length, and a singular value below 1e-7 of the largest counts as zero. A fit
fails when no start converges or when no converged optimum passes the rank check,
and a failed fit is not replaced by a default.

The tolerance of ``M_f`` in the model card and the report is two standard errors
of the fitted slope ``K``, from the covariance ``s^2 (J^T J)^-1`` of the delay fit
at its optimum (``s^2`` the residual sum of squares over the degrees of freedom,
tau and alpha taken as exact).

Gates
-----

A cell enters the library only if it passes all of these checks.

================= ======================================================= ===============
Check             Compared at                                             Bound
================= ======================================================= ===============
Held-out models   each model against its own runs, the 5 held-out points  5 % or 2 ps
Fit points        each model against its own runs, its 28 fit points      5 % or 2 ps
Held-out tables   tables and model maximum against the slowest state      5 % or 2 ps
Probe models      each model against its own runs, its probe points        5 % or 2 ps
Probe tables      tables and model maximum against the slowest state      5 % or 2 ps
Input capacitance modelled against measured, each pin and side state     0.5 or 0.6 fF
Settling          each delay and transition run, at the stop time         1 % of supply
Half-step         the half-step runs against the normal step              0.5 % or 0.1 ps
Index density     each table against the model, geometric cell midpoints  1 % or 0.4 ps
================= ======================================================= ===============

A bound such as "5 % or 2 ps" is the larger of 5 % of the ngspice value and 2 ps.
The capacitance bound is 0.5 fF for sky130_fd_sc_hd and 0.6 fF for sg13g2_stdcell.
The held-out and fit-point checks read delay and transition from the card. The
fit-point check is there because five held-out points can miss a region where the
form does not follow the runs. The table check interpolates the tables as OpenSTA
reads them, bilinear inside the index and linear from the end interval outside it.

Results
~~~~~~~

The tables give the worst held-out, fit-point and probe model error per cell and
corner, as a share of the bound, from the corner summaries of the build whose
reports are committed (they name its commit), for sky130_fd_sc_hd on the plain (p)
and extracted (x) netlists and for sg13g2_stdcell. A star marks a cell left out of
that corner's library, by these figures or by its input capacitance (buf_8). The
probes of sky130_fd_sc_hd inv_8 and mux2i_1 at the ss corners, of a21oi_2 at
ss_125C_1v60 and of xnor2_1 at ff_n40C_1v95 and ss_125C_1v60, and the check point
of sg13g2_stdcell nor3_1 at fast_1p32V_m40C found misses that the held-out points
had passed.

============ ==================== ==================== ==================== ====================
Cell         tt_025C_1v80         ff_n40C_1v95         ss_100C_1v60         ss_125C_1v60
============ ==================== ==================== ==================== ====================
inv_1 p      0.18 / 0.24 / 0.36   0.35 / 0.51 / 0.41   0.33 / 0.45 / 0.77   0.31 / 0.47 / 0.73
inv_1 x      0.19 / 0.25 / 0.33   0.48 / 0.39 / 0.36   0.24 / 0.35 / 0.31   0.22 / 0.34 / 0.36
nand3_1 p    0.27 / 0.24 / 0.41   0.41 / 0.51 / 0.71   0.38 / 0.46 / 0.64   0.43 / 0.49 / 0.92
nand3_1 x    0.34 / 0.31 / 0.50   0.32 / 0.33 / 0.51   0.53 / 0.47 / 0.55   0.57 / 0.49 / 0.59
a21oi_2 p    0.51 / 0.49 / 0.65   0.57 / 0.49 / 0.71   0.64 / 0.53 / 0.87   0.64 / 0.56 / 1.07 *
a21oi_2 x    0.57 / 0.54 / 0.71   0.48 / 0.42 / 0.58   0.68 / 0.58 / 0.85   0.66 / 0.57 / 0.87
inv_8 p      0.30 / 0.40 / 0.34   0.26 / 0.45 / 0.65   0.69 / 0.92 / 1.08 * 0.66 / 0.90 / 1.07 *
inv_8 x      0.22 / 0.29 / 0.33   0.31 / 0.53 / 0.43   0.37 / 0.59 / 0.61   0.40 / 0.59 / 0.55
o211ai_1 p   0.43 / 0.56 / 0.66   0.45 / 0.43 / 0.59   0.50 / 0.69 / 0.82   0.52 / 0.76 / 0.86
o211ai_1 x   0.43 / 0.43 / 0.51   0.42 / 0.38 / 0.53   0.56 / 0.57 / 0.65   0.54 / 0.55 / 0.65
mux2i_1 p    0.73 / 0.67 / 0.76   0.58 / 0.63 / 0.74   0.85 / 0.69 / 1.01 * 0.82 / 0.66 / 1.01 *
mux2i_1 x    0.76 / 0.71 / 0.75   0.62 / 0.59 / 0.76   0.83 / 0.73 / 0.85   0.81 / 0.70 / 0.84
xnor2_1 p    0.54 / 0.49 / 0.56   0.44 / 0.55 / 1.32 * 0.62 / 0.54 / 0.86   0.63 / 0.53 / 1.01 *
xnor2_1 x    0.51 / 0.49 / 0.47   0.48 / 0.44 / 0.49   0.60 / 0.56 / 0.61   0.59 / 0.56 / 0.61
============ ==================== ==================== ==================== ====================

============ ==================== ==================== ====================
sg13g2 cell  typ_1p20V_25C        fast_1p32V_m40C      slow_1p08V_125C
============ ==================== ==================== ====================
inv_1        0.34 / 0.48 / 0.37   0.28 / 0.36 / 0.25   0.34 / 0.28 / 0.43
a21oi_1      0.73 / 0.73 / 0.74   0.73 / 0.62 / 0.87   0.46 / 0.86 / 0.97
nor3_1       0.69 / 0.74 / 0.74   0.94 / 0.83 / 1.08 * 0.43 / 0.55 / 0.75
mux2_1       1.15 / 0.99 / 1.58 * 0.72 / 0.69 / 0.98   1.32 / 1.08 / 1.40 *
xnor2_1      0.49 / 0.45 / 0.55   0.41 / 0.45 / 0.64   0.32 / 0.48 / 0.50
buf_8        0.45 / 0.36 / 0.50 * 0.32 / 0.31 / 0.55 * 0.51 / 0.69 / 0.59 *
============ ==================== ==================== ====================

Corner figures are from the same reports. Half-step is the worst share of its
bound among the cells in the library, and the median is sign-off's.

=============== =============== ======== ======== ========= ====== ======================================== ========= ==========
Library         Corner          tau (ps) alpha    alpha_iso p_inv  worst pin and state in the library       half-step median
                                         (fF/um)  (fF/um)
=============== =============== ======== ======== ========= ====== ======================================== ========= ==========
sky130 plain    tt_025C_1v80    10.752   1.2334   0.3910    0.557  xnor2_1 A (B=0), +0.262 fF               0.24      9.69 %
sky130 plain    ff_n40C_1v95    9.209    1.2570   0.3882    0.591  mux2i_1 S (A0=1,A1=0), +0.212 fF         0.09      11.90 %
sky130 plain    ss_100C_1v60    14.935   1.2027   0.3966    0.579  xnor2_1 A (B=0), +0.248 fF               0.40      21.61 %
sky130 plain    ss_125C_1v60    14.809   1.2172   0.3910    0.574  o211ai_1 A1 (A2=0,B1=1,C1=1), +0.046 fF  0.33      no table
sky130 extr.    tt_025C_1v80    12.726   1.4603   1.1416    0.956  xnor2_1 A (B=0), +0.340 fF               0.27      5.72 %
sky130 extr.    ff_n40C_1v95    10.859   1.4835   1.1406    0.905  xnor2_1 A (B=0), +0.351 fF               0.42      left out
sky130 extr.    ss_100C_1v60    17.746   1.4295   1.1490    1.032  xnor2_1 A (B=0), +0.329 fF               0.65      left out
sky130 extr.    ss_125C_1v60    17.559   1.4438   1.1421    1.030  xnor2_1 A (B=0), +0.329 fF               0.59      no table
sg13g2          typ_1p20V_25C   8.502    1.8504   0.5886    0.946  xnor2_1 A (B=1), +0.451 fF               0.09      4.11 %
sg13g2          fast_1p32V_m40C 5.843    1.9616   0.5926    0.957  xnor2_1 A (B=1), +0.457 fF               0.54      3.72 %
sg13g2          slow_1p08V_125C 12.927   1.7472   0.5858    0.955  xnor2_1 A (B=1), +0.436 fF               0.17      3.23 %
=============== =============== ======== ======== ========= ====== ======================================== ========= ==========

No run in these reports was left unsettled. tau is lower at ss_125C_1v60 than at
ss_100C_1v60, because at 1.6 V the hvt pull-up of inv_1 speeds up with temperature
while the pull-down slows. In inv_1's committed measurements at 10 ps and 300 fF,
the rising delay drops from 3076.4 ps (ss_100C_1v60) to 2941.8 ps (ss_125C_1v60),
and the falling delay grows from 1477.8 ps to 1520.5 ps.

The extraction leaves all device widths as they are and adds wiring capacitance,
0.32 fF on inv_1's A and up to 0.96 fF on xnor2_1's B. It goes into alpha (1.2334
to 1.4603 fF/um at tt_025C_1v80), alpha_iso (0.3910 to 1.1416 fF/um, because B's
isolated devices now sit on wired nodes) and ``p`` through p_inv (0.557 to 0.956).
``M_f`` stays within 0.011 of its plain figure on every arc but xnor2_1's B (the
most on mux2i_1 S-Y-rise-A01A10, 1.429 to 1.419), and B's moves with its modelled
``C_in`` (3.23 to 4.50 fF with A = 1), by up to 0.19.

Cells that miss
~~~~~~~~~~~~~~~

The figures here are from the committed corner reports. With its arcs through
the inner NAND modelled as two stages and B's isolated devices counted at
alpha_iso, xnor2_1 enters the plain sky130_fd_sc_hd libraries at tt_025C_1v80 and
ss_100C_1v60, every extracted corner, and all three sg13g2_stdcell corners. Before
these two changes it missed at every plain corner on both kits (fit points up to
2.64 of the bound at ff_n40C_1v95, B's capacitance +0.607 fF at tt_025C_1v80). At
ff_n40C_1v95 its staged arc B-Y-rise-A1 still misses at one probe (1.32 of the
bound at 1410 ps and 5.52 fF, where stage 1's delay is -62 ps), and at
ss_125C_1v60 its single-stage arc B-Y-fall-A0 misses at one probe (1.01, at
941 ps and 0.545 fF).

sg13g2_stdcell buf_8 now meets every timing gate (held-out worst 0.51, fit points
0.69 of the bound), where the single-stage forms had missed its own fit points by
1.28 to 1.37. Its A pin misses the capacitance bound instead, by +0.635 to +0.639
fF: it measures 1.737 fF/um at typ_1p20V_25C against inv_1's 2.016 fF/um with the
same ``W_p / W_n``, so neither alpha_iso nor separate n and p coefficients can
follow it. mux2_1 enters the fast_1p32V_m40C library. At typ_1p20V_25C and
slow_1p08V_125C its delays pass, but the falling transition of X at small loads
misses (1.58 and 1.40 of the bound at the probes). There net6 rises more slowly
than X falls, and its measured transition moves with the output load while the
output stage reads stage 1's modelled transition, the same at every load. The form
study's sweeps (the form study report, section Two-stage arcs) find the same arcs as the worst.

The probes leave out cells whose held-out points passed, each by a small margin at
the smallest loads, where delays are a few tens of ps. sky130_fd_sc_hd inv_8 misses
at ss_100C_1v60 and ss_125C_1v60 (cell_fall of A at about 0.56 fF, 1.08 and 1.07
of the bound), mux2i_1 at the same corners (A0 rising at 53.5 ps and 0.545 fF,
1.01), and a21oi_2 at ss_125C_1v60 (A1's rise_transition at 263 ps and 0.55 fF,
1.07). On sg13g2_stdcell, nor3_1 misses at fast_1p32V_m40C (A's cell_rise, 1.08
at its check point). Each stands in the pending list with its measured error.

With the transition's knee power fixed at 3, two more cells missed at their check
points: the extracted o211ai_1 at tt_025C_1v80 on A2's rise_transition (1.11 of
the bound), where the input ramp ends inside the output's 20 to 80 % window, and
sg13g2_stdcell a21oi_1 at slow_1p08V_125C on B1's fall_transition (1.01), and
a21oi_2 missed by 1.20 at its probe. With ``n`` fitted, o211ai_1 reads 155.63 ps
against ngspice's 156.87 ps at its check point (0.16 of the bound, ``n = 4.71``),
and a21oi_1 passes at 0.97 there.

Cells and corners left out
~~~~~~~~~~~~~~~~~~~~~~~~~~

A cell that misses is left out of the library, and the merge takes only the
Liberty files that exist. You must then list the cell in the pending list
(``signoff/pending``) under sign-off's key
``<configuration>:liberty:<cell>/<corner>/present``, with the measured miss in the
reason as ``make gates`` prints it (for example
``held-out B1-Y-fall-A11A20 1.23 of the bound``). ``make check`` fails if a missed
cell has no row, a passing cell still has one, or the configuration's cell list
differs from the corner's cells. The configuration lists a missed cell too, so
that sign-off fails its ``present`` item, which the row holds open. A pending row
may not name an accuracy gate.

A corner whose library misses sign-off's median against the kit's tables is left
out of sign-off the same way. Its ``[[corner]]`` in the configuration gets no
``lib``, and it stands in the pending list as
``<configuration>:liberty:<corner>/present`` with the median that sign-off
measured when it was given the library. The row also names each cell that missed a
gate there and its error, because sign-off judges no cell at such a corner and a
cell row would hold nothing open. ``make gates`` fails if the configuration and
the list disagree. No merged library is written for such a corner, so that you
never pick up a library that missed. Its merge writes
``build/models/<library>/<variant>/<corner>/merged.txt`` saying so, and its
cards, per-cell Liberty files, gates and report are built as at any other corner.

The extracted sky130_fd_sc_hd libraries at ff_n40C_1v95 (17.519 %) and
ss_100C_1v60 (13.768 %) are left out this way, against the 10 % bound. Both
medians were measured by ``signoff run`` at bc8e6ff on a copy of
``signoff/sky130hd_extracted.toml`` that gives each corner a library merged from
its per-cell files, and in the same run sign-off's arcs check held both libraries
to fresh ngspice runs within 5 % or 2 ps on every item.

Planted faults
~~~~~~~~~~~~~~

Three deliberate test bugs under ``tests/faults/`` show that the gates read the
model as the card stores it and that the path figures follow their definitions.
Sign-off's faults check applies each patch to a copy of the project and runs the
command of its ``[[fault]]`` entry in ``signoff/sky130hd.toml`` (the branching fault
in ``signoff/sg13g2.toml`` too), which must pass on a clean copy and fail on the
patched one with the entry's text.

================ ======================================= ==================================
Patch            Bug                                     Caught by
================ ======================================= ==================================
``mf_one``       ``M_f`` set to 1 in ``mle.delay``        ``make gates``: the held-out gate
``g_swap``       rise and fall ``g`` exchanged per pin    ``make gates``: the held-out gate
                 and state on a21oi_2's model card        on B1, and the hand calculation of
                                                          the card's ``g``
                                                          (``tests/test_handcalc.py``)
``branching``    ``b = C_off / C_on`` for a path stage    the hand calculation of b, B and F
                                                          on a branching inverter
                                                          (``tests/test_path_calc.py``)
================ ======================================= ==================================

The ``M_f`` fault bites because no fitted ``M_f`` is near 1. In the plain
tt_025C_1v80 corner report, falling outputs sit at 0.46 to 0.61 and rising ones at
1.32 to 1.44, and the widest tolerance is 0.079 (xnor2_1 B-Y-rise-A1, and 0.068 on
mux2i_1 S-Y-fall-A01A10 among the cells in the library). Each arc is more than its
tolerance and 5 % away from 1, and with ``M_f = 1`` its load slope is off by 24 %
or more. The ``g`` fault leaves A1 and A2 unchanged (``g = 2`` on both edges) and
moves B1's load term by a factor of 1.5 to 2. The branching fault gives b = 1
where the inverter drives equal on-path and off-path loads (b = 2). The path delay
reads each stage's whole load and not b, so only B, F, f and the minimum delay
move.

Liberty output
--------------

DOLEM builds each file as liberty-parser groups and lets liberty-parser write it.
The library is named ``dolem_<library>_<variant>__<corner>``, and cells keep their
full kit names.

========================= ==================================================================
Group                     Attributes
========================= ==================================================================
``library``               ``comment``, ``delay_model : table_lookup``, the units, the eight
                          ``*_pct_*`` thresholds, ``slew_derate_from_library``,
                          ``default_max_transition``, ``nom_process``, ``nom_voltage``,
                          ``nom_temperature``, ``default_operating_conditions``,
                          ``voltage_map``
``operating_conditions``  ``process`` (1), ``voltage``, ``temperature``
``lu_table_template``     ``variable_1 : input_net_transition``,
                          ``variable_2 : total_output_net_capacitance``, the index
``cell``                  ``area``, ``pg_pin`` with ``voltage_name``, ``pg_type`` and, on
                          the primary rails, ``related_bias_pin``
input ``pin``             ``direction``, ``capacitance``, ``rise_capacitance`` and
                          ``fall_capacitance`` (each the largest modelled capacitance over
                          the pin's states), related pg pins
output ``pin``            ``direction``, ``function``, ``max_capacitance``, related pg pins
``timing``                ``related_pin``, ``timing_sense``, ``timing_type : combinational``,
                          ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``;
                          a non-unate pin has one ``positive_unate`` and one
                          ``negative_unate`` group
========================= ==================================================================

Units, thresholds, derate and ``voltage_map`` are the kit header's (ns, pF and V
for sky130_fd_sc_hd). DOLEM uses the kit's ``voltage_map`` only after it and the
kit's ``nom_voltage`` match the corner's supply (power and nwell) or 0 V (ground
and pwell) within 1 mV. The sg13g2_stdcell headers carry no ``voltage_map``, so
DOLEM builds one from the pg pins and the corner's supply. The sky130_fd_sc_hd pg
pins are VPWR, VGND, VPB (``nwell``) and VNB (``pwell``), and each signal pin's
``related_power_pin`` and ``related_ground_pin`` are VPWR and VGND. As in the
kit's own Liberty, VPWR carries ``related_bias_pin : VPB`` and VGND
``related_bias_pin : VNB``, read from the wells that the netlist's p and n device
bodies sit on. The sg13g2_stdcell cells have no well pins, so they get none.

Every number is written at a fixed step that the header comment lists: times
(index and table values) to 1 fs, capacitances to 1 aF, voltages to 1 mV,
temperature to 0.01 C, thresholds to 0.01 %, and area to 4 decimals of um^2. The
index and the kit's figures are written exactly, and a figure that would need
more decimals than its step fails the write. Table values are the model evaluated
at the index points, and they keep their sign. A template is named
``dolem_<n1>x<n2>_<hash>``, where the hash is the first 8 hex digits of the SHA-1
of the written index. ``function`` is the minimal sum of products of the Verilog
model.

Limits
~~~~~~

``default_max_transition`` is the kit header's figure for the corner (1.5 ns at
each sky130_fd_sc_hd corner, 2.5074 ns at each sg13g2_stdcell corner). It is kept
apart from the top of the slew index, which reaches 5 ns at ss_100C_1v60. Each
output's ``max_capacitance`` is the load at which its slowest modelled transition,
over all arcs, states and edges, reaches ``default_max_transition`` at an input
slew equal to ``default_max_transition``. It is capped at the characterised load,
and the tables still run to the characterised load.

This rule can give less than the kit's own ``max_capacitance``, whose tables also
pass ``default_max_transition`` before its figure (at slow_1p08V_125C the kit's
a21oi_1 and nor3_1 transitions at 2.507 ns and 300 fF are 3.93 ns and 5.72 ns, in
the corner report's Limits section). Where the project's figure is lower, the
library's ``comment`` and that section name the cell, both figures and the kit's
transition at its last slew and load.

When you time a design with the written library, OpenSTA's ``report_check_types
-max_slew -max_capacitance -violators`` reports each output whose load passes
``max_capacitance`` or whose transition passes ``default_max_transition``. The
input pins carry no ``max_transition``, so a transition past
``default_max_transition`` that you set on an input port is not reported.

Comment, merge and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The library's ``comment`` attribute names DOLEM and the library, variant and
corner, says that the tables are the fitted MLE model evaluated, names the kit
header that the thresholds, units, derate, ``voltage_map`` and
``default_max_transition`` came from, states the ``max_capacitance`` rule, and
names each cell whose ``max_capacitance`` sits below the kit's figure. A per-cell
file names only its own cell, so the merge compares headers without their
comments. The merge writes the cells of a corner's per-cell files, sorted by name,
under the corner's header. It stops if a file's header differs from that header,
if two templates of the same name differ, or if a cell appears twice. After the
merge, the written temperature, each cell deck's ``.temp`` and the locked corner
temperature must agree within 1e-6 C.

A corner whose temperature lies outside -40 C to 125 C (both ends inside) gets an
``extrapolation`` line that names the corner, its temperature and the range, in
the Liberty comment, at the top of the corner report and on the command line of
every ``dolem`` step at that corner. None of the corners built here lies outside
it.
Paths
-----

DOLEM times a path from its input port to its output port on the model cards of
one corner, and holds the result to a transistor-level run of the same netlist.
You give a Yosys-mapped gate-level Verilog module of the kit's cells, the output
load and the input transition (``dolem path``, or a path set under
``paths/<library>/`` for ``make paths``).

Reading a path
~~~~~~~~~~~~~~

Yosys reads the module against the kit's cell interfaces (sky130_fd_sc_hd's
blackbox Verilog; each used sg13g2_stdcell cell cut from the kit's Verilog), checks
the hierarchy and writes JSON, which is the only netlist form DOLEM reads. The
module must have one output port. The path starts at the only input port that
reaches it, or at the port you name with ``--input``. The constants ``1'b0`` and
``1'b1`` and the kit's tie cells (sky130_fd_sc_hd conb_1, sg13g2_stdcell tiehi and
tielo) set their nets, and every gate whose output the constants decide sets its
net too. Each cell on the route is a stage, and a side input takes the value the
constants give it. Where logic or another input port drives a side input, the
calculator takes the slowest sensitising state of that stage.

Reading fails, with a message that names the net or instance, on a file Yosys
can't parse, a cell that is not one of the kit's, no route from input to output,
more than one route (the net where the routes split is named), a combinational
loop, a floating input (unconnected, ``x`` or ``z``, or a net nothing drives), a
net driven twice, and a stage that the constants block.

The calculator
~~~~~~~~~~~~~~

The calculator reads the model cards of the corner and never the Liberty tables.
It loads only the cells in the corner's library. A path that needs a cell left out
of that library is not timed there; it is reported with the cell's own measured
error, and it stands in ``signoff/pending`` under
``dolem:absent:<library>:<path>/<corner>``.

Per stage, ``C_on`` is the next on-path pin's modelled capacitance in its side
state (``alpha * W``, with ``alpha_iso`` for isolated devices), or the port load
at the last stage. ``C_off`` is the sum of the modelled capacitances of the other
pins on the stage's output net, each in the state its tied inputs set, or its
largest state where they leave it open. Then

.. code-block:: text

   b = (C_on + C_off) / C_on        h = (C_on + C_off) / C_in
   d = tau * M_f * (g * h + theta(t_in, h))

with ``theta = p + q(h) + r(t_in, h)`` from the card. The first stage's ``t_in``
is your input transition, and each later stage's is the previous stage's modelled
output transition. The edge flips through an inverting stage and follows the side
state through a non-unate one. A cell whose arc drives its output through an
inner node gives two stages: stage 1 with its fixed inner load
(``h_1 = C_node / C_in``, ``b = 1``) and the output stage (``g`` its own
``g_out``, ``h = (C_on + C_off) / C_node``), so that ``N`` counts both. The path
figures are:

================= ========================================================
Figure            Definition
================= ========================================================
``G``             product of the stages' ``g``
``B``             product of the stages' ``b``
``M``             product of the stages' ``M_f``
``H``             ``C_L / C_in`` of the path's first pin
``F``             ``G B M H``
``f``             ``F^(1/N)``
``theta_M``       ``sum M_f theta`` at the path's own transitions (tau)
minimum delay     ``N F^(1/N) + theta_M`` (tau)
``D``             ``sum M_f (g h + theta)`` (tau), reported in ps as ``D tau``
================= ========================================================

The product of the stages' ``h`` is ``B H``. A stage whose input transition or
load lies outside its card's characterised index is reported as extrapolated, and
its figures are the model's, never clipped.

Transistor-level check
~~~~~~~~~~~~~~~~~~~~~~

``decks/path.sp.j2`` writes one ngspice deck per library and corner that holds
every path of the set, each path's nets apart, with every instance of each module
(off-path gates and tie cells too), side inputs on the rails, each other input port
at the value that gives the side states the calculator took, a straight input ramp
at the library's slew thresholds and the load on the output. One ngspice process
runs every path, load and edge of the corner in turn, so the device models are
loaded once. It measures the path delay and output transition at the library's
thresholds, and every stage's crossing and transition at its own output (an inner
node inside its instance), so that a path's error can be placed on a stage.

A path's error is the worst of its two input edges, at each load. The bound is the
specification's 10 % per path, and ``make check`` fails when a timed path misses
it. The path report (``reports/paths/<library>.md``) gives every path, load, edge
and corner with both delays and transitions, the error and the worst stage. Paths
run on the plain netlists only. The extracted variant holds the specification's
cells alone, so most paths would need cells it does not have.

Path results
~~~~~~~~~~~~

The table gives each path's worst error over its loads and edges at every corner,
from ``make paths`` at bc8e6ff (the path reports "Paths of sky130_fd_sc_hd" and
"Paths of sg13g2_stdcell", section "Worst error per path and corner"), with the
stage whose delay is furthest from its own ngspice delay at that load and edge.
Every timed path is within 4.25 % of ngspice from the path sets' 50 ps input
transition, and the worst errors sit at 20 fF, where the path delay is shortest.
From a slower input the first stage's error grows, and the chain misses the 10 %
bound at 20 fF from a 1200 ps input (tt_025C_1v80, rising input). A path is not timed at a corner whose library
lacks one of its cells.

=============== =============== ========= ========= ========= ============================
Library         Corner          Path      Error (%) Load (fF) Worst stage, its error
=============== =============== ========= ========= ========= ============================
sky130_fd_sc_hd tt_025C_1v80    chain     3.45      20        u3 a21oi_2, +6.25 ps
sky130_fd_sc_hd tt_025C_1v80    branch    1.32      20        u6 inv_1, -7.36 ps
sky130_fd_sc_hd tt_025C_1v80    xnor_tied 1.38      20        u3 inv_1, -3.74 ps
sky130_fd_sc_hd tt_025C_1v80    mux       0.62      150       u3 inv_1, -9.06 ps
sky130_fd_sc_hd ff_n40C_1v95    chain     4.25      20        u3 a21oi_2, +4.44 ps
sky130_fd_sc_hd ff_n40C_1v95    branch    1.38      20        u2 inv_1, +2.81 ps
sky130_fd_sc_hd ff_n40C_1v95    xnor_tied not timed           xnor2_1 absent
sky130_fd_sc_hd ff_n40C_1v95    mux       0.76      20        u1 inv_1, +3.07 ps
sky130_fd_sc_hd ss_100C_1v60    chain     not timed           inv_8 absent
sky130_fd_sc_hd ss_100C_1v60    branch    2.53      20        u6 inv_1, -13.54 ps
sky130_fd_sc_hd ss_100C_1v60    xnor_tied 2.57      20        u3 inv_1, -7.33 ps
sky130_fd_sc_hd ss_100C_1v60    mux       not timed           mux2i_1 absent
sky130_fd_sc_hd ss_125C_1v60    chain     not timed           a21oi_2, inv_8 absent
sky130_fd_sc_hd ss_125C_1v60    branch    2.46      20        u6 inv_1, -13.35 ps
sky130_fd_sc_hd ss_125C_1v60    xnor_tied not timed           xnor2_1 absent
sky130_fd_sc_hd ss_125C_1v60    mux       not timed           mux2i_1 absent
sg13g2_stdcell  typ_1p20V_25C   chain     2.53      20        u4 inv_1, -10.28 ps
sg13g2_stdcell  typ_1p20V_25C   branch    0.88      20        u2 inv_1, +6.34 ps
sg13g2_stdcell  typ_1p20V_25C   xnor_tied 2.59      20        u3 inv_1, -5.47 ps
sg13g2_stdcell  typ_1p20V_25C   mux       not timed           mux2_1 absent
sg13g2_stdcell  fast_1p32V_m40C chain     not timed           nor3_1 absent
sg13g2_stdcell  fast_1p32V_m40C branch    0.45      20        u4 inv_1, -4.14 ps
sg13g2_stdcell  fast_1p32V_m40C xnor_tied 2.23      20        u3 inv_1, -3.72 ps
sg13g2_stdcell  fast_1p32V_m40C mux       1.65      20        u1 inv_1, +3.05 ps
sg13g2_stdcell  slow_1p08V_125C chain     3.26      20        u4 inv_1, -15.53 ps
sg13g2_stdcell  slow_1p08V_125C branch    1.38      20        u3 xnor2_1 (inner), -9.65 ps
sg13g2_stdcell  slow_1p08V_125C xnor_tied 2.75      20        u3 inv_1, -6.89 ps
sg13g2_stdcell  slow_1p08V_125C mux       not timed           mux2_1 absent
=============== =============== ========= ========= ========= ============================

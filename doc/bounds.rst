.. ------------------------------------------------------------------------------
..  bounds.rst    RC tree waveform bounds, derivation and tests
.. ------------------------------------------------------------------------------

=====================
RC tree bounds engine
=====================

1. Design
=========

``iffy.bounds`` takes an RC tree read by ``iffy.tree`` and a driver resistance
R_d, and returns for every node the time constants that bound its response to
a step at the source. From these it evaluates a lower and an upper bound on the
normalised step response v_i(t), which rises from 0 to 1, on the response to a
saturated ramp of either edge, and on the earliest and latest time at which a
transition can cross a level. The work takes time linear in the size of the
tree.

The bounds are those of Rubinstein, Penfield and Horowitz as summarised in
"The Waveform Bounding Approach to Timing Analysis of Digital MOS IC's",
section 2.1. The printed equations (3) to (5) of that copy are garbled, so no
formula is taken from it. The bounds below are derived afresh from the
definitions of R_ki, R_kk and C_k in the same section.

The engine returns the quantities below. Times are in seconds, resistances in
ohm.

=====================  ==========  ==============================================
field                  symbol      meaning
=====================  ==========  ==============================================
``path_resistance``    R_ii        resistance from the ideal source to node i
``elmore``             T_Di        sum over k of R_ki C_k
``t_r``                T_Ri        sum over k of R_ki^2 C_k, divided by R_ii
``t_p``                T_P         sum over k of R_kk C_k, one value a tree
=====================  ==========  ==============================================

R_ki is the resistance shared by the paths from the source to nodes k and i,
and C_k is the capacitance from node k to ground. The driver resistance lies
between the ideal source and the root, so it adds to every R_ki and R_kk. The
root is reported as a node of its own, without capacitance, when R_d is not
zero.

2. Time constants
=================

Two passes over the tree give every constant. A leaf-to-root pass sums the
capacitance C_down(i) at and below each node. Because
sum over k of R_kk C_k equals the sum over every resistor of its resistance
times the capacitance below it, the same pass also yields T_P, with R_d
weighted by the whole tree capacitance. A root-to-leaf pass then applies, for
node i with parent p and edge resistance R_e,

.. math::

   R_{ii} = R_{pp} + R_e, \qquad
   T_{Di} = T_{Dp} + R_e\,C_\mathrm{down}(i), \qquad
   S_i = S_p + (R_{ii}^2 - R_{pp}^2)\,C_\mathrm{down}(i), \qquad
   T_{Ri} = S_i / R_{ii}

starting at the root from R = R_d, T_D = R_d C_total and S = R_d^2 C_total.
The recurrences hold because a capacitor below node i shares the whole path to
i, while any other capacitor shares exactly as much of it as it shares of the
path to p. Since R_ki is at most R_ii and at most R_kk, every node has
T_Ri <= T_Di <= T_P.

An input with a negative, zero or missing resistance or capacitance, a graph
that is not a tree rooted at ``root``, or a negative R_d raises ``BoundsError``.

3. Step response bounds
=======================

3.1 Bounds
----------

For a unit step applied at t = 0 to a tree at rest, the response of node i
lies between the bounds below, with T_D, T_R and T_P those of node i.

=========  ===============================  ===============================================
bound      interval                         value
=========  ===============================  ===============================================
lower      t < T_D - T_R                    0
lower      T_D - T_R <= t < T_P - T_R       1 - T_D / (t + T_R)
lower      t >= T_P - T_R                   1 - (T_D / T_P) exp((T_P - T_R - t) / T_P)
upper      t < 0                            0
upper      0 <= t < T_D - T_R               1 - (T_D - t) / T_P
upper      t >= T_D - T_R                   1 - (T_R / T_P) exp((T_D - T_R - t) / T_R)
=========  ===============================  ===============================================

Both bounds are continuous at their knees, where the lower bound equals
1 - T_D/T_P at T_P - T_R and the upper bound equals 1 - T_R/T_P at T_D - T_R.
The upper bound jumps to 1 - T_D/T_P at t = 0. For a single RC section all
three constants equal RC, and both bounds reduce to 1 - exp(-t/RC).

3.2 Derivation
--------------

Let e be the node to be bounded and u_k(t) = 1 - v_k(t) the distance of node k
from its final value. u_k starts at 1 and decays to 0.

*Monotone response.* For t > 0 the source is constant, so the node voltage
derivatives w = dv/dt obey C dw/dt = -G w, where G is the nodal conductance
matrix with the ideal source grounded (and the root eliminated when R_d is not
zero, which keeps G a symmetric M-matrix). The matrix -C^-1 G has no negative
entry off its diagonal, so its exponential has no negative entry at all. With
every capacitor at 0 V, only nodes next to the source carry current at 0+, and
that current is positive, so w(t) >= 0 for all t. Every node voltage therefore
rises monotonically, which is Lemma 1 of "The Waveform Bounding Approach to
Timing Analysis of Digital MOS IC's", section 2.2, carried over from lines to
trees. It follows that u_k is nonincreasing in time and lies between 0 and 1.

*Shape along a path.* The current in the resistor above node j is the sum of
the capacitor currents C_k w_k below j, so it is never negative and it can only
shrink along a path away from the source. Plotted against the resistance r
from the ideal source along any path, u is therefore nondecreasing and
concave, with u = 0 at r = 0. Hence u(r)/r is nonincreasing along the path.

*Integral identity.* The drop from the source to node e is the sum, over the
resistors on its path, of resistance times current, which regroups as

.. math::

   u_e(t) = \sum_k R_{ke}\, C_k \left(-\frac{du_k}{dt}\right).

Integrating from t to infinity, where every u_k is zero, gives

.. math::

   F(t) \equiv \int_t^\infty u_e\, ds = \sum_k R_{ke}\, C_k\, u_k(t),
   \qquad F(0) = T_{De}.

*Comparison of nodes.* For a node k, let m be the node where the paths to k and
e part, so R_mm = R_ke. Because u grows along the path to k, u_k >= u_m, and
because u(r)/r falls along the path to e, u_m >= (R_ke / R_ee) u_e. Along the
path to k the same ratio gives u_k <= (R_kk / R_ke) u_m, and u_m <= u_e. A node
with R_ke = 0 adds nothing to F and a positive amount to the right-hand side
below. Summing over k,

.. math::

   T_{Re}\, u_e(t) \le F(t) \le T_P\, u_e(t).

*Lower bound on v.* Since u_e is nonincreasing,
F(t) = T_De - (integral of u_e from 0 to t) <= T_De - t u_e(t). With
F >= T_Re u_e this gives u_e(t) <= T_De / (t + T_Re), which says nothing until
it falls below 1 at t = T_De - T_Re. From F <= T_P u_e, dF/dt = -u_e <= -F/T_P,
so F(t0) <= T_De exp(-t0/T_P). For t >= t0,
F(t0) >= (t - t0) u_e(t) + F(t) >= (t - t0 + T_Re) u_e(t). Taking
t - t0 = T_P - T_Re, the choice that minimises the result, gives for
t >= T_P - T_Re

.. math::

   u_e(t) \le \frac{T_{De}}{T_P}\,
   \exp\!\left(\frac{T_P - T_{Re}}{T_P}\right) \exp\!\left(-\frac{t}{T_P}\right).

*Upper bound on v.* Since u_e <= 1, F(t) >= T_De - t, and with F <= T_P u_e this
gives u_e(t) >= (T_De - t) / T_P. From F >= T_Re u_e, dF/dt >= -F/T_Re, so
F(t) >= F(t0) exp(-(t - t0)/T_Re) >= (T_De - t0) exp(-(t - t0)/T_Re) for
t >= t0. Taking t0 = T_De - T_Re, the choice that maximises the result, and
dividing by T_P gives for t >= T_De - T_Re

.. math::

   u_e(t) \ge \frac{T_{Re}}{T_P}\,
   \exp\!\left(\frac{T_{De} - T_{Re}}{T_{Re}}\right) \exp\!\left(-\frac{t}{T_{Re}}\right).

With v = 1 - u these are the bounds of section 3.1.

4. Ramp and falling edges
=========================

A saturated ramp from 0 to 1 that starts at t_s and lasts T is the average of
unit steps delayed by t_s + tau for tau from 0 to T. The tree is linear, so its
ramp response is the same average of step responses, and because the weights
are positive the average of each step bound bounds the ramp response. The
engine integrates each piece of a step bound in closed form (linear, a
logarithm for the hyperbola, an exponential) over its share of the window from
t - t_s - T to t - t_s and divides by T. Piece widths are taken from the window
width, not from differences of absolute times, so a ramp much shorter than its
start time keeps full precision. T = 0 returns the step bounds.

A falling transition from 1 to 0 has the response 1 - v, so its lower bound is
one minus the rising upper bound and its upper bound is one minus the rising
lower bound.

5. Crossing window
==================

For a level L strictly between 0 and 1, the earliest time a rising response
can reach L is the first time its upper bound reaches L, and the latest is the
first time its lower bound reaches L. A falling edge reaches L when the rising
response reaches 1 - L. Both bounds are nondecreasing in time, so each time is
found by bisection. The bracket starts at t_s and t_s + T + T_P and doubles its
span at most 64 times, and the bisection runs exactly 100 steps. The earliest
time is returned from the side where the upper bound is still below L (or as
t_s when the upper bound already reaches L there), and the latest from the side
where the lower bound has reached L, so rounding never narrows the window.

6. Array form
=============

``TreeArrays`` holds a tree as arrays in preorder, with the root at index 0:
the parent index of every node, the resistance of the edge above it, its
capacitance and its name. It is built once from the graph that ``iffy.tree``
reads and applies the checks of section 2. ``TreeArrays.constants(R_d)``
returns the constants of section 2 as arrays in the same order, together with
T_P, and they equal those of ``constants`` to a relative 1e-12.

The leaf-to-root pass sums the capacitance of each preorder subtree, which is
a contiguous run of the arrays, in one reduction. The root-to-leaf
recurrences of section 2 become sums over the ancestors of each node, taken by
pointer jumping over 1, 2, 4 ... generations, so a tree of depth d needs
about log2(d) array passes.

``window(levels, t_s, T, edge)`` returns the earliest and the latest crossing
time of every node at every level, as rows of nodes and columns of levels,
with the meaning of section 5. A step (T = 0) is inverted in closed form piece
by piece, as listed below, where u = 1 - L and the times are taken from t_s.

=========  =====================================  ==============================================
bound      level                                  crossing time
=========  =====================================  ==============================================
upper      L <= 1 - T_D / T_P                     0
upper      1 - T_D / T_P < L < 1 - T_R / T_P      T_D - T_P u
upper      L >= 1 - T_R / T_P                     T_D - T_R + T_R ln(T_R / (T_P u))
lower      L < 1 - T_D / T_P                      T_D / u - T_R
lower      L >= 1 - T_D / T_P                     T_P - T_R + T_P ln(T_D / (T_P u))
=========  =====================================  ==============================================

A ramp response is the step response averaged over the ramp, so it lies below
the step response at the same time and above the step response one ramp
duration earlier. Its crossing therefore lies between the step crossing t_c
and t_c + T. A Newton search starts in the middle of that bracket, using the
derivative (v(t - t_s) - v(t - t_s - T)) / T of the ramp bound, and narrows
the bracket with every evaluation. A Newton step that would leave the bracket
is replaced by bisection. The search stops when the step is at most 1e-18 s,
or 1e-15 of the time when that is larger, and fails after 100 steps.

On every tree case, at both edges, for a step and for ramps from 1 fs to
10 ns, and with R_d of 0 and 300 ohm, the window agrees with ``crossing``
within 1e-15 s.

7. Step bench
=============

The step bench (``python -m iffy steps``) places the twelve trees of the
``step`` set and one single RC section (100 ohm, 10 fF) side by side in one
linear ngspice deck, ``iffy/decks/step_tree.sp``, with no device models. Each
tree hangs from its own source resistor to one ideal DC source. The transient
runs with ``uic`` and every capacitor at 0 V, so the trees see a true step. A
ramped source would shift the response by about half its rise, and a 0.1 ps
rise was found to put samples 6.6 % of VDD outside the bounds of step_201. The
single section has T_D = T_R = T_P at its node, so its bounds are the exact
response and its excursion measures the integration error alone.

The bench settings are listed below.

===========================  ================================================
setting                      value
===========================  ================================================
VDD                          1.8 V
source resistor              50 ohm, at most 100 ohm
stop time                    10 times the largest T_P
tmax                         0.1 times the smallest T_R of any node
second run                   tmax / 4
integration                  gear, one thread, binary raw file
===========================  ================================================

The source resistor is kept small because a large one dominates every T_Di,
and a T_Di summed with R_kk in place of R_ki would then stay inside the limit.
Every node, including the root behind the source resistor, is judged on every
sample of both runs. The bench prints the figures below.

=====================  ==============================================================
figure                 meaning
=====================  ==============================================================
excursion_pct_vdd      worst distance of any sample outside its bounds, in % of VDD,
                       zero when every sample lies inside
tmax_check_ps          worst change of a sink's 50 % crossing between the two runs
=====================  ==============================================================

The specification's limit on excursion_pct_vdd is 0.5 % of VDD. A sink's
crossing may move by 0.25 % of its time or 0.25 ps, whichever is larger, or
the bench exits non-zero. It also exits non-zero when a simulation fails, when
a case, a raw file or a trace is missing, when a node has not settled within
1 % of VDD at the stop time, or when a sink does not cross 50 % exactly once.

8. Verification
===============

The engine is checked by the tests listed below.

=====================  ==========================================================
test file              what is checked
=====================  ==========================================================
test_elmore.py         T_Di of every node of a three-node chain and of a branched
                       four-node tree against the sum of R_ki C_k written out in
                       the test, with and without R_d, and T_P, R_ii and T_Ri
test_bounds.py         each bound piece at one point, continuity at the knees,
                       the single RC section, a node with T_D = T_R, the order
                       T_R <= T_D <= T_P on every tree case, the step and ramp
                       bounds against an exact response from the eigenvalues of
                       C^-1 G on the step trees, the crossing window against the
                       closed-form inverse in every piece, and garbled input
test_bounds_arrays.py  the array constants against ``constants`` on every tree
                       case, the window against ``crossing`` within 1e-15 s on
                       every tree case, both edges, steps and ramps from 1 fs
                       to 10 ns, earliest never after latest, and garbled trees,
                       levels, ramps and driver resistances
test_steps.py          the excursion judge just inside and just past 0.5 % of
                       VDD on either bound, the worst node picked first and
                       last, the crossing and tmax check limits, missing raw
                       files, traces and cases, the deck, and one ngspice run
=====================  ==========================================================

The planted fault ``tests/faults/rkk_for_rki.patch`` sets T_Di to T_P. It
fails every case of test_elmore.py, and the step bench run on a patched copy
put every step tree at least 6.3 % of VDD outside its bounds.

Reduction and passivity
=======================

Nodred reduces each net by PRIMA, the congruence projection of the Krylov subspace moment matching
method (Parasitic Extraction, Step 2: Model Order Reduction, sections "Krylov subspace moment
matching, multipoint and parameterised", "Orthonormalisation (Arnoldi) and computational complexity"
and "Passivity preservation"). The reduced model is played back in ngspice with the kit's driver and
sink cells, so it keeps the ports of the net and carries no termination.

Form
----

The net is stamped in the descriptor form of the linear analysis with every sink termination set to
zero::

    (G + sE) x = B u,    B = [b, L]

The states x are the node voltages other than the driver pin. The inputs u are the driver pin voltage
and the current into each sink pin, so B has p = 1 + sinks columns. Column b is the conductance from
the driver pin into the states, and L is the incidence of the sink pins. G and E are symmetric
positive definite. The driver pin's own conductance G_dd and capacitance C_dd are kept as they are.

A reduced model is a descriptor of the same class, with Ĝ = VᵀGV, Ê = VᵀEV and B̂ = VᵀB. It has no node
names, so the sink voltages are read through the sink columns of B̂ (L̂ = VᵀL), and for the full net
these columns give exactly the sink rows of x. A termination is applied to either model in the same
way, by adding L̂ diag(C) L̂ᵀ to Ê, which is exact for the model. ``moments``, ``modes``, ``t50`` and
``pi_model`` therefore run unchanged on the full net and on a reduced model.

Block Arnoldi
-------------

For an expansion point s0 >= 0, G + s0 E is factorised once by sparse LU, with the pivot check of the
linear analysis. The start block is (G + s0 E)⁻¹ B, and each next block is (G + s0 E)⁻¹ E applied to
the vectors just kept. Every new vector is orthogonalised against every vector already kept by
modified Gram-Schmidt, and the pass is repeated once. A vector whose norm after orthogonalisation is
at most 1e-8 of its norm before is dropped, and the expansion point, block and column of the drop are
reported. The next block is built from the kept vectors only, so the block shrinks with each
deflation. Multipoint expansion runs the blocks of each point in turn against the same kept basis, so
V is orthonormal across all points. The order q is the number of columns of V.

The sample nets show real deflations, which the release 2 report lists per model. On
dlclkp2_fan2_1500um and sdlclkp4_fan2_2800um the second sink's column of the second block falls to
about 1e-13 of its norm at every corner, and on dlclkp2_fan2_20um the Krylov space is the whole state
space by the fourth block.

Moments
-------

G and E are symmetric and the outputs are the inputs' own ports (C = J Bᵀ with J = diag(-1, 1, ...)),
so the left Krylov space equals the right one and congruence is a two-sided projection. With k blocks
at s0 the reduced transfer matrix matches the first 2k moments about s0, M_0 to M_(2k-1), and M_(2k)
in general differs. A termination is a capacitor at a sink port, and the Krylov space of the
terminated net at s0 lies inside the block space, so the terminated sink transfer also matches 2k
moments about s0. A deflation keeps the span, so it keeps the count.

Orders and expansion points
---------------------------

The order and expansion points are chosen per net and corner on a fixed training set and recorded in
``orders.toml``, which ``nodred choose`` writes and the flow only reads.

.. list-table::
   :header-rows: 1

   * - Training axis
     - Points
   * - driver pin ramp, 0 to 100%
     - ideal step, 5 ps, 50 ps, 500 ps
   * - extra capacitance at each sink
     - 0 fF, 20 fF

The sinks are terminated by the clock pin capacitance of the corner's kit Liberty plus the extra
capacitance. At each point the sink delay (driver pin at the driver cell's output threshold to sink at
the sink cell's input threshold) and the sink slew (between the slew thresholds) of the reduced model
are compared with the full net, both computed from the poles and residues. The candidates are the
point sets (0) and (0, 1/τ), where τ is the time constant of the slowest pole of the terminated net,
with 1 to 6 blocks at each point. The chosen model is the candidate of least q whose worst delay and
slew error over all training points and sinks is at most 0.1%, and on a tie the one with fewer points,
then fewer blocks. A candidate whose delay cannot be computed is refused. Every net of the case table
has a candidate within 0.1% at every corner. If one had none, ``nodred choose`` would stop and name it
with its least error, and the net would have no model.

The ideal step is in the training set because the short nets otherwise see only slow ramps. On a
0.4 ps net a 5 ps ramp is passed by any model that matches two moments, and the one-block model chosen
without the step missed the 1% bound on dlclkp2_fan4_60um at ss_100C_1v60 with 1.22% at a near step,
in the first run of the flow. With the step every short net takes two blocks.

The record's key is the blocks at each point, and q follows from them. A run whose PRIMA gives another
q than the recorded one stops and names both, because a deflation ratio near the tolerance could
otherwise change the model with the BLAS build.

Every net also gets a stress model of 6 blocks at s0 = 0, which the passivity bench checks with the
chosen one. Without orthogonalisation the reduced E fails the definite test at this order on every net
of the case table at every corner (see Faults below).

No net of the CI sample chooses a multipoint model, so the case table marks dlclkp2_fan2_1500um
``multipoint = true``. ``nodred choose`` then records for it, in ``[[multipoint]]`` rows of
``orders.toml``, the candidate of least q among those with two expansion points, chosen on the same
training set and target. It is q = 9 at every corner, two blocks at 0 and two at 1/τ, and it is built,
checked for passivity and played back beside the chosen and stress models, so that signoff's
passivity bench and playback judge a multipoint model on every run. A run stops before any
simulation when a marked net lacks its rows.

Validation
----------

The linear validation point is one that the choice never saw. The driver ramp is the net's largest
first moment from the release 1 proof in ngspice, rounded down to five digits and moved by a factor of
1.5 while it lies within 1% of a training ramp, and every sink carries 10 fF on top of its kit pin
capacitance. The full net runs in ngspice with a step limit of 1% of its smallest first moment, and
the 50% delay of the reduced model at each sink is compared with it. A net, corner and order that
misses 1% stands in ``signoff/pending`` as ``nodred:model:NET/CORNER/qN`` with its error.

That error holds the transient's own error as well as the model's, and on most nets the
transient's is the larger. In the ``make full`` run of the release 2 report (commit 1d1ed93) every
stress model lay within 3.9e-10% of the full net's own poles and residues, while its error against
ngspice reached 2.0e-3% (sdlclkp4_fan2_2800um at ss), the transient's own error at that point. The
report therefore splits the figure at the same point. The reduced model's delays against the full net's own poles and residues give the
model's error alone, and the full net's poles against the ngspice transient give the error that the
transient's time step and print leave. Neither gates anything.

The delay at the release 1 proofs deck's ramp (1% of the smallest first moment, no extra load) is
reported beside it. That ramp lies next to the training set's ideal step, so it is no validation point
and gates nothing. The transistor playback of the next release uses its own points, disjoint from the
training set.

Passivity check
---------------

The driver pin is voltage driven and the sinks are current driven, so the matrix that exists at every
frequency is the hybrid matrix from u = (v_d, i_1 ... i_m) to y = (i_d, v_1 ... v_m)::

    H(s) = D(s) + J B̂ᵀ (Ĝ + sÊ)⁻¹ B̂,    D(s) = diag(G_dd + s C_dd, 0, ..., 0)

The power into the ports is Re(uᴴy) = uᴴ Herm(H(jω)) u, so the model is passive when the Hermitian
part of H(jω) is positive semidefinite at every frequency. The impedance matrix does not serve,
because with a current at the driver pin the net has no path to ground and Z has a pole at s = 0.

H mixes siemens (the driving-point entry), ohms (the sink entries) and plain ratios (the transfer
entries). Each port is scaled to a reference resistance R0 = 1 kOhm before the relative test, which
is H̃ = S H S with S = diag(√R0, 1/√R0, ..., 1/√R0). A real diagonal congruence does not change
whether the matrix is semidefinite, only the scale on which the tolerance acts.

.. list-table::
   :header-rows: 1

   * - Test
     - Fails when
   * - symmetry
     - ‖Ĝ - Ĝᵀ‖ or ‖Ê - Êᵀ‖ exceeds 1e-10 of the matrix norm (Frobenius)
   * - definite
     - the smallest eigenvalue of Ĝ or Ê is at most 1e-10 of the largest
   * - driver
     - G_dd - b̂ᵀĜ⁻¹b̂, the driver pin's conductance less the reduced network's DC conductance seen from
       it, is below -1e-10 of G_dd, or C_dd is negative
   * - sweep
     - at one of 200 logarithmic points from 1/100 of the slowest to 100 times the fastest pole of
       (Ĝ, Ê), the smallest eigenvalue of Herm(H̃) is below -1e-9 of the largest
   * - evaluation
     - the model has no state, G or E is zero, an entry is not finite, a matrix cannot be factorised or
       solved without a warning of ill condition, a pole is not finite, or the model file is missing or
       garbled

The port power is the quadratic form of the reduced nodal matrices, [[G_dd, -b̂ᵀ], [-b̂, Ĝ]] for the
conductance and diag(C_dd, Ê) for the capacitance. When Ĝ and Ê are symmetric positive definite, the
model is passive exactly when the Schur complement G_dd - b̂ᵀĜ⁻¹b̂ and C_dd are not negative, so the
driver test is exact. It sits at DC, below the sweep, where the sweep alone passed a model whose G_dd
was 1e-6 short. The sweep is a second evaluation of the same power from the hybrid matrix. Its
tolerance acts on another scale, so a model whose driver figure lies between -1e-10 and 0 can fail
either test. In the sample-net test of the passivity check, the clean models' driver figures lay
within 8e-15 of zero. The figure depends on the last digits of G_dd and
b̂, so model files carry full double precision, and the subcircuit of the next release must write its
values with 17 significant digits.

The check returns a record with the worst value of each test, the frequency of the worst sweep point
and the reason of any failure, and names the net. A model that fails to evaluate is a failing model,
never a crash of the bench. The command bench ``passivity`` reduces each net that signoff hands it
afresh, with the code under test, at its recorded chosen order and at the stress order, and prints
``failed_models`` for the net, 1 when either fails or cannot be built.

The release 2 report gives the smallest Hermitian ratio of every model that the flow builds.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Effect on the sample
   * - one-sided projection: the canonical form (G + s0 E)⁻¹(G + sE) is projected with V on the left,
       which is the left basis W = (G + s0 E)⁻¹V, and B̂ = WᵀB serves inputs and outputs alike
     - Ê is not symmetric on every net. The outputs are read through Vᵀ(G + s0 E)⁻¹L, which is in ohms, so
       no sink moment matches, not even the DC gain, and the driver test fails. The Hermitian part of H̃
       has smallest eigenvalue ratios from -4050 to -1.81 at 2.3e9 to 9.9e13 rad/s. With pin loads a few
       models have complex poles, all with negative real parts
   * - Arnoldi without the orthogonalisation step: each vector is only normalised
     - V keeps the Krylov span until it loses rank. At 6 blocks every sample net at every corner has
       smallest eigenvalue ratios of Ĝ and Ê between -1.3e-16 and -1.1e-17, six decades under the limit.
       Where V has more columns than states (dlclkp2_fan2_20um) it is singular by count. Nothing
       deflates, so the nets whose clean basis deflates get one more column. The least failing order
       is 2 blocks on sdlclkp4_fan8_240um and the two long fan-2 nets and 3 blocks on the others

The figures above are those of the fault report, which ``bench/fault_effects.py`` writes for the CI
sample at every corner by applying each patch to a copy of the package. The review of this design
found the one-sided ratios over all sixteen nets to lie in the same range.

A one-sided bug that keeps the outputs on the unprojected ports, as the Arnoldi reduction of the slides
does, breaks only the symmetry of Ê on most nets and passes the sweep on many of them, so the symmetry
test is what catches a one-sided projection.

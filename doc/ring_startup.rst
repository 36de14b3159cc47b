Start-up of the DAC and ring from a supply ramp
===============================================

Every other bench starts the ring DAC and the gated ring running, with their rails at a measured
or estimated level held as an initial condition. The design review asked for the slice to start
from its supply: with vdd ramped from 0 in 500 ps the ring rail had fallen to 0.22 V and the ring
had stopped. This document gives the deck that ramps the supply, what it showed, and the start-up
path that it led to (``doc/failures.rst``, Lane, *DAC does not start on a supply ramp*).

Measurement
-----------

``bench/decks/ring_startup.sp`` holds the DAC and gated ring of the ring deck, with the same
loads: 1 fF on the even phases and one idle stage on each copied rail. The gating and late
pulses are held low.

* vdd rises linearly from 0 to the corner's level in 100 ns (a PWL source, the bench's supply).
  The code bits follow vdd through 1 kohm, as the logic's outputs would.
* The code is the ring deck's lock code for 3.5 GHz at the corner: 431 at tt, 815 at ss and 210
  at ff. On a mismatch seed it is that seed's own lock code.
* The run starts from every node at 0 V (``tran ... uic``). The deck's ``.ic`` lines belong to the
  reference run, and they evaluate to 0 V in this one.
* 200 ns after the ramp ends, at 300 ns, the deck measures eight ring periods from the rising
  crossings of ph0 through vdd/2 (``ring_startup_ghz``). It also gives the averages of the ring
  rail, vgp, the unit cascode gate vcas and the reference loop's output vo over those periods,
  and each one's change from the 3 ns that start 20 ns earlier (``*_drift_mv``).
* The reference is a second run in the same deck (``alterparam held=1``, ``reset``). vdd is held
  from the start and the rings are started at a guessed rail as in the ring deck. That run takes
  the operating point, allows 1 ns to settle and then measures eight periods at the ring deck's
  1 ps step (``ring_startup_ref_ghz``). ``ring_startup_error_pct`` is
  ``|ring_startup_ghz / ring_startup_ref_ghz - 1|`` in percent, and the review's bound is 5%.

The ramp run's largest step is 3 ps, and 2 ps at ff. With these BSIM-CMG devices, ngspice has no
truncation estimate that shortens the step, so every step of the ramp is the largest step. That
step therefore sets both the run's accuracy and its cost:

* Runs with steps of 5, 10 and 20 ps all stopped at 130 ns at tt with no convergence, once the
  rings' level shifters began to flip. The ff run with 3 ps stopped at 268 ns, by which time
  every loop had settled.
* With 3 ps the ring's frequency reads about 0.05% below its value at 1 ps (the ring deck's own
  start at tt: 3.5013 against 3.5031 GHz). That is the floor of ``ring_startup_error_pct``.
* reltol and abstol are ngspice's defaults.

ngspice 45 cannot change the largest step in the middle of a run, so the stretch of the ramp
where nothing flips cannot be taken in larger steps. A train of breakpoints would force the short
steps only after some time, but ngspice cuts the step to a tenth of the breakpoint spacing after
each breakpoint, so it would save nothing.

A run is therefore about 100,000 steps (150,000 at ff). That is 26 to 28 CPU minutes a corner at
tt and ss, and 39 at ff with its 2 ps step, which is too long for CI. The deck therefore runs with
``make startup`` (``bench/startup.toml``, ``bench/ring_startup.py``) at tt, ss and ff, and at tt
on the mismatch lane's four seeds as well. Its figures are not a project row.

Before the fix
--------------

main's netlist, tt, ramp run only, 20 ps step. The run stopped at 188 ns with no convergence,
with the rail near 0.3 V, about where the level shifters begin to flip.

The loops did start, but slowly. Each amplifier has a tail of about 2 uA, which slews the
reference loop's 2 pF at 0.85 mV/ns and the cascode loop's 1 pF at 1.5 mV/ns. The ramp also
drags the cascode gate up with vdd through its capacitor to vdd. The start-up of the time pulled
vgp and the replica cascode bias down only until na passed 0.35 V, which happened with a
twentieth of the loop's current.

80 ns after the ramp the loop's output vo stood at 0.083 V of its 0.474 V, vcas at 0.52 V of its
0.398 V, and the rail at 0.29 V of its 0.434 V. At the amplifier's slew rate vo needed another
460 ns or so.

The deck itself, run on main's netlist at tt with a 3 ps step (20 CPU minutes), ran to its end.
200 ns after the ramp:

* vo stood at 0.17 V, vgp at 0.535 V against 0.494 V and the rail at 0.33 V against 0.435 V;
* the old start-up's inverter was toggling, since na sat near its 0.35 V threshold;
* the ring made fewer than nine rising edges in the 3 ns window, where eight periods at 3.5 GHz
  take 2.3 ns.

The deck therefore stopped with ``measure tb ... out of interval``, which the bench reads as a
failure. The frequency was below 2.7 GHz, more than 23% from the operating-point start.

Results
-------

The circuit is ``spice/ring_dac.sp`` of commit e4fb8f7, the start-up described in
``doc/failures.rst``. The runs were hand runs on the compiled netlists of the clean-clone run of
871ffd5 (``build/signoff/macgate/spec/blocks/CORNER/cells.spice``), with the ``ring_dac``
subcircuit replaced by that of e4fb8f7. Schematic, estimated wire loads.

The tt and ss runs used the deck of e4fb8f7, whose step is 3 ps everywhere, as it is at those
corners in the deck of commit 9d7eb31. The ff run used the deck of 9d7eb31, with its 2 ps step at
ff.

In the table, "release" is the time at which the start-up comparator's output fell, that is when
the reference carried about 90% of its current.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - tt
     - ss
     - ff
     - unit
   * - code
     - 431
     - 815
     - 210
     -
   * - ``ring_startup_ghz``
     - 3.50002
     - 3.49375
     - 3.49895
     - GHz
   * - ``ring_startup_ref_ghz``
     - 3.50304
     - 3.50323
     - 3.50209
     - GHz
   * - ``ring_startup_error_pct``
     - **0.086**
     - **0.271**
     - **0.090**
     - %
   * - rail, ramp against reference
     - 0.43458 / 0.43459
     - 0.49979 / 0.50045
     - 0.39371 / 0.39380
     - V
   * - vgp, ramp against reference
     - 0.49450 / 0.49449
     - 0.51318 / 0.51227
     - 0.51454 / 0.51454
     - V
   * - vcas, ramp against reference
     - 0.39770 / 0.39760
     - 0.38496 / 0.40284
     - 0.42153 / 0.42082
     - V
   * - vo, ramp against reference
     - 0.47408 / 0.47412
     - 0.50181 / 0.50602
     - 0.45012 / 0.45012
     - V
   * - drift over 20 ns: rail, vcas, vo
     - 0.003, 0.16, 0.03
     - 0.77, 1.26, 1.08
     - 0.000, 0.001, 0.000
     - mV
   * - release, from the start of the ramp
     - 112.5
     - 147.2
     - 94.5
     - ns
   * - CPU time of the deck
     - 27.7
     - 25.8
     - 38.8
     - min

At tt and ff every loop had settled well before the measurement.

At ss the release came 47 ns after the ramp ended. At that point the cascode gate's preset stood
33 mV below the gate's operating level (0.370 against 0.403 V). The likely cause is the drop of
the diode's 60 nm switch at 18 uA, but this has not been checked. After the release both loops
settle in their linear range, at about 0.1 mV/ns. So 200 ns after the ramp:

* vcas is still 18 mV low and vo 4 mV low;
* the rail is 0.66 mV low and still rising, about 0.8 mV in 20 ns;
* the frequency is within 0.27% of the operating-point start.

A wider preset switch might take the remaining error down; it has not been tried.

Mismatch seeds at tt
~~~~~~~~~~~~~~~~~~~~

The seeds' runs use the netlist of ``bench/mismatch.py`` made from e4fb8f7's, with the corner's
header and each seed. Each one is a single tt run of e4fb8f7's deck, at the lock code that the
ring deck found for that seed in the mismatch lane of the clean-clone run of 871ffd5.

The start-up adds 18 transistors to ``ring_dac``, and each transistor draws its threshold in
netlist order. So from the start-up onwards every draw shifts, and these dice are not the
mismatch lane's. At those codes they run at 3.5 to 3.95 GHz rather than 3.5 GHz. The comparison
with the operating-point start is still at the same code on the same die; ``make startup`` takes
each seed's own code from its ring deck.

The start-up comparator, whose pair also draws mismatch, let go at 108.3 to 115.2 ns from the
start of the ramp, against 112.5 ns without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 14 22 12

   * - Seed
     - Code
     - ``ring_startup_ghz``
     - ``ring_startup_ref_ghz``
     - error (%)
     - rail, ramp / reference (V)
     - CPU (min)
   * - 11
     - 988
     - 3.94886
     - 3.95100
     - 0.054
     - 0.46358 / 0.46348
     - 28.1
   * - 12
     - 879
     - 3.51973
     - 3.52319
     - 0.098
     - 0.43384 / 0.43388
     - 27.6
   * - 13
     - 637
     - 3.76276
     - 3.76278
     - 0.0005
     - 0.44876 / 0.44858
     - 27.8
   * - 14
     - 337
     - 3.34071
     - none
     - none
     - 0.42712 / none
     - 27.4

On seed 14 the ramp run settled: over the 20 ns before the measurement the rail moved 0.04 mV and
vo 0.01 mV. The reference run, however, found no operating point ("Transient op failed, timestep
too small" at its first point). It failed the same way with the rings started at 0.427 V and at
0.40 V instead of 0.45 V, and with KLU. So seed 14 has no error figure. On this die the ramp starts
the slice where the held-rail start of every other bench does not; the mismatch lane's own
failures of the first point are a known open problem (``doc/failures.rst``, Lane).

The operating point is unchanged:

* The ring deck at tt gives code 430.805 for 3.5 GHz and a rail of 0.434422 V, against 430.797
  and 0.434422 V on main (hand run of ``bench/decks/ring_freq_code.sp`` with e4fb8f7's
  ``ring_dac``, 178 CPU seconds).
* The reference run with main's netlist and with e4fb8f7's gives these rails and frequencies:

  * tt: 0.434592 against 0.434591 V, and 3.503058 against 3.503043 GHz;
  * ss: 0.500503 against 0.500448 V, and 3.503820 against 3.503227 GHz;
  * ff: 0.393799 against 0.393798 V, and 3.502092 against 3.502109 GHz.

* At ss, vcas sits 0.45 mV higher, from the off switches' leakage. It was 4 mV before the preset
  switches got 60 nm channels and clean gate levels.

Running it
----------

``make startup`` runs ``signoff sim bench/startup.toml startup`` at tt, ss and ff in turn, and
copies each corner's log to ``build/startup/CORNER.log``. At each corner the bench first runs the
ring deck for the lock code, then the start-up deck at that code, and at tt it does the same on
seeds 11 to 14, three runs at a time. A corner with its seeds takes about an hour at tt.

Design failures
===============

Each failure met while the lane was built, with its cause and fix. Figures are from schematic
simulations at tt unless a corner is named.

Gated ring and edge detector
----------------------------

#. **Ring four times too fast.** The first stages ran at 10 GHz from a 0.45 V rail on 30 uA.
   Cause: 7 nm inverters with no load. Fix: three times wider stages and a 1.5 fF load per node;
   3.5 GHz now needs 0.437 V at tt, 0.503 V at ss and 0.397 V at ff.
#. **Hold fought the stage.** A pmos clamp from the 0.4 V rail could not hold a node high against
   the stage's own nmos. Fix: every ring node is a gated inverter with a series cut device in
   each pull network, so a held or forced node has no opposing path.
#. **Level shifter of half a UI.** A cross-coupled shifter from a 0.44 V swing took 0.46 UI to
   rise and 0.67 UI to fall. Fix: ratioed inverters, 0.22 and 0.14 UI.
#. **Lock at a window boundary.** With windows from the sampling phases, a locked ring's edge
   arrived exactly at a boundary and half the arrival phases failed. Fix: windows from the
   forced phases, then delayed four gates, which centres a locked ring's edges.
#. **Split events.** Two window latches both high at a capture fired two events in one pulse.
   First fix: a tie rule; final fix: a Gray-coded window captured by two flip-flops.
#. **Dead zone.** At ff a gap between windows let a first transition fire nothing, and every
   later transition of the burst fell in the same gap. Fix: the Gray-coded capture.
#. **Latch never reopened on dense data.** The window latch was closed from the pulse until the
   end of the late pulse, about 1 UI. Fix: flip-flop capture at the pulse edge, a hold latch
   while the late pulse is high, and the late pulse made by a third replica stage.
#. **Hold latch enabled the wrong way.** It was transparent during the event and split it.
   Fix: enable swapped.
#. **Pulse width depended on the edge direction.** The level shifter's rise and fall differ by
   0.08 UI. Fix: both ends of every pulse come from falling shifter outputs.
#. **Rail settled for 30 UI after the operating point.** With 1 pF on the ring rail the ring ran
   at 3.8 GHz for the first 30 UI of the gating deck, so residuals were mostly drift. Fix: two
   short runs of three ring periods each extrapolate the settled rail (Aitken) and the measured
   run starts there; the lane starts from the ring deck's ring_rail_v.
#. **Old window reused at ss.** The window bits reached the event gates up to 12 ps after the
   late pulse, so the previous window's event fired briefly and 1010 data made jumps of
   0.4 UI. Fix: the events take the late pulse four inverters later, as long as the hold latch
   and its output.
#. **A differential shifter did not fix the duty cycle.** A cross-coupled shifter held the duty
   cycle within 0.03 UI on ideal ramps, but on the ring's slower stage edges the high time was
   still 2.13 UI at tt. Dropped.
#. **The ring runs 2 to 4% off frequency while it is gated.** Holds and forces change the charge
   the ring draws, and its current-fed rail moved by +4 mV at tt, +8.5 mV at ss and -8.9 mV at
   ff, at about 4000 ppm a millivolt. Decoupling only slows the shift. Fix: the DAC's current
   runs a free-running master ring of the same stages, and a driver holds the gated ring's rail
   at the master's voltage; the shift at tt is +0.53 mV (+385 ppm).
#. **Dense data broke order at ff.** The released sampling edge came about 0.7 UI after an event
   ended, so at 1 UI spacing the next capture read a ring that was still held, about 0.5 UI off.
   Fix: the hold latch reopens only after the event ends, the events come two gates after late,
   and the latched shifter's slower edge puts the next capture where the ring is released.
#. **Duty cycle of the ratioed level shifter.** Its clock high time was 1.87 UI of 4 at tt and
   1.75 at ff, which with a 0.49 UI correction made clock pulses shorter than 1.5 UI. Fix: a
   cross-coupled shifter with a latch on its outputs, 1.98 to 1.99 UI at every corner, and a
   1-fin gate load that keeps the ring's frequency against code.
#. **Copy buffer on the ring rail rang at 1.5 GHz.** The replica rails' buffer, with its own
   1 pF and 200 ohm, sat beside the ring's 1 pF with too weak a zero. Fix: a driver with no
   output capacitor and an amplifier of gain about 6, so the ring's decoupling is the dominant
   pole.
#. **A wider rail driver oscillated.** A 100 or 200 fin pass device cut the supply sensitivity
   at ss to 336 or 215 ppm/mV, but its gate capacitance pulled the gate pole down and the loop
   rang at 1 GHz at tt. The 40-fin driver is kept; at ss its pass device has 165 mV and runs in
   triode, so the rail follows the supply (708 ppm/mV). Not fixed.

#. **Window read from a held ring.** A pulse captured during an event read the ring at its due
   stage about to switch and took the far window (ss lane of b76fbf6, 58 errors). Three attempts
   in the two-edge gating deck at tt, on the edge detector of commit 6678132:

   * A select after the window flops (three more flops and an AOI before the hold latch). The
     select reached the latch after late had closed it: 19 of 27 pairs took the far window, the
     gating residual was 0.49 UI and the shortest clock 1.39 UI.
   * Pass gates at the flop inputs, a stretched capture clock and a busy signal from five
     long-channel inverters. The delay line swallowed the 0.25 UI event, so busy ended 0.2 UI
     after it, and the stretched clock left the flop 0.1 UI to sample the next pulse: 8 of 27.
   * Busy as a node discharged by the capture, late and event and recharged by a weak pmos, the
     hold latch closed for the event only, larger capture buffers and flop outputs: 0 of 27 at tt
     and ff, 5 of 27 at ss (blocks bench at ss, commit 6fc7a62). At ss the single transitions
     take the far window from a lateness of -0.2 UI on, because the gates at vdd that set the
     capture instant are slower there. The capture instant from the replica rail is not built.
#. **Short pulses left the capture clock short of the supply at ss.** With the XOR's pull-down
   made the exact complement (commit 6678132) the ss pulse was 0.24 UI wide, the capture clock
   reached 0.54 V of 0.665 V and the event line 0.49 V, so the window flops never changed and the
   gating residual was 0.50 UI (gating deck at ss, hand run). Fix: larger capture-clock
   inverters, flop slave and latch outputs; the ss residual is still 0.49 UI, listed.
#. **Per-stage events** (design review C1). Each stage got an event latch of its own, set by the
   buffered late pulse in that stage's window and reset after a ring-rail cell and its shifter,
   so that a hold no longer lasts as long as the one late pulse that the four stages shared.
   Three attempts of this design were run in the gating, two-edge and two-bit-run decks at tt,
   ss and ff (hand runs at DAC codes 430, 815 and 209 on the corner headers of
   ``tools/devrun.py``, schematic):

   * Window read from ph0 and ph2, the next window taken from the flops, the selection latches
     held by NOR(late, start), two ring-rail cells. Residual 0.042, 0.455 and 0.040 UI at tt, ss
     and ff, far-window boundary 0.506, 0.381 and 0.439 UI; 14 of 28 two-bit runs at ss took the
     near window (busy 1.81 UI), the second event of 0.6 UI pairs was lost at tt and ss, and the
     two-edge deck stopped at ff (timestep too small). Found on the way to it: two loaded cells
     made the event 1.9 UI; an unbuffered late pulse never set the event latch at ss; the
     selection latch, held by the start alone, reopened on the next capture at ff; the next
     window, taken from the latches, came after the late pulse at ss.
   * One ring-rail cell, dummy loads on ph4 and ph6, a stronger busy pull-up. Residual 0.046,
     0.424 and 0.050 UI, boundary 0.374, 0.439 and 0.376 UI, far-window choices 4, 9 and 4 of
     27, two-bit runs on the near window 7, 14 and 7 of 28. At ss one sweep transition 0.43 UI
     late got no correction, its hold coming after the stage had switched. Busy fell 0.06 UI
     before the second capture of a 1.6 UI run, so the flop kept its old bit. At ss busy dropped
     between the capture and the start, so the second capture of a 0.6 UI pair read the ring,
     and the selection latch took 0.25 UI to flip in an opening of 0.17 UI.
   * Kept: busy bridged by the late pulse and the start, each event's leg of busy released by
     its end signal two gates before the event ends, and a light selection latch with separate
     drivers. Residual 0.041, 0.072 (dense data; the sweep 0.027) and 0.047 UI, boundary 0.373,
     0.628 and 0.626 UI, far-window choices 0, 9 and 4 of 27, missed events 0, 9 and 4, two-bit
     runs on the near window 2, 8 and 4 of 28, busy at most 1.57, 1.51 and 1.51 UI, shortest
     clock 1.40, 1.45 and 1.52 UI. With the boundary at 0.37 UI at tt, forces reach 0.63 UI and
     shorten a clock below 1.5 UI. At ss and ff the second event of a 0.6 UI pair still finds
     the old window in the latch. These rows stand in ``signoff/pending``.
#. **Two decks stopped on the per-stage event latches** (clean-clone run of commit 09359e9). The
   ring deck's first point on slow devices at 0 C was not found under the default sparse solver
   (singular nodes in the event gates' stacks, then gmin and source stepping failed), and the edge
   deck at ff stopped with a timestep too small 8.54 ns in, at a capture of the window flops right
   after busy rose. Fix: the ring deck runs under KLU, which solves the point at ss 0 C (code
   715.7) and gives codes 431.6, 816.9 and 210.4 at tt, ss and ff (hand runs); the edge deck keeps
   the trapezoidal rule with trtol 1, with which the ff deck ran to its end in a hand run. The
   event at 8.54 ns itself is not explained.

Edge detector
-------------

#. **XOR on the replica rail.** At a 0.44 V supply the gates were too slow and a 24 ps window
   collapsed into a 0.29 V runt. Fix: the taps are shifted to vdd and the XOR runs there.
#. **vdd XOR driven from rail-level gates.** At ff a pmos with a 0.40 V gate under 0.735 V stays
   on and the output idled at 0.52 V. Fix: cross-coupled shifters with 60 nm pmos.
#. **Shifters only on the tapped cells.** Tapped cells ran slower than the others and late came
   0.68 UI after pulse. Fix: a shifter on every cell, the untapped ones as loads.
#. **Odd tap offset between pulse and late.** The first cell's rise and fall asymmetry entered
   the late delay, 0.59 or 0.39 UI by tap parity. Fix: an even offset of four cells.
#. **First cell driven from a vdd-level input.** Its switching point sat below 0.2 V, so the two
   chains saw a bit 0.09 UI wider or narrower and short bits merged. Fix: a 4:1 pmos in the
   entry cell and a 1-fin keeper between the two entries.
#. **Block deck on a steady supply disagreed with the real rail.** Width 0.39 against 0.33 UI and
   late delay 0.61 against 0.53 UI at tt. Fix: cell load cut from 0.33 to 0.25 fF.
#. **Short bits at ss.** The pulse's vdd-side delay grows to about 0.45 UI at ss, so a bit under
   about 0.62 UI merges with its neighbour: 5 of 94 transitions made no pulse. Fixed by the next
   two entries.
#. **Pulses ended on a slow shifter edge.** The XOR's pull-downs waited on the cross-coupled
   shifters' 1-fin, 60 nm rising outputs, so the widest ss pulse was 0.79 UI (blocks bench at ss,
   commit b76fbf6). First attempt: the pull-down made the exact complement of the pull-up
   (commit 6678132); the edge deck with two short bits then missed 3 of 100 at ss (the end of a
   0.535 UI bit and a 0.31 UI zero), because a falling-data pulse can only start once the later
   pair's slow rise has arrived. Second attempt: shifter pull-ups through a pmos gated by the
   shifter's input, 2+2 fins with the 0.25 fF cell load: only the 0.31 UI zero missed at ss, but
   the late delay grew to 0.60 UI at tt and 0.64 UI at ff. With 1+2 fins and 0.19 fF the ends of a
   0.465 UI zero and a 0.611 UI one were missed at ss. Third attempt, kept: 2+2 fins and 0.19 fF,
   0 missed of 100 at tt, ss and ff (blocks bench at each corner on commit 3f1e8ed).
#. **Correct pulses broke the ss gating law.** With 0.25 UI pulses in place of the stretched
   0.37 UI ones, the ss gating deck's residual went from 0.349 to 0.499 UI and its largest
   correction from 0.485 to 0.249 UI, and the lane model found no trained setting at ss (blocks
   bench at ss on commit 3f1e8ed). At ff the residual went from 0.042 to 0.0515 UI. The ring's
   capture and event timing at vdd has not been re-centred for the shorter pulse; listed.

Benches
-------

#. **Blocks bench past its time-out in CI.** With the two-edge deck added, the blocks bench ran
   30 minutes alone on two threads but passed its 40-minute time-out at all three corners in the
   clean-clone run of 63b6ded, where 14 ngspice runs shared the 8 cores. Fix: a 90-minute
   time-out, as the lane's.
#. **Ring deck's operating point at 0 C.** With the window logic of the gated ring, the ring
   deck's operating point at code 512 failed at tt and ss at 0 C in the frequency-loop bench of
   that run (gmin and source stepping alike), so fll_lock_time and fll_error had no figure there.
   At tt 0 C the transients from the rail's first guess still ran; at ss 0 C they failed too.
   Tried by hand on that run's netlists: KLU (the op converged at tt 0 C, not at ss 0 C), nodesets
   on the flops, latches and busy node (no help), rshunt of 1 Tohm (no help), gmin of 1e-10 S (the
   op alone converged at both, but the whole deck still failed at ss 0 C), KLU with gmin of
   1e-10 S or with rshunt (tt 0 C converged, ss 0 C failed), rshunt with gmin (both failed).
   Where the op converged at tt 0 C the deck put the 3.5 GHz code at 395, against 429 from the
   rail's first guess in the CI run, so the deck's code also depends on where its rails start.
   Cause and fix, found by taking the deck apart on that run's netlists:

   - The operating point was a poor start as well as a fragile one. A stopped ring draws no
     current, so the operating point put the rail 88 mV above the running ring's at tt 0 C, and a
     12 ns run from it was still 0.2% fast after 10 ns, while a start from the guessed rail
     settled within 0.25% in 1 ns. The 395 came from that offset. The operating point is gone.
   - The first point from the guessed rail ended in NaN at ss 0 C while the gated ring's busy
     node was free (its only pull-up is a weak long pmos), and converged with that node held at
     vdd, its idle level, as with the busy cell taken out. The deck now holds it.
   - Each later code's own first point, held at a rail extrapolated from code 512, ended in NaN
     at code 200 on slow devices at 0 and 25 C. All four codes now run in one transient,
     stepped through their bits' 1 kohm sources, with 1 ns of settling before the three
     measured periods, so one first point serves the deck. A copy with 2.5 ns of settling moved
     the tt 25 C code from 430.8 to 430.9 and the ss 105 C code from 815.2 to 813.5.

   Hand runs of the new deck on that run's netlists put the code for 3.5 GHz at 425, 431 and 452
   at tt (0, 25 and 105 C), 716, 737 and 815 at ss and 210, 208 and 208 at ff, and at 988, 879,
   637 and 337 on the four mismatch seeds at tt, with no solver fault (schematic). The deck
   runs 10.6 ns in place of about 6.5 ns.
#. **Lane deck's first point with the new ring code.** With the ring deck above, the tt lane's
   DAC code moved from 429 to 431 and the lane deck's first point diverged (gmin and source
   stepping failed, singular-matrix notes on the Vref DAC, the demultiplexer's buffer and the
   edge detector), although the clock-path deck of the same slice had converged. A copy of its
   first 3 ps with the gated ring's busy node held at vdd converged in 10 s. Fix: every transient
   deck that starts the gated ring (lane, clock path, edge, gating, ring rails and ring supply)
   holds that node at its idle level. The clock-path deck of mismatch seed 14 still diverges with
   it (largest move at the input stage's sampler mirror), so that seed's cause lies elsewhere.
#. **Ring deck at ff, 105 C and 0.70 V, and at ss, 0 C.** In the sampling-drift run (``make
   drift``, commit 29a2642) the ring deck's transient at code 200 stopped
   with "timestep too small" at ff at 105 C with 0.70 V, after the code-512 run had reached
   4.4 GHz. The same deck ran at ff at 105 C with 0.735 V and at 0 C with 0.70 V. At ss at 0 C it
   failed the same way at 0.665 and 0.70 V, as in the entry above. Those three conditions have no
   DAC code and no drift figure. These runs used the ring deck from before the single-transient
   change above, and the three conditions have not been rerun with it.

#. **Lane deck's first point at ss after the edge select.** In the clean-clone run of commit
   0962b63 the ss lane, at the clock-path deck's codes, found no first point (gmin and source
   stepping failed, singular-matrix notes on the demultiplexer's clock buffer and the trim's
   half stage), while the clock-path deck of the same slice had converged. A copy without KLU and
   a copy with 1 Tohm from every node to ground both converged in 45 s, and the shunts left the tt
   and ff first points converging. Fix: the lane deck carries the shunts.
#. **Eye-scan width on a trim axis longer than a UI.** On the ff deck's trim delays the 31 steps
   span 1.010 UI, so the step from position 31 back to 0 is -0.010 UI, and the width conversion,
   which wanted every step positive, printed no eyescan figure at ff in the same run. Fix: an
   overrun of up to one nominal step gives that step no width; more still raises.
#. **Trim deck on a fixed rail.** The trim deck picked its ring's rail from the corner's cfactor
   (0.437, 0.502 or 0.397 V). In the first make wireload run (commit 4a61a93) the doubled wire
   loads slowed the ring at that rail, so at tt the 34th clock edge fell after the deck's stop and
   at ss the ring did not run 34 periods, and the blocks bench stopped at every corner. The same
   cause had stopped the trim deck at ss with passives 15% low in make crossed. Fix: the benches
   run the trim deck on the ring deck's rail for 3.5 GHz at their own corner and load (commit
   1e03db8), which moves the tt trim figures by less than 0.001 UI at 1x.
#. **Blocks bench stopped by one law.** In the same run the two-edge deck at ff with the doubled
   load could not pair its events (two events shared one end), and the blocks bench stopped, so
   none of its rows had a figure there. Fix: a gating, two-edge or edge deck whose law cannot be
   measured leaves its own rows without a figure and says why, and the model, which needs all
   three, is not run.
#. **Edge-path noise deck too short.** In the second make wireload run (commit 1e03db8) the late
   pulse rose after the deck's 2.35 ns stop at ss with the doubled load, and the blocks bench
   stopped there. Fix: the deck runs to 2.7 ns and reads its input slope up to 2.35 ns as before
   (commit 97a78ff); at tt 1x every figure it prints is unchanged.
#. **CI past its 120-minute limit.** The CI run of commit 9927c6c did not finish: its ff lane
   bench passed the bench's 90-minute time-out on the CI machine. In the clean-clone run of
   97b54b0 on an idle machine the spec stage took 85 minutes and the flow, started beside the
   three lane benches an hour in, had not routed after 30 minutes. The benches are bound by their
   total CPU time on 8 cores, the flow's detailed router alone takes about 37 CPU minutes (a signoff sim of the flow bench
   on the tree of eba30cf), and
   the logic bench ran its 35 cases in one Icarus run for 14 minutes. Changes, none of which moves
   a figure: the logic cases run four at a time, the flow routes on 8 threads, the lane bench
   starts the edge deck beside the short decks, the DAC mismatch bench takes each seed's ring
   deck at tt from the mismatch lane's run of the same die (commit eba30cf), and the lane bench's
   time-out is now 110 minutes. The clean-clone run of eba30cf took 99 minutes (spec 83, faults 14, nearly all of it
   the flow's planted fault), so not fixed: the rest lies in the CPU time of the transistor decks.

Input stage
-----------

#. **Gain spread of the resistor bias.** A resistor to vdd set every tail: 24.4, 13.7 and
   32.5 V/V at tt, ss and ff (these were once written as dB). Constant-gm bias with Rbias
   1.5 kohm left the second tail at 0.07 V at tt; with 1.9 kohm the gain was 26.2, 17.3 and
   30.3 V/V but the ss second tail sat at 0.084 V and lost 22% of its current. A second-stage
   bleed pulled ss back to 13.7 V/V, and doubled reference and tail fins gave only 19 V/V at tt.
   Kept: 1.9 kohm with 50 bleed fins per side in the first stage, 23.7, 16.4 and 27.4 V/V,
   peaking 2.61, 2.90 and 1.91 dB (input_stage_ac in the blocks bench at each corner, commit
   3f1e8ed). The ss gain is still 3.2 dB below tt, because the tails lose current at low Vds.
#. **Start-up not exercised.** Without its start-up device the constant-gm loop also started
   from leakage at ss, ff and ss 0 C, so no simulation has shown the zero-current state held;
   the start-up path stays in.

Edge path's own Vref
--------------------

#. **A second input stage parted the edge threshold from the samplers'.** The first version gave
   the edge detector its own input stage and Vref DAC at all times. The two stages' offsets differ
   by 28 mV rms (6.4 Vref codes) over 11 mismatch seeds at tt, and training, which moves both codes
   together, cannot remove that difference (design review E1). Fix: the edge select feeds the edge
   detector from the shared input stage outside an eye scan, and from the edge path's own stage
   only while a scan runs. The edge path's own stage is still untrimmed during a scan.
#. **Edge select's rise and fall delays.** A clocked-inverter selector gave rise and fall delays
   1.2 ps apart at tt and ff, against the 0.5 ps that the edge detector allows. Transmission gates
   between two inverters gave 0.5 ps on the rising side at every corner, and with a weak select
   inverter the two inputs differed by 1.2 ps, because the gates' channels kick their gate nets at
   each data edge. Fix: both select phases from equal local inverters and a 6 to 4 output, within
   0.02, 0.36 and 0.11 ps at tt, ss and ff (hand runs of a selector deck, schematic, working tree
   of commit e288b87).

Lane
----

#. **Eye closed by the channel's loss.** With the input stage flat to 11.6 GHz, the lane's eye
   of burst B was 0.31 UI at tt and 0.01 UI at ss (clean-clone run of commit 423e193), and the
   model's eye at the tt deck figures 0.456 UI, which left a timing margin of 0.158 UI (blocks
   bench at tt outside CI, on the working tree before commit db74525). Fix: RC
   degeneration on the input stage's first pair (700 ohm, 60 fF), which gives 1.7 to 2.7 dB of
   peaking over the corners. The clean-clone run of commit fecf932 reads 0 errors with a 0.70 UI
   eye at tt and 0.64 UI at ff, and 58 errors with a 0.10 UI eye at ss (the slip below).
#. **The lane under mismatch (open).** With threshold mismatch of 12 mV sigma on every
   transistor (clean-clone run of commit 6fd4c9a, four fixed seeds at tt), the ring reaches
   3.5 GHz at codes from 336 to 978 (435 without mismatch). Seed 13's ring deck found no
   operating point at code 820, seed 12's clock-path deck had no sampling clock in burst A, and
   seeds 11 and 14 read 59 and 80 errors in burst B (phase error -0.104 and 0.238 UI, read from
   their waveforms). A copy of seed 11's clock-path deck, started from a ring deck that took every
   code from its own operating point, found no operating point with or without KLU. The causes
   have not been found; the mismatch rows are listed in ``signoff/pending``.
#. **Bit slip at ss (open).** In the ss lane with the degenerated input stage, the falling edge
   of an isolated 1 (0.80 UI wide at the slicer, its edge 0.24 UI late) is followed 3.7 UI later,
   with no transition in between, by a sampling interval of 1.53 UI. That is where the
   correction of the edge reaches the samplers, so the correction moved the ring about half a UI
   the wrong way. One bit is skipped, one is decided twice six bits later, and the aligned
   payload reads 58 errors. It is the failure of the ss gating
   deck, where one arrival 0.44 UI from lock is taken by the far window. Not fixed, listed in
   ``signoff/pending``.
#. **Operating point of the ff clock-path deck fails without the restoring stages** (clean-clone
   run of commit b426e1c). Dynamic and true gmin stepping, source stepping and the transient
   operating point all failed, with singular-matrix notes on the trim stage's output
   (``xtrim.xc0.ap``) among others. In operating-point copies of that deck (20 ps, outside
   signoff) the same deck with the previous clock_trim converges by dynamic gmin stepping, with
   KLU or without it; putting a dummy restoring stage back as a load on the trim stage output
   does not help, and neither do initial conditions on the trim chain 20 mV inside its rails,
   itl1 = 500 or gmin = 1e-15. A transient operating point of 100 ps in 0.5 ps steps converges,
   but it starts every node without an initial condition at zero and leaves the DAC's bias and
   the ring rail far from settled (rail 0.10 V against 0.39 V after 600 ps), so it is not used.
   Two more copies split the change: the previous clock_trim with only the half-UI stage moved
   onto the trim stage output converges by dynamic gmin stepping, and with only the first
   half's level shifter moved there it fails. The shifter reading the loaded trim stage
   directly is the cause. Fix: one restoring stage stays between the trim stage and the split
   (0.5 UI of the 1 UI saved given back); the operating-point copies at tt, ss and ff then
   converge by dynamic gmin stepping.
#. **Operating point fails at tt and ff** (run of commit 986e936). After the latched level
   shifter and the regulated ring rail went in, the operating points of the edge deck and of the
   lane's clock-path deck failed at tt and ff (dynamic and true gmin stepping and source stepping
   all failed); ss converged. The singular-matrix notes name the internal drains of two gate-load
   devices with drain, source and body on one node: the level shifter's pmos gate loads
   (``xl1.nlb``) and the edge detector's load on pulse (``ndp``), the same form that once broke
   the clock_trim loads. In an operating-point copy of the ff clock-path deck, giving those
   devices real drains removed the notes, but the solution still went NaN. Operating-point
   copies of the tt edge deck narrow it to the DAC: with the DAC of the lane's first run and
   every other block as now (new shifter included), dynamic gmin stepping converges; with the
   DAC whose reference and cascode gates are set by loops, or with the regulated-rail DAC built
   on it, gmin and source stepping fail, whether the shifter and the edge detector are new or
   old. DAC-only operating-point decks at tt then split the two loops: with both loops the DAC
   alone needs source stepping; with the source gate held by a source and the cascode loop kept,
   every stepping fails; with both loops replaced by sources, gmin stepping converges. The
   reference loop's amplifier drove the source gates (vgp) directly, a high-impedance node with
   2 pF to vdd, and where the reference banks carry no current its inputs sit at ground, its tail
   is off and the node has no defined level. Fix: the amplifier drives an nmos into a 320-fin
   pmos diode on vgp, as in the first lane's DAC, while the cascode loop stays. The DAC alone
   then converges by gmin stepping, and the edge deck's operating point converges at tt, ss and
   ff in 47 to 56 s (schematic, operating-point copies of the edge deck outside signoff).
   The cost: the source gate follows the supply through the diode only, and the ring's supply
   sensitivity at ss rises (see the rail driver below).
#. **Clock-path position from the eye's two worst crossings** (schematic lane at tt outside
   signoff, DAC code 447, on the commit before 1cb6426). The clock-path deck set trim and
   phase_sel from the centre of burst A's folded eye, which the two worst crossings define; with
   an eye of 0.08 UI it read a phase error of 0.01 UI and kept position 0, while the first
   sampling instant after each slicer transition came a median 0.76 UI after it. Burst B read 63
   errors: 6 wrong decisions, one bit decided twice and one skipped, after which the
   demultiplexed stream was misaligned. Fix: the position moves the mean sampling phase of
   burst A, taken on the circle of the bit grid, to the middle of the bit. Read off the slicer at
   the moved instants of the same waveforms, burst B passed at positions 21 to 26 and the rule
   gave 24.
#. **Burst B misaligned although its decisions were right** (schematic lanes outside signoff on
   commit 1cb6426: 69 and 68 errors at tt at positions 23 and 22, first good bit 27; 69 errors at
   ff, first good bit 6). Two causes. The demultiplexer's first words after power-up (0000 0000
   1100 1111) read like a preamble, so the bench's word aligner took them for burst A and looked
   for burst B inside burst A's payload. And the first correction of a burst reaches the
   sampling clocks only near preamble bits 5 and 6 (see below): at this arrival phase it
   decided bit 5 twice, and the plan's aligner, which places the payload three bits after the
   first 0-to-1, put it a bit late. Fix: the aligner reads the demultiplexer from the middle of
   the settling run on, as deser16 stays in reset until clk_rx settles, and places payload bit 0
   after the first 1-to-0 within three bits of that 0-to-1 (reviewed in the design review).
   Recomputed from the same waveforms: 0 errors at ff, 1 at tt at both positions.
#. **Corrections reach the sampling clocks a ring period late** (same runs). The first clock
   moved by a correction came 4.6 UI after its edge pulse: in burst B at tt the pulse of the
   first transition rose at 1.15 UI, the clocks at 2.07, 3.06, 4.08 and 5.09 UI kept the old
   phase, and the first corrected one followed at 5.74 UI. The path from a ring phase to a
   sampling clock held clock_trim's trim stage, two restoring stages and, with phase_sel high,
   the half-UI stage, each a ring stage of 0.5 UI, then the level shifter and buffers. The one
   error left at tt is the same delay: bit 26, a single 1, was sampled at its very end by a clock
   that still carried the correction of a transition four bits earlier. Fix: the restoring
   stages are gone, 1 UI less. The same lane at tt then read burst B with no error, first good
   bit 5 and an eye of 0.29 UI (schematic, in a lane outside signoff and in the clean-clone run
   of commit b426e1c), but the ff operating point failed (below), and one stage came back.
   With one stage the clean-clone run of commit 423e193 read burst B without an error at tt and
   ff (first good bit 5, eye 0.31 UI at both).
   The cost: the shifter of the first half now reads the trim stage's loaded output and the
   half-UI stage its skewed edges, so the steps are no longer within 10%: 0.021 to 0.032 UI with
   a 0.080 UI wrap at tt, 0.024 to 0.067 with a 0.084 wrap at ss, and a step of -0.020 UI at the
   join of the two halves at ff (trim deck outside signoff). With one restoring stage the steps
   within each half are 0.028 to 0.037 UI, but the join reads 0.058 UI at tt and ss and the wrap
   -0.011 UI at ff (run of commit 423e193). Not fixed; the trim rows stand in
   ``signoff/pending``.
#. **Operating point of the whole lane failed.** gmin and source stepping failed on the
   clock_trim's loads, transistors with drain, source and body on one node. Fix: those loads
   keep a real drain connection.
#. **DAC does not start on a supply ramp.** With vdd ramped from 0 in 500 ps the ring rail fell
   to 0.22 V and the ring stopped. A deck that ramps vdd from 0 in 100 ns (``ring_startup``,
   commit e4fb8f7) showed why on the unchanged circuit: the loops start, but their amplifiers'
   2 uA tails slew the 2 pF and 1 pF loop capacitors at 1 to 2 mV/ns, and the old start-up lets
   go once the reference carries a twentieth of its current, so 200 ns after the ramp the rail
   was still at 0.33 V. Attempt: a comparator of na against nb (1 against 4 fins) held a pmos
   charging the reference loop's capacitor and a preset of the cascode gate until the reference
   carried about 90% of its current; the ring then ran within 0.09% (tt, ff) and 0.27% (ss) of
   its operating-point start 200 ns after the ramp (hand runs, commits e4fb8f7 and 9d7eb31). In
   the clean-clone run of commit ed46165 the same circuit left the transient operating points of
   the held-rail decks unsolved (gating and clock-path decks at tt, DAC rails and edge decks at
   ss, ring deck at ff and at ss 0 C), so it was taken out again (commit b4163c5). The deck is
   kept as ``make startup``. On the averaged DAC (working tree before commit f3deb0d, with the
   reference resistor at 23.0 kohm, tt, ``tools/devrun.py``) the ring ran at 1.747 GHz 200 ns
   after the ramp against 3.518 GHz from the operating point, 50.3% low, with the loop output vo
   at 0.197 V of its 0.475 V and still rising 18 mV in 20 ns. Not fixed; listed as dac_startup in
   ``signoff/pending``.

#. **Burst B with 67 errors at tt and 66 at ss** (run of commit 6cc26e3). The slicer input is
   clean, about 400 mV either side, but folded on the recovered sampling instants its transitions
   fall at every phase (``doc/lane_eye_tt.png``), so in the whole lane the ring does not hold the
   data's phase, although the ring and edge detector alone acquire a single transition at every
   arrival phase. In the first 60 bits of burst B, 25 slicer transitions made 18 edge-detector
   pulses; the transitions missed are pairs 1 UI apart, isolated bits, which the replica stages
   swallow. Not fixed.
#. **Clock-path deck stopped at ff** at 133 ps with a time step too small at node vref_code0,
   and at tt once the largest step was raised to 3 ps or more. The node name is only the first
   node of the matrix. Newton diverges inside the firing sampler when one step spans more than
   about 1.6 of its regeneration time constants (1.56 ps at tt, 1.2 ps at ff), the BSIM-CMG
   model has no voltage limiting, and ngspice retries from the diverged point, so every retry
   is NaN. Fix: the lane's largest step is 1.5 ps at ff and 2 ps at tt and ss. The four-fold
   saving of a 5 ps step is not available.
#. **Vref from the pad's median levels** put it at code 43, above the peak of an isolated one
   after the channel. Fix: Vref midway between the lowest one and the highest zero.
#. **DRAM rising edge of 40 ps** with a pull-down-only driver gave 0.25 UI of duty-cycle
   distortion at the slicer. Fix: a pull-up leg in the bench's DRAM model, 23.5 ps rise.
#. **A burst met by the free-running ring at ss.** The lane bench held gate_en high and sent
   burst A 24 UI before burst B, so burst B always met a ring that burst A had aligned. With
   burst B alone after 30 UI of idle and gate_en low until 0.53 ns before it (hand runs of the
   single-burst deck at the logic's ss codes, trim 8, phase_sel 0, Vref code 31, DAC code 817,
   commit 8540e9c, schematic) the first correction reaches the sampling clocks about 4 UI after
   the first transition: the edge pulse comes 1.35 UI after the slicer crossing and the clock
   path adds about 1.5 UI. At arrival phases 0.12, 0.37 and 0.62 UI the burst reads without an
   error. At 0.87 UI the first correction lands on the preamble's 11, whose first 1 is decided
   twice, which the word aligner accepts, and payload bit 92 (burst bit 100) is sampled after an
   interval of 1.58 UI that the next interval of 0.48 UI takes back, one error. The eye over
   the payload is 0.31 to 0.39 UI with a right margin of 0.04 to 0.12 UI. Runs with every rxd
   loaded by 1 fF and clk_rx by 2 fF, with static codes, or with burst B after 94 UI of idle
   read the same, and so did the lane bench's single-burst decks at 0.37 and 0.87 UI in the
   clean-clone run of commit 8540e9c (at tt and ff none of them read an error). With two decks
   at every corner that run's spec stage took 62 minutes, against 44 in the run of commit
   1c6f2fb, so the bench now runs one, at 0.87 UI, which keeps the failing case. A deck at the
   arrival where the free-running ring stands half a UI from its locked phase, taken from the
   clock-path deck (0.61, 0.04 and 0.79 UI at tt, ss and ff), read no error at any corner in hand
   runs at static codes. One attempt at
   a shorter clock path:

   * The restoring stage and the half-UI stage of clock_trim taken out, the shifter on the trim
     stage's output, and phase_sel taking the ring's odd phases (ph1, ph3, ph5, ph7) at the trim
     stage's input, which saves 0.5 UI of the path. The odd phases come from stages 2 and 4,
     which the events hold and force through other event lines than stages 1 and 3, and the
     sampling intervals over the payload ran from 0.44 to 1.26 UI: eye 0.001 to 0.023 UI and 4
     to 31 errors at trim 2, 6 and 10 with phase_sel high (single-burst deck at 0.37 UI, ss,
     static DAC code 815, Vref code 31). Dropped.

   The cause, found in a hand run of the single-burst deck at 0.87 UI with the gated ring's
   nodes saved (ss, the logic's codes above, commit 8ab999f): burst bits 95 and 96 make a bit of
   0.75 UI at the slicer. The second capture set the selection latch's q (wa) 0.05 UI before the
   second start, but its complement qb (wab), two gates further on, fell 0.10 UI after that
   start, so the event gate of the first window saw the second start with its old window and
   held its stage for 0.82 UI instead of 0.58. The ring's ph4 rose 0.5 UI late, and the sampling
   clock that it makes decided burst bit 100 0.02 UI before the bit's end. The correction's
   latency of about 4 UI does not set this error. A second attempt, on the selection latch, in
   three forms (hand runs, schematic; the two-edge deck rerun from the blocks bench's own deck
   with the latch swapped in):

   * qb driven from the latch's stored node m by its own inverter (4 and 6 fins), so that q and
     qb change together. At ss the single-burst deck reads no error at 0.12, 0.62 and 0.87 UI
     (eye 0.532 to 0.536 UI, 0.29 UI left and 0.24 UI right of the decision instants, phase
     error 0.087 to 0.089 UI) and burst B after burst A reads no error (eye 0.538 UI, phase error
     0.087 UI); at tt and ff burst B after burst A has eyes of 0.697 and 0.600 UI (0.686 and
     0.592 before) and phase errors of 0.093 and 0.104 UI (0.096 and 0.112 before). But the
     blocks bench at tt, ss and ff (``signoff sim`` on the working tree) gave far-window
     choices of 4, 9 and 5 of 27 pairs and missed events of 4, 9 and 4 (0, 9 and 4, and 0, 9
     and 3 before): at tt the 0.6 UI pairs at lateness -0.3, -0.1, 0.1 and 0.3 UI fail. The ss
     far-window boundary moved from 0.627 to 0.432 UI; tt and ff kept 0.374 and 0.625 UI.
   * The same with qb's driver skewed to fall fast and rise slowly (pmos of 2 or 3 fins, q's
     nmos of 6 or 8 fins): ss reads no error, but 2 of the 27 tt pairs still take the far window,
     and 5 at ff with the 3-fin pmos (the only form run at ff).
   * Two latches, one on the flop's q and one on its complement, each output two gates from its
     own stored node (input gates of 3 or 4 fins): ss reads no error (eye 0.531 and 0.528 UI),
     ff has 3 and 2 far-window choices, tt 4 and 3.

   Dropped: each form makes tt's two-edge deck, which reads no far-window choice, read 2 to 4.
   For the first form the reason was found in a hand run of the tt two-edge deck with the
   latch's nodes saved, at lateness 0.1 UI and spacing 0.6 UI: between the first start's fall
   and the second late pulse's rise the latch is open for only 0.13 UI, and with qb's driver on
   it the stored node m does not flip in that time, so the new window reached the event gates
   0.75 UI later, at the next opening, and the second transition took the far window. With the
   latch as built, m flips within the opening and qb follows after it closes. For the two-latch
   form the reason was not traced.

   A third attempt, in two forms, each dropped. Both take qb from the stored node m as in the
   first form above and open the latch as the late pulse falls instead of as start falls, two
   gates earlier (its enable a nor of late and a grounded input, so that late keeps the load that
   the edge detector's dummy gates on pulse copy). Hand runs of the blocks bench's decks and of
   the single-burst deck at 0.87 UI (the logic's earlier codes, DAC code static) on the working
   tree of commit 4c50318, schematic:

   * That alone. At ss the single-burst deck reads no error (eye 0.531 UI, first good bit 6,
     phase error 0.079 UI); the event gates' inputs settle 0.05 UI (wa) and 0.19 UI (wab) before
     start at the worst transition, where wab came 0.11 UI after it before. Every 0.6 UI pair of
     the tt two-edge deck keeps its window, with residuals of 0.05 UI or less where they reached
     0.13, and the pairs take the far window 5 times at ss and once at ff (9 and 4 before),
     missing 5 and 0 events (9 and 3). But the deck's single transition 0.4 UI late at tt, whose
     ph2 crossing fell 0.007 UI earlier against its pulse, 0.03 UI past the tt boundary (0.374
     UI), took the far window, and the three pairs of that lateness, measured against it, count
     as far: 3 at tt, where the row now holds. Two-bit runs on the near window 2, 7 and 4; ff's
     boundary 0.626 UI, and ss's 0.431 UI in a run with the enable an inverter on late.
   * With the flops also reading ph0 and ph2 one inverter late, as the complements of ph4 and
     ph6 (the same inverter and pass gate on ph0 and ph2), which moves the boundary a gate later.
     The blocks bench (``signoff sim`` on the working tree, tt, ss and ff): far-window choices 0,
     6 and 1, missed events 0, 6 and 0, far-window boundary 0.502, 0.499 and 0.682 UI (0.374,
     0.627 and 0.625 before), shortest sampling clock 1.536, 1.547 and 1.647 UI, shortest
     interval 0.993, 0.990 and 0.987 UI, dense residual 0.034, 0.045 and 0.042 UI, busy dips 33,
     0 and 99 (31, 0 and 96); the single-burst deck reads no error at tt, ss and ff (eyes 0.724,
     0.551 and 0.652 UI). But two-bit runs of 1.6 and 1.8 UI take the near window 4, 11 and 4
     times (2, 8 and 4 before): with the boundary at 0.5 UI, the second edge of a 1.6 UI run
     arrives 0.1 UI past it less the first correction's shortfall. Without the ph4 and ph6
     dummy pass gates busy's load fell and tt's busy dips rose to 52.

   Dropped: the first form breaks the tt far-window row, which holds, and the second worsens the
   two-bit-run row by more than a tenth at tt and ss. A mend has to keep a transition 0.4 UI
   late at tt in its near window without moving the boundary a whole gate.

Blocks
------

#. **DRAM model, slow fall.** A bare nmos sized for 40 ohm at the low level saturated at
   8.6 mA. Fix: twice the device and a series resistor. The rising edge stays at 40 ps because a
   pull-down driver charges 0.5 pF through the line.
#. **Channel impedance 5% high.** The skin and dielectric branches added to the nominal L and C.
   Fix: the generator subtracts them.
#. **Input stage gain 3.1 at tt, 2.5 at ss** from one resistor-loaded stage. Fix: pmos bleeders
   and three stages.
#. **Data skew of 2.2 ps** from a one-sided converter. Fix: two converter halves of opposite
   polarity, cross-coupled.
#. **Vref settling 12.4 ns.** Fix: wider transmission gates in the tree.
#. **Sampler latch memory.** A NAND latch on the latch nodes kept the previous decision for a
   10 mV input. Fix: buffered latch nodes that set q through pmos.
#. **Demux window of 1 UI** with every output retimed 2 UI late. Fix: sampler 2's bit is retimed
   3 UI late.
#. **Dynamic flip-flops** passed a mid level after a hold violation and floated at cold corners.
   Fix: static flip-flops.
#. **DAC reference with the wrong spread.** A resistor-defined current falls 15% at ss, where the
   ring needs more. Fix: Vgs over R at high current density.
#. **DAC operating point latched high.** The amplifier tails were biased from the reference.
   Fix: tails from a resistor-fed diode; the start-up circuit also pulls the cascode gate down.
#. **DAC supply sensitivity.** The amplifier drove an nmos into a pmos diode, its output was
   referenced to ground while its load sat on vdd, and the cascodes ran in triode at ss: 306
   ppm/mV against 150. Fix: the amplifier drives the source gate directly, and a loop sets the
   unit cascode gate so the units' drains sit where the reference's do; 65 ppm/mV at ss. The
   source-gate half was taken back when it broke the lane's operating point (see Lane).
#. **Rail driver in triode at ss.** The 40-fin pass device from vdd to the ring rail had 165 mV
   across it at 0.665 V; the rail sat 14.5 mV below the master ring's and moved 0.2 mV for each
   mV of supply (749 ppm/mV of ring frequency). Fix: 96 fins, which leave it in saturation: the
   rail sits 0.6 mV from the master's and moves 87 uV/mV, 400 ppm/mV (ring_supply deck at ss
   outside signoff, run 3 ns so that the rail has settled). The gated ring's frequency shift
   under gating at ss fell from +2310 to -12 ppm (gating deck at ss outside signoff). The rest of
   the sensitivity is the master rail itself, 54 uV/mV, since the reference loop drives a diode
   again (see the lane's operating point). Not met: 150 ppm/mV.
#. **3.5 GHz code below the range at ff.** With the rail at the master's level the code read 195
   at ff, below the 200 to 820 of the plan. Fix: the offset bank 56 fins a source instead of 58,
   16 codes up at every corner: 435 at tt, 790 at ss and 211 at ff (ring decks outside signoff).
#. **Reference banks 3.8 mV apart.** Mirror loads of 2 fins at 40 nm put the amplifier's mirror
   node 70 mV below the source gate, and the offset left the two banks in triode at different
   drain voltages (-130 ppm/mV). Fix: loads at the units' density.
#. **Cascode amplifier out of range and offset.** With its inputs at 0.56 V at ss its output pair
   sat in triode (8 mV error), and a 2-fin load left 1.7 mV of offset (60 ppm/mV). Fix: nmos
   followers shift the sensed levels down 0.25 V, and a 1-fin 60 nm load.
#. **Ring decks measured an unsettled rail.** After the 1 pF went onto the ring rail the rail
   stayed within 1 mV of its start for a whole 2.5 ns run. Fix: each code runs twice and the
   settled rail and frequency are extrapolated from the drift.
#. **ff range at its edge.** The settled 3.5 GHz code at ff was 200.6. Fix: reference resistor
   1.5% higher, 213 at ff and 792 at ss.
#. **Trim steps too long after the loads got real drains.** Bits 1 to 3 were about 4% long, so
   the 15 steps added up to 0.486 UI against a 0.498 UI half-UI stage, and the join between the
   phase_sel halves read 0.013 UI at tt. Fix: smaller load capacitors from a linear prediction of
   all 32 positions, and a wider bit-3 switch.
#. **Rail buffer offset 12.5 mV at ss.** Fix: a wider pass device, a 40 uA bleed and a longer
   input pair: 4.6 mV at tt.

Ring DAC under mismatch
-----------------------

#. **The code for 3.5 GHz spread over most of the DAC (open).** The review placed the spread in
   the sources. Reruns of the ring deck at tt with the threshold draws of chosen subcircuits
   multiplied by zero (every device keeps its place in the random sequence) showed four causes
   of similar size on the netlist after the attempt below, on seed 22 of a wider set: the
   unit, bank and reference sources (-124 codes), the rail copies' amplifiers (-58), the DAC's
   own bias devices, mainly the reference diodes and the cascode loop's followers (-54), and
   the two loop amplifiers (-39). The sources run near weak inversion, about 60 nA a fin at
   tt, where the current of one 1-fin instance spread by 40% (sigma of its logarithm, 200
   instances at the source bias). An offset between a rail copy and the master moves the ring
   by about 0.6% a mV. Attempt 1: the banks and the reference replicas of 32 instances (8
   before), the units of 4 (2 before), the loop amplifiers of four input and four load
   instances a side, and the rail copies' amplifiers of eight input and six load instances a
   side with their fins unchanged. Over twelve seeds at tt (the bench's four and 21 to 28, ring
   deck on the whole netlist through ``tools/devrun.py``) the code's standard deviation fell
   from 263 to 211 and its mean from 581 to 395, against nominal codes of 431 and 439. Seed 12's
   ring deck then found no first point, so the second figure is over eleven seeds. The ``dac_mismatch`` bench (its own netlist of ring_dac and
   gated_ring, commit f3deb0d) reads 267, 693, 164 and 534 at tt and 614, 1114, 470 and 935 at
   ss on seeds 11 to 14, against 200 to 820. Not fixed. The ring needs 0.50 V at ss from 0.665
   V, so a source in strong inversion has no headroom beside its cascode. The range left is a
   coarse setting that the loop's search takes first, or a wider DAC.
#. **Code steps under mismatch.** On the same seeds the smallest step between adjacent codes is
   -18.8 LSB at tt (code 383 to 384, a unit carry) and -14.4 LSB at ss, and the largest 22.5
   LSB. A unit of four instances spreads by about 6 LSB and the five binary sources, one
   instance each, by about 7 LSB together, so the carries into the units fall. Not fixed.

Lane model
----------

#. **Swallowed isolated bits read clean.** With a residual proportional to the correction, 48 of
   66 transitions swallowed still gave no errors, because the ring holds phase between the
   remaining transitions. Fix: the correction lands short by the residual for small shifts, and
   the shortfall tapers to none at 0.5 UI, which is the shape the gating deck shows.
#. **Correction beyond 0.5 UI with a slow ring.** At -300 ppm a due instant fell just past
   0.5 UI. Fix: the windows are measured in ring intervals, not in UI.
#. **Phase trace dominated by ISI.** Placed against each bit's own centre, the trace showed the
   narrowed isolated bits. Fix: each instant is placed against the folded eye's centre.
#. **Model blind to the held-ring window.** With the ss block figures of commit b76fbf6 (blocks
   bench at ss outside CI) the model read 0 errors where the transistor lane read 58, because its
   windows were ideal and its events had no length. Fix: the late delay, event length and
   held-ring capture in the correction law. With the same figures the held-ring rule reads 36
   errors and first good bit 119, and the next-window rule none.
#. **Far-window residual used as a small-correction shortfall.** The sweep residual (0.349 UI at
   ss in that run) comes from one hold at an arrival 0.60 UI after lock, and the model applied
   it to every small correction. Fix: small corrections use the dense-data residual (0.066 UI),
   larger ones the sweep residual.
#. **Landing folded modulo 1 UI.** At ss the realigned clock came 3.01 UI after the data
   transition (gating waveform of that run), and the folded rule placed it 2.04 UI after. Fix:
   the gating deck prints the unfolded landing, gating_landing_ui.
#. **Merging under-predicted at ss.** The ss edge deck of that run merged a 0.535 UI bit at the
   slicer although its mean pulse was 0.37 UI wide, so merging by width alone leaves 0.16 to
   0.31 UI unexplained. The model keeps the shortest-bit figure beside the width.
#. **No deck for the data delay.** input_stage_data_delay_ps was a plan value (10 ps at tt), and
   it sets the model's absolute sampling phase against the transistors' at the same codes: at tt
   the model's margin at the lane's codes read 0.246 UI against the transistors' 0.350 UI, 29.7%
   apart (lane bench at tt outside CI, commit 170f4d6). Fix: the delay is the edge deck's latency
   from the slicer less the gating deck's detector delay, 15.2 ps at tt; the same lane waveform
   and block figures then give 0.304 against 0.350 UI, 13.2% apart, and eye widths 3.0% apart.

Logic and frequency loop
------------------------

The first two timing figures below are estimates from placement only, on the ASAP7 slow Liberty
corner with ideal clocks, made while the modules were written. The later ones come from the routed
flow of the flow bench (slow corner, 5% derate, propagated clocks), run by hand on working copies
of commit fc25635 with the changes below applied in turn.

#. **Word aligner too deep for clk_rx.** Finding the preamble's transitions among eight new bits,
   picking the first and starting the burst in one cycle did not fit 535 ps. Fix: three pipeline
   stages, one for each step (+22.8 ps).
#. **Window evaluation too deep for clk_ctrl.** The count comparison, the gain multiply and the
   code update in one cycle gave -1849 ps at 1143 ps. Fix: the evaluation is spread over several
   cycles and 16 cycles are skipped after each code change. The loop alone still reads -272 ps,
   on one unbuffered net of 55 loads, which the flow's repair is expected to fix.
#. **Dither and clamp too deep for clk_ctrl.** mash2's two accumulators, the dither, the 10-bit
   add and the clamp in one cycle gave -126.9 ps. Fix: the four clamped sums are formed from the
   integer code beside the accumulators and the dither selects one, with no added latency.
#. **Preamble fault count too deep for clk_rx.** The 8-bit saturating increment gave -33.5 ps at
   535 ps. Fix: two nibbles with the carry between them registered, which fault_event allows
   because it never comes on two cycles in a row.
#. **FLL step too deep for clk_ctrl.** The gear's scaling of the product and the 17-bit add of
   the step gave -35.7 ps. Fix: the scaled step is registered in a phase of its own (SCALE).
#. **FLL secant test too deep for clk_ctrl.** The error's difference, its size and the secant
   test steering the divider's registers gave -140.1 ps, and burst_seq's 26-bit training timer
   -20.6 ps. Fix: the test is registered in a phase of its own (MEASURE), and the timer counts
   blocks of 1024 cycles apart from the cycles within a block. The flow bench then gave +40.7 ps
   of setup slack at the slow corner.
#. **Ring deck at 0 C.** The ring deck's transient could not find its first point at tt and 0 C:
   its rails were held by initial conditions at a guess from rfactor (0.45 V against 0.536 V).
   Fix: the first code's rails start from an operating point at code 512, and the later codes'
   from the measured rails as before. At ss and 0 C that operating point itself failed under the
   KLU solver and converges without it, so the ring deck no longer uses KLU (it saved this deck no
   time). Starting every code from its own operating point was tried and dropped: the operating
   point is the ring's metastable state, whose rail differs from the running ring's, and the
   codes for 3.5 GHz moved by up to 44 (211 to 167 at ff) within the deck's settling window.
#. **Edge deck after the input stage's degeneration.** The edge deck's operating point failed
   at ss under KLU ("trouble with node vref_code0"); copies of its first 20 ps converged without
   KLU, and with KLU on the input stage before its degeneration. Without KLU the same deck then
   failed at ff in a clean-clone run of commit 6fd4c9a. Fix: KLU is kept and the degenerated
   stage's two tail nodes start near their idle levels (a nodeset), with which copies of the
   deck's first 20 ps converge at tt, ss and ff.
#. **Retraining, found by the review of the change** (logic bench, commit 466e4b3). Writing a
   longer retrain_interval while retrain due was set cleared the flag, because the flag was a
   compare of the count with the interval. A retrain started during a burst judged that burst,
   read at the old position, as the first tracking read, and fell back to the whole search. A
   retrain started in manual mode read every burst at the manual setting and trained at (0, 31)
   with no cal_fail. Fix: the flag is held until a retrain starts, 0 is written or calibration
   leaves the trained state; a start during a burst waits until the bus has been idle for three
   cycles, after the checker has judged the burst; a start in manual mode is ignored. A first
   version of the wait, on the burst state alone, still let the checker's result of that burst
   reach the trainer after the step had begun.
#. **Edge deck at slow devices and 0 C** (``make crossed``, crossing A, commit ea9dea5). The
   operating point was not found under KLU, nor in a copy without it, after dynamic and true gmin
   and source stepping; the first singular nodes lie in the Vref ladder's inverter, the edge
   detector and the gated ring's busy node. Not fixed; listed under crossed_corners.

Training and eye scan
---------------------

Figures from the training bench, the real logic on the model with corner-like parameters.

#. **Eye scan height at ff.** bist_scan reads 14 passing Vref codes (64.3 mV) at the trained
   position against the model's static opening of 83.0 mV at the trained decision instants,
   22.5% apart (`signoff sim signoff/macgate.toml training --corner ff`, commit ae09e49). Cause:
   at Vref codes 27, 28, 43 and 44 one polarity of burst B's bits reaches the slicer shorter than
   the edge detector's shortest bit, 16 to 20 transitions make no pulse, the ring drifts and the
   burst reads errors, while the static opening still holds there. The scan measures the slicer
   and the clock recovery together. No fix is made; the row stays open.

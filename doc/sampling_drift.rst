Sampling drift after training
=============================

Each sampling instant of a burst is the last data transition plus the delay of the clock path.
The ring, the edge detector's delay cells on the replica rail and the trim cells on the trim rail
follow the DAC, and the frequency loop retunes the DAC as temperature and supply move, so their
delays stay fixed in UI. The rest of the path is about 17 to 20 gates at vdd (the input stage's
converter to CMOS, the edge detector's entry, shifters, XOR and NAND, the ring's event gates and
ring_shift, clock_trim's shifter and buffers), 1.3 to 1.5 UI at tt, whose delay does not follow
the UI. Training sets trim, phase_sel and Vref, and until the next retrain a change of those gates'
delay moves every sampling instant against the eye.

Measurement
-----------

The measurement uses the lane's clock-path deck, which carries burst A (preamble and 32 bits of
PRBS7) from the DRAM model through the channel into the whole receiver in transistors. At each corner the
slice is trained at the corner's own temperature and supply as in the lane bench. The ring deck
gives the DAC code for 3.5 GHz, and the clock-path deck at trim 0 gives Vref, trim and phase_sel
from burst A's mean sampling phase. The clock-path deck is then run again with Vref, trim and
phase_sel held, once at the training condition and once at each moved condition. At a moved
condition the DAC code is the ring deck's code for 3.5 GHz there, as the frequency loop would
set it. The code is rounded to an integer, so the ring is within half an LSB (about 500 ppm) of
3.5 GHz and the loop's dither is left out.

The figures are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - mean phase
     - circular mean of the places of burst A's payload sampling instants (all four clocks)
       within their bits at the slicer, less the middle of the bit, late positive, in UI. The
       bit grid at the slicer is the median delay from a source transition to a slicer crossing,
       measured again at every condition, so the data path's own change of delay moves the grid
       and not the phase.
   * - shift
     - mean phase at the moved condition less that at the training condition, on the circular
       axis, in -0.5 to 0.5 UI.
   * - eye phase error
     - the clock-path deck's phase error against the centre of the folded eye of all samplers
       over burst A's payload (the lane's phase-error measure). Its change also carries the
       change of the eye's own boundaries.

A run needs a mean phasor of 0.5 or more, since instants spread over the whole bit have no mean
place. Any ngspice fault, a deck that prints no code, or a waveform with no clock or crossing
fails the condition and the run, and the other conditions of that corner are still printed.

The measurement runs with ``make drift``, which calls ``signoff sim bench/drift.toml drift``
at tt, ff and ss in turn. The configuration includes the project's own and lies outside
``signoff/``, so CI never runs it. Each corner's printed figures are kept in
``build/drift/CORNER.log``. A corner takes about 13 minutes at tt on two cores (four ring decks
and five clock-path decks, at most two ngspice runs at once).

Results
-------

All figures are from schematic simulations with estimated wire loads, from burst A only. They
come from ``make drift`` on commit 29a2642, which exits 1 because of the three conditions with no
figure below. Earlier runs of every corner on commit 0c05081, and of tt on commit 9b78def, gave
the same figures to the last printed digit.

A shift in bold is larger than 0.06 UI, and an eye phase error in bold is larger than the
specification's 0.12 UI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Condition
     - Temperature (C)
     - vdd (V)
     - DAC code
     - Mean phase (UI)
     - Shift (UI)
     - Eye phase error (UI)
     - Change of eye phase error (UI)
     - Eye width (UI)
   * - tt
     - trained
     - 25
     - 0.70
     - 429
     - -0.025
     -
     - -0.004
     -
     - 0.745
   * - tt
     - hot
     - 105
     - 0.70
     - 455
     - +0.032
     - +0.057
     - +0.067
     - **+0.070**
     - 0.679
   * - tt
     - low supply
     - 25
     - 0.665
     - 429
     - +0.035
     - +0.060
     - +0.064
     - **+0.067**
     - 0.731
   * - tt
     - both
     - 105
     - 0.665
     - 461
     - +0.080
     - **+0.105**
     - +0.110
     - **+0.114**
     - 0.678
   * - ff
     - trained
     - 0
     - 0.735
     - 210
     - +0.021
     -
     - +0.049
     -
     - 0.721
   * - ff
     - hot
     - 105
     - 0.735
     - 212
     - +0.113
     - **+0.092**
     - **+0.156**
     - **+0.108**
     - 0.673
   * - ff
     - low supply
     - 0
     - 0.70
     - 212
     - +0.006
     - -0.016
     - +0.032
     - -0.017
     - 0.728
   * - ff
     - both
     - 105
     - 0.70
     - no figure
     -
     -
     -
     -
     -
   * - ss
     - trained
     - 105
     - 0.665
     - 791
     - +0.142
     -
     - +0.009
     -
     - 0.461
   * - ss
     - cold
     - 0
     - 0.665
     - no figure
     -
     -
     -
     -
     -
   * - ss
     - high supply
     - 105
     - 0.70
     - 780
     - +0.040
     - **-0.102**
     - +0.070
     - **+0.061**
     - 0.670
   * - ss
     - both
     - 0
     - 0.70
     - no figure
     -
     -
     -
     -
     -

The shift exceeds 0.06 UI. At tt the trained point moves late by 0.057 UI at 105 C and by
0.060 UI at 0.665 V, each at the 0.06 UI line, and by 0.105 UI when both come together, which the
specification's ranges allow. Against the folded eye's centre the same moves are 0.070, 0.067 and
0.114 UI. At ff, trained at 0 C, the point moves 0.092 UI late at 105 C, and burst A's eye phase
error there is 0.156 UI. Every shift over temperature is several times the 0.015 UI that the
phase-error budget gives to drift and dither. Lowering ff's supply from 0.735 to 0.70 V at 0 C
moved the point 0.016 UI early.

The measured shifts are below the design review's estimate of 0.15 to 0.27 UI because the input
stage's data delay grows with the gates' delay and moves the eye the same way. At tt the slicer's
latency rose by 2.5 ps at 105 C, 1.6 ps at 0.665 V and 3.7 ps at both, so the clock path itself
slowed by about 0.09, 0.08 and 0.16 UI, of which the data path takes back about a third.

The ss figures are no drift figures. At ss the trained codes do not give a held sampling point,
because the ss gating law does not lock (the open gating_acquired row). The trained position fails
burst A's position scan, the instants' mean phasor is 0.75 and the folded eye is 0.46 UI wide. The
two measures of the move to 0.70 V then disagree in sign (-0.102 UI by the mean phase, +0.061 UI
against the eye's centre). The ring deck failed at ss at 0 C and at ff at 105 C with 0.70 V
("timestep too small" in the transient at code 200), so those three conditions have no figure.

Burst B was not run at the moved conditions, so no bit-error figure is given there.

Retraining and tracking rails
-----------------------------

**Periodic retraining between bursts** is built in the logic and is described in the
datasheet's Retraining section (*Macgate read-data receiver*, Normal operation). A retrain reads
eight positions around each edge of the trained arc at the trained Vref code, 16 training bursts
in all, and takes the middle of the two edges it finds. Vref needs no retraining because the
ladder is a fraction of vdd. The slice raises retrain due once the interval has run out, and the
controller answers with training bursts of PRBS7 between its reads. A retrain that finds no edge
goes on to the whole training search, which ends with cal_fail when nothing passes. It has been
run on the model's lane in the logic bench only, and not on the transistor lane at a moved
condition.

At tt the point moves about 0.0007 UI per degree and 0.0017 UI per millivolt of supply, and at
ff 0.0009 UI per degree. Within the budget's 0.015 UI, a retrain is due after about 17 C of
change in die temperature or 9 mV of supply, and the interval is set from the product's rate of
temperature change. Supply moves faster than any interval that still leaves time for reads, so
retraining covers only slow supply changes and leaves fast droop to the tracking rails below.

**Tracking rails** are not built. The gates at vdd in the clock path would move onto a rail
that a driver holds at a level set from the DAC's master ring, as the replica and trim rails
are, so that their delays follow the ring in UI. The ring rail sits between 0.37 and 0.50 V over the corners, so these gates
would need a scaled copy of their own, high enough for full-swing logic, with a driver for their
switching current and its own decoupling. Where the path meets logic at vdd (the samplers' clocks
and the demultiplexer) level shifters remain, and each of them keeps a gate at vdd in the path.

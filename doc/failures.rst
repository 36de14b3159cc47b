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

Lane
----

#. **Operating point of the whole lane failed.** gmin and source stepping failed on the
   clock_trim's loads, transistors with drain, source and body on one node. Fix: those loads
   keep a real drain connection.
#. **DAC does not start on a supply ramp.** With vdd ramped from 0 in 500 ps the ring rail fell
   to 0.22 V and the ring stopped. Not fixed: the lane starts from its operating point, and the
   start-up circuit is listed in ``signoff/pending``.

#. **Burst B with 67 errors at tt and 66 at ss** (run of commit 6cc26e3). The slicer input is
   clean, about 400 mV either side, but folded on the recovered sampling instants its transitions
   fall at every phase (``doc/lane_eye_tt.png``), so in the whole lane the ring does not hold the
   data's phase, although the ring and edge detector alone acquire a single transition at every
   arrival phase. In the first 60 bits of burst B, 25 slicer transitions made 18 edge-detector
   pulses; the transitions missed are pairs 1 UI apart, isolated bits, which the replica stages
   swallow. Not fixed.
#. **Clock-path deck stopped at ff** at 133 ps with a time step too small at node vref_code0,
   which drives about 60 fF of transmission-gate gates through the bench's 1 kohm. Not fixed.
#. **Vref from the pad's median levels** put it at code 43, above the peak of an isolated one
   after the channel. Fix: Vref midway between the lowest one and the highest zero.
#. **DRAM rising edge of 40 ps** with a pull-down-only driver gave 0.25 UI of duty-cycle
   distortion at the slicer. Fix: a pull-up leg in the bench's DRAM model, 23.5 ps rise.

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
#. **DAC supply sensitivity.** The amplifier drives an nmos into a pmos diode for convergence,
   and at ss the cascodes run in triode: 300 ppm/mV against 150. Not fixed; listed.
#. **Rail buffer offset 12.5 mV at ss.** Fix: a wider pass device, a 40 uA bleed and a longer
   input pair: 4.6 mV at tt.

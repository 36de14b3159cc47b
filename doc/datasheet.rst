Macgate read-data receiver
==========================

Macgate is one DQ read receiver of a GDDR6-style memory-controller PHY. It receives 14 Gb/s
single-ended pseudo-open-drain (POD) data from a DRAM that sends no strobe, so every read burst
arrives at its own phase. A quarter-rate gated ring oscillator is pulled onto every data
transition by an edge detector and recovers the clock within the first bits of each burst. Four
StrongARM samplers and a 4:8 demultiplexer deliver eight bits per 1.75 GHz cycle, and the logic
hands 16-bit words to the 875 MHz controller clock. Between bursts a frequency-locked loop (FLL)
holds the free-running ring at 3.5 GHz through a current-steering DAC whose fine bits are dithered
by a second-order MASH modulator. The slice is built on ASAP7 low-threshold FinFETs (nmos_lvt,
pmos_lvt) and is a pre-layout design. The unit interval (UI) is 71.43 ps.

The slice has two parts. ``macgate_rx`` is the transistor-level receiver, a SPICE subcircuit
that connects one hand-written subcircuit per block (``spice/``). ``macgate_ctrl`` is the
synthesisable SystemVerilog logic that runs it (``rtl/``).

Function
--------

::

    DRAM model                        channel             pad_term          input_stage                 sampler x4   demux          macgate_ctrl
    40 ohm pull-down, 60 ohm pull-up --trace + package--> 200 fF, 60 ohm -+-> pad vs vref ------------> SA0..SA3 --> 4:8 retime --> 8:16, FIFO --> word[15:0]
    0.5 pF pad                        7 dB at 7 GHz       to vddq (odt_en) |      ^ vref_dac (vref_code) ^ clk0..3      ^ clkdiv
                                                                           |                            |              |
                                                                           +-> pad vs vref_edge --> edge_detector --> gated_ring --> clock_trim (trim, phase_sel)
                                                                                  ^ vref_dac          pulse, late          ^              ^
                                                                                  (edge_vref_code)       ^                 | ring rail    | trim rail
                                                                                                         | replica rail    |              |
                                                                                                         +----------------- ring_dac -----+
                                                                                                                               ^
                                                                                                                   dac_code[9:0] <-- MASH2 <-- FLL on clk_ctrl

The input stage compares the pad with Vref in three differential stages and drives the samplers
differentially. RC degeneration of its first pair places a zero at 3.8 GHz, which gives up to
3 dB of peaking against the channel's loss near 7 GHz. Its tails are biased from a constant-gm
reference, so gain and peaking hold over process, supply and temperature. Its CMOS output feeds
the edge detector through the edge select. During an eye scan the select hands the detector to a
second copy of the input stage on its own Vref DAC at edge_vref_code, which keeps the trained
threshold while the scan moves the samplers' Vref. Outside a scan both paths share one input
stage, so its offset is common to the edge detector and the samplers and training removes it.

The edge detector makes a pulse of 0.25 UI on every slicer transition. The ring captures a
Gray-coded window of its own phases at the pulse's edge, and a second (late) pulse one ring stage
later holds the stage that is due to switch and forces the stage before it. The sampling phase
that is due then lands a fixed delay after the data transition, whether the ring was early or
late. The four windows cover the ring period without overlap, so a transition in any bit slot is
taken by one stage and bit order is kept. A correction is at most 0.5 UI either way.

The DAC pushes its current into a free-running master ring built of the gated ring's own stages.
Drivers copy the master's rail voltage to the gated ring's rail (with 1 pF of decoupling), to the
edge detector's replica rail and to the trim rail, so the edge and trim delays stay fixed
fractions of a UI. clock_trim passes each sampling phase through a trim stage of 0.5 UI plus up
to 15/32 UI, a restoring stage and, with phase_sel high, a further half-UI stage. The 32 phase
positions (16 x phase_sel + trim) form a circle of one UI.

The word aligner in ``macgate_ctrl`` finds the preamble (0000 0110, first bit first, after an
idle high line). It places payload bit 0 after the preamble's closing 1-to-0 transition when that
comes within three bits of the 0-to-1 transition, and three bits after the 0-to-1 transition
otherwise. The first correction of a burst may decide a bit of the preamble's 11 twice or skip
it, and this rule accepts both.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Block
     - Subcircuit
     - Function
   * - Termination
     - pad_term
     - 200 fF of pad and ESD, 60 ohm to vddq through a pmos leg enabled by odt_en
   * - Vref DAC
     - vref_dac
     - resistor ladder and transmission-gate tree, 0.50 vdd to 0.894 vdd in 64 steps of 0.00625 vdd
   * - Input stage
     - input_stage
     - three differential stages against Vref with source degeneration, outputs to the samplers and the edge detector
   * - Edge detector
     - edge_detector
     - XOR of the data and a delayed copy on the replica rail, pulse and late pulse
   * - Gated ring
     - gated_ring, ring_cells
     - four differential current-starved stages at 3.5 GHz, eight phases, Gray-coded window capture, an event latch a stage timed by a ring-rail cell
   * - Ring DAC
     - ring_dac
     - 31 thermometer units and 5 binary bits into a master ring, buffered copies of its rail voltage
   * - Clock trim
     - clock_trim
     - 4-bit trim in 1/32 UI steps and a half-UI select, four sampling clocks and the divided clock
   * - Sampler
     - sampler
     - StrongARM latch with an SR latch that holds each decision for a ring period, four instances
   * - Demultiplexer
     - demux
     - retimes the four decisions and forms eight bits per clk_rx cycle

Pins
----

macgate_rx
~~~~~~~~~~

Every digital input is a CMOS level at vdd driven from the clk_ctrl domain. trim, phase_sel,
vref_code, edge_vref_code and edge_select change only between bursts.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 16 50

   * - Name
     - Direction
     - Width
     - Domain
     - Description
   * - pad
     - inout
     - 1
     - analog
     - DQ pad, POD data from the channel
   * - vddq
     - supply
     - 1
     - 0.70 V
     - termination supply, kept apart from vdd so that the termination's power can be measured apart
   * - vdd, vss
     - supply
     - 1 each
     - 0.70 V
     - core supply and ground
   * - odt_en
     - input
     - 1
     - clk_ctrl
     - termination enable
   * - vref_code[5:0]
     - input
     - 6
     - clk_ctrl
     - Vref select of the samplers' input stage, 0.50 vdd at code 0, 0.70 vdd at code 32
   * - edge_vref_code[5:0]
     - input
     - 6
     - clk_ctrl
     - Vref select of the edge path's own input stage, the same levels
   * - edge_select
     - input
     - 1
     - clk_ctrl
     - high: the edge detector takes the edge path's own input stage (during an eye scan); low:
       the shared input stage that feeds the samplers
   * - dac_code[9:0]
     - input
     - 10
     - clk_ctrl
     - ring DAC code, dithered, changes every clk_ctrl cycle
   * - trim[3:0]
     - input
     - 4
     - clk_ctrl
     - sampling phase within the half UI, 1/32 UI a step
   * - phase_sel
     - input
     - 1
     - clk_ctrl
     - adds half a UI to the sampling phase
   * - gate_en
     - input
     - 1
     - clk_ctrl
     - realignment enable, edge pulses reach the ring only while it is high
   * - rxd[7:0]
     - output
     - 8
     - clk_rx
     - recovered bits, rxd[0] first
   * - clk_rx
     - output
     - 1
     - clk_rx
     - recovered clock, 1.75 GHz, ring frequency divided by 2

macgate_ctrl
~~~~~~~~~~~~

rst_n is asserted asynchronously and released synchronously in each clock domain.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 16 50

   * - Name
     - Direction
     - Width
     - Domain
     - Description
   * - clk_ctrl
     - input
     - 1
     - clk_ctrl
     - 875 MHz controller clock, the FLL's reference
   * - rst_n
     - input
     - 1
     - asynchronous
     - reset, active low
   * - clk_rx
     - input
     - 1
     - clk_rx
     - recovered clock from macgate_rx
   * - rxd[7:0]
     - input
     - 8
     - clk_rx
     - recovered bits from macgate_rx
   * - rd_expect
     - input
     - 1
     - clk_ctrl
     - a rising edge arms the receiver for one burst
   * - word[15:0]
     - output
     - 16
     - clk_ctrl
     - received word, first bit in word[0]
   * - word_valid
     - output
     - 1
     - clk_ctrl
     - word holds a new word
   * - csr_addr[4:0]
     - input
     - 5
     - clk_ctrl
     - register address
   * - csr_wdata[15:0]
     - input
     - 16
     - clk_ctrl
     - register write data
   * - csr_we
     - input
     - 1
     - clk_ctrl
     - register write enable
   * - csr_rdata[15:0]
     - output
     - 16
     - clk_ctrl
     - register read data, one cycle after csr_addr
   * - dac_code[9:0], vref_code[5:0], edge_vref_code[5:0], edge_select, trim[3:0], phase_sel, gate_en,
       odt_en
     - output
     - 30
     - clk_ctrl
     - to the inputs of the same names of macgate_rx
   * - fll_lock
     - output
     - 1
     - clk_ctrl
     - the FLL has locked
   * - train_done
     - output
     - 1
     - clk_ctrl
     - calibration has ended with a trained setting
   * - cal_fail
     - output
     - 1
     - clk_ctrl
     - calibration has failed, gate_en is low
   * - burst_timeout
     - output
     - 1
     - clk_ctrl
     - a burst has timed out since the last start

Registers
---------

The register port runs on clk_ctrl. A write takes effect on the edge where csr_we is high, and
csr_rdata carries the register at csr_addr one clk_ctrl cycle after the address. Unused bits and
unused addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 6 8 62

   * - Address
     - Name
     - Access
     - Reset
     - Function
   * - 0x00
     - control
     - RW
     - 0x0004
     - bit 0 start calibration, bit 1 start training and bit 6 start retraining (write 1,
       one-cycle pulse, read 0), bit 2 odt_en, bit 3 gate override, bit 4 gate_en under override,
       bit 5 manual position and Vref
   * - 0x01
     - status
     - RO
     - 0x0000
     - bit 0 fll_lock, bit 1 FLL searching, bit 2 FLL saturated, bit 3 train_done, bit 4 cal_fail,
       bit 5 burst_timeout, bit 6 calibration running, bit 7 FIFO overflow, bits 15:8 preamble
       fault count
   * - 0x02
     - fll_code
     - RO
     - 0x8000
     - FLL code, 10 integer and 6 fraction bits
   * - 0x03
     - dac_code
     - RO
     - 0x0200
     - dithered code at the DAC, bits 9:0
   * - 0x04
     - trained
     - RO
     - 0x2000
     - bits 4:0 trained position (16 x phase_sel + trim), bits 13:8 trained Vref code
   * - 0x05
     - applied
     - RO
     - 0x2000
     - bits 3:0 trim, bit 4 phase_sel, bits 13:8 vref_code, as driven to the receiver
   * - 0x06
     - burst_words
     - RW
     - 0x0008
     - words per burst, 1 to 15, bits 3:0
   * - 0x07
     - check_bits
     - RW
     - 0x007F
     - payload bits compared per burst, bits 7:0
   * - 0x08
     - prbs_seed
     - RW
     - 0x007F
     - PRBS7 state before payload bit 0, bits 6:0
   * - 0x09
     - lock_timeout
     - RW
     - 0x1000
     - FLL lock time-out in units of 16 clk_ctrl cycles (reset 65536 cycles, 74.9 us)
   * - 0x0A
     - acquisition_timeout
     - RW
     - 0x0080
     - clk_ctrl cycles from rd_expect to the first word, and from the first word to the last,
       before a burst time-out
   * - 0x0B
     - training_timeout
     - RW
     - 0x1000
     - time-out of the whole training in units of 1024 clk_ctrl cycles (reset 4.19 M cycles,
       4.79 ms)
   * - 0x0C
     - settle_cycles
     - RW
     - 0x0010
     - clk_ctrl cycles that the receive logic stays in reset after a phase_sel change, bits 7:0
   * - 0x0D
     - burst_errors
     - RO
     - 0x0000
     - bits 7:0 bit errors of the last completed burst (saturating at 255), bits 15:8 bits
       compared in it
   * - 0x0E
     - manual
     - RW
     - 0x2000
     - bits 4:0 position and bits 13:8 Vref code used while control bit 5 is set
   * - 0x0F
     - scan
     - RW
     - 0x0000
     - bit 0 start the eye scan (write 1, one-cycle pulse, read 0), bit 1 trained row and column
       only, bit 8 scan running, bit 9 scan done, bit 10 scan failed
   * - 0x10
     - scan_eye
     - RO
     - 0x0000
     - bits 5:0 width, the longest passing arc of the trained row in positions, bits 14:8 height,
       the longest passing run of Vref codes in the trained column
   * - 0x11
     - scan_edges
     - RO
     - 0x0000
     - bits 4:0 first position of that arc, bits 13:8 lowest Vref code of that run
   * - 0x12
     - scan_row
     - RO
     - 0x0000
     - bits 5:0 Vref code of the last completed row
   * - 0x13
     - scan_row_low
     - RO
     - 0x0000
     - passing positions 15 to 0 of that row, one bit each
   * - 0x14
     - scan_row_high
     - RO
     - 0x0000
     - passing positions 31 to 16 of that row
   * - 0x15
     - retrain_interval
     - RW
     - 0x0000
     - time from the end of training or a retrain to retrain due, in units of 1024 clk_ctrl
       cycles (1.17 us, up to 76.7 ms), 0 for never
   * - 0x16
     - retrain
     - RO
     - 0x0000
     - bit 0 retrain due, bit 1 retrain running, bit 2 the last retrain went on to the whole
       training search
   * - 0x17
     - edge_vref
     - RO
     - 0x0020
     - bits 5:0 edge_vref_code and bit 8 edge_select, as driven to the receiver: the trained or
       manual Vref code with the select low, and the trained code with the select high while an eye
       scan runs

Start calibration searches the FLL from scratch and starts the trainer once the loop has locked.
Start training runs the trainer alone on a loop that has locked. burst_timeout and cal_fail are
cleared by the next start of calibration or training. fll_lock stays set from the loop's check until the next start, or until
tracking finds the DAC saturated, which also sets status bit 2 and cal_fail. The gate override
sets gate_en directly for bench work, except after a failed calibration.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Supply, vdd and vddq
     - 0.665 V to 0.735 V
     - 0.70 V within 5%
   * - Junction temperature
     - 0 C to 105 C
     -
   * - Data rate
     - 14 Gb/s
     - UI 71.43 ps
   * - Controller clock, clk_ctrl
     - 875 MHz
     - the ring runs at 4 x clk_ctrl
   * - Pad levels
     - vddq high, 0.40 vdd low (DC)
     - 40 ohm driver against 60 ohm termination
   * - Resistors and capacitors
     - ideal, spread 15% over the corners
     - scaled by rfactor and cfactor
   * - Wire load
     - 0.15 fF on every local net
     - estimated, no layout
   * - Threshold mismatch
     - 12 mV sigma on every transistor
     - fixed seeds, sampler offsets untrimmed

The process corners are the following. The FLL rows are also run at 0 C and 105 C at each
corner. The crossings that these ranges also allow (slow devices cold, fast devices hot at low
supply, passives against transistors) have been run once outside sign-off, block by block, and
are reported in *Crossed corners*. No crossing is a sign-off row yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - rfactor, cfactor
   * - tt
     - typical
     - 0.70 V
     - 25 C
     - 1.00
   * - ss
     - slow
     - 0.665 V
     - 105 C
     - 1.15
   * - ff
     - fast
     - 0.735 V
     - 0 C
     - 0.85

The far end is a DRAM output model, a 40 ohm pull-down and a pull-up leg of about 60 ohm that
drives each one, behind a pre-driver whose 20 to 80% edges take about 0.25 UI, with 0.5 pF at its
pad. Every lane figure assumes that pull-up. With the pull-down alone the rising edge takes 40 ps
and the slicer sees about 0.25 UI of duty-cycle distortion. The channel is the project's own RLGC
ladder of a board trace and a DRAM package section with skin and dielectric loss. Its insertion
loss between 50 ohm ports is 7 dB at 7 GHz by design. ``bench/channel_check.py`` on commit 43cbb9e
measured 7.25 dB at 7 GHz in an ngspice AC run of the bench's ladder, equal to the ABCD model, and
a pulse response within 0.06% of the model's. No compliance with any standard is claimed for the
channel or the slice.

Normal operation
----------------

Power-up
~~~~~~~~

vdd and vddq must be up and clk_ctrl running before rst_n is released. After reset odt_en is
high, the receive logic on clk_rx is held in reset and gate_en is low. The ring runs free at the
DAC's reset code (512) until the FLL is started. Note that the slice does not yet start from its
supply in time. With vdd ramped from 0 in 100 ns at tt, the ring ran at 1.747 GHz 200 ns after the
ramp against 3.518 GHz from the operating point, because the reference loop's amplifier slews its
2 pF capacitor at about 1 mV/ns (``make startup``, schematic, hand run of the start-up deck on the
working tree before commit f3deb0d). At that slew rate the loop needs roughly another 300 ns, an
estimate that no run has checked, so the FLL should be started no earlier than 1 us after vdd is
up. Every sign-off bench starts the DAC and ring running, with their
rails at a measured or estimated level held as an initial condition.

FLL lock
~~~~~~~~

Writing bit 0 of control starts calibration. The FLL counts clk_rx cycles against clk_ctrl in
windows of M clk_ctrl cycles, where 2M are expected. It first searches the ten integer bits with
windows of 256 cycles, then takes four proportional steps with windows of 4096 cycles, whose
gain it measures from its own steps, and then checks with windows of 8192 cycles until the count
is within two of its expected value (122 ppm). fll_lock is then set. The budget of this sequence
is 32 us, and the specification's limit is 50 us (the fll_lock_time row). After lock the loop
keeps tracking in 8192-cycle windows of idle time. It adds a count only when no read was expected
or in progress on that clk_ctrl cycle and its neighbours, so closely spaced reads never corrupt
it. The MASH2 dither is clamped to codes 0 to 1023, so a loop saturated at either end never wraps.
If lock is not reached within lock_timeout, or the DAC saturates, calibration ends with cal_fail.

Training
~~~~~~~~

Once the loop has locked the trainer starts. The controller must then issue training reads whose
payload is PRBS7 (x^7 + x^6 + 1) from the state in prbs_seed, burst_words words long, each
announced by a rising edge of rd_expect, until train_done or cal_fail is set. A setting passes when check_bits payload
bits of its burst read no error. The trainer reads every phase position at Vref code 32 and takes
the middle of the longest passing arc on the circular axis. It then reads every Vref code at that
position and takes the middle of the passing range, and finally reads the phase positions again
at that Vref. The result is in the trained register and is applied between bursts. A search with
no passing setting, a saturated loop or the training_timeout ends calibration with cal_fail, gate_en
low and the receive logic in reset.

Retraining
~~~~~~~~~~

The trained point moves with the die's temperature and supply after training, by up to 0.105 UI
at tt (*Sampling drift after training*), so the slice is retrained between bursts. The slice
cannot retrain by itself, because only the controller can make the DRAM send training bursts.
With a non-zero retrain_interval, the time since training or the last retrain ended is counted in
clk_ctrl cycles, bursts and idle time alike. When it reaches the interval, retrain due (bit 0 of
retrain) is set, and it stays set until a retrain starts. The reset value of 0 turns the flag
off, and writing 0 clears it.

The controller starts a retrain with bit 6 of control while the bus is idle, and then issues
training reads as in training while retrain running (bit 1 of retrain) is set. Every burst in
that time is judged as a training burst, so no other read may be issued until the bit clears.
The start is taken only after a completed training, with no eye scan running and manual mode
off, and is ignored otherwise. A start written while a burst is received waits for the end of
that burst, so that burst is never judged as a tracking read. train_done stays set throughout.

A retrain is a tracking step on the two edges of the trained arc, at the trained Vref code. The
trainer keeps the first and last passing positions of its final phase pass. It reads the eight
positions from the first passing position minus 4 to plus 3, then the eight from the last passing
position minus 3 to plus 4, modulo 32, one training burst each. The new first position is the
start of the passing run that ends the first window, and the new last position is the end of the
run that starts the second. An edge that has moved by up to 3 positions (0.094 UI) either way is
found when the eye is 7 positions or more wide; in a narrower eye both edges can fall in one
window, which then holds no edge of its own, and the retrain falls back to the whole search. The trained position becomes the middle of the two edges, the lower of two middles as in
training, and is applied between bursts. The Vref code is kept, because the ladder is a fraction
of vdd. A step takes 16 bursts.

A window in which that run is empty or fills the whole window holds no edge. The retrain then
goes on to the whole training search from the next burst and sets bit 2 of retrain. That search
ends as training does, with a new trained setting or with cal_fail when no setting passes. A
burst time-out, a saturated loop or the training_timeout, counted from the start of the retrain,
also ends it with cal_fail, so a retrain takes at most 144 bursts and never hangs. After cal_fail
gate_en stays low until calibration or training is started again.

Burst reception
~~~~~~~~~~~~~~~

A rising edge of rd_expect arms the receiver for one burst. gate_en goes high and the FLL holds
its code. The burst must start from the idle high level with the preamble 0000 0110. The first
transition pulls the ring onto the data, and every later transition keeps it there. The
demultiplexer delivers eight bits per clk_rx cycle, deser16 aligns them on the preamble and
cuts burst_words 16-bit words, and the FIFO carries each word to clk_ctrl, where it appears on
word with word_valid. Back-to-back bursts need no idle gap, because the aligner re-arms at the
first 0 after a burst. A burst whose first word does not arrive within acquisition_timeout
cycles of rd_expect, or whose last word does not arrive within as many cycles of the first, sets
burst_timeout. A preamble whose run of 1s before the closing 0 is not two bits long is counted
in status bits 15:8.

trim, phase_sel and vref_code change only between bursts. After a phase_sel change the receive
logic stays in reset for settle_cycles cycles while clk_rx settles.

Eye scan
~~~~~~~~

Writing bit 0 of scan after calibration starts the built-in eye scan. It takes the trained
position and Vref code as its centre and reads one training burst for each of the 64 Vref codes
and, within each, the 32 phase positions (2048 bursts). With bit 1 set it reads only the trained
row and column (95 bursts). A point passes when its burst reads no error, and a burst that times
out counts as a failing point. The width in scan_eye is the longest passing arc of the trained
row on the circular axis, and the height is the longest passing run of Vref codes in the trained
column. The passing positions of the last completed row can be read while the scan runs. While
it runs, the scan's setting replaces the trained one between bursts, and the trained setting
returns when it ends. Through the scan edge_select is high and edge_vref_code stays at the
trained code, also in manual mode, so the edge detector keeps pulling the ring onto the data
while the samplers' Vref moves. The height is that of the data eye at the samplers. It is wider
than the range of Vref codes that the slice reads without error in normal operation, where the
edge detector follows Vref (on the tt model of the lane bench 46 codes against 30), because the
clock recovery needs bits long enough for its pulses. Note that the edge path's own input stage
has an offset of its own against the shared stage, 28 mV rms (6.4 codes) on 11 mismatch seeds in a
review run, which the scan does not trim. On the plan values the ring stays locked with the
samplers at the trained code while the edge code lies within 25 to 41 (trained 33) at tt, 23 to 35
(trained 30) at ss and 28 to 42 (trained 35) at ff, so on a die with more than about 5 codes of
such offset the scan can stop where the clock recovery fails. Centring edge_vref_code before the
scan is not built (``signoff/pending``, scan_edge_centring). A position is nominally 1/32 UI, and the training bench converts a width to
UI with the model's trim delays. A height converts to volts at 0.00625 vdd a code (4.375 mV at
0.70 V). A scan started with the loop unlocked, during
calibration or a retrain, or after cal_fail fails at once. One that loses lock or outlasts training_timeout
fails too, and one with no passing point in the trained row or column ends with its fail flag.

Manual control
~~~~~~~~~~~~~~

With bit 5 of control set, the position and Vref code of the manual register replace the trained
ones, applied between bursts as always. Training and retraining read at the applied setting, so
they must be run with bit 5 clear. The gate override (control bits 3 and 4) drives gate_en
directly and is meant for bench work.

Results
-------

Every transistor figure below comes from the schematic, simulated with estimated wire loads. No
layout has been drawn or extracted. A lane run carries one burst of 127 PRBS7 bits at each
corner, so it shows no low error rate, and ngspice's devices are silent in transient. The model's
error rate is an estimate that assumes ring jitter from the stage's .noise, edge-path jitter from
the edge_path_noise deck, the channel's ISI and untrimmed sampler offsets from fixed seeds. The
Source column says whether a figure comes from the model, the schematic or an extracted layout,
and RTL marks logic run in Icarus. A row that was not measured in the run is marked so, with no
figure.

The edge_path_noise block deck gives the model its edge_path_jitter_ps, the random jitter that
the input stage and the edge detector add to each correction of the ring. Jitter at a threshold
crossing is the node's rms noise over its slope there, and independent shares add root-sum-square.
The input stage's share is its differential output noise at balance from 1 MHz to 1 THz (pad at
Vref behind the driver and termination, Vref from the ladder) over the lowest slope of outp-outn
at a crossing of the input_stage_step pattern through the channel. Each gate from the converter's
inverters to late has its own share: a copy of each kind of gate is held at its switching point
by a DC source, loaded as in the detector, and its .noise above 1/(2 pi^2 t), t its delay (as
ring_stage_noise takes a ring stage's), is divided by the slope of each node of that kind on the
path. The path counted is the one that ends the late pulse, where the ring is released: 19 gates
through the a chain for falling data and 20 through the b chain for rising data, the edge
select's three included, the larger sum taken. The converter's differential amplifier has no
share of its own, and the gated ring's event drivers are left to the ring. In the clean-clone run
of commit 997a9eb (blocks bench, schematic) the deck gave 0.409 ps at tt (0.295 ps input stage,
0.283 ps gates), 0.537 ps at ss (0.314 and 0.435) and 0.390 ps at ff (0.300 and 0.249), against
the plan's 0.2 ps. Before the edge select (hand run at commit 822b180) it gave 0.386, 0.498 and
0.374 ps.

The lane is calibrated as the slice is in service. The lane bench runs the block decks behind the
model at its corner and the clock-path deck, which carries burst A alone through the lane at trim
0. The model's clock-path latency is set from that deck: burst A's mean decision phase in the
model is moved onto the deck's by a change of the model's data delay. macgate_ctrl then
calibrates in Icarus on that model: the FLL on the ring deck's curve, the trainer on the model's
decisions of burst B. The transistor lane reads at the trained position and Vref, and the DAC's
code pins follow the logic's dithered dac_code of each clk_ctrl cycle after training. Beside that
deck a single-burst deck carries burst B alone after 30 UI of idle, at an arrival phase of 0.87 UI,
half a UI from burst B's own, so that it meets a ring that no earlier burst has aligned. gate_en
is low until 0.53 ns before the burst's first bit leaves the DRAM driver, as burst_seq drives
it, and the deck's rxd stream passes the word aligner. prbs7_errors, prbs7_bits_checked and
first_good_bit take the worse of the two bursts, and the bench prints each
burst's own figures (aligned_ for burst B after burst A, free_ for burst B alone). Where the
logic ends in cal_fail, the lane runs at the ring deck's code, held static, and at the Vref and
position that its clock-path deck (burst A at trim 0) gives, so that its rows keep figures, and
lane_codes_from_logic reads 0. The agreement rows compare the model, with its latency set on burst
A, against the lane on burst B. The lane's eye and phase error are taken at the samplers' decision
instants, each clock crossing plus the aperture that the aperture deck measures at the same
corner.

.. results table begin (generated by bench/datasheet_table.py)

This table is generated by ``bench/datasheet_table.py`` from the ``spec/values.csv`` and ``report.json`` of one sign-off run, and the next run will rewrite it. Its figures come from the clean-clone .ci/run of commit eba30cf (99 minutes on 8 cores). That run ended ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 8 16 8 8

   * - Row
     - Limit
     - Worst
     - Corner
     - Other corners
     - Source
     - Status
   * - Channel insertion loss at 7 GHz, 50 ohm ports (``channel_loss``)
     - 7 to 7.5 dB
     - 7.2483 dB
     - tt
     - ss 7.2483, ff 7.2483
     - schematic
     - met
   * - PRBS7 burst of 127 bits after an idle gap, bit errors, transistors, typical (``prbs7_errors_typical``)
     - at most 0 bits
     - 0 bits
     - tt
     - none
     - schematic
     - met
   * - PRBS7 burst of 127 bits after an idle gap, bit errors, transistors (``prbs7_errors``)
     - at most 0 bits
     - 1 bits
     - ss
     - tt 0, ff 0
     - schematic
     - missed
   * - Payload bits compared with those sent, transistors (``prbs7_bits_checked``)
     - at least 127 bits
     - 127 bits
     - tt
     - ss 127, ff 127
     - schematic
     - met
   * - First correct bit of a burst after its first transition, transistors (``first_good_bit``)
     - at most 8
     - 101
     - ss
     - tt 6, ff 0
     - schematic
     - missed
   * - Sampling-phase error against eye centre at the slicer input after training, transistors (``phase_error``)
     - at most 0.12 UI
     - 0.13212 UI
     - ss
     - tt 0.09601, ff 0.1118
     - schematic
     - missed
   * - Energy per bit with ring, DAC and clock buffers, termination apart, transistors (``energy_per_bit``)
     - at most 1 pJ/bit
     - 0.20409 pJ/bit
     - tt
     - none
     - schematic
     - met
   * - Termination energy per bit, reported apart, transistors (``termination_energy``)
     - none
     - 0.22261 pJ/bit
     - ff
     - tt 0.17749, ss 0.13746
     - schematic
     - measured (stretch)
   * - PRBS7 burst, bit errors, worst of the fixed mismatch seeds, transistors (``prbs7_errors_mismatch``)
     - at most 0 bits
     - 74 bits
     - tt
     - none
     - schematic
     - missed
   * - Sampling-phase error against eye centre, worst of the fixed mismatch seeds, transistors (``phase_error_mismatch``)
     - at most 0.12 UI
     - 0.19562 UI
     - tt
     - none
     - schematic
     - missed
   * - Model against transistors, eye width at the slicer input (``eye_width_agreement``)
     - at most 20 %
     - 122.95 %
     - ss
     - tt 10.628, ff 17.084
     - model and schematic
     - missed
   * - Model against transistors, timing margin (``margin_agreement``)
     - at most 20 %
     - 1148.5 %
     - ss
     - tt 17.474, ff 34.205
     - model and schematic
     - missed
   * - Timing margin at an estimated 1e-12 error rate, model (``timing_margin``)
     - at least 0.18 UI
     - 0.25452 UI
     - ss
     - tt 0.295, ff 0.26028
     - model
     - met
   * - Sampling point against eye centre after 64 identical bits at 0.665 V, FLL trained there, 300 ppm residual error, model (``cid64_sampling_error``)
     - at most 0.25 UI
     - 0.19679 UI
     - ff
     - tt 0.17445, ss 0.18115
     - model
     - met
   * - Ring within 300 ppm of 3.5 GHz, time from training start, model with the real logic (``fll_lock_time``)
     - at most 50 us
     - 12.816 us
     - ss temp=105
     - tt temp=0 8.0789, tt temp=105 8.1154, ss temp=0 12.743, ff temp=0 3.3223, ff temp=105 12.703
     - model and RTL
     - met
   * - Ring frequency error 50 us after training start, model with the real logic (``fll_error``)
     - at most 300 ppm
     - 41.755 ppm
     - tt temp=0
     - tt temp=105 14.632, ss temp=0 24.001, ss temp=105 1.8383, ff temp=0 0.30843, ff temp=105 0.75534
     - model and RTL
     - met
   * - Built-in eye scan width against the model's eye (``eyescan_width``)
     - at most 20 %
     - 4.2747 %
     - ff
     - tt 3.5756, ss 0.81762
     - model
     - met
   * - Built-in eye scan height against the model's eye (``eyescan_height``)
     - at most 20 %
     - 1.5245 %
     - ff
     - tt 0.92234, ss 0.85526
     - model
     - met
   * - Self-checking logic bench around the model, failed cases (``logic_failures``)
     - at most 0
     - 0
     - tt
     - none
     - model and RTL
     - met
   * - Logic bench cases run, a calibration that cannot succeed among them (``logic_cases``)
     - at least 6
     - 35
     - tt
     - none
     - RTL
     - met
   * - Outputs unknown after reset, Icarus (``reset_unknowns``)
     - at most 0
     - 0
     - tt
     - none
     - RTL
     - met
   * - Routing violations of the logic, stock OpenROAD flow (``route_violations``)
     - at most 0
     - 0
     - tt
     - none
     - RTL
     - met
   * - Setup slack, slow corner, 5% derate (``setup_slack_slow``)
     - at least 0 ns
     - 0.0024 ns
     - tt
     - none
     - RTL
     - met
   * - Hold slack, slow corner, 5% derate (``hold_slack_slow``)
     - at least 0 ns
     - 0.0483 ns
     - tt
     - none
     - RTL
     - met
   * - Setup slack, fast corner, 5% derate (``setup_slack_fast``)
     - at least 0 ns
     - 0.2994 ns
     - tt
     - none
     - RTL
     - met
   * - Hold slack, fast corner, 5% derate (``hold_slack_fast``)
     - at least 0 ns
     - 0.0196 ns
     - tt
     - none
     - RTL
     - met
   * - PRBS7 at 16 Gb/s, bit errors, transistors, typical (``prbs7_errors_16g``)
     - at most 0 bits
     - none
     - none
     - none
     - none
     - not measured (stretch)
   * - Sampling point after 64 identical bits, supply stepped 35 mV down after training with the FLL held, model (``cid64_supply_step``)
     - at most 0.25 UI
     - 1.0578 UI
     - ss
     - tt 0.31061, ff 0.24553
     - model
     - missed (stretch)
   * - Timing margin after 128 identical bits, model (``cid128_margin``)
     - at least 0.25 UI
     - 0.12485 UI
     - ss
     - tt 0.17363, ff 0.14021
     - model
     - missed (stretch)
   * - Smallest step of the 32-position phase axis, within 10% of 1/32 UI (``trim_step_min``)
     - at least 0.028125 UI
     - 0.027554 UI
     - ss
     - tt 0.029038, ff 0.030005
     - schematic
     - missed
   * - Largest step of the 32-position phase axis, within 10% of 1/32 UI (``trim_step_max``)
     - at most 0.034375 UI
     - 0.054069 UI
     - tt
     - ss 0.052371, ff 0.036428
     - schematic
     - missed
   * - Largest gap on the circular 32-position phase axis (``trim_gap``)
     - at most 0.034375 UI
     - 0.054069 UI
     - tt
     - ss 0.052371, ff 0.036428
     - schematic
     - missed
   * - Ring frequency at one code with PRBS activity on the edge detector against an idle line (``ring_activity``)
     - at most 300 ppm
     - 40.109 ppm
     - ss
     - tt 35.442, ff 24.98
     - schematic
     - met
   * - Demultiplexer setup margin (``demux_setup``)
     - at least 0.3 UI
     - 0.9 UI
     - ss
     - tt 0.97, ff 1.01
     - schematic
     - met
   * - Demultiplexer words carry the bits in order (1 when three words read in order) (``demux_order``)
     - at least 1
     - 1
     - tt
     - ss 1, ff 1
     - schematic
     - met
   * - Demultiplexer hold margin (``demux_hold``)
     - at least 0.3 UI
     - 0.9 UI
     - tt
     - ss 0.9, ff 0.9
     - schematic
     - met
   * - Ring frequency against vdd at a fixed code (``ring_supply``)
     - at most 150 ppm/mV
     - 399.94 ppm/mV
     - ss
     - tt 69.359, ff 30.328
     - schematic
     - missed
   * - Lowest DAC code for 3.5 GHz over the fixed mismatch seeds, transistors (``dac_code_mismatch_low``)
     - at least 200
     - 164.79
     - tt
     - ss 471.28
     - schematic
     - missed
   * - Highest DAC code for 3.5 GHz over the fixed mismatch seeds, transistors (``dac_code_mismatch_high``)
     - at most 820
     - 1116.4
     - ss
     - tt 695.12
     - schematic
     - missed
   * - Smallest DAC current step between adjacent codes into a fixed rail, worst mismatch seed, transistors (``dac_monotonic``)
     - at least 0 LSB
     - -18.81 LSB
     - tt
     - ss -14.449
     - schematic
     - missed
   * - Largest correction of one transition, arrival swept over a ring period in 1/8 UI steps (``gating_correction``)
     - at most 0.5 UI
     - 0.46568 UI
     - ss
     - tt 0.4502, ff 0.44667
     - schematic
     - met
   * - Sampling phase after each transition against the locked phase (``gating_acquired``)
     - at most 0.05 UI
     - 0.076994 UI
     - ss
     - tt 0.046641, ff 0.046608
     - schematic
     - missed
   * - Sampling phases keep their cyclic order through every correction (``gating_order``)
     - at least 1
     - 1
     - tt
     - ss 1, ff 1
     - schematic
     - met
   * - Shortest sampling clock pulse through the corrections (``gating_pulse``)
     - at least 1.5 UI
     - 1.4052 UI
     - tt
     - ss 1.4522, ff 1.5187
     - schematic
     - missed
   * - Shortest sampling clock pulse in the lane over burst B, its first correction in the preamble included (``lane_clock_pulse``)
     - at least 1.5 UI
     - 1.3624 UI
     - ss
     - tt 1.3669, ff 1.5109
     - schematic
     - missed
   * - Shortest sampling-clock interval between corrections, gating deck (``gating_interval_min``)
     - at least 0.95 UI
     - 0.9325 UI
     - ff
     - tt 0.96069, ss 0.94314
     - schematic
     - missed
   * - Longest sampling-clock interval between corrections, gating deck (``gating_interval_max``)
     - at most 1.05 UI
     - 1.0098 UI
     - ff
     - tt 1.0085, ss 1.0041
     - schematic
     - met
   * - Second transitions of a short bit whose correction took the far window, two-edge gating deck (``gating_far_window``)
     - at most 0
     - 9
     - ss
     - tt 0, ff 4
     - schematic
     - missed
   * - Late pulses of the two-edge deck that started no event on any stage, the second transition's window not yet at the event gates (``gating_events``)
     - at most 0
     - 9
     - ss
     - tt 0, ff 3
     - schematic
     - missed
   * - Second transitions of a two-bit run, 1.6 to 2.2 UI after the first at lateness -0.3 to 0.3 UI, whose correction did not take the window two on, two-bit-run deck (``gating_run_window``)
     - at most 0
     - 8
     - ss
     - tt 2, ff 4
     - schematic
     - missed
   * - Capture of one transition to the end of busy after its event starts, so that the second edge of a two-bit run reads the running ring, two-edge deck (``gating_busy``)
     - at most 1.6 UI
     - 1.5685 UI
     - tt
     - ss 1.5078, ff 1.5115
     - schematic
     - met
   * - Falls of busy between a capture and the start of its own event, where a second capture would read the held ring, two-edge deck (``gating_busy_hold``)
     - at most 0
     - 96
     - ff
     - tt 31, ss 0
     - schematic
     - missed
   * - Arrival after the locked phase from which a capture takes the far window, gating deck's sweep; 0.5 UI for windows centred on the locked edge (``window_centre``)
     - 0.4 to 0.6 UI
     - 0.62722 UI
     - ss
     - tt 0.37371, ff 0.62482
     - schematic
     - missed
   * - Slicer transitions with no edge pulse: 1010, isolated bits, PRBS7 through the channel and two short bits of about 0.55 UI (``edge_missed_pulses``)
     - at most 0
     - 0
     - tt
     - ss 0, ff 0
     - schematic
     - met
   * - Shortest bit at the slicer over the PRBS7 burst of the edge deck, its deliberate short bits apart (``edge_shortest_bit``)
     - at least 0.65 UI
     - 0.70779 UI
     - ss
     - tt 0.84011, ff 0.83051
     - schematic
     - met
   * - Width, first position, height and lowest code of the eye scan that differ from the model's own passing settings at the same bursts (``eyescan_logic``)
     - at most 0
     - 0
     - tt
     - ss 0, ff 0
     - model
     - met
   * - Burst B read by the lane model with this corner's block figures, after burst A and alone after idle, worst of 32 arrival phases each (``model_errors``)
     - at most 0 bits
     - 0 bits
     - tt
     - ss 0, ff 0
     - model
     - met
   * - Elapsed time of the blocks bench at one corner (``blocks_elapsed``)
     - none
     - 3746.4 s
     - ff
     - tt 3545.4, ss 3384
     - schematic
     - measured (stretch)
   * - Elapsed time of the lane bench at one corner (``lane_elapsed``)
     - none
     - 4973.5 s
     - ff
     - tt 4573.8, ss 4015.5
     - schematic
     - measured (stretch)

.. results table end

``make datasheet RUN="..."`` rewrites the table above from the ``build/signoff/macgate`` folder
that ``make signoff`` leaves, and RUN must name that run (its commit and command).

Eye scan against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The training bench runs the real ``macgate_ctrl`` in Icarus around each corner's deck-fed model,
the same model on which the lane bench calibrates (ring deck, block decks and the clock-path
latency), and bist_scan reads the trained row and column with the edge path held at the trained
Vref code. The figures below come from the clean-clone run of commit 97a78ff (model with the real
logic). The specification's limit on both errors is 20%. At ss the model passes nowhere, the logic
ends in cal_fail and no scan runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trained position, Vref code
     - 0, 33
     - cal_fail
     - 1, 35
   * - scan width, positions (UI)
     - 26 (0.785)
     - none
     - 23 (0.711)
   * - model eye width (UI)
     - 0.795
     - none
     - 0.746
   * - width error (%)
     - 1.2
     - none
     - 4.6
   * - scan height, codes (mV)
     - 46 (201.3)
     - none
     - 37 (170.0)
   * - model eye height (mV)
     - 202.0
     - none
     - 170.0
   * - height error (%)
     - 0.36
     - none
     - 0.02
   * - scan results that differ from the model's own passing settings
     - 0
     - none
     - 0

Energy per bit
~~~~~~~~~~~~~~

The lane bench measures the slice's supply and the termination's supply apart over burst B, and
the results table gives both per bit. The energy per bit is not broken down by block yet. The
block decks of the blocks bench print each block's own power, each under its own deck's stimulus
rather than the lane's activity, so these figures do not add up to the lane's. The figures below
were printed by those decks in the clean-clone run of commit a35f919 (schematic). No deck prints
the gated ring's own power, and none of these was judged by sign-off.

.. list-table::
   :header-rows: 1

   * - Block deck figure (mW)
     - tt
     - ss
     - ff
   * - input_stage_power_mw
     - 0.942
     - 0.856
     - 1.145
   * - ring_dac_power_mw
     - 0.524
     - 0.489
     - 0.594
   * - clock_trim_power_mw
     - 0.142
     - 0.148
     - 0.163
   * - vref_dac_power_mw
     - 0.061
     - 0.048
     - 0.079
   * - demux_power_mw
     - 0.027
     - 0.025
     - 0.031
   * - sampler_power_mw, one sampler
     - 0.0070
     - 0.0064
     - 0.0079
   * - edge_power_mw
     - 0.071
     - 0.064
     - 0.084

Plots
~~~~~

.. figure:: channel_loss.png

   Insertion loss of the channel between 50 ohm ports, ngspice AC against the ABCD model, and its
   pulse response. Made by ``bench/channel_check.py`` on commit d43d6d5. The channel has not
   changed since.

.. figure:: lane_eye_tt.png

   Slicer input of the transistor lane over burst B's payload, folded on the recovered sampling
   instants, at tt. Schematic, clean-clone run of commit fecf932 (``bench/plots.py``).

.. figure:: phase_trace_tt.png

   First sampling instant after each transition of burst B against the eye centre, model and
   transistors, at tt. Clean-clone run of commit fecf932 (schematic and model).

.. figure:: eye_scan_tt.png

   Full eye scan of 2048 points at tt beside the model's eye. Model with the real logic, made by
   ``python3 bench/eye_scan_plot.py doc/eye_scan_tt.png`` on commit 83092f2, where 139 points
   pass.

.. figure:: training_trace_tt.png

   Calibration of the real logic on the tt model in the lane bench: the ring's frequency (mean
   over 256 clk_ctrl cycles) and dac_code under the FLL, then the phase position and Vref code of
   every training read. Model with the real logic, drawn by ``make training_trace`` from the
   record of a hand run of the lane bench at tt on commit 9fe0b16
   (``signoff sim signoff/macgate.toml lane --corner tt``).

Wire loads doubled
~~~~~~~~~~~~~~~~~~

No analog block is drawn on ASAP7, so every local net carries an estimated wire load of 0.15 fF,
scaled by the corner's cfactor. The table below gives the headline figures at that load (1x) and
with every wire load doubled to 0.30 fF (2x). The report of every row is *Wire loads doubled* in
doc/wire_load.rst.

.. wire load summary begin (generated by bench/wire_load.py)

Generated by ``bench/wire_load.py`` from the make wireload run of 2026-12-23 02:37 UTC on commit 1e03db8 (56 minutes on 8 cores), schematic with estimated wire loads; doc/wire_load.rst has every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
   * - Eye width, transistor lane (UI)
     - 0.777
     - 0.765
     - 0.126
     - 0.065
     - 0.755
     - 0.631
   * - Phase error, transistor lane (UI)
     - -0.065
     - -0.023
     - 0.070
     - -0.160
     - -0.064
     - 0.197
   * - Timing margin at 1e-12, model (UI)
     - 0.327
     - 0.272
     - none
     - none
     - 0.280
     - none
   * - First good bit, transistor lane
     - 1
     - 1
     - 109
     - 129
     - 1
     - 0
   * - Energy per bit, transistor lane (pJ)
     - 0.199
     - 0.206
     - 0.180
     - 0.186
     - 0.241
     - 0.251
   * - Ring DAC code for 3.5 GHz
     - 429.9
     - 518.7
     - 814.6
     - 1014.5
     - 209.1
     - 262.3
   * - Ring at DAC code 200 (GHz)
     - 2.888
     - 2.727
     - 2.421
     - 2.256
     - 3.469
     - 3.299
   * - Ring at DAC code 820 (GHz)
     - 4.339
     - 4.090
     - 3.507
     - 3.281
     - 5.249
     - 4.989

.. wire load summary end

Open rows
---------

The rows below are not met and are listed in ``signoff/pending``. The figures come from the
clean-clone run of commit 1c6f2fb, and for the lane rows from those of commits 8540e9c and
cb0dd09, which gave the same lane figures (schematic, and the model where the row is the
model's). Burst B after burst A reads without an error at tt,
ss and ff. At ss burst B alone after idle, met by the free-running ring, is read with an error,
and the transistor eye at the samplers (0.316 UI, 0.026 UI on its right side) leaves no 0.18 UI
timing margin, although the model's timing_margin row reads 0.255 UI there.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row
     - Worst figure
     - Cause
   * - prbs7_errors, first_good_bit
     - 1 error and first good bit 101 at ss, burst B alone after idle at 0.87 UI (none at tt and ff)
     - a 1.58 UI sampling interval that the next 0.48 UI interval takes back: at a bit of 0.75 UI the selection latch's complement output changes after the second start, so the first window's event holds its stage 0.24 UI longer (design review P9)
   * - phase_error
     - 0.132 UI at ss against 0.12 (0.096 at tt, 0.112 at ff)
     - burst B after burst A reads without an error at ss; the model that the logic trains on does not take in the ss two-edge deck's lost events
   * - prbs7_errors_mismatch, phase_error_mismatch
     - 74 errors and 0.196 UI (seeds 11 to 14: 67, 65, 74, 62 errors)
     - the DAC's range and the replica rail's offset under mismatch (design review T4, C8)
   * - dac_code_mismatch_low, dac_code_mismatch_high
     - 164.8 at tt and 1116.4 at ss against codes 200 to 820
     - the sources near weak inversion and the offsets of the rail copies and the bias loops
   * - dac_monotonic
     - -18.8 LSB at tt, -14.4 LSB at ss
     - unit carries under mismatch: a unit and the binary sources spread by several LSB each
   * - eye_width_agreement, margin_agreement
     - 123% and 1148% at ss (10.6% and 17.5% at tt, 17.1% and 34.2% at ff)
     - the model takes one mean busy tail and none of the lost events of 0.6 UI pairs
   * - trim_step_min
     - 0.0276 UI at ss against 0.0281 UI (0.0289 at tt, 0.0300 at ff)
     - one restoring stage before the split
   * - trim_step_max, trim_gap
     - 0.054 UI at tt against 0.0344 UI
     - the half-UI stage reads the restoring stage's skewed edges
   * - ring_supply
     - 400 ppm/mV at ss against 150 ppm/mV
     - the master rail moves with the supply through the reference loop's diode
   * - gating_acquired
     - residual 0.077 UI at ss against 0.05 UI (0.047 at tt and ff)
     - the dense data at ss; the sweep is corrected to 0.027 UI
   * - gating_far_window, gating_events
     - 9 of 27 pairs and 9 of 99 late pulses at ss, 4 and 3 at ff (0 at tt)
     - the selection latch still holds the first window when a 0.6 UI pair's second start comes
   * - gating_run_window
     - 8 of 28 two-bit runs at ss, 4 at ff, 2 at tt
     - the second edge of a 1.6 UI run takes the near window; not traced at tt
   * - gating_busy_hold
     - 96 dips of busy at ff, 31 at tt (0 at ss)
     - the handover from the capture's leg of busy to the late pulse's leg
   * - window_centre
     - 0.374 UI at tt, 0.627 at ss, 0.625 at ff against 0.4 to 0.6
     - capture and release paths not matched gate for gate
   * - gating_pulse, lane_clock_pulse
     - 1.405 and 1.362 UI against 1.5 UI
     - forces of up to 0.63 UI where the boundary sits at 0.37 or 0.63 UI
   * - gating_interval_min
     - 0.933 UI at ff, 0.943 at ss against 0.95 UI
     - not traced yet

Three attempts of the per-stage event design are recorded in *Design failures*.

Not built yet
-------------

The following parts of the specification have not been built, and nothing in this datasheet
stands in for them.

* The release check. ``signoff run --release`` has not been run, and it cannot pass while any
  row above is open.
* The 16 Gb/s lane (stretch row prbs7_errors_16g).
* Centring of the edge path's own Vref before an eye scan, which its untrimmed offset needs on a
  real die (scan_edge_centring).
* The window boundary centred over the corners (design review C2), and copy amplifiers or a
  per-die calibration that hold the replica rail to the ring rail (C8). The spread that the
  latter leaves is measured by ``make replica_mismatch`` (*Replica rail mismatch*).
* A start-up path that brings the DAC and ring to their operating point within 200 ns of a
  supply ramp. The start-up deck is built (``make startup``) and reads the ring 50.3% low at tt.
* Tracking rails against the drift of the trained point (*Sampling drift after training*).
  Retraining is built, but no bench has retrained the transistor lane at a moved condition.
* The planted fault in a circuit that moves a row of the model. Every row of the model has no
  figure or fails at ss while the ss ring does not lock, so no fault can yet turn a passing row
  of the model into a failing one. The faults in the logic, in the flow's inputs and in the
  demultiplexer's bank wiring (row demux_order) are built.

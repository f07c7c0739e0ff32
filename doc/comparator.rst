Comparator design note
======================

The comparator decides the sign of the difference between the two top plates of the capacitor array. Three
preamplifier stages with output offset storage drive the StrongARM latch of ``doc/latch.rst``, as in section 3.2.2
of "14-Bit Fully Differential SAR ADC with PGA Used in Readout Circuit of CMOS Image Sensor". You draw it with
``chutile.blocks.comparator.comparator()``, and ``make`` writes ``build/gds/comparator.gds`` and
``build/spice/comparator.spice``.

Operation
---------

While RESET is high, the top plates of the array hold the first stage's inputs at VCM, and reset switches hold the
inputs of the second and third stages and of the latch at VCM. Each switch is an nfet on RESET beside a pfet on
RESETB, which an inverter in the bias block makes from RESET. Each stage then amplifies its own offset onto the
coupling capacitors that follow it, and that charge stays when RESET falls, so the offset of each stage is
cancelled at the next stage's input. The preamplifier is not reset between the bits of a conversion.

STROBE's rising edge fires the latch, and the RS latch holds the decision until the next strobe. OUTP goes high when
INP is above INN. In the front end INP is the negative top plate, so that OUTP high keeps the tested bit.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential input, the top plates of the array
   * - VCM
     - input
     - Reset level of the inner stage inputs, 0.9 V
   * - IBIAS
     - input
     - Bias current, sunk into an nfet diode, 5 uA times ``ibias_scale``
   * - RESET
     - input
     - High: offset storage
   * - STROBE
     - input
     - Rising edge fires the latch, low resets it
   * - OUTP, OUTN
     - output
     - Decision held until the next strobe
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Circuit
-------

Each stage is an nfet pair that steers its tail current into diode-connected pfet loads. Beside each load a
starving pfet on the bias PB carries half of that side's current, so the diode carries the other half and the gain
rises by about the square root of two (equation 27 of the reference). The tail is a mirror of IBIAS. Two
diode-connected nfets between the outputs, one each way, conduct only when the outputs are more than a threshold
apart. They do not touch the small signal, but they stop the off side of a stage from charging to VDD after a
full-scale decision, which would take longer to discharge than the half clock allows.

Each stage drives the next through MIM coupling capacitors, bottom plate on the driving output and top plate on the
next stage's gate. The first stage also has an explicit MIM load of 0.6 pF on each output, bottom plate on the
output and top plate on VSS. The bias block sinks IBIAS into an nfet diode, whose mirror leg feeds the pfet diode
that sets PB, and its inverter makes RESETB. Every nfet unit carries 2.5 uA and every pfet unit of the starving
mirrors 2.5 uA at ``tt``.

.. list-table:: Devices, each side of a stage where the row says so
   :header-rows: 1

   * - Device
     - Stage 1
     - Stage 2
     - Stage 3
   * - Input nfet, each side
     - 32 um in 8 fingers, L 0.5 um
     - 4 um in 2 fingers, L 0.3 um
     - 2 um in 2 fingers, L 0.15 um
   * - Diode pfet, each side
     - 1.2 um in 2 fingers, L 0.5 um
     - 1 um in 2 fingers, L 0.5 um
     - 1 um in 2 fingers, L 0.5 um
   * - Starving pfet, each side, units of 2 um by 1 um
     - 4
     - 2
     - 2
   * - Tail nfet, units of 2 um by 1 um
     - 16 (40 uA)
     - 6 (15 uA)
     - 6 (15 uA)
   * - Clamp nfets, each way, L 0.15 um
     - 2 um
     - 1 um
     - 1 um
   * - Reset switch of the stage's own input, each side
     - none, the array holds them
     - nfet 8 um in 4 fingers, L 0.15 um, and pfet 12 um in 4 fingers, L 0.18 um
     - as stage 2

The latch's inputs have reset switches of the same sizes, drawn in the latch. Each reset
switch belongs to the stage or latch whose inputs it holds, so that the floating wire between a coupling capacitor
and the gates that it drives stays inside that part.

The bias block has an IBIAS diode of 2 nfet units, a mirror leg of 2 units into PB, and a PB diode of 2 pfet units,
each split into one-finger devices, one on either side of the axis. Its inverter of RESET is a 0.42 um nfet and a
0.84 um pfet on either side, L 0.15 um. The input pair of the latch is 4 um, as in ``doc/latch.rst``.

Reset switches
^^^^^^^^^^^^^^

A reset switch passes VCM, 0.9 V, halfway between the rails. It must bring its node there from any level within
one RESET of three clocks less a quarter, 1.02 us, and stay off while the node swings after a full-scale decision,
from about 0.65 V to 1.55 V, at every supply and temperature. The architecture allows only the kit's 1.8 V nfet and
pfet (Chutile architecture, "Process and supplies").

At 1.62 V neither device has much gate drive at VCM. An nfet on RESET has 0.72 V from gate to source with 0.9 V of
source-to-bulk bias, and a pfet on RESETB has 0.9 V with 0.72 V of bulk bias. So each switch is both. The nfet pulls
an input below VCM up with the input as its source, the pfet pulls an input above VCM down in the same way, and
near VCM the nfet's 2 um fingers carry most of the conductance at slow process and -40 C. An nfet of two 2 um
fingers alone reads 410 kohm there, against 50.8 Mohm for one of 0.42 um, far more than the ratio of widths.
Either device alone moves the inputs apart from one conversion to the next, since it pulls one way far harder than
the other.

The pfet is 0.18 um long. A pfet of two 2 um fingers 0.15 um long leaks 19 nA at fast process and 125 C from an
input at 1.55 V with its gate at VDD, and the stored offsets then follow the last full-scale decision. The switch as
drawn, with 12 um of pfet 0.18 um long, leaks 0.26 nA from 1.5 V.
Four fingers a device, rather than two, bring the latch's inputs within 1.3 mV of VCM at the end of RESET at slow
process, 1.62 V and -40 C, against 7.8 mV, at the cost of about a tenth of the gain to the latch's input (section
"Steps tried for the gain").

.. list-table:: Resistance 50 mV below and above VCM at 1.62 V, from ``python3 benches/reset_switches.py``
   :header-rows: 1

   * - Switch
     - ss, -40 C
     - ss, 125 C
     - tt, -40 C
     - ff, 125 C
   * - nfet 0.42 um, L 0.15 um
     - 50.8 / 438000 kohm
     - 731 / 2303 kohm
     - 4065 / 24636 kohm
     - 62.8 / 142 kohm
   * - pfet 0.42 um, L 0.15 um
     - 3369 / 1105 kohm
     - 68.0 / 51.4 kohm
     - 672 / 250 kohm
     - 27.7 / 23.5 kohm
   * - The reset switch
     - 172 / 266 kohm
     - 3.2 / 2.8 kohm
     - 53.6 / 96.6 kohm
     - 1.3 / 1.4 kohm

The same script prints the open switch's
leakage at fast process, 125 C and 1.62 V: 3.1 pA from an input at 1.2 V, 258 pA at 1.5 V, 6.8 nA at VDD and
124 nA at 1.75 V, which the latch's inputs reach for a moment as the latch fires in a run on the schematic. ``tests/test_reset_switches.py``
holds the 172 kohm against the first 2 ns of a 215 fF node through the switch (2.49 mV against the 2.70 mV that the
resistance gives) and the 258 pA against an open switch lowering 100 fF for 1 us (2.35 mV against 2.58 mV).

With 172 kohm below VCM and 266 kohm above it, and the second stage's input of about 240 fF (the 198 fF coupling
capacitor, the gate, 21.3 fF of wiring and the switch's own diffusion), the time constant is 41 ns to 64 ns, 16 to
25 of them in a RESET. The bench ``conversions`` below runs every corner at 1.62 V with IBIAS
x0.8 and at 1.98 V with IBIAS x1.2, at -40 C and 125 C. Every decision is right at all twelve points. At slow
process, 1.62 V and -40 C the inner inputs end each RESET within 1.3 mV of VCM, and at the other eleven points within
0.04 mV.

The comparator misses its noise row at two crossings. At fast process, 125 C, 1.62 V and IBIAS x0.8 the S-curve of
2982 decisions gives 152.2 uV against the 150 uV of the row ``noise_fast_hot``, and ``.noise`` predicts 153.7 uV
(section "Noise at the crossing"). The noise also misses at slow process, 125 C, 1.62 V and IBIAS x0.8 with the
kit's low passives. No noise bench of the project runs at that point.

.. list-table:: MIM capacitors, each side, from the kit's 2 fF/um2 and 0.15 fF/um of edge
   :header-rows: 1

   * - Capacitor
     - Size
     - Value
     - Next input it drives
   * - First-stage load
     - 10 um by 29.5 um
     - 601.9 fF
     -
   * - First coupling
     - 10 um by 9.6 um
     - 197.9 fF
     - stage 2, 4 um by 0.3 um
   * - Second coupling
     - 8.5 um by 8.5 um
     - 149.6 fF
     - stage 3, 2 um by 0.15 um
   * - Third coupling
     - 7 um by 6.9 um
     - 100.8 fF
     - latch, 4 um by 0.15 um

Magic's extraction adds about 6 % to each MIM, the met4 of the top plate over the capm.

Sizing at ss_hot
----------------

The architecture's targets are a first-stage gain of at least 5 and a first-stage time constant of at most 20 ns at
``ss_hot``. The gain is gm of the input nfet over the conductance at the output. The operating point at
``ss_hot`` (one ngspice ``.op`` of the schematic, first stage) is:

.. list-table:: First stage at ss_hot, schematic
   :header-rows: 1

   * - Quantity
     - Value
   * - Current of one input nfet
     - 15.3 uA
   * - Current of one diode and one starving pfet
     - 7.3 uA and 8.0 uA
   * - gm of one input nfet
     - 262 uS
   * - gm of one diode and one starving pfet
     - 39.0 uS and 70.6 uS
   * - Output and tail node
     - 0.51 V and 0.27 V

The gain is 262 / 39.0 = 6.7 before the output conductance of the devices, and the gain bench measures 6.03. The
time constant is the output capacitance over the output conductance: about 0.68 pF (0.6 pF of load, the coupling
capacitor in series with the next gate, the fringe of the MIM and 66 fF of extracted wiring and junctions) over
262 uS / 6.03 = 43 uS, which is 15.6 ns. The gain bench measures 18.5 ns on the extracted comparator.

Noise budget at ss_hot, by hand
-------------------------------

The figures use kT at 398 K, a noise factor gamma of 2/3, the gm above, the first stage's gain of 6.03 and time
constant of 18.5 ns, and the extracted wiring on each node. The section "Noise, measured" below gives the bench's
figures beside these.

.. list-table:: Input-referred noise at ss_hot
   :header-rows: 1

   * - Term
     - How
     - Noise
   * - First stage, amplify phase
     - 8 kT gamma (1 + (39.0 + 70.6) / 262) / 262 uS, over a bandwidth of 1 / (4 x 18.5 ns)
     - 46 uV
   * - First stage, sample stored at reset
     - 2 kT gamma x 1.42 / (6.03 x 0.87 pF)
     - 45 uV
   * - Reset switch on the first coupling capacitor
     - 2 kT / 0.24 pF, over the first gain
     - 36 uV
   * - Second stage, amplify phase
     - Its own 38 fF node and gain of 5.57, over the first gain
     - 37 uV
   * - Second stage, sample stored at reset
     - Its 178 fF node at reset, over the first gain
     - 17 uV
   * - Reset switch on the second coupling capacitor
     - 2 kT / 176 fF, over both gains
     - 7 uV
   * - Total
     - Added in power
     - 84 uV

The binding limit is 150 uV. With the array's sampled noise of 60 uV at ``ss_hot`` the total is 103 uV, just above
the 100 uV of the stretch row.

Offset budget at ss_hot, by hand
--------------------------------

Offset storage cancels the offset of each stage. What is left is the latch's offset divided by the whole gain, and
the charge that the reset switches inject unequally.

.. list-table:: Residual offset at ss_hot
   :header-rows: 1

   * - Term
     - How
     - Sigma
   * - Latch
     - 16.3 mV sigma of the extracted latch (latch design note, "Offset") over a gain of 91.4
     - 0.18 mV
   * - Reset switches of the first coupling capacitors
     - Channel charge of each device, 8 um x 0.15 um with a threshold sigma of 3.1 mV for the nfet and 12 um x
       0.18 um with 2.3 mV for the pfet, at 8.4 fF/um2, half into 0.2 pF, over the first gain, the two added in
       power. The sigma takes the nfet's 3.4 mV um over the root of the area for both, since no run here reads
       the pfet's own
     - 21 uV
   * - Total
     -
     - 0.18 mV, 0.54 mV for three sigma

The binding limit is 2 mV for three sigma over 40 samples, and 2 mV for every sample. The section "Offset, measured"
below gives the bench's figures.

Current budget at ss_hot
------------------------

.. list-table:: Current at ss_hot, ibias_scale 0.8
   :header-rows: 1

   * - Branch
     - Current
   * - First stage tail, 16 units
     - 32 uA
   * - Second and third stage tails, 6 units each
     - 24 uA
   * - PB mirror leg
     - 4 uA
   * - IBIAS
     - 4 uA
   * - Sum
     - 64 uA
   * - Decision bench, VDD and IBIAS at 2.7 MHz
     - 65.9 uA

Recovery after full scale
-------------------------

A full-scale input drives the off side of the first stage towards VDD, since nothing sinks its starving current.
When the next input has the opposite sign, that side can only discharge with the current that its input nfet takes
beyond the starving current, which is the diode's share. With about half of the current in the diode that is
7.3 uA at ``ss_hot``. The clamps hold the outputs within about 0.8 V of each other.

These steps were recorded, each in plain ngspice on the schematic with the corner's models, or with ``signoff
sim`` where marked:

1. First sizes: input nfets of 8 um, tail units of 1 um, starving pfets carrying 75 % of the current, no clamps.
   Both 1 mV decisions came out wrong at ``tt``: the off side of the first stage sat at VDD and discharged with
   about 4.5 uA, and the tail was in its linear region.
2. Input nfets of 32 um and tail units of 2 um: right at all three corners. At slow process, 1.62 V and -40 C the
   first stage's output reached only 19 % of its settled value before the strobe. Clamps on every stage raised that
   to 94 %.
3. ``signoff sim`` on the extracted comparator at ``ss_hot``: both 1 mV decisions wrong, with the first stage 25 %
   slower than on the schematic. Starving at 50 % with a narrower diode keeps the gain and doubles the current that
   discharges the off side. All three corners then decided right.
4. The extracted gain was 20 % to 31 % below the schematic's, from the wiring of the floating inputs. The second
   and third coupling capacitors went from 100 fF and 50 fF to 150 fF and 100 fF, and the diode of the first stage
   from 1 um to 1.2 um, which brought the time constant at ``ss_hot`` from 19.8 ns to 18.5 ns.

No equalisation of the stage outputs is needed. The architecture allows it while STROBE is low, but it would undo the
stored offset for as long as the stage takes to settle again.

Layout
------

The comparator is drawn in the front end's column, 35.4 um wide and 171.3 um tall. The parts are stacked up the
vertical axis x = 0: the first stage at the bottom, so that INP and INN face the array below, then each later stage, then the
latch and the bias block at the top.

.. list-table:: Parts from the lower edge up
   :header-rows: 1

   * - Part
     - What it holds
   * - First stage
     - Core with the INP and INN pads 0.9 um above the lower edge, with only the VSS and IBIAS tracks below
       them, then the 0.6 pF loads, then the first coupling capacitors
   * - Second stage
     - Core with its input reset nfets outermost in the line of the clamps and its reset pfets outermost in its n
       well, then the second coupling capacitors
   * - Third stage
     - Core with its reset switches as in the second stage, then the third coupling capacitors
   * - Latch
     - StrongARM and RS latch with its input reset nfets outermost in the line of the cross-coupled nfets and its
       reset pfets outermost in its n well
   * - Bias block
     - IBIAS diode, mirror leg and PB diode, and the inverter that makes RESETB, half of each on either side of
       the axis

Each side's capacitors stand in one column 2.9 um from the axis, 1.2 um apart, and the coupling capacitors lie on
top of their stage, under the part that they drive. A coupling capacitor's top plate bar runs from its via towards the axis
alone, and the spine from there lands on the input pad of the next part a few microns above. Each input pad reaches
4.5 um from the axis. The second stage and the latch are placed mirrored, so that each side's signal stays on its
own side from the input to the latch.

The right half of every part is the left half mirrored with the nets of the two sides swapped, and so is the whole
comparator, the bias block included. Only the bridges that join twin nets across the axis differ.
``tests/test_comparator.py::test_halves_mirrored`` checks it. Each stage's transistors sit in a p tap ring on VSS
(the nfets, the input pair among them) and an n tap ring on VDD, as in the latch.

Each reset switch has VCM at both ends of its row and the held input between every other pair of fingers. VCM and
RESETB run on tracks above each n tap ring, beside the reset pfets, and RESET on a track below each p tap ring.

Every part offers met2 pads outside its rings as its terminals. The nets that run the whole height (VDD, VSS,
IBIAS, PB, RESET, RESETB, VCM and STROBE) have pads 17.5 um either side of the axis, so that spines beside the capacitor
columns can land on them. The router joins the parts' pads with met3 spines and met4 bridges, keeping capm.11 to
every capm and off the capacitors' met4. It plans the left half and draws its mirror image.

.. list-table:: Layout figures, from ``signoff run signoff/sar_frontend.toml --only drc,lvs,pex`` on this revision
   :header-rows: 1

   * - Figure
     - Value
   * - Drawn box
     - 35.4 um by 171.3 um
   * - Area that LVS reports, ``comparator.area_um2``
     - 6069.2 um2
   * - Extracted wiring, ``comparator.wiring_fF``
     - 764.9 fF
   * - Wiring on each first-stage output
     - 65.4 fF
   * - Wiring on the second, third and latch inputs
     - 21.3, 18.6 and 17.0 fF
   * - The same, besides the coupling to the output that drives the node
     - 12.4, 11.8 and 12.3 fF
   * - Wiring on RESETB, of which to PB and to VCM
     - 77.4 fF, 6.4 fF and 31.2 fF
   * - Wiring on RESET
     - 74.6 fF

The parts' pads span 35 um. A met3 spine of VDD from the first stage to the third runs just outside them on either
side, which makes the cell 0.43 um wider.
Each wiring figure is equal on both sides within 0.05 fF. Building the comparator takes about 10 s.

Steps tried for the gain
^^^^^^^^^^^^^^^^^^^^^^^^

The extracted gain to the latch's input falls short of the schematic's because each floating input carries wiring
to other nets, and the coupling capacitor and that wiring divide the stage's output. Each step below was built,
extracted and run in ``comparator_gain`` at the three corners, and each ratio is over the schematic of the 47 um
layout, 165.8, 126.1 and 204.8. The capacitors 1.2 um apart instead of 1.5 um brought the height back under
167.6 um and left the gain as it was.

.. list-table:: Extracted gain to the latch's input over the schematic's, tt / ss_hot / ff_cold
   :header-rows: 1

   * - Step
     - Ratio
     - Kept
   * - Layout 47 um wide
     - 0.81 / 0.86 / 0.75
     -
   * - Reset switches moved to the inputs that they hold, capacitors stacked above their stage, 35 um wide
     - 0.853 / 0.898 / 0.795
     - yes
   * - A free track between each stage's input pad and the tracks across, STROBE moved off the latch input's track
     - 0.858 / 0.902 / 0.800
     - the latch's tracks only
   * - Each coupling capacitor's top bar from its via towards the axis only
     - 0.864 / 0.909 / 0.807
     - yes
   * - Input pads of the later stages 4.5 um from the axis instead of the ring's edge
     - 0.869 / 0.912 / 0.814
     - yes
   * - The stages' reset switches as one centre row below the tail
     - 0.866 / 0.913 / 0.808
     - no, the area grew to 5954.6 um2 for nothing
   * - The latch's reset switches as one centre row below its tail
     - 0.875 / 0.917 / 0.819
     - until the reset pfets
   * - Capacitors and parts 1.2 um apart instead of 1.5 um
     - 0.875 / 0.917 / 0.820
     - yes
   * - Reset switches as an nfet of two 2 um fingers beside a pfet of two 3 um fingers, of the architecture's
       devices
     - 0.780 / 0.815 / 0.732
     - no, the latch's inputs ended RESET 7.8 mV from VCM at slow process, 1.62 V and -40 C
   * - The same switches with four fingers each
     - 0.703 / 0.725 / 0.666
     - yes

Over the schematic of this revision, 150.7, 109.8 and 198.5, the ratio is 0.774, 0.833 and 0.687, so the target
of 0.9 is missed at every corner. The second and third stages' extracted gains, 6.12 and 4.50 at ``tt``, are 0.6 %
and 0.7 % above the schematic's, so the loss is at the floating inputs. Each of them carries its coupling capacitor,
the next gates, the reset switch's drain diffusion and wiring. Magic's extraction of the latch's input gives
12.3 fF of wiring to other nets besides 4.7 fF to the third stage's output, about a tenth of the 100 fF coupling
capacitor.

The netlister writes a row of N fingers as one device of N times the finger width with nf = N, while Magic extracts
N devices of one finger each, and the kit's models do not give the two the same current at the slow and fast
corners. On the layout with the reset nfets, a schematic with every device split into one-finger devices gave 165.8,
131.0 and 194.4, and over it the ratio was 0.875, 0.883 and 0.863, the same wiring loss at each corner. Its
``gain1`` equalled the extracted 7.668 at ``ff_cold``, where the netlist as written gave 7.699.

Benches
-------

``decision`` holds the comparator with 2.7 pF on each input, driven from a bottom-plate source through 4.4 kohm,
which settles the top plate with the array's time constant of 12 ns. After a reset it steps the input -FS, +1 mV,
+FS, -1 mV, each at the falling edge of STROBE, half a clock before the strobe that decides it. It prints ``t_ns``,
strobe to the held output crossing half supply for the slower 1 mV decision, ``wrong``, and the current from VDD and
IBIAS over the four decisions (``idd_uA``, ``ibias_uA``, ``current_uA``). Rows ``decision`` and ``recovery`` read
it.

``conversions`` holds the same input network and clock. It takes its operating point with RESET low, so that no
switch has set the floating inner inputs, as at power-up, and then runs three conversions back to back. Each is a
RESET of three clocks less a quarter and seven decisions, +1 mV, -FS, +1 mV, +FS, -1 mV, -FS and +FS, each input
half a clock before its strobe. It prints each inner input's level 1 ns before each RESET falls (``g2p_V_reset1``
to ``g4n_V_reset3``), ``reset_error_mV``, the furthest of them from VCM, ``wrong``, and ``t_ns``, the slowest 1 mV
decision after full scale of the other sign, timed as ``decision`` times it. A 1 mV decision with no edge to time
counts the whole half clock, 185.2 ns. The project's rows ``conversions`` (no wrong decision) and
``conversions_decision`` (at most 20 ns, the limit of ``decision``) run it at every corner at 1.62 V with IBIAS
x0.8, and the rows ``conversions_high_supply`` and ``conversions_decision_high_supply`` at 1.98 V with IBIAS x1.2,
as the specification's corners have the bias follow the supply. Each runs at -40 C and 125 C, twelve runs in all of
about 100 s each on the extracted comparator.

.. list-table:: What ``tests/test_conversions.py`` runs, at tt, 1.8 V, 27 C and IBIAS x1.0
   :header-rows: 1

   * - Case
     - Figure
   * - The bench through ``signoff sim``
     - ``t_ns`` 0.496 ns, within 10 % of the decision bench's 0.500 ns
   * - The first +1 mV input turned to -1 mV, one conversion
     - ``wrong`` 1
   * - INP and INN swapped, one conversion
     - ``wrong`` 7, ``t_ns`` 185.2 ns
   * - Either timed input at 0.1 mV, one conversion
     - ``t_ns`` 0.752 ns and 0.754 ns
   * - VCM raised by 50 mV, one conversion
     - every level 0.950 V, ``reset_error_mV`` 50.0
   * - The transient cut after one conversion
     - an error line

``comparator_gain`` resets the comparator, steps the input by 0.2 mV and prints the settled gain of each stage
(``gain1``, ``gain2``, ``gain3``), the gain from the input to the latch's input (``gain``) and the first stage's time
to 63 % of its settled output (``tau1_ns``). It is a design bench, not a row. ``make comparator-benches`` runs both
at every corner.

``noise`` is a script, ``benches/noise.py``, that holds the comparator with the decision bench's top-plate load. It
runs in three steps:

1. ``.noise`` in the amplify phase (RESET low, the floating inputs of the later stages held at VCM through 1 Gohm
   for the operating point) gives the noise at the latch's input. Divided by the gain from the input to there, it is
   the amplify term.
2. ``.noise`` in the storage phase (RESET high) gives the noise across each pair of coupling capacitors, which RESET's
   falling edge freezes. Divided by the gain from the input to the stage output that drives them, each is a stored
   term.
3. A transient of repeated cycles, each a reset and one decision at the real half clock, at seven levels from -1.8
   to +1.8 times the predicted sigma. A source in series with the inputs carries the amplify term as white noise
   over the bandwidth that the ``.noise`` gain gives, Gaussian samples every 5 ns joined by straight lines as
   ngspice's trnoise makes them. The stored terms come as one held Gaussian sample a cycle. The script draws both
   from a fixed seed for each run. A probit fit of the fraction of ones gives ``vn_uV`` and its
   standard error ``vn_error_uV``. A cycle lasts 320 ns: RESET high for 105 ns, the input 5 ns after it falls, and
   the strobe 185 ns later, the half clock on the 5 ns grid of the trnoise samples.

Both ``.noise`` runs integrate from 30.7 kHz, 1 / (2 pi T), where T is the time from the end of RESET to the
fourteenth decision of a conversion. Offset storage removes the noise below that. Each term is split by the devices
that make it, each stage and each reset switch, and the device terms must add up to ngspice's total within 1 %.
The bench prints ``total_uV``, ``vn_uV`` added in power to the array's sampled kT/C of 2.54 pF a side at the
corner's temperature, for the stretch row ``noise_total``.

``signoff run`` and ``signoff sim`` make 100 decisions a level, 700 in all, which give sigma to about 6 %.
``make noise-long`` makes 430 a level in seven runs at once at every corner, for sigma to 3 %.

These were found while the bench was written:

* ngspice's trnoise draws other samples in every run of the same deck, with ``.option seed=1`` in the deck and
  ``set rndseed=1`` in ``.spiceinit`` alike, so the S-curve of a trnoise source is not repeatable. The script draws
  the samples itself.
* ngspice stops with a time step too small where a clock edge meets a trnoise breakpoint, so every edge sits half a
  noise sample off that grid.
* A ``trrandom`` source stops ngspice in the same way at each of its steps.
* The transient runs at reltol 1e-4, as the offset bench does. With the same draws, 700 decisions at ``ss_hot`` gave
  118.2 +- 7.1 uV at reltol 1e-3, 125.7 +- 7.6 uV at 1e-4 and 126.6 +- 7.7 uV at 1e-5.

``offset`` holds the decision bench's input network and clock. After one reset it makes a binary search of the
input over +-8 mV in 12 decisions in one transient, as in a conversion: the control loop stops at each falling edge
of STROBE, reads the held decision, sets the next input and resumes. The final step is 4 uV. It prints ``vos_mV``,
the input INP minus INN at which OUTP turns high, and ``vos_abs_mV``. An offset beyond the range reads the whole
range with its sign, so it fails both rows. It runs at reltol 1e-4, since at 1e-3 the offset moved by up to 35 uV
between a maximum step of 1 ns and 0.1 ns. ``make offset-benches`` runs it over 40 samples at every corner.

Figures
-------

.. list-table:: Comparator, no mismatch, extracted (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit or target
   * - Decision time ``t_ns``
     - 0.500 ns (0.352)
     - 0.615 ns (0.420)
     - 0.368 ns (0.210)
     - at most 20 ns
   * - Wrong decisions ``wrong``
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0
   * - Current from VDD and IBIAS ``current_uA``
     - 81.5 uA (81.4)
     - 65.9 uA (67.4)
     - 97.1 uA (94.3)
     - under 100 uA at tt and 125 uA at ff_cold
   * - First-stage gain ``gain1``
     - 7.06 (7.06)
     - 6.03 (6.01)
     - 7.67 (7.70)
     - at least 5 at ss_hot
   * - Second and third stage gains
     - 6.12, 4.50 (6.09, 4.47)
     - 5.57, 4.31 (5.40, 4.19)
     - 6.60, 4.78 (6.84, 4.99)
     -
   * - Gain to the latch's input ``gain``
     - 116.6 (150.7)
     - 91.4 (109.8)
     - 136.4 (198.5)
     - about 125
   * - Extracted over schematic gain
     - 0.774
     - 0.833
     - 0.687
     - at least 0.9
   * - First-stage time constant ``tau1_ns``
     - 13.4 ns (11.9)
     - 18.7 ns (16.3)
     - 9.8 ns (8.9)
     - at most 20 ns at ss_hot

The figures come from ``signoff sim signoff/sar_frontend.toml decision comparator_gain --corner tt,ss_hot,ff_cold``
on this revision, the schematic's from the same command with ``--schematic``. A run of the decision bench takes
about 25 s on the extracted comparator and 10 s on the schematic, one corner a run. The section "Steps tried for
the gain" explains the ratio row and gives it over a schematic of one-finger devices too.

At slow process, 1.62 V, -40 C and IBIAS x0.8 the extracted comparator decides all 21 decisions of ``conversions``
right, and its slowest 1 mV decision takes 0.770 ns. Its inner inputs end each RESET within 1.3 mV of VCM there, the
first RESET from power-up included. Over the twelve runs of the four conversions rows, no decision is wrong, the
slowest 1 mV decision takes 0.295 ns to 0.770 ns, and at the other eleven points every inner input ends every RESET
within 0.04 mV of VCM. The figures come from ``signoff run signoff/sar_frontend.toml`` on this revision. The input
and VCM switches of the front end were run at these points in the switch bank's design bench ``settling``, without
the comparator, so the crossings study stays open.

Noise, measured
---------------

.. list-table:: Input-referred noise in uV rms, extracted comparator, from ``make noise-long``
   :header-rows: 1

   * - Term
     - tt
     - ss_hot
     - ff_cold
   * - Amplify phase, first stage
     - 67.7
     - 77.4
     - 62.8
   * - Amplify phase, second stage
     - 43.4
     - 56.1
     - 37.7
   * - Amplify phase, third stage
     - 14.6
     - 18.9
     - 12.7
   * - Amplify phase, all (of which flicker)
     - 81.7 (51.8)
     - 97.5 (55.4)
     - 74.3 (52.3)
   * - Stored on the first coupling capacitors, first stage
     - 67.9
     - 76.6
     - 63.8
   * - Stored on the first coupling capacitors, first reset switches
     - 21.6
     - 27.6
     - 18.8
   * - Stored on the first coupling capacitors, all
     - 71.3
     - 81.4
     - 66.5
   * - Stored on the second coupling capacitors, all
     - 34.2
     - 41.9
     - 31.2
   * - Stored on the third coupling capacitors, all
     - 11.3
     - 13.5
     - 10.5
   * - Predicted, all terms added in power
     - 114.3
     - 134.4
     - 105.0
   * - S-curve ``vn_uV``, 2989 decisions
     - 106.3 +- 3.1
     - 127.1 +- 3.8
     - 95.1 +- 2.8
   * - S-curve, 700 decisions, as ``signoff run`` makes it
     - 100.8
     - 132.7
     - 91.0
   * - Array's sampled kT/C
     - 57.1
     - 65.8
     - 50.3
   * - ``total_uV``, 2989 decisions
     - 120.7
     - 143.1
     - 107.6

The row ``noise`` holds at 150 uV, met with 15 % to spare at ``ss_hot``. The stretch row ``noise_total`` at 100 uV
is missed at every corner, as the review's row B1 expected. The gains from the input to the three stage outputs and
to the latch's input are 6.66, 34.3, 129 and 106 at ``tt``, and 5.71, 27.9, 108 and 89.9 at ``ss_hot``.

Beside the hand budget at ``ss_hot``, the amplify terms are larger, 77.4 uV against 46 uV for the first stage and
56.1 uV against 37 uV for the second. The hand budget leaves out flicker noise, which is 55 uV of the 97 uV of the
amplify phase above 30.7 kHz. The stored first-stage term is larger too, 76.6 uV against 45 uV, and its reset
switch's smaller, 27.6 uV against 36 uV.

The stored terms are added as if they were independent. A reset switch's noise that the next stage both amplifies
and stores is in fact partly cancelled, so the prediction is an upper estimate of those parts. The latch's own
noise is in neither the ``.noise`` runs nor the transient. It is divided by a gain of 89 or more, and no bench
here measures it.

The long S-curve lies 5 % to 9 % below the prediction, as an upper estimate should. ``tests/test_noise.py`` holds
the S-curve at ``tt`` within 25 % of the prediction, which a factor of 2 either way cannot meet.

The table comes from the command that ``make noise-long`` runs, on this revision's build (430 decisions a level,
seven runs at once). The 700-decision row comes from ``signoff run signoff/sar_frontend.toml`` on this revision,
which took 24.5 min in all with the fault check, beside other runs.

Noise at the crossing
^^^^^^^^^^^^^^^^^^^^^

The row ``noise_fast_hot`` runs the bench ``noise_long``, the same script with 430 decisions a level in six runs of
fixed seeds, at fast process, 125 C, 1.62 V and IBIAS x0.8, the fast corner's passives. It is missed and stays in
``signoff/pending``.

.. list-table:: Noise at fast process, 125 C, 1.62 V and IBIAS x0.8, extracted comparator, in uV rms
   :header-rows: 1

   * - Term
     - Value
   * - Amplify phase, first, second and third stage
     - 85.8, 65.0 and 24.0
   * - Amplify phase, all (of which flicker)
     - 110.3 (59.9)
   * - Stored on the first coupling capacitors, first stage and first reset switches
     - 86.7 and 32.7
   * - Stored on the first, second and third coupling capacitors, all
     - 92.6, 50.5 and 17.9
   * - Predicted, all terms added in power
     - 153.7
   * - S-curve ``vn_uV``, 2982 decisions
     - 152.2 +- 4.5
   * - S-curve, 700 decisions of the bench ``noise``
     - 138.4 +- 8.5

The gain to the first stage's output is 5.37 there and 59.7 to the latch's input, against 5.71 and 89.9 at
``ss_hot``. Hot and at low current the first stage's noise rises and its gain falls, so the second stage's noise
counts for more. The 700-decision run reads 1.6 of its standard errors below the long one, which is why the row
takes the long one.

These changes of the preamplifier were run on the schematic at that point with typical passives and the reset
switches of an earlier trial, a pfet of two 2 um fingers, L 0.15 um, beside an nfet of two 1 um fingers. The table
gives the ``.noise`` prediction. None is built, since each costs area,
current or the off side's discharge after full scale ("Recovery after full scale"), which no run here has checked.

.. list-table:: Predicted noise of the schematic at fast process, 125 C, 1.62 V and IBIAS x0.8
   :header-rows: 1

   * - Change
     - Predicted
   * - None
     - 173.8 uV
   * - First-stage load twice as large, 1.2 pF
     - 157.6 uV
   * - First-stage tail of 24 units instead of 16, starving pfets of 6 units
     - 162.0 uV
   * - Starving pfets of 5 units instead of 4, the diode carrying 37.5 % of the current
     - 154.6 uV
   * - All three at once, with 7 starving units
     - 135.0 uV

Offset, measured
----------------

.. list-table:: Residual offset over 40 mismatch samples, extracted comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Mean
     - -31.1 uV
     - -46.7 uV
     - -26.1 uV
     -
   * - Sigma
     - 124.8 uV
     - 172.4 uV
     - 102.0 uV
     -
   * - Mean minus and plus three sigma, ``offset``
     - -0.405 to 0.343 mV
     - -0.564 to 0.471 mV
     - -0.332 to 0.280 mV
     - 2 mV
   * - Worst sample, ``offset_worst``
     - 0.287 mV
     - 0.439 mV
     - 0.221 mV
     - 2 mV

The figures come from ``signoff run signoff/sar_frontend.toml`` on this revision, the same samples as ``signoff sim
signoff/sar_frontend.toml offset --corner tt,ss_hot,ff_cold --samples 40``. The hand budget at ``ss_hot`` gives
0.18 mV sigma, the latch's offset over the gain. Each mean lies 1.6 to 1.7 of its standard errors below zero, and
no run here tells whether that is systematic.

``tests/test_offset.py`` holds the search to the same sample's single decisions. It runs one sample at ``tt`` and
copies its deck, with the same header and so the same mismatch draw, into decks that each reset and decide one fixed
input. Over levels 50 uV apart the decision turns once, between the two levels either side of the searched offset.
The search reads about 10 uV below single decisions, since it decides after other decisions and no reset. A series
source of +3 mV in INP moves the result by +3.0000 mV, within the two final steps of 3.9 uV that the test allows. An
offset of 7.98 mV reads 7.9785 mV, and +-12 mV read the +-8 mV range.

Decision time by hand
---------------------

The latch alone decides 1 mV in 0.700 ns with a time constant of 62.1 ps at ``tt`` (``doc/latch.rst``). A gain of
117 before it leaves ln(117) = 4.76 time constants less to regenerate, so the comparator should decide in
0.700 - 0.0621 x 4.76 = 0.405 ns. The bench measures 0.500 ns, 23 % more, since the first stage has not quite settled
from the full-scale decision when the strobe comes. No run here splits the 95 ps between the parts. ``tests/test_figures.py`` runs the three benches at ``tt`` and
holds the measured time within 30 % of the hand figure, which a factor of 2 cannot meet.

Open items
----------

The comparator's decisions are run at the crossings by the four conversions rows, and its noise at fast process,
125 C, 1.62 V and IBIAS x0.8 by ``noise_fast_hot``, which is missed (section "Noise at the crossing"). Its noise
at slow process, 1.62 V and -40 C and at fast transistors with the kit's high passives, its offset at the
crossings, and the front end's switches, are not run and wait for the front end.
The stretch row ``noise_total`` is missed. The review's row B1 puts what it needs at a first-stage load near 1.2 pF
and about 60 uA.

The extracted gain to the latch's input is 0.774, 0.833 and 0.687 of the schematic's at ``tt``, ``ss_hot`` and
``ff_cold``, against a target of 0.9 at each corner. The section "Steps tried for the gain" gives the steps and
why the rest is out of reach of the wiring alone. The netlister writes a row of fingers as one device with nf
set, which the kit bins otherwise than the one-finger devices that extraction gives. No block's schematic has been
changed for that yet.

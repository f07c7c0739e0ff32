Latch design note
=================

The latch is the last stage of the comparator. A StrongARM latch decides on the rising edge of STROBE, and an RS
latch of NAND gates holds the decision until the next strobe. It follows section 3.2.2 of "14-Bit Fully
Differential SAR ADC with PGA Used in Readout Circuit of CMOS Image Sensor". You draw it with
``chutile.blocks.latch.latch()``, and ``make`` writes ``build/gds/latch.gds`` and ``build/spice/latch.spice``.

Circuit
-------

While STROBE is low, four pfets hold the drains of the input pair (DP, DN) and the latch outputs (XP, XN) at VDD,
and the NAND latch keeps its state. When STROBE rises, the tail turns on, the input pair discharges DP and DN at
rates set by INP and INN, and the cross-coupled pairs regenerate. The side whose input is higher falls first, so
XP falls when INP is above INN, which sets OUTP high.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential input
   * - STROBE
     - input
     - Rising edge fires the latch, low resets it
   * - OUTP, OUTN
     - output
     - Decision held until the next strobe; OUTP high when INP was above INN
   * - VDD, VSS
     - supply
     - 1.8 V and ground

.. list-table:: Devices (all lengths 0.15 um)
   :header-rows: 1

   * - Devices
     - Kind
     - Width
     - Fingers
   * - Tail
     - nfet
     - 4 um
     - 4
   * - Input pair, each side
     - nfet
     - 4 um
     - 4, one half of a mirrored row, dummy at both ends
   * - Cross-coupled nfets, each side
     - nfet
     - 2 um
     - 4
   * - Cross-coupled pfets, each side
     - pfet
     - 2 um
     - 2
   * - Reset of XP and XN, each side
     - pfet
     - 2 um
     - 2
   * - Reset of DP and DN, each side
     - pfet
     - 1 um
     - 1
   * - NAND gates, each device
     - nfet and pfet
     - 1 um
     - 1

Layout
------

The right half of the latch is the left half mirrored about x = 0, wiring included, with the nets of the two sides
swapped. You can check it with ``tests/test_latch.py``, which reflects the drawing and compares every layer. Only
the four met4 bridges that carry XP, XN, OUTP and OUTN across the axis differ, since two nets that cross each other
cannot both be mirror images. The bridges of XP and XN run one free track either side of the middle of the gap
between the guard rings, where the ring sides above and below are alike, so the two are point images of each other.

The nfets sit in three lines inside a p tap ring on VSS: the tail at the bottom, the input pair above it, and the
cross-coupled nfets with the NAND nfets at the top. The pfets sit in one line inside an n tap ring on VDD in its
own nwell: the cross-coupled pfets with the reset pfets of XP and DP, and the NAND pfets. The rows of a line are
placed as close as each layer's spacing allows, the rows of the NAND gates 0.5 um further out to leave room for
wires, and the lines are stacked at the least spacing. The rings sit 0.25 um from the rows.

Every terminal is a met2 bar over its own columns, and nets whose bars do not overlap share a track. The router
joins two bars of a net that face each other across free space by a met2 link, and the rest by met3 spines, each
running over the bars that it joins and no further. A bar is stretched along its own track where that lets a spine
land on it, and spines that share no bar are joined by met4 bridges. It plans the left half and draws its mirror
image. The gate bars of the cross-coupled nfets carry contacts and metal only over 0.6 um in the middle of the run.

The input pair is one row of eight fingers: device A on the left half and device B on the right, sharing the source
column on the axis, with both gates contacted below. A common-centroid row (ABBA) cannot be its own mirror image
with A and B swapped, and its drains then need unequal wiring. The latch is very sensitive to that: on the
schematic at tt, 0.2 fF more on DP moves the offset by 3.1 mV, and 0.2 fF more on XP by 1.6 mV. The kit models no
gradient across the die, so none of the benches can show what the common centroid would have gained. The centroids
of A and B are 1.72 um apart.

The drawn cell is 11.01 um by 13.78 um. The area that LVS reports is 151.66 um2, and the wiring that extraction
finds is 45.33 fF (figures ``latch.area_um2`` and ``latch.wiring_fF`` of ``signoff run
signoff/sar_frontend.toml``). XP and XN each carry 7.65 fF of wiring, equal within 11 aF, and DP and DN 3.67 fF.

Offset from the kit's mismatch
------------------------------

The kit gives the threshold of each transistor a sigma of ``vth0_slope / sqrt(W L)``, and its subthreshold offset
``voff`` one of ``voff_slope / sqrt(W L)``, with W and L in um. For the nfet, vth0_slope is 3.356 mV um and
voff_slope is 7 mV um; for the pfet, vth0_slope is 5.856 mV um. Counting the voff term as a threshold shift, which
overstates it in strong inversion:

.. list-table:: Input-referred offset sigma, by hand
   :header-rows: 1

   * - Pair
     - W L a device
     - Sigma a device
     - Sigma of the pair
     - At the input
   * - Input nfets
     - 0.6 um2
     - 4.3 mV and 9.0 mV, 10.0 mV together
     - 14.2 mV
     - 14.2 mV
   * - Cross-coupled nfets
     - 0.3 um2
     - 6.1 mV and 12.8 mV, 14.2 mV together
     - 20.0 mV
     - about 10 mV, scaled by their gm over the input pair's, about 0.5
   * - Cross-coupled pfets
     - 0.3 um2
     - 10.7 mV
     - 15.1 mV
     - about 4.5 mV, scaled by about 0.3
   * - Total
     -
     -
     -
     - about 18 mV

The latch alone therefore has a large offset. In the comparator it follows three preamplifier stages with a gain
of about 125, which divide it to about 0.15 mV at the comparator's input, before offset storage.

Hysteresis of the RS latch
--------------------------

The state that the RS latch holds loads XP and XN unequally, and the latch favours the decision that it holds: on
the schematic its threshold is -0.73 mV with OUTP held high and +0.73 mV with OUTN held high at ``tt``. A likely
cause, which no bench has separated, is the NAND gate that XP drives: when XP must fall to flip a latch that holds
OUTP low, OUTP rises and couples back into XP through that gate's overlap capacitance, against the fall. The offset
bench finds both thresholds. The middle of the two is the offset, and half their distance the hysteresis.

On the schematic the hysteresis is 0.73 mV at ``tt``, 0.24 mV at ``ss_hot`` and 1.13 mV at ``ff_cold``
(``signoff sim signoff/sar_frontend.toml latch_offset --corner tt,ss_hot,ff_cold --schematic``). At ``ff_cold`` it
is larger than the 1 mV step of the decision bench, so the schematic alone decides a +1 mV input after a -1 mV
decision wrongly there. The wiring of the extracted latch dilutes the feedback to 0.26, 0.07 and 0.44 mV, and the
extracted latch decides right at every corner. In the comparator the preamplifier's gain divides the hysteresis
too.

Regeneration time constant
--------------------------

At the metastable point, XP = XN = 0.9 V with DP and DN near 0.05 V, the kit's models at ``tt`` give these
small-signal values (one ngspice ``.op`` of single devices at that bias):

.. list-table:: Values at the metastable point, tt
   :header-rows: 1

   * - Quantity
     - Value
   * - gm of one cross-coupled nfet (2 um, 4 fingers)
     - 0.162 mS
   * - gm of one cross-coupled pfet (2 um, 2 fingers)
     - 0.155 mS
   * - gds of both
     - 0.028 mS
   * - Gate capacitance on XP: the other side's nfet and pfet, and one NAND input
     - 5.3 fF
   * - Drain junctions on XP, estimated
     - 2 fF
   * - Wiring on XP to nets other than XN, extracted
     - 5.9 fF
   * - XP to XN coupling, extracted, doubled for a differential swing
     - 3.5 fF

The time constant is C / (gm_n + gm_p - gds) = 16.7 fF / 0.289 mS = 58 ps on the extracted latch. The schematic
alone, with 7.3 fF, gives 25 ps. The decision bench measures the time constant from the growth of XN - XP between
40 mV and 400 mV: 62.07 ps on the extracted latch and 31.06 ps on the schematic at ``tt``, a ratio of 1.998. The
test ``tests/test_figures.py`` runs the bench at ``tt`` on the extracted latch and holds its figure within 40 % of
58 ps, which a factor of 2 either way cannot meet.

Removing one class of extracted capacitors at a time from the extracted netlist at ``tt`` shows where the time goes
(plain ngspice runs of the decision bench, not part of the project's tests). Without the coupling between XP and XN
the constant falls by 10 ps, without XP's and XN's coupling to VDD and VSS by 10 ps, to DP and DN by 1 ps, and to
OUTP and OUTN by 1 ps. With no extracted capacitance at all it is 35 ps, of which the drain junctions give 2 ps.

Benches
-------

Both benches are design benches of ``signoff/sar_frontend.toml``, not rows of the specification. They run on the
netlist that ``signoff`` extracts, with the corner's parameters.

``latch_decision`` steps the input -1 mV, +1 mV, -1 mV at the start of three clocks of 2.7 MHz, with STROBE rising
at the middle of each clock, and a 10 fF load on each output. It prints ``t_pos_ns`` and ``t_neg_ns`` (strobe edge
to the output that must rise crossing half supply), ``t_ns`` (the slower), ``wrong`` (decisions of the wrong sign
in the second and third clocks) and ``tau_ps``. Each measured decision follows one of the opposite sign, so it
meets the hysteresis of the RS latch against it.

``latch_offset`` holds OUTP high, then OUTN high, before each strobe, and in each state finds the input at which the
decision turns by a binary search of 17 decisions over +-200 mV, one mismatch sample a run. It prints ``vos_mV``
and ``vos_abs_mV`` (the middle of the two thresholds), ``hysteresis_mV`` (half their distance, positive when the
held state wins), ``vos_outp_held_mV`` and ``vos_outn_held_mV``. Without the held state the RS latch starts
metastable and falls either way before the strobe, so a search would mix the two thresholds.

Figures
-------

.. list-table:: Extracted latch, no mismatch
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - Offset ``vos_mV``
     - +0.093 mV
     - +0.101 mV
     - +0.093 mV
     - within +-0.3 mV
   * - Hysteresis ``hysteresis_mV``
     - 0.256 mV
     - 0.075 mV
     - 0.443 mV
     -
   * - Wrong decisions ``wrong``
     - 0
     - 0
     - 0
     - 0
   * - Decision from 1 mV ``t_ns``
     - 0.700 ns
     - 0.888 ns
     - 0.545 ns
     -
   * - Time constant ``tau_ps``
     - 62.07 ps
     - 88.64 ps
     - 45.15 ps
     -
   * - Time constant of the schematic
     - 31.06 ps
     - 42.10 ps
     - none, the +1 mV decision is wrong
     -
   * - Extracted over schematic
     - 1.998
     - 2.106
     -
     - at most 2.0 at tt

The extracted figures come from ``signoff sim signoff/sar_frontend.toml latch_offset latch_decision --corner
tt,ss_hot,ff_cold``, the schematic's from the same command with ``--schematic``. The ratio at ``tt`` meets its
target by 0.1 %, so a change of the drawing that adds a few aF to XP or XN misses it.

At slow process, 1.62 V and -40 C, which none of the three corners holds, the latch decides both 1 mV steps right
in 1.72 ns, with a time constant of 299 ps (``signoff sim signoff/sar_frontend.toml latch_decision --corner ss_hot
--at temp=-40``). Slow and cold is the latch's slowest point, and the comparator and switch designs must be run
there as well.

.. list-table:: Offset over 40 mismatch samples, extracted latch
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst absolute
     - Mean hysteresis
   * - tt
     - -1.15 mV
     - 15.8 mV
     - 31.26 mV
     - 0.26 mV
   * - ss_hot
     - -1.43 mV
     - 16.3 mV
     - 31.90 mV
     - 0.07 mV
   * - ff_cold
     - -1.02 mV
     - 15.6 mV
     - 30.93 mV
     - 0.45 mV

The offset figures come from ``signoff sim signoff/sar_frontend.toml latch_offset --corner CORNER --samples 40``
(``make latch-benches``), one run a corner with the fixed seeds that ``signoff`` draws. The target is a sigma of no
more than 20 mV at each corner. The hand estimate above gives about 18 mV, and counts the voff term in full, which
overstates it. A sigma from 40 samples is known to about 11 %. The mean is the sample mean, whose own sigma over
40 samples is about 2.5 mV. The latch's offset is not a row of the specification: the rows ``offset`` and
``offset_worst`` hold the whole comparator after output offset storage, and come with the comparator.

What was tried for the time constant
------------------------------------

Each step below was drawn, passed DRC, LVS and extraction in ``signoff run``, and was measured with the decision
bench at ``tt``.

.. list-table::
   :header-rows: 1

   * - Drawing
     - tau_ps at tt
   * - Channel router with a met4 track for every net across the whole channel, 674 um2
     - 87.3
   * - Mirrored halves on the spine router, 171 um2
     - 69.1
   * - Crossing bridges of XP and XN point images about the ring gap, spines scored by wire for each join
     - 67.9
   * - Gate contacts of the cross-coupled nfets in a 0.6 um window, spines of crossing nets charged for their
       bridge
     - 65.0
   * - Bridges lengthen spines where needed, a free track between the XP and XN bridges
     - 63.4
   * - Bars 280 nm high and column stripes 230 nm wide, as narrow as their vias allow
     - 62.8
   * - Reset pfets of the load row turned inwards, rings 0.25 um from the rows, NAND rows 0.5 um from the core
       in place of 0.7 um
     - 62.07

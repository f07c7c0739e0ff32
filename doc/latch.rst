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
     - 4, common centroid ABBA, dummy at both ends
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

The nfets sit in two bands inside a p tap ring on VSS, the tail below the input pair. The pfets sit in one band
inside an n tap ring on VDD in its own nwell. The right half of each band is the left half mirrored, with the nets
of the two sides swapped, and the input pair and the tail sit on the axis. Every terminal is a met2 bar. The
channel router joins the bars through met3 stubs to one met4 track for each net in the channel between bands, and
gives mirrored bars mirrored stubs. XP, XN, DP and DN face the channel between the n and p bands, so they need no
trunk. The drawn cell is 21.38 um by 31.53 um, and the area that LVS reports is 674.11 um2 (figure
``latch.area_um2`` of ``signoff run signoff/sar_frontend.toml``).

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
   * - Wiring on XP, extracted
     - 12.9 fF
   * - XP to XN coupling, extracted, doubled for a differential swing
     - 4 fF

The time constant is C / (gm_n + gm_p - gds) = 24 fF / 0.29 mS = 83 ps on the extracted latch. The schematic alone,
with 7.3 fF, gives 25 ps. The decision bench measures the time constant from the growth of XN - XP between 40 mV
and 400 mV. The test ``tests/test_figures.py`` runs the bench at ``tt`` on the extracted latch and holds its figure
within 40 % of 83 ps, which a factor of 2 either way cannot meet.

Benches
-------

Both benches are design benches of ``signoff/sar_frontend.toml``, not rows of the specification. They run on the
netlist that ``signoff`` extracts, with the corner's parameters.

``latch_decision`` steps the input -1 mV, +1 mV, -1 mV at the start of three clocks of 2.7 MHz, with STROBE rising
at the middle of each clock, and a 10 fF load on each output. It prints ``t_pos_ns`` and ``t_neg_ns`` (strobe edge
to the output that must rise crossing half supply), ``t_ns`` (the slower), ``wrong`` (decisions of the wrong sign
in the second and third clocks) and ``tau_ps``.

``latch_offset`` finds the input at which the decision turns by a binary search of 17 decisions over +-200 mV, one
mismatch sample a run, and prints ``vos_mV`` and ``vos_abs_mV``.

.. list-table:: Decision from 1 mV, extracted latch, no mismatch
   :header-rows: 1

   * - Corner
     - t_pos_ns
     - t_neg_ns
     - wrong
     - tau_ps
   * - tt
     - 0.868
     - 1.046
     - 0
     - 87.3
   * - ss_hot
     - 1.119
     - 1.232
     - 0
     - 124.0
   * - ff_cold
     - 0.674
     - none
     - 1
     - 64.6

These come from ``signoff sim signoff/sar_frontend.toml latch_decision --corner CORNER``. At ``ff_cold`` the -1 mV
decision comes out wrong: the extracted latch has a systematic offset near 1 mV from what the mirrored layout
cannot make equal (the input pair's gates are contacted on opposite sides, and OUTP and OUTN couple unequally into
XN and XP). The offset bench without mismatch reads -1.12 mV at ``tt`` on the extracted latch and +0.35 mV on the
schematic (``signoff sim signoff/sar_frontend.toml latch_offset --corner tt``, with and without ``--schematic``).
This is an open item of the latch. In the comparator the preamplifier's gain divides it by about 125.

At slow process, 1.62 V and -40 C, which none of the three corners holds, the latch decides both 1 mV steps right
in 2.51 ns, with a time constant of 464 ps, four times that at ``ss_hot``
(``signoff sim signoff/sar_frontend.toml latch_decision --corner ss_hot --at temp=-40``). Slow and cold is the
latch's slowest point, and the comparator and switch designs must be run there as well.

.. list-table:: Offset over 40 mismatch samples, extracted latch
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst absolute
   * - tt
     - +0.94 mV
     - 18.9 mV
     - 46.3 mV
   * - ss_hot
     - +1.41 mV
     - 19.4 mV
     - 46.5 mV
   * - ff_cold
     - +0.22 mV
     - 18.7 mV
     - 46.9 mV

The offset figures come from ``signoff sim signoff/sar_frontend.toml latch_offset --corner CORNER --samples 40``
(``make latch-benches``), one run a corner with the fixed seeds that ``signoff`` draws. The sigma agrees with the
hand estimate of about 18 mV within 8 %. The mean is the sample mean, whose own sigma over 40 samples is 3 mV.
The latch's offset is not a row of the specification: the rows ``offset`` and ``offset_worst`` hold the whole
comparator after output offset storage, and come with the comparator.

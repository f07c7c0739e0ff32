Switch bank design note
=======================

The switch bank sets the bottom plates of the capacitor array, and the top-plate reset switches hold the top
plates at VCM, as the architecture's "Switching" and "Switch bank" sections say. This note covers the circuit of
both, drawn as SPICE by ``chutile.blocks.switch_bank``, the layout of ``top_reset``, the switch bank drawn as slices
of the column and stacked into ``switch_bank``, and the settling bench, which runs the extracted switch bank, reset
switches and array. ``signoff/pending`` lists what stays open.

Ports
-----

.. list-table:: ``switch_bank``
   :header-rows: 1

   * - Port
     - Function
   * - BP[6:0], BN[6:0]
     - Bottom plate of each group of the positive and negative side, BP[6] the 64 units
   * - DUMP, DUMN
     - Bottom plates of the dummies
   * - VINP, VINN
     - Input, sampled while SAMPLE is high
   * - VREF_TOP, VREF_BOT, VRT2, VRB2
     - First-pass and second-pass references
   * - SAMPLE, PASS2
     - Controls of the port table
   * - B[6:0], E[6:0]
     - First-pass and second-pass bits
   * - VDD, VSS
     - Supply

.. list-table:: ``top_reset``
   :header-rows: 1

   * - Port
     - Function
   * - TOPP, TOPN
     - Top plates
   * - VCM
     - Reset level
   * - RESET
     - High: both top plates on VCM
   * - VDD, VSS
     - Supply

Circuit
-------

Each of the 16 selectors joins its plate to one level at a time. The reference switches are pfets to VREF_TOP and
VRT2 and nfets to VREF_BOT and VRB2. Each one's gate comes from its own three-input gate: a NAND3 of the bit, the
raised level and the reference phase for a pfet, a NOR3 for an nfet. The negative side takes the inverted B and E,
which makes its rule the positive side's, and the negative dummy decodes PASS2 alone.

The input switch is an nfet with a bootstrapped gate beside a pfet. While the input phase is low, a cascode pulls
the gate to VSS and a MIM capacitor charges to VDD. When the input phase rises, the capacitor's upper plate drives
the gate to VDD, unboosted, so that the plate comes near the input through the nfet and the pfet. When BOOST rises,
at the end of a chain of slow inverters, the capacitor's lower plate goes to the input and lifts the gate to the
input plus nearly VDD. The gate is thus boosted only once both sides have nearly met, as the review's F2 asks. The
two pfets on the capacitor's upper plate sit in a well on that plate. The chain is four inverters long in the reset
switches and six in the switch bank, whose drawn bootstraps' gates and upper plates carry about 12 fF of wiring each
that the precharge pfet must charge back before the boost (Layout, Tries of the stacked bank). Every group's
bootstrap capacitor is the 64-unit group's, 25 um2, so that the gate's and the upper plate's wiring take a small
share of its charge.

When the input phase falls, the cascode pulls the gate to VSS while the lower plate still sits on the input. BOOST
falls at the end of the same chain, and only then does the lower plate go to VSS. In the
other order, BOOST falling with the input phase, the lower plate fell first and took the pass pfet's gate to VSS
while the switch's gate still sat a boost above the input, 2.12 V from gate to drain on MPASS at ``tt``.

One control drives each switch kind through non-overlapping phases. The input phase rises two slow inverters after
SAMPLE and falls at once. The reference phase rises at once and falls two slow inverters late. BOOST rises and
falls at the chain's end. Strong inverters carry the reference phase to every selector, and gates four least
devices strong the input phase, BOOST, P2L and P2DB, since in the drawn bank each runs on a met4 line of about
200 fF along the column (Layout, Tries of the stacked bank). Five orders keep plates from moving against each
other:

.. list-table::
   :header-rows: 1

   * - Change
     - Order
     - Why
   * - Into and out of sampling
     - The 64-unit groups first, the rest eight slow inverters later
     - The plates that change together then all move the same way, while the rest are driven
   * - PASS2 rising
     - The negative dummy first, the groups four slow inverters later
     - The dummy moves by VF - VF/128 and the groups by VF/128 the other way
   * - PASS2 falling
     - The groups first, the negative dummy eight slow inverters later
     - As the register resets under RESET, the dummy does not float while the 64-unit plate of its side swings
       the other way
   * - A bit set or cleared
     - A cleared bit at once, a set bit four slow inverters later
     - At a decision the old bit's plates move first and the new bit's after them, each while the others are
       held
   * - Any reference change
     - A selector opens its old switch before it closes the new one
     - No two level pins are joined

Each group's bit passes through a delay of four slow inverters for its rising edge, and both sides decode that
late bit. Each bit test thus starts its new bit a few nanoseconds late, which the settling bench counts in each
test's settling. The set bit waits, not the cleared one: the other order passes through a code above the input, and at full scale it drives
a top plate past a rail (179 mV at ``tt``, 352 mV at slow and cold and 168 mV at ``ff_cold`` in one run of the
study at each, at the MSB decision of the run to -FS).

The one-unit plates, of the one-unit groups and of the dummies, each carry a cancelling nfet for each nfet
reference switch. The switch is the kit's least width made long, and its gate is a large part of a unit, so its
falling gate takes the floating plate below VSS as it opens. The cancelling nfet has its drain and source on
the plate and half the switch's gate area. Its gate comes from the switch's gate through an inverter of a least
nfet and a pfet eight times as wide, which trips well above VDD / 2, so that its channel forms from the plate as
the switch lets go of it. The one-unit plates' pfet reference switches have a quarter of that gate area and take
their plate about 0.1 V above VREF_TOP, within the rails, so they have none.

The reference switches' drivers, every NAND3 and NOR3 and the inverters of the cancelling nfets below, swing
between VREF_BOT and VRT2, not between VSS and VDD (the review's S1). Their devices' sources sit on those two
levels, while their wells and taps stay on VDD and VSS, so that no reference is joined to a supply through a well
or the substrate (S3). Each switch's drive is then the reference span at every supply: a closed pfet's gate sits at
VREF_BOT, 1.4 V below its source at VREF_TOP, and a closed nfet's at VRT2, 1.41 V above its source at VREF_BOT.
An open pfet's gate sits at VRT2, 11 mV above VREF_TOP, and an open nfet's at VREF_BOT. Their inputs come from the
selector's VDD logic, which turns them fully on and off across the smaller swing.

Whenever reference switches close while the top plate floats, every plate of the side and the top plate jump
together to the level where the switches that pull up and those that pull down pass equal current, as the
architecture's paragraph on the common mode says. The top plate steps without overshoot only if the summed
currents of each step's switches are in proportion to the capacitance that they move. Each group's switches are
therefore sized by their current at VCM with 0.7 V across, not by their small-signal conductance (S4): a short
switch saturates in velocity there and a long one does not, so the small groups' long nfets, lengthened in
proportion, passed 1.25 times the 64-unit nfet's current in sum at ``tt``. ``benches/reference_lengths.py`` finds
the length at which each least-width switch passes its group's share at ``tt``, and ``Sizes`` holds its table.

Gates whose devices would be wider than 1.68 um are drawn as legs in parallel, each a whole stack with its own
series nodes, so that every device fits a band of the gate rows below (Layout). A reference switch's driver scales
with the switch's gate area up to eight least devices (``DRIVER_MAX``). Eight ramp even the one-unit nfet's gate,
0.42 um by 4.8 um and about 17 fF, in some tens of picoseconds. Scaled without that bound, the drivers of the
groups of 4, 2 and 1 units took 9, 15 and 16 legs and most of the bank's rows (Layout). The drivers of the nfet
switches of the groups of 16 units and below now take two to four legs, and the 64-unit group's pfet drivers two.

Each reset switch has its own phase generator, driven by RESET, so that ``top_reset`` is the mirror image of
itself. The reset switches need no reference phase, so their generators leave it out.

The reset switches' generators delay RESET through starved inverters instead of plain slow ones. In a plain slow
inverter the long devices themselves switch, and a fast edge at its input moves their channel charge onto its weak
output before they can restore it. A starved inverter switches with short least devices at its output, in series
with long devices whose gates sit on the rails and set the current, and a MOS pair on its output sets the delay in
place of the next stage's long gates. The section on the trace of TD0 below gives the figures.

Sizes
-----

The 64-unit group's switches are below. A group's reference switch passes a current in proportion to its units:
its width scales down to the kit's 0.42 um, and below that its length grows to the length of the table further
down. Its gate driver's devices scale with the switch's gate area, up to eight least devices. Every device is one
finger in the schematic, since the kit's models refuse some sizes split in fingers at ``ss`` (a negative ``pclm``,
for one at 3.36 um in four fingers). A unit test holds this. The layout draws a device wider than a gate row's band
as separate devices in parallel, each one finger, which LVS merges.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width and length
   * - Reference pfet, VREF_TOP and VRT2
     - 2.52 um by 0.15 um, down to 0.42 um by 1.235 um for one unit
   * - Reference nfet, VREF_BOT and VRB2
     - 0.84 um by 0.15 um, down to 0.42 um by 4.8 um for one unit
   * - Cancelling nfet on a one-unit plate
     - 0.42 um by 2.4 um, half the nfet reference switch's gate area
   * - Input nfet, bootstrapped
     - 1.0 um by 0.15 um, with a MIM capacitor of 25 um2, 3.6 um by 6.945 um, the widest that the lane beside
       the gate rows holds. The smaller groups' switches scale down and keep the same capacitor
   * - Input pfet
     - 1.0 um by 0.15 um
   * - Reset nfet, bootstrapped, and reset pfet
     - 4.0 um by 0.5 um, with a 6 um by 6 um MIM capacitor
   * - Starved inverter of the reset switches' delay chain
     - Switches 0.42 um by 0.15 um, long devices 0.42 um by 2 um, load pair 0.42 um by 2.4 um

.. list-table:: Lengths of the least-width reference switches, from ``python3 benches/reference_lengths.py``
   :header-rows: 1

   * - Units
     - Pfet
     - Nfet
   * - 32
     - 1.26 um wide, 0.15 um
     - 0.42 um wide, 0.15 um
   * - 16
     - 0.63 um wide, 0.15 um
     - 0.455 um
   * - 8
     - 0.19 um
     - 1.085 um
   * - 4
     - 0.33 um
     - 2.17 um
   * - 2
     - 0.64 um
     - 4.47 um
   * - 1 and the dummies
     - 1.235 um
     - 4.8 um

The search stops at 4.8 um. A longer nfet would take too much channel charge off a one-unit plate as it opens,
so the one-unit nfets pass 1.87 times their share at ``tt``, about 2 % of the side's summed current.
``tests/test_switch_balance.py`` runs a DC operating point of every group's positive switches as drawn in the
schematic and holds each within 10 % of its share (the 32-unit nfet, the kit's least device, within 20 %: it passes
0.93 of its share), and the one-unit nfet between 1.5 and 2 times.

The pfets are three times as wide as the nfets. The ratio of a pfet's current to an nfet's at VCM, each with its
gate on the reference span, still moves with process and temperature: the 64-unit pair's is 0.89 at ``tt``, 1.34
at ``ss_hot``, 0.68 at slow process, 1.62 V and -40 C, and 0.63 at ``ff_cold``. No width ratio makes it one at
every condition. The width is chosen so that the ratio lies below one at three conditions, where a top plate
that overshoots goes down toward the 300 mV of room below it, and at ``ss_hot``, where it lies above, it stays
below the 1.41 that the 120 mV of room above a 1.6 V top plate allows by hand: with the up switches r times the
down switches, the plates jump by 1.4 V times r / (1 + r) while the top plate's final move is 0.7 V.

The transmission gate alone does not reach the input switch's target: a run at slow process, 1.62 V and -40 C of
a gate of a 3 um nfet and a 3 um pfet gave 1 Mohm at 0.9 V, so the input and reset switches are bootstrapped.

Settling bench
--------------

The design bench ``settling`` in ``signoff/sar_frontend.toml`` runs ``benches/settling.py`` once for each corner.
Its deck holds the extracted ``switch_bank``, ``top_reset`` and ``cdac`` that signoff hands it, so that the plates
carry the bank's wiring and the top plates the array's real weights. With ``--schematic-bank`` it takes the switch
bank's schematic, written by the library, in place of the extracted bank. Ideal sources drive only the level and
control pins. The operating point has RESET high, so that the top plates have a path to VCM. Every
part then holds RESET low for 40 ns, while the reset switches' bootstraps charge, since closed from the start they
would hold the top plates unboosted, about seven times weaker at ``tt``. A ``.spiceinit`` in each run folder holds
ngspice to one thread, since ngspice takes its thread count from its own ``num_threads`` and not from
``OMP_NUM_THREADS``.

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
     - Figures
   * - ``truth``
     - Every combination of SAMPLE, PASS2, B and E on all 16 selectors, each held 400 ns, every plate checked
       against the switching section's rule
     - ``truth_errors``
   * - ``resistance``
     - A 1 uA test current out of each 64-unit plate on each reference, then on the input from 0.2 V to 1.6 V, and
       out of each top plate while sampling
     - ``r_ref_kohm``, ``r_in_kohm``, ``r_reset_kohm``, the worst of each
   * - ``ratio``
     - A DC operating point with every plate held at VCM and B = 1000000: the summed current of the switches that
       pull up over those that pull down, on each side, and of the 64-unit pair
     - ``up_down_ratio``, the side's ratio farthest from one, and ``up_down_ratio_pair64``
   * - ``conversion``
     - Two whole conversions, of -FS (VINP = 0.2 V, VINN = 1.6 V) and then of +FS, each entered from the other's
       code: RESET rises, the register resets to B = 1000000 under it, the input changes, SAMPLE rises, RESET
       falls, SAMPLE falls into the MSB test, then B[5] to B[0], the change of pass and E[6] to E[0], one test a
       half clock, each bit kept at +FS and cleared at -FS
     - ``stress_V``, ``top_excursion_mV``, ``kick_mV``, ``shoot_fC``, ``settle_ns``, ``entry_uA``

The conversion part's figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``stress_V``
     - Largest gate-source or gate-drain voltage of any switch of the bank (its own devices and its bootstraps')
       and of any device of the extracted reset switches, over the whole run. The log also gives each cell's own.
       In the extracted bank, which is flat, the bench takes every device on a plate and every device on an inner
       net of a bootstrapped switch, as the extraction names it
   * - ``top_excursion_mV``
     - Furthest that either top plate goes below VSS or above VDD
   * - ``kick_mV``
     - Furthest that a plate goes past the levels that it moves between in its step, so for a plate that holds
       its level, its whole move. Since some plates move up to eight slow inverters after the register, a plate
       may lie between its levels of the step and of the two before it
   * - ``shoot_fC``
     - Largest charge that passes through one plate from one level pin to another within one step: at each point
       the smaller of the summed switch currents into and out of the plate, integrated over the step. A switch's
       current out of its plate is its drain current, or the negative of it where the extraction put its source on
       the plate
   * - ``settle_ns``
     - Longest time, over the MSB test and every later test, from the register's change until the top plates'
       difference stays within a quarter of a 14-bit LSB of its value at the end of the half clock
   * - ``entry_uA``
     - Largest summed current into the plates that move as the groups enter sampling

The log also splits the kick and the top plates' excursion by kind of step (the register's reset under RESET, the
entry, the exit and the tests) and gives when the reference switches start to conduct after each end of
sampling. The measurements are in ``chutile/checks/switching.py``, with their tests in ``tests/test_switching.py``.

You run it at all four conditions with ``make settling``: ``signoff sim signoff/sar_frontend.toml settling
--corner tt,ss_hot,ff_cold -j 3`` and ``signoff sim signoff/sar_frontend.toml settling --corner ss_hot --at
temp=-40`` side by side, each into its own folder under ``build/signoff/``. By hand, with a netlist that holds
``switch_bank``, ``top_reset`` and ``cdac``, such as the three files of ``signoff extract signoff/sar_frontend.toml
switch_bank top_reset cdac`` joined, you run ``python3 benches/settling.py --netlist FILE --corner ss_hot --temp
-40``, and ``--parts`` picks parts. ``--schematic-bank`` runs the bank's schematic with a netlist that holds only
``top_reset`` and ``cdac``.

Results
-------

Each cell gives the schematic's figure, then the extracted bank's. The extracted figures are from the two commands
of ``make settling``, ``signoff sim signoff/sar_frontend.toml settling --corner tt,ss_hot,ff_cold -j 3`` and
``signoff sim signoff/sar_frontend.toml settling --corner ss_hot --at temp=-40``, run side by side in 27 min. The
schematic's are from ``python3 benches/settling.py --netlist FILE --schematic-bank --corner C`` at each condition
(``--corner ss_hot --temp -40`` for slow and cold), FILE the extracted ``top_reset`` and ``cdac`` of ``signoff
extract`` joined, run at the same time in 19 min. Both are of this revision's circuit and bank.

.. list-table:: Settling bench, schematic / extracted
   :header-rows: 1

   * - Figure
     - Target
     - ``tt``
     - ``ss_hot``
     - ``ss``, 1.62 V, -40 C
     - ``ff_cold``
   * - ``truth_errors`` of 256
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - ``r_ref_kohm``
     - at most 7
     - 2.10 / 2.13
     - 2.21 / 2.22
     - 2.47 / 2.55
     - 2.02 / 2.05
   * - ``r_in_kohm``, 0.2 V to 1.6 V
     - at most 30
     - 1.03 / 3.56
     - 2.20 / 4.84
     - 2.48 / 11.53
     - 0.61 / 1.42
   * - ``r_reset_kohm``
     - at most 18
     - 1.07 / 1.07
     - 1.89 / 1.89
     - 1.14 / 1.14
     - 0.65 / 0.65
   * - ``stress_V``
     - at most 1.98
     - 1.954 / 2.091
     - 1.902 / 1.957
     - 1.885 / 1.902
     - 2.129 / 2.224
   * - ``top_excursion_mV``
     - at most 100
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 10.4 / 0.0
     - 0.0 / 0.0
   * - ``settle_ns``
     - at most 120
     - 63.4 / 107.9
     - 93.0 / 157.0
     - 73.0 / 128.7
     - 78.5 / 135.3
   * - ``kick_mV``
     - 
     - 406.4 / 389.0
     - 487.6 / 595.2
     - 564.6 / 701.7
     - 590.5 / 440.0
   * - ``shoot_fC``
     - 
     - 0.2 / 1.3
     - 9.3 / 14.5
     - 0.5 / 3.1
     - 0.1 / 0.7
   * - ``up_down_ratio``
     - 
     - 0.898 / 0.906
     - 1.541 / 1.547
     - 0.669 / 0.669
     - 0.582 / 0.579
   * - ``up_down_ratio_pair64``
     - 
     - 0.890 / 0.900
     - 1.344 / 1.349
     - 0.676 / 0.678
     - 0.630 / 0.627
   * - ``entry_uA``
     - about 70 at ``ss_hot`` (S2)
     - 1800 / 890
     - 1059 / 557
     - 1030 / 441
     - 2853 / 1417

On the extracted bank every selector follows the switching rule, every on-resistance meets its target, the top
plates stay within the rails and no appreciable charge passes between two level pins at all four conditions. Three
targets are missed:

- ``settle_ns`` at ``ss_hot`` (157.0 ns), slow and cold (128.7 ns) and ``ff_cold`` (135.3 ns), against 120 ns. It
  is met at ``tt`` (107.9 ns).
- ``stress_V`` at ``tt`` (2.091 V) and ``ff_cold`` (2.224 V), against 1.98 V. It is met at ``ss_hot`` and slow and
  cold.
- ``entry_uA``, 441 uA to 1417 uA, against the architecture's 70 uA (S2), as at schematic level.

.. list-table:: Figures that the extraction moves by more than a fifth, and why
   :header-rows: 1

   * - Figure
     - Move
     - Trace
   * - ``settle_ns``
     - 1.69 to 1.76 times
     - The last reference switch starts to conduct later after sampling ends, 31.2 ns against 21.5 ns at ``tt``
       and 52.5 ns against 36.2 ns at ``ss_hot`` (the bench's log), since the slow inverters of the groups' delays
       drive their wiring as well as the next stage's gate. After that the small groups' plates settle slower:
       each plate's line adds 36 fF to 165 fF (the plates' wiring above), 1.8 to 2.8 times a one-unit or
       two-unit plate's own capacitance, while every group's switch is sized for its units alone. The 64-unit
       group's MSB test settles in 55.2 ns and 94.6 ns at ``tt`` in the two runs, against 32.7 ns and 46.7 ns
   * - ``r_in_kohm``
     - 2.2 to 4.7 times, still under 30 kohm
     - The bootstrap's gate and upper plate carry about 12 fF of wiring each against the capacitor's 52 fF, so the
       boost lifts the gate by less, and the nfet conducts less in the middle of the range, where the pfet is
       weak too: the worst input moves from 1.6 V to 1.2 V at slow and cold, 11.5 kohm against 2.48 kohm
   * - ``stress_V``
     - up to 7 %, but past 1.98 V at ``tt``
     - The negative dummy bootstrap's MLOW, gate to drain, 60.1 ns into the run as the register resets under
       RESET: its lower plate goes below VSS while MLOW alone holds it. That capacitor lies over the plates' met1
       lines in the lane, and the one-unit and dummy plates move there (BN[0] by 226 mV at that step), so the
       traced cause is the plates' lines coupling into the capacitor's lower plate. That coupling is not
       measured apart
   * - ``kick_mV``
     - 1.22 and 1.24 times at ``ss_hot`` and slow and cold, 0.75 times at ``ff_cold``
     - The largest kick moves from the 64-unit plates as the groups leave sampling to the negative dummy as they
       enter it (DUMN by 595 mV and 702 mV at 120 ns), which the plates' lines beside it couple
   * - ``entry_uA``
     - 0.43 to 0.53 times
     - The plates' wiring slows the input switches' edge into the moving plates
   * - ``shoot_fC``
     - 1.6 to 7.7 times, at most 14.5 fC
     - The plates' lines couple each plate's move into its neighbours while their switches change
   * - ``top_excursion_mV``
     - from 10.4 mV to 0 at slow and cold
     - The top plate's jump as the groups leave sampling is smaller with the plates' own wiring on the common
       mode

.. list-table:: Where the worst cases lie on the extracted bank
   :header-rows: 1

   * - Condition
     - Worst stress
     - Worst kick
   * - ``tt``
     - The negative dummy bootstrap's MLOW, gate to drain, 2.091 V at 60.1 ns as the register resets under RESET.
       The reset switches' first starved inverter has 1.954 V at 40.1 ns as RESET first rises
     - BN[5], 389 mV, as the groups leave sampling in the run to -FS
   * - ``ss_hot``
     - The same MLOW, 1.957 V at 60.1 ns
     - DUMN, 595 mV, as the groups enter sampling at 120 ns
   * - ``ss``, 1.62 V, -40 C
     - The same MLOW, 1.902 V at 60.1 ns
     - DUMN, 702 mV, as the groups enter sampling at 120 ns
   * - ``ff_cold``
     - The same MLOW, 2.224 V at 60.1 ns. The reset switches' starved inverter has 2.129 V as RESET rises, its
       series node above VDD
     - BP[6], 440 mV, as the groups leave sampling in the run to +FS

The top plates stay within the rails at all four conditions.

``tests/test_switch_balance.py`` holds ``up_down_ratio_pair64`` at ``tt`` against a DC operating point of the
64-unit group's pfet and nfet alone, each with 0.7 V across at VCM and its gate on its driver's rail: 0.890 in
both. A pfet twice as wide (1.811) and the pair swapped (1.124) are each flagged, with 5 % allowed. The same file
holds each side's summed ratio within a fifth of one at ``tt``.

``tests/test_switch_resistance.py`` holds the bench's figures at ``tt`` on the extracted bank for the 64-unit
group against a DC operating point of the one device with 10 mV across it and its gate on its driver's rail:
2.111 kohm for the pfet to VREF_TOP against the bench's 2.13 kohm, and 1.420 kohm for the nfet to VREF_BOT against
1.43 kohm. It also holds that nfet against a hand calculation from the kit's model parameters of its bin: the square
law in deep triode with the body effect of k1 and k2, the mobility's degradation in the vertical field, and the
series and diffusion resistance that the kit's subcircuit adds. That gives 1.03 kohm, 28 % under the bench, since
it leaves out the threshold's short-channel terms and the depth of the inversion layer. The test allows a ratio of
1.4 either way, which a factor of 2 breaks. It allowed 1.45 until the bench's figure moved from 1.42 to 1.43 kohm,
where half the bench's figure came within 1.45 of the hand figure.

``tests/test_switch_settle.py`` holds the MSB test's settling on the schematic against the RC of the 64-unit
group. The top plates follow one pole of time constant R C, with R the bench's ``r_ref_kohm`` and C the group's
64 units at the corner's MIM capacitance (1.27 pF at ``tt``, 1.50 pF at ``ss_hot``). After the last reference
switch starts to conduct (21.5 ns after sampling ends at ``tt``, 36.2 ns at ``ss_hot``, as the bench's log gives),
the groups other than the 64-unit one move the top plates' difference by 1.38 V, which takes R C times ln(1.38 V
over 42.7 uV) to come within a quarter LSB. The slower MSB test of the two runs settles in 46.7 ns at ``tt`` and
78.0 ns at ``ss_hot``, from the same run's waveforms through the bench's own measurement. On the extracted bank the
same tail is 63.3 ns and 72.5 ns, 2.3 and 2.1 times the hand figure, since the small groups' plates carry their
lines' wiring. The file keeps that case as a listed miss.

.. list-table:: Settling after the last onset
   :header-rows: 1

   * - Corner
     - By hand
     - Bench
   * - ``tt``
     - 27.7 ns
     - 25.2 ns
   * - ``ss_hot``
     - 34.5 ns
     - 41.8 ns

The test allows a ratio of 1.45 either way, which a factor of 2 in R C breaks: a case with R C halved and one
with it doubled are flagged.

Layout
------

``top_reset`` is drawn by ``chutile.blocks.compact``, which draws a flattened netlist as a compact block. It
chains each gate's or switch's devices of one size on shared diffusion, leaving a series node between two fingers
uncontacted, and gives each gate a column: its nfet rows in the n band and its pfet rows straight above in the p
band, so that a gate's input and output run up one spine. The columns fill tiers of the block's width. Each tier's
n band lies in a p tap ring on VSS and its p band in an n tap ring on VDD. The two pfets of each bootstrap that sit
on the capacitor's upper plate get a well and an n tap ring of their own on that plate, above their column, and the
capacitors lie at the top. Each port has a met2 pad track across the block below the lowest ring, and the router
joins everything.

The block draws the TOPP side left of its axis and the TOPN side as its mirror image, wiring included, with VCM,
RESET and the supplies across both. A unit test holds the two halves to mirror images of each other.

.. list-table:: ``top_reset`` as drawn and extracted, from ``signoff run signoff/sar_frontend.toml``
   :header-rows: 1

   * - Figure
     - Value
   * - Drawn box
     - 27.8 um by 86.6 um, 2403 um2 (``top_reset.area_um2``), each half's columns in tiers of 11.4 um
   * - DRC, LVS, extraction
     - clean in KLayout's deck and Magic's rules, 96 devices and 6 ports match, 421.4 fF of wiring
   * - Wiring capacitance on TOPP and on TOPN
     - 13.8 fF each, 0.009 fF between the two
   * - RESET to TOPP and to TOPN
     - 0.051 fF each
   * - Each bootstrap capacitor's upper and lower plate, and the switch's gate
     - 11.4 fF, 11.9 fF and 9.8 fF of wiring, against about 72 fF of the 6 um MIM

A first drawing of the cell, not mirrored, put 3.27 fF from RESET onto TOPN against 0.14 fF onto TOPP. As RESET
fell by 1.8 V, that would have moved the top plates apart by about 2.1 mV on their 2.7 pF (3.1 fF times 1.8 V over
2.7 pF, a hand estimate), an offset of about 12 LSB at 14 bits. The mirrored cell has no such difference.

The first study (see the last section) ran with the extracted reset switches in place of the schematic's, as
``python3 benches/switch_study.py --corner tt --parts resistance,entry --reset-netlist NETLIST``, where NETLIST is
a copy of ``build/signoff/sar_frontend/netlists/top_reset.spice`` from a whole run (each run empties that folder).
One run at ``tt`` of each extracted cell, the one of plain slow inverters before the starved chain and this
note's, gave:

.. list-table:: Study at ``tt`` with the schematic's and the extracted reset switches
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, plain chain
     - Extracted, starved chain
   * - ``r_reset_kohm``
     - 0.79
     - 1.05
     - 1.08
   * - ``stress_V``
     - 1.98
     - 2.27
     - 1.98
   * - ``top_excursion_mV``
     - 0
     - 0
     - 0
   * - ``settle_ns``
     - 33.9
     - 34.5
     - 33.9

With the starved chain the first study's worst stress is the switch bank's again, the input nfet of the negative 8-unit
group at 1.979 V and 3181.7 ns. The reset switches' own worst in the same run is 1.954 V, gate to source on the
long pfet of the first starved inverter, whose series node SP goes 0.15 V above VDD as RESET rises. The reset
switch is 2.6 % weaker than in the plain chain's drawing, since its gate carries 9.8 fF of wiring against 9.0 fF.

The reset switch is 33 % weaker after extraction, with 18 kohm still far off. The wiring's capacitance on the
bootstrap's nodes takes a share of the boost from the switch's gate. Three more runs of the resistance part at
``tt`` through ``--reset-netlist``, each on a netlist edited for it outside the repository, show it. They were run
on the cell as drawn before BOOST came from the end of the delay chain, which had 66 transistors and 1.02 kohm
extracted:

.. list-table:: ``r_reset_kohm`` at ``tt``
   :header-rows: 1

   * - Reset switches
     - kohm
   * - Extracted, wiring capacitance taken out
     - 0.80
   * - Extracted, diffusion areas and perimeters taken out
     - 1.01
   * - Schematic with 11.2 fF and 11.0 fF from the capacitor's plates to VSS
     - 0.86

The wiring, not the diffusion, weakens the switch. In that cell the capacitor's two plates carried 11.2 fF and
11.0 fF of it and the switch's gate 9.3 fF, against about 72 fF of the 6 um MIM and the gate's own 4 um by 0.5 um.
A tighter drawing of the bootstrap, or a larger capacitor, would win it back.

Trace of TD0
~~~~~~~~~~~~

In the cell of plain slow inverters the first study's stress of 2.27 V lay on the pfet of the TOPN side's second delay
inverter, gate to source, at 1100.1 ns as RESET falls: its gate, TD0, went 0.47 V below VSS. The study counts
every device of a flat netlist as a switch, so with the extracted cell it judges the gates too, which the schematic
run leaves out. A transient deck outside the repository, run once for each row below, held both sides of each
version of the cell with 2.7 pF on each top plate, an ideal 1.8 V supply, VCM at 0.9 V and RESET up and down in
0.1 ns at ``tt``.

.. list-table:: TD0 and the chain at ``tt``
   :header-rows: 1

   * - Cell
     - TD0 lowest and highest
     - Worst of the chain's other nets
     - RESET to TD3 at mid-supply, up and down
     - Worst stress in the cell
   * - Schematic, plain chain
     - -0.569 V, 2.273 V
     - -0.364 V, 2.068 V
     - 5.79 ns, 6.99 ns
     - 2.369 V
   * - Extracted, plain chain
     - -0.472 V, 2.204 V
     - -0.246 V, 1.983 V
     - 10.79 ns, 11.55 ns
     - 2.272 V
   * - Extracted, plain chain, TD0's 0.76 fF to RESET taken out
     - -0.415 V, 2.142 V
     -
     - 10.69 ns, 11.16 ns
     - 2.215 V
   * - Extracted, plain chain, all 5.4 fF of TD0's wiring taken out
     - -0.547 V, 2.257 V
     -
     - 10.09 ns, 9.95 ns
     - 2.347 V
   * - Schematic, starved chain
     - -0.037 V, 1.830 V
     - -0.015 V, 1.815 V
     - 6.30 ns, 6.50 ns
     - 1.894 V
   * - Extracted, starved chain
     - -0.086 V, 1.867 V
     - -0.081 V, 1.888 V
     - 12.50 ns, 12.80 ns
     - 1.954 V

The schematic passes the rails further than the extracted cell, so the wiring is not the cause. In the extracted
cell TD0 carried 5.4 fF of wiring: 2.0 fF to VSS, 1.8 fF to VDD, 0.76 fF to RESET, 0.66 fF to TD1 and less than
0.13 fF to any other net, none of them a node of the bootstrap. Of these only RESET swings as RESET falls, and
taking it out leaves TD0 at -0.415 V. Taking out all of TD0's wiring takes it lower, since the wiring to the rails
holds it.

The cause is the first inverter's own gate charge. Its nfet and pfet are each 0.42 um by 2 um, about 7 fF of
gate, and TD0 sees about 14 fF of the next inverter's two gates and, extracted, 5.4 fF of wiring. By hand, as RESET
falls in 0.1 ns, the nfet's channel of about 9 fC leaves half through its drain, TD0, and the pfet's channel forms
in part from TD0, a few fC more, faster than the weak long devices can restore it. That takes TD0 about 0.5 V
below VSS, and the same charge takes it above VDD as RESET rises. Each later net of the plain chain passes a rail
by 0.11 V to 0.36 V the same way, since its input's edge is about as fast as the stage that it drives. With the
first stage shortened to 0.15 um at schematic level TD0 stayed within 30 mV of the rails, but the kick moved to
TD1.

In the starved inverter the devices that switch are 0.42 um by 0.15 um, and the long devices' gates never move.
The gate area that switches on each net of the chain is 6 % of all the gate area on that net, against 50 % in the
plain chain, which ``tests/test_switch_bank.py`` holds. ``tests/test_reset_chain.py`` runs the chain at schematic
level and holds every net of it within 0.1 V of the rails and its delay within 20 % of the plain chain's on each
edge, and flags the plain chain. The load pair's length of 2.4 um keeps RESET to TD3 within 16 % of the plain
chain's on each edge, both at schematic level and extracted. RESET to TD1, which sets the input phase's late
rise, is 2.89 ns and 3.15 ns at schematic level against 3.38 ns and 3.71 ns, and 5.88 ns and 6.47 ns extracted
against 5.86 ns and 5.83 ns. The chain adds 32 transistors, and the cell grows from 1827 um2 to 2403 um2.

In the extracted starved chain TD0 carries 1.14 fF to RESET, and with it taken out TD0's lowest is -0.029 V
against -0.086 V. The phase generator's nets carry 3.7 fF onto each top plate against 1.2 fF before, equal on both
sides, 1.15 fF of it from TD0. In the same deck each top plate moves by -0.85 mV in the 20 ns after RESET falls,
against -2.12 mV in the plain chain's drawing, and both sides move alike.

The router that joins the comparator's bands does not join the switch bank's selectors. A grid router on met3 and
met4, kept on the branch ``switch-bank-layout`` and not on main, drew ``top_reset`` unmirrored 16 um wide clean in
DRC and LVS and joined single selectors 18 um wide, but did not join the whole bank drawn as one block 37 um wide
and 609 um tall in six net orders (scripts outside the repository, run once each). Each selector was drawn
as its own compact block 37 um wide and routed with 200 net orders, by a script outside the repository, run once.
That run took an earlier form of the block code, before its mirrored halves and the shift that keeps a well's
ring inside the block's edge, and the selectors before the decision order above.
Four of the 16 routed (the positive selectors of the 64, 4, 2 and 1 unit groups, 11 s to 17 s each). The other
ten selectors found no room for a spine over one net's bars in any order, and the two dummy selectors were refused,
since their drivers tie a gate to the row's own supply column. A second script outside the repository, run once on
this note's circuit, drew each of the groups of 64, 8 and 1 units as one mirrored block 37 um wide, the positive
selector left of the axis and the negative one as its image, with the bit's inverters and delay left outside. None
routed in 200 net orders (13 s to 16 s each). A selector carries about 45 devices and 25 nets
in a column of gates, and each gate wants five or six spines within its own 1.6 um. The switch bank is therefore
drawn as rows of gates whose nfet and pfet share each poly finger, as standard cells do, joined by a channel
assignment over the rows, as the next section says.

Slices of the switch bank
~~~~~~~~~~~~~~~~~~~~~~~~~

``chutile.blocks.selectors`` cuts the switch bank's circuit into 19 slices of the column: one for each of the 16
selectors, and three phase generators, ``phase_m`` (the 64-unit groups' phases, from SAMPLE), ``phase_sl`` (the
other groups' phases, from SAMPLE delayed) and ``phase_pass`` (the raised level's delay P2L and the negative dummy's
P2DB, from PASS2). Each positive selector also holds its group's bit delay and the inverters of the bit and of E,
whose outputs the negative selector of the same group takes. Every instance and device of the switch bank is in
exactly one slice, which a unit test holds. ``chutile.rows`` draws each slice from its flattened circuit.

*Gates.* ``chutile.rows.gates`` draws each gate as a cell of one row height, 5.0 um:

.. list-table::
   :header-rows: 1

   * - Height above the row's lower edge
     - What lies there
   * - 0 to 0.48 um
     - Lower rail, met1
   * - 0.6 um, up to 1.68 um wide
     - Nfet band, every finger bottom-aligned
   * - 2.77 um
     - Gate contacts and every pin, each a met1 pad with via1
   * - 3.1 um, up to 1.68 um wide
     - Pfet band in the row's n-well, which starts at 2.92 um
   * - 4.52 um to 5.0 um
     - Upper rail, met1

An nfet and the pfet above it share one poly finger. Columns of diffusion lie on a grid of 0.42 um slots, each
finger spans at least two slots between its columns, and each pin lies on its own slot: a gate's contact between
two columns, a column's li brought to the pin line. A column on a rail runs in li to the rail, and a series node
that no other column, gate or cell uses is left bare. A device wider than the band is drawn as fingers in
parallel, the same device to LVS. The bootstrap's two pfets on the capacitor's upper plate sit in an island well
tied to that plate, with a gap of 1.27 um in the row's well on either side, inside the bootstrap's own cell. Tap
cells put an n tap and a p tap at each row's ends and at most every 12 um. A row's rails are VDD and VSS, or, in
the rows of the reference switches and their drivers, VRT2 and VREF_BOT. Those rows' taps have pins of their own,
so that every well and tap is on VDD and VSS (S3).

*Channels.* Every pin leaves its row upward on a met2 stub into the channel above the row, so no pin enters a
channel from above. ``chutile.rows.channel`` gives each net of a channel a met3 track from its leftmost point to its
rightmost by the left-edge rule. That needs exactly as many tracks as the most nets that overlap at one x, and the
channel is cut to that height. A net refused a track is named, a point off the 0.21 um grid is refused, and the same
spans always give the same tracks. A net with pins in several rows joins its channels through its line, or else a
met4 riser in one of the eight columns that the lines leave free, shared by risers of channels apart.

*Lines.* The levels, the controls, the supplies and the phases run along the column as met4 lines at fixed x, 34
columns at a pitch of 0.63 um, and every slice draws every one of them the whole of its height, bare where it does
not use it. The phases lie in blocks between the lines of the levels, which hold still, and no phase lies beside a
line of the register's bits, which would kick it as the register switches. The collectors of the array's 16 bottom
plates run through every slice as met1 lines at the x of the array's collectors, 0.4 um apart in the column's outer
3 um at each side. A slice's plate joins its own line in its top channel, and the label of the plate is on that line
at the slice's upper edge. A unit test reads the array's and every selector's GDS and holds each plate label to its
collector's x. Each bootstrap capacitor sits in the lane over its side's collectors, 1.34 um clear of every other
met3, and joins the top channel by two met4 stubs. The gate rows lie between x = 4.2 um and 30.03 um, between the
lines of the rails at each end, where the rails join them.

.. list-table:: Slices, from ``make build`` and ``signoff run signoff/sar_frontend.toml --only drc,lvs,pex`` on
   this revision. Every slice is 37.5 um wide.
   :header-rows: 1

   * - Slice
     - Height
     - Rows (of them on the drivers' rails)
     - Devices
     - Wiring
   * - ``selector_p6``
     - 42.87 um
     - 4 (2)
     - 77
     - 468.5 fF
   * - ``selector_n6``
     - 33.26 um
     - 3 (2)
     - 59
     - 375.5 fF
   * - ``selector_p5``
     - 42.87 um
     - 4 (2)
     - 65
     - 459.0 fF
   * - ``selector_n5``
     - 32.62 um
     - 3 (2)
     - 47
     - 358.8 fF
   * - ``selector_p4``
     - 42.24 um
     - 4 (2)
     - 77
     - 465.1 fF
   * - ``selector_n4``
     - 34.52 um
     - 3 (2)
     - 59
     - 388.9 fF
   * - ``selector_p3``
     - 51.85 um
     - 5 (3)
     - 101
     - 572.6 fF
   * - ``selector_n3``
     - 41.61 um
     - 4 (3)
     - 83
     - 464.6 fF
   * - ``selector_p2``
     - 51.85 um
     - 5 (3)
     - 101
     - 571.8 fF
   * - ``selector_n2``
     - 41.61 um
     - 4 (3)
     - 83
     - 465.5 fF
   * - ``selector_p1``
     - 50.59 um
     - 5 (3)
     - 113
     - 573.0 fF
   * - ``selector_n1``
     - 41.61 um
     - 4 (3)
     - 95
     - 480.9 fF
   * - ``selector_p0``
     - 69.19 um
     - 7 (5)
     - 119
     - 755.3 fF
   * - ``selector_n0``
     - 60.84 um
     - 6 (5)
     - 101
     - 670.4 fF
   * - ``selector_dp``
     - 29.48 um
     - 3 (2)
     - 41
     - 298.9 fF
   * - ``selector_dn``
     - 39.72 um
     - 4 (3)
     - 54
     - 411.6 fF
   * - ``phase_m``
     - 14.82 um
     - 2 (0)
     - 44
     - 147.4 fF
   * - ``phase_sl``
     - 30.27 um
     - 4 (0)
     - 60
     - 281.2 fF
   * - ``phase_pass``
     - 21.29 um
     - 3 (0)
     - 40
     - 194.2 fF
   * - All 19
     - 773.12 um, summed
     - 77
     - 1419
     -

Every slice is clean in the kit's KLayout deck and in Magic's rules, matches its schematic in LVS, and extracts, in
that run. ``selector_p6`` is listed in ``signoff/sar_frontend.toml`` with its 19 ports, and the other slices are in
the configuration's list of cells, so that each whole ``signoff run`` judges all of them.

The slices summed are 773 um tall, 2.8 times the array's 277 um. They were 984 um before the drivers' bound of
eight least devices (Circuit): the drivers of the long nfet switches of the groups of 4, 2 and 1 units and of the
dummies then took 9 to 16 legs each and filled most of 53 of 102 rows, and the selectors of those groups and the
dummies were 603 um of the 984.

.. list-table:: Build time from one run of ``make benchmark`` on this revision, each cell in a fresh interpreter, with
   the machine otherwise idle
   :header-rows: 1

   * - Cell
     - Build
   * - ``comparator``
     - 9.2 s
   * - ``top_reset``, routed by the spine router in up to 200 net orders
     - 230.4 s
   * - ``selector_p6``
     - 0.34 s
   * - ``selector_p0``, the tallest slice
     - 0.36 s
   * - Each of the 19 slices alone
     - 0.34 s to 0.45 s
   * - All 19 slices, in one interpreter
     - 0.56 s
   * - ``switch_bank``, the 19 slices stacked
     - 0.56 s

A fresh interpreter takes most of a slice's time: the 19 slices together build in 0.56 s, against 9.2 s for the
comparator. The slices are placed and routed in one pass, without the spine router's search over net orders.

The stacked bank
~~~~~~~~~~~~~~~~

``switch_bank`` stacks the 19 slices by abutment. Its upper edge meets the array's lower edge, and the slices lie
from there down in this order:

.. list-table::
   :header-rows: 1

   * - From the upper edge
     - Slices
   * - One-unit groups and the dummies
     - ``selector_p0``, ``selector_n0``, ``selector_dp``, ``selector_dn``
   * - Groups of 2 to 32 units
     - ``selector_p1``, ``selector_n1`` and so on to ``selector_n5``
   * - Their phases
     - ``phase_sl``
   * - The 64-unit groups and their phases
     - ``selector_p6``, ``selector_n6``, ``phase_m``
   * - PASS2's delays
     - ``phase_pass``

The smallest groups lie nearest the array, since a plate's line adds the most to the smallest group's capacitance
and slows it most. Each plate's met1 line runs from its via in its own slice's top channel up to the bank's upper
edge, and no further down. The bank's ports run on their lines the whole height. Any other net's line runs from
the highest slice that uses it to the lowest and stops at its last via there: the phases of the groups of 32 units
and below from ``selector_p0`` to ``phase_sl``, those of the 64-unit groups from ``selector_p6`` to ``phase_m``, on
the same columns, each group's BB and EB from its positive selector to the negative one below it, and P2L and
P2DB from ``phase_pass`` up. Unit tests hold these stops, refuse an order in which two nets would share a column,
hold each plate line to its own slice and up, and read the array's and the bank's GDS and hold every plate label
to its collector's x. The plates are labelled on their lines at the upper edge, and every other port on its line
at the lower edge.

.. list-table:: ``switch_bank``, from ``make build`` and ``signoff run signoff/sar_frontend.toml --only
   drc,lvs,pex`` on this revision
   :header-rows: 1

   * - Figure
     - Value
   * - Drawn box
     - 37.5 um by 773.12 um, 28992 um2 (``switch_bank.area_um2``)
   * - DRC, LVS, extraction
     - clean in KLayout's deck and Magic's rules; 1419 transistors, 16 MIM capacitors and 40 ports match;
       7304 fF of wiring
   * - Beside the column's floorplan
     - The floorplan fixes the column's width, 37.5 um, which the bank meets, and gives no height. The bank is
       773 um tall, beside the array's 277 um, the reset switches' 87 um and the comparator's 166 um

.. list-table:: Wiring on each plate of the extracted bank, summed from the extracted netlist's capacitors by a
   script outside the repository, run once on this revision, with the largest part of each
   :header-rows: 1

   * - Plate
     - Positive side
     - Negative side
     - Largest part
   * - 64 units
     - 130.5 fF
     - 138.5 fF
     - 63 fF and 68 fF to the 32-unit plate's line beside it
   * - 32 units
     - 153.1 fF
     - 164.7 fF
     - the lines beside it
   * - 16 units
     - 131.0 fF
     - 145.4 fF
     - the lines beside it
   * - 8 units
     - 115.0 fF
     - 123.9 fF
     - the lines beside it
   * - 4 units
     - 92.8 fF
     - 101.0 fF
     - 34 fF and 39 fF to the 8-unit plate's line
   * - 2 units
     - 62.8 fF
     - 72.2 fF
     - 23 fF and 29 fF to the 4-unit plate's line
   * - 1 unit
     - 36.8 fF
     - 56.2 fF
     - VSS and the lines beside it, 8 fF or less each
   * - Dummy
     - 32.1 fF
     - 48.6 fF
     - VSS, 11 fF and 17 fF

The plates' lines are 0.26 um wide at the collectors' pitch of 0.4 um, 0.14 um apart, so a line couples to the
lines beside it along the length that both run, about 0.11 fF/um each side in the first stack's extraction. A
one-unit plate of 19.8 fF with 56 fF of wiring settles 3.8 times slower than at schematic level, since its switch
is sized for its unit alone.

Tries of the stacked bank
~~~~~~~~~~~~~~~~~~~~~~~~~

Each try was drawn, passed DRC and LVS, and was extracted. The first, third, fourth and fifth were run in part in
the settling bench on their extraction, and the sixth whole.

1. *The groups from the largest down, every collector's line the whole height of every slice.* The bank was 984 um
   tall. BN[0] carried 280 fF of wiring, 111 fF of it to each line beside it, and BN[6] 193 fF. In the bench's
   truth part at ``tt`` on this extraction, ten plate readings lay 6 mV to 40 mV off their level at the end of
   the 400 ns of their combination: BN[0] reached 1.458 V of VRT2's 1.5 V, its one-unit switch charging 15 times
   its unit. The run was stopped after the truth part.
2. *The smallest groups nearest the array, each plate's line from its own slice up.* BN[0] carried 72 fF, BN[1]
   111 fF, BN[2] 149 fF and BN[6] 174 fF. Not run in the bench.
3. *The drivers bounded to eight least devices (Circuit).* The bank fell to 760 um and the plates' wiring to within
   3 fF of the table above. In the bench the truth part left 5 plate readings off at ``tt``, 1 at ``ss_hot``, 14 at
   ``ff_cold`` and 69 at slow process, 1.62 V and -40 C. The groups of 32 units and below entered sampling with
   their bootstrapped nfets off. Their input phase and BOOST ran about 500 um along the bank on met4 lines of about
   200 fF each, SIN beside SINB and BOOST beside BOOSTB with 64 fF between each pair, driven by least gates. BOOST
   rose with SIN, so MDOWN let go of DRIVE before DRIVE fell, and the switch's gate stayed near 0 V (the negative
   32-unit switch's at -0.03 V at the end of its combination at ``tt``, in a rerun of the truth deck that saved it).
   The plates crept to VINN through the input pfets alone, BN[5] 23 mV short after 400 ns. The runs were stopped
   after the truth, resistance and ratio parts.
4. *The input phase, BOOST, P2L and P2DB from gates four least devices strong, and each phase line between two
   bit lines (Lines).* The truth part passed at ``tt``, ``ss_hot`` and ``ff_cold`` and left 24 plate readings off
   at slow process, 1.62 V and -40 C, up to 152 mV. There the 32-unit group's bootstrap gate went to 1.17 V as the
   input phase began, sharing the upper plate's charge with its own wiring, and the precharge pfet, on while the
   gate was below VDD, was still charging them back when BOOST rose, 7 ns after the input phase at that condition.
   The lower plate's rise went out through that pfet, the gate ended at 1.68 V against an input of 0.8 V, and the
   plate crept towards VINN through the input pfet, in a rerun of the truth deck that saved the bootstrap's nets.
   The runs were stopped after the truth part.
5. *BOOST six slow inverters after the control in the switch bank instead of four, and every bootstrap capacitor of
   the bank at least 3.6 um square instead of 3 um (Circuit).* The truth part passed at ``tt``, ``ss_hot`` and
   ``ff_cold`` and left 2 plate readings off at slow process, 1.62 V and -40 C, BP[5] 40 mV short of VINP and
   BN[4] 11 mV past VINN, both as the groups entered sampling from the references. The runs were stopped after
   the truth part.
6. *Every bootstrap capacitor of the bank the 64-unit group's, 25 um2, 3.6 um by 6.945 um (Circuit).* The truth
   part passed at all four conditions. The stress rose to 2.675 V at ``tt``, 2.463 V at ``ss_hot``, 2.461 V at
   slow and cold and 2.830 V at ``ff_cold``, each time on a bootstrap's MDRIVEP, gate to source, 60.1 ns into the
   run, as the register resets under RESET: the bits beside the input phase's line, B[3] and E[3], fell in
   0.1 ns and kicked it to about -0.9 V. The run also gave ``shoot_fC`` near 1000 fC at every condition, which
   traced to the bench: ngspice gives a device's current in the direction that it conducts in, whichever end is
   named its drain, so the sign that the bench took from the device's ends was wrong for the extraction's
   reversed fingers, and at schematic level it read every pfet's current the wrong way, which hid any current
   between a pfet and an nfet of one plate. The bench now takes the direction from the voltages across the switch
   (``out_of_plate`` in ``benches/settling.py``, with its test).
7. *The phases in blocks between the lines of the levels, none beside a bit's line (Lines), and the bench's
   currents directed by voltage.* This is the bank of the results below.

Open problems
-------------

These stay open after the tries of the next section and of the stacked bank:

- The extracted bank settles in 157.0 ns at ``ss_hot``, 128.7 ns at slow and cold and 135.3 ns at ``ff_cold``
  against 120 ns (Results). The means not yet tried are a switch for each small group sized for its plate's
  wiring as well as its units, shorter delays of the slow inverters between the groups, and plate lines kept
  further apart or on alternate layers, which the lane has room for.
- The extracted bank's stress misses at ``tt`` (2.091 V) and ``ff_cold`` (2.224 V) on the negative dummy
  bootstrap's MLOW as the register resets. The traced cause is the plates' met1 lines under that bootstrap's
  capacitor; a met2 sheet on VSS between the lines and the capacitor's lower plate is the first means to try.
- At ``ff_cold`` the supply is the stress limit, 1.98 V, so any node past a rail breaks it. In the reset switches'
  starved inverter the series node between the long pfet and the short one goes about 0.15 V above VDD as RESET
  rises in 0.1 ns, which puts 2.129 V on the long pfet. At schematic level a bootstrap's precharge pfet takes
  2.073 V as the input phase begins; by its timing the dip of the switch's gate comes as DRIVE falls and the
  cascode lets go of the gate, through the pass pfet's gate-drain capacitance. That is not traced further.
- The input switches close at full strength. The current into the plates that move as the groups enter sampling
  is 558 uA at ``ss_hot`` on the extracted bank against the architecture's 70 uA (S2), and the plates that hold are
  kicked by up to 702 mV at the entry, the negative dummy's. The top plates stay within the rails there, since the
  reset switches hold them.
- The plates that hold as the groups leave sampling are kicked by 389 mV to 606 mV on the extracted bank. The top
  plates stay within the rails.
- The switch bank's own delay chains are still plain slow inverters, each driven by a port whose edge in the
  bench is 0.1 ns. The trace of TD0 above found that mechanism in ``top_reset``. The bench does not judge the
  bank's gates, so whether the bank's chains pass the rails the same way has not been run.
- Wire resistance is not extracted (the configuration's default of capacitance alone). The plates' met1 lines,
  up to about 700 um long at 0.26 um, and the references' met4 lines, 773 um at 0.33 um, are left out by hand:
  about 0.34 kohm on the longest plate line at the kit's 0.125 ohm a square, and about 0.11 kohm on a reference
  line at 0.047 ohm a square, against the 64-unit switch's 2.1 kohm.

Tries of the switch bank revision
---------------------------------

The review's S1 to S4 asked for the drivers on the reference span, the balance of summed currents, a slow closing
edge of the switches that move while others hold, and a slow closing edge of the input switches. Each try below
was run as ``python3 benches/settling.py --parts conversion`` on a copy of the circuit with the change, against the
extracted array and the extracted reset switches of plain slow inverters. Those runs held RESET high from the
operating point, so the reset switches held the top plates unboosted until the first RESET fell at 1.1 us, which
the bench has since mended. The first conversion's entry in those runs is therefore harsher than in the results
above, and the second's is alike.

.. list-table::
   :header-rows: 1

   * - Try
     - Stress of the switch bank, ``ss_hot``, slow and cold, ``ff_cold``
     - ``top_excursion_mV``, same order
     - ``settle_ns``, same order
     - Kept
   * - 1. Drivers on VREF_BOT and VRT2, current-balanced lengths, pfets three times the nfets' width
     - 1.896, 1.870, 2.071 V
     - 4.1, 63.8, 0 mV (0 at ``tt``)
     - 94.3, 74.1, 78.5 ns (64.1 at ``tt``)
     - Yes, the circuit of this note
   * - 2. As 1, with each phase's closing rails through a long device (nfets of 15 um and 8 um, pfets of 6 um and
       2.5 um, for the 64-unit groups and the rest) and the bootstraps' pass pfet 15 um long
     - 2.375, 2.160, 2.553 V
     - 0, 0, 0 mV
     - 125.4, 97.2, 83.9 ns
     - No
   * - 3. As 1, with each input phase's SINB ramped by a 7 um MIM square and a 10 um nfet limiting its NAND2's
       pull-down, and BOOST from the input phase through four slow inverters
     - 2.028, 2.053, 2.392 V
     - 5.4, 102.3, 0 mV
     - 94.3, 74.0, 79.0 ns
     - No
   * - 4. As 1, with the input switches half as wide (0.5 um), on the bench as mended and the reset switches'
       starved chain
     - 1.925, 1.953, 2.300 V
     - 5.9, 19.9, 0 mV
     - 94.5, 74.4, 78.6 ns
     - No

Try 1 meets the top plates' target at all four conditions with no further means. The balance of summed currents
makes each step's jump of the common mode nearly the top plate's final move, and the pfets' width puts the
imbalance below one at three conditions and at 1.34 for the 64-unit pair at ``ss_hot``. Against the first study's
circuit, whose drivers ran on VDD and whose small groups' lengths grew in proportion, the excursion fell from
400.1, 285.7 and 113.0 mV at ``ss_hot``, slow and cold, and ``ff_cold`` to 4.1, 63.8 and 0 mV. It adds no
capacitance to the top plates, so it costs the noise and settling rows nothing beyond the small groups' longer
switches, which set the slowest test at ``ss_hot`` (the test of B[1], 94.5 ns).

Try 2 is the slow closing edge of the reference switches. A rail through a long device passes the gates' charge
of many switches at a limited current, so that their gates ramp when many close at once. It took the kicks as the
groups leave sampling from 492 to 283 mV at ``ss_hot`` and the excursion to 0 everywhere. The rail is shared with
the switches that already hold, so a bit test bounces it and slows them too, and the test of B[1] settled in
125.4 ns at ``ss_hot``, past 120 ns. The long pass pfet's gate capacitance couples DRIVE's fall onto the switch's
gate as the input phase begins: the stress reached 2.553 V at ``ff_cold`` on the precharge pfet, whose gate is the
switch's gate, so that gate went about 0.57 V below VSS.

Try 3 is the slow closing edge of the input switches. A first run with the ramp alone left BOOST on its fixed
chain. The input phase, inverted from the ramp, then rose after BOOST, MDOWN held DRIVE high, and the switches'
gates never left 0.4 V, so the plates sampled through the pfets alone. BOOST taken from the input phase mends
that, but the input phase still rises at once from the middle of the ramp, so the bootstrapped nfet closes at full
strength, and the ramped pfet only delays it. The entry current at ``ss_hot`` fell from 834 to 455 uA, but the
entry kicks grew to 792 mV at ``ff_cold``. A pfet that follows a ramp limits the current only for plates that fall;
for plates that rise the nfet must follow a ramp of its gate, whose few femtofarads a limited current of about
0.3 uA would have to charge, and whose bootstrap shares that gate with its capacitor.

Try 4 weakens the input switches, which hold the plates that stay as the 64-unit groups leave sampling. The
stress at ``ff_cold`` rose from 2.070 to 2.300 V.

First study
-----------

The rest of this note records the first study, ``benches/switch_study.py``, which the settling bench replaced. It
held the switch bank and the reset switches at schematic level with the array as ideal capacitors, the drivers
on VDD and VSS, and the small groups' lengths in proportion. Its last figures were stress 1.984, 2.019, 1.933 and
2.159 V, excursion 0, 400.1, 285.7 and 113.0 mV, and settling 33.9, 64.4, 51.0 and 22.3 ns at ``tt``, ``ss_hot``,
slow and cold, and ``ff_cold``.

The study's resistors from each top plate to VCM were 1 Gohm until its last figures. A run with them drew the
top plates apart by about 0.55 uV a nanosecond (0.7 nA into 2.5 pF at 0.7 V from VCM), which kept the difference
more than a quarter LSB from its final value until about 107 ns into the MSB test. That was the tail of 54 to
82 uV once listed here, and it set ``settle_ns`` at ``tt`` and ``ff_cold``. With 1 Tohm the same tail is gone.

Four tries of the orders have been run:

.. list-table::
   :header-rows: 1

   * - Try
     - Result
   * - Series devices of 1.5 um in the drivers, for a slow closing edge, before the reset switches were widened
     - 302 mV of excursion at ``tt``. Not kept
   * - Series devices of 1.0 um in the drivers
     - 0 mV at ``ff_cold`` but 355 mV at ``tt`` and 600 mV at ``ss_hot``, at the MSB decision of the run to -FS,
       where B[6] clears while B[5] is set and both plates float at once. Not kept
   * - At a decision, the new bit set first and the old one cleared four slow inverters late
     - 179 mV at ``tt``, 352 mV at slow and cold and 168 mV at ``ff_cold``, at the same decision. Not kept
   * - At a decision, the old bit cleared first and the new one set four slow inverters late, and the negative
       dummy back to VREF_TOP eight after PASS2 falls
     - Kept. Against the circuit before it, with the 1 Gohm resistors: stress 2.08, 2.03, 1.94 and 2.35 V at
       ``tt``, ``ss_hot``, slow and cold, and ``ff_cold``, against 2.12, 2.17, 2.05 and 2.41 V, and excursion 0
       mV at ``tt`` against 24.3 mV, the rest within 0.3 mV

The first two were each run as ``python3 benches/switch_study.py --corner CORNER --parts entry`` on a copy with the
change. The last two were run as ``python3 benches/switch_study.py --corner CORNER --parts
truth,resistance,entry`` at the four corners on a copy with the change, with the reset switches still sharing one
phase generator.

Six tries on the stress followed, each against the circuit before them, whose figures were stress 2.117, 2.034,
1.968 and 2.353 V, excursion 0, 418.6, 316.1 and 119.3 mV, and settling 33.49, 64.95, 50.85 and 21.31 ns at
``tt``, ``ss_hot``, slow and cold, and ``ff_cold``. Each was run as ``python3 benches/switch_study.py --corner
CORNER --parts entry`` on a copy with the one change, which gives the same entry figures as a run of all three
parts. Stress on a device other than the study's worst comes from the waveforms of the same run.

.. list-table::
   :header-rows: 1

   * - Try
     - Result
   * - BOOST falling with the gap's copy, two slow inverters after the input phase
     - Stress 2.082, 2.034, 1.935 and 2.353 V, MPASS no longer the worst at any corner. The copy's added load
       delays the reference phase by 0.05 to 0.14 ns, and settling is 33.61, 66.14, 51.14 and 21.60 ns. Not kept
   * - BOOST from the end of the delay chain, four slow inverters after the input phase
     - Kept. Stress 2.082, 2.034, 1.935 and 2.353 V, the dummy's plate then the worst at ``tt`` and ``ff_cold``.
       Settling 33.76, 63.46, 50.51 and 21.57 ns, excursion 0, 418.6, 315.7 and 119.4 mV
   * - A cancelling nfet for each one-unit nfet switch, its gate from a strong inverter of four least nfets
     - At ``tt`` and ``ff_cold``: the dummy's input pfet 1.955 V and 2.176 V, settling 34.39 and 22.35 ns,
       excursion 0 and 112.7 mV. Not kept
   * - One cancelling nfet for each one-unit plate, its gate from a NOR2 of both nfet switches' gates, its nfets
       twice and its pfets four times the least width
     - At ``tt`` and ``ff_cold``: the dummy's input pfet 2.041 V and 2.283 V, settling 34.00 and 21.19 ns. Not kept
   * - As the first cancelling try, with an inverter of a least nfet and a pfet eight times as wide
     - Kept. At ``tt`` and ``ff_cold``: the dummy's input pfet 1.944 V and 2.159 V, settling 34.32 and 22.28 ns,
       excursion 0 and 113.1 mV
   * - As the NOR2 try, its nfets of the least width and its pfets 16 times it, on top of the kept BOOST
     - Stress 2.022, 2.024, 1.933 and 2.247 V, the dummy's input pfet the worst at ``tt`` and ``ff_cold``.
       Settling 34.03, 63.96, 50.52 and 21.07 ns, excursion 0, 406.9, 296.1 and 118.1 mV. Not kept

The first study's last figures, above, are of both kept changes with the gates' legs, one run at each corner.

Switch bank design note
=======================

The switch bank sets the bottom plates of the capacitor array, and the top-plate reset switches hold the top
plates at VCM, as the architecture's "Switching" and "Switch bank" sections say. This note covers the circuit of
both, drawn as SPICE by ``chutile.blocks.switch_bank``, its study at schematic level, and the layout of
``top_reset``. The switch bank is not laid out yet, and the settling bench on the extracted cells is not built.
``signoff/pending`` lists both.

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
a chain of four slow inverters later, the capacitor's lower plate goes to the input and lifts the gate to the input
plus nearly VDD. The gate is thus boosted only once both sides have nearly met, as the review's F2 asks. The two
pfets on the capacitor's upper plate sit in a well on that plate.

One control drives each switch kind through non-overlapping phases. The input phase rises two slow inverters after
SAMPLE and falls at once. The reference phase rises at once and falls two slow inverters late. Strong inverters
carry the reference phase to every selector. Five orders keep plates from moving against each other:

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
late bit. Each bit test thus starts its new bit a few nanoseconds late, which the study does not measure. The set
bit waits, not the cleared one: the other order passes through a code above the input, and at full scale it drives
a top plate past a rail (179 mV at ``tt``, 352 mV at slow and cold and 168 mV at ``ff_cold`` in one run of the
study at each, at the MSB decision of the run to -FS).

Each reset switch has its own phase generator, driven by RESET, so that ``top_reset`` is the mirror image of
itself. The reset switches need no reference phase, so their generators leave it out.

Sizes
-----

The 64-unit group's switches are below. A group's reference switch has a conductance in proportion to its units:
its width scales down to the kit's 0.42 um, and below that its length grows, so that every group has the same
time constant. Its gate driver's devices scale with the switch's gate area. Every device is one finger, since the
kit's models refuse some sizes split in fingers at ``ss`` (a negative ``pclm``, for one at 3.36 um in four fingers).
A unit test holds this.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width and length
   * - Reference pfet, VREF_TOP and VRT2
     - 3.36 um by 0.15 um, down to 0.42 um by 1.2 um for one unit
   * - Reference nfet, VREF_BOT and VRB2
     - 0.84 um by 0.15 um, down to 0.42 um by 2.4 um for one unit
   * - Input nfet, bootstrapped
     - 1.0 um by 0.15 um, with a 5 um by 5 um MIM capacitor
   * - Input pfet
     - 1.0 um by 0.15 um
   * - Reset nfet, bootstrapped, and reset pfet
     - 4.0 um by 0.5 um, with a 6 um by 6 um MIM capacitor

The pfet references are four times as wide as the nfets, about as strong as them at ``tt`` at the levels that they
pass. The transmission gate alone does not reach the target: a run at slow process, 1.62 V and -40 C of a gate of a
3 um nfet and a 3 um pfet gave 1 Mohm at 0.9 V, so the input and reset switches are bootstrapped.

Study
-----

``benches/switch_study.py`` builds a deck of both cells with the array as ideal capacitors of the kit's MIM unit
at the corner, takes the corner from the locked limits file, and runs ngspice in ``build/switch_study/``. Ideal
sources drive the levels and controls, and a 1 Tohm resistor from each top plate to VCM gives the operating point.
A ``.spiceinit`` in each run folder holds ngspice to one thread, since ngspice takes its thread count from its own
``num_threads``, two unless set, and not from ``OMP_NUM_THREADS``. Runs before this note's figures had two
threads. It has three parts:

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs
     - Figures
   * - ``truth``
     - Every combination of SAMPLE, PASS2, B and E on all 16 selectors, each held 400 ns, every plate checked
       against the switching section's rule
     - ``truth_errors``, ``truth_checked``
   * - ``resistance``
     - A 1 uA test current out of each 64-unit plate on each reference, then on the input from 0.2 V to 1.6 V, and
       out of each top plate with RESET high
     - ``r_ref_kohm``, ``r_in_kohm``, ``r_reset_kohm``, the worst of each
   * - ``entry``
     - From code 0 to +FS and from code 16383 to -FS: RESET, the register to 1000000, sampling, RESET falling,
       the MSB test, two bit tests as a SAR register makes them, and PASS2 rising
     - ``stress_V``, ``top_excursion_mV``, ``settle_ns``

You run it as ``python3 benches/switch_study.py --corner ss_hot --temp -40 --parts truth,resistance,entry``. The
jump between the two runs to the last code of the other sign happens under RESET and stands in for a finished
conversion, so the stress and excursion leave out 20 ns around it. The stress, excursion and settling
measurements are in ``chutile/checks/switching.py``, with their tests in ``tests/test_switching.py``.

Results
-------

.. list-table:: Study at schematic level, one run of each command above at each corner
   :header-rows: 1

   * - Figure
     - Target
     - ``tt``
     - ``ss_hot``
     - ``ss``, 1.62 V, -40 C
     - ``ff_cold``
   * - ``truth_errors`` of 256
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``r_ref_kohm``
     - at most 7
     - 1.22
     - 2.19
     - 1.37
     - 1.12
   * - ``r_in_kohm``
     - at most 30
     - 1.03
     - 2.20
     - 2.48
     - 0.61
   * - ``r_reset_kohm``
     - at most 18
     - 0.79
     - 1.38
     - 0.74
     - 0.49
   * - ``stress_V``
     - at most 1.98
     - 2.12
     - 2.03
     - 1.97
     - 2.35
   * - ``top_excursion_mV``
     - at most 100
     - 0
     - 418.6
     - 316.1
     - 119.3
   * - ``settle_ns``
     - at most 120
     - 33.5
     - 64.9
     - 50.8
     - 21.3
   * - Wall time of the run, with other jobs on the machine
     -
     - 8.6 min
     - 8.6 min
     - 9.2 min
     - 9.2 min

Every resistance meets its target with room at every corner, slow and cold among them, every selector follows the
switching rule, and the top plates settle in time at every corner. The stress meets its target at slow process,
1.62 V and -40 C only, and the top plates' excursion at ``tt`` only.

.. list-table:: Where the worst cases lie
   :header-rows: 1

   * - Corner
     - Worst stress
     - Worst excursion
   * - ``tt``
     - MPASS of TOPN's bootstrap, gate to drain, 2.12 V at 1100.2 ns, as RESET falls
     - none
   * - ``ss_hot``
     - MS of TOPN's bootstrap, gate to drain, 2.03 V at 1156.0 ns
     - TOPN 418.6 mV above VDD at 1155.9 ns, as the groups other than the 64-unit ones leave sampling
   * - ``ss``, 1.62 V, -40 C
     - MPASS of TOPN's bootstrap, 1.97 V at 1100.2 ns
     - TOPN 316.1 mV at 1149.9 ns
   * - ``ff_cold``
     - The positive dummy's input pfet, gate to drain, 2.35 V at 90.1 ns, at the entry into sampling
     - TOPP 119.3 mV at 1133.2 ns

The tail figures are sensitive to the simulator's steps. A run of an earlier netlist of the same devices, which
differed only in the names and order of its subcircuits, gave 23.6 mV of excursion at ``tt``, 177.9 ns of settling
at ``ss_hot`` and 2.48 kohm for the input switch at slow and cold, against 24.3 mV, 157.0 ns and 2.74 kohm in the
same study of that time.

``tests/test_switch_resistance.py`` holds the study's figures at ``tt`` for the 64-unit group against a DC
operating point of the one device with 10 mV across it: 1.226 kohm for the pfet to VREF_TOP against the study's
1.22 kohm, and 1.184 kohm for the nfet to VREF_BOT against 1.19 kohm.

``tests/test_switch_settle.py`` holds ``settle_ns`` against the RC of the 64-unit group. Every group has the same
RC, so the top plates follow one pole of time constant R C, with R the group's reference switch and C its 64 units
at the corner's MIM capacitance (1.27 pF at ``tt``, 1.50 pF at ``ss_hot``). After the last reference switch starts
to conduct (21.3 ns after sampling ends at ``tt``, 35.7 ns at ``ss_hot``, as the study prints), the groups other
than the 64-unit one move the top plates' difference by 1.38 V, which takes R C times ln(1.38 V over 42.7 uV) to
come within a quarter LSB.

.. list-table:: Settling after the last onset
   :header-rows: 1

   * - Corner
     - By hand
     - Study
   * - ``tt``
     - 16.1 ns
     - 12.2 ns
   * - ``ss_hot``
     - 34.2 ns
     - 29.3 ns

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
     - 26.9 um by 69.8 um, 1876.4 um2 (``top_reset.area_um2``), each half's columns in tiers of 11.4 um
   * - DRC, LVS, extraction
     - clean in KLayout's deck and Magic's rules, 68 devices and 6 ports match, 327.9 fF of wiring
   * - Wiring capacitance on TOPP and on TOPN
     - 9.9 fF each, 0.009 fF between the two
   * - RESET to TOPP and to TOPN
     - 0.051 fF each
   * - Each bootstrap capacitor's upper and lower plate
     - 11.2 fF and 11.0 fF of wiring, against about 72 fF of the 6 um MIM

A first drawing of the cell, not mirrored, put 3.27 fF from RESET onto TOPN against 0.14 fF onto TOPP. As RESET
fell by 1.8 V, that would have moved the top plates apart by about 2.1 mV on their 2.7 pF (3.1 fF times 1.8 V over
2.7 pF, a hand estimate), an offset of about 12 LSB at 14 bits. The mirrored cell has no such difference.

You can run the study with the extracted reset switches in place of the schematic's, as
``python3 benches/switch_study.py --corner tt --parts resistance,entry --reset-netlist NETLIST``, where NETLIST is
a copy of ``build/signoff/sar_frontend/netlists/top_reset.spice`` from a whole run (each run empties that folder).
One run at ``tt``, 6.4 minutes with other jobs on the machine, gave:

.. list-table:: Study at ``tt`` with the schematic's and the extracted reset switches
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - ``r_reset_kohm``
     - 0.79
     - 1.02
   * - ``stress_V``
     - 2.12
     - 2.26
   * - ``top_excursion_mV``
     - 0
     - 0
   * - ``settle_ns``
     - 33.5
     - 34.0

The reset switch is 29 % weaker after extraction, with 18 kohm still far off. The wiring's capacitance on the
bootstrap's nodes takes a share of the boost from the switch's gate. Three more runs of the resistance part at
``tt`` through ``--reset-netlist``, each on a netlist edited for it outside the repository, show it:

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

The wiring, not the diffusion, weakens the switch. The capacitor's two plates carry 11.2 fF and 11.0 fF of it and
the switch's gate 9.3 fF, against about 72 fF of the 6 um MIM and the gate's own 4 um by 0.5 um. A tighter drawing
of the bootstrap, or a larger capacitor, would win it back. The stress of 2.26 V
lies on the pfet of the TOPN side's second boost delay inverter, gate to source, at 1100.1 ns as RESET falls: its
gate, TD0, goes 0.46 V below VSS. The study counts every device of a flat netlist as a switch, so with the
extracted cell it judges the gates too, which the schematic run leaves out. Whether TD0 does the same in the
schematic is therefore not known, and why it passes the rail is not traced.

The router that joins the comparator's bands does not join the switch bank's selectors. Each selector was drawn
as its own compact block 37 um wide and routed with 200 net orders, by a script outside the repository, run once.
That run took an earlier form of the block code, before its mirrored halves and the shift that keeps a well's
ring inside the block's edge, and the selectors before the decision order above.
Four of the 16 routed (the positive selectors of the 64, 4, 2 and 1 unit groups, 11 s to 17 s each). The other
ten selectors found no room for a spine over one net's bars in any order, and the two dummy selectors were refused,
since their drivers tie a gate to the row's own supply column. A second script outside the repository, run once on
this note's circuit, drew each of the groups of 64, 8 and 1 units as one mirrored block 37 um wide, the positive
selector left of the axis and the negative one as its image, with the bit's inverters and delay left outside. None
routed in 200 net orders (13 s to 16 s each). A selector carries about 45 devices and 25 nets
in a column of gates, and each gate wants five or six spines within its own 1.6 um. The switch bank needs
gates whose nfet and pfet share each poly finger, as standard cells do, with a router that runs inputs and outputs
over the rows, before it can be drawn in the column's 37.5 um.

Open problems
-------------

The study shows why, and they stay open:

- A plate whose switches are both open takes the charge of its switches' gates as they change. The one-unit
  groups and the dummies have reference switches of the kit's least width made long, so that their time constant
  matches the others', and their gates are a large part of a unit. As the reference phase opens them at the entry
  into sampling, the positive dummy's plate goes below VSS while its input pfet's gate is at VDD, which is the
  worst stress at ``ff_cold``. No order of the moves removes this. Less gate charge on those plates is still to try.
- A plate that stays on its reference follows the top plate too, by the share of the switches' resistances, when
  others move as fast. With equal time constants the top plate then steps to its final value without overshoot,
  but only among switches of one kind. The ratio of a pfet's resistance at VREF_TOP to an nfet's at VREF_BOT
  differs between corners (in earlier runs of this study with the pfets twice as wide as the nfets it was 2.1 at
  ``tt``, 1.2 at ``ss_hot`` and 3.1 at ``ff_cold``), so no one width ratio holds at every corner. At ``ss_hot``
  the negative top plate goes 419 mV above VDD at 1156 ns, when the groups other than the 64-unit ones leave
  sampling.
- The reset switches' bootstrap takes the worst stress at ``tt`` and at slow and cold, on its pfet MPASS as RESET
  falls. The orders of the bank do not reach it.

The study's resistors from each top plate to VCM were 1 Gohm until this note's figures. A run with them drew the
top plates apart by about 0.55 uV a nanosecond (0.7 nA into 2.5 pF at 0.7 V from VCM), which kept the difference
more than a quarter LSB from its final value until about 107 ns into the MSB test. That was the tail of 54 to
82 uV once listed here, and it set ``settle_ns`` at ``tt`` and ``ff_cold``. With 1 Tohm the same tail is gone.

Three tries of the orders have been run:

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
phase generator. The figures of the Results section are of the circuit of this note, with 1 Tohm. The settling
bench on the extracted array will replace them once the switch bank is drawn.

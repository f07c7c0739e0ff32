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

When the input phase falls, the cascode pulls the gate to VSS while the lower plate still sits on the input. BOOST
falls at the end of the same chain, four slow inverters later, and only then does the lower plate go to VSS. In the
other order, BOOST falling with the input phase, the lower plate fell first and took the pass pfet's gate to VSS
while the switch's gate still sat a boost above the input, 2.12 V from gate to drain on MPASS at ``tt``.

One control drives each switch kind through non-overlapping phases. The input phase rises two slow inverters after
SAMPLE and falls at once. The reference phase rises at once and falls two slow inverters late. BOOST rises and
falls four slow inverters after the control. Strong inverters carry the reference phase to every selector. Five
orders keep plates from moving against each other:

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

The one-unit plates, of the one-unit groups and of the dummies, each carry a cancelling nfet for each nfet
reference switch. The switch is the kit's least width made long, and its gate is a large part of a unit, so its
falling gate takes the floating plate below VSS as it opens. The cancelling nfet has its drain and source on
the plate and half the switch's gate area. Its gate comes from the switch's gate through an inverter of a least
nfet and a pfet eight times as wide, which trips well above VDD / 2, so that its channel forms from the plate as
the switch lets go of it. The one-unit plates' pfet reference switches have a quarter of that gate area and take
their plate about 0.1 V above VREF_TOP, within the rails, so they have none.

Gates whose devices would be wider than 3.36 um are drawn as legs in parallel, each a whole stack with its own
series nodes, so that no finger row grows taller than 3.36 um. The drivers of the one-unit and two-unit groups'
nfet switches, scaled to those switches' long gates, take eight and four legs.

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
     - 0.84 um by 0.15 um, down to 0.42 um by 4.8 um for one unit
   * - Cancelling nfet on a one-unit plate
     - 0.42 um by 2.4 um, half the nfet reference switch's gate area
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
     - 1.984
     - 2.019
     - 1.933
     - 2.159
   * - ``top_excursion_mV``
     - at most 100
     - 0
     - 400.1
     - 285.7
     - 113.0
   * - ``settle_ns``
     - at most 120
     - 33.9
     - 64.4
     - 51.0
     - 22.3
   * - Wall time of the run, with other jobs on the machine
     -
     - 10.7 min
     - 10.2 min
     - 11.1 min
     - 11.1 min

Every resistance meets its target with room at every corner, slow and cold among them, every selector follows the
switching rule, and the top plates settle in time at every corner. The stress meets its target at slow process,
1.62 V and -40 C, and misses it at ``tt`` by 4 mV. The top plates' excursion meets its target at ``tt`` only.

.. list-table:: Where the worst cases lie
   :header-rows: 1

   * - Corner
     - Worst stress
     - Worst excursion
   * - ``tt``
     - The input nfet of the negative 8-unit group, gate to drain, 1.984 V at 3181.6 ns, at the MSB decision of
       the run to -FS, where BN[3] on VREF_TOP follows TOPN up
     - none
   * - ``ss_hot``
     - The same switch, 2.019 V at 3182.0 ns
     - TOPN 400.1 mV above VDD at 1155.9 ns, as the groups other than the 64-unit ones leave sampling
   * - ``ss``, 1.62 V, -40 C
     - The pfet to VREF_TOP of the negative 8-unit group, gate to drain, 1.933 V at 3182.1 ns
     - TOPN 285.7 mV at 1150.0 ns
   * - ``ff_cold``
     - The positive dummy's input pfet, gate to drain, 2.159 V at 90.0 ns, at the entry into sampling
     - TOPP 113.0 mV at 1133.1 ns

The tail figures are sensitive to the simulator's steps. A run of an earlier netlist of the same devices, which
differed only in the names and order of its subcircuits, gave 23.6 mV of excursion at ``tt``, 177.9 ns of settling
at ``ss_hot`` and 2.48 kohm for the input switch at slow and cold, against 24.3 mV, 157.0 ns and 2.74 kohm in the
same study of that time.

``tests/test_switch_resistance.py`` holds the study's figures at ``tt`` for the 64-unit group against a DC
operating point of the one device with 10 mV across it: 1.226 kohm for the pfet to VREF_TOP against the study's
1.22 kohm, and 1.184 kohm for the nfet to VREF_BOT against 1.19 kohm. It also holds that nfet against a hand
calculation from the kit's model parameters of its bin: the square law in deep triode with the body effect of k1
and k2, the mobility's degradation in the vertical field, and the series and diffusion resistance that the kit's
subcircuit adds. That gives 0.89 kohm (0.62 kohm of channel, 0.08 kohm of rdsw and 0.18 kohm of diffusion),
25 % under the study's 1.19 kohm, since it leaves out the threshold's short-channel terms and the depth of the
inversion layer. The test allows a ratio of 1.45 either way, which a factor of 2 breaks.

``tests/test_switch_settle.py`` holds ``settle_ns`` against the RC of the 64-unit group. Every group has the same
RC, so the top plates follow one pole of time constant R C, with R the group's reference switch and C its 64 units
at the corner's MIM capacitance (1.27 pF at ``tt``, 1.50 pF at ``ss_hot``). After the last reference switch starts
to conduct (21.2 ns after sampling ends at ``tt``, 35.5 ns at ``ss_hot``, as the study prints), the groups other
than the 64-unit one move the top plates' difference by 1.38 V, which takes R C times ln(1.38 V over 42.7 uV) to
come within a quarter LSB.

.. list-table:: Settling after the last onset
   :header-rows: 1

   * - Corner
     - By hand
     - Study
   * - ``tt``
     - 16.1 ns
     - 12.7 ns
   * - ``ss_hot``
     - 34.2 ns
     - 28.9 ns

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
     - 26.5 um by 69.0 um, 1827 um2 (``top_reset.area_um2``), each half's columns in tiers of 11.4 um
   * - DRC, LVS, extraction
     - clean in KLayout's deck and Magic's rules, 64 devices and 6 ports match, 319.9 fF of wiring
   * - Wiring capacitance on TOPP and on TOPN
     - 9.4 fF each, 0.009 fF between the two
   * - RESET to TOPP and to TOPN
     - 0.052 fF each
   * - Each bootstrap capacitor's upper and lower plate, and the switch's gate
     - 11.6 fF, 11.8 fF and 9.0 fF of wiring, against about 72 fF of the 6 um MIM

A first drawing of the cell, not mirrored, put 3.27 fF from RESET onto TOPN against 0.14 fF onto TOPP. As RESET
fell by 1.8 V, that would have moved the top plates apart by about 2.1 mV on their 2.7 pF (3.1 fF times 1.8 V over
2.7 pF, a hand estimate), an offset of about 12 LSB at 14 bits. The mirrored cell has no such difference.

You can run the study with the extracted reset switches in place of the schematic's, as
``python3 benches/switch_study.py --corner tt --parts resistance,entry --reset-netlist NETLIST``, where NETLIST is
a copy of ``build/signoff/sar_frontend/netlists/top_reset.spice`` from a whole run (each run empties that folder).
One run at ``tt``, 8.3 minutes with other jobs on the machine, gave:

.. list-table:: Study at ``tt`` with the schematic's and the extracted reset switches
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - ``r_reset_kohm``
     - 0.79
     - 1.05
   * - ``stress_V``
     - 1.98
     - 2.27
   * - ``top_excursion_mV``
     - 0
     - 0
   * - ``settle_ns``
     - 33.9
     - 34.5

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
A tighter drawing of the bootstrap, or a larger capacitor, would win it back. The stress of 2.27 V lies on the
pfet of the TOPN side's second boost delay inverter, gate to source, at 1100.1 ns as RESET falls: its gate, TD0,
goes about 0.47 V below VSS. The study counts every device of a flat netlist as a switch, so with the
extracted cell it judges the gates too, which the schematic run leaves out. Whether TD0 does the same in the
schematic is therefore not known, and why it passes the rail is not traced.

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
in a column of gates, and each gate wants five or six spines within its own 1.6 um. The switch bank needs
gates whose nfet and pfet share each poly finger, as standard cells do, with a router that runs inputs and outputs
over the rows, before it can be drawn in the column's 37.5 um.

Open problems
-------------

The study shows why, and they stay open:

- A plate whose switches are both open takes the charge of its switches' gates as they change. The cancelling
  nfets take back the charge that is left once the switch is open, but not the kick of the fast falling edge
  itself, since the switch's time constant onto its plate is longer than the edge and the cancelling nfet's gate
  rises only after its inverter trips. At ``ff_cold`` the positive dummy's plate still dips below VSS for about
  40 ps at the entry into sampling, which is the worst stress there, 2.159 V against 2.353 V without them. They
  also load the one-unit plates while both their nfet switches are open, so BN[0] and DUMN reach VREF_TOP later
  after sampling.
- A plate that stays on its reference follows the top plate too, by the share of the switches' resistances, when
  others move as fast. With equal time constants the top plate then steps to its final value without overshoot,
  but only among switches of one kind. The ratio of a pfet's resistance at VREF_TOP to an nfet's at VREF_BOT
  differs between corners (in earlier runs of this study with the pfets twice as wide as the nfets it was 2.1 at
  ``tt``, 1.2 at ``ss_hot`` and 3.1 at ``ff_cold``), so no one width ratio holds at every corner. At ``ss_hot``
  the negative top plate goes 400 mV above VDD at 1156 ns, when the groups other than the 64-unit ones leave
  sampling. The same effect sets the worst stress at ``tt``, at ``ss_hot`` and at slow and cold: at the MSB
  decision of the run to -FS, BN[3] on VREF_TOP follows TOPN up.
- At ``ff_cold`` the supply is the stress limit, 1.98 V, so any node past a rail breaks it. Besides the dummy's
  plate, the waveforms of a run of the circuit with both of the last tries below show the reset pfet of TOPP at
  2.093 V while TOPP is 113 mV below VSS, and the bootstraps' inner nodes past a rail at their rising edges.

The study's resistors from each top plate to VCM were 1 Gohm until this note's figures. A run with them drew the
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
phase generator. The figures of the Results section are of the circuit of this note, with 1 Tohm. The settling
bench on the extracted array will replace them once the switch bank is drawn.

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

The Results section's figures are of both kept changes with the gates' legs, one run at each corner.

Design review
=============

This table lists each failing case found in the plan of the architecture, with its
severity, the fix or the reason for none, and the specification row, bench, test or
planted fault that covers it. Use it to see which risk a check exists for before you
change or remove that check. A row whose check is not built yet says so in its status.

The first three tables come from the design review of the architecture, which worked
by reading the plan and by calculation, with a behavioural model of the switching
rules but no circuit simulation. At this point the library foundation, the StrongARM
latch, the comparator with its decision, noise and offset benches, and the capacitor
array with the behavioural model exist. No bench of the front end or the trim ROM
exists yet, so every other row below is marked not built yet.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - O1
     - high
     - The preamplifier keeps the overload of the previous bit. At ``ss_hot`` the first
       stage takes longer than the half clock to slew back and settle from a full-scale
       decision, in the same half clock as the array settles, so a following 1 mV
       decision can come out wrong, for example code 12288 for an input
       that should give 12282. A bench that starts from a settled input cannot see this.
     - The decision bench applies -FS, +1 mV, +FS, -1 mV at the real clock timing, and
       a binding row counts the wrong decisions. The first-stage time constant is kept
       at 20 ns or less at ``ss_hot``, with the stage outputs equalised while STROBE is
       low if that is not enough. Built with clamp nfets between each stage's outputs
       and starving pfets at half the current, without equalisation
       (``doc/comparator.rst``).
     - Spec rows ``decision`` and ``recovery``, bench ``decision`` on the extracted
       comparator; bench ``comparator_gain`` for the time constant
     - Met: no wrong decision at ``tt``, ``ss_hot`` and ``ff_cold``, 1 mV decided in
       0.483, 0.688 and 0.340 ns; first-stage time constant 18.5 ns at ``ss_hot``
   * - O2
     - medium
     - Output offset storage adds the first-stage noise twice, once from the amplify
       phase and once as the sample stored at reset, and the reset switch leaves its
       own kT/C on the coupling capacitor. With the load and gain first planned, the
       total exceeds the noise limit at ``ss_hot``.
     - Give the first stage an explicit 0.6 pF load on each output, make the first
       coupling capacitor 0.2 pF, and hold the first-stage gain at 5 or more at
       ``ss_hot``. The plan carries a budget of each term at ``ss_hot``.
     - Spec row ``noise``, with each term printed by the noise bench on the extracted
       comparator
     - Met: S-curve sigma of 105.2, 118.5 and 94.8 uV at ``tt``, ``ss_hot`` and
       ``ff_cold`` in ``make noise-long``, against 150 uV. The ``.noise`` terms add
       up to 112.8, 120.3 and 105.2 uV (comparator design note, "Noise, measured")
   * - O3
     - medium
     - VRT2 and the top of the input range sit 9 mV and 20 mV below the 1.62 V supply,
       so no driver on that supply can hold them.
     - In this release the front end takes them from pins. The supply of the later
       reference generator and PGA is chosen with those blocks.
     - Pending row ``unbuilt:later:reference_supply``
     - Not built yet
   * - O4
     - medium
     - When the second pass starts, any difference between the dummy and the mean unit
       moves the negative top plate. A few micrometres of wire beside top-plate metal
       spoil the 31 aF match that a tenth of a 14-bit LSB needs, and a heavy LSB unit
       alone brings the 10-bit DNL close to its limit.
     - Keep every bottom-plate wire away from top-plate metal, and keep the one-unit
       and dummy wires clear of it entirely. Compare the transistor-level step with the
       move that the model predicts from the same extracted capacitances, within one
       14-bit LSB at a reltol of 1e-6, and print the dummy mismatch beside it.
     - Pending row ``unbuilt:sar_frontend:test/charge_balance``, spec rows ``dnl10``
       and ``carry10``; the model's charge-balance tests in ``tests/test_two_step.py``;
       the array's layout tests in ``tests/test_cdac.py``; design bench ``cdac_dnl``
     - Partly built. The array ``cdac`` keeps its bottom-plate wires under bottom
       plates, and its dummies lie 13 aF and 20 aF above the mean unit (extracted,
       ``doc/cdac.rst``). The behavioural model's balance is tested. The
       transistor-level step and both rows wait for the front end
   * - O5
     - low
     - An RS latch of NAND gates that already holds the next result never crosses half
       supply, so the timing measurement finds no edge and the run is void.
     - Make each measured decision follow one of the opposite sign.
     - Bench ``decision``: each 1 mV decision follows a full-scale decision of the
       opposite sign
     - Met: the held output changes state at every measured decision

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - A first-stage load that counts the coupling capacitor cannot hold, because in
       the amplify phase that capacitor is in series with a floating gate. The real
       node is then tens of femtofarads and the first-stage noise far above the limit
       at ``ss_hot``. The expected outcome of the fault ``oos_caps_tenth`` rested on
       the same error.
     - As in O2. The fault ``oos_caps_tenth`` now must fail ``noise``, because the
       sampled kT/C of a 20 fF coupling capacitor alone reaches the limit.
     - Spec row ``noise``, fault ``oos_caps_tenth``, whose entry in
       ``signoff/sar_frontend.toml`` runs in every ``signoff run``
     - Met: with every coupling capacitor at a tenth of its area the gain to the
       latch falls from 145.0 to 38.7 at ``tt`` in the gain bench, and the noise
       bench reads 183.7, 224.5 and 155.9 uV in the fault check of ``signoff run``,
       so the row fails
   * - L2
     - high
     - The decision row timed only the latch from a settled input, so it passed even
       when a slow first stage gave a wrong result half a clock after full scale.
     - As in O1.
     - Spec rows ``decision`` and ``recovery``, bench ``decision``, which times the
       latch after the preamplifier's recovery from full scale
     - Met, as in O1
   * - L3
     - medium
     - The offset row is three sigma about the mean, so 40 samples with a large common
       offset and a small spread still pass.
     - Add a binding row that holds every one of the 40 samples within 2 mV at every
       corner.
     - Spec row ``offset_worst``
     - Met: the worst of 40 samples is 0.256, 0.295 and 0.221 mV at ``tt``,
       ``ss_hot`` and ``ff_cold``, and three sigma about the mean reaches 0.283,
       0.354 and 0.242 mV
   * - L4
     - medium
     - With the word lines on A[3:1] and the mux on A[0], the checkerboard planned
       first puts all or none of the vias on each bit line, and walking-one at most
       two. No read then tests a blank
       cell beside leaking programmed cells, which is the worst read at fast and hot.
     - Define the patterns on the drawn array, and add the copy ``rom_walking_zero``,
       whose blank cells share their bit line with at least six programmed cells. Hold
       the bit line with a weak keeper.
     - Spec row ``read_walking_zero`` of the pattern copies, pending row
       ``unbuilt:trim_rom:study/crossings``
     - Not built yet
   * - L5
     - medium
     - If SAMPLE rises before RESET, a top plate follows the change of input between
       rows to 2.3 V or -0.5 V and forward-biases its switch junctions.
     - Raise RESET before SAMPLE and before any bottom plate moves. The supply bench
       measures how far the top plates go beyond the rails over whole conversions.
     - Spec row ``top_range``
     - Not built yet

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - B1
     - high
     - The amplify-phase load is the coupling capacitor in series with the next input,
       only about 53 fF, so the first-stage noise is above the limit at ``ss_hot``. The
       stretch total needs a far larger first-stage load.
     - As in O2. The stretch row needs a first-stage load near 1.2 pF and about 60 uA,
       which the supply row allows.
     - Spec rows ``noise`` and ``noise_total``
     - ``noise`` met as in O2. The stretch row ``noise_total`` is missed at every
       corner, 120.9, 137.4 and 108.0 uV against 100 uV, with the 0.6 pF load and
       40 uA of the first stage
   * - B2
     - medium
     - The charge balance at transistor level needs the dummy matched to 0.03 fF, and
       the default reltol of ngspice allows an error of about 0.9 mV on a 0.9 V node.
     - As in O4.
     - Pending row ``unbuilt:sar_frontend:test/charge_balance``
     - Not built yet
   * - B3
     - medium
     - The CI estimate had no time for the Liberty characterisation of the ROM, several
       hundred runs for three corners and about four times as many if the pattern
       copies carried Liberty too.
     - Characterise ``trim_rom`` alone and judge the pattern copies in their own
       configuration of kind ``analog``. The estimate has a line for characterisation.
     - CI run time, held against the estimate in the plan
     - Not built yet
   * - B4
     - low
     - At ``ss_hot`` the capacitors are at their high corner, so the MSB group is
       1.50 pF and a 12 kohm switch settles too slowly.
     - Size the MSB switch to 11 kohm at ``ss_hot``.
     - Spec rows ``dnl10`` and ``carry10``, with settling seen in the supply bench
     - Not built yet
   * - B5
     - low
     - The 14-bit figures from extracted weights leave out MIM mismatch, which gives a
       sigma of about 2 LSB at the MSB carry.
     - The dnl bench prints ``carry14_sigma_lsb``, and the datasheet states that the
       14-bit figures leave mismatch out.
     - The dnl bench, the datasheet (pending row ``unbuilt:sar_frontend:view/datasheet``);
       for now the design bench ``cdac_dnl``, which prints ``carry14_sigma_lsb``
     - Partly built. ``cdac_dnl`` gives 1.47, 1.43 and 1.50 LSB at ``tt``,
       ``ss_hot`` and ``ff_cold``, below the review's 2 LSB, which adds the two
       sides' errors in amplitude rather than in power. The dnl bench of the front
       end and the datasheet are still to come

Second review of the plan
-------------------------

A second reading of the plan found the four cases below. They were found by reading
only, and nothing was simulated to confirm them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - Array settling and comparator recovery are each allowed the whole half clock of
       185 ns at ``ss_hot``, although both fall in the same half clock. An input of
       +0.699 V would then convert to 12288 instead of 12282, and no bench checks a
       converted code.
     - Budget array settling and comparator recovery together within one half clock.
       Run closed-loop conversions of the extracted front end at the comparator clock,
       with inputs beside large carries among them, and fail on any wrong code.
     - Closed-loop code bench on the extracted front end
     - Not built yet. Pending row ``sar_frontend:spec:codes``
   * - R2
     - high
     - The plan does not say which sign of VINP - VINN drives OUTP high. A comparator
       designer and a SAR logic designer can read it in opposite senses, and the first
       pass then gives code 0 instead of 96 for VINP = 1.25 V and VINN = 0.55 V.
     - The port table states that OUTP high means the tested bit stays one, which is
       when the positive top plate is below the negative one. The latch is drawn so
       that OUTP goes high when its INP is above its INN, so the front end wires the
       negative top plate to the comparator's INP. The Verilog model and a closed-loop
       conversion test follow this sense.
     - OUTP polarity test with a closed-loop conversion
     - The latch side is drawn: OUTP rises when INP is above INN, and ``latch_decision`` shows it at ``tt``, ``ss_hot`` and ``ff_cold`` (wrong = 0). The front end is not built yet. Pending row ``sar_frontend:spec:polarity``
   * - R3
     - medium
     - At slow process, 1.62 V and -40 C, the mid-supply transmission gates and the VCM
       switch have about 0.72 V of gate drive with body bias and barely conduct. The
       signed-off slow corner is hot and does not show this.
     - Design the switches and the comparator at slow process, 1.62 V and -40 C as
       well. If transmission gates cannot settle there, boost their gates within the
       device voltage limits.
     - Study of the switches at slow process, low supply and cold
     - Partly studied. The extracted switch bank, array and reset switches were run in the design bench ``settling`` at slow process, 1.62 V and -40 C (``make settling``): reference switch 2.55 kohm, input switch 11.53 kohm at worst over 0.2 V to 1.6 V, reset switch 1.14 kohm, every selector right in 256 checks, stress 1.902 V and the top plates within the rails, all met, but settling 128.7 ns against 120 ns. A transmission gate of a 3 um nfet and a 3 um pfet alone gave 1 Mohm at 0.9 V there. The latch was run at slow process, 1.62 V and -40 C: it decides 1 mV right in 1.72 ns against 0.89 ns at ``ss_hot``, with a regeneration time constant of 299 ps against 89 ps (``signoff sim signoff/sar_frontend.toml latch_decision --corner ss_hot --at temp=-40``), so slow and cold is the latch's slowest point too. Pending row ``unbuilt:sar_frontend:study/crossings``
   * - R3a
     - high
     - Reset nfets on RESET left the inner inputs off VCM at slow process, 1.62 V and -40 C, and the low
       threshold pfets that replaced them are outside the architecture's devices.
     - An nfet on RESET beside a pfet on RESETB, four fingers each, the pfet 0.18 um long.
     - The four conversions rows, ``noise_fast_hot`` and ``tests/test_devices.py``
     - Conversions met at all twelve points. ``noise_fast_hot`` missed, 152.2 uV against 150 uV.
   * - R3b
     - medium
     - The comparator's noise misses 150 uV at slow process, 125 C, 1.62 V and IBIAS x0.8
       with the kit's low passives.
     - None yet
     - No bench of the project
     - Open. Pending row ``unbuilt:sar_frontend:study/crossings``
   * - R4
     - medium
     - The Liberty view of the ROM gives no minimum CLK low time. A short precharge
       after reading a one leaves the bit line low, and the next read of a blank cell
       on the same bit line returns one.
     - Characterise the minimum CLK low time at every corner by reading a blank cell
       after a one on the same bit line. Write it to Liberty as a minimum pulse width
       and to the datasheet.
     - Characterisation of the minimum CLK low time
     - Not built yet. Pending row ``trim_rom:spec:min_clk_low``

Front-end review
----------------

The review of the front end's plan found the cases F1 to F6. The rows below are those that the switch bank
covers, with the figures of one run of ``make settling``: the design bench ``settling`` at ``tt``, ``ss_hot``,
slow and cold (``ss_hot`` at -40 C) and ``ff_cold``, in that order, on the extracted switch bank, array and reset
switches. All three are drawn and clean in DRC, LVS and extraction in ``signoff run``. The front end is not drawn
whole, so no row is closed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - high
     - The reset switch holds the top plates only through its resistance, so a +FS
       conversion after a -FS one pushes a top plate past the rail as the bottom plates
       enter sampling.
     - The register sets B = 1000000 and PASS2 low while RESET is high. The study adds
       that a plate between its switches follows the top plate, so the 64-unit groups
       enter and leave sampling before the rest, the negative dummy changes pass before
       the groups, and the reset switches are 4 um wide.
     - Settling bench's ``top_excursion_mV``; later spec row ``top_range``
     - Met on the extracted bank: 0 mV at all four, against 100 mV, with the drivers on the reference span and the
       switches sized by summed current (S1, S4); 0, 0, 10.4 and 0 mV on the schematic. The first study had 0,
       400.1, 285.7 and 113.0 mV. Open until the front end is drawn
   * - F2
     - medium
     - A bootstrapped input switch that closes with its gate at VIN + VDD while its
       plate still sits at the other reference puts 3.38 V across the oxide.
     - The gate goes to VDD first and is boosted after a delay, once both sides have
       nearly met. The study prints the largest gate-source or gate-drain voltage of
       any switch.
     - Settling bench's ``stress_V``, measured by ``chutile/checks/switching.py`` with its tests
     - Open: 2.091, 1.957, 1.902 and 2.224 V on the extracted bank against 1.98 V, missed at ``tt`` and
       ``ff_cold`` on the negative dummy bootstrap's MLOW as the register resets, traced to the plates' lines
       under its capacitor; 1.954, 1.902, 1.885 and 2.129 V on the schematic, where the reset switches' starved
       inverter has 2.129 V at ``ff_cold``. The tries are in the switch bank design note
   * - F5
     - low
     - 8 kohm on the 64-unit group gives 125 to 133 ns to a quarter of a 14-bit LSB,
       against 120 ns.
     - Reference switch of the 64-unit group at most 7 kohm at ``ss_hot`` and at slow,
       1.62 V and -40 C.
     - Settling bench's ``r_ref_kohm`` and ``settle_ns``
     - Open: the reference switch meets its target on the extracted bank, 2.13, 2.22, 2.55 and 2.05 kohm, but the
       settling over every test takes 107.9, 157.0, 128.7 and 135.3 ns against 120 ns, against 63.4, 93.0, 73.0
       and 78.5 ns on the schematic, since the small groups' plates carry their lines' wiring and the reference
       switches start later. Seven tries of the stacked bank are in the switch bank design note

Switch bank revision
--------------------

The revision of the switch bank's plan found the cases S1 to S4 after its first study. The figures are of the same
run of ``make settling`` on the extracted bank, in the order ``tt``, ``ss_hot``, slow and cold, and ``ff_cold``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 15 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - high
     - With the drivers on VDD a pfet and an nfet reference balance at VCM with a width ratio that differs
       between corners, so the pulling-up switches won at ``ss_hot`` and a top plate went 400 mV above VDD.
     - The reference switches' drivers swing between VREF_BOT and VRT2, and the pfets are three times the nfets'
       width, so that what imbalance remains errs downward at three conditions.
     - Settling bench, spec row ``top_range``
     - Met on the extracted bank: ``top_excursion_mV`` 0 at all four; ``up_down_ratio_pair64`` 0.900, 1.349, 0.678
       and 0.627
   * - S2
     - high
     - Entering sampling, the moving plates drag the common mode through the reset switch, and a plate that
       already sits at its input is carried past the rail.
     - The input switches close on a slow edge, below about 70 uA into the moving plates at ``ss_hot``.
     - Settling bench's ``entry_uA`` and the entry's kick in its log
     - Open: ``entry_uA`` 890, 558, 441 and 1417 uA on the extracted bank, the entry's kick 230, 595, 702 and
       227 mV. The top plates stay within the rails at the entry. Two tries of a slow edge (switch bank design
       note) did not keep the stress, and the kick at ``ff_cold`` grew
   * - S3
     - high
     - A pfet on a boosted node in a row's n-well at VDD is forward-biased, and a driver row on VREF_BOT and VRT2
       joins those references to the supplies through the substrate and wells.
     - Drivers' sources on VREF_BOT and VRT2, their wells and taps on VDD and VSS; the bootstraps' pfets in a
       well on their own node.
     - Schematic: ``tests/test_switch_bank.py``; layout: LVS of ``switch_bank`` and of each slice in ``signoff run``
     - Met: the drivers' rows have rails on VRT2 and VREF_BOT and tap cells with pins on VDD and VSS, the
       bootstraps' pfets sit in island wells on their capacitors' upper plates, and the LVS of each slice and of
       the stacked ``switch_bank`` matches. A rail tied to a tap shorted VRT2 to VDD in LVS while the slices were
       drawn
   * - S4
     - medium
     - The small groups' long nfets do not saturate in velocity at 0.7 V while short ones do, so their sum pulled
       about 1.25 times the 64-unit nfet at ``tt``.
     - Each least-width switch's length passes its group's share of current at ``tt``
       (``benches/reference_lengths.py``), and the bench prints the summed ratio of each side.
     - ``tests/test_switch_balance.py``, settling bench's ``up_down_ratio``
     - Met on the schematic: each group within 10 % of its share at ``tt`` but the one-unit nfets, 1.87 times at
       the longest length allowed; ``up_down_ratio`` on the extracted bank 0.906, 1.547, 0.669 and 0.579

Latch
-----

The StrongARM latch with its RS latch is drawn. The whole ``signoff run`` of
``signoff/sar_frontend.toml`` judges it by DRC, LVS and extraction.

Its design benches measure the offset and the hysteresis of the RS latch over 40
mismatch samples and the decision time from a 1 mV input at the three corners. The
latch design note in ``doc/latch.rst`` describes those benches and gives their figures.
They are design figures of the latch, not rows of the specification.

Tests of the behavioural model
------------------------------

A random mutation draw over ``chutile/model/`` (seed 20261222, 30 single-token
mutants, each run against its own unit test file) left five mutants that change the
model's results and still passed. Four more touched only docstrings. One is equivalent:
``value > 0`` to ``value >= 0`` in ``count_ones``, where an exact zero is refused a line
earlier. The table gives each of the five and the test that now fails on it, each run
once on a copy with the mutant applied. The draw named the three mutants of the
negative plate's cross charge by kind only, so the table lists the three of that line
that were run. A fourth of that line, ``+`` for ``*`` on the dummy's cross
capacitance, already failed 19 tests before the repair.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Mutant
     - Test that fails on it
     - Before the repair
   * - ``pass2_charges``: dummy's removed charge from VREF_BOT - VF/128 instead of
       VREF_BOT + VF/128
     - ``tests/test_two_step.py::test_charge_balance_ideal`` and both cases of
       ``test_charge_balance_unequal`` that compare charges, now in fC
     - Passed, since ``pytest.approx`` kept its absolute 1e-12 on charges in C
   * - ``top_plates``: the positive groups' charge through ``negative.cross`` with a
       minus sign
     - ``tests/test_two_step.py::test_top_plates_cross_and_coupling``, both orders
     - Failed only ``test_bench_by_hand``, which needs the built array
   * - ``top_plates``: the positive dummy's charge through ``negative.cross`` with a
       minus sign
     - ``tests/test_two_step.py::test_top_plates_cross_and_coupling``, both orders
     - Passed
   * - ``top_plates``: the positive dummy's move divided by, not multiplied by, its
       cross capacitance
     - ``tests/test_two_step.py::test_top_plates_cross_and_coupling``, both orders
     - Passed
   * - ``top_plates``: ``(total_n - coupling)`` for ``(total_n + coupling)`` in the
       determinant
     - ``tests/test_two_step.py::test_top_plates_cross_and_coupling``, both orders
     - Passed

The same repair compares the kit's MIM area capacitance and the mismatch sigmas of
``tests/test_weights.py`` in fF. Two scans of the whole unit suite after the repair
logged each ``pytest.approx`` call without ``abs``. The first logged every expected value
below 1e-10 and found none. The second logged every call whose kept 1e-12 is wider than
its relative tolerance and found 12 lines, in ``tests/test_scurve.py``,
``tests/test_two_step.py`` and ``tests/test_weights.py``. Each of them compares values of
1e-5 or more, so that 1e-12 is less than 1e-7 of the value and the assertion can fail.

# Chutile

Chutile is a Python library that draws a column-parallel ADC front end and its trim ROM on SKY130. The front end follows a 14-bit two-step scaled-reference SAR ADC: one 7-bit differential capacitor array converts twice, and a preamplifier with output offset storage drives a StrongARM latch.

You describe each circuit once, as kit devices and nets. The library draws it from its own primitives (MOS finger rows, matched pairs, current mirrors, MIM capacitors, guard rings), places the rows about a mirror axis, routes it on met2, met3 and met4, and writes the SPICE netlist that LVS holds the drawing to. The schematic is never derived from the drawn shapes, so LVS compares two independent descriptions.

## What is built

| Cell | Contents | State |
|---|---|---|
| `latch` | StrongARM latch (clocked tail, 4 um input pair, cross-coupled pairs, reset pfets on every internal node) and an RS latch of NAND gates, inside a p tap and an n tap guard ring. The right half is the left half mirrored, wiring included | DRC, LVS and extraction in `signoff run` |
| `comparator` | Three preamplifier stages with output offset storage on MIM coupling capacitors, a 0.6 pF MIM load on each first-stage output, the latch, and the bias mirror from IBIAS. Each stage in its own guard rings, reset switches of an nfet on RESET beside a pfet on RESETB holding the inputs of the later stages and the latch, each side's capacitors in one column above its stage, 35.4 um by 171.3 um, the INP and INN pads 0.9 um above the lower edge. The whole cell is its own mirror image | DRC, LVS and extraction in `signoff run`; rows `decision`, `recovery`, `noise`, `offset` and `offset_worst` met at every corner, and the project's four conversions rows at every corner at 1.62 V with IBIAS x0.8 and 1.98 V with IBIAS x1.2, at -40 C and 125 C. The noise misses at fast process, 125 C, 1.62 V and IBIAS x0.8, 152.2 uV against 150 uV in the project's row `noise_fast_hot`, which is pending. It also misses at slow process, 125 C, 1.62 V and IBIAS x0.8 with the kit's low passives, where no bench of the project runs. The planted faults `oos_caps_tenth` and `reset_nfets_missing` fail `noise` and `conversions` |
| `cdac` | Both sides' capacitor arrays in one array of 3 um MIM units: groups of 64 to 1 units and a dummy a side, every group's centroid at the centre, a ring of dummies on VSS | DRC, LVS and extraction in `signoff run`; DNL from its extracted weights in the design bench `cdac_dnl` |
| `top_reset` | The top-plate reset switches: a bootstrapped 4 um nfet beside a 4 um pfet on each top plate, each with its own phase generator of starved inverters, as a compact block of finger rows in guard rings. The TOPN half is the TOPP half mirrored, wiring included | DRC, LVS and extraction in `signoff run`. Extracted, it holds the top plates in the design bench `settling` |
| `switch_bank` | A selector for each group and dummy, with bootstrapped input switches and reference switches whose drivers swing between VREF_BOT and VRT2, drawn as its 19 slices stacked by abutment, 37.5 um by 773 um, the plates at the array's collectors on its upper edge | DRC, LVS and extraction in `signoff run`. The design bench `settling` runs it extracted with the extracted array and reset switches (`make settling`); the switch bank design note gives its figures and what misses |
| `selector_p6` and the other slices | The switch bank's 16 selectors (`selector_p6` to `selector_p0`, `selector_n6` to `selector_n0`, `selector_dp`, `selector_dn`) and its phase generators (`phase_m`, `phase_sl`, `phase_pass`), each 37.5 um wide: rows of gates drawn as standard cells, joined on met3 channel tracks, with the levels, controls and supplies on met4 lines and the array's collectors on met1 lines at the same x in every slice | DRC, LVS and extraction of each in `signoff run`; `selector_p6` is listed with its ports |
| `sar_frontend` | Capacitor arrays, switches and comparator, laid out whole | Not drawn yet; every open row is in `signoff/pending` |

The latch's ports are below. OUTP goes high when INP is above INN at the rising edge of STROBE.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input |
| STROBE | input | Rising edge fires the latch, low resets it |
| OUTP, OUTN | output | Decision, held by the RS latch until the next strobe |
| VDD, VSS | supply | 1.8 V and ground |

The comparator's ports are below. OUTP goes high when INP is above INN at the rising edge of STROBE.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, the top plates of the array |
| VCM | input | Reset level of the inner stage inputs |
| IBIAS | input | Bias current, 5 uA, sunk into an nfet diode |
| RESET | input | High: offset storage |
| STROBE | input | Rising edge fires the latch, low resets it |
| OUTP, OUTN | output | Decision, held until the next strobe |
| VDD, VSS | supply | 1.8 V and ground |

The array's ports are TOPP and TOPN (the top plates), BP[6:0] and BN[6:0] (each group's bottom plates), DUMP and DUMN (the dummies' bottom plates) and VSS.

The design notes `doc/latch.rst`, `doc/comparator.rst`, `doc/cdac.rst` and `doc/switch_bank.rst` give the sizes, hand calculations, bench figures and the slices' heights. The review table is `doc/design_review.rst`.

## Set-up

You need the machine's tools: the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and `signoff`, the project's sign-off command. Then, from a clone, two commands set up and run everything:

```
make
make test
```

`make` installs the Python packages that the library imports (`pip install -e .`, again only when `pyproject.toml` changes) and builds every layout and netlist into `build/` (`build/gds/CELL.gds`, `build/spice/CELL.spice`). `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`, whole. CI runs `.ci/run`, which checks the tools, runs `make` and `make test`, and prints `signoff/pending`.

## Sign-off

`signoff` judges the project: the kit's DRC in KLayout and Magic's full rules, LVS with Magic and Netgen, extraction, and the benches on the extracted netlists at the three corners of the specification. Only a last line of `SIGNOFF PASS` is signed off. While the front end is being built, a run ends in `SIGNOFF OPEN`: everything that fails is on the pending list.

The specification is locked. `signoff/*.limits.toml` are equal copies of the locked files, and no limit in them changes. `signoff/pending` holds every row, cell, view and fault that is not met or not built yet, each with its reason.

| Command | What it does |
|---|---|
| `signoff run signoff/sar_frontend.toml` | Every check of the front end configuration |
| `signoff sim signoff/sar_frontend.toml latch_decision --corner tt` | Latch decision time from 1 mV, on the extracted latch |
| `signoff sim signoff/sar_frontend.toml latch_offset --corner tt --samples 40` | Latch offset and hysteresis over 40 mismatch samples |
| `make latch-benches` | Both latch benches at every corner |
| `signoff sim signoff/sar_frontend.toml decision --corner tt` | Comparator decision from 1 mV after full scale, with its current |
| `signoff sim signoff/sar_frontend.toml conversions --corner ss_hot --at temp=-40` | Comparator over three back-to-back conversions from power-up at slow process and -40 C, at 1.62 V with IBIAS x0.8 and at 1.98 V with IBIAS x1.2: wrong decisions, the slowest 1 mV decision after full scale, and each inner input at the end of each RESET |
| `signoff sim signoff/sar_frontend.toml comparator_gain --corner tt` | Gain of each stage and the first stage's time constant |
| `make comparator-benches` | Both comparator benches at every corner |
| `signoff sim signoff/sar_frontend.toml noise --corner tt` | Comparator noise: the `.noise` budget term by term, and sigma of an S-curve of 700 decisions |
| `make noise-long` | The noise bench at every corner with 3010 decisions, for sigma known to 3 % |
| `signoff sim signoff/sar_frontend.toml noise_long --corner ff_cold --at temp=125 --at vdd=1.62 --at ibias_scale=0.8` | The noise bench with 430 decisions a level at fast process, 125 C, 1.62 V and IBIAS x0.8, as the row `noise_fast_hot` runs it |
| `signoff sim signoff/sar_frontend.toml offset --corner tt --samples 40` | Comparator residual offset by binary search over 40 mismatch samples |
| `make offset-benches` | The offset bench at every corner |
| `signoff sim signoff/sar_frontend.toml cdac_dnl --corner tt` | DNL and INL of the extracted array in the behavioural two-step loop, with its group weights |
| `signoff sim signoff/sar_frontend.toml settling --corner tt` | The extracted switch bank, array and reset switches: truth table, on-resistances, up and down currents, and two whole conversions with stress, top plates, kick, charge through and settling |
| `make settling` | The settling bench at the three corners and at slow process, 1.62 V and -40 C, four runs side by side |
| `python3 benches/settling.py --netlist FILE --corner ss_hot --temp -40` | The same bench by hand, with a netlist that holds `switch_bank`, `top_reset` and `cdac`; `--schematic-bank` takes the bank's schematic instead |
| `python3 benches/reset_switches.py` | Resistance of a 0.42 um nfet, a 0.42 um pfet and the comparator's reset switch 50 mV below and above VCM at 1.62 V, at slow, typical and fast process and -40 C and 125 C, and the reset switch's leakage while open at fast process and 125 C |
| `python3 benches/reference_lengths.py` | Lengths of the least-width reference switches that pass their group's share of current at tt |
| `make benchmark` | Build time of each cell, one fresh interpreter a cell, and of all the switch bank's slices in one. `BENCHMARK_SOURCE=DIR` times another checkout the same way |

## Layout

| Path | Contents |
|---|---|
| `chutile/tech.py` | SKY130 layers and the rules that the generators use, by the kit's rule name, on the 5 nm grid |
| `chutile/layout.py` | Cells, instances, terminals and pin labels on gdstk |
| `chutile/circuit.py`, `chutile/netlist.py` | Circuit description and the SPICE netlister |
| `chutile/primitives/` | MOS finger rows, matched pairs, current mirrors, MIM capacitors, guard rings |
| `chutile/place.py` | Rows placed about a mirror axis at the least spacing of each layer, lines stacked |
| `chutile/route/` | Router: met2 links and stretches, met3 spines, met4 bridges, mirrored halves, clear of metal and MIMs already drawn. `plan.py` holds one routing plan, `spines.py` the spine search, `fits.py` the spacing checks, `bridges.py` the met4 bridges and `wires.py` the wire shapes |
| `chutile/blocks/bands.py` | Rows in mirrored bands inside guard rings, and port pads outside them |
| `chutile/blocks/latch.py` | The latch |
| `chutile/blocks/preamp.py` | One preamplifier stage with its capacitors |
| `chutile/blocks/comparator.py` | The comparator and its bias block |
| `chutile/tiler.py` | Common-centroid assignment of the array's units, with the ring of dummies |
| `chutile/blocks/cdac.py` | The capacitor array |
| `chutile/blocks/compact.py` | Compact blocks: a flattened netlist chained into finger rows, a column of rows for each gate, n and p bands in guard rings, port pads below, optionally mirrored about the axis, routed by the router |
| `chutile/blocks/switch_bank.py` | The switch bank's and the reset switches' circuits, and the reset switches' layout |
| `chutile/rows/` | Gate rows: `gates.py` draws a gate as a standard cell of one row height with its pins on a 0.42 um grid, `channel.py` assigns a channel's met3 tracks by the left-edge rule, and `slice.py` packs gates into rows with tap cells and joins a slice of the column through channels, met4 lines and risers, with the array's collectors and the bootstrap capacitors in the lanes at its sides |
| `chutile/blocks/selectors.py` | The switch bank cut into its 19 slices, each instance's stacks of fingers, the x of every line and collector, and the slices stacked into `switch_bank` |
| `chutile/checks/switching.py` | Switch stress, top-plate excursion, plate kick, charge through a plate, settling time, the ratio farthest from one and the switching rule, for the settling bench |
| `chutile/model/` | Group weights read from an extracted netlist, the behavioural two-step loop with its DNL and INL, the comparator's noise budget from `.noise`, and the S-curve's probit fit |
| `benches/` | ngspice decks and scripts of the benches |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | Unit tests |

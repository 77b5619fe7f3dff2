# Ourgauge

Ourgauge sizes a voltage-mode bandgap core and a rail-to-rail class-AB buffer on SKY130 at 3.3 V
from a short specification, writes their xschem schematics and ngspice benches, draws the layout and
hands the result to sign-off. The deliverable is the block og_vref (pins VDD, VSS and VOUT). At
present the 8:1 PNP arrays og_pnp8_w3p40 and og_pnp8_w0p68 and the bandgap core og_core are built,
laid out and judged after extraction; every cell, row and fault not yet built stands in
signoff/pending.

## Commands

| Command | Result |
|---|---|
| `make` | builds every view from source on specs/sky130_3v3.toml: schematics, netlists, benches, the kit tables, the sized og_core and GDS under build/, prints the hand figures of each PNP unit and og_core's predicted figures, and runs the centroid check on the arrays |
| `make test` | runs the tests (pytest), then `signoff run signoff/og_vref.toml`, then compares og_core's predicted VREF and drift with the run's figures at tt on the extracted netlist, and its predicted area with the drawn one |

design/og_pnp8.json gives two figures of σ(ΔVBE) for each array. `sigma_dvbe_kit_v` takes the
card's own IS and BF mismatch terms through the level-1 model at each unit's current, and is the figure
that the kit's Monte Carlo reproduces. `sigma_dvbe_design_v` takes the larger of the card's IS term and
A_IS = 1 %·µm, with the card's BF term, and is the figure that the sizing budgets. `sigma_dvbe_is_v` is
the design IS term alone (Eq. 28.3). The design review, section σ(ΔVBE) of the arrays, compares each with its simulation.

## og_core

The core is the voltage-mode bandgap of the architecture: Q1 and Q2 from og_pnp8_w3p40, Q3 with its
dummy, R1 and R2 as res_high_po segments, PMOS sources of four series devices cascoded from node A,
and a two-stage Miller amplifier with a PMOS input pair whose wells sit on its tail. The amplifier
drives an NMOS that sinks a diode-connected PMOS master, which the sources mirror. The default
design (specs/sky130_3v3.toml, W3p40 at 1 µA) has R1 of 5 and R2 of 69 segments of 1.41 × 46.06 µm
and M3/M1 of 3/4 fingers. Its figures after extraction, from the og_core layout landing's signoff
run, with those of the schematic from the og_core landing's run:

| Row | Limit | Worst after extraction | Where | Worst on the schematic |
|---|---|---|---|---|
| vref | 1.15 to 1.35 V | 1.2297 to 1.2362 V | ff_hot, fs | 1.2298 to 1.2362 V |
| core_drift | ≤ 30 ppm/K | 23.6 ppm/K | fs | 23.6 ppm/K |
| core_drift_mc | ≤ 36 ppm/K on each of 40 samples | 35.47 ppm/K | tt sample 40 | 39.15 ppm/K, 2 of 80 over |
| core_balance | ≤ 1 mV | 0.0025 mV | ss_cold | 0.0025 mV |
| core_psrr | ≥ 57 dB at 1 kHz | 69.3 dB | ff_hot | 70.2 dB |
| core_pm | ≥ 45° | 63.5° | ff_hot | 68.7° |
| core_sigma | ≤ 7 mV | 3.83 mV | tt, 40 samples | 4.50 mV |
| startup | ≤ 1 % of the operating point | 0.0044 % | fs | 0.0017 % |
| ibias | 0.6 to 1.8 times k I | 0.77 to 1.60 | ss_cold, ff_hot | 0.77 to 1.60 |

The extracted capacitance, of the wiring (3,396 fF, signoff's og_core.wiring_fF) and of the drawn junctions, takes about 5° of phase margin. The
mismatch rows draw other samples after extraction, because the extracted netlist orders its devices
differently. core_drift_mc is met on these seeds by 0.5 ppm/K only: the kit's PNP mismatch model
tilts the array's PTAT term (the design review, case 18), and the schematic's seeds found two samples
over the limit. The tool predicts VREF 1.2354 V, 22.3 ppm/K, 4.76 mV of sigma and 8.24 µA of supply
current at tt (12.07 µA at ff, 125 °C), and 45,269 µm² against the 44,030 µm² drawn.

### Layout

`python3 -m ourgauge.layout.core DEVICES ARRAYS OUT --design JSON` draws og_core. Magic's generators draw
every device cell into DEVICES, one GDS per generator call, with the kit's guard ring on each. klayout.db
then builds six blocks from them and places the blocks in two rows around one routing channel:

| Block | Module | Contents |
|---|---|---|
| og_core_src | ourgauge.layout.core_sources | M1 to M3 as series chains in one column of 13 (D A B C A B C B A C B A D), the master, the IBIAS leg, the cascodes, the tail, the stage-2 load and the start-up pull-up |
| og_core_pair | ourgauge.layout.core_pair | the input pair as a common-centroid quad (A B over B A), each half three fingers of 26.67/20 µm, with dummies at both ends |
| og_core_pnp | ourgauge.layout.core_pnp | og_pnp8 of the chosen unit, unchanged, with Q3 and its dummy on the array's middle row |
| og_core_nload | ourgauge.layout.core_nload | the NMOS mirror as a common-centroid quad with dummy columns, the second stage, the sink and the start-up switch and kick |
| og_core_res | ourgauge.layout.core_res | R1 and R2 in one row of 76 res_high_po segments in one guard ring (R1 at positions 8, 23, 37, 52 and 67, a dummy at each end), and RZ beside the row |
| og_core_comp | ourgauge.layout.core_comp | CC as a 2 × 2 MIM array and RG |

Every block takes its sizes, counts and nets from og_core's device table (ourgauge.core.devices), and
ends its pins as met2 stubs on its lower edge. The lower row is mirrored so that both rows face the
channel, where each net runs on one met3 track. The tracks are ordered so that no stub from above
crosses one from below. VDD, VSS, VREF and IBIAS are labelled on their tracks. The centroid check
runs on the array as og_core holds it, as well as on the arrays alone.

Note that the generator leaves the fingers of a folded MOS, the segments of a resistor cell and the
columns of a MIM array unconnected, so the blocks wire them. Magic extracts a res_high_po segment as
sky130_fd_pr__res_high_po_1p41 (or _0p35) with l alone, which sign-off matches with the schematic's
sky130_fd_pr__res_high_po of that W.

og_core is extracted with parasitics = "c". Magic's resistance extraction ran on it, but gave 35,088
resistors (25,293 on VDD and 8,023 on VSS, most of them above 100 kΩ through the tap rings), and ngspice
then stepped gmin at every temperature of the drift bench. In a sign-off run with "rc" on an earlier
floorplan of og_core, each drift run had reached 7 of its 34 temperatures after about 4 minutes, when
the run was stopped: about 19 minutes for one run, so the 85 drift runs of a sign-off run would not fit CI.

`make design` copies the generated schematics, symbols, benches, hand figures (design/og_pnp8.json)
and og_core's table (design/og_core.json) into design/, and the kit tables into ourgauge/data/,
where they are committed. Sign-off compares the
committed copies with the ones just built.

| Module | Command | Work |
|---|---|---|
| ourgauge.spec | | reads and checks the specification |
| ourgauge.kit | `python3 -m ourgauge.kit table FILE` | the PNP cards as ngspice evaluates them, with their mismatch terms |
| ourgauge.mos | `python3 -m ourgauge.mos table FILE` | VGS, gm, gds, vdsat and VT of the 5 V MOS devices at the five corners, and their pair mismatch |
| ourgauge.resistor | | res_high_po segments from the kit's card: resistance over temperature and corner, mismatch |
| ourgauge.core | `python3 -m ourgauge size SPEC` | og_core sized from its loop equations: design/og_core.json with every size, the R1 and R2 counts, the headroom of every stack and the predicted figures |
| ourgauge.compare | `python3 -m ourgauge.compare JSON VALUES [--netlist layout] [--report REPORT]` | fails unless og_core's predicted VREF and drift lie within 2 % and 10 ppm/K of the signoff figures at tt, and its predicted area within 15 % of signoff's og_core.area_um2 |
| ourgauge.area | | og_core's area before layout: each device as the cell its generator draws alone, plus 40 % for wiring and spacing |
| ourgauge.bipolar | | VEB, beta, dVBE and its sigma, the slopes of VEB and the current window of each unit |
| ourgauge.layout.pnp8 | `python3 -m ourgauge.layout.pnp8 UNIT DEVICE_GDS OUT_GDS` | places and wires an 8:1 array |
| ourgauge.layout.core | `python3 -m ourgauge.layout.core DEVICES ARRAYS OUT` | draws og_core's device cells with Magic, builds its blocks, places them in two rows and routes the channel |
| ourgauge.layout.draw | | sky130 layers, via stacks and wires, the terminals of the generators' cells, and the device drawing run |
| ourgauge.layout.centroid | `python3 -m ourgauge.layout.centroid GDS ...` | fails unless Q1 lies on the centroid of Q2 within 0.01 um and every Q2 unit is its neighbour |

## Tools

The project needs these on the PATH, with the SKY130 kit under `PDK_ROOT` (default /opt/pdk):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches on extracted netlists at every corner |
| Magic | draws each device with the kit's generator |
| KLayout (Python module `klayout`) | places and wires the cells |
| xschem | netlists the schematics |
| ngspice | runs the benches |
| Python 3.11 with pytest | the package and its tests |

Only a run of `signoff run signoff/og_vref.toml` whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, so the block
is not signed off yet.

## Repository

| Path | Contents |
|---|---|
| ourgauge/ | the package, run as `python3 -m ourgauge` |
| ourgauge/layout/ | Magic script for the devices and klayout.db placement and wiring |
| specs/ | specifications; sky130_3v3.toml is the default |
| design/ | generated schematics and benches, each naming its generator |
| signoff/ | og_vref.toml, the copied limits and the pending list |
| tests/ | pytest tests, with inputs written here in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table |

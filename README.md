# Ourgauge

Ourgauge sizes a voltage-mode bandgap core and a rail-to-rail class-AB buffer on SKY130 at 3.3 V
from a short specification, writes their xschem schematics and ngspice benches, draws the layout and
hands the result to sign-off. The deliverable is the block og_vref (pins VDD, VSS and VOUT). At
present the 8:1 PNP arrays og_pnp8_w3p40 and og_pnp8_w0p68 are built and laid out, and the bandgap
core og_core is sized and drawn as a schematic without a layout; every cell, row and fault not yet
built stands in signoff/pending.

## Commands

| Command | Result |
|---|---|
| `make` | builds every view from source on specs/sky130_3v3.toml: schematics, netlists, benches, the kit tables, the sized og_core and GDS under build/, prints the hand figures of each PNP unit and og_core's predicted figures, and runs the centroid check on the arrays |
| `make test` | runs the tests (pytest), then `signoff run signoff/og_vref.toml`, then compares og_core's predicted VREF and drift with the run's figures at tt |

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
and M3/M1 of 3/4 fingers. Its figures on the schematic, from the og_core landing's signoff run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| vref | 1.15 to 1.35 V | 1.2298 to 1.2362 V | ff_hot, fs |
| core_drift | ≤ 30 ppm/K | 23.6 ppm/K | fs |
| core_drift_mc | ≤ 36 ppm/K on each of 40 samples | 39.15 ppm/K, 2 of 80 over | tt sample 16 |
| core_balance | ≤ 1 mV | 0.0025 mV | ss_cold |
| core_psrr | ≥ 57 dB at 1 kHz | 70.2 dB | ff_hot |
| core_pm | ≥ 45° | 68.7° | ff_hot |
| core_sigma | ≤ 7 mV | 4.50 mV | tt, 40 samples |
| startup | ≤ 1 % of the operating point | 0.0017 % | tt |
| ibias | 0.6 to 1.8 times k I | 0.77 to 1.60 | ss_cold, ff_hot |

The tool predicts VREF 1.2354 V, 22.3 ppm/K, 4.76 mV of sigma and 8.24 µA of supply current at tt
(12.07 µA at ff, 125 °C). core_drift_mc is out of reach with the kit's PNP mismatch model, which
tilts the array's PTAT term (the design review, case 18); it stands pending with its best figure.

### Device cells

`python3 -m ourgauge.layout.core devices FOLDER` writes two Magic scripts that run in FOLDER as devices.tcl
does. core_devices.tcl draws one cell for each distinct device of og_core with the kit's generators, one GDS
each (og_dev_KIND_wW_lL, and the PNP unit og_dev_w3p40 for Q3 and its dummy). core_checks.tcl extracts every
cell and then runs Magic's full rules on it, writing the counts to core_drc.tsv. Every MOS and resistor has
the generator's guard ring, which ties the substrate (VSS) around the NMOS and the resistors and the well
around the PMOS. A MOS is folded into the fingers that give the squarest cell while every inner strip stays
within 15 µm of the ring (LU.2, LU.3), so the input pair has 6 fingers of 26.67 µm and the loads stay unfolded.
CC is a 2 × 2 array of 27.4 µm plates, because the generator clamps a plate to 30 µm.

Note that the generator leaves the fingers of a folded device unconnected and joins the plates of a MIM array
only within a column, so the level above must strap them. Magic extracts a res_high_po segment as
sky130_fd_pr__res_high_po_1p41 (or _0p35) with l alone, which sign-off matches with the schematic's
sky130_fd_pr__res_high_po of that W, and which the kit's combined models simulate as the same card.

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
| ourgauge.compare | `python3 -m ourgauge.compare JSON VALUES` | fails unless og_core's predicted VREF and drift lie within 2 % and 10 ppm/K of the signoff figures at tt |
| ourgauge.bipolar | | VEB, beta, dVBE and its sigma, the slopes of VEB and the current window of each unit |
| ourgauge.layout.pnp8 | `python3 -m ourgauge.layout.pnp8 UNIT DEVICE_GDS OUT_GDS` | places and wires an 8:1 array |
| ourgauge.layout.core | `python3 -m ourgauge.layout.core devices FOLDER`, `area FOLDER` | the Magic scripts that draw and check og_core's device cells, and the cells' summed area |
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

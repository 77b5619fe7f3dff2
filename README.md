# Ourgauge

Ourgauge sizes a voltage-mode bandgap core and a rail-to-rail class-AB buffer on SKY130 at 3.3 V
from a short specification, writes their xschem schematics and ngspice benches, draws the layout and
hands the result to sign-off. The deliverable is the block og_vref (pins VDD, VSS and VOUT). At
present the 8:1 PNP arrays og_pnp8_w3p40 and og_pnp8_w0p68 are built; every cell, row and fault not
yet built stands in signoff/pending.

## Commands

| Command | Result |
|---|---|
| `make` | builds every view from source on specs/sky130_3v3.toml: schematics, netlists, benches, the kit table and GDS under build/, prints the hand figures of each PNP unit and runs the centroid check on the arrays |
| `make test` | runs the tests (pytest), then `signoff run signoff/og_vref.toml` |

design/og_pnp8.json gives two figures of σ(ΔVBE) for each array. `sigma_dvbe_kit_v` takes the
card's own IS and BF mismatch terms through the level-1 model at each unit's current, and is the figure
that the kit's Monte Carlo reproduces. `sigma_dvbe_design_v` takes the larger of the card's IS term and
A_IS = 1 %·µm, with the card's BF term, and is the figure that the sizing budgets. `sigma_dvbe_is_v` is
the design IS term alone (Eq. 28.3). The design review, section σ(ΔVBE) of the arrays, compares each with its simulation.

`make design` copies the generated schematics, benches and hand figures (design/og_pnp8.json) into
design/ and the kit table into ourgauge/data/, where they are committed. Sign-off compares the
committed copies with the ones just built.

| Module | Command | Work |
|---|---|---|
| ourgauge.spec | | reads and checks the specification |
| ourgauge.kit | `python3 -m ourgauge.kit table FILE` | the PNP cards as ngspice evaluates them, with their mismatch terms |
| ourgauge.bipolar | | VEB, beta, dVBE and its sigma, the slopes of VEB and the current window of each unit |
| ourgauge.layout.pnp8 | `python3 -m ourgauge.layout.pnp8 UNIT DEVICE_GDS OUT_GDS` | places and wires an 8:1 array |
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

# heida

heida is a library of SKY130 layout primitives drawn by Magic Tcl procedures, and a first-order noise-shaping SAR ADC with a 0/-6/-12/-18 dB attenuator that is to be assembled from them. Each primitive is one `draw` procedure and one `netlist` procedure driven by the same parameter dictionary, so a cell drops into the next chip unchanged and LVS compares two independent renderings of one intent.

This release holds the MiM unit-cap array. The other primitives, the ADC and the attenuator are listed as open items in `signoff/pending`.

## 1 Sign-off

The project is signed off by the command `signoff`, which the project needs but does not contain. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and sizes, parasitic extraction, LEF checks and the specification rows on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

## 2 Fresh machine

The two commands below are run from the repository root.

| Command | Result |
|---|---|
| `make` | Draws every reference instance and writes its GDS, LEF and SPICE netlist under `build/` |
| `make test` | Output-size check, unit tests, `signoff run` on every configuration, then the hand calculations |

`.ci/run` installs the Debian packages it needs, checks that the tools below are present, calls `make test`, and prints `signoff/pending` and the time each configuration took.

The tools are listed below. Every tool named by the specification for the parts built so far is served on the build machine, so no substitute is used.

| Tool | Version used | Installed from |
|---|---|---|
| Magic | 8.3.629 | build machine |
| netgen | 1.5.321 | build machine |
| KLayout | 0.30.8 | build machine |
| ngspice | 45 | build machine |
| signoff | 1.6c | build machine |
| sky130A PDK | in `$PDK_ROOT` (default `/opt/pdk`) | build machine |
| make, tcl, patch, python3 | Debian 13 | `apt-get` in `.ci/run` |

## 3 Primitives

### 3.1 mim_array

The array is drawn from `cap_mim_m3_1` units on their own met3 bottom plates. Matched groups are built from point-symmetric pairs of core positions, so every group's centroid is the array's, and the single-unit groups take the positions nearest the centre. A ring of dummy units surrounds the core. The dummies have their top plate tied to their own bottom plate, and their plates are joined into one met3 frame that carries the dummy net. Groups that are not matched (the CDAC's half units) sit in the bottom dummy row.

Each bottom plate reaches a met2 track below it through a via2 in a strip along the unit's lower edge, and the tracks run down to met1 buses below the array. Magic forbids via2 within 0.1 um of capm, so the strip sets the row spacing (1.745 um capm to capm), while the column spacing is the dictionary's. Top plates go through via4 to met5 stripes over the columns. With two top-plate nets the columns follow the pattern P N N P, which keeps both sides point-symmetric, and the second side's stripes end on a met4 bus so the two combs never cross.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `unit` | capm width and length of a unit in um |
| `half` | size of a half unit, used by groups with `size half` |
| `spacing` | capm to capm spacing between columns in um |
| `core` | columns and rows of the core, both even, columns a multiple of 4 with two top plates |
| `dummy` | net of the dummy ring |
| `groups` | list of groups: `name`, `units`, `top` net, optional `size` and `matched` |

The reference instances are in `prim/params/mim_array.tcl` and are listed below.

| Cell | Groups | Core | Notes |
|---|---|---|---|
| prim_mim_cc | 8, 4, 2, 1, 1 units of 3 um | 4 by 4 | spacing 1.48 um, the minimum between separate plates |
| prim_mim_full | both CDAC sides, 15 nets each (32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1, 1 and a half unit) | 16 by 16 | shows the CDAC's file size |

## 4 Results

The figures below come from `signoff run signoff/heida_prims.toml` on 2026-12-20, on the extracted netlist at tt with 40 Monte Carlo samples.

| Row | Limit | Measured | Hand calculation |
|---|---|---|---|
| mim_ratio_sigma | at most 0.25 % | 0.151 % | 0.158 % from the model's mismatch coefficient |
| mim_ratio_mean | within 1 % | -0.278 % | about -0.25 % from the extracted plate-to-top wiring of about 1.05 fF per unit |

The hand calculation of the sigma is repeated by `check/mim_hand.py` after every sign-off run, and fails when the measured sigma is off by more than a factor of 1.4.

Each built GDS, LEF and SPICE file must be at most 50,000 bytes (`check/sizes.py`). prim_mim_full writes about 42 kB of GDS in that run.

## 5 Repository

| Folder | Contents |
|---|---|
| `prim/` | `lib.tcl` with the rules and drawing helpers, one Tcl file per primitive, the Magic drivers `build.tcl` and `views.tcl`, and `netlist.tcl` |
| `prim/params/` | one parameter dictionary per primitive with its reference instances |
| `benches/` | ngspice decks judged by signoff |
| `check/` | the project's own checks |
| `signoff/` | configurations, the locked limits files and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design-review table |

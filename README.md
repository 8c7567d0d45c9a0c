# heida

heida is a library of SKY130 layout primitives drawn by Magic Tcl procedures, and a first-order noise-shaping SAR ADC with a 0/-6/-12/-18 dB attenuator that is to be assembled from them. Each primitive is one `draw` procedure and one `netlist` procedure driven by the same parameter dictionary, so a cell drops into the next chip unchanged and LVS compares two independent renderings of one intent.

This release holds the MiM unit-cap array, the MOS row with its matched pairs, the p-tap, n-tap and deep-n-well guard rings, and the project's layout check for rings and common centroids. The other primitives, the ADC and the attenuator are listed as open items in `signoff/pending`.

## 1 Sign-off

The project is signed off by the command `signoff`, which the project needs but does not contain. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and sizes, parasitic extraction, LEF checks and the specification rows on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

## 2 Fresh machine

The two commands below are run from the repository root.

| Command | Result |
|---|---|
| `make` | Draws every reference instance and writes its GDS, LEF and SPICE netlist under `build/` |
| `make test` | Output-size check, layout check, unit tests, `signoff run` on every configuration, then the hand calculations |

`.ci/run` installs the Debian packages it needs, checks that the tools below are present, calls `make test`, and prints `signoff/pending` and the time each configuration took.

The tools are listed below. Every tool named by the specification for the parts built so far is served on the build machine, so no substitute is used.

| Tool | Version used | Installed from |
|---|---|---|
| Magic | 8.3.629 | build machine |
| netgen | 1.5.321 | build machine |
| KLayout | 0.30.8, and its Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python`) | build machine |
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

### 3.2 mos_row

A row is one diffusion strip of gate fingers in the order of a pattern string, such as `dABBAd`, where each letter is a finger of that device and `d` is a dummy. Neighbouring fingers share their source or drain. The generator assigns a net to every diffusion between fingers so that each finger sees its own source and drain, and gives each dummy its neighbours' net where it can, so that the dummy is shorted. A pattern that would need a diffusion break is refused. Dummy gates are tied to the dummy net, which is the ring's tap net when the row sits in a ring.

Each diffusion column holds a licon column on li, an mcon column and a met1 strip, and reaches its met2 track through one via1. The source and drain tracks run on met2 over the diffusion and leave the cell at its left edge. Gate fingers end in a poly contact on an li bus, one bus per gate net, with the first gate net above the diffusion, the second below it and so on outwards. Each bus ends right of the row in an mcon, a met1 pad and a via1, and leaves the cell at its right edge on met2. The dummies' bus joins the ring's li on the left instead. Every port is labelled on met2, or on the ring's met1 for the ring's net, so a block can reach each one over the ring. The contact column is one subcell placed as an array, and each gate finger is a subcell per gate bus.

A finger must be at least 0.29 um wide, to hold its contact column, and at least 0.2 um long, so that the gate pads of neighbouring fingers keep the poly spacing. The generator refuses shorter or narrower fingers. The reference instances use nfet_01v8 and pfet_01v8. An nfet_01v8_lvt row (`dABBAd`, 1 um by 0.2 um fingers) was built once outside CI in a scratch configuration and passed signoff's drc, lvs, pex and lef there. It is not a reference instance.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `device` | `nfet_01v8`, `nfet_01v8_lvt` or `pfet_01v8` |
| `w`, `l` | width and length of one finger in um |
| `pattern` | fingers left to right: a device letter, or `d` for a dummy |
| `devices` | per letter, its nets `d`, `g` and `s` |
| `dummy` | gate net of the dummies |
| `bulk` | body net written into the netlist |
| `matched` | letters held to a common centroid (default: every device) |
| `ring` | optional ring around the row, as in section 3.3 |
| `ports` | port order of the subcircuit |

The reference instances are in `prim/params/mos_row.tcl` and are listed below.

| Cell | Device | Fingers | Pattern | Ring |
|---|---|---|---|---|
| prim_pair_n | nfet_01v8 | 2 um by 0.5 um, 8 a device | `dABBAABBAABBAABBAd` (sources shared, drains DA and DB) | p-tap on VSS |
| prim_pair_p | pfet_01v8 | the same | the same | n-tap on VDD in an n-well |

### 3.3 ring

A ring is a band of tap, 0.29 um wide, with a licon strip, li, an mcon strip and met1 over it, drawn 0.3 um outside the box of what it guards. The contact strips stop short of the corners, where a cut would lack its enclosure. A p-tap ring (`ptap`) ties the substrate. An n-tap ring (`ntap`) sits in an n-well that covers the ring and everything inside it. A deep-n-well ring (`dnw`) holds a p-tap ring for the isolated p-well inside it, then the deep n-well, whose edge lies inside an n-well ring with its n-tap band (the n-well extends 0.4 um beyond the deep n-well and 1.03 um inside it).

The dictionary keys are listed below. The same keys form the `ring` entry of a mos_row.

| Key | Meaning |
|---|---|
| `kind` | `ptap`, `ntap` or `dnw` |
| `net` | net of the tap band, the n-tap band for `dnw` |
| `well` | for `dnw` only, the net of the isolated p-well's tap |
| `row` | the mos_row that the ring guards, for the ring's reference instances |
| `ports` | port order of the subcircuit |

A ring guards every device of the row it is drawn around, and the descriptor that the layout check reads names them (section 4.2). The reference instances are in `prim/params/ring.tcl` and are listed below.

| Cell | Ring | Inside |
|---|---|---|
| prim_ring_ptap | p-tap on VSS | one nfet_01v8 of two 1 um by 0.5 um fingers between dummies |
| prim_ring_dnw | deep-n-well ring on NW, isolated p-well tap on PW | the same nfet_01v8 with its body on PW |

### 3.4 mirror

A mirror is two mos_rows stacked in one ring. The lower row holds the mirror devices in the dictionary's pattern, all on the common source, with one gate net. The upper row holds a cascode device over each of them, with the same letters in the same order, and a dummy wherever two different devices meet, because their sources differ there. The net between a mirror device and its cascode (`XR`, `XA`, `XB` for letters R, A and B) leaves both rows on its met2 track and rises on a met3 strap left of the rows, where it is labelled but is not a port. The gates of both rows, the common source and the cascode drains are ports as in a mos_row.

Gate and cascode bias are ports, so a block chooses the bias. The benches use the wide-swing connection, with the mirror gate on the reference's cascode drain (IN) and the cascode gate 0.35 V beyond it.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `device` | `nfet_01v8`, `nfet_01v8_lvt` or `pfet_01v8`, for both rows |
| `w`, `l` | mirror finger width and length in um |
| `cascode` | `w` and `l` of a cascode finger, and its `gate` net |
| `pattern` | mirror row, left to right, as in a mos_row |
| `devices` | per letter, the drain net of its cascode |
| `gate`, `source` | mirror gate net and common source net |
| `dummy`, `bulk` | dummy gate net and body net, as in a mos_row |
| `track_pitch` | met2 track pitch in um (default 0.42, which leaves room for a via2 pad) |
| `ring` | ring around both rows, as in section 3.3 |
| `ports` | port order of the subcircuit |

The reference instances are in `prim/params/mirror.tcl` and are listed below. Reference R is in the middle and the 1:1 output A at both ends, so every device of both rows shares the row's centroid.

| Cell | Device | Mirror fingers | Cascode fingers | Pattern | Ring |
|---|---|---|---|---|---|
| prim_mirror_n | nfet_01v8 | 2 um by 2 um | 3 um by 0.5 um | `dABBBBRRBBBBAd` (R 2, A 2, B 8 fingers: 1:1 and 1:4) | p-tap on VSS |
| prim_mirror_p | pfet_01v8 | 4 um by 2 um | 6 um by 0.5 um | the same | n-tap on VDD |

The pfet fingers are twice as wide so that the mirror's source-gate voltage at 10 uA stays near 1.3 V (1.28 V at tt in the mirror_p bench, 1.18 V at ss_hot), against 1.38 V with 2 um fingers.

### 3.6 pnp

The pnp is the kit's vertical pnp_05v5, drawn by the project: a square p+ emitter with its contacts, inside an n-tap ring that ties the n-well base, inside a p-tap ring on the substrate, which is the collector. The n-well is painted as Magic's `pnp` layer, which writes the PNPID marker, and Magic then extracts `sky130_fd_pr__pnp_05v5_W0p68L0p68` or `_W3p40L3p40` by the emitter's area. Any other emitter size would extract as no device, so the generator refuses it. The emitter leaves on met2 at the right edge, and the base and collector ports are on their rings' met1.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `emitter` | emitter side in um, 0.68 or 3.4 |
| `ports` | port order of the subcircuit, each of E, B and C once |

The reference instance is in `prim/params/pnp.tcl`.

| Cell | Emitter | Rings |
|---|---|---|
| prim_pnp_068 | 0.68 um square | n-tap on B, p-tap on C |

## 4 Results

### 4.1 Specification rows

The figures below come from `signoff run signoff/heida_prims.toml` inside `make test` on 2026-12-20, on the extracted netlists at tt with 40 Monte Carlo samples.

| Row | Limit | Measured | Hand calculation |
|---|---|---|---|
| mim_ratio_sigma | at most 0.25 % | 0.151 % | 0.158 % from the model's mismatch coefficient |
| mim_ratio_mean | within 1 % | -0.278 % | about -0.25 % from the extracted plate-to-top wiring of about 1.05 fF per unit |
| pair_offset_sigma | at most 3 mV | 1.976 mV | 2.156 mV from the model's threshold mismatch |

The hand calculations are repeated after every sign-off run by `check/mim_hand.py` and `check/pair_hand.py`, which fail when the measured sigma lies outside 0.7 to 1.4 times the hand value. The pair's hand value takes the kit's 3.356 mV um threshold coefficient, the geometry factor of 1.285 that the nfet_01v8 model applies to it for a 2 um by 0.5 um finger, and one independent draw per finger: 3.356 mV um times 1.285, over the square root of 8 um², times the square root of 2. Without the geometry factor it is 1.678 mV.

The pair bench (`benches/pair.sp`) feeds 10 uA from VDD into each diode-connected device and prints V(DA) - V(DB) as `pair.offset_mv`. Its 40 samples took about 5 s of wall time in `signoff sim` on 8 cores, and one run without mismatch about 2 s including extraction. Without mismatch the extracted pair gives 0.000 mV at tt and ff_cold and -0.002 mV at ss_hot (`signoff sim signoff/heida_prims.toml pair --samples 0 --corner C`), so the layout adds no systematic offset that matters.

### 4.2 Layout check

`make check-layout` runs `check/layout.py` with KLayout's Python module on each built GDS and the descriptor that `prim/describe.tcl` writes from the cell's dictionary. The check traces the nets from the top cell's labels and finds every MOS finger and MiM unit. It fails a cell when a ring that the dictionary asks for is not one closed loop of tap of its kind on its net with the guarded devices inside its hole, when a matched group of two or more units has its centroid more than 0.01 um from the array's centroid, or when the single-unit groups of an array do not form one point-symmetric set with its centroid within 0.01 um of the array's and every unit within 1.6 pitches. The array's centroid is the centre of the box around all of its devices, dummies included. Every drawn group must also have the unit count that the dictionary gives.

In the run above every cell passed. Every matched group lay 0.0000 um from its array's centroid. The single units of prim_mim_full lay 0.71 pitches (P side) and 1.58 pitches (N side) from the centre.

### 4.3 File sizes

Each built GDS, LEF and SPICE file must be at most 50,000 bytes (`check/sizes.py`). The GDS sizes in the run above are listed below.

| Cell | GDS bytes |
|---|---|
| prim_mim_cc | 7,960 |
| prim_mim_full | 42,432 |
| prim_pair_n | 10,144 |
| prim_pair_p | 10,208 |
| prim_ring_ptap | 6,688 |
| prim_ring_dnw | 8,934 |

## 5 Repository

| Folder | Contents |
|---|---|
| `prim/` | `lib.tcl` with the rules and drawing helpers, one Tcl file per primitive, the Magic drivers `build.tcl` and `views.tcl`, `netlist.tcl`, and `describe.tcl`, which writes the layout check's descriptor |
| `prim/params/` | one parameter dictionary per primitive with its reference instances |
| `benches/` | ngspice decks judged by signoff |
| `check/` | the project's own checks: output sizes, the layout check and the hand calculations |
| `signoff/` | configurations, the locked limits files and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the design-review table |

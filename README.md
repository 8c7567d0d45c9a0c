# heida

heida is a library of SKY130 layout primitives drawn by Magic Tcl procedures, and a first-order noise-shaping SAR ADC with a 0/-6/-12/-18 dB attenuator that is to be assembled from them. Each primitive is one `draw` procedure and one `netlist` procedure driven by the same parameter dictionary, so a cell drops into the next chip unchanged and LVS compares two independent renderings of one intent.

This release holds the primitive library, signed off whole in `signoff/heida_prims.toml`: the MiM unit-cap array, the MOS row with its matched pairs, the cascode mirror, the res_xhigh_po ladder, the pnp, the p-tap, n-tap and deep-n-well guard rings, and the project's layout check for rings and common centroids. The ADC's first blocks, the comparator heida_cmp and the CDAC heida_cdac with its drivers, are signed off on their own rows in `signoff/heida_adc.toml`. The rest of the ADC and the attenuator are listed as open items in `signoff/pending`.

## 1 Sign-off

The project is signed off by the command `signoff`, which the project needs but does not contain. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and sizes, parasitic extraction, LEF checks and the specification rows on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and is not a sign-off.

## 2 Fresh machine

The two commands below are run from the repository root.

| Command | Result |
|---|---|
| `make` | Draws every reference instance and block and writes its GDS, LEF and (for the primitives) SPICE netlist under `build/` |
| `make test` | Output-size check, layout check, unit tests, `signoff run` on every configuration, then the hand calculations, heida_cdac's wiring check and its cross-check with the weights bench |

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

Each primitive is drawn by `PRIMITIVE::draw` in Magic and written as a subcircuit by `PRIMITIVE::netlist` from the same dictionary. `PRIMITIVE::describe` writes what the layout check expects of the cell. The primitives and their reference instances are listed below, with the dictionary keys that each takes. The sections that follow give the meaning of every key.

| Primitive | Reference instances | Dictionary keys |
|---|---|---|
| mim_array | prim_mim_cc, prim_mim_full | `unit`, `half`, `spacing`, `core`, `dummy`, `groups` |
| mos_row | prim_pair_n, prim_pair_p | `device`, `w`, `l`, `pattern`, `devices`, `dummy`, `bulk`, `matched`, `track_pitch`, `tracks`, `buses`, `bus_pitch`, `mirror`, `local`, `pads`, `lattice`, `ring`, `ports` |
| ring | prim_ring_ptap, prim_ring_dnw | `kind`, `net`, `well`, `row`, `ports` |
| mirror | prim_mirror_n, prim_mirror_p | `device`, `w`, `l`, `cascode`, `pattern`, `devices`, `gate`, `source`, `dummy`, `bulk`, `track_pitch`, `ring`, `ports` |
| res_ladder | prim_ladder_8 | `width`, `length`, `segments`, `order`, `dummies`, `ring`, `ports` |
| pnp | prim_pnp_068 | `emitter`, `ports` |

### 3.1 mim_array

The array is drawn from `cap_mim_m3_1` units, each on its own met3 bottom plate. Every column of the matched core belongs to one side (one top-plate net), and column c pairs with column cols - 1 - c, so a position and its point image lie on the same side. Each matched group takes whole pairs of point-symmetric positions, so its centroid is the array's. The groups fill the column pairs of their side from the outside in, largest first. Two groups of one size are dealt in alternate halves, so the two halves of a weight share the outer column next to the ring, which lacks a neighbour of its own side. Within a column the positions of one group lie on mirrored rows, which gives a column and its image one row pattern and lets them share one cell. The single-unit groups take the middle rows of their side's innermost column pair and form one point-symmetric set at the centre.

A ring of dummy units surrounds the core, and `spare` rows of dummies at each end of the core lie inside it. Unmatched units (the CDAC's half units) sit in the outer spare row under a column of their side, with dummies on all four sides, so the ring is closed and every active unit has a full-size neighbour on each side. A dummy's top plate and shield are one met4 sheet, tied through a via3 to its own met3 plate, so the ring, the spares and every shield form the dummy net.

A core position that no group takes holds a core dummy. It draws a unit's top plate and shield on the dummy net, joined by a met4 bridge 0.33 um wide over the via3 that ties its met3 plate. A full sheet there would be large met4 (wider than 3 um), and where its corner met the corner of a neighbouring unit's shield opening, the met4.5a halo that Magic draws around large met4 split into two pieces touching at a point, which Magic flags. A core column without units is still drawn as a column cell, so that its met5 stripe encloses the second side's via4 and carries a half unit below it on to the bus. The reference instances fill their cores and hold no core dummy. `tests/test_mim_dummies.py` checks the halo on small arrays with core dummies and runs signoff's drc on two of them (about 15 s).

Every unit sees the same top-plate wiring whatever its group. Its top plate is a met4 square 0.26 um inside the capm, and a met4 shield on the dummy net covers the rest of the unit's pitch box, 0.4 um from the top plate (met4.5a, as the shield is wider than 3 um). The shield's inner edge meets the edge of the met3 plate, so met3 and the shield together cover every met2 track inside the array from the met4 and met5 above. Each unit carries a met5 piece the height of its pitch box, and the pieces of a column form one stripe, which runs on to the top-plate buses. A half unit keeps a full unit's met3 plate and pitch box with its capm at the bottom, and its shield covers the rest of its plate.

The met4 shield does not stop the fringe between a unit's met3 plate and the top plate of the unit beside it in the next column, 0.013 fF in the extraction. Every column of the core has one neighbour of each side, except the two outer columns, whose other neighbour is the ring. The ring's dummies beside the outer columns therefore carry a met4 strip, 1.18 um wide, where a neighbour's top plate would be, on the outer columns' own top plate through a via4 and a met5 stripe of their own. The rest of such a dummy's met4 is its own top plate and shield on the dummy net. Each strip lies over its dummy's capm and adds about 2.2 fF from that top plate to the dummy net (72 fF on TOPP in heida_cdac), and nothing to any bottom plate.

Each bottom plate reaches a met2 track through a via2 in a strip along the unit's lower edge. Magic forbids via2 within 0.1 um of capm, so the strip sets the row spacing (1.745 um capm to capm), while the column spacing is the dictionary's. A column has one track per net, numbered by first use from the bottom, and every track leaves the array at the bottom for a met1 bus per net, which it joins through a via1. The vias of one net at an even column step are placed as one array reference. With two top-plate nets the columns follow the pattern P N N P, and the second side's stripes end through via4 on a met4 bus below the first side's met5 bus, so the two combs never cross. A block that drives the bottom plates itself (section 5) gives the bus positions and draws the buses.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `unit` | capm width and length of a unit in um |
| `half` | size of a half unit, used by groups with `size half` |
| `spacing` | capm to capm spacing between columns in um |
| `core` | columns and rows of the matched core, both even, columns a multiple of 4 with two top plates |
| `spare` | rows of dummies at each end of the core inside the ring (default 0, at least 2 for unmatched groups) |
| `dummy` | net of the dummy ring and the shields |
| `groups` | list of groups: `name`, `units`, `top` net, optional `size` and `matched` |
| `prefix` | prefix of the subcell names (default the cell's name and an underscore) |

The reference instances are in `prim/params/mim_array.tcl` and are listed below.

| Cell | Groups | Core | Notes |
|---|---|---|---|
| prim_mim_cc | 8, 4, 2, 1, 1 units of 3 um | 4 by 4 | spacing 1.48 um, the minimum between separate plates |
| prim_mim_full | both CDAC sides, 15 nets each (32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1, 1 and a half unit) | 16 by 16, two spare rows at each end | the array of heida_cdac (section 5) |

### 3.2 mos_row

A row is one diffusion strip of gate fingers in the order of a pattern string, such as `dABBAd`, where each letter is a finger of that device and `d` is a dummy. Neighbouring fingers share their source or drain. The generator assigns a net to every diffusion between fingers so that each finger sees its own source and drain, and gives each dummy its neighbours' net where it can, so that the dummy is shorted. A pattern that would need a diffusion break is refused. Dummy gates are tied to the dummy net, which is the ring's tap net when the row sits in a ring.

Each diffusion column holds a licon column on li, an mcon column and a met1 strip, and reaches its met2 track through one via1. The source and drain tracks run on met2 over the diffusion and leave the cell at its left edge. Gate buses on li lie above and below the diffusion, one per gate net, the first gate net above, the second below it and so on outwards. Every finger's poly runs past every bus level of its row, and a poly contact with its pad joins the finger to its own net's bus. Each bus ends right of the row in a pad stack (an mcon, a met1 pad and a via1) and leaves the cell at its right edge on met2. The dummies' bus joins the ring's li on the left instead. Every port is labelled on met2, or on the ring's met1 for the ring's net, so a block can reach each one over the ring.

The contact column, the finger, the poly contact, the via1, the via2 and the pad stacks carry no net. Each is one cell, named `hd`, a letter for its kind and an FNV-1a digest of what sets its geometry (for example `hdf` and eight hex digits for a finger), so every row of a block and every block that needs one places the same structure, and two blocks merged into one chip agree on each name. A name met again under another key stops the build. `make` draws every reference instance once in a scratch folder and keeps only these cells, in `build/mag/shared/`, before it draws any cell (`prim/shared.tcl`). Each cell's own build then reads them from there, names them as `../shared` in its `.mag` files and writes only its own cells, so Magic, loading several blocks in one session, finds each shared cell in one file. A block that asks for a shared cell that the first pass did not draw stops its build. With a copy in each cell's folder instead, Magic renamed the second copy that it met (`Cell name conflict`), which would have written every shared cell twice into a chip holding two blocks. Runs of contacts on the same bus, and of source or drain vias on the same track, at an even step are placed as one array reference each.

A row given a `mirror` key is drawn as its left half, placed twice, the second copy flipped about the centre column. The key lists the pairs of nets that swap between the halves, and is empty for a row that maps every net to itself, such as the pairs. The generator refuses a row with an odd number of fingers, or whose fingers are not mirror images under the key. The half holds its own tracks and buses only. A net that maps to itself runs on to the centre line and meets its copy there (a bus only if the key `through` names it, where that key is given), and every other net stops short of it, so that the copy carries its partner. The centre column is drawn in both copies and overlaps itself exactly, as Magic requires of contacts, which holds because the contact column is an even number of grid steps wide (0.28 um). A half's gate pads sit at its outer end, so the copy's sit at the other end. A row drawn this way is symmetric in its wiring as well as its devices.

A finger must be at least 0.29 um wide, to hold its contact column, and at least 0.2 um long, so that the gate pads of neighbouring fingers keep the poly spacing. Where two neighbouring fingers share a gate net, their poly contacts sit side by side on one bus, and Magic grows each into its own NPC area without merging those of two cells, so such a row needs fingers of at least 0.36 um (npc.2). The comparator's rows at 0.2 um failed KLayout's npc.2 before this limit was added. The generator refuses shorter or narrower fingers. The reference instances use nfet_01v8 and pfet_01v8. An nfet_01v8_lvt row (`dABBAd`, 1 um by 0.2 um fingers) was built once outside CI in a scratch configuration and passed signoff's drc, lvs, pex and lef there, before the npc.2 limit was known. It is not a reference instance.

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
| `track_pitch` | met2 track pitch in um (default 0.40) |
| `tracks` | order of the source and drain tracks from the bottom, an underscore leaving a slot empty (default: order of first use) |
| `buses` | order of the gate buses, the first above the diffusion, the second below it and so on outwards, an underscore leaving a level empty (default: order of first use, the dummy net last) |
| `bus_pitch` | gate bus pitch in um (default 0.40) |
| `mirror` | pairs of nets that swap between the two halves of a row drawn as one half placed twice (without the key, the row is drawn whole) |
| `local` | nets of a single diffusion column, drawn without a track |
| `through` | nets mapped to themselves whose buses run on to the centre line (default: every such net) |
| `pads` | 0 leaves every bus on li to the cell that places the row, without a pad stack (default 1) |
| `lattice` | 1 places the buses on the tracks' pitch beyond the outer tracks (default 0) |
| `ring` | optional ring around the row, as in section 3.3 |
| `ports` | port order of the subcircuit |

The reference instances are in `prim/params/mos_row.tcl` and are listed below.

| Cell | Device | Fingers | Pattern | Ring |
|---|---|---|---|---|
| prim_pair_n | nfet_01v8 | 2 um by 0.5 um, 8 a device | `dABBAABBAABBAABBAd` (sources shared, drains DA and DB), drawn as one half placed twice | p-tap on VSS |
| prim_pair_p | pfet_01v8 | the same | the same | n-tap on VDD in an n-well |

A pair's GDS is 32 bytes larger as one half placed twice than as a whole row (6,518 against 6,486 bytes for prim_pair_n), because a half of nine fingers holds nearly as many references as the whole row. The pairs are drawn as halves for their symmetric gate wiring. The mirrors keep whole rows.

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

A ring guards every device of the row it is drawn around, and the descriptor that the layout check reads names them (section 6.2). The reference instances are in `prim/params/ring.tcl` and are listed below.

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

### 3.5 res_ladder

A ladder is a row of res_xhigh_po stripes, each one segment, with dummy stripes at both ends. Segment k runs upwards when k is even and downwards when it is odd, so the junction of segments k - 1 and k lies above the stripes when k is odd and below them when it is even. Each stripe end is a poly contact head with an mcon field under a met1 pad. Every junction net has a met2 track in the channel above or below the stripes, each head reaches its net's track through a via1, and every track leaves the cell at its left edge as a tap port T0 to TN. Because the wiring follows the nets and not the stripe positions, the segments can be placed in any order. Both ends of each dummy stripe are tied to the ring's net, and the dummies are written into the netlist.

Magic writes the slot cuts of a resistor head as one cut over the whole head when contacts are written as arrays, as `prim/views.tcl` does. The bare resistor cell is therefore written to GDS once with separate cuts during the build and read back read-only, so that every later GDS write copies it. The copy held in memory has its heads erased. Magic then no longer merges the implants of neighbouring stripes at their heads, so the stripes are spaced until the resistor implant of each stays clear of the next (1.26 um between 5.73 um stripes).

The built views are self-contained. The resistor's `.mag` file names its GDS (`prim_ladder_8_r.gds`, in the same folder) by file name alone. The only other path that a `.mag` file names is `../shared`, the folder of the cells without a net (section 3.2), so `build/mag/` can be copied whole into another chip's tree, or a cell's folder with `shared` beside it. Magic 8.3.629 looks for the resistor's GDS in the working directory and along the cell search path, not beside the `.mag` file, so the copied folder must be added with `addpath` before GDS is written. Otherwise Magic reports that it can't find the GDS file and leaves the resistor out, although it still exits with 0. `tests/test_mag_copy.py` copies every cell folder with the shared folder, reads each top cell from the copy with its folder on the search path, writes its GDS and fails on any message about a missing cell or file, or on a cell read from outside its own folder and the shared one. It compares prim_ladder_8's GDS with `build/gds/prim_ladder_8.gds` byte for byte, except for the modification dates, which Magic sets to the time of writing. The test fails when the views have not been built.

The dictionary keys are listed below.

| Key | Meaning |
|---|---|
| `width` | stripe width in um, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 |
| `length` | resistor length in um, as written into the netlist (at least 0.51) |
| `segments` | number of segments in series |
| `order` | the segment placed at each stripe position, left to right (default 0, 1, 2 and so on) |
| `dummies` | dummy stripes at each end (default 1) |
| `ring` | ring around the stripes, as in section 3.3 |
| `ports` | port order of the subcircuit, the taps and the ring's net |

The reference instance is in `prim/params/res_ladder.tcl`. Its order places the lower half (segments 0 to 3) and the upper half (4 to 7) on one centroid, so a linear gradient of sheet resistance leaves the middle tap in place.

| Cell | Segments | Order | Ring |
|---|---|---|---|
| prim_ladder_8 | eight 5.73 um by 20 um stripes of res_xhigh_po, taps T0 to T8 | `7 0 1 6 5 2 3 4` | p-tap on VSS |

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

## 4 Comparator

heida_cmp is the ADC's Strong-ARM comparator, drawn by `cells/heida_cmp.tcl` from three mos_rows in a p-tap ring, with the PMOS row in its own n-well ring. `cells/heida_cmp.spice` is its hand-written schematic, which LVS compares with pins and sizes. CLK low resets DP, DN, XP and XN to VDD. CLK high turns on the tail, the input pair discharges DP and DN at rates set by INP and INN, and the NMOS and PMOS latch pairs regenerate on XP and XN. A NAND latch holds the decision through the next reset, and VALID rises when either latch node falls. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground, on the n-well and p-tap rings' met1 |
| INP, INN | in | differential input, common mode VDD/2 |
| CLK | in | reset when low, evaluate when high |
| OUTP, OUTN | out | held decision, OUTP high when INP > INN |
| VALID | out | high once the decision is made, low in reset |

The devices are listed below. Every finger of a row has the row's size.

| Devices | Type | Finger | Fingers | Row |
|---|---|---|---|---|
| input pair XA, XB | nfet_01v8 | 2 um by 0.5 um | 4 each, common centroid with the tail | input, `dAACKKLLDBBBBDLLKKCAAd` |
| tail XT | nfet_01v8 | 2 um by 0.5 um | 4 (C and D in the pattern) | input |
| gate capacitors on DP and DN | nfet_01v8 | 2 um by 0.5 um | 4 each | input |
| NMOS latch XNA, XNB, NAND and VALID pull-downs | nfet_01v8 | 1 um by 0.36 um | 2 each for the latch, 1 for the rest | logic, mirrored about its centre |
| PMOS latch XPA, XPB, resets, NAND and VALID pull-ups | pfet_01v8 | 1 um by 0.36 um | 2 each for the latch and the resets, 1 for the rest | PMOS, mirrored about its centre |

The gate capacitors (8 um² on each of DP and DN) lengthen the integration to 0.69 ns at tt, which keeps the noise within its row at every corner. The four reset devices have two fingers each, because with one the winning latch node had not recovered when the next evaluation began, and the threshold moved by up to 9 mV with the previous decision at ss_hot. The NAND latch's inputs at XP and XN drive the NMOS next to VSS, whose channel sits at VSS whatever the held decision. VALID comes from two NAND stacks in opposite order, so it loads XP and XN alike.

Every row is mirrored about the cell's centre line, and the three left halves with their straps are one cell, which the top cell places twice, the second copy flipped. The P and N sides therefore see the same wiring by construction. The input row maps every net to itself. Its gate capacitors are split K K L L on the left and L L K K on the right, and its tail takes CLK on a bus above the row (C) and on one below (D, whose bus CLKB joins CLK at the strap), so that the buses above the diffusion hold INP, DP and CLK and those below INN, DN and CLKB. DP and DN thus lie each between its own input and a clock bus. The dummies' VSS bus lies outside CLK and ends at the dummy. The input row's tracks are VSS, two empty slots, DP, T, DN and three empty slots from the bottom, so that DP and DN lie symmetric about the tail, each four pitches from the nearest input bus, and the VSS track lies three pitches below DP. The logic and PMOS rows map each P net to its N partner.

Every track and bus of the half leaves to the left, on met2 and li, to one met3 strap per net left of the rows (DP, CLK, VALID, OUTP, XP, XN and OUTN from the rows outwards). The buses sit on the tracks' 0.42 um pitch beyond the outer tracks (the mos_row key `lattice`), so every met2 stub passes the other straps' vias a pitch away. The n-well ring takes in the straps beside the PMOS row, so that its buses reach their straps on li inside the well. XP and OUTP are the left half's own outputs, and its XN and OUTN straps take the gates of the other half's outputs. Each output therefore crosses on met2, between the logic and PMOS rows, from its own strap to the other copy's strap of its gates, in the order OUTP, XP, XN and OUTN from the bottom, so that XP and XN have mirrored neighbours. The input row's DP and DN tracks and gate-capacitor buses reach both copies of the DP strap and meet their own side's through vias of the top cell. The crossings and these vias are the only parts of the cell that its mirror symmetry does not hold. The VSS and VDD tracks and the dummies' buses go to the rings' left bands. OUTP, VALID and CLK are ports on their left straps, OUTN on the right copy of OUTP's strap, and INP and INN on pad stacks at the left end of their buses. The internal nets (DP, DN, XP, XN, T, SP, SN, SV1 and SV2) carry no label in the GDS, and the descriptor names them for the layout check at a point of their own metal.

The comparator's figures are listed below, from `make hand-checks` on 2026-12-21 on the cell of this section, in which `signoff run signoff/heida_adc.toml` ended SIGNOFF OPEN with every failure on the pending list and took 734 s of wall time on 8 cores. They are taken on the extracted netlist. The rows marked locked are the specification's. The offset rows take 40 Monte Carlo samples at each corner. The noise row is a single run, whose scatter from run to run section 4.2 gives. The cell measures 606 um² (signoff's figure), against 551 um² for the first layout.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| offset_sigma (locked) | at most 5 mV | 3.74 mV | 3.75 mV | 3.75 mV |
| offset_mean (locked) | within 2 mV | -0.24 mV | -0.24 mV | -0.23 mV |
| noise (locked) | at most 300 uV | 183.5 uV | 231.8 uV | 173.6 uV |
| cmp_delay (own) | below 15 ns | 2.93 ns | 4.71 ns | 1.78 ns |

The figures below are printed by the benches and gate nothing. They were taken without mismatch on the cell of this section with `signoff sim signoff/heida_adc.toml offset --samples 0 --corner C` on 2026-12-21. The offset without mismatch was 0.41 to 0.72 mV on the first layout and 1.6 to 2.2 mV on a trial of the mirrored cell with CLK only above the input row, where CLK coupled 0.6 fF more to DP than to DN in the extraction. With the clock on both sides and the input row's tracks symmetric about the tail, every coupling of DP in the tt extraction matches its mirror on DN within 0.3 fF, and so does every coupling of XP on XN. OUTN has 1.2 fF more to VDD than OUTP, from the crossings' order under the n-well ring.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| offset without mismatch | 0.03 mV | 0.06 mV | -0.005 mV |
| hysteresis (half the threshold difference after a high and a low decision) | 0.05 mV | 0.02 mV | 0.08 mV |
| CLK to the latch flip, 1 mV past the threshold | 3.16 ns | 5.03 ns | 1.94 ns |
| kickback at the inputs floating on 200 fF, differential, INP 1 mV above the threshold | 6.2 mV | 7.3 mV | 5.7 mV |
| kickback, common mode | 76.3 mV | 69.8 mV | 83.5 mV |

The offset bench settles its thresholds to about 0.06 mV, so the offsets without mismatch above lie within a step of zero.

### 4.1 Benches

The offset bench (`benches/offset.sp`) bisects the input over ±150 mV in 11 decisions, each a transient of 9 ns from the reset operating point with the output latch set low by `.ic`, CLK rising at 1 ns and the decision read 8 ns later. It then searches the threshold with the latch set high, within 2 mV of the first, in 6 decisions. `offset_mv` is the mean of the two thresholds, and `hysteresis_mv` half their difference. A threshold beyond the range prints the range's edge. The input is changed with `alter` rather than `alterparam`, because each `alterparam` parses the model files again, which took more time than a decision. One sample takes 3.5 to 4.2 s of one core, model loading included. The bench then takes the delay with INP 1 mV above the threshold and the latch holding a low decision, and the kickback in the same state with each input floating on 200 fF behind 1 Mohm, as node A does on Cser.

The noise bench (`benches/noise.sp`, with `benches/probit.py` as its post script) holds DP, DN, XP, XN and T at two moments of the evaluation for a `.noise` analysis, which gives each device's drain-current noise density. trnoise current sources of those densities are placed across the input pair, tail and latch devices. Their sample time nt is 1/16 of the integration time (CLK's midpoint until XP and XN start to fall), so the sources are white to eight times the integration's noise bandwidth. Each decision is one transient from the reset operating point, read as the sign of XN - XP 2.5 integration times after CLK's midpoint. A pilot of 60 decisions at each of the noiseless threshold ±1.6 times the `.noise` estimate gives a first sigma and centre, and 160 decisions at each of ±1.3, ±1.6 and ±1.9 of that sigma follow, 1,080 in all. `probit.py` counts every logged decision against the deck's own count for each input, fits a normal distribution by maximum likelihood and prints its standard error as `noise_error_uv`. A split below 10 uV still counts by its sign and is reported as undecided, and more than 1 % undecided fails the bench.

The table below gives the bench's time grid at each corner, from the repeated runs of section 4.2.

| Corner | Integration | nt | Read time | Time a run |
|---|---|---|---|---|
| tt | 917 ps | 49.8 ps | 2.41 ns | 2.8 to 4.3 min |
| ss_hot | 1,649 ps | 102.0 ps | 4.23 ns | 2.6 to 3.8 min |
| ff_cold | 520 ps | 32.5 ps | 1.41 ns | 3.2 to 3.8 min |

The read time counts from t = 0, 55 ps before CLK starts to rise. The times are wall times of single-threaded runs, extraction included, with seven or eight runs sharing the eight cores of the build machine. Three of the 32 runs at tt took longer than the plan's 4 minutes a corner. The integration is a third longer than on the first layout (691, 1,246 and 396 ps), and the read time follows it. Runs of the bench's noiseless part on both cells at tt (`--at decisions=10 --at pilot=10`) show DP and DN falling to 75 % of the supply at nearly the same time (546 and 566 ps), and XP and XN reaching 75 % only 59 ps later, but 95 % 226 ps later. XP and XN thus sagged early on the first layout, and on the mirrored cell they stay at the supply until the latch turns on. The cause of the early sag was not traced. ngspice steps each transient at every trnoise sample, about five steps a sample, so nt sets the bench's time. At the first bench's fixed 20 ps a run at ss_hot took 8.3 to 8.9 minutes. The read time scales with the integration time because the latch regenerates faster at the fast corners. At the read time a noiseless input 100 uV from the threshold has split XP and XN by 10 to 13 mV, and in a scratch run at tt and ff_cold that also read each decision at 3.06 ns, 4 of 1,080 decisions at each corner changed sign between the two reads, and the fitted sigma moved by 0.8 % and 1.4 %. Several decisions in one transient, with the 8 ns reset between them, did not save time: in a scratch deck at ss_hot with nt = 125 ps, ten decisions in one transient took 4.2 s against 2.0 s for ten separate transients, because the reset's 8 ns are stepped at every sample as well.

Two cross-checks run after sign-off with the hand checks. `check/offset_cross.py` runs the offset bench on the schematic with mismatch off and a known source in series with INP: +3 mV must move the offset by -3 mV and -3 mV by +3 mV, each within 0.2 mV, so a swapped sign fails. `check/noise_cross.py` runs the noise bench on the schematic with device noise off and a known input noise of 500 uV rms (one Gaussian draw from a trrandom source per decision), which the probit must find within 10 %, compares the result with device noise against the `.noise` estimate (ratio within 0.7 to 1.4), and compares each device's density with ngspice's own. The known case places 300 decisions at each main input and lets the silent device sources sample at half the integration time. It takes about 2 minutes of wall time on two cores. On 2026-12-21 it found 509 uV for the known input, and 264.7 uV with device noise against a `.noise` estimate of 269.5 uV (ratio 0.98).

### 4.2 Noise runs

trnoise does not repeat between runs, so the noise figure scatters, and the row's margin is shown by repeated runs of the same extracted cell. Each run below was made on 2026-12-21 on the cell of this section by the command below, with a fresh folder OUT for each run and CORNER one of tt, ss_hot and ff_cold:

    signoff sim signoff/heida_adc.toml noise --corner CORNER --out OUT -j 1

The runs' values, in uV, are listed below with their mean, their spread (one sigma, also as a share of the mean), the mean plus three sigmas and the mean of the `noise_error_uv` that each run printed. The first eight runs at tt spread by 5.4 %, so eight more were made there, and both sets and all sixteen are listed.

| Corner | Runs | Values | Mean | Spread | Mean + 3 sigma | noise_error_uv |
|---|---|---|---|---|---|---|
| tt, first eight | 8 | 206.9, 194.9, 183.9, 189.3, 207.3, 206.3, 191.8, 181.5 | 195.2 | 10.5 (5.4 %) | 226.7 | 8.0 (4.1 %) |
| tt, second eight | 8 | 184.1, 189.9, 204.2, 181.0, 201.5, 196.5, 189.9, 203.8 | 193.9 | 9.0 (4.6 %) | 220.7 | 7.9 (4.1 %) |
| tt, all | 16 | the above | 194.5 | 9.4 (4.9 %) | 222.9 | 7.9 (4.1 %) |
| ss_hot | 8 | 233.1, 237.8, 239.4, 234.2, 236.3, 217.3, 236.7, 233.1 | 233.5 | 6.9 (3.0 %) | 254.3 | 9.6 (4.1 %) |
| ff_cold | 8 | 170.7, 180.4, 178.2, 188.5, 185.8, 175.4, 173.8, 180.8 | 179.2 | 6.0 (3.3 %) | 197.2 | 7.3 (4.1 %) |

The spread over all runs of a corner stays within 5 %, and the mean plus three sigmas lies 45.7 to 102.8 uV below the 300 uV limit. The fit's standard error of 4.1 % at every corner agrees with the pooled spread of all 32 runs (4.1 %), and the spread of eight runs has an uncertainty of its own of about 27 %, which covers the first eight at tt. Two of the 32 runs had undecided decisions, one and two of their 1,080. On the first layout, eight runs a corner had given means of 200.9, 229.5 and 180.0 uV with spreads of 4.9, 4.6 and 3.6 %, and four runs at ss_hot with the first bench's 20 ps sample time (`--at resolution=62`) a mean 2.7 % above those at 1/16 of the integration, within the 3.4 % uncertainty of the difference. The ramps of trnoise between samples are expected to lower a boxcar integration's sigma by about 0.23 nt/t, which is 1.4 % at nt = t/16.

### 4.3 Fault

The fault finger_narrowed (`tests/faults/finger_narrowed.patch`) redraws the first INP finger with a 0.42 um gate in the layout and the schematic alike, so that XA has 6.42 um against XB's 8 um. Its comments expect about +25 mV from the 20 % current-factor loss at 0.25 V of overdrive. Both copies of the cell's left half share one cell, so the patch draws the left copy as a cell of its own and narrows exactly one finger there, which `tests/test_cmp_fault.py` checks in the built views. Signoff reruns offset_mean with the patch and must see it fail. In the run above it read 22.6 to 27.8 mV at the three corners.

### 4.4 Weaknesses

The known weaknesses of the comparator are listed below.

- The GDS is 16,586 bytes against the block's 10 KB budget after three recorded attempts (section 6.3), and the projected heida_adc total is 58,140 bytes against 50,000 with heida_cdac built. Both stand in `signoff/pending`.
- offset_mean over 40 samples lies 0.23 to 0.24 mV from zero, within the scatter of a 40-sample mean (0.59 mV, one sigma), since the systematic offset is below the bench's 0.06 mV step. The margin to the 2 mV limit is about 3 sigma of that scatter.
- The crossings lie between the logic and PMOS rows in the order OUTP, XP, XN and OUTN from the bottom, so OUTN, next to the n-well ring, has 1.2 fF more to VDD than OUTP, and XN 0.26 fF more than XP.
- heida_cmp fails the device-voltage check (`plan:check:device_voltages`, not built yet) at ff_cold, whose supply is 1.98 V. The check is worded as in section 6.3 of the plan, so no terminal pair of a 1.8 V device may stay above 2.03 V for longer than 1 ns at any corner, whatever the corner's supply. With a large input, such as the first decisions of a conversion near either end of the range, the losing side's input device stays off through the whole evaluation, so nothing holds that side's DP or DN. The CLK edge lifts it above VDD through the reset PMOS's gate-drain capacitance, and it floats there for most of the evaluation, until the next reset. That voltage lies across the gate capacitor on DP or DN and across the input device from its drain to T. No row of the specification sets a device-voltage limit, so the circuit is unchanged, and no project run has measured the figure.
- VALID comes from XP and XN directly, so it rises 0.16 to 0.32 ns before the NAND latch has flipped. The SAR logic must take the decision with that much delay after VALID.
- The offset bench starts every decision from a complete reset. Its hysteresis figure therefore leaves out a reset shorter than the ADC's 8 ns of DAC settling.
- The noise bench took up to 4.3 minutes of one core a corner at tt against the plan's 4, when seven or eight runs shared the machine, because the integration, and with it the read time, is a third longer on the mirrored cell.
- The spread at tt came out at 5.4 % over the first eight runs and 4.9 % over sixteen, close to the 5 % rule, although the fit's error and the pooled spread of all 32 runs (4.1 %) put the bench nearer 4 %.
- trnoise's ramps between samples lower the noise by about 1.4 % at nt = t/16 by a boxcar estimate, and the figure is not corrected for it.
- The read time of 2.5 integration times leaves the latch's noise after it out, divided by its gain from the input (100 to 125 on the first layout, not measured again).
- The kickback of 5.7 to 7.3 mV differential on 200 fF comes after the decision, during regeneration, and is not yet seen by any ADC bench. It is taken for one sign of the decision only. With INP 1 mV below the threshold and the latch holding a high decision the comparator kicks more, and the project has not measured that case.

## 5 CDAC

heida_cdac is the split CDAC of both sides with its 30 bottom-plate drivers, drawn by `cells/heida_cdac.tcl`. Its array is prim_mim_full's (section 3.1) with short subcell names, and `cells/heida_cdac.spice` is its hand-written schematic, which LVS compares with pins and sizes. Each side holds 128 units of 3 um by 3 um and a half unit of 3 um by 1.425 um on 15 bottom-plate nets: the halves of the weights 64 to 2 (A and B), weight 1, the termination T and the half unit H. The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| TOPP, TOPN | analog | top plates of the P and N sides, on their met5 and met4 buses at the top left |
| D[17] to D[0] | in | bottom-plate controls, listed below, at the drivers' outer edges on met2 |
| VDD, VSS | supply | the drivers' supply on the straps below the drivers. VSS also holds the dummy ring and the shields. |

A control high pulls its P net low. Each N half's driver takes the opposite P half's bus as its input, so one control lowers a P half and raises the opposite N half, and the common mode stays nearly in place (section 5.5). Weight 1, the termination and the half unit keep a control per side. In the sampling state the controls of the A halves, weight 1, the termination and the half unit are low and those of the B halves high. The controls are listed below.

| Control | Net (driver input) | Opposite N half (input from the P bus) |
|---|---|---|
| D[17], D[16] | P64A, P64B | N64B, N64A |
| D[15], D[14] | P32A, P32B | N32B, N32A |
| D[13], D[12] | P16A, P16B | N16B, N16A |
| D[11], D[10] | P8A, P8B | N8B, N8A |
| D[9], D[8] | P4A, P4B | N4B, N4A |
| D[7], D[6] | P2A, P2B | N2B, N2A |
| D[5], D[4], D[3] | P1, PT, PH | none |
| D[2], D[1], D[0] | N1, NT, NH | none |

### 5.1 Layout

The matched core is 16 columns by 16 rows in the pattern P N N P, with two spare rows at each end and the dummy ring around them, 18 by 22 positions in all (138 dummies). The weight-64 halves of a side share its outer two column pairs, the weight-32 halves the third, and the weights 16 to 2 with the single units the innermost pair, so the array needs two column cells, each shared by 12 or 4 columns. The half units sit in the outer spare row under the core columns 4 (PH) and 10 (NH), counted from 0 on the left.

Each driver is an inverter from two mos_rows: nfet_01v8 in three fingers and pfet_01v8 in eight, each finger 1 um by 0.2 um. Neighbouring fingers take their gates from two buses, above and below the row, because mos_row refuses neighbours on one gate net below 0.36 um. The nfet and pfet rows lie side by side between a VDD n-tap on the outer side and a VSS p-tap on the inner side, and the output crosses the p-tap on met2 to a via1 at the inner edge. The drivers stand in two stacks at a pitch of 2.3 um, the P nets' left of the array and the N nets' right of it, and each driver carries its own met1 bus under the array to the other stack's inner edge. An N half's driver takes its input from the end of the opposite P half's bus, so its stack sits 0.975 um lower than the left one. The array's tracks meet the buses through via1s. The VSS rails meet on a met1 strap and the VDD rails on a met2 strap below the stacks, and the left VSS rail reaches the ring's corner dummy through a met3 stub. The bottom-plate nets have no port, so the descriptor names each bus for the layout check at a point just inside the array.

The cell measures 99.7 um by 146.3 um (14,578 um², signoff's figure), and its GDS is 20,554 bytes against its 18 KB budget (section 6.3).

### 5.2 Settling

The settling figures below come from `make hand-checks` on 2026-12-21 (section 5.3). The settling row is the project's own and is judged at every corner on the extracted cell. Both MSB halves are stepped from the sampling state on the cell's drivers with floating top plates, and the time runs from the control's mid-point to the last time the differential top plate leaves 0.1 LSB (VDD/128 over ten) of its value at 40 ns.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| driver_settling | at most 8 ns | 3.33 ns | 5.13 ns | 2.17 ns |
| differential step of an MSB half (printed, not judged) | | 56.1 LSB | 57.2 LSB | 54.9 LSB |

An array without parasitics would step by 63.75 LSB (64 units of a side's 128.5). The top plates carry 313 fF (TOPP) and 239 fF (TOPN) to VSS, mostly the met4 shield around each top plate and the met5 stripes over it, with the ring strips on TOPP, and 41 fF to each other, so the steps are 0.86 (ff_cold) to 0.90 (ss_hot) of that. The N half's driver starts when the P bus crosses its threshold, and the step that lowers P64A (settle_fall) is the slower one at every corner. At the crossings of `doc/crossings.md` the slowest case is ss at -40 °C and 1.62 V, 5.33 ns.

### 5.3 Weights and DNL

The weights bench (`benches/weights.sp`) runs on heida_cdac's capacitance-only extraction with its drivers. Both top plates float on 1e12 ohm, and each of the 18 controls is toggled in turn from the sampling state, every 20 ns. The deck prints each control's TOPP and TOPN steps 19.9 ns after its edge, and how far the plates still moved in the last 5 ns. Gear integration is used because trapezoidal steps of 1 ns left a slowly decaying point-to-point ringing of about 0.005 LSB on the plates at 10 ns.

`benches/weights.py` runs after each deck. A pair control moves a P half and the opposite N half together, so the script parts its two plate steps with the share of the other plate that the single-side controls show (1.2 % to 1.7 %, mostly the 41 fF between the top plates), and every net then has its own differential step. The LSB of a side is the sum of its twelve halves and weight 1 over 127 units. The termination and the half unit are measured against it but do not set it, because neither moves during the decisions and the half unit's modelled area follows the capacitor corner differently from a square unit. Each half group's error against its ideal weight gives `weight_error_lsb`, and the sum of a side's half-group errors, which bounds the INL, gives `inl_peak_lsb`. The post log lists every net's weight as `weight NET W error E` and each decision's steps as `decision N down X up Y`, in end-point LSB, for the sndr bench to read.

The code transitions follow the split switching scheme of section 5. The first decision is made on the sampled input. After each decision the differential moves by the measured down step of its weight (the A-half control, or P1 for weight 1) when the decision was high, and by the up step (the B-half control, or N1) when it was low, and the next decision compares with zero. Eight decisions give the 255 transitions, and the DNL of codes 1 to 254 is taken against the end-point LSB. The termination never moves, and the half unit moves only after the last decision, so neither sets a transition.

The weights below come from the bench's run at tt without mismatch in `make hand-checks` on 2026-12-21, in which `signoff run signoff/heida_adc.toml` ended SIGNOFF OPEN with every failure on the pending list and took 498 s of wall time on 8 cores. They are in LSB of their side.

| Net | P weight | P error | N weight | N error |
|---|---|---|---|---|
| 64A | 32.0012 | +0.0012 | 31.9999 | -0.0001 |
| 64B | 32.0009 | +0.0009 | 31.9995 | -0.0005 |
| 32A | 15.9993 | -0.0007 | 15.9998 | -0.0002 |
| 32B | 15.9991 | -0.0009 | 15.9999 | -0.0001 |
| 16A | 7.9996 | -0.0004 | 8.0000 | +0.0000 |
| 16B | 7.9995 | -0.0005 | 7.9998 | -0.0002 |
| 8A | 3.9998 | -0.0002 | 4.0000 | -0.0000 |
| 8B | 4.0004 | +0.0004 | 4.0006 | +0.0006 |
| 4A | 2.0001 | +0.0001 | 2.0002 | +0.0002 |
| 4B | 2.0001 | +0.0001 | 2.0002 | +0.0002 |
| 2A | 1.0002 | +0.0002 | 1.0002 | +0.0002 |
| 2B | 1.0000 | -0.0000 | 1.0000 | +0.0000 |
| 1 | 1.0000 | -0.0000 | 1.0000 | +0.0000 |
| termination | 1.0002 | +0.0002 | 1.0002 | +0.0002 |
| half unit | 0.5046 | +0.0046 | 0.5046 | +0.0046 |

The worst DNL at tt is -0.0140 LSB at code 32. Its main part is weight 1, whose down step (P1) is 0.9874 LSB and up step (N1) 1.0126 LSB of the end-point LSB, because TOPP carries 74 fF more to VSS than TOPN and so a P net alone moves the differential 2.5 % less than an N net alone. The pair steps of the halves average the two sides and lie within 0.0011 LSB of their weights. The rows and the figures at each corner are listed below.

| Row or figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dnl, worst of 40 samples | at most 0.5 LSB | 0.0613 LSB | 0.0573 LSB | 0.0653 LSB |
| dnl without mismatch (printed) | | 0.0140 LSB | 0.0127 LSB | 0.0169 LSB |
| weight_error, without mismatch | at most 0.01 LSB | 0.0012 LSB (P64A) | 0.0009 LSB (P32B) | 0.0015 LSB (P64A) |
| weight_error_stretch, the same figure (stretch) | at most 0.005 LSB | met | met | met |
| inl_peak_lsb, without mismatch (printed) | | 0.0058 LSB | 0.0052 LSB | 0.0070 LSB |
| half unit error, without mismatch (printed) | | +0.0046 LSB | +0.0180 LSB | -0.0094 LSB |
| weight-1 steps, down and up (printed) | | 0.987, 1.013 | 0.989, 1.011 | 0.985, 1.015 |

Over the 40 samples at tt the weight-64 halves scatter by 0.0061 to 0.0079 LSB (one sigma). The model's coefficient of 0.47 % um over the unit's modelled side of 3.15 um gives 0.149 % a unit, and 0.0073 LSB for 32 units against a reference of 127 (the square root of 32 times 95/127). Over all 26 reference nets the measured sigmas average 0.93 of such hand values, and each 40-sample estimate scatters by about 11 %.

One sample takes 7.0 s of wall time (6.6 s of CPU) on one core of this machine, against the 5 s that the run budget allows: loading the deck takes about 4.5 s, because each of the drivers' 330 MOS fingers brings the kit's 48 model bins, and the 18 steps take 2.3 s. The dnl row's 120 samples and the three runs without mismatch therefore take about 14 CPU minutes, and the fault msb_halved_dnl as much again. The excess stands in `signoff/pending` as `plan:time:weights_sample`.

The bench is cross-checked three ways. The DNL code is tested on a weight set whose four weight-64 halves are 1 % high (`tests/test_weights.py`): the transitions then run from -127.64 to +127.64 LSB and code 127 is 1.64 LSB wide, which gives a worst DNL of 1.64 times 254 over 255.28, less 1, or 0.6318 LSB, and the script prints that value. `check/weights_cross.py` compares the bench's 30 weights at tt with the capacitance sums of `check/cdac_wiring.py` on the same extraction, and fails above 0.005 LSB. In the same run the largest difference was N64B at -0.0007 LSB. The sums in turn are compared with an ngspice charge step by `check/cdac_step.py` (below).

`check/cdac_wiring.py` adds to each net's MiM capacitance its wiring to its own top plate and subtracts its wiring to the other, with the same reference of 127 units. Every unit has 0.861 to 0.866 fF of wiring to its own top plate and 0.012 fF to the other, whatever its group. On the same extraction its worst half group was P64B at +0.0016 LSB, with peak INLs of 0.0059 LSB (P) and 0.0027 LSB (N). Against the LSB of all 128.5 units the worst was N64A at -0.0018 LSB, because the half unit's +0.0046 LSB then moved every weight. Before the ring strips of section 3.1 the outer columns of the P side lacked the fringe of one same-side neighbour's top plate, 0.013 fF a unit, and P64A read -0.0068 LSB against 128.5 units. The landed prim_mim_full had -0.048 LSB on its weight-64 halves and +0.023 LSB on its weight-16 halves.

`check/cdac_step.py` simulates the same netlist with its MOS devices removed, every bottom net held and both top plates floating. P64A stepped alone and with the side's 13 reference nets gave 32.000728 LSB against the sums' 32.000745, and P4B and N64B agreed within 0.000001 LSB. The check fails above 0.002 LSB.

### 5.4 Faults

The faults are patches in `tests/faults/` that signoff plants in a copy of the project. They are listed below with what caught them in the same run.

| Fault | Patch | Must fail | Caught by |
|---|---|---|---|
| msb_halved_lvs | both weight-64 halves of each side drawn with 16 units instead of 32 in the layout only | lvs | area 144 um² against the schematic's 288 um² on each weight-64 half |
| msb_halved_dnl | the same layout, with the schematic's weight-64 halves at m=16 and the dummies at m=202 | spec:dnl | 42.5 LSB of DNL, in every one of the 120 samples |
| plates_shorted | a met2 bridge between the P16A and P16B tracks of core column 7, below the array | lvs | one net where the schematic has P16A and P16B |

The freed positions of both msb_halved layouts hold core dummies (section 3.1). With msb_halved_dnl planted, heida_cdac passed signoff's drc and lvs in a scratch configuration holding that cell alone.

### 5.5 Weaknesses

The known weaknesses of the CDAC are listed below.

- The GDS is 20,554 bytes against the 18 KB budget. The drivers' rows now place the shared cells of section 3.2, which took 838 bytes off. The driver core takes 2,768 bytes, the bus vias 2.4 KB, the 22 ports 2.3 KB and Magic's eleven contact cells 2,940 bytes. It stands in `signoff/pending` as `plan:size:heida_cdac`.
- The top plates carry 313 fF (TOPP) and 239 fF (TOPN) to VSS, 9 % to 12 % of a side, which scales the DAC's steps to 0.86 to 0.90 of a side's capacitance ratio and so narrows the input range that the conversion can follow. The sides differ by the ring strips, which sit beside P columns only, so a decision also moves the top plates' common mode by about 1 % of its step, and the weight-1 step is 0.987 LSB on the P side and 1.013 LSB on the N side. That asymmetry alone gives 0.013 LSB of DNL. The comparator's and error feedback's capacitance on each top plate will dilute it in the ADC.
- The ADC's differential full scale is the range that the CDAC converts, 128 of its LSB steps either side of zero, and not ±VDD, because of the top-plate capacitance above. From the MSB steps of section 5.2 (`make hand-checks` on 2026-12-21), scaled by 128 of a side's 128.5 units, it is about ±0.88 VDD at tt, ±0.89 VDD at ss_hot and ±0.86 VDD at ff_cold (±1.58 V, ±1.45 V and ±1.70 V), and -1 dBFS is taken against it. A -1 dBFS sine taken against ±VDD (a differential amplitude of 1.60 V at 1.8 V) would lie beyond that range at tt and ff_cold, where its peaks would clip, and reach its edge at ss_hot. The comparator's and the error feedback's capacitance on the top plates will narrow the full scale further.
- The half unit is 3 um by 1.425 um, whose modelled area is half the unit's only at the nominal edge shrink. It reads +0.018 LSB at ss_hot and -0.009 LSB at ff_cold. It moves only the residue handed to the error feedback, and no row judges it.
- Every driver is sized for a weight-64 half, so the weight-1, termination and half-unit nets have drivers 32 to 64 times stronger than they need. Scaled drivers would take fewer fingers, less area and less of the weights bench's load time.
- A ring strip is 1.18 um wide where a neighbour's top plate is 2.48 um, so it matches the neighbour's fringe as Magic extracts it. No field solver was run on it. Units in the first and last rows of the core still lack a same-side neighbour above or below, whose fringe is smaller because the rows lie further apart.
- The settling bench steps only the MSB halves, and no bench yet measures the drivers' current or the kickback of a driver edge on a held plate.
- The weights bench assumes the switching sequence of section 5.3. The SAR logic is not written yet, and it must switch weight 1 on one side only and leave the termination where it is, or the bench must follow it.

## 6 Results

### 6.1 Specification rows

The primitives' figures below come from `make signoff` on 2026-12-20, in which `signoff run signoff/heida_prims.toml` ended `SIGNOFF PASS` and took 56 s of wall time on 8 cores. That run came after every GDS was rewritten with merged polygons and the mos_row gate fingers were split into finger and pad cells, and every figure was the same as in the run before. The MiM rows were taken again in `make hand-checks` on 2026-12-21 (section 5.3), after the array was rebuilt with its shields (section 3.1), in which heida_prims ended `SIGNOFF PASS` in 87 s, and every other row read as before. Every row is simulated on the extracted netlists. The Monte Carlo rows take 40 samples at tt. The locked rows of the specification are listed first.

| Row | Limit | Measured | Hand calculation |
|---|---|---|---|
| mim_ratio_sigma | at most 0.25 % | 0.171 % | 0.158 % from the model's mismatch coefficient |
| mim_ratio_mean | within 1 % | -0.026 % | 0, since every unit sees the same wiring; a run without mismatch gave +0.006 % |
| pair_offset_sigma | at most 3 mV | 1.976 mV | 2.156 mV from the model's threshold mismatch |
| ladder_ratio_sigma | at most 0.25 % | 0.182 % | 0.153 % from the model's resistor mismatch |

A run of the mim bench without mismatch (`signoff sim signoff/heida_prims.toml mim --samples 0 --corner tt`) gave +0.006 % for the 8-unit group, -0.006 % for the 4-unit and -0.009 % for the 2-unit group. Before the array had its shields the 8-unit group read -0.278 %, and with the shields but before the ring strips -0.065 %, because it fills the outer columns.

The project's own rows are stretch rows for the datasheet and gate nothing. Those taken over mismatch are listed below.

| Row | Cell and figure | Target | Measured | Hand calculation |
|---|---|---|---|---|
| pair_p_offset_sigma | prim_pair_p, Vsg(A) - Vsg(B) | at most 4 mV | 3.296 mV | 2.928 mV |
| mim_group4_sigma | prim_mim_cc, 4-unit group against 4 unit groups | at most 0.25 % | 0.131 % | 0.167 % |
| mim_group2_sigma | prim_mim_cc, 2-unit group against 2 unit groups | at most 0.25 % | 0.174 % | 0.183 % |
| mirror_n_ratio1_sigma | prim_mirror_n, 1:1 output | at most 3 % | 1.816 % | 1.757 % |
| mirror_n_ratio4_sigma | prim_mirror_n, 1:4 output | at most 3 % | 1.480 % | 1.389 % |
| mirror_p_ratio1_sigma | prim_mirror_p, 1:1 output | at most 3 % | 1.463 % | 1.453 % |
| mirror_p_ratio4_sigma | prim_mirror_p, 1:4 output | at most 3 % | 1.160 % | 1.149 % |
| ladder_quarter_sigma | prim_ladder_8, T2 against a quarter | at most 0.4 % | 0.240 % | 0.265 % |
| ladder_eighth_sigma | prim_ladder_8, T1 against an eighth | at most 0.6 % | 0.305 % | 0.405 % |

The own rows without mismatch are judged at every corner, as listed below.

| Row | Figure | Target | tt | ss_hot | ff_cold | Hand calculation at tt |
|---|---|---|---|---|---|---|
| mirror_n_ratio_error | 1:4 output error of prim_mirror_n | within 0.5 % | 0.013 % | 0.008 % | 0.019 % | 0.012 % |
| mirror_n_rout | Rout of the 1:1 output | at least 50 Mohm | 121.6 Mohm | 84.0 Mohm | 140.8 Mohm | 111.3 Mohm |
| mirror_p_ratio_error | 1:4 output error of prim_mirror_p | within 0.5 % | -0.014 % | -0.021 % | -0.010 % | -0.017 % |
| mirror_p_rout | Rout of the 1:1 output | at least 50 Mohm | 245.9 Mohm | 155.9 Mohm | 323.4 Mohm | 218.9 Mohm |
| ladder_tap_error | systematic middle-tap error | within 0.1 % | 0.024 % | 0.021 % | 0.026 % | |
| pnp_vbe | Vbe of prim_pnp_068 at 1 uA | 540 to 950 mV | 742.5 mV | 572.2 mV | 849.6 mV | 742.6 mV |
| pnp_dvbe | Vbe at 10 uA less Vbe at 1 uA | 45 to 105 mV | 70.3 mV | 96.3 mV | 53.7 mV | 70.4 mV |

The hand calculations are repeated after every sign-off run by the scripts in `check/`, as listed below. A sigma, an output resistance or a ratio error fails when the measured value lies outside 0.7 to 1.4 times the hand value, and a Vbe fails when it lies more than 2 mV from it, which is well inside the 18 mV that a factor of 2 in current would move it.

| Script | Figures | Hand calculation |
|---|---|---|
| `mim_hand.py` | MiM group sigmas | the model's capacitor mismatch coefficient over the square root of the unit area, for N against M units |
| `pair_hand.py` | pair offset sigmas | the model's threshold coefficient, with the nfet_01v8 geometry factor (1.285 for a 2 um by 0.5 um finger), one independent draw per finger |
| `mirror_hand.py` | mirror ratio sigmas, Rout, systematic ratio error | threshold mismatch of the fingers times gm/Id, ro + ro + (gm + gmb) ro ro of the 1:1 branch, and the 1:4 output's drain step from the reference drain over that branch's Rout, all from an operating point that the script simulates on the schematic netlist |
| `ladder_hand.py` | ladder tap sigmas | segment sigma from the model's resistor mismatch coefficient (0.433 % for 5.73 um by 20 um), times the square root of (N - k)/(k N) for tap k of N segments |
| `pnp_hand.py` | Vbe at 1 uA and 10 uA | the model card's Gummel-Poon DC equations at 27 °C, solved for the forced emitter current |

A 300-sample ladder run outside CI (`signoff sim signoff/heida_prims.toml ladder --samples 300 --corner tt`, 22 s on 8 cores) gave 0.153 %, 0.263 % and 0.392 % for the middle, quarter and eighth taps, against the hand values of 0.153 %, 0.265 % and 0.405 %. The 40-sample values in the tables lie up to 22 % from those.

The pair bench (`benches/pair.sp`) feeds 10 uA from VDD into each diode-connected device and prints V(DA) - V(DB) as `pair.offset_mv`. Without mismatch the extracted pair gives 0.000 mV at tt and ff_cold and -0.002 mV at ss_hot (`signoff sim signoff/heida_prims.toml pair --samples 0 --corner C`), so the layout adds no systematic offset that matters. The mirror benches (`benches/mirror.sp`, `benches/mirror_p.sp`) feed a 10 uA reference into IN with the mirror gate on IN and the cascode gate 0.35 V beyond it, hold both outputs at VDD/2, and step OUT1 by 0.2 V for Rout. The ladder bench (`benches/ladder.sp`) holds T0 at 0 V and T8 at VDD. The pnp bench (`benches/pnp.sp`) forces 1 uA and 10 uA into the emitters of two instances with base and collector at 0 V.

### 6.2 Layout check

`make check-layout` runs `check/layout.py` with KLayout's Python module on each built GDS and the descriptor that `prim/describe.tcl` writes from the cell's dictionary. The check traces the nets from the top cell's labels and finds every MOS finger, MiM unit, res_xhigh_po body and pnp emitter. A MOS group that gives `w` and `l` (every mos_row and mirror group does) takes only fingers of that gate width and length, so two rows with the same nets but other sizes are told apart. It fails a cell when a ring that the dictionary asks for is not one closed loop of tap of its kind on its net with the guarded devices inside its hole, when a matched group of two or more units has its centroid more than 0.01 um from the array's centroid, or when the single-unit groups of an array do not form one point-symmetric set with its centroid within 0.01 um of the array's and every unit within 1.6 pitches. The array's centroid is the centre of the box around all of its devices, dummies included. Every drawn group must also have the unit count that the dictionary gives.

The check also holds the dummy ring of every MiM array closed. Each unit takes a grid position from its capm's lower left corner, at the pitches of the full-size units. Every position on the grid's boundary must hold a full-size dummy, and every active unit, a half unit too, must have a full-size unit on each of its four sides. A net without a port, such as a bottom plate of heida_cdac, is named by the descriptor's `labels` at a point of its metal, which the check adds to the top cell's labels.

In the run above every cell passed. Every matched group, those of both mirror rows and the comparator's input pair included, lay 0.0000 um from its array's centroid. heida_cmp's p-tap ring closes around all 64 of its devices and its n-well ring around the 24 of the PMOS row, which is all that ring names. The single units of prim_mim_full and heida_cdac lay 0.71 pitches (P side) and 1.58 pitches (N side) from the centre, and both closed their dummy ring of 76 boundary positions on an 18 by 22 grid around 258 active units. The ladder's segments are described as unmatched single units, so the check holds them inside the ring but does not compare the centroids of the two halves.

### 6.3 File sizes

Each built GDS, LEF and SPICE file must be at most 50,000 bytes (`check/sizes.py`). The GDS sizes are listed below, before the GDS economy of mos_row (as this section gave them before it) and after it (the build of the sign-off run in section 6.1).

| Cell | Before | After |
|---|---|---|
| prim_mim_cc | 6,300 | 6,300 |
| prim_mim_full | 16,424 | 16,424 |
| prim_pair_n | 7,140 | 6,518 |
| prim_pair_p | 7,204 | 6,582 |
| prim_ring_ptap | 5,694 | 5,328 |
| prim_ring_dnw | 7,224 | 6,866 |
| prim_mirror_n | 11,208 | 10,102 |
| prim_mirror_p | 11,272 | 10,166 |
| prim_ladder_8 | 7,956 | 7,956 |
| prim_pnp_068 | 4,374 | 4,374 |
| heida_cmp | 27,492 | 16,586 |
| heida_cdac | 21,392 | 20,554 |

Runs of fingers with the same gate net, and of source or drain vias on the same track at an even step, are placed as one array reference each. GDS is written without the implant patches that Magic otherwise adds to the parent where subcells meet, which took 1.4 KB off each pair and 2.2 KB off each mirror, and with merged polygons, which took another 0.7 KB and 1.3 KB. The MiM array writes one unit cell, one dummy cell, one ring cell with a strip, one cell per column pattern shared by a column and its image, and the via2 of a run of units, the dummies of a row and the bus vias of a net at an even column step as one array reference each. heida_cdac's control ports are labels with pin rectangles on the drivers' metal, without a metal rectangle of their own. Every mos_row places the shared cells of section 3.2.

heida_cmp must come within its 10 KB budget, and three recorded attempts did not bring it there. Each attempt is listed below with the size of heida_cmp's GDS that it gave.

| Attempt | What changed | heida_cmp GDS bytes |
|---|---|---|
| 0 | the first comparator, with one gate-pad cell per gate net | 27,492 |
| 1 | every finger's poly runs past every bus level, so one finger cell and one pad cell serve every gate net, and the finger, column, pad and via cells carry no net and are shared by digest | 22,564 |
| 2 | all three rows mirrored, their left halves with the straps drawn as one cell placed twice, buses on the tracks' pitch so that met2 stubs pass each other's vias, and the internal nets named in the descriptor instead of by GDS labels | 16,432 |
| 3 | the rings' contacts placed as two arrays of one shared cut cell a band instead of eight contact strips | 16,584, so it was taken back |

The tail's second clock bus and the input row's symmetric tracks, added for the systematic offset (section 4), then brought attempt 2 to the 16,586 bytes of the table above. Attempt 3 lost because a cell of one licon and one mcon writes the contacts' own layers again besides Magic's contact cells, 432 bytes a ring kind against the 768 bytes that the twelve saved array references took. The remaining bytes are held as follows: Magic's eight contact cells take 2,226 bytes, the eleven shared cells 3,668, the half cell 6,708 (38 single and 27 array references and 37 polygons), and the top cell 3,912 (the two rings with their 16 contact strips, the four crossings with their eight via2, the four vias that join DP and DN, and the eight ports). Reaching 10,000 bytes would take away 6,586 bytes, about as much as the whole half cell holds. heida_cdac's drivers gained 838 bytes from the shared cells, and the rest of its excess is in its array and ports (section 5.5).

The size check also prints each ADC block's GDS against its budget and the projected heida_adc total, which counts built blocks as measured and the rest at their budget. In the build above the projection was 58,140 bytes against 50,000, because heida_cmp is 16,586 bytes against its 10,000 and heida_cdac 20,554 bytes against its 18,000. All three stand in `signoff/pending` as `plan:size:heida_cmp`, `plan:size:heida_cdac` and `plan:size:heida_adc`. The size check reads that list, prints them as listed misses, and fails on any block over budget that is not listed.

## 7 Repository

| Folder | Contents |
|---|---|
| `prim/` | `lib.tcl` with the rules and drawing helpers, one Tcl file per primitive, the Magic drivers `shared.tcl`, `build.tcl` and `views.tcl`, `netlist.tcl`, and `describe.tcl`, which writes the layout check's descriptor |
| `prim/params/` | one parameter dictionary per primitive with its reference instances |
| `cells/` | ADC blocks drawn from the primitives, each with its dictionary in the Tcl file and its hand-written SPICE schematic |
| `benches/` | ngspice decks judged by signoff |
| `check/` | the project's own checks: output sizes, the layout check, the hand calculations, the comparator's cross-checks and the CDAC's wiring check with its charge-step and weights-bench cross-checks |
| `signoff/` | configurations, the locked limits files and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, files copied from sign-off runs in `tests/fixtures/`, and planted faults in `tests/faults/` |
| `doc/` | the design-review table and the crossing report |

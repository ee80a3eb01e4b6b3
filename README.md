# Isotail

Isotail is a library of subthreshold source-coupled logic (STSCL) cells for IHP SG13G2 and the synthesiser
that draws them. Every gate is a current switch: an NMOS tail source biased from `VBN` sinks the tail
current ISS, a network of NMOS differential pairs steers it into one of two branches, and each branch has a
PMOS load whose gate is on `VBP` and whose drain and bulk are the output. The output swing is ISS times the
load resistance, and a replica bias cell sets that resistance through `VBP`. Because every load has its bulk
on its own output, every load sits in an NWell island of its own.

A cell starts as a transistor netlist in Python with Hdl21 (`cells/CELL.py`). `isotail synth` elaborates it,
draws the layout with `klayout.db` from the kit rule table and our template, and writes the GDS, the
schematic and the LEF abstract. Sign-off is the `signoff` command, which runs the kit's DRC, Magic and
netgen LVS, extraction, the LEF, abutment and originality checks, and later the Liberty and bench checks.

## Setting up and running

Two commands set up a fresh Debian machine that already carries the EDA tools and the kit under
`$PDK_ROOT` (as root):

    apt-get update && apt-get install -y make util-linux
    make setup

`make setup` creates `.venv` (klayout, ortools, numpy, pytest and this package) and `.venv-hdl21` (the pinned
`hdl21` and `ihp-hdl21` of `requirements-hdl21.txt`). The main job draws every listed cell into `build/` and
then runs sign-off:

    make

The tests rebuild every cell from source, extract it and add its well capacitance, characterise the logic
cells, place the flip-flop netlists for the area budget, place and route the block, check that the committed
studies were made on the netlists and sources of this build, run the unit tests and run `signoff run` whole,
failing when it fails. CI (`.ci/run`) runs exactly this after the setup:

    make test

`make views` copies freshly built LEF, schematics, Liberty and Verilog models over the committed `lef/`,
`spice/`, `lib/` and `verilog/` after a deliberate change, and `make reports` renews `reports/placement.md`, `reports/block.md`, `reports/rbias_loop.md`,
`reports/headroom.md`, `reports/datasheet.md` and each cell's synthesis report (`reports/CELL.synth.md`, with
the width drawn, the least width, the bound the solver proved and the solve time) from the last build. CI does
neither, so the `rebuilt` check catches a committed view that no longer matches its source. `make idle-pair`
runs the study of the multiplexer's idle data pair (below) and renews `reports/idle_pair.md`. CI runs neither study.
Each report ends with the digests of the files it ran on, and the `studies` stage of `make test` compares them with
the build (section on the headroom of the multiplexer).

All packages that the plan names are served by PyPI (`hdl21` 7.0.0, `ihp-hdl21` 7.0.0, `klayout`,
`ortools`), so no substitute is used.

## Sign-off

The project needs the `signoff` command (sign-off 1.6c was used here). Its configuration is
`signoff/isotail.toml`, which includes the locked specification `signoff/isotail.limits.toml`; that file is
a copy of the specification and is never edited. Only a run whose last line is `SIGNOFF PASS` is signed
off. Until then the run ends in `SIGNOFF OPEN`, and every item that still fails has a row with its reason in
`signoff/pending`, which CI prints. The same file lists every cell, spec row, fault and block of the plan
that is not built yet, under keys of the form `plan:...`.

Faults are planted by the `faults` check in a copy of the project, each from a patch under `tests/faults/`
whose first lines say that it is a deliberate test bug, and each with a build of its own that remakes only
the touched cell (`make fault-CELL`, which also takes the cell's new schematic, and `make extract-fault-CELL`,
which then extracts it and adds its wells for the checks that simulate). `load_wells_merged` draws the two
load wells of `stscl_buf` as one well, and `lvs` must catch the short of Y to Y_N that this makes.
`mux2_inputs_swapped` trades the data input `A0` of `stscl_mux2` with its select input `S`, both wires of each
pair, in the cell source. Schematic and layout still agree, so only `logic` can catch the cell's new function,
Y = A0 ? A1 : S.

## Netlist paths

A cell source is an Hdl21 module. `isotail synth` elaborates it in `.venv-hdl21` with the pinned `hdl21` and
`ihp-hdl21` (`isotail/elaborate.py`) and reads the SPICE that Hdl21 writes into a `klayout.db.Netlist` through
a reader delegate of our own (`isotail/spice.py`), because KLayout's default reader turns the kit's
`X... sg13_lv_nmos` instances into empty subcircuits. The kit's thin-oxide (`sg13_lv_nmos`, `sg13_lv_pmos`)
and thick-oxide (`sg13_hv_nmos`, `sg13_hv_pmos`) transistors are read. ihp-hdl21 writes sizes as plain
numbers in micrometres (`w='0.8'`), which the kit's models would read as metres, so the reader takes plain
numbers as micrometres on this path only and refuses any unit form it does not know. The schematic is
written in the kit's form (`w=800n l=130n`) to `build/spice/CELL.spice`, and the committed `spice/CELL.spice`
is held to it by the `rebuilt` check.

When Hdl21 cannot be run (no interpreter, or `hdl21` and `ihp_hdl21` do not import), the same cell file runs
against Isotail's own netlist classes (`isotail/fallback.py`), which offer the small part of the Hdl21 and
ihp-hdl21 interface that the cells use and refuse anything else by name. `--netlist fallback` forces that
path. The synthesis report names the path that ran and why. A fallback netlist must equal the committed
schematic device by device.

## Rule table check

`isotail rules --check` holds `rules/sg13g2.toml` to the kit's KLayout DRC run files under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc`. For every entry it confirms that the kit has a rule of that
name, that a rule deck run by `ihp-sg13g2.drc` (or the extra deck `sg13g2_maximal.drc`, or the density deck that
`run_drc.py` runs on its own) uses the value, and that our value equals the kit's exactly. It prints one line per rule (name, our value, the kit's value, the
deck) and a closing count, and exits non-zero on any failure. The rule values file is the one that
`run_drc.py` reads (the PyCell library's `sg13g2_tech_mod.json`, else the decks' `sg13g2_tech_default.json`),
and the two files must agree on every rule we use. A few rules have no entry in either values file and exist
only as a literal of the extra deck (M2.c1 is one); for those the deck's literal is the kit's value, and the
line says so. `--table PATH` checks another table, and `--pdk-root` and `--kit` point elsewhere; a kit that is
not under `PDK_ROOT` fails. `make test` runs the check on the real kit.

The fill rules of the routed block are in the table too. The Metal(n):filler deck reads one key for Metal1 to
Metal5 (`MFil_c` for M1Fil.c to M5Fil.c), as the Metal(n) deck does for Metal2 to Metal5. Three fill minima are
stated twice by the kit with different values, once in the values file, which no deck reads for them, and once as
a literal of the extra deck, which is the one that checks them:

| rule | values file | extra deck | used |
|---|---|---|---|
| AFil.b, space between Activ fill | 1.0 um | 0.42 um | 1.0 um |
| M1Fil.a1 to M5Fil.a1, least width of metal fill | 2.0 um | 1.0 um | 2.0 um |
| M1Fil.b to M5Fil.b, space between metal fill | 0.6 um | 0.42 um | 0.6 um |

A row of `[rules]` fails when the two disagree, so these stand in a section of their own, `[kit_disagrees]`, with
both values. The check confirms each value exactly against its source and fails when the two come to agree, and
the drawing code takes the larger, which meets both.

## Template

Every cell is drawn in one fixed template. Its numbers are in `rules/template.toml`, and every kit rule
value that the drawing code uses is in `rules/sg13g2.toml` under the kit's rule name.

| item | value |
|---|---|
| height | 7.56 um, two rows of 3.78 um |
| site | `StsclSite`, 0.48 um by 7.56 um, class CORE, symmetry X Y; a cell is a whole number of sites wide |
| VSS | Metal1 rails of 0.44 um centred on y = 0 and y = 7.56, full width; the two are joined by the level above |
| VDD | Metal1 rail of 0.44 um centred on y = 3.78, full width |
| VBN | Metal2 bars of 0.26 um centred on y = 0.63 and y = 6.93, stopping 0.105 um short of each side edge |
| VBP | Metal2 bars of 0.26 um centred on y = 3.15 and y = 4.41, stopping 0.105 um short of each side edge |
| layers | Activ, GatPoly, Cont, pSD, NWell, ThickGateOx (tails only), Metal1, Via1, Metal2 and prBoundary; nothing above Metal2 |
| pins | signal pins on Metal1, bias pins on Metal2, each labelled in the top cell |

The bias bars sit at mirror positions about the VDD rail, so a cell flipped about X meets its neighbours bar
to bar. Two abutted cells leave 0.21 um (M2.b) between their bars, so abutment never joins them. The two VBN
bars are joined inside the cell by a poly line at the left edge with a contact and a Via1 onto each bar, and
the two VBP bars by a poly jumper under the VDD rail at the right edge. Metal2 keeps one Metal2 spacing (M2.b)
clear of the 0.145 um band on either side of each rail centre that a power-grid via stack covers, and the
cell's own Metal2 stays in the bands between the bars.

Every signal pin has at least one Via1 window: a point of its Metal1 where a Via1 landing in either
orientation fits, with a Metal2 piece of the least area (M2.d, 0.2 um by 0.72 um upright or lying) that keeps
M2.b from every Metal2 of another net, bars included. The drawing code computes these windows, extends a pin
on Metal1 to a free window where it has none, and refuses a cell that still has a pin without one. The
label of each signal pin sits in a window.

### Strips, islands and routing

Each row holds an NMOS strip next to its VSS rail and a load strip next to the VDD rail, the upper row being
the mirror image of the lower one. NMOS Activ starts 0.76 um above the rail centre, where a thick-oxide tail
keeps its ThickGateOx 0.27 um (TGO.b) from the substrate tie and its gate 0.34 um (TGO.c) inside the
ThickGateOx. Thin and thick-oxide units in one strip keep TGO.a plus TGO.b between their Activ, and a tail's
ThickGateOx keeps 0.43 um (half of TGO.e) from the side edges. Tail gates reach the VBN bar of their row with
a contact and a Via1 below the strip, and load gates reach the VBP bar with a contact and a Via1 above their
island.

Every contact and gate centre lies on a column pitch of 0.255 um, the distance from a contact centre to the
centre of a minimum gate. A load of 0.15 um width is narrower than a contacted diffusion, so its Activ widens
to the contact pads 0.07 um (Gat.d) past the gate.

Nets are joined by a maze router on poly, Metal1 and Metal2 over a grid of the columns and of levels 65 nm
apart in each row. Every wire, contact and Via1 it adds is checked against the shapes of other nets with the
kit's spacing and enclosure rules before it is taken, Metal2 stays in the bands, and poly crosses the VDD
rail wherever a net joins the two rows. Pin nets keep off the strip of Metal1 between each NMOS strip and
its VSS rail, which lies under a VBN bar. Where the cell does not route that way, the outputs are let through
and the synthesis report says so. This is the case in a multiplexer, whose two data pairs put opposite
outputs outside (below), so that the inner drain of each pair is boxed in by the other output's outer drains
and can only leave past the strip. Notches within a net are filled afterwards, and the drawing then checks
its routed layers for spacing, width and minimum area before any view is written.

### Complementary nets

A gate is only as symmetric as its wiring, so the two nets of every complementary pair (X and X_N) must
load their drivers alike. Where the terminals of X_N are the mirror image of those of X, about the VDD rail,
about an upright axis or about both, the router routes X and then lays the image of that route for X_N,
provided that every shape of the image keeps the rules. The pin spur and the area patches of such a net are
mirrored onto its complement in the same way. Otherwise each net is routed on its own and the pair is
balanced afterwards.

For the balance, `isotail synth` extracts the drawn cell with Magic and the kit's own Magic setup and adds
up, for each net, its coupling to every other net. A coupling counts twice where the other net moves against
this one when the gate switches, not at all where it moves with it, and once where it stays put, so the sum
is the charge per volt that the net's driver supplies through the wiring. Within a differential pair, a gate
moves against its own drain and with the drain of the other device. Only a pair whose source is fed by a device
that conducts, such as a tail or a pair that carries current itself, moves its nets. A dummy pair on a floating
node carries no current and is left out, also where its node is joined to a select device held off by its gate
on VSS or to a dummy select pair on a floating node of its own. Its crossed drains would otherwise cancel what
the real pairs say. In the first drawing of such a cell the inputs' wiring was balanced on wrong weights, and
their capacitance differed by up to 15 % (a local run of the idle-pair study that CI does not repeat). The
lighter net of a pair then gets straight stubs of Metal1 or poly that start on its own shapes, and the cell is
extracted again after each stub until the two sums agree within 1 % of the heavier, with eight extractions at
most for each pair. A pair that finds no room for another stub is left as it stands, and the balance goes on
with the pairs after it. Magic
lists its capacitors in another order from one run to the next, so the sums are taken exactly rounded
whatever the order, and one source always gives the same stubs. A stub is placed where no net other than the
supplies and the cell's pins comes within 0.3 um of it. Near a bias net it would kick `VBN` or `VBP` at
every edge, and through them the tail current. When we first let a stub of `A_N` run under a VBN bar, the
fall of `Y_N` became 4 % slower. The synthesis report gives each pair's two sums as drawn and as balanced,
with the wire added. It says "NOT balanced" where the cell has no room left, and sign-off's figures are then
the judge.

### Placement

The stick diagram (`isotail/stick.py`) classes every transistor as a thin-oxide NMOS, a thick-oxide tail, a
load PMOS with its bulk on its drain, or a PMOS with source and bulk on VDD, and turns NMOS devices into
units. A differential pair (two thin NMOS devices on one source with complementary gates) is one unit of four
fingers in ABBA order around its shared source, with the two fingers of the inner device sharing their drain.
Each PMOS becomes an island with its ntap beside the diffusion on its bulk net.

The placer (`isotail/place.py`) gives each unit and island its row, column and orientation with OR-Tools
CP-SAT. Neighbouring units share a diffusion only where their facing nets are equal, islands of one strip keep
NW.b1 between them, and the two loads of a stage (outputs N and N_N) sit at the same column in the two rows,
mirrored about the VDD rail. A first solve finds the least width in sites and a second keeps that width and
finds the fewest Metal1 tracks, taken as the channel density of both rows. Both run on one worker with a
fixed seed and a limit in deterministic time, and the synthesis report gives the width, the bound the solver
proved, the solve time and "not proven" wherever the solver stopped short of a proof. A cell that cannot be
placed is refused with the constraints that make it so, such as the site limit. Where two pairs have both
drains on the same outputs, as the data pairs of a multiplexer do, they sit at one column in the two rows with
opposite outputs outside, so that each output has one outer and one inner drain and the terminals of the
output and its complement are mirror images about the VDD rail. A dummy pair, which carries no current, on the gates
of a pair that does is that pair's twin where one of its nodes is named as the complement of the real pair's node
(`T0_N` beside `T0`). The two sit in one row as images about an upright axis, which is one axis for all the twins of
a cell, so the router can lay the route of `T0_N` as the image of that of `T0`. When the drawing at the least width cannot be routed or
leaves a pin without a Via1 window, `isotail synth` places the cell again one site wider, up to four times,
and the synthesis report gives the least width and its bound beside the width drawn, with the reason.

### NWell edges

A kit cell's NWell overhangs its boundary by 0.24 um and spans y = 1.75 to 5.81 across a row pair. Every
NWell island of ours therefore keeps 2.04 um from the left and right cell edges (NW.b1 of 1.80 um plus the
overhang), and the placer and the drawing code refuse an island that comes nearer. Islands of different nets
keep NW.b1 from each other. An island encloses its P+ Activ by NW.c and its ntap by NW.e. NMOS diffusion keeps
NW.d from every island and from the kit's overhang (NW.d1 under ThickGateOx). No NWell reaches a rail or the
top or bottom edge. Every other shape except the rails, the ties and the bars keeps half its layer's spacing
from the side edges, so any two cells abut cleanly.

### Taps

Substrate ties are P+ Activ under both VSS rails across the full width, contacted once per site. Their pSD
reaches pSD.c1 past each side edge, as a kit cell's does, so it merges with a neighbour's. Each load island
has its own ntap, tied to that load's drain, which is the output. Nothing sits under the VDD rail but poly
jumpers, so no cell needs a tap cell.

## The buffer

`stscl_buf` (Y = A, Y_N = !A; the inverter is the same cell with its outputs swapped) is 15 sites wide
(7.2 um by 7.56 um), and the placer proves that no narrower cell fits the template, as `isotail synth` reports
in `build/reports/stscl_buf.synth.md`. The lower row holds the tail and the input pair in its NMOS strip and
the Y_N load in its load strip, and the upper row holds the Y load, mirrored about the VDD rail.

| device | size | reason |
|---|---|---|
| MA, MB (pair) | `sg13_lv_nmos`, w = 0.8 um as 2 fingers of 0.4 um, l = 0.13 um | minimum length keeps the input capacitance that sets the delay at 1 nA small, and two fingers per device give the ABBA order |
| MT (tail) | `sg13_hv_nmos`, w = 0.3 um, l = 1 um | a thin-oxide tail carries 1 nA at slow with VBN near 0 V, while this thick-oxide device needs about 0.37 V at slow and 0.48 V at typical and leaks 0.7 pA at zero gate voltage (single DC sweeps of the architecture's section Bias range), which leaves the replica bias room at both corners |
| MLN, MLP (loads) | `sg13_lv_pmos`, w = 0.15 um, l = 1 um | such a load needs VBP 148 mV below VDD at slow (same section), and a small device keeps the island and its well capacitance small |

The pair is ABBA, so neither `A` and `A_N` nor `Y` and `Y_N` have mirrored terminals, and both pairs are
balanced with wire. As drawn, the wiring of `A` came to 1.311 fF and that of `A_N` to 0.740 fF by the sums
above, because the outer fingers' gates need the longer join and their wiring passes the outer drains on
`Y_N`. Stubs of 6.47 um of poly and 0.48 um of Metal1 on `A_N` bring the two to 1.359 and 1.357 fF. `Y`
came to 1.363 fF against 1.674 fF on `Y_N`, and 2.32 um of poly under the VDD rail on `Y` bring them to
1.658 and 1.646 fF.

| figure (`make char`) | typ, drawn | typ, balanced | slow, drawn | slow, balanced |
|---|---|---|---|---|
| input capacitance of `A` and `A_N` (fF) | 2.490 and 1.925 | 2.539 and 2.547 | 2.460 and 1.894 | 2.508 and 2.514 |
| their mismatch | 29.4 % | 0.3 % | 29.9 % | 0.2 % |
| rise delay at fanout one of `Y` and `Y_N` (us) | 2.901 and 3.032 | 2.954 and 3.067 | 2.848 and 2.968 | 2.894 and 2.988 |
| their mismatch | 4.5 % | 3.8 % | 4.2 % | 3.3 % |
| fall delay at fanout one of `Y` and `Y_N` (us) | 2.266 and 2.264 | 2.308 and 2.284 | 2.037 and 2.065 | 2.076 and 2.074 |
| their mismatch | 0.1 % | 1.0 % | 1.4 % | 0.1 % |

The delays are those of the Liberty tables at the middle input transition and the smallest load. The
balance counts wiring only, so it leaves out the junctions of the pair's outer drains, which put 0.272 um2 of
drain diffusion on `Y_N` against 0.152 um2 on `Y`. It also weighs a rising and a falling edge alike, although
a rising output is charged by its load alone. We have not yet traced how much of the remaining rise mismatch
each of the two accounts for.

## The multiplexer

`stscl_mux2` gives Y = S ? A1 : A0 with complementary outputs. Its thick-oxide tail sinks ISS into a select
pair (`S`, `S_N`), and each drain of the select pair is the source of a data pair, `T1` for the pair of `A1`
and `T0` for the pair of `A0`. Both data pairs have their drains on `Y` and `Y_N` and share the two loads. All
three pairs, the tail and the loads are the buffer's devices, so the cell has the buffer's swing and current.

| device | size | role |
|---|---|---|
| MS, MSN | `sg13_lv_nmos`, 0.8 um as 2 fingers, l = 0.13 um | select pair on the tail node `T` |
| MA0, MA0N, MA1, MA1N | `sg13_lv_nmos`, 0.8 um as 2 fingers, l = 0.13 um | data pairs on `T0` and `T1` |
| MT | `sg13_hv_nmos`, w = 0.3 um, l = 1 um | tail on `VBN` |
| MLN, MLP | `sg13_lv_pmos`, w = 0.15 um, l = 1 um | loads on `VBP`, each in an island of its own |

The placer proves 15 sites the least width, the buffer's, in under a second. At that width the drawing
breaks its own Metal1 width check on `T`, so the cell is drawn at 16 sites (7.68 um by 7.56 um, 58.06 um2),
which is 3.20 times the area of the kit's `sg13g2_mux2_1`. The two data pairs sit at one column in the two
rows, mirrored about the VDD rail, with opposite outputs outside. When both had `Y` outside, as the first
placement had them, `Y` carried four outer drain diffusions and most of the wiring, and the characterised
delays of `Y` and `Y_N` differed by 8 to 24 % over the arcs. Mirrored, the wiring of `Y` and `Y_N` balances to
2.882 and 2.886 fF, `A0` and `S` to within 1 % and `A1` to within 1.9 % (0.630 against 0.642 fF), where the
balance ran out of its eight extractions.

The select pair sits under a data pair, so its on-side device has little VDS at the static levels (the plan's
section Headroom). The cell is drawn without a level shift. The form with the select inputs shifted down by
source followers is kept buildable as `cells/stscl_mux2_shift.py`, and the headroom study (below) compares the
two.

The multiplexer meets the swing row and `pin_cap_symmetry` at both corners but misses `delay_symmetry` on its
data arcs, because the idle data pair loads one output with its source node (section on the swing margin and
complementary pins, below). Four changes that take the idle input out of the output load were drawn and measured,
and none meets the row (section The idle data pair of the multiplexer), so the cell stays as drawn here.

## The replica bias

`stscl_rbias` makes `VBP` and `VBN` for a block from a reference current sunk from its `IREF` pin and a
voltage `VREF` = VDD - VSW. In the first loop a copy load, the same device as every gate's load, carries IREF
from VDD into the `IREF` pin, and amplifier A1 drives `VBP` until that load's drain sits at VREF, so every
load drops VSW at ISS. In the second loop a replica gate (a tail on `VBN`, one pair device with its gate on VDD
and one load on `VBP`, all the same devices as the buffer's) sits beside it, and amplifier A2 drives `VBN`
until the replica's output sits at the copy load's drain, which loop 1 holds at VREF. Comparing the two
loads' drains rather than the replica against VREF keeps loop 2 aimed at the right `VBN` whatever `VBP` does,
so a low `VBP` at power-up cannot raise the tails of a block. The amplifiers' tails are biased from a PMOS
whose gate is on VREF, so it carries current as soon as the supply is up and the cell needs no start-up
circuit. Each loop is compensated at its bias net: a thick-oxide MOS capacitor on `VBP` (thick so that its
gate leaks nothing into a node driven by nanoamperes) and a thin-oxide one on `VBN`. Loop 2's amplifier runs
at half the current of loop 1's, so loop 2 is the slower of the two and does not chase a `VBP` that is still
moving. The replica pair device's gate is held at VDD by a tie-high inside the cell, a small PMOS whose gate
sits on a diode-connected NMOS. A gate wired straight to VDD would collect the whole supply grid of a routed
block, and the kit's antenna check flagged it (Ant.e on TopMetal2, a ratio of 31,288 against 20,000). The cell
has 21 devices, among them five PMOS on VDD in VDD wells (the third device class) and two loads. The
capacitors and the amplifier currents were set again once the well capacitance of the islands (below) entered
the extracted netlist: with it, the first sizing overshot by 11.9 % after the IREF step at typ with 10 fF,
against the limit of 10 %.

`benches/rbias.sp` drives a real `stscl_buf` from `stscl_rbias` on the extracted netlists at both corners,
with IREF, VREF and the replica's own VDD pin on a bias supply of their own. It prints the buffer's swing
and tail current errors, the overshoot of `VBP` and `VBN` after a step of IREF from 0.9 to 1 nA with 10 fF
and with 1 pF on each bias net, the bias margin (the smaller of `VBN` and VDD - `VBP`), the settling time,
and two power-up runs with `VBP` held at 0 V and at VDD during a 100 us ramp of VDD. A row of our own holds
the margin to at least 100 mV, one holds the peak supply current of the modelled block during power-up to
twice its settled current, and one asks both power-ups to settle to the warm-start point. `make rbias-loop`
compares each loop's phase margin at slow with 1 pF against its step overshoot through the second-order
relation and writes `reports/rbias_loop.md`. The cell is not yet robust to mismatch, and its Monte Carlo is a
later release.

The committed Liberty of the extracted buffer, which the `rebuilt` check holds to every CI run's
characterisation, gives its `VBN` pin 4.53 fF at typ and 4.52 fF at slow and its `VBP` pin 5.07 fF at slow.
`VBP` reaches 1 pF first, so one `stscl_rbias` serves up to about 165 buffers, the number whose `VBP` pins
(6.05 fF each at typ) add up to the 1 pF at which its loops are checked. The power-up runs of the bench model
a block of 393 buffer tails (one tail with m = 393), more than one `stscl_rbias` serves. Wiring in a real block
adds to both nets, so a block near 165 buffers should be checked with its own extracted load.

## Extraction and characterisation

`make extracted` runs Magic's extraction through `signoff extract` and then `python -m isotail.wellcap`, which
adds one capacitor per NWell island to each extracted netlist and writes `build/wells/CELL.spice`. Magic gives
a well no capacitance to the substrate, yet every load island sits on an output. The capacitance comes from
the island's drawn area and perimeter (written by `isotail synth` to `build/wells/CELL.json`) and the kit's
NWell-to-substrate junction (`ddnwpsub` in the kit's diode models, with its area, sidewall and corner
terms) at the node's operating voltage, VDD - VSW/2 at the typical corner for an output and VDD for a VDD
well. A buffer's island comes to 6.9 fF, of which 4.0 fF is the model's fixed corner term. These netlists are
the ones that the sign-off configuration names as `extracted`, so sign-off simulates exactly what we
characterise.

`isotail char CELL --corner typ,slow` characterises a logic cell on that netlist at each corner, one ngspice
session per arc group, each with one thread and a run folder of its own under `build/char/`. The fixture is
the one of the sign-off configuration: `stscl_rbias` with its IREF, VREF and its own VDD pin on a bias supply
of its own, so the supply current is the cell's alone. Input pairs are driven together by straight ramps
between VDD - VSW and VDD, both outputs carry the same load, and each output is measured between the levels it
settles at, with thresholds of 50 % for delay and 20 and 80 % for transitions. The cell's delay at fanout one
from a first run sets the axes, five input transitions of 0.25 to 4 times its fanout-one transition and five
loads of 1 to 16 times its input capacitance.

The library is specified only at typ (tt, 1.2 V, 25 C) and slow (ss, 1.08 V, 125 C), the two corners at which
it is characterised and signed off. At the fast corner (ff) at 125 C a load with its gate at VDD passes more
than ISS, so the replica bias cannot set the swing and the cells do not work there.

Every run integrates with sign-off's transient options but solves with ngspice's own sparse solver rather than
KLU, and starts from the fixture's operating point. From a cold start, ngspice meets a singular matrix in the
replica bias and falls back to gmin stepping, which took about three quarters of each transient's time, so a
first operating point of the cell and its fixture gives a `.nodeset` of every node of the fixture and of the bias
pins to every later deck. A node set is only a first guess, so each run still converges to its own operating
point, and `tests/test_char.py` checks that an edge from the node sets and one from a cold start agree within
0.2 % in delay. KLU, for its part, took about 40 Newton iterations a time point where an idle pair's source node
floats, so that one 70 us edge of the multiplexer at typ took 38 CPU seconds, against 0.14 s with the sparse
solver, whose crossings agree within 0.4 %.

A cell with more than one input pair is characterised pair by pair. The logic function (`FUNCTIONS` in
`isotail/char/cell.py`, in Liberty's notation over the true pins) gives, for every pair, the side states of the
other pairs in which it moves an output, and each such sweep is one session of 50 table points with the
other pairs held. The Liberty timing group of an output and a related pin takes, at every table point, the
slowest of its sweeps, as sign-off's check asks. Where the output moves the same way in every side state
that is one group without `when`. Where it does not, as for `S` of the multiplexer, there is one group per
side state with its `when` and a non-unate group over all of them. The Verilog model's `specify` lines take
the groups without `when`. The input capacitance of a pair is measured in its first side state, and the
maximum rate and the gain are taken from the first pair.

A cell and corner takes, for each input pair, two probe edges and two capacitance edges, then 50 transient
runs for each sweep and eight that search the maximum rate, and five operating-point, AC and DC runs for
leakage, the bias pins' capacitance and the gain. That is 62 transient runs for the buffer and 320 for the
multiplexer (three pairs in two side states each), and the datasheet gives the counts of each run. Switching energy follows
sign-off's definition: what the cell's supply gives over a run, less leakage and C VDD^2 of the load that
rises. A constant-current gate draws the same current before and after an edge, so the figure is negative,
and each output that switches in an edge carries its whole energy, as sign-off counts it per output pin.

Liberty for both corners goes to `build/lib/`, and the Verilog models follow into `build/verilog/`, with their
`specify` delays from the typical Liberty at the middle input transition and the smallest load. The
committed `lib/` and `verilog/` are copies that the `rebuilt` check holds to the build, and the fault
`stale_liberty` shows that a stale committed Liberty fails it. `reports/datasheet.md` gives the swing, supply
current, delay at fanout one, maximum rate and gain of each cell at each corner, each with the run it comes
from. It also sets each cell against the kit's cell of the same function and least drive (`sg13g2_buf_1`,
`sg13g2_mux2_1`), by area and by our supply power over the kit cell's leakage, both read from the kit's
Liberty of the same corner. An STSCL gate draws ISS whether or not it switches, so its power at rest is its
power. For the multiplexer the area ratio is 3.20 and the power ratio 4.62 at typ (1139 pW against 246 pW)
and 1.06 at slow (1121 pW against 1057 pW). The sign-off configuration gives the reduced-swing pins their levels: inputs swing from VDD - VSW to VDD,
and an output counts as 0 below VDD - 0.9 VSW and as 1 above VDD - 0.1 VSW.

`benches/swing.sp`, the `swing` bench of the sign-off configuration, fits the subthreshold slope factor nn of
a pair device (`sg13_lv_nmos`, w = 0.8 um as two fingers, l = 0.13 um) from its own ngspice DC sweep at the VDS
and VSB of an on-side device in the extracted cell: the least-squares slope of ln ID against VGS for ID between
ISS/2 and ISS. It compares that nn with the one from gm/ID at ISS in the same run. The bench prints one case for
every way in which a logic cell's output is pulled low, each with its own `swing.margin_mv`, the swing less
4 nn UT, so sign-off judges every way.

| cell | cases | nn fitted at |
|---|---|---|
| `stscl_buf` | one, with the smaller of the two outputs' swings | the on-side device with A high |
| `stscl_mux2` | four: `Y_N` and `Y` pulled low through the A0 pair with S low and through the A1 pair with S high | each case's own on-side data-pair device, whose source is the drain of the select device below it |

In the multiplexer the idle data pair is held opposite to the active one, so the leakage of the off select
device flows into the output that stays high and the low output carries the smaller swing. When the two values
of nn differ by more than 5 % in any case, the bench gives no margin at all, so the row fails. In the CI run of
issue 10, nn was 1.36 at typ and 1.22 at slow (the two fits within 0.03 %), and the buffer's margins 149.6 mV
and 126.2 mV. In the CI run of issue 14 on commit 663c654 the buffer's figures were the same, and the four margins
of the multiplexer were 149.0 mV at typ and 125.3 mV at slow, with the same nn and fits within 0.03 %.

Complementary pins must match, because a pair that loads one side more than the other shifts the crossing
point of every gate it drives. `isotail char` gives, for each cell and corner, the capacitance mismatch of
every complementary input pair (`A` against `A_N`) and the delay mismatch of every complementary output pair
(`Y` against `Y_N`) at fanout one on the edge where the two differ more, both in % of the smaller value, and
the datasheet prints them beside their limits. Two spec rows of our own in the sign-off configuration hold
each cell alone to them: `pin_cap_symmetry` (at most 10 %) and `delay_symmetry` (at most 5 %). Their bench,
`benches/symmetry.sp`, repeats the characteriser's method on the extracted netlist at both corners: a probe
edge at 100 ns and 2 fF sets the input slew, the input capacitance is charge over swing at that slew, and the
delays are taken with both outputs loaded by the larger input capacitance of the switching pair. Every later
window ends nine probe delays after the input edge, as in `isotail char`. As a second calculation,
`tests/test_char.py` rebuilds the difference between the two input capacitances from the extracted coupling
capacitors, with each capacitor weighted by how far its other net moves against the pin, and adds them to a
run of the same netlist without its wiring capacitors.

The bench has a case for every state in which a pair steers the output, because the idle data pair of the
multiplexer loads one output more than the other. The buffer has one case, and the multiplexer has six: A0
with S low and A1 low or high, A1 with S high and A0 low or high, and S with A0 and A1 opposite, both ways.
Each case is a cell with a replica bias of its own, and all seven are driven together in the same six
transients per corner, so the multiplexer adds no transient run. Every case prints its figures under the same
names, and sign-off judges each of them, although its table keeps only their order, which is the order of the
cases in the table below.

In the CI run of issue 13 the bench gave the buffer an input mismatch of 0.28 % at typ and 0.17 % at slow and a
delay mismatch of 3.65 % and 3.15 %, both on the rising edge, where `Y_N` is the later output. The CI run of
issue 14 on commit 663c654 gave the buffer the same figures and the multiplexer the following, on the edge where the
two outputs differ more.

| case of `stscl_mux2` | input mismatch, typ | slow | delay mismatch, typ | slow |
|---|---|---|---|---|
| A0 with S low, A1 low | 0.39 % | 0.44 % | 19.1 %, rise | 25.1 %, rise |
| A0 with S low, A1 high | 0.43 % | 0.37 % | 9.2 %, rise | 15.5 %, rise |
| A1 with S high, A0 low | 0.55 % | 0.64 % | 21.1 %, rise | 29.1 %, rise |
| A1 with S high, A0 high | 0.50 % | 0.48 % | 11.4 %, rise | 19.5 %, rise |
| S with A0 low, A1 high | 1.08 % | 0.89 % | 6.1 %, fall | 5.8 %, fall |
| S_N with A0 high, A1 low | 1.38 % | 1.23 % | 2.4 %, rise | 1.3 %, rise |

The input pairs meet `pin_cap_symmetry` with room, but the data arcs, and the select arc in one of its side
states, miss the 5 % of `delay_symmetry`, and the miss is listed in `signoff/pending`. It comes from the idle data pair, not from the wiring. With the select
pair off, the idle pair's source node (`T1` while A0 is selected) has no current of its own, and the idle
device whose gate is high follows the output on its drain. That output then charges the node as it rises.
With S low and A1 low the gate-high idle device (MA1N) sits on `Y`, and `Y` rises 3.84 us after the input
against 3.22 us for `Y_N` at typ. With A1 high it sits on `Y_N`, and `Y_N` is the later one, 3.66 against
3.35 us. The later output follows the idle input, so no balance of the wiring can remove the mismatch. It
scales with the node's capacitance against the output's, and `T0` and `T1` carry 3.55 and 2.53 fF of wiring
because each joins pairs in the two rows. The falling edges differ by at most 8.5 %. The Liberty keeps the
slowest side state of each arc, so its delays hold whatever the idle input does. The changes we measured
against it are described in the section on the idle data pair.

## Headroom of the multiplexer

`stscl_mux2` stacks its select pair under the two data pairs, and the select device that conducts is left only
the small gap between the common source of the data pair and the tail node. With 16.8 mV of VDS at typ and
11.0 mV at slow on the extracted cell, well below 4 UT, it sits in triode at the static levels. We therefore drew
the cell a second way, `stscl_mux2_shift`, and measured both forms.

In the shifted form each of `S` and `S_N` drives the gate of a thin-oxide NMOS source follower whose drain is on
VDD, and each follower has a tail of its own on `VBN`, the same 0.3/1 um thick-oxide device as the cell's tail.
The sources of the followers (`SL` and `SL_N`) drive the select pair, whose complementary gate nets let the stick
diagram find it as a pair. The followers are 0.3 um wide and 0.26 um long. In a one-off DC probe of the schematic
with the replica bias, which is not part of the build, a follower of 0.13 um shifted the high select level by
0.33 V at typ and took the tail node down to 0.61 V, and one of 0.5 um shifted it only 0.17 V at slow, because a
longer device of this kit has the lower threshold. The shifted form has three tails on `VBN` instead of one and
draws about three times the current. The placer proves 20 sites its least width, but neither 20 nor 21 sites can be routed, so it is drawn at 22 sites (10.56 um) against 16 for the plain cell.

Because the shifted form is not a library cell, `make headroom` draws it into `build/headroom/` and extracts it
there with `signoff extract` and a configuration that names this cell alone (`benches/headroom.toml`). Listed in the
library's configuration it would be judged as a shipped cell, and a LEF and schematic of it in `build/lef/` and
`build/spice/` would fail the `rebuilt` check for want of committed copies. Its well capacitors are added by
`isotail.wellcap` as for the library cells.

`python -m isotail.headroom` then simulates both forms on their extracted netlists with well capacitance at typ
and slow, with the levels and the fixture that the sign-off configuration gives `stscl_mux2`. The input slew and
the load are set as `isotail char` sets them, but from the plain cell alone, so that both forms see the same
drive. A probe edge of `A0` at 100 ns and 2 fF gives the output transition, which becomes the slew of `S`, and
the larger input capacitance of `A0` and `A0_N` at that slew is the load on each output. For each form and
corner the module measures these figures:

| figure | measured as |
|---|---|
| delay from `S` | 50 % to 50 % on both outputs, with `S` rising and falling while A0 = 0 and A1 = 1 and while A0 = 1 and A1 = 0, the largest being the delay of the form |
| swing | the least difference between the high and the low level of each output over the 8 static states, whose levels must also lie beyond those of the sign-off configuration |
| 4 nn UT | nn fitted as the swing bench fits it, on a lone data pair device at the VDS and VSB of the one that pulls `Y_N` low |
| gain | the slope of Y - Y_N against S - S_N at the middle of the select levels, from a DC sweep with A0 and A1 opposite, the smaller of the two cases |
| headroom | the VDS of the on-side device of the select pair, the least over the static states, with the VDS of the tail and the shift of the followers |

Each run has a folder under `build/headroom/typ/` or `build/headroom/slow/`, with one ngspice thread and at most
two runs at a time, 20 runs with 24 transients in all. The transient windows are multiples of the measured
delay of the probe. The probe itself, which has no delay to go by, runs for 12 RL CL with RL = VSW / ISS and CL
from the extraction. Each transient must end within 2 % of VSW of the static levels of its input state, or the study
fails, as it does on a missing file, an unread line, a failed run or a missing figure. As a second calculation,
`tests/test_headroom.py` compares the gain from the DC sweep with an AC run at the same operating point.

The shift is kept only if the plain form misses the swing row, fails `logic` (its outputs do not settle at the
levels the function gives in every static state) or is more than 1.5 times slower from `S` than the shifted
form at either corner. In the CI run of issue 14 on commit 663c654, whose report is committed as
`reports/headroom.md`, none of the three held, so the library keeps the plain `stscl_mux2`. `stscl_mux2_shift`
stays as a second cell source so that the comparison can be run again. In that run the headroom stage took 3.12
CPU minutes on two cores, of which the 20 ngspice runs took 0.47 and the drawing of the shifted form most of the
rest.

`make test` does not run the study. Its report ends with a table of the files it ran on, each with its SHA-256:
the extracted netlists of the plain form and of the replica bias, the shifted form's source, the rule tables,
the configurations and every module of the package that draws, extracts or measures either form. The `studies`
stage of `make test` runs `python -m isotail.digest check reports/headroom.md`, which recomputes each digest from
the build and fails where one differs, so a change to the multiplexer, to the drawing code or to the study
itself fails CI until `make headroom` has been run again and its report committed. Magic lists an extracted
netlist's elements in another order from one run to the next, so a netlist's digest is taken over its sorted
lines.

| figure (`make headroom`) | typ, plain | typ, shifted | slow, plain | slow, shifted |
|---|---|---|---|---|
| delay from `S`, rising output (us) | 4.591 | 4.947 | 4.661 | 5.036 |
| delay from `S`, falling output (us) | 4.054 | 4.662 | 3.539 | 4.089 |
| swing, the smaller output (mV) | 288.1 | 282.1 | 289.9 | 287.4 |
| swing less 4 nn UT (mV) | 148.7 | 142.7 | 122.7 | 120.3 |
| gain at the switching point | 3.91 | 3.53 | 3.16 | 2.85 |
| VDS of the on-side select device (mV) | 16.8 | 210.9 | 11.0 | 139.0 |
| VDS of the tail (mV) | 856.9 | 665.4 | 760.4 | 634.4 |
| supply current, the largest state (nA) | 0.949 | 2.792 | 1.038 | 3.081 |

The select device in triode costs the plain form little. The followers add 0.36 to 0.61 us to every delay from
`S`, and they pass only part of the select swing, since their shift is 41 mV larger at the high level than at the
low one at typ and 47 mV larger at slow. This is in line with the lower gain of the shifted form.

## The idle data pair of the multiplexer

While the select pair steers the tail current into one data pair, the other pair is idle. Its source node (`T1`
while S is low) carries no current, and its device whose gate is high joins the node to the output on that
device's drain. The node follows that output and is charged by it on every rise. Which output carries the node is
set by the idle input, which the arc being measured never moves, so the later of `Y` and `Y_N` follows the idle
input (see the six cases in the section on extraction and characterisation). We drew four changes that take the
idle input out of the output load and measured them beside the plain cell.

| candidate | change | drawn width |
|---|---|---|
| `stscl_mux2_bleed` | a thick-oxide device on `VBN` (0.3 um by 8 um) from each of `T0` and `T1` to VSS, so that neither node floats | 33 sites (15.84 um) |
| `stscl_mux2_dummy` | beside each data pair a dummy pair with the same gates and crossed drains on a floating node of its own (`D0`, `D1`), so that each output always carries one floating node whatever the idle input | 18 sites (8.64 um) |
| `stscl_mux2_matched` | the dummy pairs of `stscl_mux2_dummy`, with the drain of a select device held off (gate on VSS, source on `T`) on each of `D0` and `D1`, as `T0` and `T1` carry the drain of a real select device | 24 sites (11.52 um) |
| `stscl_mux2_twin` | a dummy twin of every pair: the dummy data pairs sit on `T0_N` and `T1_N`, the drains of a dummy select pair on `S` and `S_N` whose source `TD` floats, and each twin is drawn as the image of its real pair about one upright axis | 23 sites (11.04 um) |

All four are cell sources that are not library cells, like the shifted form of the headroom study. `make idle-pair`
draws each with `isotail synth` into `build/idle_pair/`, extracts it there with `signoff extract` and a
configuration that names it alone (`benches/idle_pair/CELL.toml`), and adds its well capacitance with
`isotail.wellcap`. `python -m isotail.idlepair` then runs the symmetry and swing benches of the sign-off
configuration on the plain cell and on each candidate at typ and slow, with the candidate in place of
`stscl_mux2` and nothing else changed, so every form is measured exactly as sign-off measures the library cell. The
operating points of all eight input states, with the sign-off fixture, give the static levels and the supply
current, and the LEF gives the area. As a check apart from the bench's method, the rising delay of `Y` in the
first case (A0 rising with S and A1 low) is simulated again for every form and corner as one transient of the
cell alone, at the slew and load that the bench found, and measured on the waveform. The study fails where the
two differ by more than 10 %. In the run below they agreed within 0.2 %. The study fails as well on a missing
or unread file or figure, a bench log without its six cases, a printed mismatch that its four delays do not give,
and an operating point that ngspice reached only through its transient op.

`make test` does not run the study. Its report ends with the digests of the files it ran on, as the headroom
report does: the extracted netlists of the plain cell, the replica bias and the buffer and the plain cell's LEF,
which CI rebuilds, the benches, the candidates' sources and configurations, the rule tables and every module that
draws, extracts or measures a form. The candidates' drawings and extractions are not part of the CI build, so
their sources stand for them. The `studies` stage of `make test` fails where a digest differs, until `make
idle-pair` has been run again and its report committed.

The figures below come from the `make idle-pair` run on commit 5f7570a of the branch of issue 21. The study was run
again on commit 848d6c4 of main, after the characterisation, the static levels and the symmetry bench had
changed to ngspice's own solver, and gave the same figures. That run's report is committed as
`reports/idle_pair.md`, and its 40 ngspice runs took 10.6 CPU minutes. The whole `make idle-pair` on 5f7570a, which
also drew the four candidates and redrew and extracted the library cells, took 31.5 CPU minutes (17.8 minutes on
two cores).

| figure | corner | plain | bleed | dummy | matched | twin |
|---|---|---|---|---|---|---|
| largest delay mismatch of the six cases (%) | typ | 21.13 | 25.41 | 11.17 | 12.61 | 16.90 |
| | slow | 29.11 | 23.22 | 11.35 | 12.20 | 15.64 |
| largest mismatch of the four data cases (%) | typ | 21.13 | 25.41 | 11.17 | 10.55 | 5.68 |
| | slow | 29.11 | 23.22 | 11.35 | 10.03 | 5.51 |
| delay from A0, the largest (us) | typ | 3.834 | 3.377 | 4.880 | 4.567 | 4.626 |
| | slow | 4.063 | 3.418 | 4.916 | 4.699 | 4.681 |
| delay from A1, the largest (us) | typ | 3.695 | 3.300 | 4.784 | 4.837 | 5.246 |
| | slow | 4.005 | 3.318 | 4.818 | 5.132 | 5.308 |
| delay from S, the largest (us) | typ | 4.467 | 3.845 | 5.957 | 6.026 | 7.200 |
| | slow | 4.545 | 3.562 | 5.987 | 6.447 | 7.215 |
| input capacitance mismatch, the largest (%) | typ | 1.38 | 5.17 | 6.15 | 5.20 | 16.55 |
| | slow | 1.23 | 6.87 | 6.32 | 5.17 | 16.18 |
| swing margin, the least of four ways (mV) | typ | 149.0 | 187.8 | 148.9 | 149.0 | 148.9 |
| | slow | 125.3 | 164.2 | 124.9 | 125.0 | 124.7 |
| high output above VDD - 0.1 VSW, the least (mV) | typ | 29.8 | -80.8 | 29.7 | 29.6 | 29.7 |
| | slow | 27.4 | -113.4 | 26.1 | 26.0 | 25.5 |
| supply current, the largest state (nA) | typ | 0.949 | 1.538 | 0.949 | 0.950 | 0.949 |
| | slow | 1.038 | 1.774 | 1.041 | 1.043 | 1.043 |
| area (um2) | both | 58.06 | 119.75 | 65.32 | 87.09 | 83.46 |

No candidate meets `delay_symmetry`, so the library keeps the plain `stscl_mux2` and the row stays in
`signoff/pending` with the figures of all four. The data cases are the four in which A0 or A1 switches, and the
report gives every case of every form.

The bleed does not work, because its current has to leave the idle node through the gate-high device, into the
output that the idle input selects. That output then swings between other levels and is the faster one on both
edges. With S high and A0 low at typ, `Y` carries the bleed and falls 1.50 us after A1 against 1.89 us for `Y_N`.
With A0 high the two trade places. The mismatch still follows the idle input, only now the output that carries the
idle pair is the earlier one. The bleed also pulls its output's high level down to 1.089 V at typ and 0.937 V at slow, well under
the 1.17 V and 1.05 V at which sign-off's levels count a 1, so the cell would fail `logic`. The 0.3 um by 8 um device
carried 0.30 nA at typ and 0.37 nA at slow in a one-off DC probe that is not part of the build, against 0.95 nA and
1.05 nA for the 1 um tail. A bleed small enough to keep the high level would need a far longer gate, since a
longer device of this kit loses less than its share of current, and the drawing gives an NMOS no narrower
diffusion than a contact needs. Whatever its size, its current enters the output that the idle input selects.

The dummy pairs work as intended on the idle input and leave two smaller asymmetries. The first is the node
itself. `T0` and `T1` join the select pair's drains to the data pairs in the other row and carry 1.97 and 2.39 fF
of wiring and the select device's drain, while `D0` and `D1` carry 0.70 fF each. With S low, `Y` still rises 7.1 %
later than `Y_N` at typ when A1 is low (4.880 against 4.556 us), where `T1` is on `Y`, and 1.5 % earlier when A1 is
high. At slow the same two cases give 9.1 % and 4.2 %. The second asymmetry is on the falling edges, where no
floating node plays a part. With S high, `Y_N` falls 3.475 us after A1 against 3.126 us for `Y` at typ when A0 is
low (11.2 %, the worst case of the cell) and 7.9 % later when A0 is high. One cause is the wiring of the outputs,
which the balance could not bring together (5.260 against 6.003 fF as balanced). The outputs are the last pair the
balance takes, and they ran out of room on their own. The balance used to stop every pair after the first that
found no room, but that was not what held them, since the drawing is the same now that it goes on. The dummy pairs
also move a floating node onto every rising output, the node of the switching input's own dummy pair, so every
delay grows by about a quarter (from A0 at typ, 3.834 us becomes 4.880 us), while the supply current and the
swing stay those of the plain cell.

The matched candidate gives `D0` and `D1` a select device's drain, so the junctions of each dummy node equal those
of `T0` (0.576 um2 of diffusion). The wiring did not follow. The placer drew the held-off devices where they fit,
and in the extraction `D0` and `D1` come to 4.01 and 3.26 fF of coupling against 3.21 and 1.38 fF on `T0` and `T1`,
with 0.74 fF between `T0` and `D0`. The data cases come to 5.4 % to 10.6 % at typ, and the select case with A0
high and A1 low rises to 12.6 %, against 2.4 % in the plain cell. The outputs balance without a stub
(4.783 and 4.765 fF).

The twin candidate makes each dummy node the image of its real node. Its dummy select pair has the real one's gates
on a source `TD` of its own, which floats, so it carries no current and the dummy node of the idle pair sits on a
select device that is off, as the idle pair's own node does. The placer puts each twin in the row of its real pair as its image about
one upright axis, the router lays `T0_N` and `T1_N` as the images of `T0` and `T1` (about x = 5.865 um), and the
balance holds each pair of nodes to 1 % (`T0` 3.190 against `T0_N` 3.214 fF, `T1` 1.933 against 1.929 fF) and the
outputs too (5.580 against 5.529 fF). This takes the idle input out of the data arcs. From A0 the two outputs now
differ by 0.7 % to 1.9 % at both corners, and from A1 by 3.2 % to 5.7 %, with `Y_N` the later output whatever A0
holds. It misses the row on the select arcs instead. In both select cases the output that rises when S falls is
the later one, by 16.9 % and 13.6 % at typ (15.6 % and 12.9 % at slow). The select pair's wiring could not be
balanced either (`S` 4.063 against `S_N` 4.967 fF after 7.83 um of poly on `S`), so `S` and `S_N` differ by up to
16.6 % in input capacitance, which misses `pin_cap_symmetry` as well. Every delay from `S` grows by about 2.7 us.
The bench loads both outputs with the larger input capacitance of the switching pair, and for `S` that is 6.3 to
6.5 fF against 2.1 fF in the plain cell, because of the dummy select pair's gates and wiring.

The first twin placement put each twin at the column of its real pair in the other row, as the data pairs of the
plain cell are mirrored. At 22 to 26 sites no drawing could be routed (a local synthesis run that CI does not
repeat). The router found no route for an output, a source node or a gate net in turn, as the gates of both pairs
and both outputs had to cross the VDD rail at the same column. In one row, as images about an upright axis, the
twin draws at its least width.

We have not traced the mismatch of the select arcs. On a select edge the node that the tail lets go is charged
from its driven level by the output that rises, and `T0` and `T1` still differ (3.190 against 1.933 fF), as do
the select inputs. A twin with those alike as well has not been drawn.

### The idle pairs of later cells

Every cell with stacked pairs has an idle pair, but in most of them the idle node follows an input that the arc
itself switches, which does not make the two outputs differ. The two upper pairs of `stscl_xor2` already have the
same gates and crossed drains, so each is the other's dummy and its idle node rides on the high output whatever
the lower input holds. In a latch the holding pair idles while the latch is transparent, with its gates on the
outputs, so its node sits on the low output and changes sides with the data. The tracking pair idles while the
latch holds, and its node sits on the output that the present data pulls low, which at a capturing clock edge is
the output that falls. The flip-flops are two such latches. The arcs of these cells should therefore compare like
with like, and the symmetry bench will show it for each when it is drawn. `stscl_and2` is like the select arc of the
multiplexer: with B low its upper pair idles, and on the arc from B the idle node loads the rise of `Y_N` alone. A
dummy twin of its upper pair answers that case as the twin answers the multiplexer's data arcs (within 5.7 % there),
and the arc from its lower pair then needs the same look as the multiplexer's select arcs.

## Placement budget of the flip-flops

The `place` step of `make test` places the netlists `tests/cases/stscl_dff1.spice` and `tests/cases/stscl_dff4.spice`, which
are placement inputs and not cells, and `make reports` copies its table to `reports/placement.md`. In the run committed there both
widths are proven, stscl_dff1 at 29 sites (13.92 um) and stscl_dff4 at 239 sites (114.72 um), so stscl_dff4
over four stscl_dff1 is 2.06 against the goal of 0.5. stscl_dff1 was 28 sites before the two pairs of each
latch, which both drain onto the latch's outputs, had to sit mirrored about the VDD rail as the multiplexer's
data pairs do. Each latch of stscl_dff4 receives about ISS/8 from the
shared tail, so its loads are 10 um long to keep the swing at 0.3 V, and these long islands set its width.
The miss is listed in `signoff/pending`.

## The routed block

`make block` places and routes `block/stscl_ring.v` with OpenROAD (`block/stscl_ring.tcl`, two threads, run
folder `build/block/`). The block is a ring oscillator of six stages biased by its own `stscl_rbias`, and a
buffer and an inverter of the kit on the kit's own rows. Five stages are `stscl_buf`, of which u4 inverts by its
swapped outputs, and the sixth is the `stscl_mux2` u5, whose select pair comes from the block inputs `SEL` and
`SEL_N`. Both data pairs of the mux take the outputs of u4, so the ring runs whichever way the select is held,
and each net of that pair carries two equal data gates.

| stage | cell | input pair | output pair |
|---|---|---|---|
| u0 | `stscl_buf` | `Y` / `Y_N` | `n1` / `n1_n` |
| u1 to u3 | `stscl_buf` | `n1` / `n1_n` to `n3` / `n3_n` | `n2` / `n2_n` to `n4` / `n4_n` |
| u4 | `stscl_buf`, inverting | `n4` / `n4_n` | `n5` / `n5_n` (its `Y_N` on `n5`) |
| u5 | `stscl_mux2` | `n5` / `n5_n` on both `A0` and `A1`, `S` / `S_N` on `SEL` / `SEL_N` | `Y` / `Y_N` |

| port | direction | in the block simulation |
|---|---|---|
| `IREF`, `VREF` | input | ISS sunk, and VSW below VDD |
| `VBN`, `VBP` | output | the bias of every stage |
| `SEL`, `SEL_N` | input | held at VDD - VSW and VDD, so u5 passes `A0` |
| `Y`, `Y_N` | output | the ring's output pair |
| `IN` | input | held at VSS |
| `OUT` | output | the kit inverter's output |

The floorplan has the kit's `CoreSite` rows with `StsclSite` as an additional site, so the
double-height cells land on row pairs whose lower row has VSS at the bottom. The die is 160 um square around a
core of 100 um, and the margin of 30 um holds the Activ and GatPoly fill that the rows have no room for (below).
The installed flow's IHP `pdn.tcl` builds the power grid as it is, with its TopMetal1 and TopMetal2 ring in the
margin. Cells are placed globally and in detail without padding, empty rows get the kit's plain fill cells
(`sg13g2_fill_1`, `sg13g2_fill_2`), and nets are routed on Metal2 to Metal5. `VBN` and `VBP` are ordinary nets,
which the router joins at the pin stretch of each cell's bars. The GDS is streamed with KLayout from the routed
DEF, the kit's cell GDS and ours, once as routed (`build/block/stscl_ring_routed.gds`) and once with its metal
fill, and the block is then filled as the next section describes. Sign-off's `routed` check runs the kit's DRC
and LVS on the filled block, `build/block/stscl_ring.gds`, which is the block as it is delivered.

The flow fails with OpenROAD's own message on any error, on a pin without an access point, on a
detailed-route violation after the last iteration and on a missing output. `reports/block.md` gives the cell
count by master, the core area and utilisation, the router's violations, the pin access summary, the wire
length of `VBN` and `VBP` and the run's CPU time.

### Fill

A hard block that a chip team places is delivered filled, so the block meets the kit's density rules on its own,
over its whole die. Every fill rule value that the fill uses is in the rule table (section on the rule table
check).

Metal1 to TopMetal2 are filled by OpenROAD's `density_fill` in an OpenROAD session of its own after routing
(`block/fill.tcl`). The installed flow's configuration for the kit misses Metal1 to Metal5. Its Metal1 tile of 2
by 5 um keeps 1.0 um from metal, so it needs 4.0 um between the rails, which leave 3.34 um, and in a run of the
design review over the whole die it stopped at 22.5 % on Metal1 and 34.7 % on Metal2. Our own configuration (`block/fill.toml`) replaces it for Metal1 to Metal5, and
`python -m isotail.block` checks every tile and space of both configurations against the kit's fill rules before
the run. A Metal1 tile of 2 by 2 um keeps M1Fil.c (0.42 um) from both rails. `density_fill` tiles each area from
its corner, so Metal1 is filled first over the rows alone, where every gap between two rails is an area of its
own, and then in the four sides of the margin with 2 by 5 um tiles. Metal2 to Metal5 take 2 by 5 um tiles 1.2 um
apart over the whole die, 0.42 um from metal. TopMetal1 and TopMetal2 keep the installed configuration, which
meets the kit's rules and their 25 % minimum.

Fill couples into the nets of our cells that nothing holds but a load of 300 MOhm (the outputs) or a replica loop
(the bias bars), and a floating tile between two nets passes an edge of one to the other. Our cells therefore
carry a fill keep-out over their whole outline. `density_fill` keeps 0.42 um from every pin and obstruction of an
instance, besides wires and the power grid, and it takes no notice of an OpenROAD blockage, even one made with
`create_obstruction -fill` (a trial on the installed OpenROAD 26Q2 put Metal3 tiles inside such a blockage). The
keep-out must therefore be an obstruction of our masters, yet in the cells' LEF an obstruction over the whole cell
would keep the router off those layers as well. On Metal1 and Metal2 it would cover the pins, on Metal3 it left the
global router no capacity over the cells (GRT-0116) in a trial, and on Metal4 and Metal5 it took the tracks over
every cell. In this block VBN and VBP came to 103.7 and 113.6 um with that obstruction and to 97.4 and 108.9 um
without it, and the ring's period at typ before fill to 45.50 us against 42.41 us (`make block` on commit 1d22c26
of the fill branch, and on the commit that took the obstruction out). The fill session therefore
gives each of our masters an obstruction over its outline on Metal1 to TopMetal2 before `density_fill` runs, and
the cells' LEF carries none. That session writes only the filled DEF, so the routed database keeps no trace of
them. A chip team that fills a block of our cells with `density_fill` does the same, with `block/fill.tcl` as the
example. For fill drawn by other tools,
`python -m isotail.fill` draws the kit's nofill layers of Metal1 to TopMetal2 (8/23 to 134/23) over the boundary
of every instance of our cells in the block, and its own Activ and GatPoly fill keeps out of every nofill marker
it finds. These markers belong to the block and not to the cells' own GDS, because Magic's IHP extraction reads a
nofill marker as an obstruction type that takes the cell's parasitic capacitance away: with the markers drawn
into `stscl_buf`, the capacitance that Magic gave its pin `A` fell from 1.08 fF to 0.003 fF in a probe. The
markers of Activ and GatPoly (1/23 and 5/23) are left out, because Magic turns them into types that change the
devices it extracts under them: with them on the block, sign-off's LVS found 20 thick-oxide and 40 thin-oxide
NMOS in the layout against 17 and 22 in the schematic. A chip team's Activ and GatPoly fill therefore keeps out
of our cells only by the fill rules' spacings to the cells' own shapes. The step fails if any fill shape of any
layer enters a marker.

Activ and GatPoly cannot be filled inside a row pair of kit fill cells, because the AFil spacings to their Activ,
to their GatPoly and to the NWell edge cover the whole 7.56 um of the pair, and the kit's fill macros fill only
inside a seal ring's hole. `python -m isotail.fill` therefore fills the margin between the die edge and the rows
with its own tiles. Along each side of the margin it lays columns in the repeating order AAAGAAAAGAAAG (A for
Activ, G for GatPoly), tiles of at most 5 um a side in rows sized to the side, 1.0 um between Activ tiles (AFil.b),
0.8 um between GatPoly tiles (GFil.c) and 1.1 um between an Activ and a GatPoly tile. No rule of the kit spaces
the two fills, so AFil.c, which keeps Activ fill 1.1 um from drawn GatPoly, keeps them from forming a gate. A tile
stays only where every fill rule of its layer holds against the shapes of the block and outside every nofill
marker, and the fill keeps 1.1 um from the die edge, so that a neighbour's shapes outside the die cannot come
nearer than the fill rules allow. The die is added as prBoundary (189/0). The kit's density deck takes
prBoundary as the chip area where there is one, then the seal ring's boundary, then the layout's extent. The
block's cells draw their boundary on 189/4, which the deck does not read, so without this box it measured the
extent of the layout, which is the die only because the DEF's die area happens to be streamed on 189/4 too.

The margin is sized from the layers' shares. The rows hold the cells' Activ and GatPoly, and the fill takes a
share of the margin; a margin of width m then gives a density of (rows' area of the layer + share x margin area) /
die area. With the shares of the run below, Activ reaches 35 % from a margin of 19.2 um and GatPoly stays above
15 % up to 77.7 um, and the block has 30.24 um on its narrowest side, the core of 100 um being placed at 30 um and
snapped to the sites. The step prints each layer's density before the kit's DRC runs, and writes a copy of the
filled block for extraction in which the metal fill is drawn metal and the nofill markers are left out.

After routing, `python -m isotail.blocksim` simulates the whole block from its layout, once before fill and once
after. It writes a schematic of
the block from OpenROAD's routed Verilog over the cells' netlists and extracts the routed GDS with `signoff
extract` and the block's own configuration (`block/stscl_ring.toml`), so Magic's flat netlist keeps the
block's net names and is matched against the schematic. Magic reads the fill datatypes into types that the kit's
extraction gives no capacitance, so a filled block would extract like an empty one, and the filled block is
extracted from the copy with its metal fill drawn metal. We chose this over a Magic script of our own because
it is the extraction that the cells are characterised from, and its net names let the module find each ring
net without a map. Magic leaves out the NWell junctions, so every island of every instance gets the capacitor
that `isotail/wellcap.py` computes, on the block net that its well is tied to, after a check that the island
is an NWell of its own in the block's GDS.

A tile of fill is a node that only capacitors touch, and so is the poly of each kit fill cell. `signoff extract`
gives each such node a resistor of 1e15 Ohm to ground, which would let ngspice find a DC solution, but with all
of them in the netlist ngspice is slow: on a trial fill of the block with 8630 such nodes, a run at typ had taken
more than 13 CPU minutes without finishing when we stopped it. A floating node's charge cannot change, so
the module takes every such node out of the netlist by Gaussian elimination of the nodal capacitance matrix
(`numpy`, dense, about 20 s and 1.4 GB for the filled block), which leaves exactly the capacitance that the other
nodes see through the tiles, at every frequency. The resistors go with their nodes. With a few femtofarads on a
node each has a time constant of seconds, against a ring period of tens of microseconds, so they cannot change
the period. The run fails on a floating node without a resistor to ground and on one that no capacitor ties to the
rest. `tests/test_blocksim.py` checks the elimination of two tiles by hand, and drives an edge through tiles in
ngspice with the tiles as nodes and with them taken out, which agree within 1e-4.

ngspice then runs the block at typ and slow, before and after fill, each run in its own folder under
`build/blocksim/` with one thread and two runs at a time, biased by the block's own `stscl_rbias` from an ideal
IREF of ISS and VREF VSW below VDD. `make block` passes `--hold SEL=0`, so the deck holds `SEL` at VDD - VSW and
`SEL_N` at VDD with sources of their own. A pin of a logic cell on a block input that is not held, or a held
pair whose two nets are not at opposite levels, fails the run.

A stage of the ring has exactly one input that moves its outputs once the held pins are fixed. The module
finds it from each output's Liberty function, so with `S` at 0 the mux follows `A0` alone and `A1`, on the same
pair, only loads it. The stage's arc is the timing group of that related pin without a `when`, whatever order
the groups come in, and the conditional and non-unate groups of `S` are read but not used. The arc to the
complement output must be there with the opposite sense, and the arc's sense must agree with the function, or
the run fails.

One period of the ring is two trips round it, a rising and a falling delay of every stage. The module follows
the Liberty arcs from the related pins round the ring twice and takes each at its output net's routed load
(the extracted wire less the cells' own wiring, plus the Liberty capacitance of the driven pins) and at the
transition that the arc before it gives, in the same extraction. The block report gives the simulated period,
the Liberty sum and their ratio at each corner before and after fill, the capacitance of every net that an
output of our cells drives before and after fill, the delay of every stage both ways after fill, the routed
capacitance of each complementary pair of nets with its imbalance, and two figures by hand. The pairs' wire capacitance is set against their DEF
length at the flow's capacitance per um of each layer, and the most heavily loaded stage's delay against ln2
RL CL with CL from the extraction. `make block` fails when the ring does not oscillate steadily, when a figure
is missing, when a tool fails and when either figure lies outside 0.67 to 1.5 times its hand calculation. A
ratio of period to Liberty sum outside 0.8 to 1.25 is printed and reported as a miss, which `signoff/pending`
lists.

`python -m isotail.blockdrc rules` then runs the kit's `run_drc.py` on the filled block with its antenna
option and without density (`--antenna --no_density`, one deck after another with two threads), in
`build/block/drc/rules/`, and fails on any violation, on a report that is missing, unreadable or truncated, on
a deck that did not finish and on a crash. `python -m isotail.blockdrc density` runs `run_drc.py
--density_only` on the filled block alone, in a run of its own. It fails when the deck took anything but the
block's prBoundary as the chip or measured another area than the die, on any density violation and on a
missing or truncated log. A minimum still missed may stand only in the `stscl_ring:density` row of
`signoff/pending`, with its figure, and the run fails when a missed layer is not in that row or a layer in it
meets its minimum. `reports/block.md` is the block's own report followed by the parts of the fill, the
simulation and both DRC runs.

In LEF the bias pins are on Metal2 alone, and the Metal1 of their joins is an obstruction. When the
Metal1 pad of the VBN join was part of the pin, the router dropped a Via1 on it near the side edge, whose
Metal2 came 80 nm from the bar end of the abutted neighbour, and that violation outlived every iteration.

Only a stretch of each bias bar about the cell's middle is the LEF pin (`bars.pin_length` in the template,
2.4 um), and the rest of the bar is an obstruction. OpenROAD's pin access puts an access point on every
Metal2 track that crosses a pin, and then runs a design-rule check for each pair of points of two pins that
are neighbours in its order. The VBN and VBP bars of a wide cell are such neighbours. On the 70-site
`stscl_rbias` placed alone, one of them had 158 points, and each check covers both points and 3 um around
them, so with whole bars as pins the pin access of the block took 19.7 CPU minutes. On the five-stage ring
that came before the mux, the whole OpenROAD run took a quarter of a CPU minute with the stretches, and the
router's wires were somewhat longer, 70.9 um rather than 54.6 um for VBN and 83.2 um rather than 73.5 um for
VBP.

The figures below are those of `taskset -c 0,1 make test` on commit 1d22c26 of the branch of issue 21, whose block
report is committed as `reports/block.md`. The router finished after four iterations with no violation, and all
48 cell pins had an access point. VBN came to 103.7 um and VBP to 113.6 um, longer than the 62.1 and 98.1 um of the
CI run of issue 14, because the cells' keep-out takes Metal4 and Metal5 over them from the router and the pins sit
on the larger die. `density_fill` placed 1529 tiles on Metal1, 1078 to 1090 on each of Metal2 to Metal5, 91 on
TopMetal1 and 99 on TopMetal2, and the margin took 350 Activ and 96 GatPoly tiles. The kit's density deck on the
filled block alone measured the die of 25,600 um2 and found no violation:

| layer | before fill | after fill | minimum | maximum |
|---|---|---|---|---|
| Activ | 8.07 % | 38.92 % | 35 % | 55 % |
| GatPoly | 8.71 % | 17.13 % | 15 % | none |
| Metal1 | 6.06 % | 44.17 % | 35 % | 60 % |
| Metal2 | 0.84 % | 42.95 % | 35 % | 60 % |
| Metal3 | 0.95 % | 43.41 % | 35 % | 60 % |
| Metal4 | 0.39 % | 42.69 % | 35 % | 60 % |
| Metal5 | 0.82 % | 43.40 % | 35 % | 60 % |
| TopMetal1 | 13.09 % | 30.87 % | 25 % | 70 % |
| TopMetal2 | 13.21 % | 32.54 % | 25 % | 70 % |

The kit's DRC with antennas ran 893 rules on the filled block and found no violation, and sign-off's `routed`
check passed on it. The extracted ring against its Liberty sum gave:

| corner | extraction | simulated period | Liberty sum | ratio |
|---|---|---|---|---|
| typ | before fill | 45.50 us | 47.73 us | 0.953 |
| typ | after fill | 46.98 us | 50.02 us | 0.939 |
| slow | before fill | 43.02 us | 45.75 us | 0.940 |
| slow | after fill | 44.40 us | 47.90 us | 0.927 |

Fill slows the ring by 3.3 % at typ and 3.2 % at slow. Among the nets that our outputs drive, fill adds most to the
long ones: `n2`, with 51.5 um of route, gains 1.78 fF (26 %), `n3_n` (33.8 um) 1.0 fF (16 %), `Y`, which runs out to
its pin, 2.86 fF (16 %), `VBN` 2.2 fF (6 %) and `VBP` 1.12 fF (2 %). The other nets gain 0.3 % to 4 %. The
mux stage has the heaviest output pair, and its simulated delay at typ is 0.94 times ln2 RL CL before fill and 0.93
times after. `reports/block.md` gives every figure of this run.

The block stage of that run took 5.83 CPU minutes (5.79 minutes wall), against 4.19 in the CI run of issue 14.
OpenROAD took 1.02 (0.38 before), `density_fill` 0.01, the Activ and GatPoly fill 0.04, the extractions 0.11
before fill and 0.77 after it (each with the elimination of its floating nodes), the four ngspice runs 2.09 (two
runs took 2.42 before), the kit's DRC with antennas 1.59 (1.06 before, with fewer shapes) and its density run on
the block 0.12 (the framed copy took 0.22).

## Repository

| path | holds |
|---|---|
| `isotail/` | the package: `cli.py`, `rules.py`, `rules_check.py`, `elaborate.py`, `spice.py`, `fallback.py`, `stick.py`, `place.py`, `frame.py`, `route.py`, `draw.py`, `balance.py`, `synth.py`, `block.py`, `fill.py`, `blocksim.py`, `blockdrc.py`, `loop.py`, `wellcap.py`, `headroom.py`, `idlepair.py`, `digest.py`, `views/` and `char/` (the characteriser, with `arcs.py` for the timing arcs of a function) |
| `cells/` | one Hdl21 source per cell, the shifted form of the multiplexer for the headroom study and the four candidates of the idle-pair study |
| `rules/` | the kit rule table and the template |
| `lef/`, `spice/`, `lib/`, `verilog/` | committed views; each names its generator in its header |
| `benches/` | ngspice benches that sign-off runs (the replica bias, the swing margin and the symmetry of complementary pins) and the configurations for `signoff extract` of the headroom study and of each idle-pair candidate (`benches/idle_pair/`) |
| `block/` | the routed block: netlist, OpenROAD scripts of the route and of the metal fill, our metal fill configuration and the block's configuration for `signoff extract` |
| `reports/` | the placement budget, the block report, the replica loops' check, the headroom study and the datasheet, copied from the build by `make reports`, and the idle-pair study with its candidates' synthesis reports, copied by `make idle-pair` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | unit tests; `tests/cases/` holds our own inputs, `tests/fixtures/` tool outputs read by the tests, and `tests/faults/` the planted faults |

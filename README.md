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

The tests rebuild every cell from source, run the unit tests and run `signoff run` whole, failing when it
fails. CI (`.ci/run`) runs exactly this after the setup:

    make test

`make views` copies freshly built LEF over the committed `lef/` after a deliberate change. CI never does,
so the `rebuilt` check catches a committed view that no longer matches its source.

All packages that the plan names are served by PyPI (`hdl21` 7.0.0, `ihp-hdl21` 7.0.0, `klayout`,
`ortools`), so no substitute is used.

## Sign-off

The project needs the `signoff` command (sign-off 1.6c was used here). Its configuration is
`signoff/isotail.toml`, which includes the locked specification `signoff/isotail.limits.toml`; that file is
a copy of the specification and is never edited. Only a run whose last line is `SIGNOFF PASS` is signed
off. Until then the run ends in `SIGNOFF OPEN`, and every item that still fails has a row with its reason in
`signoff/pending`, which CI prints. The same file lists every cell, spec row, fault and block of the plan
that is not built yet, under keys of the form `plan:...`.

## Netlist paths

A cell source is an Hdl21 module. `isotail synth` elaborates it in `.venv-hdl21` with the pinned `hdl21` and
`ihp-hdl21` and reads the SPICE that Hdl21 writes into a `klayout.db.Netlist` through a reader delegate of
our own, because KLayout's default reader turns the kit's `X... sg13_lv_nmos` instances into empty
subcircuits. ihp-hdl21 writes sizes as plain numbers in micrometres (`w='0.8'`), which the kit's models would
read as metres, so the reader takes plain numbers as micrometres on this path only and refuses any unit form
it does not know. The schematic `spice/CELL.spice` is written in the kit's form (`w=800n l=130n`) from that
netlist and committed.

When Hdl21 cannot be run (no interpreter, or `hdl21` and `ihp_hdl21` do not import), the same cell file runs
against Isotail's own netlist classes (`isotail/fallback.py`), which offer the small part of the Hdl21 and
ihp-hdl21 interface that the cells use and refuse anything else by name. `--netlist fallback` forces that
path. The synthesis report names the path that ran and why. A fallback netlist must equal the committed
schematic device by device, and the fallback never writes `spice/`.

## Rule table check

`isotail rules --check` holds `rules/sg13g2.toml` to the kit's KLayout DRC run files under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc`. For every entry it confirms that the kit has a rule of that
name, that a rule deck run by `ihp-sg13g2.drc` (or the extra deck `sg13g2_maximal.drc`) uses the value, and
that our value equals the kit's exactly. It prints one line per rule (name, our value, the kit's value, the
deck) and a closing count, and exits non-zero on any failure. The rule values file is the one that
`run_drc.py` reads (the PyCell library's `sg13g2_tech_mod.json`, else the decks' `sg13g2_tech_default.json`),
and the two files must agree on every rule we use. A few rules have no entry in either values file and exist
only as a literal of the extra deck (M2.c1 is one); for those the deck's literal is the kit's value, and the
line says so. `--table PATH` checks another table, and `--pdk-root` and `--kit` point elsewhere; a kit that is
not under `PDK_ROOT` fails. `make test` runs the check on the real kit.

## Template

Every cell is drawn in one fixed template. Its numbers are in `rules/template.toml`, and every kit rule
value that the drawing code uses is in `rules/sg13g2.toml` under the kit's rule name.

| item | value |
|---|---|
| height | 7.56 um, two rows of 3.78 um |
| site | `StsclSite`, 0.48 um by 7.56 um, class CORE, symmetry X Y; a cell is a whole number of sites wide |
| VSS | Metal1 rails of 0.44 um centred on y = 0 and y = 7.56, full width; the two are joined by the level above |
| VDD | Metal1 rail of 0.44 um centred on y = 3.78, full width |
| VBN | Metal2 bars of 0.26 um centred on y = 0.63 and y = 6.93, full width, joined inside the cell |
| VBP | Metal2 bars of 0.26 um centred on y = 3.15 and y = 4.41, full width, joined inside the cell |
| layers | Activ, GatPoly, Cont, pSD, NWell, Metal1, Via1, Metal2 and prBoundary; nothing above Metal2 |
| pins | signal pins on Metal1, bias pins on Metal2, each labelled in the top cell |

The bias bars sit at mirror positions about the VDD rail, so a cell flipped about X meets its neighbours bar
to bar. The two bars of a bias net are joined by a poly jumper under the VDD rail, and signals that go from
the lower row to the upper row cross the same way. Metal2 keeps one Metal2 spacing (M2.b) clear of the
0.145 um band on either side of each rail centre that a power-grid via stack covers, and the drawing code
refuses a bar that enters it.

### NWell edges

A kit cell's NWell overhangs its boundary by 0.24 um and spans y = 1.75 to 5.81 across a row pair. Every
NWell island of ours therefore keeps 2.04 um from the left and right cell edges (NW.b1 of 1.80 um plus the
overhang), and the drawing code refuses an island that comes nearer. Islands of different nets keep NW.b1
from each other. An island encloses its P+ Activ by NW.c and its ntap by NW.e. NMOS diffusion keeps NW.d
from the kit's overhang, so N+ Activ comes nearer than 0.55 um to a side edge only below y = 1.44 or above
y = 6.12. No NWell reaches a rail or the top or bottom edge. Every other shape except the rails, the ties and
the bars keeps half its layer's spacing from the side edges, so any two cells abut cleanly.

### Taps

Substrate ties are P+ Activ under both VSS rails across the full width, contacted once per site. Their pSD
reaches pSD.c1 past each side edge, as a kit cell's does, so it merges with a neighbour's. Each load island
has its own ntap, tied to that load's drain, which is the output. Nothing sits under the VDD rail but poly
jumpers, so no cell needs a tap cell.

## The buffer

`stscl_buf` (Y = A, Y_N = !A; the inverter is the same cell with its outputs swapped) is 14 sites wide
(6.72 um by 7.56 um, as `isotail synth` reports it in `build/reports/stscl_buf.synth.md`). The lower row holds the tail and the input pair in one strip and the Y_N load above
them. The upper row holds the Y load, one NWell spacing above the lower island. The pair is two fingers per
device in ABBA order sharing the source. The stick order (strip, column and source/drain side of each
finger) is given in the cell source for now. Its A_N pin pad lies under the lower VBN bar, where no router
can reach it; this is listed in `signoff/pending` and must be mended when the placer redraws the cell.

| device | size | reason |
|---|---|---|
| MA, MB (pair) | w = 0.8 um as 2 fingers of 0.4 um, l = 0.13 um | minimum length keeps the input capacitance that sets the delay at 1 nA small, and 0.4 um is the finger height that the lower row leaves between the tail track and the load island |
| MT (tail) | w = 0.4 um, l = 1 um | a channel longer than minimum lessens the change of ISS with the pair's source voltage, and its width matches the pair fingers so both share one strip; how closely the tail copies the reference current is the replica bias's task (spec row rbias_tail) |
| MLN, MLP (loads) | w = 0.4 um, l = 0.5 um | the replica bias sets VBP so that a load drops VSW = 0.3 V at ISS = 1 nA whatever its size, so a small device keeps the island and its well capacitance small; 0.5 um rather than minimum length helps the loads match the replica |

## Repository

| path | holds |
|---|---|
| `isotail/` | the package: `cli.py`, `rules.py`, `rules_check.py`, `netlist.py`, `fallback.py`, `draw.py`, `floorplan.py`, `synth.py`, `views/` |
| `cells/` | one Hdl21 source per cell |
| `rules/` | the kit rule table and the template |
| `lef/`, `spice/` | committed views; each names its generator in its header |
| `signoff/` | configuration, locked limits and the pending list |
| `docs/` | the review table |
| `tests/` | unit tests; `tests/cases/` holds our own inputs |

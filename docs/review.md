# Review table

Each finding of the design review of the architecture is listed with the test or run in this repository that
shows its fix holds, or with the pending row that waits for it. A run named here is `make test` as CI runs it.

| finding | shown by | state |
|---|---|---|
| DR-1 well capacitance missing from the extracted netlists | `plan:well_capacitance`, `plan:characterisation` | pending (step 5) |
| DR-2 the bias fixture loaded the cell's supply | `plan:characterisation`, `plan:cell:stscl_rbias` | pending (steps 4 and 5) |
| DR-3 Liberty in the committed folder, Verilog before Liberty | `isotail:liberty`, `plan:characterisation`; the `[[rebuilt]]` entry for `lib/` and `verilog/` and the stale-Liberty run come with them | pending (step 5) |
| DR-4 a pair could not be both same-oriented and source-shared | `tests/test_draw.py::test_stick_pair_is_abba_sharing_the_source` checks the buffer's ABBA order and shared source from the stick order in its source; the solver's own test waits for `plan:placer` | shown for the given order; solver pending (step 3) |
| DR-5 the NWell keep-out was 0.48 um short | `tests/test_draw.py::test_island_at_keepout_is_drawn`, `::test_island_inside_keepout_is_refused`, `::test_island_at_right_keepout_is_drawn_and_one_step_nearer_is_refused`, `tests/test_rules.py::test_keepout_is_nwell_spacing_plus_kit_overhang`, and the `abutment` check of `signoff run` with `sg13g2_fill_1`, `sg13g2_fill_2` and `sg13g2_inv_1` in `library.abuts` | shown |
| DR-6 no device class for a PMOS on VDD | `plan:cell:stscl_rbias`, `plan:cell:stscl_s2c` | pending (steps 4 and 13) |
| DR-7 the fallback comparison could not run without Hdl21 | `tests/test_fallback.py` elaborates every cell in `cells/` on the fallback path and compares it device by device with the committed schematic in `spice/` (written by the Hdl21 path), with no Hdl21 interpreter needed; planted width, swapped-terminal and missing-device variants must fail the comparison; `isotail synth --netlist fallback` refuses a netlist that differs from the committed schematic (`tests/test_synth.py`) | shown |
| DR-8 the replica loop's stability was unchecked | `isotail:spec:rbias_step` | pending (step 4) |
| DR-9 the rule check would have failed on template numbers | `rules/template.toml` holds the template apart from the kit table; `tests/test_rules.py::test_unknown_rule_fails` refuses a template number (`height`) in the kit table; `isotail rules --check` passes all 42 rules of `rules/sg13g2.toml` against the kit in `make test`, and `tests/test_rules_check.py` shows that it fails an unknown rule | shown |
| DR-10 characterisation had no count budget | `plan:characterisation` | pending (step 5) |
| DR-11 the steps were not three-hour units | the order of work is followed step by step; this step is step 1 | followed |
| DR-12 faults rebuilt the whole library | `plan:fault:load_wells_merged`, `plan:fault:mux2_inputs_swapped`, `plan:fault:dff1_tail_cut` | pending (steps 6, 7 and 9) |
| DR-13 eight cores hid the two-core budget | `.ci/run` prints the CPU and wall minutes of each stage beside the count that drives it (`build/ci-stages.txt`), and the closing run of each change is made under `taskset -c 0,1` | shown |

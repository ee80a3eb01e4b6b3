Design review table
===================

This is the one table of review findings. It holds the findings DR-1 to DR-30 of the design review of the
architecture, the case of the second reading of the plan, and the cases found by probes while the cells
were drawn. For each it gives the failing case, its severity, the fix or the reason for none, and the test or run
that shows the fix holds, or the row of ``signoff/pending`` that waits for it. A run named here is ``make
test`` as CI runs it, unless another command is named. Severity is high where a signed-off view would be
wrong or a cell would not work, medium where a check or a budget would be missed, and low for the rest.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - finding
     - failing case
     - severity
     - fix
     - shown by
   * - DR-1
     - Magic's extraction gives a well no capacitance, so every load island's 1.5 to 2 fF is missing and
       delays read up to two times too fast.
     - high
     - One capacitor per island is added to the extracted netlist, which is then named as ``extracted``.
     - ``make extracted`` (``isotail/wellcap.py``); ``tests/test_wellcap.py`` compares one island with a hand
       calculation and with an ngspice run of the kit's diode, within 10 %. The island of a buffer comes to
       6.9 fF at 1.05 V, four times the plan's estimate, because the kit's model has a fixed corner term of
       4.0 fF and the island is narrower than the model's smallest fitted box
   * - DR-2
     - The bias fixture on the cell's own VDD made a 1.2 nW buffer read about 4.8 nW.
     - high
     - The fixture puts ``stscl_rbias`` on a bias supply of its own, and internal energy follows sign-off's
       definition.
     - ``benches/rbias.sp`` and the cells' sign-off fixture put IREF, VREF and the replica's VDD on a supply of
       their own; ``tests/test_char.py::test_static_current_at_typ_is_vdd_times_iss`` compares the buffer's
       supply power at typ with 1.2 V times 1 nA by hand, and the ``arcs`` check holds its leakage and energy
   * - DR-3
     - Liberty written into the committed folder, and Verilog before Liberty.
     - medium
     - Characterisation writes ``build/lib/``, Verilog follows it, and ``[[rebuilt]]`` holds ``lib/``,
       ``verilog/`` and ``lef/`` to ``build/``.
     - ``[[rebuilt]]`` holds ``lef/``, ``spice/``, ``lib/`` and ``verilog/`` to ``build/``, and the fault
       ``stale_liberty`` (``tests/faults/stale_liberty.py``, every delay 10 % longer in the committed typical
       Liberty) is caught by ``rebuilt`` in the ``faults`` check
   * - DR-4
     - With one column per device a pair could not be both same-oriented and source-shared.
     - high
     - Each pair device is two fingers in ABBA order around the shared source, one unit of the stick diagram.
     - ``tests/test_place.py::test_buffer_pair_is_abba_with_a_shared_source`` on the placer's result, and
       ``::test_pair_that_cannot_be_abba_is_named`` for a pair of one finger per device
   * - DR-5
     - A keep-out of 1.56 um left 1.32 um to a kit cell's NWell, under NW.b1.
     - high
     - Islands keep 2.04 um from both side edges, in the placer and in the drawing code, and
       ``library.abuts`` names ``sg13g2_fill_1``, ``sg13g2_fill_2`` and ``sg13g2_inv_1``.
     - ``tests/test_draw.py::test_island_inside_keepout_is_refused``,
       ``::test_buffer_draws_on_whole_sites_with_islands_clear_of_edges_and_mirrored``,
       ``tests/test_rules.py::test_keepout_is_nwell_spacing_plus_kit_overhang`` and the ``abutment`` check
   * - DR-6
     - No device class for a PMOS whose source and bulk are on VDD.
     - medium
     - The stick diagram classes such a PMOS as a VDD island with its ntap beside the source.
     - ``tests/test_stick.py::test_pmos_on_vdd_gets_its_ntap_beside_the_source``; ``stscl_rbias`` draws five
       such devices (P2, PB, P5, P6 and the tie PT) and passes ``drc``, ``lvs`` and ``abutment`` (a local run
       of the ``drawn`` group)
   * - DR-7
     - A test that elaborates each cell both ways cannot run where Hdl21 is missing.
     - medium
     - The fallback netlist of every cell is compared device by device with the committed schematic.
     - ``tests/test_fallback.py`` and ``tests/test_synth.py::test_fallback_synth_refuses_a_netlist_unlike_the_schematic``
   * - DR-8
     - A DC bench passes an unstable replica loop.
     - high
     - The locked row ``rbias_step`` bounds the overshoot with 10 fF and 1 pF on VBP at both corners.
     - ``spec:rbias_step`` passes at both corners with 10 fF and 1 pF on the extracted cells (largest overshoot
       3.0 % at typ with 10 fF in the CI run of issue 10); ``make rbias-loop`` compares both loops' phase margins at
       slow with 1 pF against their overshoot (``reports/rbias_loop.md``), a weak comparison there because
       both margins are near 90 degrees
   * - DR-9
     - The rule check would fail on template numbers kept in the kit table.
     - medium
     - Template numbers live in ``rules/template.toml``.
     - ``tests/test_rules.py::test_unknown_rule_fails`` and ``isotail rules --check`` on all 59 rules
   * - DR-10
     - Characterisation had no count budget and would take about 100 CPU minutes.
     - medium
     - Fixed counts, windows scaled to the measured delay, runs reported per cell.
     - ``isotail char`` makes 62 transient runs per corner for ``stscl_buf`` and 320 for ``stscl_mux2`` (three
       pairs in two side states each) and lists its runs in the datasheet;
       ``tests/test_char.py::test_characterised_cells_made_their_counted_runs`` holds each cell to the count
       that the Makefile prints, and ``.ci/run`` prints the char stage's CPU minutes beside it
   * - DR-11
     - The first step held about ten three-hour units.
     - low
     - The order of work is cut into fourteen steps.
     - followed step by step; no test
   * - DR-12
     - A fault that patches shared drawing code would rebuild the whole library.
     - medium
     - Each ``[[fault]]`` has a build that remakes only its cell (``make fault-CELL``).
     - the ``faults`` check of ``make test``: ``load_wells_merged`` is caught by ``lvs:stscl_buf`` (Y and
       Y_N shorted), and ``mux2_inputs_swapped``, built by ``make extract-fault-stscl_mux2`` (the mux alone,
       with its extraction and wells), by ``logic:stscl_mux2``; ``dff1_tail_cut`` is pending,
       ``plan:fault:dff1_tail_cut``
   * - DR-13
     - Eight cores hid the two-core budget.
     - medium
     - The closing run is made under ``taskset -c 0,1`` and ``.ci/run`` prints CPU minutes per stage beside
       its count.
     - ``build/ci-stages.txt`` of each CI run
   * - DR-14
     - The buffer's ``A_N`` pad lay under the VBN bar, boxed in on Metal1, and OpenROAD stopped with
       DRT-0073.
     - high
     - Every signal pin has a Via1 window with a Metal2 piece of M2.d clear of other nets' Metal2; the drawing
       code extends a pin to a window or refuses the cell, and signal Metal1 stays between the strips.
     - ``tests/test_draw.py::test_pad_just_inside_the_window_is_drawn``, ``::test_pad_5nm_past_the_window_is_refused``,
       ``::test_metal1_landing_5nm_short_is_refused`` and
       ``::test_buffer_tail_is_thick_oxide_and_every_pin_has_a_window``. An OpenROAD 26Q2 probe (not committed)
       routed a ring of five redrawn buffers on Metal2 to Metal5 in N, FS and FN orientations with no pin
       lacking an access point and no violation after the last iteration, where the same probe of the first
       drawing stopped with DRT-0073 on ``A_N``. ``make block`` routes the ring of ``block/stscl_ring.v``,
       and its flow fails on any pin without an access point; ``reports/block.md`` gives the pin access
       summary, and the ``routed`` check runs the kit's DRC and LVS on the block
   * - DR-15
     - Bars joined by abutment made the detailed router stop with DRT-0206.
     - high
     - Bars stop 0.105 um short of each side edge; the router or the tiler makes every join.
     - ``tests/test_draw.py::test_buffer_bars_stop_short_of_both_edges`` and
       ``::test_bars_must_leave_m2b_between_abutted_cells``. In the OpenROAD probe of DR-14 the router joined
       VBN and VBP across every abutment with short Metal2 straps, with no DRT-0206 and no open net. In the
       routed block, whose abutted buffers the router joins the same way, the ``routed`` check passes the
       kit's DRC and LVS; the tiled demonstrator is pending, ``plan:block:lfsr4``
   * - DR-16
     - A select or clock pair stacked under a data pair has 10 to 15 mV of VDS.
     - medium
     - Each cell with a stacked pair is measured with and without a 0.22 V follower shift when first drawn.
     - ``make headroom`` (``reports/headroom.md``, run in ``make test``) measures ``stscl_mux2`` both ways at
       typ and slow on the extracted netlists. The plain form misses none of the three conditions for the
       shift, so it is kept, and ``stscl_mux2_shift`` stays buildable; ``tests/test_headroom.py`` holds the
       decision rule and compares the gain with an AC run. The latch is pending, ``plan:cell:stscl_dlat``
   * - DR-17
     - At slow the thin-oxide tail carries 1 nA with VBN at 0.26 mV, leaving no bias range.
     - high
     - Tails and loads are sized for 0.1 V of margin at both corners, reported by the replica bench.
     - ``spec:rbias_margin``, a row of our own, passes at both corners on the extracted cells (152 mV at slow,
       where VDD - VBP is the smaller side, in ``make test``)
   * - DR-18
     - A diode mirror copied IREF into the buffer's tail as 1.77 nA at tt and 2.48 nA at ss.
     - high
     - The replica bias has two loops, one for VBP and one for VBN, both at VREF.
     - ``spec:rbias_tail`` passes at both corners on the extracted cells (4.8 % at typ in the CI run of issue 10)
   * - DR-19
     - One island per load puts ``stscl_dff4`` over four ``stscl_dff1`` at 0.71 or more, against 0.5.
     - medium
     - The placer budgets both flip-flops from their netlists before either is drawn, and the miss stays
       listed with its measured ratio.
     - the ``place`` step of ``make test`` (``reports/placement.md``): both widths proven, 29 and 239 sites, ratio 2.06;
       listed as ``isotail:goals:dff4_area_per_bit_ratio``
   * - DR-20
     - Narrow, long or stacked thin-oxide tails reach only 41 to 83 mV of VBN at slow.
     - high
     - Tails are thick-oxide ``sg13_hv_nmos`` of 0.3 um by 1 um in a ThickGateOx strip, loads are 0.15 um
       by 1 um, and both margins are a spec row of our own.
     - ``stscl_buf`` is drawn so and passes ``drc`` (both kit decks) and ``lvs``; the ThickGateOx rules pass
       ``isotail rules --check``; ``spec:rbias_margin`` passes at both corners
   * - DR-21
     - A pulsed-latch ``stscl_dff4`` misses 0.5 and lets Q0 race into the next bit.
     - medium
     - The pulsed form is dropped and the master-slave form is budgeted.
     - ``reports/placement.md`` places the master-slave form
   * - DR-22
     - Global density cannot reach its minima on a block alone. The kit's filler fills only inside a seal
       ring, and on a framed copy of the routed block Activ and Metal1 to Metal5 stayed under their 35 %
       minimum.
     - medium
     - First the block's own DRC run became the kit's ``run_drc.py`` with its antenna option, and density was
       measured on a framed copy. A hard block is delivered filled, though, so the framed copy is gone: the
       block is filled over its whole die (DR-26, DR-27), carries the die as prBoundary (189/0), which the
       density deck takes as the chip area, and ``run_drc.py --density_only`` runs on the filled block alone in
       a run of its own (``python -m isotail.blockdrc density``). It fails unless the deck measured the die, and a
       minimum still missed may stand only in the row ``stscl_ring:density`` of ``signoff/pending``.
     - ``make block``: every minimum is met (Activ 38.92 %, GatPoly 17.13 %, Metal4 42.69 % and TopMetal1
       30.87 %, the lowest of each kind, ``reports/block.md``), so the row ``stscl_ring:density`` is gone;
       ``tests/test_blockdrc.py`` (a layer just under its minimum fails without a row and just over passes, a
       missing and a truncated density log fail, a deck that measured another chip than the die fails)
   * - DR-23
     - A figure taken from a flip-flop's clock pairs falls to 0.5 for any flip-flop whose latches run at
       ISS/2, so it would reward a slower cell.
     - medium
     - The figure is to be the whole supply current per bit with every latch at the library ISS, and a
       variant at ISS/k ships only under a name of its own.
     - Not settled yet: ``stscl_dff4`` and its clock bench are not built, and no issue for them is filed;
       ``signoff/pending`` rows ``isotail:spec:dff4_clock_current`` and ``plan:cell:stscl_dff4``
   * - DR-24
     - The replica pair device MR of ``stscl_rbias`` had its gate wired straight to VDD, and the kit's
       ``run_drc.py --antenna_only`` on the routed block flagged both of its fingers with Ant.e on TopMetal2
       (a ratio of 31,288 against 20,000).
     - medium
     - MR's gate is driven by a tie-high inside the cell, a PMOS (PT) whose gate sits on a diode-connected
       NMOS (NT). The cell grows from 62 to 70 sites, so the placer's site limit was raised from 64 to 80.
     - The block's antenna run in ``make block`` (``python -m isotail.blockdrc rules``) finds no violation; an
       ngspice operating point of the schematic holds MR's gate within 4 nV of VDD at typ and slow (local
       run); ``drawn`` and the ``rbias_*`` rows of ``spec`` pass, and ``make rbias-loop`` gives the same phase
       margins as before (``make test``)
   * - DR-25
     - The ring check compared unlike loads: the ring was simulated on the schematic without wells, while
       the routed ``Y`` and ``Y_N`` carry about 13 and 12 fF of wire and the inner pair ``n3`` and ``n3_n``
       about 2.6 and 0.4 fF. Symmetry also stopped at the cell edge.
     - high
     - The block is simulated from the extraction of its routed GDS with the well capacitors added, at typ
       and slow, biased by its own ``stscl_rbias``. Its ring has the combinational cells as stages, the period
       is compared with the sum of the Liberty delays at the routed loads, and the block report gives each
       complementary pair's routed capacitance and imbalance. The cell's own symmetry is held by the rows
       ``pin_cap_symmetry`` and ``delay_symmetry``.
     - ``make block`` (``reports/block.md``); ``tests/test_blocksim.py``; ``spec:pin_cap_symmetry`` and
       ``spec:delay_symmetry`` at both corners; ``tests/test_symmetry.py`` and the second calculation in
       ``tests/test_char.py``

   * - DR-26
     - The installed flow's metal fill configuration misses Metal1 to Metal5. Its Metal1 tile of 2 by 5 um
       with 1.0 um to metal needs 4.0 um between the rails, which leave 3.34 um, and over the whole die
       ``density_fill`` stops at 22.5 % on Metal1 and 34.7 % on Metal2.
     - medium
     - ``density_fill`` fills the whole die in an OpenROAD session of its own after routing
       (``block/fill.tcl``), with our own configuration for Metal1 to Metal5 (``block/fill.toml``) and the
       installed one for TopMetal1 and TopMetal2. Every tile and space of both is checked against the kit's fill
       rules in ``rules/sg13g2.toml``. Metal1 takes 2 by 2 um tiles 0.42 um from the rails, filled over the rows'
       box first, where each gap between rails is an area of its own, then in the four sides of the margin.
       Each layer's density is printed before the kit's DRC runs.
     - ``make block`` (``reports/block.md``: Metal1 44.17 %, Metal2 to Metal5 42.69 % to 43.41 %, TopMetal1
       30.87 %, TopMetal2 32.54 %); ``tests/test_fill.py`` (a tile or space just past a rule fails, an installed
       entry that breaks a rule fails, Metal1 over the die fails); ``isotail rules --check``
   * - DR-27
     - Activ cannot be filled in the rows. In a row pair of the kit's fill cells the AFil spacings to their
       Activ, their GatPoly and the NWell edge cover the whole 7.56 um, the kit's macros fill only inside a
       seal ring's hole, and the core holds about 20 % Activ.
     - medium
     - Fill of our own in the die margin (``python -m isotail.fill``): columns of Activ and GatPoly tiles of at
       most 5 um along each side, each tile kept only where the AFil or GFil rules of its layer hold, 1.1 um from
       the die edge. The die grows from 140 to 160 um around the same core, and the report sizes the margin from
       the layers' shares.
     - ``make block`` (``reports/block.md``: Activ 38.92 %, GatPoly 17.13 %, a margin of 19.2 um or more meets
       Activ and one up to 77.7 um keeps GatPoly, the block has 30.24 um); ``tests/test_fill.py`` (tiles keep
       their spacings, the die edge, NWell, drawn shapes and nofill markers; the margin sizing by hand)
   * - DR-28
     - A filled block extracts like an empty one, because Magic reads the fill datatypes into types that the
       kit's extraction gives no capacitance.
     - high
     - The block is extracted from a copy in which the metal fill is drawn metal, and the ring is simulated
       before and after fill. The floating tiles are taken out of the netlist exactly, by Gaussian elimination of
       the nodal capacitance matrix, before ngspice runs. Our cells keep fill out of their outline: obstructions
       of our masters on Metal1 to TopMetal2 in the fill session only, where no router runs, and the kit's nofill
       markers of the metals over every instance in the block's GDS.
     - ``make block`` (``reports/block.md``: fill slows the ring by 3.3 % at typ and 3.2 % at slow, the ratio to
       the Liberty sum goes from 0.953 to 0.939 at typ, and the high-impedance nets gain up to 2.86 fF);
       ``tests/test_blocksim.py`` (two tiles taken out by hand, an edge in ngspice with and without the tiles,
       a floating node without a resistor to ground fails); ``tests/test_fill.py`` (fill just inside one of
       our cells fails, just outside passes)
   * - DR-29
     - The CI budget did not follow from the cost per run. At 0.36 s a transient run, each sequential cell adds
       several hundred constraint runs, so the first release projected to about 48 minutes and the eleven cells
       to about 76, against the 60-minute limit.
     - medium
     - The README gives every stage's CPU minutes per cell and per transient run from the closing run on two
       cores, and projects them to the eleven cells, the tile and the block. Cuts that drop no check: cells are
       drawn side by side (``make -j``), unit test files run on both cores (pytest-xdist, a file a worker), a
       cell's two corners are characterised side by side, every characterisation run starts from the fixture's
       operating point (node sets), which spares ngspice its gmin stepping, the router's inner loops are cheaper,
       the headroom and idle-pair studies stay out of ``make test`` behind a check of the digests of their
       inputs, and a constraint search starts from its neighbour's result (``measure.bisect_near``).
     - The stage table that ``.ci/run`` prints, and the README section on the cost of CI;
       ``tests/test_digest.py`` (a changed, missing or garbled input fails); ``tests/test_char.py`` (an edge from
       the node sets against one from a cold start, and the search from a neighbour with its window just inside
       and just past the boundary, either way)
   * - DR-30
     - The repair came after the release it blocks: the plan called the first release complete at the tile
       while the mux2's symmetry row and the block's density row were still open, and the latches have the same
       idle pair as the mux2.
     - medium
     - The repair (issue 21) lands before ``stscl_dlat``. The block is filled to every density minimum on its
       own, and the row ``stscl_ring:density`` is gone. The mux2's idle pair was answered with four drawn and
       measured circuit changes, none of which meets 5 % in every case, so the plain cell stays, the row
       ``isotail:spec:delay_symmetry`` gives every candidate's figures, and the README says which later cells
       the answer reaches.
     - ``make block`` (the kit's density run on the filled block alone, ``reports/block.md``); ``make
       idle-pair`` (``reports/idle_pair.md``); ``signoff/pending`` row ``isotail:spec:delay_symmetry``

Case of the second reading
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - second review, case 1
     - Every load sits in an island of its own, islands keep 1.80 um apart and 2.04 um from the edges, so
       four-bit cells cannot fall below 0.71 of four single ones, against 0.5.
     - medium
     - None in this template: ``stscl_dff4`` needs fewer wells than one per load, for instance loads of
       internal nodes sharing one VDD well, with its swing shown for that structure.
     - the placement budget measures 2.06 (``reports/placement.md``), larger than the bound because each
       latch of the shared tail needs 10 um loads; pending, ``isotail:goals:dff4_area_per_bit_ratio`` and
       ``plan:cell:stscl_dff4``

Cases found by probes and runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - case
     - failing case
     - severity
     - fix
     - shown by
   * - shared clock pair
     - An ngspice probe at tt of ``stscl_dff4`` with one clock pair shared by all eight latches (ideal bias,
       not committed) showed latches following D in both clock phases: the branch of the clock pair that
       carries no current floats near the low output level and links each latch's high output to the low
       outputs of the others.
     - high
     - The placed ``stscl_dff4`` netlist keeps one tail and one clock shifter but gives each latch its own
       clock pair, which the same probe showed taking D at each rising edge.
     - ``tests/cases/stscl_dff4.spice`` (69 devices); the cell itself is pending, ``plan:cell:stscl_dff4``
   * - clock shift
     - In the same probe the followers of 0.8 um by 0.13 um shifted the clock down by 0.30 V rather than
       0.22 V, leaving 0.257 V of clock swing at the clock pair; ``stscl_dff1`` still took D at each edge.
     - low
     - None yet; the shift is measured again when ``stscl_dff1`` is drawn, as DR-16 asks.
     - pending, ``plan:cell:stscl_dff1``
   * - bias pin Metal1
     - In the first run of the routed block the detailed router dropped a Via1 on the Metal1 pad of a
       buffer's VBN join near the side edge, and its Metal2 came 80 nm from the bar end of the
       abutted neighbour; one Metal2 spacing violation on VBN stayed through 36 iterations.
     - medium
     - In LEF a bias pin is its Metal2 bars alone, and the Metal1 of the joins is an obstruction.
     - ``make block`` ends with no violation after the last iteration (``reports/block.md``)
   * - replica loop 2
     - With 1 pF on the bias nets the replica's loop 2 crosses over at about the same frequency as loop 1
       (1.27 and 1.20 kHz at slow), so it is not the slower loop the plan asks for.
     - medium
     - Loop 2 compares the replica's output with the copy load's drain rather than with VREF, so it aims at
       the right VBN whatever VBP does, and VBN rises without overshoot during power-up. The cell is not robust
       to mismatch (case replica bias under mismatch).
     - ``spec:rbias_powerup`` and ``spec:rbias_start`` pass at both corners (``make test``); ``reports/rbias_loop.md``
   * - pin access time
     - With ``stscl_rbias`` in the block, the detailed router's pin access took 6.5 CPU minutes of the
       block's 6.6, and 19.7 once the tie device made the cell 70 sites wide. Pin access puts a point on every
       Metal2 track across a pin and checks each pair of points of neighbouring pins, and the VBN and VBP bars
       span the whole cell.
     - medium
     - Only a stretch of 2.4 um of each bias bar about the cell's middle is the LEF pin, and the rest of the
       bar is an obstruction, so OpenROAD's run takes about a quarter of a CPU minute, at the cost of somewhat
       longer VBN and VBP wires.
     - ``tests/test_draw.py`` on the LEF's pin stretch; the OpenROAD CPU time in ``reports/block.md`` and the
       block stage in ``build/ci-stages.txt`` of each CI run
   * - router cut over a cell's cut
     - In a CI run of the routed block with ``stscl_rbias``, the detailed router dropped a Via1 partly over a
       Via1 of the cell on the same net, which the LEF did not show; the kit's DRC found V1.a and M2.c1 on the
       merged cut.
     - high
     - The LEF lists every Via1 of a cell as an obstruction, and a pin's Via1 windows keep V1.b from the cell's
       own cuts.
     - ``tests/test_draw.py::test_window_keeps_v1b_from_the_cells_own_cuts`` and the ``routed`` check of
       ``make test``
   * - well capacitance in the replica
     - Once the islands' well capacitance entered the extracted netlists, the replica bias as first sized
       overshot by 11.9 % after the IREF step at typ with 10 fF on the bias nets, against the locked 10 %.
     - high
     - ``stscl_rbias`` was compensated again on the netlist with wells: a thick-oxide MOS capacitor on VBP,
       loop 2's amplifier at one unit of current, and its VBN sink at half a unit.
     - ``spec:rbias_step`` passes at both corners on ``build/wells/`` (``make test``)
   * - energy figure by another definition
     - While ``isotail char`` was written, its first energy figures (by our own first definition, about two
       times sign-off's) were said to have passed the ``arcs`` check of a local ``signoff run``. That was not
       borne out: ``signoff run signoff/isotail.toml --only arcs`` on a copy of the committed views with
       every energy table doubled failed all four energy items (typ -14.34 fJ against -7.193 fJ from
       ngspice, slow -11.53 against -5.776 fJ). The first figures were not kept, so the earlier run cannot be
       repeated.
     - medium
     - The characteriser follows sign-off's definition of switching energy and agrees with it to 0.2 % at
       one arc (-7.18 against -7.19 fJ at typ, local run).
     - ``arcs:stscl_buf`` in ``make test``; the doubled-energy run above, one local run on a copy of the
       project on 2026-12-20 that CI does not repeat; ``tests/test_char.py::test_charge_of_a_constant_current``
   * - balancing stub beside a bias net
     - While the buffer's complementary nets were first balanced, a poly stub of ``A_N`` ran beside the VBN
       poly line and under a VBN bar. It coupled ``A_N`` to VBN by 0.188 fF against 0.132 fF for ``A``, so
       each edge kicked the tail's gate, and ``Y_N`` fell 4.3 % later than ``Y`` at fanout one (2.353 against
       2.257 us at typ, ``make char``), where the drawn cell had 0.1 %.
     - medium
     - A balancing stub is placed where no net other than the supplies and the cell's pins comes within 0.3 um
       of it. The fall mismatch is then 1.0 % at typ and 0.1 % at slow.
     - ``make char`` figures in the README's section on the buffer; ``tests/test_balance.py``
   * - complementary nets routed apart in the block
     - OpenROAD routes each net on its own, so the two nets of a pair between cells differ in length and in
       neighbours. In the CI run of issue 13 the routed wire of ``n3`` came to 2.35 fF against 0.61 fF on
       ``n3_n`` (286 %), ``n4`` to 4.6 against 2.21 fF and ``Y`` to 6.43 against 8.71 fF. In an earlier run
       of the same block ``Y`` coupled 12.1 fF to the kit chain's ``OUT``, whose pin the placer had put beside
       it.
     - medium
     - None yet. The cells hold their own pairs within the symmetry rows, the block report gives every
       pair's imbalance, and the ring's period still agrees with the Liberty sum at the routed loads (0.998
       at both corners).
     - ``reports/block.md``, part on the routed capacitance of the complementary pairs
   * - same output outside in both data pairs
     - The first placement of ``stscl_mux2`` put ``Y`` outside in both data pairs, so ``Y`` carried four outer
       drain diffusions against two inner ones on ``Y_N``, and its wiring stayed 0.59 fF heavier because the
       balancer found no room (3.286 against 2.701 fF). The characterised delays of ``Y`` and ``Y_N`` at fanout
       one differed by 15.6 %, 18.3 %, 8.3 % and 24.2 % over the arcs from ``A0``, ``A1`` and ``S`` at typ
       (local ``isotail char`` run).
     - high
     - Two pairs with both drains on one output pair sit at one column in the two rows with opposite outputs
       outside. Their inner drains are then boxed in by the other output's outer drains, so where the kept
       route fails the outputs may pass below the NMOS strips. The wiring balances to 2.881 and 2.886 fF.
     - ``tests/test_place.py::test_mux_data_pairs_are_mirrored_with_opposite_outputs_outside``,
       ``tests/test_draw.py::test_mux_outputs_pass_the_strips_only_after_the_kept_route_fails``
   * - idle data pair on one output
     - With the select pair off, the idle data pair's source node follows the output on its gate-high device
       and loads that output's rise. The later output follows the idle input: with S low, ``Y`` rises 3.84 us
       after ``A0`` against 3.22 us for ``Y_N`` when A1 is low, and ``Y_N`` is later (3.66 against 3.35 us) when
       A1 is high (typ). The ``symmetry`` bench finds 9 % to 29 % on the data arcs, against 5 %.
     - medium
     - None that meets the row yet. No balance of the wiring removes it. Four changes were drawn, extracted and
       measured with the symmetry and swing benches beside the plain cell. A bleed on VBN from ``T0`` and
       ``T1`` (25.4 % at typ, 23.2 % at slow) sends its current into the output that the idle input selects and
       pulls that output's high level under sign-off's level for a 1. A crossed dummy pair beside each data pair,
       on a floating node of its own, gives each output one floating node whatever the idle input (11.2 % and
       11.4 %), and is left with the dummy nodes lighter than ``T0`` and ``T1`` and with outputs whose wiring
       the balance could not even out. A select device held off on each dummy node matches the junctions but
       not the wiring (12.6 % and 12.2 %). A dummy twin of every pair, drawn as its image with its nodes routed
       as images of ``T0`` and ``T1``, brings the data arcs to 5.7 % and 5.5 % but misses on the select arcs
       (16.9 % and 15.6 %) and misses ``pin_cap_symmetry`` on ``S``. The plain cell stays, and the Liberty keeps
       the slowest side state of each arc, so its delays hold whatever the idle input does.
     - ``make idle-pair`` on 5f7570a and again on 848d6c4 (``reports/idle_pair.md``), whose input digests the ``studies`` stage of
       ``make test`` compares with the build; ``tests/test_idlepair.py``; ``spec:delay_symmetry`` of ``make
       test``; listed, ``isotail:spec:delay_symmetry``
   * - dummy pair read as a switching pair
     - The crossed dummy pair of the idle-pair study drives ``A0`` onto a drain on ``Y`` where the real pair
       drives it onto ``Y_N``. The balance took both as switching pairs, so the two cancelled and it weighted
       the coupling of ``A0`` to ``Y`` as that of a still net. The first drawing balanced the inputs' wiring on
       these weights, and the symmetry bench found their capacitance 11 % and 15 % apart (a local run of
       ``python -m isotail.idlepair`` on that drawing, which CI does not repeat).
     - medium
     - Only a pair whose source a conducting device feeds (a tail, or a pair that carries current itself)
       moves its nets in the balance. A device held off by its gate on VSS does not count, so the dummy pairs
       of the matched and twin candidates, whose nodes also carry a held-off select device or the drains of a
       floating dummy select pair, are left out as well. Under the first rule (no other device on the source)
       they would have been counted. The data inputs of the dummy candidate differ by 0.7 % to 1.3 %, and those of
       the matched candidate by 0.1 % to 3.0 % (typ).
     - ``tests/test_balance.py::test_a_dummy_pair_on_a_floating_node_moves_no_net``,
       ``tests/test_balance.py::test_dummy_pairs_joined_to_other_devices_still_move_no_net`` and the input
       capacitance row of ``reports/idle_pair.md``
   * - balance ended by one pair without room
     - The balance stopped at the first pair that found no room for another stub, so every pair after it kept
       its drawn wiring.
     - low
     - A pair without room is left as it stands and the balance goes on with the next pair. In the dummy
       candidate the outputs, which come last, ran out of room on their own, so its drawing is unchanged
       (``Y`` 5.260 against ``Y_N`` 6.003 fF).
     - ``tests/test_balance.py::test_a_pair_without_room_leaves_the_later_pairs_their_extractions``
   * - dummy twins that could not be routed
     - Placed at the column of its real pair in the other row, as the plain cell's data pairs are mirrored, the
       twin candidate could not be routed at 22 to 26 sites, because the gates of both pairs and both outputs
       had to cross the VDD rail at one column (a local synthesis run that CI does not repeat).
     - medium
     - A dummy pair whose node is named as the complement of its real pair's node (``T0_N`` beside ``T0``) is
       that pair's twin and sits in the same row as its image about one upright axis for the whole cell. The
       twin candidate then draws at its least width, 23 sites, and its dummy nodes are routed as images of
       ``T0`` and ``T1``. Pairs on the same gates that both carry current, as in a flip-flop, are no twins.
     - ``tests/test_place.py::test_every_pair_and_its_dummy_twin_are_images_about_one_upright_axis``,
       ``tests/test_place.py::test_pairs_on_the_same_gates_that_both_carry_current_are_no_twins`` and the
       synthesis report ``reports/stscl_mux2_twin.synth.md``
   * - operating point in a dead state
     - With KLU, the static levels of the bleed candidate (eight copies of the cell and its replica bias in one
       operating-point deck) left ngspice's matrix singular at typ. After gmin and source stepping failed, its
       transient op settled every copy with no tail current, and the deck printed outputs at VDD and a negative
       supply current without an error.
     - medium
     - The idle-pair study takes its static levels with ngspice's own sparse solver, which converges at once
       there, and fails any run whose log shows the transient op. The headroom study keeps KLU, where its two
       forms converge directly.
     - ``tests/test_idlepair.py::test_a_run_that_fell_back_on_the_transient_op_fails`` and ``make
       idle-pair``
   * - least width not drawn
     - At 15 sites, the least width that the placer proves for ``stscl_mux2``, the drawing broke its own
       Metal1 width check on ``T`` (a piece narrower than 160 nm); in the first placement ``S`` had no Via1
       window there.
     - medium
     - ``isotail synth`` places the cell again one site wider, up to four times, and reports the least width,
       its bound and the reason beside the width drawn. The mux is drawn at 16 sites. The narrow piece at 15
       sites was not traced, so the drawing code may make it again in another cell.
     - ``tests/test_place.py::test_a_floor_on_the_width_places_wider`` and the synthesis report of
       ``make test``
   * - LEF ring of metal
     - The first LEF of ``stscl_mux2`` wrote a ring of ``Y_N`` Metal1 as its outer hull, so the pin covered
       the hole, and sign-off's ``lef`` check found the pin off its net's Metal1 at (4.08, 5.032).
     - medium
     - A polygon with holes is written as its convex pieces.
     - ``tests/test_draw.py::test_lef_writes_a_ring_of_metal_without_covering_its_hole`` and the ``lef``
       check of ``make test``
   * - balance that changed from run to run
     - The first CI run of issue 14 failed ``rebuilt``: its Liberty of ``stscl_mux2`` gave ``A1`` 1.923 fF
       against 1.819 fF committed, because that run's drawing had 1.66 um more poly stub on ``A1``. Magic lists
       its capacitors in another order from run to run, the balance summed them in that order, and a last-bit
       difference turned a stub length of 156 nm into 157 nm and sent the rest of the balance another way. A
       stub that gained almost nothing also made the next one absurdly long, and one pair that never settled
       used the extractions of the others.
     - high
     - The balance sums its capacitors exactly rounded (``math.fsum``) in sorted order, learns a length per
       femtofarad only from a stub that gained at least a hundredth of the first guess, and gives each pair
       eight extractions of its own. Three runs of the mux's balance then gave the same stubs.
     - ``tests/test_balance.py::test_couplings_do_not_depend_on_the_order_magic_lists_them_in`` and the
       ``rebuilt`` check of ``make test``
   * - nofill markers in a cell
     - With the kit's nofill markers (datatype 23) drawn over ``stscl_buf``, Magic's extraction gave its pin
       ``A`` 0.003 fF instead of 1.08 fF, because Magic reads a marker as an obstruction type (probe, not
       committed). On the block, the markers of Activ and GatPoly made sign-off's LVS find 20 thick-oxide and
       40 thin-oxide NMOS in the layout against 17 and 22 in the schematic.
     - high
     - The cells draw no marker. The block's fill step draws the markers of Metal1 to TopMetal2 over every
       instance of our cells, and none on Activ and GatPoly, so a chip team's Activ and GatPoly fill keeps out
       of the cells only by the rules' spacings to their shapes. The extraction copy leaves the markers out.
     - ``tests/test_draw.py::test_cells_draw_no_nofill_marker``, ``tests/test_fill.py`` (no Activ or GatPoly
       marker), and the ``routed`` check of ``make test`` on the filled block
   * - fill keep-out and pin access
     - A whole-cell obstruction on Metal3 left OpenROAD's global router no capacity over our cells
       (GRT-0116), and ``density_fill`` of OpenROAD 26Q2 put Metal3 tiles inside a blockage made with
       ``create_obstruction -fill`` (trials, not committed). With the obstruction in the cells' LEF on Metal4 to
       TopMetal2, the router lost the tracks over every cell, and VBN and VBP of the ring came to 103.7 and
       113.6 um against 97.4 and 108.9 um without it (``make block`` on commit 1d22c26 of the fill branch and
       on the commit that took it out).
     - medium
     - The cells' LEF carries no fill obstruction. The fill session gives our masters an obstruction over their
       outline on Metal1 to TopMetal2, which ``density_fill`` honours, and writes only the filled DEF.
     - ``make block`` routes with no violation and ``python -m isotail.fill`` finds no fill in a cell;
       ``tests/test_block.py::test_fill_keeps_out_of_our_cells_on_every_fill_metal_and_our_lefs_leave_it_to_the_router``
   * - floating tiles in ngspice
     - On a trial fill of the block, with 8630 floating tiles in the netlist, an ngspice run at typ had taken
       more than 13 CPU minutes without finishing when it was stopped, against 1.2 CPU minutes for a run of the
       block before fill in the CI run of issue 14.
     - medium
     - Nodes that only capacitors touch are taken out exactly before ngspice runs, which also takes out the
       poly of each kit fill cell, 2539 nodes, before fill. Every run now takes about half a CPU minute.
     - ``reports/block.md``, part on CPU time; ``tests/test_blocksim.py::test_taken_out_tiles_give_ngspice_the_same_edge``
   * - fill minima stated twice
     - The kit states AFil.b (1.0 and 0.42 um), MnFil.a1 (2.0 and 1.0 um) and MnFil.b (0.6 and 0.42 um) once
       in its values file and once as a literal of its extra deck, so a row of the rule table fails whichever
       value it holds.
     - low
     - These minima stand in a section ``[kit_disagrees]`` of the rule table with both values. The check
       confirms each against its source and fails once the two agree, and the fill uses the larger.
     - ``isotail rules --check`` in ``make test``; ``tests/test_rules_check.py`` (either value just past fails,
       a settled disagreement fails, a garbled entry fails) and ``tests/test_rules.py``
   * - replica bias under mismatch
     - Mismatch samples run outside the project's benches, at typ and slow, left every gate off or gave the
       gates several times ISS, and a ring with its own bias stopped.
     - high
     - None in this release.
     - pending, ``plan:later:rbias_monte_carlo``

Design review
=============

The fmx12t architecture has had three design reviews, and this table holds
their findings. Each row gives the case that fails, its severity, the fix we
adopted and the test or run that covers it. Rows 1 to 10 come from the first
review, and their fixes are part of the architecture. Rows R1 to R4 come from
a second review whose cases were worked from the architecture alone, with
nothing simulated. Rows R5 to R9 come from a third review of the routed
blocks, and row R10 from a measurement made at that review with the kit's
Liberty and no wires (Design review of the fmx12t plan, "Third review: the
routed blocks" and "Found at the same review: the hd reference"). A finding
stays open, with its own row in ``signoff/pending``, until the test or run
that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - In the first stage of the 8x8 tree (rows 0 to 3) the compressor chain
       stops at column 7 and its last COUT has nowhere to go. Column 8 then
       enters stage 2 with five bits, one more than W(1) = 4, and stage 2 has
       no rule for it.
     - high
     - The chain carries on where the column height drops. A column of three
       bits gets a compressor with X4 tied low, and a column of two bits gets
       a full adder on its two bits and the incoming COUT. The counts then
       match Tables 2 and 4 of Investigation of a Method to Identify Energy
       Efficient Organization of Compression Unit in Parallel Tree Multipliers
       (17, 7 and 7 for 8x8, 49, 12 and 15 for 12x12), and the generator asserts the column heights after every
       stage.
     - ``tests/test_tree.py`` on the 8x8 and 12x12 counts, against the
       thesis's tables in ``tests/fixtures/`` too, on the 8x8 column heights
       in ``tests/cases/`` and on a stage one bit past its height. The
       exhaustive run of ``make block`` gives every product right on all
       three 8x8 netlists (``doc/multiplier.md``).
     - covered
   * - 2
     - The CI steps added up to the whole 60 minutes and left nothing for
       installs, views, the kit comparison or the third block.
       Characterisation came to about 2,450 transient points per corner, and
       cmp42 alone (about 800 points at 2.5 s each) would run 33 minutes in
       one process against a budget of 15.
     - high
     - We budget in CPU minutes, 90 of the 120 that two cores give in an hour.
       One transient serves every output and both edges, work is split by
       cell, corner and input with the longest pieces first, models are
       loaded less often, and the fast corner waits until measured times
       leave room for it. The budget table is set from a timed batch of
       compressor size at ss and a timed whole sign-off run.
     - ``.ci/run`` and ``make check`` print the time of each step. The whole
       ``signoff run`` and the 25-point batches at ss of the MUX2 and of two
       kit fa_1 cells (``make budget``) are timed in ``doc/budget.md``.
     - covered. The projection from the batches misses the characterisation
       budget (pending row ``fulcrum:budget:characterisation``).
   * - 3
     - Each planted fault remade the layouts and the extraction in its copy of
       the project, and a ``logic`` fault simulated every cell again at both
       corners. Three faults took about 16 minutes on top of the arcs
       simulation.
     - high
     - The ``build`` of each ``[[fault]]`` remakes only the patched cell (for
       example ``make cell CELL=muxtg2``). A fault that crashes a tool is not
       a catch, so the cut COUT must still extract and show up as an open.
     - The faults check of ``signoff run`` for the three faults planted so
       far, among them the ``logic`` fault ``mux2_swap_data.patch``, timed in
       the CI log.
     - covered
   * - 4
     - The layout scripts wrote the committed ``lef/CELL.lef``. In CI the
       rebuilt check then compared that file with itself, and a stale
       committed LEF went through.
     - high
     - Every writer writes under ``build/`` and nowhere else, and
       ``[[rebuilt]]`` pairs ``lef/``, ``lib/`` and ``verilog/`` with their
       twins under ``build/``. CI never writes a
       tracked file, and ``make views`` copies the built views over the
       committed ones for a commit.
     - Planted fault ``tests/faults/stale_lef.patch``, which moves a pin in a
       committed LEF and must fail ``rebuilt``.
     - covered
   * - 5
     - With ``X = S ? A1 : A0`` as the MUX* function, S_N has no timing arc. A
       late S_N (60 ps at ss) goes untimed, and a netlist that ties S_N to S
       passes every product and LVS.
     - high
     - Both rails appear in the function,
       ``X = (S & !S_N & A1) | (!S & S_N & A0)``, and the sign-off
       configuration sets ``legal = "S ^ S_N"``. The Verilog model gives x
       when S equals S_N, and a generator test asserts that each muxs2 takes
       S and S_N from the X and X_N of one xnx2.
     - Arcs from both rails of ``fmx12t__muxs2_1`` in the liberty and arcs
       checks of ``signoff run``, and the Verilog model's x in its logic
       check. ``tests/test_netlist.py`` checks the select pair of every
       muxs2 and finds a tied, a swapped and a split pair, and
       ``tests/test_products.py`` ties one pair in a copy of the netlist and
       the exhaustive run finds x in the products. The timed netlist holds no
       muxs2, so these run on the netlist with a muxs2 at every sum bit.
     - covered
   * - 6
     - For the X1 to COUT arc of cmp42 the slowest side state changes across
       the table, one state at small slews and another at large ones. A state
       picked at two grid points leaves part of the table fast by far more
       than 5% or 2 ps.
     - high
     - Each table entry is the slowest sensitising state at that point. With
       up to four states every one is simulated at every point. With more, the
       four corners and the centre are run first, and each state that was
       slowest at one of them is then run over the whole grid.
     - ``tests/test_characterise.py`` with two crossing tables given in both
       orders and with the choice of sampled states, and the arcs check of
       ``signoff run`` on the compressor, whose arcs have eight side states
       each. The characteriser writes the state that was slowest at each
       sampled point to ``build/char/CELL/CORNER/side_states.txt``. For the
       compressor's X1 to SUM arcs the slowest state changes between small
       and large slews, as this case says it would.
     - covered
   * - 7
     - A ripple of ``fa_1`` set against our multiplexer carry compares two
       adders rather than two sets of cells (about 5.34 against 7.53 ns at tt
       from the kit's tables, a ratio of 0.71 with no gain from the cells).
       Our Liberty, from C-only extraction, can also read about 10% faster
       than the kit's.
     - high
     - The hd block is built in three variants, the conventional design of
       Energy Efficient Implementation of Modified 4:2 Compressor in High Speed
       Multipliers, our own design in kit cells and the kit's fast full
       adders (row R10), and we compare against the fastest. The binding ratio comes from ngspice runs of
       the five worst paths of each block with the same models and
       extraction. The OpenSTA ratio is printed beside it, and a gap of more
       than 10% counts as a miss.
     - ``block_timing`` bench at tt and ss, and the printout of
       ``make block``. The three hd maps are routed and timed by OpenSTA,
       and ``hd_fah`` is the fastest at both corners (``doc/multiplier.md``).
       The path simulations and the bench wait for the fmx12t block.
     - open (pending row ``fulcrum:review:7``)
   * - 8
     - The block step ran before the and2, tap and fill views existed, and a
       broken ha characterisation stopped CI before the central cells and the
       block were judged.
     - medium
     - Four groups, each with one target for all of its views. The central
       cells and the support cells the block needs come first, then the
       block, the flip-flop and further cells.
     - ``make check`` runs the tests, then ``make core``, ``make block``,
       ``make sequential`` and ``make more`` in that order, and stops at the
       first failure. Groups 1 and 2 have content so far (group 2 with the
       fmx12t platform and the four proof blocks), and groups 3 and 4 have
       pending rows of their own.
     - covered
   * - 9
     - With its implants held back from the cell edges, two abutted one-site
       taps need 0.76 um or more for the nsdm and psdm widths and spacing,
       where only 0.46 um is available, so drc and abutment fail.
     - medium
     - The nsdm and psdm of the tap run from side to side and butt the bands
       of the neighbours. We put the swap between them at the n-well edge
       (y = 2.04 um) rather than at the implant edge of the logic cells
       (y = 2.575 um) to avoid two bands of one implant meeting only at a
       corner, which KLayout reports as nsdm.1 and nsdm.2.
     - The drc and abutment checks of ``signoff run``, with the tap in every
       pair and flip.
     - covered
   * - 10
     - LU.2 and LU.3 measure from the tap contact to any diffusion (less than
       15 um). A 20 um compressor beside one tap breaks them, and taps every
       14 um leave no room to place it at all.
     - medium
     - Taps in every row at a pitch derived from LU.2 and LU.3, cells no wider
       than 24 um, and a DRC case that places the compressor between taps at
       that pitch.
     - The width limit is held by ``tests/test_template.py``, because the
       template refuses a wider cell. The compressor is 23.46 um wide, and
       the drc check of ``signoff run`` places it, as every row cell, between
       taps and passes. ``make platform`` derives the flow's tap distance
       (14.26 um, taps 28.52 um apart in a row) from LU.2 and LU.3, and
       ``tests/test_platform.py`` recomputes it and fails a table one step
       past the width limit. ``make block`` measures the farthest point of
       a row from a tap of its well on the fmx12t block's DEF. The kit's
       DRC of the routed taps waits for the routed check on ``mult8_cells``.
     - open (pending row ``fulcrum:review:10``)
   * - R1
     - The kit reference stays at drive 1, while the fmx12t block may use
       drive-2 cells and pick cells by path timing, so a win can come from
       sizing alone. For example 4.8 ns against 5.0 ns gives a ratio of 0.96,
       where drive-2 kit cells in the same places might reach 4.5 ns and a
       ratio of 1.07.
     - high
     - The hd map picks its drives with the same path-timing procedure, from
       the kit cells of every drive that the fmx12t map may use, before
       either block is routed.
     - Not built yet.
     - open (pending row ``fulcrum:review:R1``)
   * - R2
     - The binding path ratio is simulated with the side inputs of each cell
       at one sensitising state, which need not be the slowest. A cmp42 input
       to SUM has eight such states per sense and a kit xor2 has one, so the
       error favours fmx12t. For example OpenSTA may give 5.20 against
       5.00 ns (1.04), while faster side states in ngspice give 4.75 ns and a
       ratio of 0.95 that passes.
     - high
     - In the path runs of every block, the side inputs of each cell are set
       to its slowest sensitising state at that slew and load, as found by
       simulation, and the ratio is taken from those runs.
     - Not built yet.
     - open (pending row ``fulcrum:review:R2``)
   * - R3
     - The select arcs of muxs2 would be measured by moving one rail out of an
       illegal state (S equal to S_N), in which the select devices of both
       branches conduct. The delay then reads short or the edge is missing,
       and a path deck that moves S alone has the same error.
     - high
     - S and S_N move as complements, with the skew that xnx2 gives them, in
       characterisation, in the kit bench and in the path runs. The slowest
       delay, taken from the later rail, is written to both arcs.
     - ``tests/test_characterise.py`` moves S alone on the MUX* schematic,
       which stops on an unsettled output, and moves the pair, which gives
       clean edges. The characteriser moves the pair on one edge, because
       signoff's arcs check does the same and the xnx2's skew moves the
       select arcs far past its tolerance (``doc/characterisation.md``,
       Select pairs). The kit bench ``kit_muxs2`` moves S_N with the
       xnx2's skew at its own slew and load (``doc/comparison.md``). The
       skew in the Liberty and the path runs are open.
     - open (pending row ``fulcrum:review:R3``)
   * - R4
     - Liberty keeps only the slowest side state, so hold checks become
       optimistic once dff_1 exists. For example an arc of 200 ps in its
       slowest state and 120 ps in its fastest, with 150 ps required, shows
       50 ps of slack where there is really a 30 ps violation.
     - medium
     - The fastest state is kept as well, in a minimum-delay Liberty per
       corner or as separate ``when`` arcs, and a hold check of the
       registered block uses it, the fast corner included.
     - Not built yet.
     - open (pending row ``fulcrum:review:R4``)
   * - R5
     - One routed block that must hold every row cell would also have to be
       routed in group 2, before the flip-flop and the second drives have
       views, so the flow would stop on a missing LEF.
     - high
     - The proof blocks are routed in group 2 from group 1 cells, and
       ``mult8_cells``, with every row cell, in group 5 after groups 3 and
       4. The sign-off's routed check names ``mult8_cells``.
     - The four proof blocks are routed in group 2 from group 1 cells
       (``make block``). ``mult8_cells``, ``make cells-block`` and the
       ``[routed]`` section are not built yet.
     - open (pending row ``fulcrum:review:R5``)
   * - R6
     - A proof multiplier timed inside a die shared with a second multiplier
       grows the die, spreads the shared ports and lets the worst paths end
       at the other multiplier's outputs.
     - medium
     - The timed ``mult8`` is routed alone, as the hd maps are.
     - ``make block`` routes the timed fmx12t ``mult8`` alone on the fmx12t
       platform, as each hd block is routed alone on the stock platform,
       and ``doc/multiplier.md`` gives the four dies. The worst paths of
       every block start and end at its own ports.
     - covered
   * - R7
     - Path runs on RC netlists held within 10% of OpenSTA on a Liberty
       from C-only netlists, which reads about 8% fast, would fail a correct
       block at some corner.
     - medium
     - The agreement with OpenSTA is judged on the C-only netlists, and the
       RC runs give only the binding ratio, with the OpenSTA ratio beside
       it.
     - Not built yet. ``make block`` prints the OpenSTA ratio of the four
       routed blocks and sums the worst path of the fmx12t block and of the
       fastest hd block again from their Liberty tables, which checks the
       report but is not a path run.
     - open (pending row ``fulcrum:review:R7``)
   * - R8
     - The budget: the new support cells, a fourth route, the path decks and
       the routed check together could take ``make check`` past 60 minutes
       on a slower host with two cores.
     - medium
     - A budget row for each step, one ngspice process for the paths of one
       block and corner, and a smaller second stage of the compressor's side
       states before the fast corner is added.
     - ``.ci/run`` prints each step's time, and ``doc/budget.md`` keeps a
       row per step, with the route time of each of the four proof blocks.
       The compressor's second stage is not changed yet.
     - open (pending row ``fulcrum:budget:characterisation``)
   * - R9
     - In a registered block the clock-tree step adds buffers to the clock
       net whatever ``dont_touch`` says, so a rule that the flow adds no cell
       would fail every registered block.
     - medium
     - Cells that the flow adds on the clock tree are allowed; every
       generated cell stays unchanged, and nothing else may be added.
     - Not built yet: no block is registered.
     - open (pending row ``fulcrum:review:R9``)
   * - R10
     - The hd reference was the faster of ``hd_fa`` and ``hd_mux``, but the
       kit has full adders made for ripple carries: ``fah_1``, and
       ``fahcon_1`` and ``fahcin_1``, whose inverted carry out and carry in
       alternate along a chain. The block built from them is faster than
       ``hd_mux``, so a ratio against ``hd_mux`` flatters fmx12t.
     - high
     - A third hd map, ``hd_fah``: two ``fah_1`` per compressor with the
       first sum on CI, ``fah_1`` for the tree's full adders, and a ripple of
       alternating ``fahcon_1`` and ``fahcin_1`` with an XNOR at the top
       where the last carry arrives inverted. Every ratio is taken against
       the fastest hd block. Mixes of the maps where they are faster are not
       built yet.
     - ``make block`` runs all operand pairs through ``hd_fah``, routes and
       times it at tt and ss, and names the fastest hd block at each corner
       (``hd_fah`` at both, ``doc/multiplier.md``).
       ``tests/test_netlist.py`` checks that every ``fahcin_1`` takes an
       inverted carry and every ``fahcon_1`` a true one, and
       ``tests/test_block.py`` picks the fastest block from three unequal
       figures in every order.
     - open for the mixes (pending row ``fulcrum:review:R10``)
